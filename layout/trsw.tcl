load trsw
units microns
drc off

# source and drain pitch of the generator's fingers at l = 0.5
set pitch 0.79

source [file join [file dirname [info script]] common.tcl]

# one switch in its guard ring, centred on y = 0 with its left edge at x
# returns the centre, fingers, finger width, right edge and guard ring half height
proc device {name nf w x} {
    box values $x 0 $x 0
    # viagb puts metal1 on the bottom of the guard ring, for the vss tie
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $name \
        w $w l 0.5 nf $nf guard 1 viagb 100

    # gencell puts the lower left of the abutment box at the box
    lassign [instance list abutment $name] x1 y1 x2 y2
    select cell $name
    move s [expr {($y1 + $y2) / 2.0}]
    select clear
    return [list [expr {($x1 + $x2) / 2.0}] $nf $w $x2 [expr {($y2 - $y1) / 2.0}]]
}

proc strip_x {device i} {
    lassign $device cx nf
    expr {$cx + ($i - $nf / 2.0) * $::pitch}
}

# via1 on every other source/drain strip, starting at parity
# this replaces the shared strip_vias, which takes a list of strips
proc strip_vias {device parity y1 y2} {
    set nf [lindex $device 1]
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set x [strip_x $device $i]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

# join the top poly contacts on metal1 and run the gate up to its pin
# the generator puts their metal1 pads 0.16 um above the diffusion, 0.23 um high
proc gate {device name ytop index} {
    lassign $device cx nf w
    set y1 [expr {$w / 2.0 + 0.16}]
    set span [expr {($nf - 1) / 2.0 * $::pitch + 0.23}]
    rect metal1 [expr {$cx - $span}] $y1 [expr {$cx + $span}] [expr {$y1 + 0.23}]
    rect metal1 [expr {$cx - 0.25}] $y1 [expr {$cx + 0.25}] $ytop
    pin $name metal1 [expr {$cx - 0.25}] [expr {$ytop - 0.5}] [expr {$cx + 0.25}] $ytop $index
}

# tie the bottom guard ring, metal1 from the generator, to the vss bar
proc ground {device ybar} {
    lassign $device cx nf w x2 ring
    rect metal1 [expr {2 * $cx - $x2}] $ybar $x2 [expr {-$ring + 0.115}]
}

# placement: series switch, shunt, series switch
set s1 [device s1 6 11 0]
set sh [device sh 2 12 [expr {[lindex $s1 3] + 1.0}]]
set s2 [device s2 6 11 [expr {[lindex $sh 3] + 1.0}]]

# even strips rise to the upper bars (xdcr, vpre, tia_in), odd strips to the mid bar
foreach device [list $s1 $sh $s2] {
    strip_vias $device 0 0.4 5.3
    strip_vias $device 1 -5.3 -0.4
}

set left [expr {[strip_x $s1 0] - 0.13}]
set right [expr {[strip_x $s2 6] + 0.13}]
rect metal2 $left -5.5 $right -0.2

pin xdcr metal2 [expr {$left - 2.0}] 0.2 [expr {[strip_x $s1 6] + 0.13}] 5.5 1
pin tia_in metal2 [expr {[strip_x $s2 0] - 0.13}] 0.2 [expr {$right + 2.0}] 5.5 2

set x1 [expr {[strip_x $sh 0] - 0.13}]
set x2 [expr {[strip_x $sh 2] + 0.13}]
rect metal2 $x1 0.2 $x2 5.9
pin vpre metal2 $x1 5.9 $x2 10.5 3

# gates and the substrate
gate $s1 g_s1 9.0 4
gate $s2 g_s2 9.0 5
gate $sh g_sh 9.0 6

foreach device [list $s1 $sh $s2] {
    ground $device -7.2
}
pin vss metal1 [expr {$left - 2.0}] -8.2 [expr {$right + 2.0}] -7.2 7

select top cell
gds write trsw.gds
quit -noprompt
