* cicrx receive channel
.subckt cicrx xdcr vout vcm iref rx_gate hold pd trim5 trim4 trim3 trim2 trim1 trim0 strobe cmp vdd vdd5 vss

* transmit/receive switch and its gate driver
xsw xdcr tia_in vpre g_s1 g_s2 g_sh vss trsw
xls rx_gate hold g_s1 g_s2 g_sh vdd vdd5 vss lsdyn

* amplifier, offset trim and its comparator
xtia tia_in vout vout vcm nbias pbias vdd vss tia
xdac tia_in trim5 trim4 trim3 trim2 trim1 trim0 vcm nbias pbias vdd vss idac
xcmp vout vcm strobe cmp vdd vss comp

xbias iref vcm vpre nbias pbias vr vr dr dr dm dm pd vdd vss bias
.ends cicrx

* the same channel with the feedback network's far end (fb) apart from the amplifier output and
* the bias block's three loops cut, each end a port, so that a testbench can open any loop
.subckt cicrx_open xdcr vout fb vcm iref rx_gate hold pd trim5 trim4 trim3 trim2 trim1 trim0 strobe cmp
+ vr vr_fb dr dr_fb dm dm_fb vdd vdd5 vss

xsw xdcr tia_in vpre g_s1 g_s2 g_sh vss trsw
xls rx_gate hold g_s1 g_s2 g_sh vdd vdd5 vss lsdyn

xtia tia_in vout fb vcm nbias pbias vdd vss tia
xdac tia_in trim5 trim4 trim3 trim2 trim1 trim0 vcm nbias pbias vdd vss idac
xcmp vout vcm strobe cmp vdd vss comp

xbias iref vcm vpre nbias pbias vr vr_fb dr dr_fb dm dm_fb pd vdd vss bias
.ends cicrx_open
