* bias, vcm and vpre
* the three feedback paths end at port pairs, so that the loop testbench can cut them in the
* drawn cell: vr_fb is the replica pair's gate, dr_fb and dm_fb are the gates of the two
* boosts, and the channel ties each to its partner
.subckt bias iref vcm vpre nbias pbias vr vr_fb dr dr_fb dm dm_fb pd vdd vss

* the layout adds shorted dummies that LVS drops: one finger at each end of the replica pair
* and one segment at each end of the vcm divider and of the drain resistors; junction areas
* and perimeters below are those of the drawn strips, 0.29 um wide

* power-down input, two inverters
xpd1p pd_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1n pd_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd2p pd_b pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2n pd_b pd_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference diode and the pbias, nbias diodes, 10 uA each
* every current below is mirrored from iref, so the block has no zero-current state and needs no start-up path
xnref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpb npb iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnb nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down of the mirrors
* xnpb's drain is opened as well, because iref may keep flowing and would otherwise pull its
* 10 uA from vdd through the pbias pull-up; awake the switch sits deep in triode
xnpbs pbias pd_n npb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbup pbias pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbdn nbias pd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcm divider, nine 6.5 kohm segments for 31 uA
* vcm drains to 0 V in power-down, and every wake recharges the filter through the divider,
* which 10 kohm segments made 2.8 us long at ff with the passives high against 3 us
* cut at its vdd end in power-down; the switch's 0.2 kohm lowers vcm by about 1.6 mV
xvcut vtop pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xrv1 vtop v1 vss sky130_fd_pr__res_high_po_1p41 l=28.16
xrv2 v1 v2 vss sky130_fd_pr__res_high_po_1p41 l=28.16
xrv3 v2 v3 vss sky130_fd_pr__res_high_po_1p41 l=28.16
xrv4 v3 v4 vss sky130_fd_pr__res_high_po_1p41 l=28.16
xrv5 v4 v5 vss sky130_fd_pr__res_high_po_1p41 l=28.16
xrv6 v5 vcm vss sky130_fd_pr__res_high_po_1p41 l=28.16
xrv7 vcm v7 vss sky130_fd_pr__res_high_po_1p41 l=28.16
xrv8 v7 v8 vss sky130_fd_pr__res_high_po_1p41 l=28.16
xrv9 v8 vss vss sky130_fd_pr__res_high_po_1p41 l=28.16

* vcm filter, 20 pF in sixteen units against the 13 kohm of the divider, a 610 kHz pole
* that keeps the divider's noise at 8 MHz near 1.1 nV/rtHz
xcv vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16

* replica amplifier, nmos lvt pair for headroom at 0.6 V
* long pair and wide load keep the drain mismatch from adding more than 2 mV of offset
* each side is two halves of two 20 um fingers in a row a b b a, so its centroid is the other's
xnt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna1 da vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xnr1 vg vr_fb tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xnr2 vg vr_fb tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xna2 da vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xpa da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr vg da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate reservoir, holds vg while the follower conducts milliamperes
xcg vg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4

* replica follower, one unit at 10 uA with two drain resistors in series and half a boost
* the boosts are drawn as single 10 um fingers, as many as the width needs
xfr dr vg vr vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrr1 vdd dr1 vss sky130_fd_pr__res_high_po_0p69 l=41.07
xrr2 dr1 dr vss sky130_fd_pr__res_high_po_0p69 l=41.07
xpbr vr dr_fb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsr vr nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vpre follower, two units at 20 uA, so its drain sits where the replica's does
xfm1 dm vg vpre vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfm2 dm vg vpre vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrm vdd dm vss sky130_fd_pr__res_high_po_0p69 l=41.07
xsm1 vpre nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsm2 vpre nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost
* at rest the 0.36 V across xrm leaves it nearly off; a droop on vpre raises the follower
* current, pulls dm down and lets it source the precharge of xdcr.
* it leaks several uA at ff_hot, so the replica carries its own half-size copy and the
* leakage shifts vr and vpre alike
xpbst vpre dm_fb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* boost loop compensation, 0.1 pF
* follower and boost make a loop of 30 to 40 dB while the boost carries the precharge. Without
* this capacitor it crosses near 1 GHz with 39 degrees at 3 mA (ss_hot), with it at 0.5 to 0.8 GHz
* with 66 degrees or more. A capacitor from dm to vdd mends the margin too, but holds the boost on
* after the precharge and leaves xdcr 0.1 V above vcm.
xcm dm vpre sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* vpre reservoir for the burst kicks through the open switch, two units
xcp vpre vss sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27 m=2
.ends bias
