cicrx transimpedance in receive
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

.control
save vout vcm
op
let offset = (v(vout) - v(vcm))*1e3
echo "vout_offset_mv = $&offset"

ac dec 100 100k 1g
let tz = db(v(vout))
meas ac tz1 find tz at=1e6
let rel = tz - tz1
meas ac relmax max rel from=1e6 to=1g
meas ac f3db when rel=-3 fall=last
let bw = f3db/1e6
let peaking = relmax
if peaking < 0
  let peaking = 0
end
echo "tz_1mhz_dbohm = $&tz1"
echo "bw_mhz = $&bw"
echo "peaking_db = $&peaking"

set wr_singlescale
set wr_vecnames
let tz_ohm = mag(v(vout))
wrdata ac_tz.txt tz_ohm
.endc
.end
