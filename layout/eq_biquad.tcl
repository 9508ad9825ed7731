# ---------------------------------------------------------------------------
# eq_biquad.tcl   Biquad core: leaf placement, signal and supply wiring
# ---------------------------------------------------------------------------

# A copy left by an earlier run would be loaded and drawn over
file delete -force eq_biquad.mag

drc off
snap internal
gds noduplicates true
set leaves {eq_gmt eq_gm eq_gms eq_gmb eq_caps eq_cmfb}
foreach leaf $leaves {
    gds read $leaf.gds
}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format "%.3fum" [grid $value]]
}

# Every met3 and met4 rectangle is kept, so the rail vias can be placed clear of them
set drawn {}

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box [um $xa] [um $ya] [um $xb] [um $yb]
    paint $layer
    if {$layer in {metal3 metal4 via3}} {
        lappend ::drawn [list $xa $ya $xb $yb]
    }
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via3 with its met3 and met4 landings
proc v3 {x y} {
    square metal3 $x $y 0.3
    square metal4 $x $y 0.3
    square via3 $x $y 0.2
}

# Via4 with its landings, the met5 one 2 um square for the 4 um2 area rule
proc v4 {x y} {
    square metal4 $x $y 0.6
    square via4 $x $y 0.6
    square metal5 $x $y 1.0
}

# Met3 track at height y between two points, with room for the end vias
proc track {y xa xb} {
    rect metal3 [expr {min($xa, $xb) - 0.4}] [expr {$y - 0.4}] [expr {max($xa, $xb) + 0.4}] [expr {$y + 0.4}]
}

proc vline {layer x ya yb width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($ya, $yb) - 0.4}] [expr {$x + $h}] [expr {max($ya, $yb) + 0.4}]
}

proc hline {layer y xa xb width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($xa, $xb) - 0.4}] [expr {$y - $h}] [expr {max($xa, $xb) + 0.4}] [expr {$y + $h}]
}

# ---------------------------------------------------------------------------
# Leaf sizes and pins, read from the loaded cells
# ---------------------------------------------------------------------------

box 0 0 1um 1um
set units [lindex [box values] 2]

proc to_um {value} {
    return [expr {double($value) / $::units}]
}

# pin(cell,name) holds the label's centre and half sizes, in the leaf's um
foreach leaf $leaves {
    load $leaf
    select top cell
    lassign [box values] x1 y1 x2 y2
    set size($leaf) [list [to_um [expr {$x2 - $x1}]] [to_um [expr {$y2 - $y1}]]]
    set names($leaf) {}
    set p [port first]
    while {$p >= 0} {
        set name [port $p name]
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        set pin($leaf,$name) [list \
            [to_um [expr {($x1 + $x2) / 2.0}]] [to_um [expr {($y1 + $y2) / 2.0}]] \
            [to_um [expr {($x2 - $x1) / 2.0}]] [to_um [expr {($y2 - $y1) / 2.0}]]]
        lappend names($leaf) $name
        set p [port $p next]
    }
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# One tower on the core's axis, bottom to top: G_1b, the MIM array, G_2a,
# G_1a, the n1 CMFB, G_2b, the n2 CMFB. Each leaf's pins face up into the
# channel above it. Edge pads take the outer 2 um, the side straps lie inside them.
set pitch      2.5
set edge_pad   2.0
set strap_w    8.0
set x_vss      4.0
set x_vdd      [expr {$x_vss + $strap_w + 2.0}]
set side       [expr {$x_vdd + $strap_w}]

lassign $size(eq_gmt) w_gmt h_gmt

# G_1b overlaps the side straps where it has no pins
set x_gmt $x_vss
foreach name $names(eq_gmt) {
    lassign $pin(eq_gmt,$name) px
    set x_gmt [expr {max($x_gmt, $side + 3.0 - $px)}]
}
set width [grid [expr {2 * $x_gmt + $w_gmt}]]
set axis  [expr {$width / 2.0}]

proc ax {offset} {
    return [expr {$::axis + $offset}]
}

# Met3 track levels of each channel, at a 2.5 um pitch from 2 um above the lower cell
set levels(0) 5
set levels(2) 3
set levels(3) 4
set levels(5) 5
set levels(6) 2
proc channel {k} {
    return [expr {2.0 + ($::levels($k) - 1) * $::pitch + 1.5}]
}

set rows {
    xgm4  eq_gmt
    xcaps eq_caps
    xg2a  eq_gm
    xg1a  eq_gms
    xcm1  eq_cmfb
    xg2b  eq_gmb
    xcm2  eq_cmfb
}
# Channel 0 gets 10 um more and the channel above the array 22.5 um for the
# met5 legs of the loops round the array. Above xcm1 only the straps need room.
set gaps [list [expr {[channel 0] + 10.0}] 22.5 [channel 2] [channel 3] 4.0 [channel 5] [channel 6]]

set y 0.0
set k 0
foreach {inst cell} $rows {
    lassign $size($cell) w h
    set cellof($inst) $cell
    set left($inst) [grid [expr {$axis - $w / 2.0}]]
    set bottom($inst) [grid $y]
    set top($inst) [grid [expr {$y + $h}]]
    set y [expr {$y + $h + [lindex $gaps $k]}]
    incr k
}
set height [grid [expr {$y - [lindex $gaps end] + [channel 6] + 3.0}]]

# Channel k lies above row k, and its levels count from 1
set k 0
foreach {inst cell} $rows {
    set below($k) $inst
    incr k
}
proc level {k n} {
    return [expr {$::top($::below($k)) + 2.0 + ($n - 1) * $::pitch}]
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

load eq_biquad
select top cell
foreach {inst cell} $rows {
    box [um $left($inst)] [um $bottom($inst)] [um $left($inst)] [um $bottom($inst)]
    getcell $cell child 0 0 parent [um $left($inst)] [um $bottom($inst)]
    identify $inst
}
select clear

# Pin centre of an instance in core coordinates
proc px {inst name} {
    return [expr {$::left($inst) + [lindex $::pin($::cellof($inst),$name) 0]}]
}
proc py {inst name} {
    return [expr {$::bottom($inst) + [lindex $::pin($::cellof($inst),$name) 1]}]
}

# A met3 stub at pad height must pass no other pad of its cell
proc stub {inst name x} {
    set cell $::cellof($inst)
    set x0 [px $inst $name]
    set y0 [py $inst $name]
    set xa [expr {min($x0, $x) - 0.4}]
    set xb [expr {max($x0, $x) + 0.4}]
    foreach other $::names($cell) {
        if {$other eq $name} continue
        lassign $::pin($cell,$other) cx cy hw hh
        set hw [expr {max($hw, 0.8)}]
        set hh [expr {max($hh, 0.8)}]
        set cx [expr {$cx + $::left($inst)}]
        set cy [expr {$cy + $::bottom($inst)}]
        if {$cx + $hw + 0.3 > $xa && $cx - $hw - 0.3 < $xb && abs($cy - $y0) < $hh + 0.7} {
            error "stub of $inst/$name to x $x would cross pad $other"
        }
    }
    track $y0 $x0 $x
    v3 $x $y0
}

# Met4 riser from a pad to a height, with via3 at both ends
proc riser {inst name y {width 1.0}} {
    set x [px $inst $name]
    set y0 [py $inst $name]
    v3 $x $y0
    vline metal4 $x $y0 $y $width
    v3 $x $y
    return $x
}

# Met3 track out to a met4 edge pad, which becomes the port
proc edge {net y x side} {
    if {$side eq "left"} {
        set xp [expr {$::edge_pad / 2.0}]
    } else {
        set xp [expr {$::width - $::edge_pad / 2.0}]
    }
    track $y $x $xp
    v3 $xp $y
    set h [expr {$::edge_pad / 2.0}]
    set ::port_rect($net) [list metal4 [expr {$xp - $h}] [expr {$y - $h}] [expr {$xp + $h}] [expr {$y + $h}]]
    rect metal4 {*}[lrange $::port_rect($net) 1 end]
}

# ---------------------------------------------------------------------------
# Trunk positions about the axis
# ---------------------------------------------------------------------------

# n1 and n2 reach the MIM pads of their own nets in columns near the axis. n2
# steps out above the array to keep about 9 um from the bias lines on met4.
set n1_offset [expr {([px xcaps n1n] - [px xcaps n1p]) / 2.0}]
set n2_offset [grid [expr {([px xcaps n2n] - [px xcaps n2p]) / 2.0 + 1.05}]]
set n2_outer  15.0
set x_col(vb1) -3.8
set x_col(vb0)  0.0
set x_col(vcp)  3.8
set x_met4(vb1) -3.8
set x_met4(vb0) -5.4
set x_met4(vcp)  3.8
set x_met4(vcm)  5.4
set trunk_w 0.6
set bias_w  0.8

set caps_lo $bottom(xcaps)
set caps_hi $top(xcaps)
set via_hi  [expr {$caps_hi + 13.0}]

# ---------------------------------------------------------------------------
# Loops around the MIM array
# ---------------------------------------------------------------------------

# Every line that passes the array leaves its column on a met5 leg below the
# array, rises on met4 beside it and returns on a met5 leg above it. Met5 over
# the array would couple to the top plates of the other nets. The loops nest,
# outer loop first on each side, and two empty slots (-) keep a signal loop
# three leg pitches from its neighbour. n2n has no loop, its pad faces up.
set loop_pitch  3.4
set loop_step   4.5
set loop_inner  4.0
set sides {
    left  {n1p - - n2p}
    right {n1n - - vcp vb1 vb0}
}
foreach net {n1p n1n} sign {-1 1} {
    set x_col($net) [ax [expr {$sign * $n1_offset}]]
}
set x_col(n2p) [ax [expr {-$n2_offset}]]
foreach name {vb1 vb0 vcp} {
    set x_col($name) [ax $x_col($name)]
}

set leg_low [expr {$top(xgm4) + 3.6}]
foreach {side nets} $sides {
    set count [llength $nets]
    set i 0
    foreach net $nets {
        set depth [expr {$count - 1 - $i}]
        set y_bot [expr {$leg_low + $i * $loop_pitch}]
        set y_top [expr {$caps_hi + 1.5 + $depth * $loop_pitch}]
        incr i
        if {$net eq "-"} continue
        set offset [expr {$loop_inner + $depth * $loop_step}]
        if {$side eq "left"} {
            set x [expr {$left(xcaps) - $offset}]
        } else {
            set x [expr {$left(xcaps) + [lindex $size(eq_caps) 0] + $offset}]
        }
        set loop_bot($net) $y_bot
        set loop_top($net) $y_top
        foreach y [list $y_bot $y_top] {
            hline metal5 $y $x $x_col($net) 1.6
            v4 $x_col($net) $y
            v4 $x $y
        }
        vline metal4 $x $y_bot $y_top $trunk_w
    }
}

# ---------------------------------------------------------------------------
# Trunks, met4 over the transistor cells
# ---------------------------------------------------------------------------

# The CMFB inputs end n1 and n2 above the array
set end(n1) [py xcm1 inp]
set end(n2) [py xcm2 inp]
foreach {net sign group} {n1p -1 n1 n1n 1 n1 n2p -1 n2 n2n 1 n2} {
    if {$group eq "n1"} {
        set array_x($net) [ax [expr {$sign * $n1_offset}]]
        set trunk($net) $array_x($net)
    } else {
        set array_x($net) [ax [expr {$sign * $n2_offset}]]
        set trunk($net) [ax [expr {$sign * $n2_outer}]]
    }
    set start $via_hi
    if {[info exists loop_top($net)]} {
        set start $loop_top($net)
        vline metal4 $array_x($net) $start $via_hi $trunk_w
    }
    hline metal4 $via_hi $array_x($net) $trunk($net) $trunk_w
    vline metal4 $trunk($net) $via_hi $end($group) $trunk_w
}

# MIM pads, p nets at the bottom edge and n nets at the top
foreach net {n1p n2p} {
    lassign $pin(eq_caps,$net) cx cy hw hh
    rect metal4 [expr {$array_x($net) - $trunk_w / 2.0}] [expr {$loop_bot($net) - 0.6}] \
        [expr {$array_x($net) + $trunk_w / 2.0}] $caps_lo
    rect metal4 [expr {$left(xcaps) + $cx - $hw}] [expr {$caps_lo - 0.3}] [expr {$left(xcaps) + $cx + $hw}] [expr {$caps_lo + 1.0}]
}
foreach net {n1n n2n} {
    lassign $pin(eq_caps,$net) cx cy hw hh
    rect metal4 [expr {$array_x($net) - $trunk_w / 2.0}] $caps_hi \
        [expr {$array_x($net) + $trunk_w / 2.0}] [expr {$via_hi + 0.6}]
    rect metal4 [expr {$left(xcaps) + $cx - $hw}] [expr {$caps_hi - 1.0}] [expr {$left(xcaps) + $cx + $hw}] [expr {$caps_hi + 0.3}]
}

# Bias lines above the array. vb0 steps aside, clear of the iz risers.
set y_step [expr {$via_hi + 1.8}]
vline metal4 [ax 0] $loop_top(vb0) $y_step $bias_w
v3 [ax 0] $y_step
track $y_step [ax 0] [ax $x_met4(vb0)]
v3 [ax $x_met4(vb0)] $y_step

set bias_top [level 6 2]
vline metal4 [ax $x_met4(vb1)] $loop_top(vb1) $bias_top $bias_w
vline metal4 [ax $x_met4(vcp)] $loop_top(vcp) $bias_top $bias_w
vline metal4 [ax $x_met4(vb0)] $y_step [level 6 1] $bias_w

# ---------------------------------------------------------------------------
# Channel above G_1b
# ---------------------------------------------------------------------------

# Crossed outputs, outp into n1n and outn into n1p
set x [riser xgm4 outp [level 0 4]]
track [level 0 4] $x $trunk(n1n)
v3 $trunk(n1n) [level 0 4]
vline metal4 $trunk(n1n) [level 0 4] $loop_bot(n1n) $trunk_w
set x [riser xgm4 outn [level 0 5]]
track [level 0 5] $x $trunk(n1p)
v3 $trunk(n1p) [level 0 5]

# Group currents to the side pads
foreach {name net lev side} {iz2 izg2 1 left iz3 izg3 2 left iz4 izg4 3 left iz1 izg1 1 right iz0 izg0 2 right} {
    set x [riser xgm4 $name [level 0 $lev]]
    edge $net [level 0 $lev] $x $side
}

# Bias, vb1 and vcp at pad height and vb0 through level 1
stub xgm4 vb1 $x_col(vb1)
vline metal4 $x_col(vb1) [py xgm4 vb1] $loop_bot(vb1) $bias_w
stub xgm4 vcp $x_col(vcp)
vline metal4 $x_col(vcp) [py xgm4 vcp] $loop_bot(vcp) $bias_w
set x [riser xgm4 vb0 [level 0 1]]
track [level 0 1] $x $x_col(vb0)
v3 $x_col(vb0) [level 0 1]
vline metal4 $x_col(vb0) [level 0 1] $loop_bot(vb0) $bias_w

# Inputs rise beside the array to its side pads, and on to the edge pads
foreach {name net caps_pin side} {inp inp vinp left inn inn vinn right} {
    set y [py xcaps $caps_pin]
    set x [riser xgm4 $name $y]
    edge $net $y [px xcaps $caps_pin] $side
}

# vss pad of the MIM array, through the channel to a met5 strip and the left straps
set x_caps_vss [px xcaps vss]
set y_caps_vss [expr {$caps_lo - 1.5}]
lassign $pin(eq_caps,vss) cx cy hw hh
rect metal3 [expr {$x_caps_vss - $hw}] [expr {$y_caps_vss - 0.7}] [expr {$x_caps_vss + $hw}] [expr {$caps_lo + 1.0}]
square via3 $x_caps_vss $y_caps_vss 0.5
square metal4 $x_caps_vss $y_caps_vss 0.7
square via4 $x_caps_vss $y_caps_vss 0.6
rect metal5 $x_vss [expr {$y_caps_vss - 1.0}] [expr {$x_caps_vss + 1.0}] [expr {$y_caps_vss + 1.0}]
set strap5(vss) [list [list $x_vss [expr {$y_caps_vss - 1.0}] [expr {$x_caps_vss + 1.0}] [expr {$y_caps_vss + 1.0}]]]

# ---------------------------------------------------------------------------
# Transistor cells above the array
# ---------------------------------------------------------------------------

# Pad-height stubs of the bias pins, and the iz riser
proc gm_bias {inst k lev net side} {
    stub $inst vb1 [ax $::x_met4(vb1)]
    stub $inst vb0 [ax $::x_met4(vb0)]
    stub $inst vcp [ax $::x_met4(vcp)]
    set x [riser $inst iz [level $k $lev] 0.6]
    edge $net [level $k $lev] $x $side
}

# G_2a, n2 in and outputs crossed into n1
stub xg2a inp $trunk(n2p)
stub xg2a inn $trunk(n2n)
set x [riser xg2a outp [level 2 1]]
track [level 2 1] $x $trunk(n1n)
v3 $trunk(n1n) [level 2 1]
set x [riser xg2a outn [level 2 2]]
track [level 2 2] $x $trunk(n1p)
v3 $trunk(n1p) [level 2 2]
gm_bias xg2a 2 3 iz2a right

# G_1a, n1 in and n2 out
stub xg1a inp $trunk(n1p)
stub xg1a inn $trunk(n1n)
foreach {name net} {outp n2p outn n2n} {
    set x [riser xg1a $name [level 3 1]]
    track [level 3 1] $x $trunk($net)
    v3 $trunk($net) [level 3 1]
}
gm_bias xg1a 3 2 iz1a right

# G_2b, n2 in and outputs crossed back into n2
stub xg2b inp $trunk(n2p)
stub xg2b inn $trunk(n2n)
set x [riser xg2b outp [level 5 1]]
track [level 5 1] $x $trunk(n2n)
v3 $trunk(n2n) [level 5 1]
set x [riser xg2b outn [level 5 2]]
track [level 5 2] $x $trunk(n2p)
v3 $trunk(n2p) [level 5 2]
gm_bias xg2b 5 3 iz2b right

# ---------------------------------------------------------------------------
# CMFB cells
# ---------------------------------------------------------------------------

# Sense inputs from the trunks, correction outputs and bias down to the channel below
proc cmfb {inst k p n cp cn ibias} {
    set y [py $inst inp]
    hline metal4 $y $::trunk($p) [px $inst inp] 1.0
    v3 [px $inst inp] $y
    hline metal4 $y $::trunk($n) [px $inst inn] 1.0
    v3 [px $inst inn] $y

    set lev [expr {$::levels($k) - 1}]
    foreach {name net side} [list cmp $cp left cmn $cn right] {
        set x [riser $inst $name [level $k $lev]]
        edge $net [level $k $lev] $x $side
    }
    set x [riser $inst ibias [level $k [expr {$lev - 1}]]]
    edge $ibias [level $k [expr {$lev - 1}]] $x left

    # The net's own pins, beside the correction outputs
    set lev $::levels($k)
    v3 $::trunk($p) [level $k $lev]
    edge $p [level $k $lev] $::trunk($p) left
    v3 $::trunk($n) [level $k $lev]
    edge $n [level $k $lev] $::trunk($n) right

    stub $inst vcm [ax $::x_met4(vcm)]
}
cmfb xcm1 3 n1p n1n c1p c1n icm1
cmfb xcm2 5 n2p n2n c2p c2n icm2

# vcm from xcm1 through xcm2 to its top pin
vline metal4 [ax $x_met4(vcm)] [py xcm1 vcm] [level 6 1] $bias_w

# ---------------------------------------------------------------------------
# Bias pins at the top edge
# ---------------------------------------------------------------------------

set half [expr {$edge_pad / 2.0}]
foreach {net lev xp} {vb0 1 -15.0 vcm 1 15.0 vb1 2 -9.0 vcp 2 9.0} {
    set y [level 6 $lev]
    v3 [ax $x_met4($net)] $y
    track $y [ax $x_met4($net)] [ax $xp]
    v3 [ax $xp] $y
    vline metal4 [ax $xp] $y [expr {$height - 0.4}] 1.0
    set port_rect($net) [list metal4 [expr {[ax $xp] - $half}] [expr {$height - $edge_pad}] [expr {[ax $xp] + $half}] $height]
    rect metal4 {*}[lrange $port_rect($net) 1 end]
}

# ---------------------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------------------

# Side straps on met4 the full height, vss outside vdd
foreach {net x} [list vss $x_vss vdd $x_vdd] {
    rect metal4 $x 0 [expr {$x + $strap_w}] $height
    rect metal4 [expr {$width - $x - $strap_w}] 0 [expr {$width - $x}] $height
}
set port_rect(vss) [list metal4 $x_vss 0 [expr {$x_vss + $strap_w}] $edge_pad]
set port_rect(vdd) [list metal4 $x_vdd 0 [expr {$x_vdd + $strap_w}] $edge_pad]

# A rail via stack must keep 0.4 um from every met3 and met4 drawn here and
# from every pad of the cells
proc clear_at {x y} {
    set xa [expr {$x - 1.0}]
    set xb [expr {$x + 1.0}]
    set ya [expr {$y - 1.0}]
    set yb [expr {$y + 1.0}]
    foreach r $::drawn {
        lassign $r x1 y1 x2 y2
        if {$x2 > $xa && $x1 < $xb && $y2 > $ya && $y1 < $yb} {return 0}
    }
    foreach {inst cell} $::rows {
        foreach name $::names($cell) {
            lassign $::pin($cell,$name) cx cy hw hh
            set hw [expr {max($hw, 1.0)}]
            set hh [expr {max($hh, 1.0)}]
            set cx [expr {$cx + $::left($inst)}]
            set cy [expr {$cy + $::bottom($inst)}]
            if {$cx + $hw > $xa && $cx - $hw < $xb && $cy + $hh > $ya && $cy - $hh < $yb} {return 0}
        }
    }
    return 1
}

# Met5 strap over a rail, with via stacks down to the met2 rail every 4 um
proc rail {inst net} {
    set cell $::cellof($inst)
    set y [py $inst $net]
    lassign $::size($cell) w h
    if {$net eq "vdd"} {
        set y1 [expr {$y - 1.0}]
        set y2 [expr {$::top($inst) + 1.0}]
    } else {
        set y1 [expr {max(0.0, $::bottom($inst) - 1.0)}]
        set y2 [expr {$y + 1.0}]
    }
    rect metal5 $::x_vss $y1 [expr {$::width - $::x_vss}] $y2
    lappend ::strap5($net) [list $::x_vss $y1 [expr {$::width - $::x_vss}] $y2]
    set count 0
    for {set x [expr {$::left($inst) + 2.0}]} {$x < $::left($inst) + $w - 2.0} {set x [expr {$x + 4.0}]} {
        if {![clear_at $x $y]} continue
        set stacks($x) 1
        incr count
    }
    foreach x [array names stacks] {
        square via2 $x $y 0.5
        square metal3 $x $y 0.6
        square via3 $x $y 0.5
        box [um [expr {$x - 0.6}]] [um [expr {$y - 0.6}]] [um [expr {$x + 0.6}]] [um [expr {$y + 0.6}]]
        paint metal4
        paint via4
    }
    puts [format "RAIL %s %s %d stacks" $inst $net $count]
}

foreach {inst cell} $rows {
    if {$cell eq "eq_caps"} continue
    rail $inst vss
    rail $inst vdd
}

# Via4 arrays where each met5 strap crosses the side straps of its net
foreach net {vss vdd} {
    set x [expr {$net eq "vss" ? $x_vss : $x_vdd}]
    foreach s $strap5($net) {
        lassign $s x1 y1 x2 y2
        foreach xa [list $x [expr {$width - $x - $strap_w}]] {
            if {$xa + $strap_w < $x1 || $xa > $x2} continue
            rect via4 [expr {$xa + 0.5}] [expr {$y1 + 0.3}] [expr {$xa + $strap_w - 0.5}] [expr {$y2 - 0.3}]
        }
    }
}

# ---------------------------------------------------------------------------
# Ports, in the order of the schematic's subcircuit line
# ---------------------------------------------------------------------------

set port_order {vdd vss inp inn n1p n1n n2p n2n c1p c1n c2p c2n vb1 vb0 vcm vcp
    iz2a iz1a iz2b izg4 izg3 izg2 izg1 izg0 icm1 icm2}
foreach net $port_order {
    lassign $port_rect($net) layer x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make
    puts [format "PIN %s %.3f %.3f" $net [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# ---------------------------------------------------------------------------
# Checks and output
# ---------------------------------------------------------------------------

select top cell
puts [format "SIZE %.3f x %.3f um" $width $height]
foreach {inst cell} $rows {
    puts [format "PLACE %s %s %.3f %.3f" $inst $cell $left($inst) $bottom($inst)]
}
drc on
drc check
drc catchup
puts "DRC [drc list count total]"

save eq_biquad
gds write eq_biquad.gds
quit -noprompt
