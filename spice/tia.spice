* transimpedance amplifier
.subckt tia in out fb vcm nbias pbias vdd vss

* pbias filter, 800 kHz
* the current sources are 74 pbias units, so without it the noise of the bias diodes
* reaches the output with that gain
xrpb pbias pbf vss sky130_fd_pr__res_high_po_0p35 l=106
xcpb1 pbf vdd sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xcpb2 pbf vdd sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* stage 1 tail, 40 pbias units, 360 uA with the 9 uA that pbias carries in the channel
xtail tail pbf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=40 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, weak inversion for 2.3 mS at 180 uA; lvt keeps the tail in saturation at ss_cold
xinn d1 in tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 ad=58 as=58 pd=400.58 ps=400.58
xinp d2 vcm tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 ad=58 as=58 pd=400.58 ps=400.58

* mirror load
* long for low 1/f noise at 8 MHz, and wide so that its gate sits low enough to leave the
* pair saturated at ff, 1.71 V, 85 C
xld1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xld2 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* stage 2, 34 pbias units for 300 uA
* lvt like the load and short for a high second pole; the width puts its gate at d1,
* so the systematic offset stays small over the corners
xout out d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrc out pbf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=34 ad=1.16 as=1.16 pd=8.58 ps=8.58

* miller compensation, 1.06 pF and 1.2 kohm
xrz d2 cz vss sky130_fd_pr__res_high_po_1p41 l=3.97
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* feedback, rf 5.0 kohm in four segments of 1.25 kohm
* cf 2.0 pF in two units keeps 65 degrees at ff_hot and 14 MHz at ss_hot
xrf1 in f1 vss sky130_fd_pr__res_high_po_1p41 l=4.22
xrf2 f1 f2 vss sky130_fd_pr__res_high_po_1p41 l=4.22
xrf3 f2 f3 vss sky130_fd_pr__res_high_po_1p41 l=4.22
xrf4 f3 fb vss sky130_fd_pr__res_high_po_1p41 l=4.22
xcf1 in fb sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcf2 in fb sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
.ends tia
