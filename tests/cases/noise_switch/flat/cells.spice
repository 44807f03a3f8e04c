* The cells of bench noise
* cicrx, extracted by Magic
.subckt cicrx xdcr vout vcm iref rx_gate hold pd trim5 trim4 trim3 trim2 trim1 trim0 strobe cmp vdd vdd5 vss
X0 xsw_mid g_s1 xdcr vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.595 pd=11.29 as=3.19 ps=22.58 w=11 l=0.5
X1 tia_in g_s2 xsw_mid vss sky130_fd_pr__nfet_g5v0d10v5 ad=3.19 pd=22.58
+ as=1.595 ps=11.29 w=11 l=0.5
X2 xsw_mid g_sh vpre vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.74 pd=12.29 as=3.48 ps=24.58 w=12 l=0.5
X3 xtia_tail tia_in xtia_d1 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X10 xls_mid rx_gate vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X11 xls_mid hold vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X12 xbias_net_92_105_15 xbias_net_93_995_n15_16 vss sky130_fd_pr__res_high_po_1p41 l=28.16
Cw0 xsw_mid tia_in 1.03122e-14
Cw1 g_s1 xsw_mid 3.04561e-15
Cw2 xls_mid vss 1.2e-16
Cw3 tia_in vss 2.82775e-15
.ends cicrx

* cicrx_open, extracted by Magic
.subckt cicrx_open xdcr vout fb vcm iref rx_gate hold pd trim5 trim4 trim3 trim2 trim1 trim0 strobe cmp vdd vdd5 vss
X0 xsw_mid g_s1 xdcr vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.595 pd=11.29 as=3.19 ps=22.58 w=11 l=0.5
X1 tia_in g_s2 xsw_mid vss sky130_fd_pr__nfet_g5v0d10v5 ad=3.19 pd=22.58 as=1.595 ps=11.29 w=11 l=0.5
X2 xsw_mid g_sh vpre vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.74 pd=12.29 as=3.48 ps=24.58 w=12 l=0.5
Cw0 xsw_mid tia_in 1.03122e-14
.ends cicrx_open

* trsw, extracted by Magic
.subckt trsw xdcr tia_in vpre g_s1 g_s2 g_sh vss
X0 tia_in g_s2 mid vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.595 pd=11.29 as=1.595 ps=11.29 w=11 l=0.5
X1 mid g_s1 xdcr vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.595 pd=11.29 as=3.19 ps=22.58 w=11 l=0.5
X2 vpre g_sh mid vss sky130_fd_pr__nfet_g5v0d10v5 ad=3.48 pd=24.58 as=1.74 ps=12.29 w=12 l=0.5
Cw0 mid tia_in 1.03122e-14
.ends trsw
