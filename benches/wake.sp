cicrx waking from a long sleep with its trim kept
.include spice/cicrx.spice
.param vdd5=5.0

vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}

* the operating point is the channel asleep with the reference off, where the held nodes
* settle after a long sleep. sleep falls at 0.2 us and pd 300 ns later, the latest that
* the logic's synchroniser allows; iref returns through its source impedance as pd falls
iref 0 iref pwl(0 0 0.5u 0 0.5001u 10u)
rref iref 0 1meg
cref iref 0 2p
vpd pd_d 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0)
rpd pd_d pd 50

* transducer, butterworth-van dyke with a quiet motional branch
c0 xdcr 0 17.5p
lm xdcr m1 1.98m
cm m1 m2 0.2p
rm m2 0 33k

* waking: switch open, shifter static, no strobe, trim at code 37
vhigh high 0 {vdd}
rhold high hold 50
rrx rx_gate 0 50
rt5 high trim5 50
rt4 trim4 0 50
rt3 trim3 0 50
rt2 high trim2 50
rt1 trim1 0 50
rt0 high trim0 50
rstrobe strobe 0 50

xchan xdcr vout vcm iref rx_gate hold pd trim5 trim4 trim3 trim2 trim1 trim0 strobe cmp vdd vdd5 0 cicrx
cadc vout 0 1p
ccmp cmp 0 5f

.control
save vout vcm
* steps capped at 2 ns, as in the other channel transients
tran 1n 7.2u 0 2n

* the awake value, 4 us after the 3 us that waking may take
meas tran vout_awake avg v(vout) from=6.7u to=7.2u
meas tran vout_late avg v(vout) from=6.2u to=6.7u
let drift_mv = abs(vout_late - vout_awake) * 1000
echo "vout_awake_v = $&vout_awake"
echo "vout_drift_mv = $&drift_mv"

* last time vout is 10 mV or more from it, from sleep falling at 0.2 us
let err = abs(v(vout) - vout_awake)
meas tran t_out when err=0.01 cross=last
let wake_us = (t_out - 0.2u) * 1e6
echo "wake_us = $&wake_us"

* vcm on its own, for the design notes
meas tran vcm_awake avg v(vcm) from=6.7u to=7.2u
let vcm_err = abs(v(vcm) - vcm_awake)
meas tran t_vcm when vcm_err=0.01 cross=last
let vcm_wake_us = (t_vcm - 0.2u) * 1e6
echo "vcm_wake_us = $&vcm_wake_us"
.endc
.end
