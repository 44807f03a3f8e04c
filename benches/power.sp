cicrx power over one frame at mid-code
.include spice/cicrx.spice
.param vdd5=5.0

vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}

* reference, 10 uA with its source impedance
iref 0 iref 10u
rref iref 0 1meg
cref iref 0 2p

* transducer, butterworth-van dyke, quiet motional branch
c0 xdcr 0 17.5p
lm xdcr m1 1.98m
cm m1 m2 0.2p
rm m2 m3 33k
vecho m3 0 0

* pulser, two 8 mhz cycles 0 to 5 v through 100 ohm, released at 260 ns after the burst
vpulse p0 0 pwl(0 0 300n 0 302n 5 362.5n 5 364.5n 0 425n 0 427n 5 487.5n 5 489.5n 0)
rpulse p0 p1 100
spulse p1 xdcr release 0 pulser_switch
vrelease release 0 pwl(0 1 559n 1 561n 0)
.model pulser_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

* logic levels through 50 ohm, 100 ps edges
vhold hold_d 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rhold hold_d hold 50
vrx rx_d 0 pwl(0 0 570n 0 570.1n {vdd})
rrx rx_d rx_gate 50
vmsb msb_d 0 {vdd}
rmsb msb_d trim5 50
rt4 trim4 0 50
rt3 trim3 0 50
rt2 trim2 0 50
rt1 trim1 0 50
rt0 trim0 0 50
vstrobe strobe_d 0 0
rstrobe strobe_d strobe 50

rpd pd 0 50
xchan xdcr vout vcm iref rx_gate hold pd trim5 trim4 trim3 trim2 trim1 trim0 strobe cmp vdd vdd5 0 cicrx
cadc vout 0 1p
ccmp cmp 0 5f

.control
save vdd#branch vdd5#branch vdd vdd5
* steps capped at 2 ns rather than the 0.5 ns that the print step implies, which halves
* the run and moves no figure by more than 0.1 %
tran 0.5n 2.2u 0 2n
let supply_power = -(v(vdd)*i(vdd) + v(vdd5)*i(vdd5))
meas tran power_avg avg supply_power from=0.2u to=2.2u
meas tran ivdd avg i(vdd) from=0.2u to=2.2u
meas tran ivdd5 avg i(vdd5) from=0.2u to=2.2u
let total_mw = power_avg*1e3
let vdd_ma = -ivdd*1e3
let vdd5_ua = -ivdd5*1e6
echo "total_mw = $&total_mw"
echo "vdd_ma = $&vdd_ma"
echo "vdd5_ua = $&vdd5_ua"
.endc
.end
