* transimpedance amplifier
.subckt tia in out fb vcm nbias pbias vdd vss

* the layout adds shorted dummies that LVS drops: one finger at each end of the input pair
* and of the mirror load, and the outer segment at each end of rf; junction areas and
* perimeters below are those of the drawn strips, 0.29 um wide

* pbias filter, 800 kHz
* the current sources are 84 pbias units, so without it the noise of the bias diodes
* reaches the output with that gain
xrpb pbias pbf vss sky130_fd_pr__res_high_po_0p35 l=106
xcpb1 pbf vdd sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xcpb2 pbf vdd sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* stage 1 tail, 50 pbias units, 450 uA with the 9 uA that pbias carries in the channel
* 50 rather than 40 units lift the loop's crossing enough for a smaller cf, which buys the
* bandwidth at ss_hot, and bring the noise at ff with 1.71 V under 8 pA/rtHz
* ten fingers of 20 um at the length of xsrc's, so the two currents keep the ratio of their widths
xtail tail pbf vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48

* input pair, weak inversion at 225 uA a side; lvt keeps the tail in saturation at ss_cold
* each side is two halves of ten fingers in a row a b b a, so its centroid is the other's
xinn1 d1 in tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xinp1 d2 vcm tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xinp2 d2 vcm tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xinn2 d1 in tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* mirror load
* long for low 1/f noise at 8 MHz, and wide so that its gate sits low enough to leave the
* pair saturated at ff, 1.71 V, 85 C
* two-finger units in a row a b b a, like the pair above it
xld1a d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xld2a d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xld2b d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xld1b d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* stage 2, 34 pbias units for 300 uA
* lvt like the load and short for a high second pole; the width puts its gate at d1,
* so the systematic offset stays small over the corners
xout out d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsrc out pbf vdd vdd sky130_fd_pr__pfet_01v8 w=136 l=1 nf=8 ad=19.72 as=24.65 pd=138.32 ps=172.9

* miller compensation, 1.06 pF and 1.2 kohm
xrz d2 cz vss sky130_fd_pr__res_high_po_1p41 l=3.97
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* feedback, rf 5.0 kohm in four segments of 1.25 kohm
* cf in two units of 21.65 um, 63 degrees at ff_hot, 14.4 MHz at ss_hot and under 0.5 dB of
* peaking at ff with 1.71 V once extracted
xrf1 in f1 vss sky130_fd_pr__res_high_po_1p41 l=4.22
xrf2 f1 f2 vss sky130_fd_pr__res_high_po_1p41 l=4.22
xrf3 f2 f3 vss sky130_fd_pr__res_high_po_1p41 l=4.22
xrf4 f3 fb vss sky130_fd_pr__res_high_po_1p41 l=4.22
xcf1 in fb sky130_fd_pr__cap_mim_m3_1 w=21.65 l=21.65
xcf2 in fb sky130_fd_pr__cap_mim_m3_1 w=21.65 l=21.65
.ends tia
