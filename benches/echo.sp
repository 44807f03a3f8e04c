cicrx calibration, then an echo frame and a reference frame
.include spice/cicrx.spice
.include benches/cal_logic.spice
.param vdd5=5.0

vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}

* reference, 10 uA with its source impedance
iref 0 iref 10u
rref iref 0 1meg
cref iref 0 2p

* transducer, butterworth-van dyke; vecho measures the motional current
c0 xdcr 0 17.5p
lm xdcr m1 1.98m
cm m1 m2 0.2p
rm m2 m3 33k
vecho m3 m4 0
* echo of two 8 MHz cycles 650 ns into the first frame, about 5 uA peak through rm
becho m4 0 v = (time > 6.15u && time < 6.4u) ? 0.19*sin(2*pi*8meg*(time - 6.15u)) : 0

* pulser, two 8 MHz cycles 0 to 5 V through 100 ohm at 5.5 us and 7.5 us, connected 40 ns
* before each burst and released 260 ns into it
vpulse p0 0 pwl(0 0 5500n 0 5502n 5 5562.5n 5 5564.5n 0 5625n 0 5627n 5 5687.5n 5 5689.5n 0
+ 7500n 0 7502n 5 7562.5n 5 7564.5n 0 7625n 0 7627n 5 7687.5n 5 7689.5n 0)
rpulse p0 p1 100
spulse p1 xdcr release 0 pulser_switch
vrelease release 0 pwl(0 0 5459n 0 5461n 1 5759n 1 5761n 0 7459n 0 7461n 1 7759n 1 7761n 0)
.model pulser_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

* clock, reset and receive enable, 50 ohm and 1 ns edges
* icarus applies its reset on the falling edge of rst_n, so rst_n starts high and falls at 1 ns
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_src clk 50
cclk clk 0 5f
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 2n 0 200n 0 201n {vdd})
rrst rst_src rst_n 50
crst rst_n 0 5f

* rx_en high once after calibration to release hold, then low 100 ns before each burst
* and high again 270 ns into it
vrx rx_src 0 pwl(0 0 4800n 0 4801n {vdd} 5400n {vdd} 5401n 0 5770n 0 5771n {vdd}
+ 7400n {vdd} 7401n 0 7770n 0 7771n {vdd})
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
save vout vecho#branch cal_done trim5 trim4 trim3 trim2 trim1 trim0
* steps capped at 2 ns rather than the 0.5 ns that the print step implies, which halves
* the run and moves no figure by more than 0.1 %
tran 0.5n 8.7u 0 2n

meas tran t_done when v(cal_done)=0.9 rise=1
let cycles = floor((t_done - 200n) / 100n) + 1
echo "cycles = $&cycles"
meas tran vout_echo_pp pp v(vout) from=6.1u to=6.7u
meas tran vout_quiet_pp pp v(vout) from=8.1u to=8.7u

* the difference of the two frames over 6.1 to 6.7 us, by benches/echo_tz.py
wrdata echo_wave.txt v(vout) i(vecho)
echo "frame_s 2e-6 start_s 6.1e-6 stop_s 6.7e-6 freq_hz 8e6" > echo_params.txt
.endc
.end
