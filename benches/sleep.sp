cicrx asleep for 20 us with its trim kept
.include spice/cicrx.spice
.param vdd5=5.0

vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}

* reference, 10 uA with its source impedance
* it keeps flowing in sleep, the worst case for the pbias branch
iref 0 iref 10u
rref iref 0 1meg
cref iref 0 2p

* transducer, butterworth-van dyke with a quiet motional branch
c0 xdcr 0 17.5p
lm xdcr m1 1.98m
cm m1 m2 0.2p
rm m2 0 33k

* logic levels through 50 ohm, 100 ps edges
* receiving with the shifter static and trim at code 37 until 1 us, then pd rises and rx_gate
* falls with it, as the logic does when sleep arrives during a frame; the logic's clock is
* stopped in sleep, so no clock reaches the channel
vhold hold_d 0 {vdd}
rhold hold_d hold 50
vrx rx_d 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
rrx rx_d rx_gate 50
vpd pd_d 0 pwl(0 0 1u 0 1.0001u {vdd})
rpd pd_d pd 50
vhigh high 0 {vdd}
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
save vdd#branch vdd5#branch vdd vdd5 vout vcm xchan.tia_in xchan.g_s1 xchan.g_s2
tran 10n 21u

* supply current of both rails over the last 10 us
meas tran ivdd avg i(vdd) from=11u to=21u
meas tran ivdd5 avg i(vdd5) from=11u to=21u
let sleep_current_ua = -(ivdd + ivdd5) * 1e6
let vdd_sleep_ua = -ivdd * 1e6
let vdd5_sleep_ua = -ivdd5 * 1e6
echo "sleep_current_ua = $&sleep_current_ua"
echo "vdd_sleep_ua = $&vdd_sleep_ua"
echo "vdd5_sleep_ua = $&vdd5_sleep_ua"

* awake current before sleep, for scale
meas tran ivdd_awake avg i(vdd) from=0.5u to=1u
let vdd_awake_ma = -ivdd_awake * 1e3
echo "vdd_awake_ma = $&vdd_awake_ma"

* switch and amplifier input once the shifter has opened the switch, 100 ns after pd rises
meas tran g_s1_max max v(xchan.g_s1) from=1.1u to=21u
meas tran g_s2_max max v(xchan.g_s2) from=1.1u to=21u
meas tran vin_min min v(xchan.tia_in) from=1.1u to=21u
meas tran vin_max max v(xchan.tia_in) from=1.1u to=21u
echo "g_s1_max_v = $&g_s1_max"
echo "g_s2_max_v = $&g_s2_max"
echo "vin_min_v = $&vin_min"
echo "vin_max_v = $&vin_max"

* where the held nodes end up
meas tran vcm_end find v(vcm) at=21u
meas tran vout_end find v(vout) at=21u
echo "vcm_sleep_v = $&vcm_end"
echo "vout_sleep_v = $&vout_end"
.endc
.end
