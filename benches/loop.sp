cicrx loop gain by tian's method, switch closed and open
.include spice/cicrx.spice
.param vdd5=5.0

vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}


* shared logic levels: hold high keeps the shifter static, trim at mid-code
vhigh high 0 {vdd}

* receive: switch closed onto c0
iref_rx 0 iref_rx 10u
rref_rx iref_rx 0 1meg
cref_rx iref_rx 0 2p
c0_rx xdcr_rx 0 17.5p
rrx_rx high rx_rx 1k
rhold_rx high hold_rx 1k
rt5_rx high t5_rx 1k
rt4_rx t4_rx 0 1k
rt3_rx t3_rx 0 1k
rt2_rx t2_rx 0 1k
rt1_rx t1_rx 0 1k
rt0_rx t0_rx 0 1k
rstb_rx stb_rx 0 1k
rpd_rx pd_rx 0 1k
xrx xdcr_rx out_rx fb_rx vcm_rx iref_rx rx_rx hold_rx pd_rx t5_rx t4_rx t3_rx t2_rx t1_rx t0_rx stb_rx cmp_rx vr_rx vr_rx dr_rx dr_rx dm_rx dm_rx vdd vdd5 0 cicrx_open
cadc_rx out_rx 0 1p
ccmp_rx cmp_rx 0 5f
vinj_rx out_rx fb_rx dc 0 ac 1
iinj_rx 0 fb_rx dc 0 ac 0

* transmit: switch open, mid held at vpre
iref_tx 0 iref_tx 10u
rref_tx iref_tx 0 1meg
cref_tx iref_tx 0 2p
c0_tx xdcr_tx 0 17.5p
rrx_tx rx_tx 0 1k
rhold_tx high hold_tx 1k
rt5_tx high t5_tx 1k
rt4_tx t4_tx 0 1k
rt3_tx t3_tx 0 1k
rt2_tx t2_tx 0 1k
rt1_tx t1_tx 0 1k
rt0_tx t0_tx 0 1k
rstb_tx stb_tx 0 1k
rpd_tx pd_tx 0 1k
xtx xdcr_tx out_tx fb_tx vcm_tx iref_tx rx_tx hold_tx pd_tx t5_tx t4_tx t3_tx t2_tx t1_tx t0_tx stb_tx cmp_tx vr_tx vr_tx dr_tx dr_tx dm_tx dm_tx vdd vdd5 0 cicrx_open
cadc_tx out_tx 0 1p
ccmp_tx cmp_tx 0 5f
vinj_tx out_tx fb_tx dc 0 ac 1
iinj_tx 0 fb_tx dc 0 ac 0

.control
save out_rx fb_rx out_tx fb_tx vinj_rx#branch vinj_tx#branch

* voltage injection
ac dec 100 1k 2g
let tv_rx = -v(out_rx)/v(fb_rx)
let tv_tx = -v(out_tx)/v(fb_tx)

* current injection
alter vinj_rx ac = 0
alter vinj_tx ac = 0
alter iinj_rx ac = 1
alter iinj_tx ac = 1
ac dec 100 1k 2g
let ti_rx = -i(vinj_rx)/(1 + i(vinj_rx))
let ti_tx = -i(vinj_tx)/(1 + i(vinj_tx))

* middlebrook's combination of the two ratios
let t_rx = (ac1.tv_rx*ti_rx - 1)/(ac1.tv_rx + ti_rx + 2)
let t_tx = (ac1.tv_tx*ti_tx - 1)/(ac1.tv_tx + ti_tx + 2)
let mag_rx = db(t_rx)
let mag_tx = db(t_tx)
let ph_rx = 180/pi*cph(t_rx)
let ph_tx = 180/pi*cph(t_tx)
meas ac ugf_rx when mag_rx=0
meas ac ugf_tx when mag_tx=0
meas ac phase_rx find ph_rx when mag_rx=0
meas ac phase_tx find ph_tx when mag_tx=0
let pm = 180 + phase_rx
let pm_open = 180 + phase_tx
let ugf = ugf_rx/1e6
let ugf_open = ugf_tx/1e6
echo "pm_deg = $&pm"
echo "pm_open_deg = $&pm_open"
echo "ugf_mhz = $&ugf"
echo "ugf_open_mhz = $&ugf_open"
.endc
.end
