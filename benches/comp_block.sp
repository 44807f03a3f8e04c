comparator decisions with 1 mV of overdrive in both polarities

vdd vdd 0 {vdd}

* inn held at 0.6 V, inp 1 mV above it and then 1 mV below, each through 1 kohm
vref ref 0 0.6
rref ref inn 1k
vin in_src 0 pwl(0 0.601 1u 0.601 1.005u 0.599)
rin in_src inp 1k

* strobe, 10 MHz through 50 ohm with 1 ns edges
vstb stb_src 0 pulse(0 {vdd} 210n 1n 1n 49n 100n)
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
save v(out) v(vdd)
tran 0.2n 2u
* each level is read 80 ns after the last strobe of its phase
meas tran v_supply find v(vdd) at=1u
meas tran v_above find v(out) at=0.99u
meas tran v_below find v(out) at=1.99u
let decided = 0
if v_above gt 0.8*v_supply
  if v_below lt 0.2*v_supply
    let decided = 1
  end
end
echo "decided = $&decided"
.endc
.end
