bias block, vcm against a third of vdd with the channel's loads
.include spice/tia.spice
.include spice/idac.spice
.include spice/comp.spice
.include spice/trsw.spice
.param vdd5=5.0

* supply and reference rise together from 0.1 to 1.1 us, as at power-up
vdd vdd 0 pwl(0 0 0.1u 0 1.1u {vdd})
vdd5 vdd5 0 {vdd5}
iref 0 iref pwl(0 0 0.1u 0 1.1u 10u)
rref iref 0 1meg
cref iref 0 2p

rpd pd 0 50
xbias iref vcm vpre nbias pbias vr vr dr dr dm dm pd vdd 0 bias

* loads of the idle channel: switch open with sh holding the transducer at vpre, the
* amplifier, the trim dac at mid-code and the comparator with its strobe low
vgate_on gate_on 0 {vdd5}
rsh gate_on g_sh 50
rs1 0 g_s1 50
rs2 0 g_s2 50
c0 xdcr 0 17.5p
xsw xdcr tia_in vpre g_s1 g_s2 g_sh 0 trsw

xtia tia_in vout vout vcm nbias pbias vdd 0 tia
cload vout 0 1p

rt5 vdd trim5 50
rt4 0 trim4 50
rt3 0 trim3 50
rt2 0 trim2 50
rt1 0 trim1 50
rt0 0 trim0 50
xdac tia_in trim5 trim4 trim3 trim2 trim1 trim0 vcm nbias pbias vdd 0 idac

rstb 0 strobe 50
xcmp vout vcm strobe cmp vdd 0 comp
ccmp cmp 0 5f

.control
save vcm vdd vpre
tran 10n 6u
* twelve time constants of the divider and its filter after the supply settles
meas tran v_cm find v(vcm) at=6u
meas tran v_dd find v(vdd) at=6u
meas tran v_pre find v(vpre) at=6u
let vcm_error_mv = abs(v_cm - v_dd / 3) * 1000
let vpre_offset_mv = (v_pre - v_cm) * 1000
echo "vcm_error_mv = $&vcm_error_mv"
echo "vpre_offset_mv = $&vpre_offset_mv"
.endc
.end
