* The cells of bench noise
* trsw, extracted by Magic
.subckt trsw xdcr tia_in vpre g_s1 g_s2 g_sh vss
X0 tia_in g_s2 mid vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.595 pd=11.29 as=1.595 ps=11.29 w=11 l=0.5
X1 mid g_s1 xdcr vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.595 pd=11.29 as=3.19 ps=22.58 w=11 l=0.5
X2 vpre g_sh mid vss sky130_fd_pr__nfet_g5v0d10v5 ad=3.48 pd=24.58 as=1.74 ps=12.29 w=12 l=0.5
Cw0 mid tia_in 1.03122e-14
.ends trsw
