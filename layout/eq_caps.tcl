# ---------------------------------------------------------------------------
# eq_caps.tcl   Integrating and feedforward MIM array
# ---------------------------------------------------------------------------

# A copy left by an earlier run would be loaded and drawn over
file delete -force eq_caps.mag

drc off
snap internal
load eq_caps
select top cell

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A via3 cut with m3 and m4 landings around it
proc via3 {x1 y1 x2 y2} {
    rect metal3 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect metal4 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect via3 $x1 $y1 $x2 $y2
}

proc pad {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    puts [format "PIN %s %.3f %.3f" $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# ---------------------------------------------------------------------------
# Unit capacitor
# ---------------------------------------------------------------------------

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 10 l 10 nx 1 ny 1
set unit [lindex [cellname list children eq_caps] 0]
select cell unit
delete
select clear

# Unit geometry about its origin, in the generator's orientation: the
# bottom contact (via3 strip) lies at x 5.43 to 5.91, the top plate ends at -5.535
set half_w      5.93
set half_h      5.2
set strip_right 5.91

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# Inner 8 by 8: C2 fills the two centre columns and four cells beside them.
# Parity of x + y splits every capacitor into its p and n halves, so each
# half is point-symmetric about the centre and mirrors the other half.
# The damper units of C1 (bottom plate on m1) are two such point-symmetric
# pairs in the middle rows, so the units of one column face each other
# across the middle channel.
set damper {{1 3} {6 4} {6 3} {1 4}}

proc inner_net {x y} {
    global damper
    set c2 [expr {$x == 3 || $x == 4 || (($x == 2 || $x == 5) && ($y == 3 || $y == 4))}]
    set p  [expr {($x + $y) % 2 == 0}]
    if {$c2} {
        return [list [expr {$p ? "n2p" : "n2n"}] [expr {$p ? "b2p" : "b2n"}]]
    }
    set bottom [expr {[list $x $y] in $damper ? "m1" : "vss"}]
    return [list [expr {$p ? "n1p" : "n1n"}] $bottom]
}

proc swap_half {net} {
    return [string map {n1p n1n n1n n1p n2p n2n n2n n2p b2p b2n b2n b2p} $net]
}

# Top-plate tracks of each left inner column, nearest the column first
set column_tracks {{n1p n1n} {n1p n1n} {n1p n1n n2p n2n} {n2p n2n}}

# Met3 of another net must keep 1.34 um from a MIM (capm.11), so buses and
# hops stay 1.2 um clear of the bottom plates, which overhang the MIM by 0.2 um
set track_w     1.0
set track_pitch 1.5
set centre_gap  1.0

# Strip at each side edge for the input pad and the C2 resistor
set pin_strip 2.0

# Column centres; the channel left of array column i holds its tracks
set xs(0) [expr {$pin_strip + 4.8 + $half_w}]
for {set i 1} {$i <= 4} {incr i} {
    set count [llength [lindex $column_tracks [expr {$i - 1}]]]
    set xs($i) [expr {$xs([expr {$i - 1}]) + 2 * $half_w + 2.4 + $track_pitch * $count}]
}
set xc [expr {$xs(4) + $half_w + $centre_gap / 2.0}]
for {set i 5} {$i <= 9} {incr i} {
    set xs($i) [expr {2 * $xc - $xs([expr {9 - $i}])}]
}
set width [expr {2 * $xc}]

# Row centres; the channel between rows 4 and 5 carries no bus
set ys(0) [expr {5.2 + $half_h}]
for {set j 1} {$j <= 9} {incr j} {
    set channel [expr {$j == 5 ? 1.2 : 6.4}]
    set ys($j) [expr {$ys([expr {$j - 1}]) + 2 * $half_h + $channel}]
}
set array_top [expr {$ys(9) + $half_h}]
set height    [expr {$array_top + 5.2}]

# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------

for {set i 0} {$i <= 9} {incr i} {
    for {set j 0} {$j <= 9} {incr j} {
        box [um $xs($i)] [um $ys($j)] [um $xs($i)] [um $ys($j)]
        if {$i <= 4} {
            getcell $unit child 0 0 parent [um $xs($i)] [um $ys($j)]
        } else {
            getcell $unit h child 0 0 parent [um $xs($i)] [um $ys($j)]
        }
        if {$i == 0 || $i == 9 || $j == 0 || $j == 9} {
            set top($i,$j) vss
            set bottom($i,$j) vss
        } else {
            lassign [inner_net [expr {$i - 1}] [expr {$j - 1}]] top($i,$j) bottom($i,$j)
        }
    }
}

# Mirror sign of a column: +1 left of the axis, -1 right of it
proc side {i} {
    return [expr {$i <= 4 ? 1 : -1}]
}

# ---------------------------------------------------------------------------
# Dummy ring, top plate strapped to the bottom contact
# ---------------------------------------------------------------------------

for {set i 0} {$i <= 9} {incr i} {
    for {set j 0} {$j <= 9} {incr j} {
        if {$i != 0 && $i != 9 && $j != 0 && $j != 9} continue
        set s [side $i]
        set xa [expr {$xs($i) + $s * 4.0}]
        set xb [expr {$xs($i) + $s * 5.5}]
        rect metal4 [expr {min($xa, $xb)}] [expr {$ys($j) - 1.0}] [expr {max($xa, $xb)}] [expr {$ys($j) + 1.0}]
    }
}

# ---------------------------------------------------------------------------
# Top plates: vertical met4 tracks beside each inner column
# ---------------------------------------------------------------------------

# Track k of array column i, as x1 x2
proc track_x {i k} {
    global xs half_w track_w track_pitch
    set s [side $i]
    set near [expr {$xs($i) - $s * ($half_w + 2.4 + $track_pitch * $k)}]
    set far  [expr {$near - $s * $track_w}]
    return [list [expr {min($near, $far)}] [expr {max($near, $far)}]]
}

proc column_order {i} {
    global column_tracks
    if {$i <= 4} {
        return [lindex $column_tracks [expr {$i - 1}]]
    }
    return [swap_half [lindex $column_tracks [expr {8 - $i}]]]
}

# Trunks on met3 below and above the array; p nets leave at the bottom, n nets at the top
set trunk_y(n1p) {0.5 2.0}
set trunk_y(n2p) {2.5 4.0}
set trunk_y(n2n) [list [expr {$array_top + 1.2}] [expr {$array_top + 2.7}]]
set trunk_y(n1n) [list [expr {$array_top + 3.2}] [expr {$array_top + 4.7}]]

foreach net {n1p n1n n2p n2n} {
    set trunk_left($net)  $width
    set trunk_right($net) 0
}

for {set i 1} {$i <= 8} {incr i} {
    set order [column_order $i]
    for {set k 0} {$k < [llength $order]} {incr k} {
        set net [lindex $order $k]
        lassign [track_x $i $k] x1 x2
        lassign $trunk_y($net) ty1 ty2
        if {[string index $net end] eq "p"} {
            set y1 $ty1
            set y2 [expr {$ys(8) + 0.5}]
        } else {
            set y1 [expr {$ys(1) - 0.5}]
            set y2 $ty2
        }
        rect metal4 $x1 $y1 $x2 $y2
        via3 [expr {$x1 + 0.3}] [expr {$ty1 + 0.3}] [expr {$x2 - 0.3}] [expr {$ty2 - 0.3}]
        set trunk_left($net)  [expr {min($trunk_left($net), $x1)}]
        set trunk_right($net) [expr {max($trunk_right($net), $x2)}]
    }
}

foreach net {n1p n1n n2p n2n} {
    lassign $trunk_y($net) ty1 ty2
    rect metal3 $trunk_left($net) $ty1 $trunk_right($net) $ty2
}

# Stubs from each inner plate to its track; a far track is reached under
# the nearer ones through a met3 hop
for {set i 1} {$i <= 8} {incr i} {
    set s [side $i]
    set order [column_order $i]
    set edge [expr {$xs($i) - $s * $half_w}]
    set plate [expr {$xs($i) - $s * 5.4}]
    for {set j 1} {$j <= 8} {incr j} {
        set y $ys($j)
        set k [lsearch $order $top($i,$j)]
        lassign [track_x $i $k] x1 x2
        if {$k == 0} {
            set xa [expr {$s > 0 ? $x1 : $x2}]
            rect metal4 [expr {min($xa, $plate)}] [expr {$y - 0.5}] [expr {max($xa, $plate)}] [expr {$y + 0.5}]
            continue
        }
        set hop_near [expr {$edge - $s * 1.2}]
        set hop_far  [expr {$edge - $s * 2.0}]
        rect metal4 [expr {min($hop_far, $plate)}] [expr {$y - 0.5}] [expr {max($hop_far, $plate)}] [expr {$y + 0.5}]
        set xa [expr {$s > 0 ? $x1 : $x2}]
        rect metal3 [expr {min($xa, $hop_near)}] [expr {$y - 0.4}] [expr {max($xa, $hop_near)}] [expr {$y + 0.4}]
        set vx [expr {$edge - $s * 1.6}]
        rect via3 [expr {$vx - 0.2}] [expr {$y - 0.2}] [expr {$vx + 0.2}] [expr {$y + 0.2}]
        via3 [expr {$x1 + 0.3}] [expr {$y - 0.2}] [expr {$x2 - 0.3}] [expr {$y + 0.2}]
    }
}

# ---------------------------------------------------------------------------
# Bottom plates: horizontal met3 buses between the rows
# ---------------------------------------------------------------------------

# Trunks on met4 at both sides: b2p and b2n outside, vss inside
foreach {trunk x1 x2} {b2p 0.5 2.0 vssl 2.5 4.0} {
    set x1 [expr {$pin_strip + $x1}]
    set x2 [expr {$pin_strip + $x2}]
    set side_x($trunk) [list $x1 $x2]
    set side_x([string map {b2p b2n vssl vssr} $trunk]) [list [expr {$width - $x2}] [expr {$width - $x1}]]
}

# Bus span of each net: b2p from its trunk across the inner columns, b2n mirrored
set bus_x(b2p) [list [lindex $side_x(b2p) 0] [expr {$xs(8) + $half_w}]]
set bus_x(b2n) [list [expr {$xs(1) - $half_w}] [lindex $side_x(b2n) 1]]
set bus_x(vss) [list [lindex $side_x(vssl) 0] [lindex $side_x(vssr) 1]]

# Track k of channel c (between rows c and c + 1), as y1 y2. Channels below
# the middle are fed from the row above, those above it from the row below.
proc bus_y {c k} {
    global ys half_h track_w track_pitch
    if {$c <= 3} {
        set near [expr {$ys([expr {$c + 1}]) - $half_h - 1.2 - $track_pitch * $k}]
        return [list [expr {$near - $track_w}] $near]
    }
    set near [expr {$ys($c) + $half_h + 1.2 + $track_pitch * $k}]
    return [list $near [expr {$near + $track_w}]]
}

proc bus_order {c} {
    return [expr {$c <= 3 ? {b2p b2n vss} : {b2n b2p vss}}]
}

set side_span(b2p) {}
set side_span(b2n) {}
set side_span(vss)  {}
foreach c {0 1 2 3 5 6 7 8} {
    set order [bus_order $c]
    for {set k 0} {$k < 3} {incr k} {
        set net [lindex $order $k]
        lassign [bus_y $c $k] y1 y2
        lassign $bus_x($net) x1 x2
        rect metal3 $x1 $y1 $x2 $y2
        if {$net eq "vss"} {
            foreach trunk {vssl vssr} {
                lassign $side_x($trunk) tx1 tx2
                via3 [expr {$tx1 + 0.3}] [expr {$y1 + 0.3}] [expr {$tx2 - 0.3}] [expr {$y2 - 0.3}]
            }
        } else {
            lassign $side_x($net) tx1 tx2
            via3 [expr {$tx1 + 0.3}] [expr {$y1 + 0.3}] [expr {$tx2 - 0.3}] [expr {$y2 - 0.3}]
        }
        lappend side_span($net) $y1 $y2
    }
}

foreach {trunk net} {b2p b2p b2n b2n vssl vss vssr vss} {
    lassign $side_x($trunk) tx1 tx2
    set y1 [tcl::mathfunc::min {*}$side_span($net)]
    set y2 [tcl::mathfunc::max {*}$side_span($net)]
    if {$trunk eq "vssl"} {set y1 0.0}
    rect metal4 $tx1 $y1 $tx2 $y2
}

# Jumpers on met4 from each bottom contact down or up to its bus
for {set i 0} {$i <= 9} {incr i} {
    set s [side $i]
    set ja [expr {$xs($i) + $s * 5.31}]
    set jb [expr {$xs($i) + $s * $strip_right}]
    set jx1 [expr {min($ja, $jb)}]
    set jx2 [expr {max($ja, $jb)}]
    for {set j 0} {$j <= 9} {incr j} {
        if {$bottom($i,$j) eq "m1"} continue
        if {$j == 0 || ($j >= 5 && $j <= 8)} {
            set c $j
            set up 1
        } else {
            set c [expr {$j - 1}]
            set up 0
        }
        set k [lsearch [bus_order $c] $bottom($i,$j)]
        lassign [bus_y $c $k] y1 y2
        if {$up} {
            rect metal4 $jx1 [expr {$ys($j) + 5.0}] $jx2 $y2
        } else {
            rect metal4 $jx1 $y1 $jx2 [expr {$ys($j) - 5.0}]
        }
        via3 [expr {$jx1 + 0.1}] [expr {$y1 + 0.3}] [expr {$jx2 - 0.1}] [expr {$y2 - 0.3}]
    }
}

# ---------------------------------------------------------------------------
# Common-mode damper
# ---------------------------------------------------------------------------

# m1 stays off met3, where the buses have no free slot, and runs on met2
# along the middle channel: a met3 bridge joins the bottom plates of each
# column's damper pair at their contact side, with a via2 in the gap.
set y_m1 [expr {($ys(4) + $ys(5)) / 2.0}]
set m1_x {}
for {set i 1} {$i <= 8} {incr i} {
    if {$bottom($i,4) ne "m1"} continue
    set s [side $i]
    set xa [expr {$xs($i) + $s * 4.0}]
    set xb [expr {$xs($i) + $s * $half_w}]
    rect metal3 [expr {min($xa, $xb)}] [expr {$ys(4) + 5.0}] [expr {max($xa, $xb)}] [expr {$ys(5) - 5.0}]
    set xv [expr {$xs($i) + $s * 5.0}]
    rect metal2 [expr {$xv - 0.22}] [expr {$y_m1 - 0.22}] [expr {$xv + 0.22}] [expr {$y_m1 + 0.22}]
    rect via2   [expr {$xv - 0.14}] [expr {$y_m1 - 0.14}] [expr {$xv + 0.14}] [expr {$y_m1 + 0.14}]
    lappend m1_x $xv
}

# RD beside the array, under the left vss trunk, its m1 head level with the
# met2 line and its vss head stepped up to the trunk. The kit's cell puts
# its head contacts 1.0 um and its guard bars 2.645 um past half the length.
set rd_length 2.05
set rd_head   [expr {$rd_length / 2.0 + 1.0}]
set rd_ring   [expr {$rd_length / 2.0 + 2.645}]
set x_rd      [expr {$pin_strip + 3.25}]
set y_rd      [expr {$y_m1 - $rd_head}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rd w 0.35 l $rd_length nx 1 m 1 guard 1
set resistor [lsearch -inline -not -exact [cellname list children eq_caps] $unit]
select cell rd
delete
select clear
box [um $x_rd] [um $y_rd] [um $x_rd] [um $y_rd]
getcell $resistor child 0 0 parent [um $x_rd] [um $y_rd]

set x_end [tcl::mathfunc::max {*}$m1_x]
rect metal1 [expr {$x_rd - 0.2}] [expr {$y_m1 - 0.2}] [expr {$x_rd + 0.2}] [expr {$y_m1 + 0.2}]
rect via1   [expr {$x_rd - 0.13}] [expr {$y_m1 - 0.13}] [expr {$x_rd + 0.13}] [expr {$y_m1 + 0.13}]
rect metal2 [expr {$x_rd - 0.2}] [expr {$y_m1 - 0.2}] [expr {$x_rd + 0.2}] [expr {$y_m1 + 0.2}]
rect metal2 $x_rd [expr {$y_m1 - 0.15}] $x_end [expr {$y_m1 + 0.15}]

set y_vss [expr {$y_rd - $rd_head}]
rect metal1 [expr {$x_rd - 0.2}] [expr {$y_vss - 0.2}] [expr {$x_rd + 0.2}] [expr {$y_vss + 0.2}]
rect via1   [expr {$x_rd - 0.13}] [expr {$y_vss - 0.13}] [expr {$x_rd + 0.13}] [expr {$y_vss + 0.13}]
rect metal2 [expr {$x_rd - 0.22}] [expr {$y_vss - 0.2}] [expr {$x_rd + 0.22}] [expr {$y_vss + 1.02}]
rect via2   [expr {$x_rd - 0.14}] [expr {$y_vss + 0.66}] [expr {$x_rd + 0.14}] [expr {$y_vss + 0.94}]
rect metal3 [expr {$x_rd - 0.25}] [expr {$y_vss + 0.58}] [expr {$x_rd + 0.25}] [expr {$y_vss + 1.9}]
rect via3   [expr {$x_rd - 0.16}] [expr {$y_vss + 1.49}] [expr {$x_rd + 0.16}] [expr {$y_vss + 1.81}]

# Guard ring tied to the vss head through its bottom bar
set y_ring [expr {$y_rd - $rd_ring}]
rect metal1 [expr {$x_rd - 0.125}] [expr {$y_ring - 0.15}] [expr {$x_rd + 0.125}] [expr {$y_vss - 1.0}]
rect mcon   [expr {$x_rd - 0.085}] [expr {$y_ring - 0.085}] [expr {$x_rd + 0.085}] [expr {$y_ring + 0.085}]

# ---------------------------------------------------------------------------
# C2 resistors
# ---------------------------------------------------------------------------

# RC2p and RC2n stand upright in the pin strips, mirrored about the axis.
# The top head lies under the input pad, and the bottom head joins the trunk
# of its own C2 bottom plate on a met3 hop. The kit's cell for this width
# puts the metal1 of each head 0.025 to 2.13 um past half the length.
set rc_length 4.0
set rc_width  2.0
set rc_head   [expr {$rc_length / 2.0 + 1.0775}]
set x_rc      1.2
set y_pin     $ys(4)
set y_rc      [expr {$y_pin - $rc_head}]
set y_hop     [expr {$y_rc - $rc_head}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_generic_po rc w $rc_width l $rc_length nx 1 m 1 guard 0
foreach child [cellname list children eq_caps] {
    if {$child ni [list $unit $resistor]} { set c2_resistor $child }
}
select cell rc
delete
select clear

# Head stack from metal1 to met3
proc head_stack {x y} {
    rect via1   [expr {$x - 0.7}] [expr {$y - 0.8}] [expr {$x + 0.7}] [expr {$y + 0.8}]
    rect metal2 [expr {$x - 0.8}] [expr {$y - 0.9}] [expr {$x + 0.8}] [expr {$y + 0.9}]
    rect via2   [expr {$x - 0.6}] [expr {$y - 0.7}] [expr {$x + 0.6}] [expr {$y + 0.7}]
}

foreach net {b2p b2n} x [list $x_rc [expr {$width - $x_rc}]] {
    box [um $x] [um $y_rc] [um $x] [um $y_rc]
    getcell $c2_resistor child 0 0 parent [um $x] [um $y_rc]
    head_stack $x $y_pin
    head_stack $x $y_hop
    lassign $side_x($net) tx1 tx2
    rect metal3 [expr {min($x - 0.8, $tx1)}] [expr {$y_hop - 0.9}] [expr {max($x + 0.8, $tx2)}] [expr {$y_hop + 0.9}]
    via3 [expr {$tx1 + 0.3}] [expr {$y_hop - 0.6}] [expr {$tx2 - 0.3}] [expr {$y_hop + 0.6}]
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

# vss on the left trunk's foot, below the array
set x $x_rd
pad vss metal3 [expr {$x - 1.0}] 0.0 [expr {$x + 1.0}] 2.0
via3 [expr {$x - 0.45}] 0.5 [expr {$x + 0.45}] 1.5

# Top-plate nets on met4 at the bottom and top edges
set x $xs(3)
pad n1p metal4 [expr {$x - 1.0}] 0.0 [expr {$x + 1.0}] 2.0
via3 [expr {$x - 0.5}] 0.8 [expr {$x + 0.5}] 1.7
set x $xs(6)
pad n1n metal4 [expr {$x - 1.0}] [expr {$height - 2.0}] [expr {$x + 1.0}] $height
via3 [expr {$x - 0.5}] [expr {$height - 1.7}] [expr {$x + 0.5}] [expr {$height - 0.8}]
set x $xs(4)
pad n2p metal4 [expr {$x - 1.0}] 0.0 [expr {$x + 1.0}] 2.0
rect metal4 [expr {$x - 1.0}] 0.0 [expr {$x + 1.0}] 4.0
via3 [expr {$x - 0.5}] 2.8 [expr {$x + 0.5}] 3.7
set x $xs(5)
pad n2n metal4 [expr {$x - 1.0}] [expr {$height - 2.0}] [expr {$x + 1.0}] $height
rect metal4 [expr {$x - 1.0}] [expr {$height - 4.0}] [expr {$x + 1.0}] $height
via3 [expr {$x - 0.5}] [expr {$height - 3.7}] [expr {$x + 0.5}] [expr {$height - 2.8}]

# Input pins on met3 at the side edges, level with row 4, over the C2 resistors
set y $y_pin
pad vinp metal3 0.0 [expr {$y - 1.0}] 2.0 [expr {$y + 1.0}]
pad vinn metal3 [expr {$width - 2.0}] [expr {$y - 1.0}] $width [expr {$y + 1.0}]

# ---------------------------------------------------------------------------
# Checks and output
# ---------------------------------------------------------------------------

select top cell
puts [format "SIZE %.3f x %.3f um" $width $height]
drc on
drc check
drc catchup
puts "DRC [drc list count total]"

# Kit cells are saved beside the top cell, so the .mag can be read back
set kit_cells [cellname list children eq_caps]
save eq_caps
foreach name $kit_cells {
    load $name
    save $name
}
load eq_caps
gds write eq_caps.gds
quit -noprompt
