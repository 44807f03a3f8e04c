cicrx input-referred noise at 8 MHz
.include spice/cicrx.spice
.param vdd5=5.0

vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}

* reference, 10 uA with its source impedance
iref 0 iref 10u
rref iref 0 1meg
cref iref 0 2p

* transducer c0 and the signal current
c0 xdcr 0 17.5p
iin 0 xdcr dc 0 ac 1

* receive with the shifter static, trim at mid-code
vhigh high 0 {vdd}
rrx high rx_gate 1k
rhold high hold 1k
rt5 high trim5 1k
rt4 trim4 0 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
rstrobe strobe 0 1k

rpd pd 0 1k
xchan xdcr vout vcm iref rx_gate hold pd trim5 trim4 trim3 trim2 trim1 trim0 strobe cmp vdd vdd5 0 cicrx
cadc vout 0 1p
ccmp cmp 0 5f

* a second switch, closed with full vdd5 drive at vdd/3, for ron of s1 + s2
vgate_on gate_on 0 {vdd5}
vron_bias ron_bias 0 {vdd/3}
vron ron_src 0 dc {vdd/3} ac 1
rron_src ron_src ron_x 50
rron_sink ron_t ron_i 50
vron_meas ron_i ron_bias 0
rg1_ron gate_on g1_ron 50
rg2_ron gate_on g2_ron 50
rgh_ron 0 gh_ron 50
xron ron_x ron_t ron_bias g1_ron g2_ron gh_ron 0 trsw

* circuit temperature as a voltage, for 4kT
btemp temp_c 0 v=temper
rtemp temp_c 0 1meg

* the kit's fully-on nfet_g5v0d10v5 has negative thermal noise, so the switch's share of the
* .noise sum is taken out by benches/noise_switch.py and replaced by 4kT ron in series with c0.
* the share is every contribution under xchan.xsw, or on a flat extracted channel every
* device on its net that ends in xsw_mid, so the extracted switch is read as the schematic is.
.control

op
let gate_drive = v(xchan.g_s1)
echo "g_s1_v = $&gate_drive"

ac lin 1 1e6 1e6
let ron = real((v(ron_x) - v(ron_t))/i(vron_meas))
let kelvin = real(v(temp_c)) + 273.15
let switch_in = sqrt(4*1.380649e-23*kelvin*ron)*2*pi*8e6*17.5e-12
let switch_pa = switch_in*1e12
let ron_ohm = ron
echo "switch_pa = $&switch_pa"
echo "ron_ohm = $&ron_ohm"
echo "freq_hz 8e6 switch_in_a $&switch_in" > noise_params.txt

* squared densities with every contribution, written whole for the script
set sqrnoise
noise v(vout) iin lin 3 7e6 9e6 1
setplot noise1
let read_in = sqrt(inoise_spectrum)
let raw_pa = read_in[1]*1e12
echo "noise_raw_pa = $&raw_pa"
set filetype=ascii
write noise_wave.txt
.endc
.end
