* run at tt, 1.8 V, 27 C
.option seed=1
.temp 27
.param vdd=1.8
.include cells.spice
vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}
iref 0 iref 10u
rref iref 0 1meg
c0 xdcr 0 17.5p
iin 0 xdcr dc 0 ac 1
xchan xdcr vout vcm iref rx_gate hold pd trim5 trim4 trim3 trim2 trim1 trim0 strobe cmp vdd vdd5 0 cicrx
cadc vout 0 1p
vron ron_src 0 dc {vdd/3} ac 1
xron ron_x ron_t ron_bias g1_ron g2_ron gh_ron 0 trsw
btemp temp_c 0 v=temper
.control
op
let gate_drive = v(xchan.g_s1)
set sqrnoise
noise v(vout) iin lin 3 7e6 9e6 1
setplot noise1
set filetype=ascii
write noise_wave.txt
.endc
.param vdd5=5.0
.end
