* cicrx receive channel
.subckt cicrx xdcr vout vcm iref rx_gate hold pd trim5 trim4 trim3 trim2 trim1 trim0 strobe cmp vdd vdd5 vss
xcore xdcr vout vout vcm iref rx_gate hold pd trim5 trim4 trim3 trim2 trim1 trim0 strobe cmp vdd vdd5 vss cicrx_open
.ends cicrx

* the channel with the feedback network's far end (fb) apart from the amplifier output, so
* that the loop testbench can open the loop there
.subckt cicrx_open xdcr vout fb vcm iref rx_gate hold pd trim5 trim4 trim3 trim2 trim1 trim0 strobe cmp vdd vdd5 vss

* transmit/receive switch and its gate driver
xsw xdcr tia_in vpre g_s1 g_s2 g_sh vss trsw
xls rx_gate hold g_s1 g_s2 g_sh vdd vdd5 vss lsdyn

* amplifier, offset trim and its comparator
xtia tia_in vout fb vcm nbias pbias vdd vss tia
xdac tia_in trim5 trim4 trim3 trim2 trim1 trim0 vcm nbias pbias vdd vss idac
xcmp vout vcm strobe cmp vdd vss comp

xbias iref vcm vpre nbias pbias vr vr dr dr dm dm pd vdd vss bias

* wire loads
cw_tia_in tia_in vss 50f
cw_vout vout vss 50f
cw_g_s1 g_s1 vss 50f
cw_g_s2 g_s2 vss 50f
cw_g_sh g_sh vss 50f
cw_vpre vpre vss 5f
cw_vcm vcm vss 5f
cw_nbias nbias vss 5f
cw_pbias pbias vss 5f
.ends cicrx_open
