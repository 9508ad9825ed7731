# ---------------------------------------------------------------------------
# eq_cmfb.tcl   CMFB of one integrator node
# ---------------------------------------------------------------------------

# A copy left by an earlier run would be loaded and drawn over
file delete -force eq_cmfb.mag

drc off
snap internal
load eq_cmfb
select top cell

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc um {value} {
    return [format "%.3fum" $value]
}

# Drawn about the cell's vertical axis; the offset puts the lower-left
# corner at the origin, just outside the outer C3 unit
set xc3 47.98
set ox  [expr {$xc3 + 15.93}]

proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$x1 + $::ox}]
    set x2 [expr {$x2 + $::ox}]
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Via centred on a point, with landings on both metals
proc via {kind x y} {
    switch $kind {
        via1 {set lower metal1; set upper metal2; set cut 0.26; set land 0.2}
        via2 {set lower metal2; set upper metal3; set cut 0.28; set land 0.22}
        via3 {set lower metal3; set upper metal4; set cut 0.32; set land 0.25}
    }
    rect $lower [expr {$x - $land}] [expr {$y - $land}] [expr {$x + $land}] [expr {$y + $land}]
    rect $upper [expr {$x - $land}] [expr {$y - $land}] [expr {$x + $land}] [expr {$y + $land}]
    set h [expr {$cut / 2.0}]
    rect $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc pad {name x y {w 2.0} {h 2.0}} {
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    rect metal3 [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    foreach dx {-0.4 0.4} {
        via via2 [expr {$x + $dx}] $y
    }
    set xo [expr {$x + $::ox}]
    box [um [expr {$xo - $hw}]] [um [expr {$y - $hh}]] [um [expr {$xo + $hw}]] [um [expr {$y + $hh}]]
    label $name c metal3
    port make
    lappend ::pins [list $name $x $y]
}

# Kit cell of given parameters, drawn once and placed by getcell
proc kit_cell {device args} {
    global cells
    set key [concat $device $args]
    if {[info exists cells($key)]} {
        return $cells($key)
    }
    set before [cellname list children eq_cmfb]
    box 0 0 0 0
    magic::gencell sky130::$device scratch {*}$args
    set after [cellname list children eq_cmfb]
    foreach name $after {
        if {[lsearch $before $name] < 0} {set cells($key) $name}
    }
    select cell scratch
    delete
    select clear
    return $cells($key)
}

proc place {cell x y {orient ""}} {
    set x [expr {$x + $::ox}]
    box [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}

# ---------------------------------------------------------------------------
# Tracks and risers
# ---------------------------------------------------------------------------

# Risers are met1 lanes beside the rows; tracks are met2 across them
set lane_pitch 0.6
set lane_start 21.5
set lanes(left)  {cmp srcp vcasc mirror ibias vdd}
set lanes(right) {cmn srcn gate tail vss vdd}

proc lane_x {net} {
    global lanes lane_pitch lane_start
    set xs {}
    set k [lsearch $lanes(left) $net]
    if {$k >= 0} {lappend xs [expr {-$lane_start - $lane_pitch * $k}]}
    set k [lsearch $lanes(right) $net]
    if {$k >= 0} {lappend xs [expr {$lane_start + $lane_pitch * $k}]}
    return $xs
}

proc riser_point {net x y} {
    global riser_y
    lappend riser_y($net,$x) $y
}

# Track of a row: y1 and the list of x where via1 lands on it
proc track {row net y1} {
    global track_y
    set track_y($row,$net) $y1
}

proc land {row net x} {
    global track_x track_y
    lappend track_x($row,$net) $x
    return [expr {$track_y($row,$net) + 0.15}]
}

# ---------------------------------------------------------------------------
# Transistor rows
# ---------------------------------------------------------------------------

# Device record: model w l left-net right-net gate-net; gate "-" is a dummy
# tied to its right terminal
proc row_x {devices gap} {
    set total 0.0
    foreach d $devices {
        set total [expr {$total + [lindex $d 2] + 0.58 + $gap}]
    }
    set x [expr {-($total - $gap) / 2.0}]
    set xs {}
    foreach d $devices {
        set dw [expr {[lindex $d 2] + 0.58}]
        lappend xs [expr {$x + $dw / 2.0}]
        set x [expr {$x + $dw + $gap}]
    }
    return $xs
}

# NMOS: gate contact on top, source and drain stubs down to the tracks;
# vss stubs run on to the rail. PMOS is the same turned over, vdd to the top rail.
proc draw_row {row kind devices yd sd_tracks gate_tracks gap} {
    global rail_y diff_x
    set xs [row_x $devices $gap]
    set sgn [expr {$kind eq "n" ? 1 : -1}]
    set wmax 0
    foreach d $devices {set wmax [expr {max($wmax, [lindex $d 1])}]}

    # Track heights: source and drain tracks away from the gates
    if {$kind eq "n"} {
        set n [llength $sd_tracks]
        for {set k 0} {$k < $n} {incr k} {
            track $row [lindex $sd_tracks $k] [expr {$yd - 0.8 - 0.6 * $k}]
        }
        set pad_edge [expr {$yd + $wmax + 0.39}]
        for {set k 0} {$k < [llength $gate_tracks]} {incr k} {
            track ${row}g [lindex $gate_tracks $k] [expr {$pad_edge + 0.35 + 0.6 * $k}]
        }
    } else {
        set n [llength $sd_tracks]
        for {set k 0} {$k < $n} {incr k} {
            track $row [lindex $sd_tracks $k] [expr {$yd + $wmax + 0.5 + 0.6 * $k}]
        }
        set pad_edge [expr {$yd - 0.435}]
        for {set k 0} {$k < [llength $gate_tracks]} {incr k} {
            track ${row}g [lindex $gate_tracks $k] [expr {$pad_edge - 0.65 - 0.6 * $k}]
        }
    }

    # The kit draws an nf 1 device with its diffusion 0.155 um below the
    # origin (NMOS, contact on top) or 0.18 um above it (PMOS, contact below)
    foreach d $devices x $xs {
        lassign $d model w l left right gate
        set hl [expr {$l / 2.0}]
        if {$kind eq "n"} {
            set oy [expr {$yd + $w / 2.0 + 0.155}]
            set cell [kit_cell $model w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
        } else {
            set oy [expr {$yd + $w / 2.0 - 0.18}]
            set cell [kit_cell $model w $w l $l nf 1 m 1 guard 0 topc 0 botc 1]
        }
        place $cell $x $oy
        lappend diff_x($row) [expr {$x - $hl - 0.29}] [expr {$x + $hl + 0.29}]

        # Dummy gate tied to its right terminal
        if {$gate eq "-"} {
            if {$kind eq "n"} {
                set py1 [expr {$oy + $w / 2.0 + 0.005}]
                set py2 [expr {$oy + $w / 2.0 + 0.235}]
            } else {
                set py1 [expr {$oy - $w / 2.0 - 0.025}]
                set py2 [expr {$oy - $w / 2.0 - 0.255}]
            }
            rect metal1 $x $py1 [expr {$x + $hl + 0.26}] $py2
            rect metal1 [expr {$x + $hl + 0.03}] $py2 [expr {$x + $hl + 0.26}] [expr {$oy + $sgn * ($w / 2.0 - 0.45)}]
            set gate ""
        }

        # Source and drain stubs
        foreach net [list $left $right] sx [list [expr {$x - $hl - 0.145}] [expr {$x + $hl + 0.145}]] {
            set from [expr {$oy - $sgn * 0.2}]
            if {($row == 1 && $net eq "vss") || ($row == 4 && $net eq "vdd")} {
                set to $rail_y($net)
            } else {
                set to [land $row $net $sx]
            }
            rect metal1 [expr {$sx - 0.115}] $from [expr {$sx + 0.115}] $to
            via via1 $sx $to
        }

        # Gate stub
        if {$gate ne ""} {
            set from [expr {$oy + $sgn * ($w / 2.0 + 0.12)}]
            set to [land ${row}g $gate $x]
            rect metal1 [expr {$x - 0.15}] $from [expr {$x + 0.15}] $to
            via via1 $x $to
        }
    }
}

# Tracks drawn once every landing is known, out to the net's risers
proc draw_tracks {} {
    global track_x track_y
    foreach key [array names track_x] {
        lassign [split $key ,] row net
        set y1 $track_y($key)
        set xs $track_x($key)
        foreach lx [lane_x $net] {
            lappend xs $lx
            riser_point $net $lx [expr {$y1 + 0.15}]
            via via1 $lx [expr {$y1 + 0.15}]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect metal2 $x1 $y1 $x2 [expr {$y1 + 0.3}]
    }
}

proc draw_risers {} {
    global riser_y
    foreach key [array names riser_y] {
        lassign [split $key ,] net x
        set y1 [tcl::mathfunc::min {*}$riser_y($key)]
        set y2 [tcl::mathfunc::max {*}$riser_y($key)]
        rect metal1 [expr {$x - 0.15}] [expr {$y1 - 0.2}] [expr {$x + 0.15}] [expr {$y2 + 0.2}]
    }
}

set pins {}

# ---------------------------------------------------------------------------
# Floorplan heights
# ---------------------------------------------------------------------------

set nfet  sky130_fd_pr__nfet_01v8
set nlvt  sky130_fd_pr__nfet_01v8_lvt
set plvt  sky130_fd_pr__pfet_01v8_lvt

set rail_y(vss) 0.75
set yd1 5.3
set yd2 [expr {$yd1 + 4.0 + 0.39 + 0.35 + 0.6 + 0.3 + 0.8 + 0.6 * 3 + 0.3}]
set band_bottom [expr {$yd2 + 1.0 + 0.39 + 0.35 + 0.6 * 2 + 0.3}]
set yl [expr {$band_bottom + 16.6}]
set band_top [expr {$yl + 17.5}]
set yd3 [expr {$band_top + 0.65 + 0.6 + 0.3 + 0.435 + 0.3}]
set yd4 [expr {$yd3 + 4.0 + 0.5 + 0.6 * 7 + 0.3 + 0.3 + 0.65 + 0.3 + 0.435}]
set top_rail [expr {$yd4 + 1.0 + 0.5 + 0.6 + 0.3 + 0.5}]
set height [expr {$top_rail + 1.5}]
set rail_y(vdd) [expr {$top_rail + 0.75}]

# ---------------------------------------------------------------------------
# Row 1: bias mirror, M13/M14 interdigitated, dummies at the ends
# ---------------------------------------------------------------------------

set unit1 [list $nfet 4 1]
set A [list vss cmp ibias]
set B [list vss cmn ibias]
set left1  [list [list vss vss -] [list vss vcasc ibias] [list vss ibias ibias] $A $B $B $A $A $B]
set devices {}
foreach d $left1 {lappend devices [concat $unit1 $d]}
set right1 {}
foreach d [lreverse $left1] {
    lassign $d s dr g
    lappend right1 [concat $unit1 [list $dr $s $g]]
}
lset right1 7 [concat $unit1 {tail vss ibias}]
set devices [concat $devices $right1]
draw_row 1 n $devices $yd1 {cmp cmn vcasc tail ibias} {ibias} 0.72

# ---------------------------------------------------------------------------
# Row 2: input pair M5/M6 as ABBA
# ---------------------------------------------------------------------------

set unit2 [list $nlvt 1 2]
set devices [list \
    [concat $unit2 {vss vss -}] \
    [concat $unit2 {tail mirror mid}] \
    [concat $unit2 {tail gate vcm}] \
    [concat $unit2 {gate tail vcm}] \
    [concat $unit2 {mirror tail mid}] \
    [concat $unit2 {vss vss -}]]
draw_row 2 n $devices $yd2 {mirror gate tail vss} {vcm mid} 0.72

# ---------------------------------------------------------------------------
# Row 3: loads M7/M8, cascodes M11/M12 as ABBA, M4
# ---------------------------------------------------------------------------

set devices [list \
    [list $plvt 0.5 2 vdd vcasc vcasc] \
    [list $plvt 2 1 vdd mirror mirror] \
    [list $plvt 4 0.5 vdd vdd -] \
    [list $plvt 4 0.5 srcp cmp vcasc] \
    [list $plvt 4 0.5 srcn cmn vcasc] \
    [list $plvt 4 0.5 cmn srcn vcasc] \
    [list $plvt 4 0.5 cmp srcp vcasc] \
    [list $plvt 4 0.5 vdd vdd -] \
    [list $plvt 2 1 gate vdd mirror] \
    [list $plvt 0.5 2 vdd vdd -]]
draw_row 3 p $devices $yd3 {cmp cmn srcp srcn mirror gate vcasc vdd} {vcasc mirror} 0.72

# ---------------------------------------------------------------------------
# Row 4: sources M9/M10, six ABBA groups
# ---------------------------------------------------------------------------

set unit4 [list $plvt 1 0.5]
set devices [list [concat $unit4 {vdd vdd -}]]
for {set g 0} {$g < 6} {incr g} {
    set flip [expr {$g >= 3}]
    foreach which {A B B A} {
        set src [expr {$which eq "A" ? "srcp" : "srcn"}]
        if {$flip} {
            lappend devices [concat $unit4 [list $src vdd gate]]
        } else {
            lappend devices [concat $unit4 [list vdd $src gate]]
        }
    }
}
lappend devices [concat $unit4 {vdd vdd -}]
draw_row 4 p $devices $yd4 {srcp srcn} {gate} 0.52

# ---------------------------------------------------------------------------
# Sense ladder: 40 segments of 27 um, a dummy at each end
# ---------------------------------------------------------------------------

set bar_pitch 0.83
set ladder [kit_cell sky130_fd_pr__res_high_po_0p35 w 0.35 l 27 nx 42 m 1 guard 1]
place $ladder 0 $yl

proc bar_x {i} {
    return [expr {($i - 20.5) * $::bar_pitch}]
}
set end_lo [expr {$yl - 15.55}]
set end_hi [expr {$yl - 13.445}]
set top_lo [expr {$yl + 13.445}]
set top_hi [expr {$yl + 15.55}]

# Series links, alternating ends; bars 20 and 21 meet at mid on the bottom
for {set b 1} {$b < 40} {incr b} {
    set top [expr {$b % 2 == 1}]
    set x1 [expr {[bar_x $b] - 0.125}]
    set x2 [expr {[bar_x [expr {$b + 1}]] + 0.125}]
    if {$top} {
        rect metal1 $x1 $top_lo $x2 $top_hi
    } else {
        rect metal1 $x1 $end_lo $x2 $end_hi
    }
}

# Dummy bars tied to the guard ring at both ends
set ring_x [expr {[bar_x 41] + 0.825}]
foreach s {-1 1} {
    set bx [expr {$s * [bar_x 41]}]
    set rx [expr {$s * $ring_x}]
    foreach {y1 y2} [list $end_lo $end_hi $top_lo $top_hi] {
        rect metal1 [expr {$bx - $s * 0.125}] $y1 [expr {$rx + $s * 0.14}] $y2
        rect mcon [expr {$rx - 0.085}] [expr {$y1 + 0.2}] [expr {$rx + 0.085}] [expr {$y2 - 0.2}]
    }
}

# inp, inn and mid lines under the bottom ends
set y_in  [expr {$yl - 15.15}]
set y_mid [expr {$yl - 14.15}]
via via1 [bar_x 1] $y_in
via via1 [bar_x 40] $y_in
via via1 0 $y_mid

# ---------------------------------------------------------------------------
# Feedforward capacitors C1 and C2 below the band
# ---------------------------------------------------------------------------

set yc1 10.0
set xc1 -29.6
set cff [kit_cell sky130_fd_pr__cap_mim_m3_1 w 6 l 6 nx 1 ny 1]
place $cff $xc1 $yc1
place $cff [expr {-$xc1}] $yc1 h

foreach s {-1 1} {
    # Bottom plate (inp, inn) from the end bar of the ladder
    set xb [expr {-$s * ($xc1 + 3.2)}]
    set xe [expr {-$s * [bar_x 1]}]
    rect metal2 $xe [expr {$y_in - 0.15}] $xb [expr {$y_in + 0.15}]
    rect metal2 [expr {$xb - 0.15}] [expr {$y_in + 0.15}] [expr {$xb + 0.15}] [expr {$yc1 + 2.0}]
    via via2 $xb [expr {$yc1 + 2.2}]

    # Top plate (mid) through a met3 island outside the plate
    set xi [expr {-$s * ($xc1 - 5.85)}]
    rect metal4 [expr {-$s * ($xc1 - 3.4)}] [expr {$yc1 - 0.5}] [expr {-$s * ($xc1 - 6.2)}] [expr {$yc1 + 0.5}]
    via via3 $xi $yc1
    via via2 $xi $yc1
    rect metal2 [expr {$xi - 0.15}] $yc1 [expr {$xi + 0.15}] [expr {$y_mid + 0.15}]
}
rect metal2 [expr {$xc1 - 5.85 - 0.15}] [expr {$y_mid - 0.15}] [expr {-$xc1 + 5.85 + 0.15}] [expr {$y_mid + 0.15}]

# mid down to the gate track of M5
set mid_track $track_y(2g,mid)
rect metal2 -0.15 $mid_track 0.15 $y_mid

# ---------------------------------------------------------------------------
# Lag network: R9 in three segments, C3 as two units either side
# ---------------------------------------------------------------------------

set x_r9 27.05
set r9 [kit_cell sky130_fd_pr__res_high_po_0p35 w 0.35 l 13 nx 3 m 1 guard 1]
place $r9 $x_r9 $yl
set r9_lo [expr {$yl - 8.55}]
set r9_hi [expr {$yl - 6.445}]
set r9_tlo [expr {$yl + 6.445}]
set r9_thi [expr {$yl + 8.55}]
rect metal1 [expr {$x_r9 - 0.83 - 0.125}] $r9_lo [expr {$x_r9 + 0.125}] $r9_hi
rect metal1 [expr {$x_r9 - 0.125}] $r9_tlo [expr {$x_r9 + 0.83 + 0.125}] $r9_thi

# R9 gate end to its riser
set y_gate [expr {$yl - 7.5}]
via via1 [expr {$x_r9 + 0.83}] $y_gate
set gate_lane [lane_x gate]
rect metal2 $gate_lane [expr {$y_gate - 0.15}] [expr {$x_r9 + 0.83}] [expr {$y_gate + 0.15}]
via via1 $gate_lane $y_gate
riser_point gate $gate_lane $y_gate

set y_lag [expr {$yl + 17.05}]
set x_lag_r9 [expr {$x_r9 - 0.83}]
via via1 $x_lag_r9 [expr {$yl + 7.5}]
rect metal2 [expr {$x_lag_r9 - 0.15}] [expr {$yl + 7.5}] [expr {$x_lag_r9 + 0.15}] $y_lag

set cbig [kit_cell sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 1 ny 1]
place $cbig [expr {-$xc3}] $yl h
place $cbig $xc3 $yl
set half_width [expr {$xc3 + 15.93}]

foreach s {-1 1} {
    # Top plates (lag) through met3 islands on the inner side
    set xi [expr {$s * 30.5}]
    rect metal4 [expr {$s * ($xc3 - 15.4)}] [expr {$yl - 0.5}] [expr {$xi - $s * 0.35}] [expr {$yl + 0.5}]
    via via3 $xi $yl
    via via2 $xi $yl
    rect metal2 [expr {$xi - 0.15}] $yl [expr {$xi + 0.15}] $y_lag

    # Bottom plates (vdd) up to the rail on the outer side
    set xv [expr {$s * ($xc3 + 15.2)}]
    via via2 $xv $yl
    rect metal2 [expr {$xv - 0.3}] $yl [expr {$xv + 0.3}] $height
}
rect metal2 -30.65 [expr {$y_lag - 0.15}] 30.65 [expr {$y_lag + 0.15}]

# Guard rings of the ladder and of R9 strapped to the vss riser
set vss_lane [lindex [lane_x vss] 0]
foreach {rx ry} [list $ring_x $yl [expr {$x_r9 - 1.655}] [expr {$yl + 3.0}]] {
    rect mcon [expr {$rx - 0.085}] [expr {$ry - 0.3}] [expr {$rx + 0.085}] [expr {$ry + 0.3}]
    rect metal1 [expr {$rx - 0.2}] [expr {$ry - 0.4}] [expr {$rx + 0.2}] [expr {$ry + 0.4}]
    via via1 $rx $ry
    rect metal2 [expr {min($rx, $vss_lane)}] [expr {$ry - 0.15}] [expr {max($rx, $vss_lane)}] [expr {$ry + 0.15}]
    via via1 $vss_lane $ry
    riser_point vss $vss_lane $ry
}

# ---------------------------------------------------------------------------
# Rails, taps and well
# ---------------------------------------------------------------------------

rect metal2 [expr {-$half_width}] 0 $half_width 1.5
rect metal2 [expr {-$half_width}] $top_rail $half_width $height

# Substrate tap under the vss rail
set tx [expr {$half_width - 1.0}]
rect psd   [expr {-$tx}] 0.3 $tx 1.2
rect psc   [expr {-$tx + 0.2}] 0.6 [expr {$tx - 0.2}] 0.9
rect li    [expr {-$tx}] 0.35 $tx 1.15
rect mcon  [expr {-$tx + 0.2}] 0.66 [expr {$tx - 0.2}] 0.84
rect metal1 [expr {-$tx}] 0.4 $tx 1.1

# N-well over the PMOS rows, tapped under the vdd rail
set wx [expr {max(abs([tcl::mathfunc::min {*}$diff_x(3) {*}$diff_x(4)]), [tcl::mathfunc::max {*}$diff_x(3) {*}$diff_x(4)]) + 0.5}]
rect nwell [expr {-$wx}] [expr {$yd3 - 1.2}] $wx [expr {$height - 0.1}]
set ty [expr {$top_rail + 0.3}]
rect nsd   [expr {-$wx + 0.4}] $ty [expr {$wx - 0.4}] [expr {$ty + 0.9}]
rect nsc   [expr {-$wx + 0.6}] [expr {$ty + 0.3}] [expr {$wx - 0.6}] [expr {$ty + 0.6}]
rect li    [expr {-$wx + 0.4}] [expr {$ty + 0.05}] [expr {$wx - 0.4}] [expr {$ty + 0.85}]
rect mcon  [expr {-$wx + 0.6}] [expr {$ty + 0.36}] [expr {$wx - 0.6}] [expr {$ty + 0.54}]
rect metal1 [expr {-$wx + 0.4}] [expr {$ty + 0.1}] [expr {$wx - 0.4}] [expr {$ty + 0.8}]

# Rail ends of the vdd and vss risers
foreach x [lane_x vdd] {
    riser_point vdd $x $rail_y(vdd)
    via via1 $x $rail_y(vdd)
}
foreach x [lane_x vss] {
    riser_point vss $x $rail_y(vss)
    via via1 $x $rail_y(vss)
}

draw_tracks
draw_risers

# Probe labels on the vcasc and gate risers, not ports
foreach net {vcasc gate} {
    set key [lindex [array names riser_y $net,*] 0]
    set x [lindex [split $key ,] 1]
    set y [expr {([tcl::mathfunc::min {*}$riser_y($key)] + [tcl::mathfunc::max {*}$riser_y($key)]) / 2.0}]
    set xo [expr {$x + $ox}]
    box [um [expr {$xo - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$xo + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c metal1
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

pad vdd 0 $rail_y(vdd) 2.0 1.5
pad vss 0 0.75 2.0 1.5
pad inp [expr {[bar_x 1] - 3.0}] $y_in
pad inn [expr {[bar_x 40] + 3.0}] $y_in
pad cmp -17.5 [expr {$track_y(1,cmp) + 0.15}]
pad cmn 17.5 [expr {$track_y(1,cmn) + 0.15}]
pad vcm 12.0 [expr {$track_y(2g,vcm) + 0.15}]
pad ibias -12.0 [expr {$track_y(1g,ibias) + 0.15}]

# Extend the tracks under the pads that sit beyond them
rect metal2 -18.0 $track_y(1,cmp) -17.0 [expr {$track_y(1,cmp) + 0.3}]
rect metal2 17.0 $track_y(1,cmn) 18.0 [expr {$track_y(1,cmn) + 0.3}]
rect metal2 0.0 $track_y(2g,vcm) 12.5 [expr {$track_y(2g,vcm) + 0.3}]

# ---------------------------------------------------------------------------
# Origin at the lower-left corner, checks and output
# ---------------------------------------------------------------------------

puts [format "SIZE %.3f x %.3f um" [expr {2 * $half_width}] $height]
foreach p $pins {
    lassign $p name x y
    puts [format "PIN %s %.3f %.3f" $name [expr {$x + $half_width}] $y]
}

drc on
select top cell
drc check
drc catchup
puts "DRC [drc list count total]"

# Kit cells are saved beside the top cell, so the .mag can be read back
set kit_cells [cellname list children eq_cmfb]
save eq_cmfb
foreach name $kit_cells {
    load $name
    save $name
}
load eq_cmfb
gds write eq_cmfb.gds
quit -noprompt
