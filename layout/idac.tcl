load idac
units microns
drc off

source [file join [file dirname [info script]] common.tcl]

# one device with its gate contacts on top only, its diffusion's lower left corner on x y
proc transistor {type name w l nf x y} {
    set p [string match p* $type]
    set dx [expr {$p ? 0.18 : 0.0}]
    set dy [expr {$p ? 0.31 : 0.13}]
    box values [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x - $dx}] [expr {$y - $dy}]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 topc 1 botc 0
    set ::dev($name) [list $x $y $w $l $nf [expr {$p ? 0.205 : 0.16}]]
}

proc sd {name i} {
    lassign $::dev($name) x y w l
    expr {$x + 0.145 + $i * ($l + 0.29)}
}

proc top {name} {
    lassign $::dev($name) x y w
    expr {$y + $w}
}

proc bottom {name} {
    lassign $::dev($name) x y
    return $y
}

# via1 with its metal1 and metal2 pads
proc hole1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 with its metal3 pad
proc hole2 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc line2 {x y1 y2} {
    rect metal2 [expr {$x - 0.14}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.14}] [expr {max($y1, $y2) + 0.2}]
}

proc lane {y x1 x2} {
    rect metal3 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

# strip i of a device to a via2 at y, its via1 at yv or mid-strip
proc strip_to {name i y {yv ""}} {
    set x [sd $name $i]
    if {$yv eq ""} {
        lassign $::dev($name) x0 y0 w
        set yv [expr {$y0 + $w / 2.0}]
    }
    hole1 $x $yv
    line2 $x $yv $y
    hole2 $x $y
    return $x
}

# gate contact of finger 0 raised on metal1 and moved sideways by shift to a via1
# returns the via's x y
proc gate_lift {name shift} {
    lassign $::dev($name) x y w l nf pad
    set xc [expr {$x + 0.29 + $l / 2.0}]
    set ypad [expr {$y + $w + $pad}]
    set yv [expr {$ypad + 0.6}]
    rect metal1 [expr {$xc - 0.145}] $ypad [expr {$xc + 0.145}] [expr {$yv + 0.165}]
    set xv [expr {$xc + $shift}]
    rect metal1 [expr {min($xc, $xv) - 0.145}] [expr {$yv - 0.165}] [expr {max($xc, $xv) + 0.145}] [expr {$yv + 0.165}]
    hole1 $xv $yv
    list $xv $yv
}

proc gate_to {name shift y} {
    lassign [gate_lift $name $shift] x yv
    line2 $x $yv $y
    hole2 $x $y
    return $x
}

# source strip i down to the tap line under the row
proc rail {name i ytap} {
    set x [sd $name $i]
    rect metal1 [expr {$x - 0.115}] [expr {$ytap + 0.3}] [expr {$x + 0.115}] [bottom $name]
}

proc tap_line {kind x1 x2 y} {
    set diff [dict get {n nsd p psd} $kind]
    set cont [dict get {n nsc p psc} $kind]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $diff $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $cont [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 - 0.145}] [expr {$y - 0.3}] [expr {$x2 + 0.145}] [expr {$y + 0.3}]
}

# trunks: one vertical metal2 line for each net on the right, fed by metal3 tracks
set trunk0 108.0
set trunks {}
proc trunk_x {net} {
    set i [lsearch $::trunks $net]
    if {$i < 0} {
        lappend ::trunks $net
        set i [expr {[llength $::trunks] - 1}]
    }
    expr {$::trunk0 + $i * 0.8}
}

proc bus {net y x} {
    set xt [trunk_x $net]
    lane $y $x $xt
    hole2 $xt $y
    lappend ::reach($net) $y
}

# a tap line carried on to its supply trunk; the tap itself stops inside the well
proc supply_line {kind net y} {
    set xt [trunk_x $net]
    tap_line $kind -0.5 104.0 $y
    rect metal1 104.0 [expr {$y - 0.3}] [expr {$xt + 0.2}] [expr {$y + 0.3}]
    hole1 $xt $y
    lappend ::reach($net) $y
}

# pmos unit array
# the 63 units of the bits and the eight units of the sink reference share one common-centroid
# array, so mid-code tracks bit 5; the eight cascode-bias units and two reference units fill
# its spare cells, and a ring of dummies surrounds it. every weight is placed in
# point-symmetric pairs about the centre unit, bit 0. the other reference units only set the
# lsb, which the calibration absorbs, so they sit in two rows below the ring.
set xp 9.4
set yp 4.2
set plan {
    x x x x x x x x x x x
    x 5 4 5 3 5 q 5 4 b x
    x 4 5 b 5 q 5 3 5 4 x
    x 5 b 5 4 3 4 5 q 5 x
    x q 5 4 5 b 5 4 5 3 x
    x 2 r 2 1 0 1 2 r 2 x
    x 3 5 4 5 b 5 4 5 q x
    x 5 q 5 4 3 4 5 b 5 x
    x 4 5 3 5 q 5 b 5 4 x
    x b 4 5 q 5 3 5 4 5 x
    x x x x x x x x x x x
    . r r r r r r r r r .
    . r r r r r r r . . .
}
set drain {5 a5 4 a4 3 a3 2 a2 1 a1 0 a0 q qa r pa b ba}
set slots {-1.05 -0.35 0.35 1.05 2.45}
set columns 11
set rows [expr {[llength $plan] / $columns}]
for {set r 0} {$r < $rows} {incr r} {
    set uy [expr {-$r * $yp}]
    supply_line n vdd [expr {$uy - 0.95}]
    set nets {}
    set first -1
    for {set c 0} {$c < $columns} {incr c} {
        set ch [lindex $plan [expr {$r * $columns + $c}]]
        if {$ch eq "."} continue
        set ux [expr {$c * $xp}]
        set name u${r}_$c
        transistor pfet_01v8 $name 1 8 1 [expr {$ux + 0.18}] [expr {$uy + 0.31}]
        rail $name 0 [expr {$uy - 0.95}]
        if {$ch eq "x"} {
            rail $name 1 [expr {$uy - 0.95}]
            rect metal1 [expr {$ux + 0.21}] [expr {$uy + 1.31}] [expr {$ux + 0.6}] [expr {$uy + 1.745}]
            continue
        }
        if {$first < 0} {set first $c}
        set last $c
        set net [dict get $drain $ch]
        if {$net ni $nets} {lappend nets $net}
        set y [expr {$uy + [lindex $slots [lsearch $nets $net]]}]
        set x [strip_to $name 1 $y]
        if {![info exists reached($r,$net)]} {
            bus $net $y $x
            set reached($r,$net) 1
        }
    }
    if {$first < 0} continue

    # gate bar, to pg on its own track
    rect metal1 [expr {$first * $xp + 0.49}] [expr {$uy + 1.515}] [expr {$last * $xp + 8.45}] [expr {$uy + 1.815}]
    set x [expr {$first * $xp + 4.5}]
    hole1 $x [expr {$uy + 1.665}]
    line2 $x [expr {$uy + 1.665}] [expr {$uy + 1.75}]
    hole2 $x [expr {$uy + 1.75}]
    bus pg [expr {$uy + 1.75}] $x
}

# cascodes, tops aligned under one pcas bar; sources rise to the tracks of channel c1 above,
# drains fall to c2 below or straight to the switches. c3 lies between the pmos and nmos rows.
set yc -63.4
set c1 {a5 -56.6 a4 -57.3 a3 -58.0 a2 -58.7 a1 -59.4 a0 -60.1 qa -60.8 ba -61.5 pa -62.2}
set c2 {pg -81.0 ncas -81.7 ng -82.4 pbias -83.1}
set yr2 -87.0
set yr3 -101.0
set tap2 [expr {$yr2 - 0.9}]
set tap3 [expr {$yr3 - 0.9}]
set slice 8.6

foreach {bit w nf} {5 16 2 4 16 1 3 8 1 2 4 1 1 2 1 0 1 1} {
    set x0 [expr {(5 - $bit) * $slice}]
    transistor pfet_01v8 xc$bit $w 1 $nf [expr {$x0 + 4.53}] [expr {$yc - $w}]
    set y [dict get $c1 a$bit]
    foreach i [evens $nf] {
        strip_to xc$bit $i $y [expr {$yc - 0.5}]
    }
    bus a$bit $y [sd xc$bit 0]
    set x [sd xc$bit 1]
    hole1 $x [expr {$yc - $w + 0.5}]
    line2 $x [expr {$yc - $w + 0.5}] [expr {$yr2 + 0.5}]
}

foreach {name w nf x source drain} {xprc 9 2 54.0 pa pg xbc 8 1 58.0 ba ncas xqc 8 1 61.0 qa ng} {
    transistor pfet_01v8 $name $w 1 $nf $x [expr {$yc - $w}]
    set y [dict get $c1 $source]
    foreach i [evens $nf] {
        strip_to $name $i $y [expr {$yc - 0.5}]
    }
    bus $source $y [sd $name 0]
    set y [dict get $c2 $drain]
    bus $drain $y [strip_to $name 1 $y [expr {$yc - $w + 0.5}]]
}

set x [trunk_x pcas]
rect metal1 [expr {[sd xc5 0] + 0.2}] [expr {$yc + 0.205}] [expr {$x + 0.13}] [expr {$yc + 0.5}]
hole1 $x [expr {$yc + 0.35}]
lappend reach(pcas) [expr {$yc + 0.35}]
supply_line n vdd [expr {$yc - 16.9}]

# c3 tracks; the slices and the start-up devices share the rows below out and vss
set c3 {}
for {set i 0} {$i < 14} {incr i} {
    lappend c3 [expr {-88.7 - 0.7 * $i}]
}
lassign $c3 yout yvss yj1 yj2
set ytrim [lrange $c3 4 9]

# bit slices: input inverters, the out and dump switches; the inverters' gate and drain
# lines cross c3 from the pmos to the nmos row
foreach bit {5 4 3 2 1 0} {
    set x0 [expr {(5 - $bit) * $slice}]
    transistor pfet_01v8 xib${bit}_p 1 0.15 1 [expr {$x0 + 1.0}] $yr2
    transistor pfet_01v8 xit${bit}_p 1 0.15 1 [expr {$x0 + 3.0}] $yr2
    transistor pfet_01v8 xso$bit 1 0.15 1 [expr {$x0 + 5.0}] $yr2
    transistor pfet_01v8 xsd$bit 1 0.15 1 [expr {$x0 + 6.2}] $yr2
    transistor nfet_01v8 xib${bit}_n 0.5 0.15 1 [expr {$x0 + 1.0}] $yr3
    transistor nfet_01v8 xit${bit}_n 0.5 0.15 1 [expr {$x0 + 3.0}] $yr3
    foreach inv {xib xit} {
        rail ${inv}${bit}_p 0 $tap2
        rail ${inv}${bit}_n 0 $tap3
        lassign [gate_lift ${inv}${bit}_p -0.8] x y1
        lassign [gate_lift ${inv}${bit}_n -0.8] x y2
        line2 $x $y1 $y2
        set gate($inv) $x
        set x [sd ${inv}${bit}_p 1]
        hole1 $x [expr {$yr2 + 0.5}]
        hole1 $x [expr {$yr3 + 0.25}]
        line2 $x [expr {$yr2 + 0.5}] [expr {$yr3 + 0.25}]
        set out($inv) $x
    }

    # trim to the first inverter
    set y [lindex $ytrim [expr {5 - $bit}]]
    hole2 $gate(xib) $y
    lane $y -3.2 $gate(xib)

    # tb to the second inverter and the out switch, t to the dump switch
    set x [gate_to xso$bit -0.8 $yj1]
    hole2 $out(xib) $yj1
    hole2 $gate(xit) $yj1
    lane $yj1 $out(xib) $x
    set x [gate_to xsd$bit 0.8 $yj2]
    hole2 $out(xit) $yj2
    lane $yj2 $out(xit) $x

    # vss shields round tb and t
    # the trim inputs switch in 100 ps and reached tb and t through about 1 fF of wiring each,
    # which lifted them 0.15 V past the rails. a line runs between each inverter's gate and
    # drain, a plate covers the trim tracks that have ended, and a line parts the dump switch's
    # gate from the next bit's trim.
    foreach inv {xib xit} {
        set x [expr {($gate($inv) + $out($inv)) / 2.0}]
        rect metal2 [expr {$x - 0.07}] $tap3 [expr {$x + 0.07}] [expr {$yr2 + 0.7}]
        hole1 $x $tap3
    }
    set yplate [expr {[lindex $ytrim [expr {5 - $bit}]] - 0.1}]
    set ytop [expr {[lindex $ytrim 0] + 0.1}]
    if {$bit < 5} {
        rect metal3 [expr {$gate(xib) + 0.6}] $yplate [expr {$gate(xib) + $slice + 0.6}] $ytop
    } else {
        # one free track here, so a narrow strip kept 0.4 um short of the wide plate
        rect metal3 [expr {$gate(xib) + 0.5}] [expr {$ytop - 0.3}] [expr {$gate(xib) + $slice + 0.2}] $ytop
    }
    rect metal3 [expr {$x0 + 7.965}] $ytop [expr {$x0 + 8.465}] [expr {$yvss - 0.2}]
    line2 [expr {$x0 + 8.215}] [expr {$yr2 + 1.8}] $yj2
    hole2 [expr {$x0 + 8.215}] [expr {$yj2 + 0.35}]

    # gate loads on t and tb, joined at the nmos row
    set xt [expr {$x0 + 4.2}]
    set xb [expr {$x0 + 6.3}]
    transistor nfet_01v8 xct$bit 1 1 1 $xt $yr3
    transistor nfet_01v8 xcb$bit 2 1 1 $xb $yr3
    foreach name [list xct$bit xcb$bit] {
        rail $name 0 $tap3
        rail $name 1 $tap3
    }
    gate_lift xct$bit [expr {$out(xit) - $xt - 0.79}]
    gate_lift xcb$bit [expr {$gate(xit) - $xb - 0.79}]

    # switch sources joined under the cascode drain line
    hole1 [sd xso$bit 1] [expr {$yr2 + 0.5}]
    hole1 [sd xsd$bit 0] [expr {$yr2 + 0.5}]
    rect metal2 [sd xso$bit 1] [expr {$yr2 + 0.335}] [sd xsd$bit 0] [expr {$yr2 + 0.665}]
    lappend outs [strip_to xso$bit 0 $yout]
    lappend dumps [strip_to xsd$bit 1 $yvss]
}
bus vss $yvss [lindex $dumps 0]

# pg start-up: the eight sense units sit in two columns beside the cascodes, their drains facing,
# and pg_ready drops straight down to its inverter and to xpn. pg_ready is a sub-microamp node
# that the rising supply couples upwards, so it is kept short and off the long buses.
set xa 65.0
set xb 74.6
set xpr [expr {($xa + 8.435 + $xb + 0.145) / 2.0}]
for {set i 0} {$i < 4} {incr i} {
    set y [expr {-66.0 - 3.0 * $i}]
    transistor pfet_01v8 xps_a$i 1 8 1 $xa $y
    transistor pfet_01v8 xps_b$i 1 8 1 $xb $y
    rect metal1 [expr {$xa - 0.73}] [expr {$y + 0.3}] [sd xps_a$i 0] [expr {$y + 0.7}]
    rect metal1 [sd xps_b$i 1] [expr {$y + 0.3}] [expr {$xb + 9.16}] [expr {$y + 0.7}]
    hole1 [sd xps_a$i 1] [expr {$y + 0.5}]
    hole1 [sd xps_b$i 0] [expr {$y + 0.5}]
}
set ylow [expr {-66.0 - 9.0 + 0.5}]
foreach x [list [expr {$xa - 0.6}] [expr {$xb + 9.03}]] {
    rect metal1 [expr {$x - 0.13}] [expr {$yc - 16.6}] [expr {$x + 0.13}] -65.3
}
foreach x [list [sd xps_a0 1] [sd xps_b0 0]] {
    line2 $x -65.5 [expr {$ylow - 0.8}]
}
rect metal2 [sd xps_a0 1] [expr {$ylow - 0.94}] [sd xps_b0 0] [expr {$ylow - 0.66}]
foreach x [list [expr {$xa + 4.3}] [expr {$xb + 4.3}]] {
    rect metal1 [expr {$x - 0.15}] [expr {$ylow + 0.5 + 0.205}] [expr {$x + 0.15}] -64.2
}
set x [trunk_x pg]
rect metal1 [expr {$xa + 4.15}] -64.65 [expr {$x + 0.13}] -64.2
hole1 $x -64.35
lappend reach(pg) -64.35

# ng start-up sense: the two pmos units on pg and the four nmos units on ng share one drain
# line with the gate of xna; it stays away from the ng and k buses, whose rise it would follow
set xng 91.39
foreach i {0 1} {
    set y [expr {-66.0 - 3.0 * $i}]
    transistor pfet_01v8 xnp$i 1 8 1 $xng $y
    rect metal1 [sd xnp$i 1] [expr {$y + 0.3}] [expr {$xng + 9.16}] [expr {$y + 0.7}]
    hole1 [sd xnp$i 0] [expr {$y + 0.5}]
}
rect metal1 [expr {$xng + 8.9}] [expr {$yc - 16.6}] [expr {$xng + 9.16}] -65.3
rect metal1 [expr {$xng + 4.15}] [expr {-69.0 + 1.205}] [expr {$xng + 4.45}] -64.2
set xng_start [sd xnp0 0]

transistor pfet_01v8 xpi_p 0.42 1 1 [expr {$xpr - 0.79}] $yr2
transistor nfet_01v8 xpi_n 0.5 0.15 1 [expr {$xpr + 0.06}] $yr3
transistor nfet_01v8 xpn 0.5 8 1 [expr {$xpr - 1.0 - 8.435}] $yr3
rail xpi_p 0 $tap2
rail xpi_n 0 $tap3
rail xpn 0 $tap3
lassign [gate_lift xpi_p 0] x y1
lassign [gate_lift xpi_n -0.425] x y2
line2 $xpr [expr {$ylow - 0.8}] $y2
set x [sd xpn 1]
hole1 $x [expr {$yr3 + 0.25}]
line2 $x [expr {$yr3 + 0.25}] $y2
rect metal2 $x [expr {$y2 - 0.14}] $xpr [expr {$y2 + 0.14}]

# pg_start from xpi_p and xpi_n, whose drains line up, to xpa
set x [sd xpi_p 1]
hole1 $x [expr {$yr2 + 0.21}]
hole1 $x [expr {$yr3 + 0.25}]
line2 $x [expr {$yr2 + 0.21}] [expr {$yr3 + 0.25}]
hole2 $x [lindex $c3 3]
set hooks(pg_start) [list $x]

# ng push: xnl straight above xna, their drains on one line
transistor pfet_01v8 xnl 2 1 1 97.5 $yr2
transistor nfet_01v8 xna 1 0.5 1 98.0 $yr3
rail xnl 0 $tap2
bus pbias [dict get $c2 pbias] [gate_to xnl 0 [dict get $c2 pbias]]
set x [sd xnl 1]
hole1 $x [expr {$yr2 + 1.0}]
hole1 $x [expr {$yr3 + 0.5}]
line2 $x [expr {$yr2 + 1.0}] [expr {$yr3 + 0.5}]
supply_line n vdd $tap2

# nmos row: start-up, cascodes and references, every terminal up to c3
transistor nfet_01v8 xpa 1 0.15 1 53.5 $yr3
transistor nfet_01v8 xpl 2 1 1 58.5 $yr3
transistor nfet_01v8 xnr 0.5 1 1 61.5 $yr3
transistor nfet_01v8 xmc 1 1 1 76.5 $yr3
transistor nfet_01v8 xkc 2 1 2 80.0 $yr3
transistor nfet_01v8 xkk 0.42 1 1 84.5 $yr3
transistor nfet_01v8 xnc 0.42 8 1 88.0 $yr3
foreach name {xpl xnr xnc} {
    rail $name 0 $tap3
}
set slot {ng 2 pg_start 3 pg 5 pg_pull 6 nbias 7 ng_start 8 pcas 10 mk 11 ncas 12 k 13}
proc c3_strip {name i net} {
    lappend ::hooks($net) [strip_to $name $i [lindex $::c3 [dict get $::slot $net]]]
}
proc c3_gate {name shift net} {
    lappend ::hooks($net) [gate_to $name $shift [lindex $::c3 [dict get $::slot $net]]]
}
c3_strip xpa 0 pg_pull
c3_strip xpa 1 pg
c3_gate xpa -0.8 pg_start
c3_strip xna 0 ng
c3_gate xna -1.0 ng_start
hole2 $xng_start [lindex $c3 [dict get $slot ng_start]]
lappend hooks(ng_start) $xng_start
c3_strip xpl 1 pg_pull
c3_gate xpl 0 nbias
c3_strip xnr 1 pcas
c3_gate xnr 0 nbias
c3_gate xpn 0 nbias
c3_strip xmc 0 mk
c3_strip xmc 1 ng
c3_gate xmc 0 ncas
c3_strip xkc 0 k
c3_strip xkc 2 k
lappend outs [strip_to xkc 1 $yout]
rect metal1 [expr {[sd xkc 0] + 0.165}] [expr {[top xkc] + 0.16}] [expr {[sd xkc 2] - 0.165}] [expr {[top xkc] + 0.39}]
c3_gate xkc 0 ncas
c3_strip xkk 0 ncas
c3_strip xkk 1 k
c3_gate xkk 0 k
c3_strip xnc 1 ncas
c3_gate xnc 0 ncas
foreach net {pg_start pg_pull ng_start} {
    set xs $hooks($net)
    lane [lindex $c3 [dict get $slot $net]] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
foreach net {pg nbias ng pcas mk ncas k} {
    bus $net [lindex $c3 [dict get $slot $net]] [tcl::mathfunc::min {*}$hooks($net)]
}
lane $yout -3.2 [tcl::mathfunc::max {*}$outs]
supply_line p vss $tap3

# nmos sink array: 32 sink and 8 reference units in point-symmetric pairs, the four ng_start
# sense units at the right row ends on the ng_start line, shorted dummies at the other ends.
# a tap line above and below every row gives the first and last rows the surroundings of the
# inner ones, so only the row ends need dummies
set xn 9.2
set yn 3.5
set nplan {
    x k k k m k k k k n
    x k m k k k k m k n
    x k k m k k m k k n
    x k m k k k k m k n
    x k k k k m k k k x
}
set ndrain {k k m mk}
set nslots {-1.25 -0.55 1.55}
set ncolumns 10
set nrows [expr {[llength $nplan] / $ncolumns}]
for {set r 0} {$r < $nrows} {incr r} {
    set yd [expr {$tap3 - 2.7 - $r * $yn}]
    supply_line p vss [expr {$yd - 0.8}]
    set nets {}
    set first -1
    for {set c 0} {$c < $ncolumns} {incr c} {
        set ch [lindex $nplan [expr {$r * $ncolumns + $c}]]
        set x [expr {$c * $xn + 0.3}]
        set name k${r}_$c
        transistor nfet_01v8 $name 0.5 8 1 $x $yd
        rail $name 0 [expr {$yd - 0.8}]
        if {$ch eq "x"} {
            rail $name 1 [expr {$yd - 0.8}]
            rect metal1 [expr {$x + 0.03}] [expr {$yd + 0.5}] [expr {$x + 0.45}] [expr {$yd + 0.89}]
            continue
        }
        if {$first < 0} {set first $c}
        set last $c
        if {$ch eq "n"} {
            hole1 [sd $name 1] [expr {$yd + 0.25}]
            set ylast [expr {$yd + 0.25}]
            continue
        }
        set net [dict get $ndrain $ch]
        if {$net ni $nets} {lappend nets $net}
        set y [expr {$yd + [lindex $nslots [lsearch $nets $net]]}]
        set xs [strip_to $name 1 $y]
        if {![info exists nreached($r,$net)]} {
            bus $net $y $xs
            set nreached($r,$net) 1
        }
    }
    rect metal1 [expr {$first * $xn + 0.61}] [expr {$yd + 0.66}] [expr {$last * $xn + 8.57}] [expr {$yd + 0.96}]
    set x [expr {$first * $xn + 4.6}]
    hole1 $x [expr {$yd + 0.81}]
    line2 $x [expr {$yd + 0.81}] [expr {$yd + 0.85}]
    hole2 $x [expr {$yd + 0.85}]
    bus ng [expr {$yd + 0.85}] $x
}

line2 $xng_start -65.5 $ylast

# gate filters: cpg from pg to vdd, cng in two units from ng to vss
# each plate rises on metal4 to its own track above the capacitors
set ycap -140.0
cap cpg 14.5 $ycap 27 0
cap cng1 47.0 [expr {$ycap + 2.2}] 22.58 0
cap cng2 75.0 [expr {$ycap + 2.2}] 22.58 0
set c4 {pg -121.2 ng -122.0 vdd -122.8 vss -123.6}
proc plate_riser {net x ytop} {
    set y [dict get $::c4 $net]
    rect metal4 [expr {$x - 0.24}] [expr {$ytop - 0.5}] [expr {$x + 0.24}] [expr {$y + 0.26}]
    stack 3 4 $x $y
    lappend ::plates($net) $x
}
plate_riser pg 2.0 [expr {$ycap + 13.305}]
plate_riser vdd 28.67 [expr {$ycap + 13.64}]
foreach x {47.0 75.0} {
    plate_riser ng [expr {$x - 5.0}] [expr {$ycap + 2.2 + 11.095}]
    plate_riser vss [expr {$x + 11.96}] [expr {$ycap + 2.2 + 11.43}]
}
foreach net {pg ng vdd vss} {
    bus $net [dict get $c4 $net] [tcl::mathfunc::min {*}$plates($net)]
}

# unit reference resistor beside the trunks, pg at its top end, pcas at the bottom
set xr [expr {$trunk0 + [llength $trunks] * 0.8 + 4.0}]
res res_high_po_0p35 xrref $xr -71.5 140 1
hole1 $xr 0.0
line2 $xr 0.0 0.0
hole2 $xr 0.0
bus pg 0.0 $xr
hole1 $xr -142.5
line2 $xr -142.5 -142.5
hole2 $xr -142.5
bus pcas -142.5 $xr

# trunks
set ybottom -152.0
foreach net {nbias pbias vdd vss} {
    lappend reach($net) $ybottom
}
foreach net $trunks {
    set x [trunk_x $net]
    set ys $reach($net)
    rect metal2 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# wells
rect nwell -1.2 [expr {$tap2 - 0.5}] 105.0 2.4

# ports
pin out metal3 -3.2 [expr {$yout - 0.2}] -2.4 [expr {$yout + 0.2}] 1
foreach bit {5 4 3 2 1 0} index {2 3 4 5 6 7} {
    set y [lindex $ytrim [expr {5 - $bit}]]
    pin trim$bit metal3 -3.2 [expr {$y - 0.2}] -2.4 [expr {$y + 0.2}] $index
}
pin vcm metal2 -3.2 -60.0 -2.4 -59.2 8
foreach net {nbias pbias vdd vss} index {9 10 11 12} {
    set x [trunk_x $net]
    pin $net metal2 [expr {$x - 0.2}] [expr {$ybottom - 0.2}] [expr {$x + 0.2}] [expr {$ybottom + 0.8}] $index
}

select top cell
gds write idac.gds
quit -noprompt
