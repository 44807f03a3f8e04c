* trim dac, static transfer over all codes


vdd vdd 0 {vdd}
vddref vddref 0 {vdd}

* bias references as the bias block builds them, 10 uA each
inb vddref nbias 10u
rnb vddref nbias 10meg
cnb nbias 0 2p
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipb pbias 0 10u
rpb pbias 0 10meg
cpb pbias 0 2p
xpb pbias pbias vddref vddref sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tia input held at 0.6 V, the dac current is read in vprobe
vhold hold 0 0.6 ac 1
rhold hold tia_in 50
ctia tia_in 0 1p
vprobe tia_in out 0
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 50

* code source, one volt a code, split into bits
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

* power-up, each dac fed by its own bias block as in the channel
* supply, iref and the output hold ramp together from 0.1 to 1.1 us
vramp vramp 0 pwl(0 0 0.1u 0 1.1u {vdd})
vhold_ramp hold_ramp 0 pwl(0 0 0.1u 0 1.1u {vdd / 3})

iref0 0 iref0 pwl(0 0 0.1u 0 1.1u 10u)
rref0 iref0 0 1meg
cref0 iref0 0 2p
rpd pd 0 50
xbias0 iref0 vcm0 vpre0 nbias0 pbias0 vr0 vr0 dr0 dr0 dm0 dm0 pd vramp 0 bias
rhold0 hold_ramp out0_src 50
vprobe0 out0_src out0 0
rlow low 0 50
xdac0 out0 low low low low low low vcm0 nbias0 pbias0 vramp 0 idac

iref63 0 iref63 pwl(0 0 0.1u 0 1.1u 10u)
rref63 iref63 0 1meg
cref63 iref63 0 2p
xbias63 iref63 vcm63 vpre63 nbias63 pbias63 vr63 vr63 dr63 dr63 dm63 dm63 pd vramp 0 bias
rhold63 hold_ramp out63_src 50
vprobe63 out63_src out63 0
rhigh vramp high 50
xdac63 out63 high high high high high high vcm63 nbias63 pbias63 vramp 0 idac

.control
dc vcode 0 63 1
let idac = -i(vprobe)
let ivcm = i(vvcm)
let steps = idac[1,63] - idac[0,62]
let lsb = (idac[63] - idac[0]) / 63
let dnl = abs(steps / lsb - 1)
let ifs_pos = idac[63] * 1e6
let ifs_neg = idac[0] * 1e6
let lsb_na = lsb * 1e9
let dnl_max = vecmax(dnl)
let monotonic = vecmin(steps) gt 0
let vcm_delta = (vecmax(ivcm) - vecmin(ivcm)) * 1e9
let supply_ua = -i(vdd)[32] * 1e6
echo "ifs_pos_ua = $&ifs_pos"
echo "ifs_neg_ua = $&ifs_neg"
echo "lsb_na = $&lsb_na"
echo "dnl_max_lsb = $&dnl_max"
echo "monotonic = $&monotonic"
echo "vcm_load_delta_na = $&vcm_delta"
echo "supply_ua = $&supply_ua"

* output capacitance at mid-code
alter vcode dc = 32
ac lin 1 1meg 1meg
let cout = abs(imag(i(vprobe))) / (2 * pi * 1meg) * 1e15
echo "cout_ff = $&cout"

* settling after power-up at code 0 and code 63, against the value at 8 us
* trapezoidal ringing and the default reltol leave errors of tens of nA in the probe
* currents, so this run uses gear and a tighter reltol
option reltol=1e-4 method=gear
save i(vprobe0) i(vprobe63) v(vramp)
tran 10n 8u 0 10n
let last = length(time) - 1
let err0 = abs(i(vprobe0) - i(vprobe0)[last])
let err63 = abs(i(vprobe63) - i(vprobe63)[last])
let t90 = vecmax(time * (v(vramp) lt 0.9 * v(vramp)[last]))
let unsettled = ((err0 gt 125n) + (err63 gt 125n)) gt 0
let settle = (vecmax(time * unsettled) - t90) * 1e6
echo "settle_us = $&settle"
.endc
.end
