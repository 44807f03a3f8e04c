proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# a contact with both of its metals 0.06 um wider on every side
proc via {type x1 y1 x2 y2} {
    set metals [dict get {viali {locali metal1} via1 {metal1 metal2}
        via2 {metal2 metal3} via3 {metal3 metal4}} $type]
    foreach layer $metals {
        rect $layer [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] \
            [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    rect $type $x1 $y1 $x2 $y2
}

# vias from metal lo up to metal hi, 0.4 um square, centred on x y
proc stack {lo hi x y} {
    set x1 [expr {$x - 0.2}]
    set x2 [expr {$x + 0.2}]
    set y1 [expr {$y - 0.2}]
    set y2 [expr {$y + 0.2}]
    foreach type [lrange {via1 via2 via3} [expr {$lo - 1}] [expr {$hi - 2}]] {
        via $type $x1 $y1 $x2 $y2
    }
}

# move an instance so that its centre lands on x y
proc centre {name x y} {
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {$dx < 0} {move w [expr {-$dx}]} else {move e $dx}
    if {$dy < 0} {move s [expr {-$dy}]} else {move n $dy}
    select clear
}

# transistor of nf fingers whose first source/drain strip is at x, centred on y
proc mos {device name x y w l nf} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf $nf guard 0
    set pitch [expr {$l + 0.29}]
    centre $name [expr {$x + $nf * $pitch / 2.0}] $y
    # metal1 gate pads sit this far outside the diffusion
    set pad [expr {[string match p* $device] ? 0.205 : 0.16}]
    set ::dev($name) [list $x $y $w $pitch $nf $pad]
}

proc strip {name i} {
    lassign $::dev($name) x y w pitch
    expr {$x + $i * $pitch}
}

# via1 on the listed strips, from y1 to y2
proc strip_vias {name strips y1 y2} {
    foreach i $strips {
        set x [strip $name $i]
        via via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

proc evens {nf} {
    for {set i 0} {$i <= $nf} {incr i 2} {lappend list $i}
    return $list
}

proc odds {nf} {
    for {set i 1} {$i <= $nf} {incr i 2} {lappend list $i}
    return $list
}

# metal1 bar over the gate pads of a row of devices, on side n or s, 0.5 um high
proc gate_bar {first last side} {
    lassign $::dev($first) x y w pitch nf pad
    set x1 [expr {[strip $first 0] + 0.165}]
    lassign $::dev($last) x y w pitch nf pad
    set x2 [expr {[strip $last $nf] - 0.165}]
    if {$side eq "n"} {
        set y1 [expr {$y + $w / 2.0 + $pad}]
        rect metal1 $x1 $y1 $x2 [expr {$y1 + 0.5}]
        return [list $x1 $y1 $x2 [expr {$y1 + 0.5}]]
    }
    set y2 [expr {$y - $w / 2.0 - $pad}]
    rect metal1 $x1 [expr {$y2 - 0.5}] $x2 $y2
    return [list $x1 [expr {$y2 - 0.5}] $x2 $y2]
}

# a dummy ties its strips and gate pads on side n or s to the ring strap at ring
proc dummy_tie {name side ring} {
    lassign $::dev($name) x y w pitch nf
    set x1 [expr {[strip $name 0] - 0.115}]
    set x2 [expr {[strip $name $nf] + 0.115}]
    if {$side eq "n"} {
        rect metal1 $x1 [expr {$y + $w / 2.0 - 0.4}] $x2 $ring
    } else {
        rect metal1 $x1 $ring $x2 [expr {$y - $w / 2.0 + 0.4}]
    }
}

# the kit's tap ring on the box x1 y1 x2 y2, strapped on metal1 at top and bottom
proc ring {kind x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    # the kit's procedures read the box in internal units
    units internal
    if {$kind eq "n"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
    units microns
    foreach y [list $y1 $y2] {
        rect metal1 [expr {$x1 - 0.145}] [expr {$y - 0.3}] [expr {$x2 + 0.145}] [expr {$y + 0.3}]
        rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    }
}

proc res {device name x y l nx} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name l $l nx $nx guard 1
    centre $name $x $y
}

# units stacked in ny are joined by the kit, top plates in the middle, bottom plates on the right
proc cap {name x y w flip {ny 1}} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w ny $ny
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
    centre $name $x $y
}

# one-finger device with its gate contact on side n or s only, strip 0 at x, centred on y
proc finger {device name x y w l side} {
    # the generator puts the lower left of the cell at the box; the diffusion starts this
    # far in, and the p devices carry their own n-well
    if {[string match p* $device]} {
        set x0 0.325
        set y0 [expr {$side eq "n" ? 0.31 : 0.5}]
    } else {
        set x0 0.145
        set y0 [expr {$side eq "n" ? 0.13 : 0.44}]
    }
    set contacts [expr {$side eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set x1 [expr {$x - $x0}]
    set y1 [expr {$y - $w / 2.0 - $y0}]
    box values $x1 $y1 $x1 $y1
    magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf 1 guard 0 {*}$contacts
    set ::finger($name) [list $x $y $w $l $side]
}

# metal1 from strip i out to a via1 0.7 um beyond it, west of strip 0 and east of strip 1
# returns the via's x
proc lead {name i {via 1}} {
    lassign $::finger($name) x y w l
    set xs [expr {$x + $i * ($l + 0.29)}]
    if {$i == 0} {
        set xv [expr {$xs - 0.7}]
        rect metal1 [expr {$xv - 0.19}] [expr {$y - 0.2}] [expr {$xs + 0.115}] [expr {$y + 0.2}]
    } else {
        set xv [expr {$xs + 0.7}]
        rect metal1 [expr {$xs - 0.115}] [expr {$y - 0.2}] [expr {$xv + 0.19}] [expr {$y + 0.2}]
    }
    if {$via} {
        via via1 [expr {$xv - 0.13}] [expr {$y - 0.13}] [expr {$xv + 0.13}] [expr {$y + 0.13}]
    }
    return $xv
}

# via1 on the gate contact, clear of the strips; returns its x and y
proc gate_via {name} {
    lassign $::finger($name) x y w l side
    set xg [expr {$x + ($l + 0.29) / 2.0}]
    set yg [expr {$side eq "n" ? $y + $w / 2.0 + 0.33 : $y - $w / 2.0 - 0.33}]
    via via1 [expr {$xg - 0.13}] [expr {$yg - 0.13}] [expr {$xg + 0.13}] [expr {$yg + 0.13}]
    return [list $xg $yg]
}

# metal1 joining strip 1 of one finger to strip 0 of the next on their common level
proc bridge {left right y} {
    lassign $::finger($left) x1 y1 w1 l1
    lassign $::finger($right) x2
    rect metal1 [expr {$x1 + $l1 + 0.29 - 0.115}] [expr {$y - 0.2}] [expr {$x2 + 0.115}] [expr {$y + 0.2}]
}

# vertical metal2 at x from y1 to y2, with a via2 onto the metal3 track at y2 if asked
proc riser {x y1 y2 {track 1}} {
    rect metal2 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
    if {$track} {
        stack 2 3 $x $y2
    }
}

# vertical metal1 from a lead at x, y down or up to a ring strap at ystrap
proc strap {x y ystrap} {
    rect metal1 [expr {$x - 0.15}] [expr {min($y, $ystrap)}] [expr {$x + 0.15}] [expr {max($y, $ystrap)}]
}

proc track {y x1 x2} {
    rect metal3 [expr {$x1 - 0.3}] [expr {$y - 0.2}] [expr {$x2 + 0.3}] [expr {$y + 0.2}]
}

# gates of a common-centroid pair drawn a1 b1 b2 a2: each A half and the B halves get their
# pads joined on both sides, and each A bar a via1 up at y; returns the two A bars on side n
# and the B bar on side s
proc pair_gates {a1 b1 b2 a2 y} {
    set a_bars [list [gate_bar $a1 $a1 n] [gate_bar $a2 $a2 n]]
    gate_bar $b1 $b2 n
    gate_bar $a1 $a1 s
    gate_bar $a2 $a2 s
    set b_bar [gate_bar $b1 $b2 s]
    foreach bar $a_bars {
        lassign $bar x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        via via1 [expr {$xc - 0.5}] $y [expr {$xc + 0.5}] [expr {$y + 0.26}]
    }
    return [list {*}$a_bars $b_bar]
}
