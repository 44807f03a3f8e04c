bias loop gains by tian's method, replica loop and vpre boost loop
.include spice/bias.spice
.param vdd5=5.0

vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}

* the bias block with its reference, and the switch precharging the transducer from vpre
* iload is the precharge current that the boost carries
.subckt bias_cut vr vr_fb dr dr_fb dm dm_fb vdd vdd5 iload=0
iref 0 iref 10u
rref iref 0 1meg
cref iref 0 2p
rpd pd 0 50
xbias iref vcm vpre nbias pbias vr vr_fb dr dr_fb dm dm_fb pd vdd 0 bias
xsw xdcr tia_in vpre vdd5 0 vdd5 0 trsw
c0 xdcr 0 17.5p
iprecharge xdcr 0 {iload}
vtia tia_dc 0 0.6
rtia tia_dc tia_in 1k
.ends bias_cut

* replica loop, cut at the gate of the replica pair
xmain vr vr_fb dr dr dm dm vdd vdd5 bias_cut
vinj_main vr vr_fb dc 0 ac 1
iinj_main 0 vr_fb dc 0 ac 0

* vpre boost loop, cut at the boost gate, over the course of the precharge
xb1 vr1 vr1 dr1 dr1 dm1 dm1_fb vdd vdd5 bias_cut iload=0.5m
xb2 vr2 vr2 dr2 dr2 dm2 dm2_fb vdd vdd5 bias_cut iload=1m
xb3 vr3 vr3 dr3 dr3 dm3 dm3_fb vdd vdd5 bias_cut iload=2m
xb4 vr4 vr4 dr4 dr4 dm4 dm4_fb vdd vdd5 bias_cut iload=3m
xb5 vr5 vr5 dr5 dr5 dm5 dm5_fb vdd vdd5 bias_cut iload=4m
xb6 vr6 vr6 dr6 dr6 dm6 dm6_fb vdd vdd5 bias_cut iload=5m
vinj1 dm1 dm1_fb dc 0 ac 1
vinj2 dm2 dm2_fb dc 0 ac 1
vinj3 dm3 dm3_fb dc 0 ac 1
vinj4 dm4 dm4_fb dc 0 ac 1
vinj5 dm5 dm5_fb dc 0 ac 1
vinj6 dm6 dm6_fb dc 0 ac 1
iinj1 0 dm1_fb dc 0 ac 0
iinj2 0 dm2_fb dc 0 ac 0
iinj3 0 dm3_fb dc 0 ac 0
iinj4 0 dm4_fb dc 0 ac 0
iinj5 0 dm5_fb dc 0 ac 0
iinj6 0 dm6_fb dc 0 ac 0

.control
save vr vr_fb vinj_main#branch
foreach case 1 2 3 4 5 6
  save dm{$case} dm{$case}_fb vinj{$case}#branch
end

* voltage injection
ac dec 50 1k 10g
let tv_main = -v(vr)/v(vr_fb)
foreach case 1 2 3 4 5 6
  let tv{$case} = -v(dm{$case})/v(dm{$case}_fb)
end

* current injection
alter vinj_main ac = 0
alter iinj_main ac = 1
foreach case 1 2 3 4 5 6
  alter vinj{$case} ac = 0
  alter iinj{$case} ac = 1
end
ac dec 50 1k 10g

* middlebrook's combination of the two ratios
let ti = -i(vinj_main)/(1 + i(vinj_main))
let t = (ac1.tv_main*ti - 1)/(ac1.tv_main + ti + 2)
let mag = db(t)
let ph = 180/pi*cph(t)
meas ac ugf_main when mag=0
meas ac phase_main find ph when mag=0
let pm = 180 + phase_main
let ugf = ugf_main/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf"

* the boost's worst case over the load currents
* a failed meas would keep the previous case's value, so every case must be seen to cross
let pm_boost = 180
let ugf_boost = 0
let crossed = 0
foreach case 1 2 3 4 5 6
  let ti = -i(vinj{$case})/(1 + i(vinj{$case}))
  let t = (ac1.tv{$case}*ti - 1)/(ac1.tv{$case} + ti + 2)
  let mag = db(t)
  let ph = 180/pi*cph(t)
  let ugf_case = -1
  meas ac ugf_case when mag=0
  meas ac phase_case find ph when mag=0
  if ugf_case > 0
    let crossed = crossed + 1
  end
  if 180 + phase_case < pm_boost
    let pm_boost = 180 + phase_case
    let ugf_boost = ugf_case/1e6
  end
end
if crossed = 6
  echo "pm_boost_deg = $&pm_boost"
  echo "ugf_boost_mhz = $&ugf_boost"
end
.endc
.end
