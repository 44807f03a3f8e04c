tia amplifier alone, for the channel model
.param vdd5=5.0

vdd vdd 0 {vdd}

* each instance has its own reference and bias block, as in the channel, so that the ac
* sources of one don't reach another through vcm and pbias
.subckt reference vcm nbias pbias vdd vss
iref vss iref 10u
rref iref vss 1meg
cref iref vss 2p
rpd pd vss 50
xbias iref vcm vpre nbias pbias vr vr dr dr dm dm pd vdd vss bias
.ends reference

* gain: the loop is broken at the output by a series source, so vout = -a(s) v(in) holds
* with rf and cf loading the output as in the channel
xgain in out fb vcm nbias pbias vdd 0 tia
xgain_ref vcm nbias pbias vdd 0 reference
vinj out fb dc 0 ac 1
cload out 0 1p
xcmp out vcm 0 cmp vdd 0 comp
ccmp cmp 0 5f

* feedback network and input capacitance: every port held, in driven, fb an ammeter
* the out-fb coupling and fb's own capacitance carry no current here, so the ammeter reads
* exactly the current through rf and cf
xnet zin zout zfb zvcm znbias zpbias vdd 0 tia
xnet_ref zvcm znbias zpbias vdd 0 reference
vzin zin 0 dc {vdd/3} ac 1
vzfb zfb_hold zfb 0
vzhold zfb_hold 0 {vdd/3}
vzout zout 0 {vdd/3}

* voltage noise: in and fb held at ground for ac, so rf's own noise stays out of the output,
* and the dc loop closed through lnoise
xnoise nin nout nfb nvcm nnbias npbias vdd 0 tia
xnoise_ref nvcm_ref nnbias npbias vdd 0 reference
vnoise nvcm nvcm_ref dc 0 ac 1
lnoise nout nfb 1e6
cnin nin 0 1
cnfb nfb 0 1
cnload nout 0 1p

.control
set wr_singlescale
set wr_vecnames

noise v(nout) vnoise dec 20 10k 100meg
setplot noise1
wrdata model_amp_noise.txt inoise_spectrum

save in out fb vcm vzin#branch vzfb#branch
op
let offset = v(out) - v(vcm)
echo "vout_offset_v $&offset" > model_amp_op.txt

ac dec 40 10k 1g
let gain = -v(out)/v(in)
let yf = -i(vzfb)
let yin = -i(vzin)
wrdata model_amp_ac.txt gain yf yin
.endc
.end
