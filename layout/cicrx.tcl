units microns
drc off
source [file join [file dirname [info script]] common.tcl]

# the leaves' generator cells share some names with different contents
gds unique yes
foreach leaf {trsw lsdyn tia idac comp bias} {
    gds read [file join [pwd] $leaf.gds]
}

set width 316.5
set height 319.0

# place a leaf with the lower left of its box at x y
proc place {leaf name x y {flip ""}} {
    box values 0 0 0 0
    set instance [getcell $leaf]
    select cell $instance
    switch -- $flip {
        x {sideways}
        y {upsidedown}
    }
    identify $name
    lassign [select bbox] x1 y1
    move e [expr {$x - $x1 / 200.0}]
    move n [expr {$y - $y1 / 200.0}]
    select clear
}

proc hbar {layer x1 x2 y w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vbar {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# metal4 to metal5, at the smallest cut the rules allow
proc via4 {x y} {
    rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect metal4 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

proc up {lo hi x y} {
    if {$lo < 4} {stack $lo [expr {min($hi, 4)}] $x $y}
    if {$hi == 5} {via4 $x $y}
}

# a metal1 pin stub reached from above by a small via
proc stub {x y} {
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# a label on the metal at x y, as a port of the cell
proc tag {name layer x y index} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $index
}

proc channel {name open} {
    global width height
    load $name

    # leaves: 5 V switch and shifter in the north-east corner under xdcr, the amplifier west of
    # the switch with its input beside tia_in, the comparator at the amplifier's output, bias
    # and the trim DAC below the rails with the DAC's output under the switch
    place bias xbias 4 4 y
    place idac xdac 183 8
    place comp xcmp 2 222
    place tia xtia 66 222 x
    place trsw xsw 186 237.6 x
    place lsdyn xls 208 222

    # rails across the macro, sized for a row of seven fed at both ends
    rect metal5 0 168 $width 192
    rect metal5 0 194 $width 218
    rect metal5 0 311.5 $width 317.5

    # buses under the rails
    hbar metal3 19.75 181.16 170 0.5
    hbar metal3 79.75 311.75 172 0.5
    hbar metal3 6.51 306.65 174 0.5
    hbar metal3 149.75 196.25 176 0.5

    # tia_in: switch to amplifier on metal2, the trim DAC's output up the channel on metal4
    hbar metal2 174.5 186.5 248.65 0.52
    up 2 4 182 248.65
    vbar metal4 182 72.8 248.65 0.5
    hbar metal4 181.75 183.56 73.0 0.52
    stack 3 4 183.3 73.0

    # xdcr straight up to the north edge
    up 2 4 204.5 248.65
    vbar metal4 204.5 248.39 $height 2.0

    # gate straps into the top of the switch, over the shifter on metal3 and down on metal4
    up 1 3 201.5 254.55
    vbar metal3 201.5 254.55 309.75 0.5
    hbar metal3 201.25 225.02 309.5 0.5
    stack 3 4 224.76 309.5
    vbar metal4 224.76 292.2 309.5 0.52
    stack 3 4 224.76 292.2

    # g_sh leaves the switch beside vpre on metal1, because vpre's metal2 covers its pin
    rect metal1 195.75 254.5 196.25 257.3
    up 1 3 196 257
    vbar metal3 196 257 311.25 0.5
    hbar metal3 195.75 276.82 311 0.5
    stack 3 4 276.56 311
    vbar metal4 276.56 294.6 311 0.52
    stack 3 4 276.56 294.6

    up 1 3 190.5 254.55
    vbar metal3 190.5 254.55 312.75 0.5
    hbar metal3 190.25 264.52 312.5 0.5
    stack 3 4 264.26 312.5
    vbar metal4 264.26 291.6 312.5 0.52
    stack 3 4 264.26 291.6

    # vpre from the bias block to the switch
    up 3 5 150 132.7
    vbar metal5 150 132.7 165.5 1.6
    via4 150 165.5
    vbar metal4 150 165.5 176.26 0.5
    stack 3 4 150 176
    stack 3 4 196 176
    vbar metal4 196 176 247 0.5
    up 2 4 196 247

    # nbias to the amplifier and the trim DAC
    up 3 5 80 137
    vbar metal5 80 137 165.5 1.6
    via4 80 165.5
    vbar metal4 80 165.5 172.26 0.5
    stack 3 4 80 172
    stack 3 4 179.95 172
    vbar metal4 179.95 172 235.5 0.5
    hbar metal2 178.0 180.2 235.5 0.6
    up 2 4 179.95 235.5
    stack 3 4 311.5 172
    vbar metal4 311.5 165.5 172.26 0.5
    via4 311.5 165.5
    vbar metal5 311.5 66.5 165.5 1.6
    hbar metal5 307.2 312.3 67.3 1.6
    up 2 5 307.2 67.3

    # pbias to the amplifier and the trim DAC
    up 3 5 6.76 137.9
    vbar metal5 6.76 137.9 165.5 1.6
    via4 6.76 165.5
    vbar metal4 6.76 165.5 174.26 0.5
    stack 3 4 6.76 174
    stack 3 4 184.5 174
    vbar metal4 184.5 174 278.45 0.5
    hbar metal4 176.98 184.75 278.2 0.5
    up 1 4 176.98 278.2
    stack 3 4 306.4 174
    vbar metal4 306.4 165.5 174.26 0.5
    via4 306.4 165.5
    vbar metal5 306.4 77.8 165.5 1.6
    up 2 5 306.4 77.8

    # vcm: port, bus, amplifier, trim DAC and comparator
    up 3 5 40.02 139.9
    vbar metal5 40.02 0 165.5 1.6
    via4 40.02 165.5
    vbar metal4 40.02 165.5 170.26 0.5
    stack 3 4 40.02 170
    stack 3 4 180.9 170
    vbar metal4 180.9 170 237.75 0.5
    hbar metal2 178.0 181.16 237.75 0.52
    up 2 4 180.9 237.75
    stack 3 4 177 170
    vbar metal4 177 102.1 170 0.5
    stack 3 4 177 102.1
    hbar metal3 176.74 183.86 102.1 0.52
    up 2 3 183.6 102.1
    stack 3 4 20 170
    vbar metal4 20 170 220.5 0.5
    via4 20 220.5
    vbar metal5 20 220.5 280.3 1.6
    hbar metal5 19.2 26.5 279.5 1.6
    up 2 5 26.5 279.5
    vbar metal2 26.5 275.1 279.5 0.3
    hbar metal2 26.35 29.3 275.1 0.3
    stub 29.14 275.1

    # vout: port, comparator and the feedback network
    up 3 5 109.98 229.5
    vbar metal5 109.98 220.5 229.5 1.6
    via4 109.98 220.5
    vbar metal4 109.98 174.75 220.5 0.5
    hbar metal4 109.73 117.06 175 0.5
    vbar metal4 116.81 165.5 175.25 0.5
    via4 116.81 165.5
    vbar metal5 116.81 0 165.5 1.6
    up 3 5 125.4 248.1
    vbar metal5 125.4 248.1 282.8 1.6
    hbar metal5 32.7 126.2 282 1.6
    vbar metal5 33.5 279.5 282.8 1.6
    up 2 5 33.5 279.5
    vbar metal2 33.5 275.1 279.5 0.3
    hbar metal2 30.19 33.65 275.1 0.3
    stub 30.32 275.1
    up 3 4 129.88 253
    if {!$open} {
        hbar metal4 125.4 130.14 248.1 0.52
        vbar metal4 129.88 247.84 253.26 0.52
    }

    # comparator strobe and decision kept off the vcm filter, whose top plates took 36 fF from
    # a strobe above them: cmp down the west margin, strobe over the vpre reservoir, both
    # along the strip on metal3
    up 2 4 44.95 225.7
    vbar metal4 44.95 178 225.7 0.5
    stack 3 4 44.95 178
    hbar metal3 44.69 160.26 178 0.52
    stack 3 4 160 178
    vbar metal4 160 165.5 178 0.5
    via4 160 165.5
    vbar metal5 160 0 165.5 1.6
    up 2 4 59.93 224.9
    vbar metal4 59.93 179.5 224.9 0.5
    stack 3 4 59.93 179.5
    hbar metal3 2.34 60.19 179.5 0.52
    stack 3 4 2.6 179.5
    vbar metal4 2.6 165.5 179.5 0.5
    via4 2.6 165.5
    vbar metal5 2.6 0 165.5 1.6

    # shifter inputs, down over the trim DAC
    up 2 4 214.31 234.76
    vbar metal4 214.31 165.2 234.76 0.5
    hbar metal4 211.0 214.56 165.2 0.5
    via4 211.0 165.5
    vbar metal5 211.0 0 165.5 1.6
    up 2 4 216.01 236.56
    vbar metal4 216.01 165.5 236.56 0.5
    via4 216.01 165.5
    vbar metal5 216.01 0 165.5 1.6

    # iref and pd straight down to the south edge
    up 1 5 12.02 141.13
    vbar metal5 12.02 0 141.13 1.6
    via4 65.24 135.86
    vbar metal5 65.24 0 135.86 1.6

    # trim lines down the channel between the bias block and the trim DAC
    foreach bit {5 4 3 2 1 0} y {70.2 69.5 68.8 68.1 67.4 66.7} x {172.5 173.5 174.5 175.5 176.5 177.5} {
        hbar metal3 [expr {$x - 0.2}] 183.4 $y 0.4
        vbar metal3 $x 0 [expr {$y + 0.2}] 0.4
    }

    # bias loops: joined here, or each end a port of the open channel
    up 3 5 50 134
    up 1 5 50 160.71
    stack 3 4 115 131.5
    up 1 4 28 128.4
    stack 3 4 100 130.5
    up 1 4 36 128.5
    if {$open} {
        # lone pads, grown to metal5's smallest area
        rect metal5 48.95 132.95 51.05 135.05
        rect metal5 48.95 159.66 51.05 161.76
    } else {
        vbar metal5 50 134 160.71 1.6
        vbar metal4 115 131.5 150.25 0.5
        hbar metal4 27.75 115.25 150 0.5
        vbar metal4 28 128.4 150.25 0.5
        vbar metal4 100 130.5 145.25 0.5
        hbar metal4 35.75 100.25 145 0.5
        vbar metal4 36 128.5 145.25 0.5
    }

    # vdd: amplifier, comparator and shifter down to the rail, the bias block and the DAC up
    # under the vss rail on metal4
    up 1 5 97.11 249.35
    vbar metal5 97.11 212 249.35 1.6
    up 1 5 47.44 239.1
    vbar metal5 47.44 212 239.1 1.6
    up 3 5 239.66 251
    vbar metal5 239.66 212 251 1.6
    up 1 5 30 122
    vbar metal5 30 122 165.5 1.6
    via4 30 165.5
    vbar metal4 30 165.5 200 0.8
    via4 30 200
    up 2 4 294.4 160.75
    vbar metal4 294.4 160.75 200 0.8
    via4 294.4 200

    # vss: the top row down under the vdd rail on metal4, the bottom row straight up
    foreach {lo x y} {1 35.29 223.0 1 139.99 222.5 1 200 238.5 3 208.25 224.5} {
        up $lo 4 $x $y
        vbar metal4 $x 180 $y 0.8
        via4 $x 180
    }
    foreach {x y} {20 161.9 95 163.5 100 162.5} {
        up 1 5 $x $y
        vbar metal5 $x $y 168.5 2.0
    }
    up 2 5 305.6 71.5
    hbar metal5 299.5 305.6 71.5 1.6
    vbar metal5 300.5 70.7 168.5 2.0

    # vdd5 up into its rail
    up 3 5 247.25 306.6
    vbar metal5 247.25 306.6 311.5 1.6

    # ports: rails at both ends, xdcr on the north edge, the rest on the south edge
    set index 1
    foreach {pin layer x1 y1 x2 y2} [list \
        xdcr metal4 203.5 [expr {$height - 1.5}] 205.5 $height \
        vout metal5 116.01 0 117.61 1.5] {
        pin $pin $layer $x1 $y1 $x2 $y2 $index
        incr index
    }
    if {$open} {
        tag fb metal4 129.88 253.0 $index
        incr index
    }
    foreach {pin layer x1 y1 x2 y2} [list \
        vcm metal5 39.22 0 40.82 1.5 \
        iref metal5 11.22 0 12.82 1.5 \
        rx_gate metal5 210.2 0 211.8 1.5 \
        hold metal5 215.21 0 216.81 1.5 \
        pd metal5 64.44 0 66.04 1.5 \
        trim5 metal3 172.3 0 172.7 1.5 \
        trim4 metal3 173.3 0 173.7 1.5 \
        trim3 metal3 174.3 0 174.7 1.5 \
        trim2 metal3 175.3 0 175.7 1.5 \
        trim1 metal3 176.3 0 176.7 1.5 \
        trim0 metal3 177.3 0 177.7 1.5 \
        strobe metal5 159.2 0 160.8 1.5 \
        cmp metal5 1.8 0 3.4 1.5] {
        pin $pin $layer $x1 $y1 $x2 $y2 $index
        incr index
    }
    if {$open} {
        foreach {pin layer x y} {vr metal5 50 134 vr_fb metal5 50 160.71 dr metal4 115 131.5 \
                dr_fb metal4 28 128.4 dm metal4 100 130.5 dm_fb metal4 36 128.5} {
            tag $pin $layer $x $y $index
            incr index
        }
    }
    foreach {pin y1 y2} {vdd 194 218 vdd5 311.5 317.5 vss 168 192} {
        pin $pin metal5 0 $y1 1.6 $y2 $index
        box values [expr {$width - 1.6}] $y1 $width $y2
        label $pin c metal5
        port make $index
        incr index
    }

    select top cell
    gds write $name.gds
    if {!$open} {lef write $name -hide}
}

# one macro a run, named by MACRO, because a second gds write in the same session draws the
# high-resistance poly without its marker
set name [expr {[info exists ::env(MACRO)] ? $::env(MACRO) : "cicrx"}]
channel $name [expr {$name eq "cicrx_open"}]
quit -noprompt
