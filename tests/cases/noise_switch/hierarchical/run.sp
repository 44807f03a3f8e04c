* run at tt, 1.8 V, 27 C
.option seed=1
.temp 27
.param vdd=1.8
.include cells.spice
.subckt cicrx xdcr vout vcm iref rx_gate hold pd trim5 trim4 trim3 trim2 trim1 trim0 strobe cmp vdd vdd5 vss
xsw xdcr tia_in vpre g_s1 g_s2 g_sh vss trsw
xls rx_gate hold g_s1 g_s2 g_sh vdd vdd5 vss lsdyn
xtia tia_in vout vout vcm nbias pbias vdd vss tia
.ends cicrx
vdd vdd 0 {vdd}
iin 0 xdcr dc 0 ac 1
xchan xdcr vout vcm iref rx_gate hold pd trim5 trim4 trim3 trim2 trim1 trim0 strobe cmp vdd vdd5 0 cicrx
xron ron_x ron_t ron_bias g1_ron g2_ron gh_ron 0 trsw
.control
set sqrnoise
noise v(vout) iin lin 3 7e6 9e6 1
write noise_wave.txt
.endc
.end
