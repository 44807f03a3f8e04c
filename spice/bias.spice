* bias, vcm and vpre
.subckt bias iref vcm vpre nbias pbias vdd vss
xopen iref vcm vpre nbias pbias vr vr dr dr dm dm vdd vss bias_open
.ends bias

* the block with its three feedback paths cut, for the loop testbench
* vr_fb is the replica pair's gate, dr_fb and dm_fb are the gates of the two boosts
.subckt bias_open iref vcm vpre nbias pbias vr vr_fb dr dr_fb dm dm_fb vdd vss

* reference diode and the pbias, nbias diodes, 10 uA each
* every current below is mirrored from iref, so the block has no zero-current state and needs no start-up path
xnref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpb pbias iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnb nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcm divider, nine 10 kohm units for 20 uA
xrv1 vdd v1 vss sky130_fd_pr__res_high_po w=1 l=30.4
xrv2 v1 v2 vss sky130_fd_pr__res_high_po w=1 l=30.4
xrv3 v2 v3 vss sky130_fd_pr__res_high_po w=1 l=30.4
xrv4 v3 v4 vss sky130_fd_pr__res_high_po w=1 l=30.4
xrv5 v4 v5 vss sky130_fd_pr__res_high_po w=1 l=30.4
xrv6 v5 vcm vss sky130_fd_pr__res_high_po w=1 l=30.4
xrv7 vcm v7 vss sky130_fd_pr__res_high_po w=1 l=30.4
xrv8 v7 v8 vss sky130_fd_pr__res_high_po w=1 l=30.4
xrv9 v8 vss vss sky130_fd_pr__res_high_po w=1 l=30.4

* vcm filter, 20 pF against the 20 kohm of the divider, a 400 kHz pole and 0.4 us settling
xcv vcm vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* replica amplifier, nmos lvt pair for headroom at 0.6 V
* long pair and wide load keep the drain mismatch from adding more than 2 mV of offset
xnt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna da vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xnr vg vr_fb tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpa da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr vg da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate reservoir, holds vg while the follower conducts milliamperes
xcg vg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* replica follower, one unit at 10 uA with two drain resistors in series and half a boost
xfr dr vg vr vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrr1 vdd dr1 vss sky130_fd_pr__res_high_po w=1 l=60
xrr2 dr1 dr vss sky130_fd_pr__res_high_po w=1 l=60
xpbr vr dr_fb vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xsr vr nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vpre follower, two units at 20 uA, so its drain sits where the replica's does
xfm dm vg vpre vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrm vdd dm vss sky130_fd_pr__res_high_po w=1 l=60
xsm vpre nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost
* at rest the 0.36 V across xrm leaves it nearly off; a droop on vpre raises the follower
* current, pulls dm down and lets it source the precharge of xdcr.
* it leaks several uA at ff_hot, so the replica carries its own half-size copy and the
* leakage shifts vr and vpre alike
xpbst vpre dm_fb vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58

* boost loop compensation, 0.1 pF
* follower and boost make a loop of 30 to 40 dB while the boost carries the precharge. Without
* this capacitor it crosses near 1 GHz with 39 degrees at 3 mA (ss_hot), with it at 0.5 to 0.8 GHz
* with 66 degrees or more. A capacitor from dm to vdd mends the margin too, but holds the boost on
* after the precharge and leaves xdcr 0.1 V above vcm.
xcm dm vpre sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* vpre reservoir for the burst kicks through the open switch
xcp vpre vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

cw_vg vg vss 5f
cw_vr vr vss 5f
cw_da da vss 5f
cw_dm dm vss 5f
.ends bias_open
