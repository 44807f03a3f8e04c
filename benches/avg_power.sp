cicrx average power over sleep, waking and one frame
.include spice/cicrx.spice
.param vdd5=5.0

* frame rate and the times that scale the measured energies
.csparam frame_rate=200
.csparam wake_time=3u
.csparam frame_time=30u

vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}

* asleep with the reference off from the operating point; sleep falls at 1.5 us and pd
* 300 ns later, when iref returns through its source impedance
iref 0 iref pwl(0 0 1.8u 0 1.8001u 10u)
rref iref 0 1meg
cref iref 0 2p
vpd pd_d 0 pwl(0 {vdd} 1.8u {vdd} 1.8001u 0)
rpd pd_d pd 50

* transducer, butterworth-van dyke with a quiet motional branch
c0 xdcr 0 17.5p
lm xdcr m1 1.98m
cm m1 m2 0.2p
rm m2 m3 33k
vecho m3 0 0

* frame from 4.5 us, when waking has ended: two 8 MHz cycles 0 to 5 V through 100 ohm,
* pulser released at 260 ns, rx_gate high at 270 ns and hold low 100 ns later
vpulse p0 0 pwl(0 0 4500n 0 4502n 5 4562.5n 5 4564.5n 0 4625n 0 4627n 5 4687.5n 5 4689.5n 0)
rpulse p0 p1 100
spulse p1 xdcr release 0 pulser_switch
vrelease release 0 pwl(0 1 4759n 1 4761n 0)
.model pulser_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

* logic levels through 50 ohm, 100 ps edges, trim at code 37
vhold hold_d 0 pwl(0 {vdd} 4870n {vdd} 4870.1n 0)
rhold hold_d hold 50
vrx rx_d 0 pwl(0 0 4770n 0 4770.1n {vdd})
rrx rx_d rx_gate 50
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
save vdd#branch vdd5#branch vdd vdd5
* steps capped at 2 ns, as in the other channel transients
tran 0.5n 6u 0 2n
let supply_power = -(v(vdd)*i(vdd) + v(vdd5)*i(vdd5))

* asleep, waking for 3 us from sleep falling, the frame's first 1.5 us, then receiving
meas tran p_sleep avg supply_power from=0.5u to=1.5u
meas tran e_wake integ supply_power from=1.5u to=4.5u
meas tran e_burst integ supply_power from=4.5u to=6u
meas tran p_receive avg supply_power from=5.5u to=6u

let e_frame = e_burst + p_receive * (frame_time - 1.5u)
let duty = frame_rate * (wake_time + frame_time)
let p_avg = frame_rate * (e_wake + e_frame) + p_sleep * (1 - duty)

let frame_rate_hz = frame_rate
let wake_time_us = wake_time * 1e6
let frame_time_us = frame_time * 1e6
echo "frame_rate_hz = $&frame_rate_hz"
echo "wake_time_us = $&wake_time_us"
echo "frame_time_us = $&frame_time_us"

let sleep_power_uw = p_sleep * 1e6
let wake_energy_nj = e_wake * 1e9
let frame_energy_nj = e_frame * 1e9
let receive_power_mw = p_receive * 1e3
let avg_power_uw = p_avg * 1e6
echo "sleep_power_uw = $&sleep_power_uw"
echo "wake_energy_nj = $&wake_energy_nj"
echo "frame_energy_nj = $&frame_energy_nj"
echo "receive_power_mw = $&receive_power_mw"
echo "avg_power_uw = $&avg_power_uw"
.endc
.end
