cicrx power-up in either supply order, then a first burst with rx_en low
.include spice/cicrx.spice
.include benches/cal_logic.spice
.include benches/channel_nodes.spice
.param vdd5=5.0
.param supply_order=0
.csparam vdd_nominal={vdd}
.csparam vdd5_nominal={vdd5}

* supplies ramp in 1 us
* order 0 brings vdd5 up first, order 1 brings vdd5 up only after calibration has ended
vdd vdd 0 pwl(0 0 {0.1u + 1.9u*(1 - supply_order)} 0 {1.1u + 1.9u*(1 - supply_order)} {vdd})
vdd5 vdd5 0 pwl(0 0 {0.1u + 6.4u*supply_order} 0 {1.1u + 6.4u*supply_order} {vdd5})

* reference, 10 uA with its source impedance, coming up with vdd
iref 0 iref pwl(0 0 {0.1u + 1.9u*(1 - supply_order)} 0 {1.1u + 1.9u*(1 - supply_order)} 10u)
rref iref 0 1meg
cref iref 0 2p

* transducer, butterworth-van dyke with a quiet motional branch
c0 xdcr 0 17.5p
lm xdcr m1 1.98m
cm m1 m2 0.2p
rm m2 0 33k

* pulser, two 8 MHz cycles 0 to 5 V through 100 ohm at 8.5 us, connected 40 ns before
vpulse p0 0 pwl(0 0 8500n 0 8502n 5 8562.5n 5 8564.5n 0 8625n 0 8627n 5 8687.5n 5 8689.5n 0)
rpulse p0 p1 100
spulse p1 xdcr release 0 pulser_switch
vrelease release 0 pwl(0 0 8459n 0 8461n 1 8759n 1 8761n 0)
.model pulser_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

* clock, reset 0.4 us after vdd is up, rx_en low throughout
* icarus applies its reset on the falling edge of rst_n, so rst_n starts high and falls at 1 ns
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_src clk 50
cclk clk 0 5f
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 2n 0 {1.5u + 2u*(1 - supply_order)} 0 {1.501u + 2u*(1 - supply_order)} {vdd})
rrst rst_src rst_n 50
crst rst_n 0 5f
vrx rx_src 0 0
rrx rx_src rx_en 50
crx rx_en 0 5f
rsleep sleep 0 50
csleep sleep 0 5f

xlogic clk rst_n rx_en sleep cmp trim5 trim4 trim3 trim2 trim1 trim0 strobe cal_done rx_gate hold pd cal_logic
xchan xdcr vout vcm iref rx_gate hold pd trim5 trim4 trim3 trim2 trim1 trim0 strobe cmp vdd vdd5 0 cicrx
cadc vout 0 1p

.control
set wr_vecnames
set wr_singlescale
save vdd vdd5 vcm vout cal_done xchan.g_s1 xchan.g_s2 xchan.g_sh xchan.tia_in
* steps capped at 2 ns rather than the 0.5 ns that the print step implies, which halves
* the run and moves no figure by more than 0.1 %
tran 0.5n 9.5u 0 2n
write channel_nodes.raw
let g_s1 = v(xchan.g_s1)
let g_s2 = v(xchan.g_s2)
let g_sh = v(xchan.g_sh)
let tia_in = v(xchan.tia_in)

* ready time, gate and input extremes, by benches/startup_ready.py
wrdata startup_wave.txt vdd vdd5 vcm vout g_s1 g_s2 g_sh tia_in cal_done
echo "t_burst_s 8.5e-6 vdd_v $&vdd_nominal vdd5_v $&vdd5_nominal" > startup_params.txt
.endc
.end
