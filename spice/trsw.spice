* transmit/receive switch
.subckt trsw xdcr tia_in vpre g_s1 g_s2 g_sh vss

* series pair, 66 um each, 37 ohm each at ss_hot (2.4 kohm um at 3.9 V drive) keeps the sum
* under 100 ohm
* six 11 um fingers share their inner strips, which leaves about 40 % less junction on xdcr,
* mid and tia_in than one wide finger
* the two end fingers hold the unshared outer strips, on xdcr and tia_in
xs1e xdcr g_s1 mid vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=0.5 m=2 ad=3.19 as=1.595 pd=22.58 ps=11.29
xs1i xdcr g_s1 mid vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=0.5 m=4 ad=1.595 as=1.595 pd=11.29 ps=11.29
xs2e tia_in g_s2 mid vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=0.5 m=2 ad=3.19 as=1.595 pd=22.58 ps=11.29
xs2i tia_in g_s2 mid vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=0.5 m=4 ad=1.595 as=1.595 pd=11.29 ps=11.29

* shunt to vpre, 24 um, sized with s1 for the 10 ns precharge of 17.5 pF
* two 12 um fingers put mid on the shared centre strip
xsh vpre g_sh mid vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=2 ad=3.48 as=1.74 pd=24.58 ps=12.29
.ends trsw
