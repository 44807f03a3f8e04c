lsdyn level shifter into the switch gates
.param vdd5=5.0

* supplies
vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}

* logic drive, 50 ohm and 100 ps edges
* hold high: a wrong state is forced at t = 0, then one receive pulse
* hold low: receive at 300 ns, then transmit at ttx
* the edges are timed in a short run with ttx at 600 ns, and retention in a long run that
* leaves each state alone for 20 us
.param ttx=600n
vrx rx_src 0 pwl(0 0 50n 0 50.1n {vdd} 150n {vdd} 150.1n 0
+ 300n 0 300.1n {vdd} {ttx} {vdd} {ttx+0.1n} 0)
rrx rx_src rx_gate 50
vhold hold_src 0 pwl(0 {vdd} 250n {vdd} 250.1n 0)
rhold hold_src hold 50

xls rx_gate hold g_s1 g_s2 g_sh vdd vdd5 0 lsdyn

* switch and channel nodes
xsw xdcr tia_in vpre g_s1 g_s2 g_sh 0 trsw
vbias bias 0 0.6
rxdcr bias xdcr 50
rtia bias tia_in 50
rvpre bias vpre 50
cw_g_s1 g_s1 0 50f
cw_g_s2 g_s2 0 50f
cw_g_sh g_sh 0 50f

* stored state forced opposite to rx_gate
.ic v(xls.a_rx)={vdd5} v(xls.a_tx)=0 v(xls.b_rx)={vdd5} v(xls.b_tx)=0

.control
save vdd5 rx_gate g_s1 g_s2 g_sh xls.a_rx xls.a_tx vdd5#branch

* edges, with the step held at 50 ps because a 2 ns step moves td by up to 1 ns
tran 20p 900n 0 50p
let half = v(vdd5)[1] / 2
let ivdd5 = -i(vdd5)
let vswitch = 1.0

* static write of the wrong state
meas tran write_ns when v(g_s1)=vswitch fall=1
meas tran write_s2_ns when v(g_s2)=vswitch fall=1
meas tran write_sh_ns when v(g_sh)=vswitch rise=1
let write_ns = max(write_ns, max(write_s2_ns, write_sh_ns)) * 1e9
echo "write_hold_ns = $&write_ns"

* receive edge with hold high
meas tran dh trig v(rx_gate) val=0.9 rise=1 targ v(g_s1) val=$&half rise=1
meas tran th trig v(g_s1) val=$&half rise=1 targ v(g_s2) val=$&half rise=1
meas tran sh_off when v(g_sh)=vswitch fall=1
meas tran s2_on when v(g_s2)=vswitch rise=1
let delay_hold_ns = dh * 1e9
let td_hold_ns = th * 1e9
let bbm_hold_ns = (s2_on - sh_off) * 1e9
echo "delay_hold_ns = $&delay_hold_ns"
echo "td_hold_ns = $&td_hold_ns"
echo "bbm_hold_ns = $&bbm_hold_ns"

* receive edge with hold low
meas tran dl trig v(rx_gate) val=0.9 rise=2 targ v(g_s1) val=$&half rise=2
meas tran tl trig v(g_s1) val=$&half rise=2 targ v(g_s2) val=$&half rise=2
meas tran sh_off2 when v(g_sh)=vswitch fall=2
meas tran s2_on2 when v(g_s2)=vswitch rise=2
let delay_ns = dl * 1e9
let td_ns = tl * 1e9
let bbm_ns = (s2_on2 - sh_off2) * 1e9
echo "delay_ns = $&delay_ns"
echo "td_ns = $&td_ns"
echo "bbm_ns = $&bbm_ns"

* transmit edge with hold low, s2 must open before sh closes
meas tran s2_off when v(g_s2)=vswitch fall=3
meas tran sh_on when v(g_sh)=vswitch rise=3
meas tran td_off trig v(g_s1) val=$&half fall=3 targ v(g_s2) val=$&half fall=3
let bbm_off_ns = (sh_on - s2_off) * 1e9
let td_off_ns = td_off * 1e9
echo "bbm_off_ns = $&bbm_off_ns"
echo "td_off_ns = $&td_off_ns"

* vdd5 charge per transition
meas tran q_rise integ ivdd5 from=295n to=395n
meas tran q_fall integ ivdd5 from=595n to=695n
let q_vdd5_pc = max(q_rise, q_fall) * 1e12
echo "q_vdd5_pc = $&q_vdd5_pc"

* settled current and retention, each state left alone for 20 us
alterparam ttx=20.3u
reset
tran 100p 40.3u 0 2n
let ivdd5 = -i(vdd5)
meas tran i_rx avg ivdd5 from=10.3u to=20.29u
meas tran i_tx avg ivdd5 from=30.3u to=40.29u
let istatic_ua = max(abs(i_rx), abs(i_tx)) * 1e6
echo "istatic_ua = $&istatic_ua"

* retention
* the stored node of cell A is extrapolated linearly from its rate over the last 10 us of each
* 20 us state to 1 V below vdd5, where the cross-coupled pull-up starts to conduct. A droop under
* 1 uV, the resolution of the run, is counted as 1 uV.
meas tran arx_start find v(xls.a_rx) at=10.3u
meas tran arx_end find v(xls.a_rx) at=20.29u
meas tran atx_start find v(xls.a_tx) at=30.3u
meas tran atx_end find v(xls.a_tx) at=40.29u
let trip = v(vdd5)[1] - 1
let retain_rx = (arx_end - trip) / max(arx_start - arx_end, 1e-6) * 9.99e-6
let retain_tx = (atx_end - trip) / max(atx_start - atx_end, 1e-6) * 9.99e-6
let retain_ms = min(retain_rx, retain_tx) * 1e3
echo "retain_ms = $&retain_ms"
.endc
.end
