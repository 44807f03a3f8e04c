lsdyn block delay from g_s1 to g_s2 into the switch
.include spice/trsw.spice
.param vdd5=5.0

vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}

* logic drive, 50 ohm and 100 ps edges
* hold high writes transmit, then hold falls and one receive pulse follows
vrx rx_src 0 pwl(0 0 300n 0 300.1n {vdd} 600n {vdd} 600.1n 0)
rrx rx_src rx_gate 50
vhold hold_src 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
rhold hold_src hold 50

xls rx_gate hold g_s1 g_s2 g_sh vdd vdd5 0 lsdyn

* the switch with its channel nodes at vcm, and the gate wiring of the channel
xsw xdcr tia_in vpre g_s1 g_s2 g_sh 0 trsw
vbias bias 0 0.6
rxdcr bias xdcr 50
rtia bias tia_in 50
rvpre bias vpre 50
cw_g_s1 g_s1 0 50f
cw_g_s2 g_s2 0 50f
cw_g_sh g_sh 0 50f

.control
save vdd5 rx_gate g_s1 g_s2 g_sh
* a 2 ns step limit moves td by up to 1 ns, so the step is held at 50 ps
tran 20p 700n 0 50p
let half = v(vdd5)[1] / 2
meas tran td trig v(g_s1) val=$&half rise=1 targ v(g_s2) val=$&half rise=1
meas tran td_off trig v(g_s1) val=$&half fall=1 targ v(g_s2) val=$&half fall=1
let td_ns = td * 1e9
let td_off_ns = td_off * 1e9
echo "td_ns = $&td_ns"
echo "td_off_ns = $&td_off_ns"
.endc
.end
