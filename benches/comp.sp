* comparator offset, slow ramp with one decision a strobe

.param tstart=0.5u period=100n tramp=20u

vdd vdd 0 {vdd}

* reference at vcm, ramp on inp from -15 mV to +15 mV
vref ref 0 0.6
rref ref inn 1k
vramp ramp 0 pwl(0 0.585 {tstart} 0.585 {tstart+tramp} 0.615)
rramp ramp inp 1k

* strobe, 10 MHz
vstb stb_src 0 pulse(0 {vdd} {tstart+10n} 1n 1n 49n {period})
rstb stb_src strobe 50

xdut inp inn strobe out vdd 0 comp

* channel load, wire and one logic gate
.subckt gate_load a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gate_load
cload out 0 5f
xload out outb vdd 0 gate_load

.control
save v(out) v(ramp) v(ref)

* the default reltol moved single decisions by up to 0.75 mV with the step cap, because the
* pair's imbalance at a decision is far smaller than the error it allows on the latch nodes
option reltol=1e-4

* end the run at the first high decision
stop when time > 0.55u when v(out) > 0.9
tran 0.2n 20.6u 0 10n

meas tran t_flip when v(out)=0.9 rise=1 td=0.55u
* the decision belongs to the last strobe edge before the flip
let tdec = 0.5u + 10.5n + floor((t_flip - 0.5u - 10.5n) / 100n) * 100n
meas tran v_inp find v(ramp) at=$&tdec
meas tran v_inn find v(ref) at=$&tdec
let offset = (v_inp - v_inn) * 1000
echo "offset_mv = $&offset"
.endc
.end
