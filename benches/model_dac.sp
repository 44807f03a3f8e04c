trim dac alone at mid-code, for the channel model
.param vdd5=5.0

vdd vdd 0 {vdd}

iref 0 iref 10u
rref iref 0 1meg
cref iref 0 2p
rpd pd 0 50
xbias iref vcm vpre nbias pbias vr vr dr dr dm dm pd vdd 0 bias

* every dac output held at vdd/3, the channel's virtual ground
vhold hold 0 {vdd/3}
vhigh high 0 {vdd}

* full scale, for the step a code
vprobe0 hold out0 0
xdac0 out0 0 0 0 0 0 0 vcm nbias pbias vdd 0 idac
vprobe63 hold out63 0
xdac63 out63 high high high high high high vcm nbias pbias vdd 0 idac

* mid-code, for output capacitance and current noise
vprobe hold out 0 ac 1
xdac out high 0 0 0 0 0 vcm nbias pbias vdd 0 idac
hsense sense 0 vprobe 1

.control
set wr_singlescale
set wr_vecnames
noise v(sense) vprobe dec 10 100k 100meg
setplot noise1
wrdata model_dac_noise.txt onoise_spectrum
setplot const

save vprobe0#branch vprobe63#branch vprobe#branch sense
op
let lsb = (i(vprobe63) - i(vprobe0))/63
let mid = i(vprobe)
echo "lsb_a $&lsb" > model_dac_op.txt
echo "mid_code_a $&mid" >> model_dac_op.txt

ac lin 1 1meg 1meg
let cout = -imag(i(vprobe))/(2*pi*1meg)
echo "cout_f $&cout" >> model_dac_op.txt
.endc
.end
