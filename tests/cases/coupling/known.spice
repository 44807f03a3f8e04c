* The cells of bench coupling
* cicrx, extracted by Magic
.subckt cicrx xdcr vout vcm iref rx_gate hold pd trim5 trim4 trim3 trim2 trim1 trim0 strobe cmp vdd vdd5 vss
X0 xcore_xsw_mid xcore_g_s1 xdcr vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.595 pd=11.29 as=3.19 ps=22.58 w=11 l=0.5
X1 xcore_tia_in xcore_g_s2 xcore_xsw_mid vss sky130_fd_pr__nfet_g5v0d10v5 ad=3.19 pd=22.58
+ as=1.595 ps=11.29 w=11 l=0.5
X2 xcore_xsw_mid xcore_g_sh xcore_vpre vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.74 pd=12.29 as=3.48 ps=24.58 w=12 l=0.5
X3 xcore_xtia_tail xcore_tia_in xcore_xtia_d1 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X4 xcore_xls_n1 rx_gate vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 xcore_xls_n2 hold vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X6 xcore_xcmp_tail strobe vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X7 xcore_nbias pd vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X8 xcore_tia_in trim5 xcore_xdac_s5 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X9 xcore_tia_in trim4 xcore_xdac_s4 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X10 xcore_tia_in trim3 xcore_xdac_s3 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X11 xcore_tia_in trim2 xcore_xdac_s2 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X12 xcore_tia_in trim1 xcore_xdac_s1 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X13 xcore_tia_in trim0 xcore_xdac_s0 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X14 xcore_tia_in vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 xcore_g_s1 xcore_tia_in 0.3f
Cw1 xcore_g_s2 xcore_tia_in 3.07402e-15
Cw2 xcore_tia_in xcore_g_s2 0.25fF
Cw3 xcore_g_sh xcore_tia_in 1.2e-16
Cw4 xcore_tia_in xcore_g_sh 5.8e-16
Cw5 rx_gate xcore_tia_in 1.1e-16
Cw6 xcore_tia_in hold 0.07f
Cw7 pd xcore_tia_in 2e-17
Cw8 trim5 xcore_tia_in 4e-16
Cw9 xcore_tia_in trim4 0.9f
Cw10 trim3 xcore_tia_in 1e-16
Cw11 trim2 xcore_tia_in 5e-17
Cw12 xcore_tia_in trim1 5e-17
Cw13 trim0 xcore_tia_in 5e-17
Cw14 xcore_tia_in vss 1e-14
Cw15 vss xcore_tia_in 2e-15
Cw16 vdd xcore_tia_in 7e-15
Cw17 xcore_tia_in vdd5 0.5f
Cw18 xcore_tia_in vcm 1.5e-15
Cw19 xcore_g_s1 xcore_xsw_mid 3.04561e-15
Cw20 xdcr xcore_xsw_mid 1.03122e-14
Cw21 xcore_g_s2 vss 2.08477e-15
Cw22 strobe vss 4e-16
Cw23 vdd vss 1.2e-13
.ends cicrx

* trsw, extracted by Magic
.subckt trsw xdcr tia_in vpre g_s1 g_s2 g_sh vss
X0 tia_in g_s2 mid vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.595 pd=11.29 as=1.595 ps=11.29 w=11 l=0.5
X1 mid g_s1 xdcr vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.595 pd=11.29 as=3.19 ps=22.58 w=11 l=0.5
X2 vpre g_sh mid vss sky130_fd_pr__nfet_g5v0d10v5 ad=3.48 pd=24.58 as=1.74 ps=12.29 w=12 l=0.5
Cw0 g_s2 tia_in 3.07402e-15
Cw1 tia_in g_sh 2e-16
Cw2 tia_in vss 2.82775e-15
Cw3 g_s1 mid 3.04561e-15
.ends trsw
