load lsdyn
units microns
drc off

source [file join [file dirname [info script]] common.tcl]

# every net runs on a metal2 track of a channel: gate tracks on the side of a row where the
# gate contacts are, strip tracks on the other. metal1 stubs join the strips and gate pads to
# their tracks, and metal3 spines join the tracks of one net across channels.
set pitch 0.6

proc tracks {channel y0 step list} {
    set y $y0
    foreach track $list {
        foreach net $track {set ::track($channel,$net) $y}
        set y [expr {$y + $step}]
    }
    return [expr {$y - $step}]
}

# a row of devices centred on y with its gate and strip channels; a flipped row has its gate
# contacts and gate channel above it
proc row {name y flip gates strips} {
    set ::rows($name) [list $y $flip $gates $strips]
}

proc shift {name dx dy} {
    select cell $name
    if {$dx < 0} {move w [expr {-$dx}]} else {move e $dx}
    if {$dy < 0} {move s [expr {-$dy}]} else {move n $dy}
    select clear
}

proc strip {channel y x net} {
    set yt $::track($channel,$net)
    rect metal1 [expr {$x - 0.13}] [expr {min($y, $yt - 0.18)}] [expr {$x + 0.13}] [expr {max($y, $yt + 0.18)}]
    rect via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
    lappend ::pins($channel,$net) $x
}

# one finger centred on xc with its gate contact on one side only, so the strips can leave
# on metal1 from the other; the left strip is the drain
proc device {kind name row xc w l drain gate source} {
    lassign $::rows($row) y flip gates strips
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf 1 guard 0 \
        topc $flip botc [expr {!$flip}]
    lassign [instance list abutment $name] x1 y1 x2 y2
    # the diffusion ends this far inside the abutment box on the side without contacts
    set margin [expr {[string match p* $kind] ? 0.225 : 0.13}]
    if {$flip} {
        set dy [expr {$y - $w / 2.0 - $margin - $y1}]
        set pad [expr {$y + $w / 2.0 + 0.25}]
    } else {
        set dy [expr {$y + $w / 2.0 + $margin - $y2}]
        set pad [expr {$y - $w / 2.0 - 0.25}]
    }
    shift $name [expr {$xc - ($x1 + $x2) / 2.0}] $dy
    set offset [expr {$l / 2.0 + 0.145}]
    strip $strips $y [expr {$xc - $offset}] $drain
    strip $strips $y [expr {$xc + $offset}] $source
    strip $gates $pad $xc $gate
}

# devices left to right from x, gap apart; each is kind name w l drain gate source
proc place {row x gap devices} {
    foreach item $devices {
        lassign $item kind name w l drain gate source
        set width [expr {$l + ([string match p* $kind] ? 0.94 : 0.58)}]
        device $kind $name $row [expr {$x + $width / 2.0}] $w $l $drain $gate $source
        set x [expr {$x + $width + $gap}]
    }
    return $x
}

# the kit's rings with their li only, so that metal1 stubs may cross them
proc guard {kind x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    # the kit's procedures read the box in internal units
    units internal
    sky130::$kind
    units microns
}

# contact from a ring's li at x yring down or up to the net's track
proc tie {channel net x yring} {
    set yt $::track($channel,$net)
    via viali [expr {$x - 0.085}] [expr {$yring - 0.085}] [expr {$x + 0.085}] [expr {$yring + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {min($yt, $yring) - 0.18}] [expr {$x + 0.13}] [expr {max($yt, $yring) + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
    lappend ::pins($channel,$net) $x
}

# metal3 spine at x through every track of the net, and through any further heights given
proc spine {net x args} {
    set ys $args
    foreach key [array names ::pins "*,$net"] {
        set y $::track($key)
        stack 2 3 $x $y
        lappend ::pins($key) $x
        lappend ys $y
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.26}] \
        [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.26}]
}

# one bus a net and channel; nets that share a track must not overlap
proc buses {} {
    foreach key [array names ::pins] {
        set y $::track($key)
        set xs [lsort -real $::pins($key)]
        set x1 [expr {[lindex $xs 0] - 0.2}]
        set x2 [expr {[lindex $xs end] + 0.2}]
        set channel [lindex [split $key ,] 0]
        foreach span [array names ::spans "$channel,$y,*"] {
            lassign $::spans($span) a b
            if {$x1 < $b + 0.3 && $a < $x2 + 0.3} {error "$key overlaps $span"}
        }
        set ::spans($channel,$y,$key) [list $x1 $x2]
        rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}

# a row with its gate tracks below and strip tracks above, from the lowest gate track at
# bottom; returns the highest strip track
proc stacked {name bottom w gates strips} {
    set y0 [expr {$bottom + ([llength $gates] - 1) * $::pitch}]
    set y [expr {$y0 + 0.9 + $w / 2.0}]
    tracks $name.g $y0 -$::pitch $gates
    row $name $y 0 $name.g $name.s
    return [tracks $name.s [expr {$y + $w / 2.0 + 0.6}] $::pitch $strips]
}

# 1.8 V: nmos with their strips below, gates of both rows in one channel, pmos above
set y_n18 10.0
set g18_bottom [expr {$y_n18 + 3.4}]
set g18_top [tracks g18 $g18_bottom $pitch {rx_gate rx_n rx hold hold_n d1 d3 d4 rxd}]
set y_p18 [expr {$g18_top + 1.9}]
# no inverter's output runs beside its input, whose edge would kick it past the rail
tracks n18.s [expr {$y_n18 - 3.1}] -$pitch {rx_n rx_b hold_n d2 rxd rx hold_t d4 rxd_b vss}
set p18_top [tracks p18.s [expr {$y_p18 + 1.6}] $pitch {rx_n rx_b hold_n d2 rxd rx hold_t d4 rxd_b vdd}]
row n18 $y_n18 1 g18 n18.s
row p18 $y_p18 0 g18 p18.s

# delay capacitors beside the resistor ends, then one column an inverter, the chain first
set x [place n18 7.5 0.6 {
    {nfet_01v8 d1c 5 2.5 vss d1 vss}
    {nfet_01v8 d3c 5 2.5 vss d3 vss}
}]
set column [expr {$x + 0.85}]
foreach {n wn p wp out in} {
    d2n 0.5 d2p 2 d2 d1
    d4n 1 d4p 1 d4 d3
    d5n 0.5 d5p 1 rxd d4
    d6n 1 d6p 2 rxd_b rxd
    rx_inn 0.5 rx_inp 1 rx_n rx_gate
    rx_n 1 rx_p 2 rx rx_n
    rx_bn 1 rx_bp 2 rx_b rx
    hold_inn 0.5 hold_inp 1 hold_n hold
    hold_n 0.5 hold_p 1 hold_t hold_n
} {
    device nfet_01v8 $n n18 $column $wn 0.15 $out $in vss
    device pfet_01v8 $p p18 $column $wp 0.15 $out $in vdd
    lappend columns $column
    set column [expr {$column + 1.5}]
}
set lv_right [expr {$column - 0.8}]

# delay resistors, two segments a stage joined at the top, their lower ends two tracks below d1
# so that d1 and d3 stay short and their vias keep apart
set xr 1.8
set segment 30.0
set foot [expr {$track(g18,d1) - 2 * $pitch}]
set yr [expr {$foot + $segment / 2.0 + 0.9975}]
res res_high_po_0p35 rd $xr $yr $segment 4
proc bar {k} {expr {$::xr + ($k - 1.5) * 0.83}}
foreach k {0 2} {
    rect metal1 [expr {[bar $k] - 0.125}] [expr {$yr + $segment / 2.0 + 0.75}] \
        [expr {[bar [expr {$k + 1}]] + 0.125}] [expr {$yr + $segment / 2.0 + 1.25}]
}
foreach k {0 1 2 3} {
    stack 1 3 [bar $k] $foot
}

# 5 V: one nmos row and one pmos row hold the s1 buffer, cells A and B, the hold and vdd loss
# devices and the s2 and sh buffers, so that the cell nodes span only these rows and the keepers
set xa 17.5
set xb [expr {$xa + 21.5}]
set xs 54.0
set hv_bottom [expr {$p18_top + 4.5}]
# hold_n and hold_t, rxd and rxd_b, and b_rx and b_tx run on tracks apart, and in the pmos
# gate channel the hold nets lie between the nets of cells A and B. a node released by one
# edge was kicked past its rail by a neighbour switching on the same edge.
set nc_top [stacked nc $hv_bottom 4 \
    {{sh_low rx s1_n hv_hold b_rx} {s2_low rx_b} a_rx hv_hold_n {b_tx a_tx} {s2_n rxd} \
        {g_sh hold_t} {sh_n rxd_b} vdd {g_s2 hold_n} vdd_lost} \
    {{s1_n g_s2} {g_s1 s2_n} {a_tx b_tx} {a_rx b_rx} hv_hold_n {hv_hold sh_low} \
        {vdd_lost s2_low} sh_s sh_n {g_sh s2_s} vss}]

place nc 7.6 1.2 {
    {nfet_g5v0d10v5 l_n 0.42 2 vdd_lost vdd vss}
    {nfet_g5v0d10v5 s1_n1 2 0.5 s1_n a_rx vss}
    {nfet_g5v0d10v5 s1_n2 4 0.5 g_s1 s1_n vss}
}
place nc $xa 1.2 {
    {nfet_g5v0d10v5 a_ntx 2 0.5 a_tx rx vss}
    {nfet_g5v0d10v5 a_nrx 2 0.5 a_rx rx_b vss}
    {nfet_g5v0d10v5 l_arx 1 0.5 a_rx vdd_lost vss}
}
# low keepers of cells A and hold, and of the buffers' stack nodes, in the free space of cell A
place nc [expr {$xa + 6.84}] 1.2 {
    {nfet_g5v0d10v5 a_nktx 1 0.5 a_tx a_rx vss}
    {nfet_g5v0d10v5 a_nkrx 1 0.5 a_rx a_tx vss}
    {nfet_g5v0d10v5 h_kh 1 0.5 hv_hold_n hv_hold vss}
    {nfet_g5v0d10v5 h_kl 1 0.5 hv_hold hv_hold_n vss}
    {nfet_g5v0d10v5 s2_ks 1 0.5 s2_s b_tx vss}
    {nfet_g5v0d10v5 sh_ks 1 0.5 sh_s b_rx vss}
}
place nc $xb 1.2 {
    {nfet_g5v0d10v5 b_ntx 2 0.5 b_tx rxd vss}
    {nfet_g5v0d10v5 b_nrx 2 0.5 b_rx rxd_b vss}
    {nfet_g5v0d10v5 l_brx 1 0.5 b_rx vdd_lost vss}
    {nfet_g5v0d10v5 h_nh 1 0.5 hv_hold_n hold_t vss}
    {nfet_g5v0d10v5 h_nl 1 0.5 hv_hold hold_n vss}
    {nfet_g5v0d10v5 l_hold 1 0.5 hv_hold_n vdd_lost vss}
}
# the senses sit beside the first stage that they gate
set x [place nc $xs 1.2 {
    {nfet_g5v0d10v5 s2_n2 4 0.5 g_s2 s2_n vss}
    {nfet_g5v0d10v5 s2_n1 2 0.5 s2_n b_rx s2_s}
    {nfet_g5v0d10v5 s2_n1b 2 0.5 s2_s sh_low vss}
    {nfet_g5v0d10v5 sl_n 4 0.5 sh_low g_sh vss}
    {nfet_g5v0d10v5 s2l_n 4 0.5 s2_low g_s2 vss}
    {nfet_g5v0d10v5 sh_n1b 2 0.5 sh_s s2_low vss}
    {nfet_g5v0d10v5 sh_n1 2 0.5 sh_n b_tx sh_s}
    {nfet_g5v0d10v5 sh_n2 2 0.5 g_sh sh_n vss}
}]
set nmos_right [expr {$x - 1.2}]

set pmos_bottom [expr {$nc_top + 4.5}]
set pc_top [stacked pc $pmos_bottom 8 \
    {{s1_n sh_low} s2_low s2_n sh_n g_sh g_s2 a_tx a_rx hv_hold b_rx hv_hold_n b_tx vdd5} \
    {{s1_n a_tx_p b_tx_p g_s2} {g_s1 a_tx_e b_tx_e s2_n} {a_tx b_tx g_sh} \
        {a_rx_p b_rx_p s2_low} {a_rx_e b_rx_e sh_n} {a_rx b_rx sh_low} hv_hold_n hv_hold \
        vdd_lost vdd5}]
set k1_top [stacked k1 [expr {$pc_top + 1.8}] 0.42 {{a_rx s2_low} vdd5} {{a_tx sh_low} vdd5}]
set k2_top [stacked k2 [expr {$k1_top + 1.8}] 0.42 {{a_tx sh_low} vdd5} {{a_rx s2_low} vdd5}]

place pc 7.6 0.3 {
    {pfet_g5v0d10v5 h_ph 0.42 1 hv_hold_n hv_hold vdd5}
    {pfet_g5v0d10v5 h_pl 0.42 1 hv_hold hv_hold_n vdd5}
    {pfet_g5v0d10v5 l_p 4 0.5 vdd_lost vdd5 vdd5}
    {pfet_g5v0d10v5 s1_p1 2 0.5 s1_n a_rx vdd5}
    {pfet_g5v0d10v5 s1_p2 8 0.5 g_s1 s1_n vdd5}
}
foreach {cell x stx srx} [list a $xa b_tx b_rx b $xb a_rx a_tx] {
    place pc $x 0.3 [list \
        [list pfet_g5v0d10v5 ${cell}_ptx 2 0.5 ${cell}_tx_p ${cell}_rx vdd5] \
        [list pfet_g5v0d10v5 ${cell}_etx 4 0.5 ${cell}_tx_e hv_hold ${cell}_tx_p] \
        [list pfet_g5v0d10v5 ${cell}_stx 2 0.5 ${cell}_tx $stx ${cell}_tx_e] \
        [list pfet_g5v0d10v5 ${cell}_btx 0.84 1 ${cell}_tx hv_hold_n ${cell}_tx_p] \
        [list pfet_g5v0d10v5 ${cell}_prx 2 0.5 ${cell}_rx_p ${cell}_tx vdd5] \
        [list pfet_g5v0d10v5 ${cell}_erx 4 0.5 ${cell}_rx_e hv_hold ${cell}_rx_p] \
        [list pfet_g5v0d10v5 ${cell}_srx 2 0.5 ${cell}_rx $srx ${cell}_rx_e] \
        [list pfet_g5v0d10v5 ${cell}_brx 0.84 1 ${cell}_rx hv_hold_n ${cell}_rx_p]]
}
set x [place pc $xs 0.3 {
    {pfet_g5v0d10v5 s2_p2 8 0.5 g_s2 s2_n vdd5}
    {pfet_g5v0d10v5 s2_p1 2 0.5 s2_n b_rx vdd5}
    {pfet_g5v0d10v5 s2_p1b 1 0.5 s2_n sh_low vdd5}
    {pfet_g5v0d10v5 sl_p 0.42 4 sh_low g_sh vdd5}
    {pfet_g5v0d10v5 s2l_p 0.42 4 s2_low g_s2 vdd5}
    {pfet_g5v0d10v5 sh_p1b 1 0.5 sh_n s2_low vdd5}
    {pfet_g5v0d10v5 sh_p1 2 0.5 sh_n b_tx vdd5}
    {pfet_g5v0d10v5 sh_p2 4 0.5 g_sh sh_n vdd5}
}]
set pmos_right [expr {$x - 0.3}]

# keepers of cell A, with shorted copies in cell B
place k1 $xa 0 {{pfet_g5v0d10v5 a_ktx 0.42 4 a_tx a_rx vdd5}}
place k1 $xb 0 {{pfet_g5v0d10v5 b_ktx 0.42 4 vdd5 vdd5 vdd5}}
place k2 $xa 0 {{pfet_g5v0d10v5 a_krx 0.42 4 a_rx a_tx vdd5}}
place k2 $xb 0 {{pfet_g5v0d10v5 b_krx 0.42 4 vdd5 vdd5 vdd5}}
# sense keepers above the senses
place k1 60.0 0 {{pfet_g5v0d10v5 sl_k 0.42 0.5 sh_low s2_low vdd5}}
place k2 60.0 0 {{pfet_g5v0d10v5 s2l_k 0.42 0.5 s2_low sh_low vdd5}}

# rings, each tied from one edge to its rail track
set p18_ring [expr {$p18_top + 1.0}]
set nmos_ring [expr {$nc_top + 1.0}]
set pmos_ring [expr {$k2_top + 1.0}]
set bottom [expr {$y_n18 - 3.1 - 10 * $pitch}]
guard subconn_guard_draw 6.0 $bottom [expr {$lv_right + 0.8}] $g18_bottom
guard nwell_draw 6.0 $g18_top [expr {$lv_right + 0.8}] $p18_ring
guard mvsubconn_guard_draw 6.0 [expr {$hv_bottom - 1.0}] [expr {$nmos_right + 1.5}] $nmos_ring
# the kit's 0.17 um tap leaves a band of thick-oxide marker under its 0.6 um minimum, so the
# tap of the nmos ring is widened to 0.3 um
foreach {x1 y1 x2 y2} [list 6.0 [expr {$hv_bottom - 1.0}] [expr {$nmos_right + 1.5}] $nmos_ring] {
    rect mvpsd [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y1 + 0.15}]
    rect mvpsd [expr {$x1 - 0.15}] [expr {$y2 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect mvpsd [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x1 + 0.15}] [expr {$y2 + 0.15}]
    rect mvpsd [expr {$x2 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}
# the pmos well is split by a shared tap row, since every p diffusion must lie within 15 um
# of an n tap
set pmos_split [expr {$pc_top + 0.9}]
guard mvnwell_draw 6.0 [expr {$pmos_bottom - 1.0}] [expr {$pmos_right + 1.5}] $pmos_split
guard mvnwell_draw 6.0 $pmos_split [expr {$pmos_right + 1.5}] $pmos_ring
tie n18.s vss 6.8 $bottom
tie p18.s vdd [expr {$lv_right + 0.1}] $p18_ring
tie nc.s vss 6.9 $nmos_ring
tie k2.s vdd5 6.8 $pmos_ring

# the resistor ring to the vss spine
via viali [expr {$xr - 2.07}] [expr {$yr - 0.085}] [expr {$xr - 1.9}] [expr {$yr + 0.085}]
rect metal1 -1.5 [expr {$yr - 0.15}] [expr {$xr - 1.9}] [expr {$yr + 0.15}]
stack 1 3 -1.5 $yr

# vdd loss capacitor below the nmos ring: bottom plate on the vdd_lost spine, top plate up to
# the vdd5 spine on metal4
set y_lost [expr {$hv_bottom - 7.7}]
cap lc 39.28 $y_lost 10 0
rect metal4 37.2 [expr {$y_lost - 0.5}] 37.8 $track(pc.g,vdd5)
stack 3 4 37.5 $track(pc.g,vdd5)

# spines: the resistor ends, the 1.8 V nets, then the 5 V nets
proc between {a b} {expr {([lindex $::columns $a] + [lindex $::columns $b]) / 2.0}}
spine vss -1.5 $bottom $yr
spine rx_b [bar 0] $foot
spine d1 [bar 1] $foot
spine d2 [bar 2] $foot
spine d3 [bar 3] $foot
spine d4 [between 1 2]
spine rxd [between 2 3]
spine rxd_b [expr {[lindex $columns 3] + 0.75}]
spine rx_n [between 4 5]
spine rx [between 5 6]
spine hold_n [between 7 8]
spine hold_t [expr {[lindex $columns 8] + 0.75}]
spine vdd [expr {$lv_right + 1.5}]
spine vdd_lost 33.5 $y_lost
spine hv_hold 35.0
spine hv_hold_n 36.2
spine vdd5 37.5
spine s1_n 13.0
spine g_s1 15.0
spine a_tx 22.6
spine a_rx 25.3
spine b_tx [expr {22.6 + 21.5}]
spine b_rx [expr {25.3 + 21.5}]
spine g_s2 54.5
spine s2_n 55.6
spine sh_low 59.8
spine s2_low 64.5
# the macro's g_sh strap lands on this spine at 73.3, above its highest track
spine g_sh 66.8 73.3
spine sh_n 69.5

# ports
set y_out [expr {$nc_top + 2.0}]
set x_in [expr {$xr + 2.7}]
lappend pins(g18,rx_gate) $x_in
lappend pins(g18,hold) $x_in
buses
pin rx_gate metal2 [expr {$x_in - 0.2}] [expr {$track(g18,rx_gate) - 0.15}] \
    [expr {$x_in + 0.4}] [expr {$track(g18,rx_gate) + 0.15}] 1
pin hold metal2 [expr {$x_in - 0.2}] [expr {$track(g18,hold) - 0.15}] \
    [expr {$x_in + 0.4}] [expr {$track(g18,hold) + 0.15}] 2
pin g_s1 metal3 14.85 $y_out 15.15 [expr {$y_out + 1.0}] 3
pin g_s2 metal3 54.35 $y_out 54.65 [expr {$y_out + 1.0}] 4
pin g_sh metal3 66.65 $y_out 66.95 [expr {$y_out + 1.0}] 5
set x [expr {$lv_right + 1.5}]
pin vdd metal3 [expr {$x - 0.15}] $p18_ring [expr {$x + 0.15}] [expr {$p18_ring + 1.0}] 6
pin vdd5 metal3 37.35 [expr {$k2_top - 0.5}] 37.65 [expr {$k2_top + 0.26}] 7
pin vss metal3 -1.65 $bottom -1.35 [expr {$bottom + 1.0}] 8

select top cell
gds write lsdyn.gds
quit -noprompt
