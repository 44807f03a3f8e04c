cicrx burst and recovery, motional branch removed
.include spice/cicrx.spice
.include benches/channel_nodes.spice
.param vdd5=5.0

vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}

* with wake = 1 the channel starts asleep with the reference off, sleep falls at 0.1 us and
* pd 300 ns later, when iref returns through its source impedance; the frame follows so that
* rx_gate rises exactly 3 us (WAKE_CYCLES) after sleep falls, the earliest the logic allows
.param wake=0
.param ts={2.53u*wake}
.csparam ts={2.53u*wake}
vpd pd_d 0 pwl(0 {vdd*wake} 0.4u {vdd*wake} 0.4001u 0)
rpd pd_d pd 50

* reference, 10 uA with its source impedance
iref 0 iref pwl(0 {10u*(1 - wake)} 0.4u {10u*(1 - wake)} 0.4001u 10u)
rref iref 0 1meg
cref iref 0 2p

* transducer, c0 only; vq0 carries its charge
vq0 xdcr xdcr_c0 0
c0 xdcr_c0 0 17.5p

* pulser, connected at 260 ns, two 8 MHz cycles 0 to 5 V through 100 ohm from 300 ns, released
* at 560 ns
* bench time is frame time plus 300 ns, and ts after waking
vpulse p0 0 pwl(0 0 {ts + 300n} 0 {ts + 302n} 5 {ts + 362.5n} 5 {ts + 364.5n} 0 {ts + 425n} 0
+ {ts + 427n} 5 {ts + 487.5n} 5 {ts + 489.5n} 0)
rpulse p0 p1 100
spulse p1 xdcr release 0 pulser_switch
vrelease release 0 pwl(0 0 {ts + 259n} 0 {ts + 261n} 1 {ts + 559n} 1 {ts + 561n} 0)
.model pulser_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

* logic through 50 ohm with 100 ps edges
* hold writes the receive state of the previous frame, then rx_gate opens the switch at frame
* time -100 ns and closes it again at 270 ns.
* with idle = 1 the channel comes out of a long idle instead: rx_gate has been low all along,
* hold is still high when rx_gate rises and falls 100 ns later, as the logic samples the edge.
* after waking the logic behaves the same way
.param idle=0
.param quiet={max(idle, wake)}
vhold hold_d 0 pwl(0 {vdd} {ts + 100n + 570n*quiet} {vdd} {ts + 100.1n + 570n*quiet} 0)
rhold hold_d hold 50
vrx rx_d 0 pwl(0 {vdd*(1 - quiet)} {ts + 200n} {vdd*(1 - quiet)} {ts + 200.1n} 0 {ts + 570n} 0
+ {ts + 570.1n} {vdd})
rrx rx_d rx_gate 50
vmsb msb_d 0 {vdd}
rt5 msb_d trim5 50
rt4 trim4 0 50
rt3 trim3 0 50
rt2 trim2 0 50
rt1 trim1 0 50
rt0 trim0 0 50
rstrobe strobe 0 50

xchan xdcr vout vcm iref rx_gate hold pd trim5 trim4 trim3 trim2 trim1 trim0 strobe cmp vdd vdd5 0 cicrx
cadc vout 0 1p
ccmp cmp 0 5f

.control
save vdd vout xdcr xchan.tia_in xchan.vpre xchan.g_s2 vq0#branch
let t_end = ts + 1150n
tran 0.2n $&t_end
write channel_nodes.raw

* baseline just before the burst, switch open
let t_from = ts + 280n
let t_burst = ts + 300n
meas tran baseline avg v(vout) from=$&t_from to=$&t_burst

* recovery from 300 ns after the last cycle
let err = abs(v(vout) - baseline)
let t_from = ts + 850n
meas tran err_max max err from=$&t_from to=$&t_end
let settle_err_mv = err_max * 1e3
echo "settle_err_mv = $&settle_err_mv"

* tia input from ahead of the hold and rx_gate edges, through waking, burst and recovery
meas tran vin_min min v(xchan.tia_in) from=50n to=$&t_end
meas tran vin_max max v(xchan.tia_in) from=50n to=$&t_end
echo "vin_min_v = $&vin_min"
echo "vin_max_v = $&vin_max"

* precharge through s1 and sh
let t_from = ts + 569n
meas tran vpre_before find v(xchan.vpre) at=$&t_from
let t_from = ts + 570n
meas tran vpre_low min v(xchan.vpre) from=$&t_from to=$&t_end
let vpre_droop_mv = (vpre_before - vpre_low) * 1e3
echo "vpre_droop_mv = $&vpre_droop_mv"
meas tran t_s2 when v(xchan.g_s2)=1.0 rise=1
meas tran xdcr_at_s2 find v(xdcr) at=t_s2
echo "xdcr_at_s2_v = $&xdcr_at_s2"

* charge that the amplifier puts into c0 once s2 closes
meas tran q_s2 integ i(vq0) from=t_s2 to=$&t_end
let step_pc = q_s2 * 1e12
echo "step_pc = $&step_pc"

* cf (2.0 pF in tia) times the peak vout kick, for comparison
let t_from = ts + 575n
let t_to = ts + 700n
meas tran step_max max err from=$&t_from to=$&t_to
let kick_cf_pc = step_max * 2.0
echo "kick_cf_pc = $&kick_cf_pc"

* time vout spends within 100 mV of either rail
let clipped = (v(vout) lt 0.1) + (v(vout) gt (v(vdd) - 0.1))
meas tran clip integ clipped from=$&t_burst to=$&t_end
let clip_ns = clip * 1e9
echo "clip_ns = $&clip_ns"

set wr_singlescale
set wr_vecnames
wrdata burst_wave.txt v(vout) v(xdcr) v(xchan.tia_in)
.endc
.end
