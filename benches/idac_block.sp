idac static transfer over all 64 codes

vdd vdd 0 {vdd}
vddref vddref 0 {vdd}

* bias diodes as the bias block builds them, 10 uA each
inb vddref nbias 10u
rnb vddref nbias 10meg
cnb nbias 0 2p
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipb pbias 0 10u
rpb pbias 0 10meg
cpb pbias 0 2p
xpb pbias pbias vddref vddref sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output held at vcm through the tia input's 50 ohm, current read in vprobe
vhold hold 0 0.6
rhold hold tia_in 50
ctia tia_in 0 1p
vprobe tia_in out 0
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 20k

* code, one volt a code, split into bits and driven through 50 ohm
vcode code 0 0
bt5 t5 0 v = {vdd} * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))
bt4 t4 0 v = {vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
bt3 t3 0 v = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bt2 t2 0 v = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bt1 t1 0 v = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bt0 t0 0 v = {vdd} * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
rt5 t5 trim5 50
rt4 t4 trim4 50
rt3 t3 trim3 50
rt2 t2 trim2 50
rt1 t1 trim1 50
rt0 t0 trim0 50

xdut out trim5 trim4 trim3 trim2 trim1 trim0 vcm nbias pbias vdd 0 idac

.control
save i(vprobe)
dc vcode 0 63 1
let idac = -i(vprobe)
let steps = idac[1,63] - idac[0,62]
let lsb = (idac[63] - idac[0]) / 63
let dnl = abs(steps / lsb - 1)
let lsb_na = lsb * 1e9
let dnl_max = vecmax(dnl)
let monotonic = vecmin(steps) gt 0
echo "lsb_na = $&lsb_na"
echo "dnl_max_lsb = $&dnl_max"
echo "monotonic = $&monotonic"
.endc
.end
