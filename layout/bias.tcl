load bias
units microns
drc off

source [file join [file dirname [info script]] common.tcl]

# rows and tracks: nmos below, pmos above, the channel between them
set n_edge 0.0
set n_top 1.2
set n_bottom -21.3
set t_pbias 2.4
set t_nbias 3.4
set t_da 4.4
set t_vg 5.4
set t_vr 6.4
set t_vpre 7.6
set t_dr 8.8
set t_dm 9.8
# pd_n runs at the height of dr, left of where dr begins
set t_pd_n 8.8
set p_bottom 11.0
set p_edge 12.2
set p_top 23.5

# n row, left: reference and mirror diodes, tops aligned under the ring strap
foreach {name x} {xnpb 2.0 xnref 4.89 xnb 8.38 xnt 11.27} {
    finger nfet_01v8 $name $x [expr {$n_edge - 1.0}] 2 1 n
}

# xnpbs under xnpb, placed so that its drain lead lands on the pbias riser
finger nfet_01v8 xnpbs 1.505 -4.5 2 0.15 s

# replica pair: dummy, A, B, B, A, dummy; A is xna on vcm, B is xnr on vr_fb
set x 15.5
foreach {name nf} {dna 1 xna1 2 xnr1 2 xnr2 2 xna2 2 dnb 1} {
    mos nfet_01v8_lvt $name $x [expr {$n_edge - 10.0}] 20 4 $nf
    set x [expr {$x + $nf * 4.29 + 1.0}]
}

# n row, right: replica follower and its sink, vpre follower and its sink
foreach {name x w l} {
    xsr 66.5 2 1  xfr 69.39 10 0.25  xfm1 72.13 10 0.25  xfm2 74.27 10 0.25
    xsm1 76.41 2 1  xsm2 79.3 2 1
} {
    finger nfet_01v8 $name $x [expr {$n_edge - $w / 2.0}] $w $l n
}

# p row: mirror diodes, replica load, and the two boosts as single fingers
foreach {name device x w l} {
    xpb pfet_01v8 2.0 4 1  xpnb pfet_01v8 4.89 4 1
    xpa pfet_01v8_lvt 8.38 8 2  xpr pfet_01v8_lvt 12.27 8 2
} {
    finger $device $name $x [expr {$p_edge + $w / 2.0}] $w $l s
}
set y_boost [expr {$p_edge + 5.0}]
for {set k 0} {$k < 5} {incr k} {
    finger pfet_01v8 xpbr$k [expr {17.0 + $k * 2.04}] $y_boost 10 0.15 s
}
for {set k 0} {$k < 10} {incr k} {
    finger pfet_01v8 xpbst$k [expr {28.0 + $k * 2.04}] $y_boost 10 0.15 s
}

# pbias pull-up above xpb
finger pfet_01v8 xpbup 2.0 18.0 1 0.15 s

# power-down beside the boosts: divider switch and the pmos of both inverters, their nmos and
# the nbias pull-down in a p ring of their own
for {set k 0} {$k < 2} {incr k} {
    finger pfet_01v8 xvcut$k [expr {50.0 + $k * 2.04}] $y_boost 10 0.15 s
}
foreach {name device x w} {
    xpd2p pfet_01v8 55.0 1  xpd1p pfet_01v8 57.04 1
    xpd1n nfet_01v8 62.0 0.5  xpd2n nfet_01v8 64.04 0.5  xnbdn nfet_01v8 66.7 1
} {
    finger $device $name $x [expr {$p_edge + $w / 2.0}] $w 0.15 s
}

ring p 0.5 $n_bottom 82.2 $n_top
ring n 0.5 $p_bottom 59.0 $p_top
ring p 60.5 $p_bottom 69.0 15.5

# n row, left: npb | xnpb | vss | xnref | iref ... nbias | xnb | vss | xnt | tail
set y_band [expr {$n_edge - 1.0}]
set x_npb [lead xnpb 0 0]
bridge xnpb xnref $y_band
bridge xnb xnt $y_band
strap 4.09 $y_band $n_bottom
strap 10.47 $y_band $n_bottom

# npb down to the switch on metal1, pbias from the switch up the riser of the p row
set y [lindex $::finger(xnpbs) 1]
lead xnpbs 0 0
strap $x_npb $y $y_band
riser [lead xnpbs 1] $y $t_pbias 0

# iref: drain of xnref up to a bar over both gates
set x [lead xnref 1 0]
rect metal1 [expr {$x - 0.15}] [expr {$y_band - 0.2}] [expr {$x + 0.15}] 0.52
rect metal1 2.165 0.14 [expr {$x + 0.15}] 0.52

# nbias: drain of xnb up to a bar over the gates of xnb and xnt
set x [lead xnb 0 0]
rect metal1 [expr {$x - 0.15}] [expr {$y_band - 0.2}] [expr {$x + 0.15}] 0.52
rect metal1 [expr {$x - 0.15}] 0.14 12.395 0.52
via via1 9.87 0.2 10.13 0.46
riser 10.0 0.33 $t_nbias

# replica pair: da on top, vg in the middle, tail below
foreach name {xna1 xnr1 xnr2 xna2} {
    strip_vias $name {0 2} -15.8 -12.2
}
strip_vias xna1 1 -3.8 -2.2
strip_vias xna2 1 -3.8 -2.2
strip_vias xnr1 1 -7.8 -6.2
strip_vias xnr2 1 -7.8 -6.2
set x_tail [lead xnt 1]
set x_da 14.5
set x_vg 64.8
rect metal2 [expr {$x_da - 0.19}] -4.0 [expr {[strip xna2 1] + 0.2}] -2.0
rect metal2 [expr {[strip xnr1 1] - 0.2}] -8.0 [expr {$x_vg + 0.19}] -6.0
rect metal2 [expr {$x_tail - 0.19}] -16.0 [expr {[strip xna2 2] + 0.2}] -12.0
riser $x_tail -16.0 $y_band 0
riser $x_da -4.0 $t_da
riser $x_vg -8.0 $t_vg

# pair gates: A on top to vcm, B below to vr_fb
set vcm_a1 [gate_bar xna1 xna1 n]
set vcm_a2 [gate_bar xna2 xna2 n]
gate_bar xnr1 xnr2 n
gate_bar xna1 xna1 s
gate_bar xna2 xna2 s
set vr_fb_bar [gate_bar xnr1 xnr2 s]
set y_vcm [expr {[lindex $vcm_a1 1] + 0.25}]
set x_vcm_left [expr {([lindex $vcm_a1 0] + [lindex $vcm_a1 2]) / 2.0}]
set x_vcm_right [expr {([lindex $vcm_a2 0] + [lindex $vcm_a2 2]) / 2.0}]
stack 1 3 $x_vcm_left $y_vcm
stack 1 3 $x_vcm_right $y_vcm
rect metal3 $x_vcm_left [expr {$y_vcm - 0.25}] $x_vcm_right [expr {$y_vcm + 0.25}]
foreach name {dna dnb} {
    dummy_tie $name s $n_bottom
    gate_bar $name $name n
}

# n row, right: vss | xsr | vr | xfr | dr ... vpre | xfm1 | dm | xfm2 | vpre | xsm1 | vss | xsm2 | vpre
strap [lead xsr 0 0] $y_band $n_bottom
bridge xsr xfr $y_band
via via1 68.46 [expr {$y_band - 0.13}] 68.72 [expr {$y_band + 0.13}]
riser 68.59 $y_band $t_vr
riser [lead xfr 1] [lindex $::finger(xfr) 1] $t_dr
riser [lead xfm1 0] [lindex $::finger(xfm1) 1] $t_vpre
bridge xfm1 xfm2 $y_band
via via1 73.34 [expr {$y_band - 0.13}] 73.6 [expr {$y_band + 0.13}]
riser 73.47 $y_band $t_dm
bridge xfm2 xsm1 $y_band
via via1 75.48 [expr {$y_band - 0.13}] 75.74 [expr {$y_band + 0.13}]
riser 75.61 $y_band $t_vpre
bridge xsm1 xsm2 $y_band
strap 78.5 $y_band $n_bottom
riser [lead xsm2 1] $y_band $t_vpre

# follower gates on vg, sink gates on nbias
rect metal1 69.515 0.14 74.685 0.52
lassign [gate_via xfr] xg yg
riser $xg $yg $t_vg
lassign [gate_via xsr] xg yg
riser $xg $yg $t_nbias
rect metal1 76.575 0.14 80.425 0.52
via via1 77.87 0.2 78.13 0.46
riser 78.0 0.33 $t_nbias

# p row, left: pbias | xpb | vdd | xpnb | nbias, da | xpa | vdd | xpr | vg
set y_gate [expr {$p_edge - 0.33}]
set x [lead xpb 0 0]
rect metal1 [expr {$x - 0.15}] [expr {$p_edge - 0.52}] [expr {$x + 0.15}] [expr {$p_edge + 2.2}]
rect metal1 [expr {$x - 0.15}] [expr {$p_edge - 0.52}] 6.015 [expr {$p_edge - 0.14}]
via via1 2.515 [expr {$y_gate - 0.13}] 2.775 [expr {$y_gate + 0.13}]
riser 2.645 $y_gate $t_pbias
bridge xpb xpnb [expr {$p_edge + 2.0}]
strap 4.09 [expr {$p_edge + 2.0}] $p_top
riser [lead xpnb 1] [expr {$p_edge + 2.0}] $t_nbias

set x [lead xpa 0 0]
rect metal1 [expr {$x - 0.15}] [expr {$p_edge - 0.52}] [expr {$x + 0.15}] [expr {$p_edge + 4.2}]
rect metal1 [expr {$x - 0.15}] [expr {$p_edge - 0.52}] 14.395 [expr {$p_edge - 0.14}]
via via1 9.395 [expr {$y_gate - 0.13}] 9.655 [expr {$y_gate + 0.13}]
riser 9.525 $y_gate $t_da
bridge xpa xpr [expr {$p_edge + 4.0}]
strap 11.47 [expr {$p_edge + 4.0}] $p_top
riser [lead xpr 1] [expr {$p_edge + 4.0}] $t_vg

# pbias pull-up above xpb, its drain joined to xpb's drain
set y [lindex $::finger(xpbup) 1]
strap [lead xpbup 0 0] [expr {$p_edge + 2.2}] $y
rect metal1 [lead xpbup 1 0] [expr {$y - 0.2}] 4.24 [expr {$y + 0.2}]

# pd_n: one metal2 column at the left edge from the gate of xnpbs past its track to xpbup
lassign [gate_via xnpbs] x1 y1
lassign [gate_via xpbup] x2 y2
rect metal2 1.15 [expr {$y1 - 0.19}] [expr {$x1 + 0.19}] [expr {$y1 + 0.19}]
rect metal2 1.15 [expr {$y2 - 0.19}] [expr {$x2 + 0.19}] [expr {$y2 + 0.19}]
riser 1.3 $y1 $t_pd_n
riser 1.3 $t_pd_n $y2 0

# boosts: fingers alternate so that neighbours share vdd or the drain
proc boost {name fingers} {
    global y_boost p_top
    strap [lead ${name}0 0 0] $y_boost $p_top
    for {set k 0} {$k < $fingers - 1} {incr k} {
        bridge $name$k $name[expr {$k + 1}] $y_boost
        set x [expr {[lindex $::finger($name$k) 0] + 1.24}]
        if {$k % 2} {
            strap $x $y_boost $p_top
        } else {
            via via1 [expr {$x - 0.13}] [expr {$y_boost - 0.13}] [expr {$x + 0.13}] [expr {$y_boost + 0.13}]
            lappend drains $x
        }
    }
    set last $name[expr {$fingers - 1}]
    if {$fingers % 2} {
        lappend drains [lead $last 1]
    } else {
        strap [lead $last 1 0] $y_boost $p_top
    }
    rect metal2 [expr {[lindex $drains 0] - 0.19}] [expr {$y_boost - 0.5}] \
        [expr {[lindex $drains end] + 0.19}] [expr {$y_boost + 0.5}]
    lassign $::finger(${name}0) x0
    lassign $::finger($last) x1
    rect metal1 [expr {$x0 + 0.075}] [expr {$::p_edge - 0.52}] [expr {$x1 + 0.365}] [expr {$::p_edge - 0.14}]
}
boost xpbr 5
boost xpbst 10
riser 26.3 $y_boost $t_vr
rect metal2 37.0 $t_vpre 37.8 $y_boost
stack 2 3 37.4 $t_vpre

# divider switch, wired like a boost of two fingers
boost xvcut 2

# inverters: sources to the ring straps, pd on a metal1 bar across the gates of the first pair
set y_p [lindex $::finger(xpd1p) 1]
set y_n [lindex $::finger(xpd1n) 1]
bridge xpd2p xpd1p $y_p
strap [expr {[lindex $::finger(xpd2p) 0] + 1.24}] $y_p $p_top
bridge xpd1n xpd2n $y_n
strap [expr {[lindex $::finger(xpd1n) 0] + 1.24}] $y_n $p_bottom
rect metal1 [expr {[lindex $::finger(xpd1p) 0] + 0.075}] [expr {$p_edge - 0.52}] \
    [expr {[lindex $::finger(xpd1n) 0] + 0.365}] [expr {$p_edge - 0.14}]

# pd_n: the first pair's drains and the second pair's gates on metal2 below the leads, and
# down to its track
set x1 [lead xpd1p 1]
set x2 [lead xpd1n 0]
lassign [gate_via xpd2p] x3 y
lassign [gate_via xpd2n] x4
rect metal2 [expr {$x3 - 0.19}] [expr {$y - 0.19}] [expr {$x4 + 0.19}] [expr {$y + 0.19}]
rect metal2 [expr {$x1 - 0.19}] [expr {$y - 0.19}] [expr {$x2 + 0.19}] [expr {$y_p + 0.19}]
set x_pd_n [expr {($x1 + $x2) / 2.0}]
riser $x_pd_n $y $t_pd_n

# pd down through the gap in the ring straps to a stack between the nbias and vr tracks, where
# the channel reaches it from above, because pd_n's metal2 covers the gate bar
rect metal1 59.6 4.1 59.9 11.9
stack 1 4 59.75 4.43

# pd_b: the second pair's drains on metal2 above the devices, out to the gates of xvcut and xnbdn
set y_pd_b [expr {$p_edge + 1.8}]
lassign [gate_via xnbdn] x_nbdn
via via1 52.07 [expr {$y - 0.13}] 52.33 [expr {$y + 0.13}]
foreach x [list 52.2 [lead xpd2p 0] [lead xpd2n 1] $x_nbdn] y0 [list $y $y_p $y_n $y] {
    rect metal2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] [expr {$y_pd_b + 0.15}]
}
rect metal2 52.05 [expr {$y_pd_b - 0.15}] [expr {$x_nbdn + 0.15}] [expr {$y_pd_b + 0.15}]

# nbias pull-down: drain down to the nbias track, source down to the n ring's strap
set y [lindex $::finger(xnbdn) 1]
riser [lead xnbdn 0] $y $t_nbias
strap [lead xnbdn 1 0] $y $n_top

# vcm divider: nine segments between two dummies, joined alternately below and above
set x_div 94.7
set y_res 1.0
set div_half [expr {28.16 / 2.0}]
res res_high_po_1p41 rdiv $x_div $y_res [expr {2.0 * $div_half}] 11
proc div_col {i} {expr {$::x_div + ($i - 5) * 1.89}}
set div_top [expr {$y_res + $div_half - 0.055}]
set div_bottom [expr {$y_res - $div_half - 2.05}]
foreach {i side} {1 b 2 t 3 b 4 t 5 b 6 t 7 b 8 t} {
    set y [expr {$side eq "t" ? $div_top : $div_bottom}]
    rect metal1 [expr {[div_col $i] - 0.655}] $y [expr {[div_col [expr {$i + 1}]] + 0.655}] [expr {$y + 2.105}]
}
set x1 [expr {$x_div - 10.805}]
set x2 [expr {$x_div + 10.805}]
foreach y [list [expr {$y_res + $div_half - 0.08}] [expr {$y_res - $div_half - 2.08}]] {
    rect locali $x1 $y [expr {[div_col 0] + 0.705}] [expr {$y + 2.16}]
    rect locali [expr {[div_col 10] - 0.705}] $y $x2 [expr {$y + 2.16}]
}
rect locali [expr {[div_col 9] - 0.705}] [expr {$y_res - $div_half - 2.08}] $x2 [expr {$y_res - $div_half + 0.08}]

# drain resistors between two dummies: rr2 | rr1 | rm, rr2 and rr1 joined below
set x_rr 110.6
res res_high_po_0p69 rdr $x_rr $y_res 41.07 5
proc dr_col {j} {expr {$::x_rr + ($j - 2) * 1.17}}
set dr_top [expr {$y_res + 20.48}]
set dr_bottom [expr {$y_res - 22.585}]
rect metal1 [expr {[dr_col 1] - 0.295}] $dr_bottom [expr {[dr_col 2] + 0.295}] [expr {$dr_bottom + 2.105}]
set x1 [expr {$x_rr - 3.335}]
set x2 [expr {$x_rr + 3.335}]
foreach y [list [expr {$y_res + 20.455}] [expr {$y_res - 22.615}]] {
    rect locali $x1 $y [expr {[dr_col 0] + 0.345}] [expr {$y + 2.16}]
    rect locali [expr {[dr_col 4] - 0.345}] $y $x2 [expr {$y + 2.16}]
}

# dr and dm down and up to their tracks
set y [expr {$dr_top + 1.05}]
via via1 [expr {[dr_col 1] - 0.13}] [expr {$y - 0.13}] [expr {[dr_col 1] + 0.13}] [expr {$y + 0.13}]
riser [dr_col 1] $y $t_dr
set y [expr {$dr_bottom + 1.05}]
via via1 [expr {[dr_col 3] - 0.13}] [expr {$y - 0.13}] [expr {[dr_col 3] + 0.13}] [expr {$y + 0.13}]
riser [dr_col 3] $y $t_dm

# vdd: the p ring to rr1 and rm on metal2
set y_vdd 26.3
foreach x [list 47.5 [dr_col 2] [dr_col 3]] y0 [list $p_top [expr {$dr_top + 1.05}] [expr {$dr_top + 1.05}]] {
    via via1 [expr {$x - 0.13}] [expr {$y0 - 0.13}] [expr {$x + 0.13}] [expr {$y0 + 0.13}]
    rect metal2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] [expr {$y_vdd + 0.3}]
}
rect metal2 47.35 [expr {$y_vdd - 0.3}] [expr {[dr_col 3] + 0.15}] [expr {$y_vdd + 0.3}]

# vtop: the top of the divider to the drain of xvcut, below the vdd line
set y_vtop 24.6
set x1 [expr {[lindex $::finger(xvcut0) 0] + 1.24}]
set x2 [div_col 1]
set y [expr {$div_top + 1.05}]
via via1 [expr {$x2 - 0.13}] [expr {$y - 0.13}] [expr {$x2 + 0.13}] [expr {$y + 0.13}]
rect metal2 [expr {$x2 - 0.15}] $y [expr {$x2 + 0.15}] [expr {$y_vtop + 0.15}]
rect metal2 [expr {$x1 - 0.15}] $y_boost [expr {$x1 + 0.15}] [expr {$y_vtop + 0.15}]
rect metal2 [expr {$x1 - 0.15}] [expr {$y_vtop - 0.15}] [expr {$x2 + 0.15}] [expr {$y_vtop + 0.15}]

# vss: both resistor rings to the n ring's bottom strap
set y_vss [expr {$n_bottom - 2.2}]
foreach {x y} [list $x_div [expr {$y_res - $div_half - 2.73}] $x_rr [expr {$y_res - 23.265}]] {
    via viali [expr {$x - 2.0}] $y [expr {$x + 2.0}] [expr {$y + 0.17}]
    rect metal1 [expr {$x - 0.5}] [expr {$y_vss - 0.3}] [expr {$x + 0.5}] [expr {$y + 0.17}]
}
rect metal1 82.0 [expr {$y_vss - 0.3}] $x_rr [expr {$y_vss + 0.3}]
rect metal1 82.0 [expr {$y_vss - 0.3}] 82.3 $n_bottom

# boost compensation between dm and vpre, below the channel
# the unit's top plate is centred 0.73 um left of the cell, its bottom plate strip 4.17 um right
cap xcm 120.0 -5.0 7 0
set x_cm_top [expr {120.0 - 0.73}]
set x_cm_bottom [expr {120.0 + 4.17}]
stack 3 4 $x_cm_top $t_dm
rect metal4 [expr {$x_cm_top - 0.3}] -2.0 [expr {$x_cm_top + 0.3}] $t_dm
stack 3 4 $x_cm_bottom $t_vpre
rect metal4 [expr {$x_cm_bottom - 0.24}] -2.0 [expr {$x_cm_bottom + 0.24}] $t_vpre

# capacitor arrays above the rows, top plates joined below each array and bottom plates above
# returns the top plate stubs' x, the bottom plate strips' x, and the y of both bars
proc cap_array {name x1 y1 w nx ny} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w nx $nx ny $ny
    select cell $name
    lassign [select bbox] bx1 by1 bx2 by2
    centre $name [expr {$x1 + ($bx2 - $bx1) / 2.0}] [expr {$y1 + ($by2 - $by1) / 2.0}]
    select cell $name
    lassign [select bbox] bx1 by1 bx2 by2
    select clear
    set pitch [expr {$w + 3.06}]
    for {set i 0} {$i < $nx} {incr i} {
        set stub [expr {$bx1 + $i * $pitch + $w / 2.0 + 0.2}]
        set strip [expr {$bx1 + $i * $pitch + $w + 1.6}]
        rect metal4 [expr {$stub - 0.26}] [expr {$by1 - 0.9}] [expr {$stub + 0.26}] [expr {$by1 + 0.1}]
        rect metal4 [expr {$strip - 0.26}] [expr {$by2 - 0.1}] [expr {$strip + 0.26}] [expr {$by2 + 0.9}]
        lappend stubs $stub
        lappend strips $strip
    }
    rect metal4 [expr {[lindex $stubs 0] - 0.26}] [expr {$by1 - 0.9}] [expr {[lindex $stubs end] + 0.26}] [expr {$by1 - 0.4}]
    rect metal4 [expr {[lindex $strips 0] - 0.26}] [expr {$by2 + 0.4}] [expr {[lindex $strips end] + 0.26}] [expr {$by2 + 0.9}]
    return [list $stubs $strips [expr {$by1 - 0.65}] [expr {$by2 + 0.65}]]
}
set y_caps 29.0
lassign [cap_array xcv 0 $y_caps 25 4 4] stubs strips cv_top_bar cv_bottom_bar
lassign [cap_array xcg 113.04 $y_caps 25 1 4] x_cg strip_cg cg_top_bar cg_bottom_bar
lassign [cap_array xcp 141.9 $y_caps 22.27 1 2] x_cp strip_cp cp_top_bar cp_bottom_bar

# vcm from the pair and from the divider to the top plates of xcv
stack 3 4 39.45 $y_vcm
rect metal4 39.15 $y_vcm 39.75 $cv_top_bar
set x [expr {[div_col 6] + 0.945}]
stack 1 4 $x [expr {$div_top + 1.05}]
rect metal4 [expr {$x - 0.3}] [expr {$div_top + 1.05}] [expr {$x + 0.3}] [expr {$cv_top_bar + 0.25}]
rect metal4 [lindex $stubs end] [expr {$cv_top_bar - 0.25}] [expr {$x + 0.3}] [expr {$cv_top_bar + 0.25}]

# vg and vpre up from their tracks to xcg and xcp
stack 3 4 $x_cg $t_vg
rect metal4 [expr {$x_cg - 0.3}] $t_vg [expr {$x_cg + 0.3}] $cg_top_bar
stack 3 4 $x_cp $t_vpre
rect metal4 [expr {$x_cp - 0.4}] $t_vpre [expr {$x_cp + 0.4}] $cp_top_bar

# vss: the bottom plates joined over the top and taken down the left side to the n ring
set y_top [expr {$cv_bottom_bar + 0.25}]
rect metal4 [expr {$strip_cp - 0.26}] $cp_bottom_bar [expr {$strip_cp + 0.26}] $y_top
rect metal4 -1.5 [expr {$cv_bottom_bar - 0.25}] [expr {$strip_cp + 0.26}] $y_top
rect metal4 -1.5 [expr {$n_bottom - 0.25}] -0.9 $y_top
rect metal4 -1.5 [expr {$n_bottom - 0.25}] 1.8 [expr {$n_bottom + 0.25}]
stack 1 4 1.5 $n_bottom

# tracks
track $t_pbias 1.3 2.645
track $t_nbias 6.88 78.0
track $t_da 9.525 $x_da
track $t_vg 15.26 $x_cg
track $t_vr 26.3 68.59
rect metal3 36.9 [expr {$t_vpre - 0.4}] [expr {$x_cp + 0.4}] [expr {$t_vpre + 0.4}]
track $t_dr 70.63 [expr {$x_rr + 1.17}]
track $t_dm 73.47 $x_cm_top
track $t_pd_n 1.3 $x_pd_n

# ports
pin iref metal1 3.0 0.14 4.0 0.52 1
pin vcm metal3 30.0 [expr {$y_vcm - 0.25}] 31.0 [expr {$y_vcm + 0.25}] 2
pin vpre metal3 60.0 [expr {$t_vpre - 0.4}] 61.0 [expr {$t_vpre + 0.4}] 3
pin nbias metal3 60.0 [expr {$t_nbias - 0.2}] 61.0 [expr {$t_nbias + 0.2}] 4
pin pbias metal3 1.5 [expr {$t_pbias - 0.2}] 2.3 [expr {$t_pbias + 0.2}] 5
pin vr metal3 60.0 [expr {$t_vr - 0.2}] 61.0 [expr {$t_vr + 0.2}] 6
lassign $vr_fb_bar x1 y1 x2 y2
pin vr_fb metal1 [expr {$x1 + 1.0}] $y1 [expr {$x1 + 2.0}] $y2 7
pin dr metal3 90.0 [expr {$t_dr - 0.2}] 91.0 [expr {$t_dr + 0.2}] 8
pin dr_fb metal1 20.0 [expr {$p_edge - 0.52}] 21.0 [expr {$p_edge - 0.14}] 9
pin dm metal3 90.0 [expr {$t_dm - 0.2}] 91.0 [expr {$t_dm + 0.2}] 10
pin dm_fb metal1 36.0 [expr {$p_edge - 0.52}] 37.0 [expr {$p_edge - 0.14}] 11
pin pd metal1 59.2 [expr {$p_edge - 0.52}] 60.2 [expr {$p_edge - 0.14}] 12
pin vdd metal1 30.0 [expr {$p_top - 0.3}] 31.0 [expr {$p_top + 0.3}] 13
pin vss metal1 30.0 [expr {$n_bottom - 0.3}] 31.0 [expr {$n_bottom + 0.3}] 14

select top cell
gds write bias.gds
quit -noprompt
