load tia
units microns
drc off

source [file join [file dirname [info script]] common.tcl]

# input pair: dummy, A, B, B, A, dummy on one strip pitch; A is in, B is vcm
set pp 0.64
set g 0
foreach {name nf} {dpl 1 a1 10 b1 10 b2 10 a2 10 dpr 1} {
    mos pfet_01v8_lvt $name [expr {$g * $pp}] 0 10 0.35 $nf
    incr g [expr {$nf + 1}]
}
set pair_right [expr {($g - 1) * $pp}]

# mirror load: dummy, A, B, B, A, dummy in two-finger units; xout beside it
set yn -14.6
set lp 2.29
set x0 -1.5
set g 0
foreach {name nf} {dnl 1 la1 2 lb1 2 lb2 2 la2 2 dnr 1} {
    mos nfet_01v8_lvt $name [expr {$x0 + $g * $lp}] $yn 10 2 $nf
    incr g [expr {$nf + 1}]
}
set load_right [expr {$x0 + ($g - 1) * $lp}]
mos nfet_01v8_lvt xout [expr {$load_right + 1.3}] $yn 10 0.25 2

# tail and stage-2 source, top-aligned with the pair
set tp 1.29
set xt 44.92
mos pfet_01v8 tail $xt -5 20 1 10
mos pfet_01v8 src [expr {$xt + 11 * $tp}] -3.5 17 1 8
set src_right [expr {$xt + 19 * $tp}]

# rings
ring n -1.0 -6.3 [expr {$pair_right + 1.0}] 6.3
ring p -2.5 [expr {$yn - 6.3}] 36.8 [expr {$yn + 6.3}]
ring n [expr {$xt - 1.0}] -16.3 [expr {$src_right + 1.0}] 6.3

# resistors: rf as four segments between two dummies, rz, and the pbias filter
res res_high_po_1p41 rf -9.6 0 4.22 6
res res_high_po_1p41 rz 40.9 -9.0 3.97 1
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rpb l 106 guard 1
select cell rpb
rotate 90
select clear
centre rpb 38.5 35.0

# capacitors: cf and cc in a row with bottom plates at y = 9, the pbias filter beside the tail
cap cf1 -4.645 20.025 21.65 1
cap cf2 21.145 20.025 21.65 0
cap cc 48.24 20.7 23 0
cap cpb 83.6 9.5 22.3 0 2

# pair: buses over the fingers, d2 on top, d1 in the middle, tail below
foreach name {a1 b1 b2 a2} {
    strip_vias $name [evens 10] -4.5 -0.6
}
strip_vias a1 [odds 10] 0.4 2.0
strip_vias a2 [odds 10] 0.4 2.0
strip_vias b1 [odds 10] 2.9 4.5
strip_vias b2 [odds 10] 2.9 4.5
rect metal2 [expr {[strip a1 1] - 0.2}] 0.2 [expr {[strip a2 9] + 0.2}] 2.2
rect metal2 [expr {[strip b1 1] - 0.2}] 2.7 [expr {[strip b2 9] + 0.2}] 4.7
rect metal2 [expr {[strip a1 0] - 0.2}] -4.7 [expr {[strip tail 9] + 0.2}] -0.4

# pair gates: A on top to in, B below to vcm; the other side only joins the pads
lassign [pair_gates a1 b1 b2 a2 5.325] in_a1 in_a2 vcm_bar
set in_right [expr {([lindex $in_a2 0] + [lindex $in_a2 2]) / 2.0 + 0.56}]
rect metal2 -13.2 5.25 $in_right 5.65
lassign $vcm_bar x1 y1 x2 y2
via via1 [expr {$x1 + 1.0}] -5.585 [expr {$x1 + 2.0}] -5.325
rect metal2 -16.5 -5.65 [expr {$x1 + 2.06}] -5.25

foreach name {dpl dpr} {
    dummy_tie $name n 6.3
    gate_bar $name $name s
}

# load: d2 on top, d1 in the middle, sources below
strip_vias lb1 1 [expr {$yn + 2.7}] [expr {$yn + 4.3}]
strip_vias lb2 1 [expr {$yn + 2.7}] [expr {$yn + 4.3}]
strip_vias la1 1 [expr {$yn + 0.2}] [expr {$yn + 1.8}]
strip_vias la2 1 [expr {$yn + 0.2}] [expr {$yn + 1.8}]
foreach name {la1 lb1 lb2 la2} {
    strip_vias $name {0 2} [expr {$yn - 4.4}] [expr {$yn - 0.8}]
}
foreach name {dnl dnr} {
    strip_vias $name {0 1} [expr {$yn - 4.4}] [expr {$yn - 0.8}]
    dummy_tie $name s [expr {$yn - 6.3}]
    gate_bar $name $name n
}
strip_vias xout {0 2} [expr {$yn - 4.4}] [expr {$yn - 0.8}]
rect metal2 [expr {[strip lb1 1] - 0.2}] [expr {$yn + 2.5}] 41.6 [expr {$yn + 4.5}]
rect metal2 [expr {[strip la1 1] - 0.2}] $yn [expr {[strip la2 1] + 0.2}] [expr {$yn + 2.0}]
rect metal2 [expr {[strip dnl 0] - 0.2}] [expr {$yn - 4.6}] [expr {[strip xout 2] + 0.2}] [expr {$yn - 0.6}]
foreach x [list [strip dnl 0] [strip dnr 1]] {
    rect metal2 [expr {$x - 0.2}] [expr {$yn - 6.5}] [expr {$x + 0.2}] [expr {$yn - 4.6}]
    via via1 [expr {$x - 0.2}] [expr {$yn - 6.43}] [expr {$x + 0.2}] [expr {$yn - 6.17}]
}
gate_bar la1 la2 n
gate_bar la1 la2 s

# xout: its gate pads alternate, so the gate loops round its right side to d2
set s1 [strip xout 1]
set s2 [strip xout 2]
set top [expr {$yn + 5.16}]
set bottom [expr {$yn - 5.16}]
rect metal1 [expr {$s1 + 0.125}] $top [expr {$s2 + 0.75}] [expr {$top + 0.23}]
rect metal1 [expr {$s2 + 0.45}] [expr {$bottom - 0.23}] [expr {$s2 + 0.75}] [expr {$top + 0.23}]
rect metal1 [expr {$s1 - 0.415}] [expr {$bottom - 0.23}] [expr {$s2 + 0.75}] $bottom
via via1 [expr {$s2 + 0.47}] [expr {$yn + 2.7}] [expr {$s2 + 0.73}] [expr {$yn + 4.3}]
via via1 [expr {$s1 - 0.13}] [expr {$yn + 0.2}] [expr {$s1 + 0.13}] [expr {$yn + 1.8}]

# d1 and d2 down from the pair to the load on metal3
set x_d1 12.7
set x_d2 18.7
rect metal3 [expr {$x_d1 - 0.3}] [expr {$yn + 0.8}] [expr {$x_d1 + 0.3}] 1.5
stack 2 3 $x_d1 1.2
stack 2 3 $x_d1 [expr {$yn + 1.0}]
stack 1 3 $x_d1 [expr {$yn + 5.41}]
rect metal3 [expr {$x_d2 - 0.3}] [expr {$yn + 3.2}] [expr {$x_d2 + 0.3}] 4.0
stack 2 3 $x_d2 3.7
stack 2 3 $x_d2 [expr {$yn + 3.5}]

# tail and stage-2 source: vdd on top, tail in the middle, out below
strip_vias tail [evens 10] 0.7 4.3
strip_vias src [evens 8] 0.7 4.3
strip_vias tail [odds 10] -4.5 -0.6
strip_vias src [odds 8] -11.3 -5.4
rect metal2 [expr {[strip tail 0] - 0.2}] 0.5 [expr {[strip src 8] + 0.2}] 4.5
rect metal2 [expr {[strip src 1] - 0.2}] -11.5 [expr {[strip src 7] + 0.2}] -5.2
gate_bar tail src n
gate_bar tail tail s
gate_bar src src s

# vdd: the supply bus to the ring, and the two rings joined
set x [expr {[strip tail 0] - 0.2}]
rect metal2 [expr {$x - 0.2}] 4.5 [expr {$x + 0.2}] 6.5
via via1 [expr {$x - 0.2}] 6.17 [expr {$x + 0.2}] 6.43
rect metal1 [expr {$pair_right + 1.0}] 6.0 [expr {$xt - 1.0}] 6.6

# out: xout drain, src drains and the bottom plate of cc on metal3
set x_out 36.3
stack 2 3 $s1 [expr {$yn + 1.0}]
rect metal3 [expr {$s1 - 0.3}] [expr {$yn + 0.6}] 62.5 [expr {$yn + 1.4}]
rect metal3 61.9 [expr {$yn + 0.6}] 62.5 -8.0
stack 2 3 62.2 -8.5
rect metal3 [expr {$x_out - 0.3}] [expr {$yn + 0.6}] [expr {$x_out + 0.3}] 9.6

# rf: in at segment 1, f1 to f3 alternately below and above, fb at segment 4
set rf_x -9.6
proc rf_col {c} {expr {$::rf_x + ($c - 2.5) * 1.89}}
rect metal1 [rf_col 1] -3.6 [rf_col 2] -2.6
rect metal1 [rf_col 2] 2.6 [rf_col 3] 3.6
rect metal1 [rf_col 3] -3.6 [rf_col 4] -2.6
set x [rf_col 1]
rect metal1 [expr {$x - 0.3}] 4.0 [expr {$x + 0.3}] 5.75
via via1 [expr {$x - 0.2}] 5.32 [expr {$x + 0.2}] 5.58
set x [rf_col 4]
rect metal1 [expr {$x - 0.3}] 4.0 [expr {$x + 0.3}] 7.2
stack 1 3 $x 6.9
rect metal3 [expr {$x - 0.3}] 6.6 [expr {$x + 0.3}] 9.5
foreach c {0 5} side {-1 1} {
    set x [rf_col $c]
    set edge [expr {$rf_x + $side * 6.0}]
    rect locali [expr {min($x, $edge)}] 2.03 [expr {max($x, $edge)}] 4.19
    rect locali [expr {min($x, $edge)}] -4.19 [expr {max($x, $edge)}] -2.03
}

# rz: d2 below, cz above to the top plate of cc
via via1 40.5 -11.9 41.3 -11.1
stack 1 4 40.9 -6.0
rect metal4 40.5 -6.2 41.3 9.6

# cf: in to both top plates, fb to both bottom plates
stack 2 4 8.25 5.45
rect metal4 7.85 5.25 8.65 9.6
rect metal4 6.5 9.5 10.0 11.5
rect metal3 7.0 26.0 9.5 28.0

# pbias filter: pbf to the gates, the top plates and rpb; vdd to the bottom plates
stack 1 4 66.0 5.455
rect metal4 65.6 5.25 73.0 5.65
stack 2 3 69.2 2.5
rect metal3 68.9 2.2 72.0 2.8
rect metal1 91.7 34.7 93.3 35.3
stack 1 4 92.5 35.0
rect metal4 92.1 30.0 92.9 35.2

# ports
pin in metal2 -13.2 5.25 -12.2 5.65 1
pin out metal3 [expr {$x_out - 0.3}] -2.0 [expr {$x_out + 0.3}] -1.0 2
pin fb metal3 [expr {[rf_col 4] - 0.3}] 7.6 [expr {[rf_col 4] + 0.3}] 8.6 3
pin vcm metal2 -16.5 -5.65 -15.5 -5.25 4
pin nbias metal2 -16.5 -8.0 -15.5 -7.4 5
pin pbias metal1 -15.8 34.7 -14.2 35.3 6
pin vdd metal1 33.0 6.0 34.5 6.6 7
pin vss metal1 0.0 [expr {$yn - 6.6}] 2.0 [expr {$yn - 6.0}] 8

select top cell
gds write tia.gds
quit -noprompt
