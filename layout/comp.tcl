load comp
units microns
drc off

source [file join [file dirname [info script]] common.tcl]

# rows and tracks
# op and on run side by side between two vss shields, so that both see the same
# neighbours. with op next to stb_n, op took 1.8 fF more of the reset edge than on and
# the drawn comparator had 9 mV of offset
set p_top 7.4
set p_bottom -7.3
set n_top -15.7
set n_bottom -19.8
set t_stb_n -8.6
set t_shield_top -9.6
set t_op -10.6
set t_on -11.6
set t_shield_bottom -12.6
set t_q -13.6
set t_qb -14.6

# input pair: dummy, A, B, B, A, dummy on one strip pitch about x = 0; A is xm1, B is xm2
set pp 0.79
set g 0
foreach {name nf} {dpl 1 m1a 2 m2a 2 m2b 2 m1b 2 dpr 1} {
    mos pfet_01v8 $name [expr {($g - 7.5) * $pp}] 0 12 0.5 $nf
    incr g [expr {$nf + 1}]
}

# latch pmos and tail switch halves, mirrored about the pair's axis
finger pfet_01v8 xm3 -9.31 -2 4 0.3 s
finger pfet_01v8 xm4 8.72 -2 4 0.3 s
finger pfet_01v8 xmt1 -12.22 3 4 0.15 s
finger pfet_01v8 xmt2 11.78 3 4 0.15 s

# latch nmos and reset switches, mirrored, tops aligned under the n ring strap
set n_edge -16.8
foreach {name device x w l} {
    xr1 nfet_01v8 -7.32 1 0.15  xr3 nfet_01v8 -4.52 1 0.15  xm5 nfet_01v8 -1.795 2 0.3
    xm6 nfet_01v8 1.205 2 0.3  xr4 nfet_01v8 4.08 1 0.15  xr2 nfet_01v8 6.88 1 0.15
} {
    finger $device $name $x [expr {$n_edge - $w / 2.0}] $w $l n
}

# output logic in columns, the p device above the n device of the same gate
set columns {
    xsi_p 2 xsi_n 1  xq_p1 2 xq_n1 0.5  xq_p2 2 xq_n2 0.5  xqb_p1 2 xqb_n1 0.5
    xqb_p2 2 xqb_n2 0.5  xo_p 2 xo_n 1  xd_p 2 xd_n 1
}
set x 15.0
foreach {pname pw nname nw} $columns {
    finger pfet_01v8 $pname $x -4 $pw 0.15 s
    finger nfet_01v8 $nname $x [expr {$n_edge - $nw / 2.0}] $nw 0.15 n
    set x [expr {$x + 2.8}]
}
set right [expr {$x - 2.8 + 2.1}]

# rings: pmos in one n-well at vdd, nmos in one substrate ring at vss
ring n -13.8 $p_bottom $right $p_top
ring p -8.8 $n_bottom $right $n_top

# pair: tail on top, xp in the middle, xn below
foreach name {m1a m2a m2b m1b} {
    strip_vias $name {0 2} 1.7 4.8
}
strip_vias m1a 1 -1.1 -0.3
strip_vias m1b 1 -1.1 -0.3
strip_vias m2a 1 -3.7 -2.9
strip_vias m2b 1 -3.7 -2.9

# tail between the two switch halves
set x_tail_left [lead xmt1 1]
set x_tail_right [lead xmt2 0]
rect metal2 [expr {$x_tail_left - 0.19}] 1.5 [expr {$x_tail_right + 0.19}] 5.0
strap [lead xmt1 0 0] 3 $p_bottom
strap [lead xmt2 1 0] 3 $p_bottom

# xp from the pair to xm3 and down to xr1, xn as its mirror image
set x_xp [lead xm3 1]
set x_xn [lead xm4 0]
rect metal2 [expr {$x_xp - 0.19}] -1.2 [expr {[strip m1b 1] + 0.2}] -0.2
rect metal2 [expr {-[strip m1b 1] - 0.2}] -3.8 [expr {$x_xn + 0.19}] -2.8
riser $x_xp [expr {$n_edge - 0.5}] -0.2 0
riser $x_xn [expr {$n_edge - 0.5}] -1.81 0
lead xr1 0
lead xr2 1

# pair gates: A on top to gn, B below to gp
lassign [pair_gates m1a m2a m2b m1b 6.325] gn_left gn_right gp_bar
rect metal2 [expr {[lindex $gn_left 0] + 0.3}] 6.2 [expr {[lindex $gn_right 2] - 0.3}] 6.71
foreach name {dpl dpr} {
    dummy_tie $name n $p_top
    gate_bar $name $name s
}

# latch pmos: drains and gates down to the op and on tracks
riser [lead xm3 0] -2 $t_op
riser [lead xm4 1] -2 $t_on
lassign [gate_via xm3] xg yg
riser $xg $yg $t_on
lassign [gate_via xm4] xg yg
riser $xg $yg $t_op

# tail switch gates
foreach name {xmt1 xmt2} {
    lassign [gate_via $name] xg yg
    riser $xg $yg $t_stb_n
}

# n row: xr1 | vss | xr3 | op | xm5 | vss | xm6 | on | xr4 | vss | xr2
set y_band [expr {$n_edge - 0.5}]
bridge xr1 xr3 $y_band
bridge xr3 xm5 $y_band
bridge xm5 xm6 [expr {$n_edge - 1.0}]
bridge xm6 xr4 $y_band
bridge xr4 xr2 $y_band
strap -5.7 $y_band $n_bottom
strap 0 [expr {$n_edge - 1.0}] $n_bottom
strap 5.7 $y_band $n_bottom
via via1 -3.13 [expr {$y_band - 0.13}] -2.87 [expr {$y_band + 0.13}]
riser -3.0 $y_band $t_op
via via1 2.87 [expr {$y_band - 0.13}] 3.13 [expr {$y_band + 0.13}]
riser 3.0 $y_band $t_on
foreach {name t} [list xr1 $t_stb_n xr3 $t_stb_n xm5 $t_on xm6 $t_op xr4 $t_stb_n xr2 $t_stb_n] {
    lassign [gate_via $name] xg yg
    riser $xg $yg $t
}

# output logic, column by column
# gates: p and n gates joined through the channel, with a via onto the gate's track
foreach {pname pw nname nw} $columns t [list {} $t_on $t_qb $t_op $t_q $t_qb $t_q] {
    lassign [gate_via $pname] xg yp
    lassign [gate_via $nname] xg yn
    rect metal2 [expr {$xg - 0.15}] $yn [expr {$xg + 0.15}] $yp
    if {$t ne ""} {
        stack 2 3 $xg $t
    }
    lappend gate_x $xg
}

# sources at the rails
foreach name {xsi_p xq_p1 xqb_p1 xo_p xd_p} {
    strap [lead $name 0 0] -4 $p_bottom
}
foreach name {xsi_n xq_n1 xqb_n1 xo_n xd_n} {
    strap [lead $name 0 0] [lindex $::finger($name) 1] $n_bottom
}
bridge xq_n2 xqb_n1 [lindex $::finger(xq_n2) 1]
bridge xqb_n2 xo_n [lindex $::finger(xqb_n2) 1]

# series nodes of the nor gates
bridge xq_p1 xq_p2 -4
bridge xqb_p1 xqb_p2 -4

# q: nor pull-downs, series pmos and the gates of the other nor, the dummy and its load
set y_q [lindex $::finger(xq_n1) 1]
bridge xq_n1 xq_n2 $y_q
set x_q [lead xq_n1 1]
riser $x_q $y_q $t_q
riser [lead xq_p2 1] -4 $t_q

# qb likewise
set y_qb [lindex $::finger(xqb_n1) 1]
bridge xqb_n1 xqb_n2 $y_qb
riser [lead xqb_n1 1] $y_qb $t_qb
riser [lead xqb_p2 1] -4 $t_qb

# stb_n, out and qd: both drains of the column joined
foreach {pname nname t} [list xsi_p xsi_n $t_stb_n xo_p xo_n {} xd_p xd_n {}] {
    set x [lead $pname 1]
    lead $nname 1
    set yn [lindex $::finger($nname) 1]
    rect metal2 [expr {$x - 0.15}] $yn [expr {$x + 0.15}] -4
    if {$t ne ""} {
        stack 2 3 $x $t
    }
    set drain($pname) $x
}

# tracks
track $t_stb_n -12.0 $drain(xsi_p)
track $t_op -10.01 [lindex $gate_x 3]
track $t_on -10.01 [lindex $gate_x 3]
set x_shield [expr {$right - 0.3}]
foreach y [list $t_shield_top $t_shield_bottom] {
    track $y -10.5 $x_shield
    stack 2 3 $x_shield $y
}
riser $x_shield $n_top $t_shield_top 0
via via1 [expr {$x_shield - 0.13}] [expr {$n_top - 0.13}] [expr {$x_shield + 0.13}] [expr {$n_top + 0.13}]
track $t_q $x_q [lindex $gate_x 6]
track $t_qb [lindex $gate_x 2] [lindex $gate_x 5]

# input filters above the pair: rn and rp between two dummies, a capacitor either side
set y_filter 22.0
res res_high_po_0p69 rin 0 $y_filter 20 4
cap xcn -15.8 21.5 22 1
cap xcp 15.8 21.5 22 0
foreach side {-1 1} {
    set x1 [expr {$side * 2.75}]
    set x2 [expr {$side * 1.41}]
    foreach y {9.92 31.92} {
        rect locali [expr {min($x1, $x2)}] $y [expr {max($x1, $x2)}] [expr {$y + 2.16}]
    }
}

# gn: rn to the top plate of xcn and down to the A gates
stack 1 4 -0.585 11.0
rect metal2 -0.735 6.2 -0.435 11.0
rect metal4 -5.0 10.75 -0.585 11.25

# gp: rp to the top plate of xcp, and round the pair's right side to the B gates
stack 1 4 0.585 11.0
rect metal4 0.585 10.75 5.0 11.25
lassign $gp_bar x1 y1 x2 y2
set y_gp [expr {($y1 + $y2) / 2.0}]
stack 1 4 0 $y_gp
rect metal4 0 [expr {$y_gp - 0.25}] 14.25 [expr {$y_gp + 0.25}]
rect metal4 13.75 [expr {$y_gp - 0.25}] 14.25 11.25

# vss: bottom plates and the filter's guard ring, joined over the top and taken down to the n ring
via viali -1.5 34.56 1.5 34.73
stack 1 4 0 34.645
rect metal4 -27.71 34.4 27.71 34.9
foreach x {-27.47 27.47} {
    rect metal4 [expr {$x - 0.24}] [expr {$n_bottom - 0.25}] [expr {$x + 0.24}] 34.9
}
rect metal4 -27.71 [expr {$n_bottom - 0.25}] -8.0 [expr {$n_bottom + 0.25}]
stack 1 4 -8.0 $n_bottom
stack 1 4 27.47 $n_bottom

# ports
pin inp metal1 0.29 32.5 0.88 33.5 1
pin inn metal1 -0.88 32.5 -0.29 33.5 2
set x [lindex $gate_x 0]
pin strobe metal2 [expr {$x - 0.15}] -12.3 [expr {$x + 0.15}] -11.9 3
set x $drain(xo_p)
pin out metal2 [expr {$x - 0.15}] -12.3 [expr {$x + 0.15}] -11.9 4
pin vdd metal1 0 [expr {$p_bottom - 0.3}] 2.0 [expr {$p_bottom + 0.3}] 5
pin vss metal1 0 [expr {$n_bottom - 0.3}] 2.0 [expr {$n_bottom + 0.3}] 6

select top cell
gds write comp.gds
quit -noprompt
