# ---------------------------------------------------------------------------
# eq_gm.tcl   Transconductor eq_gm in mirrored rows of unit fingers
# ---------------------------------------------------------------------------

namespace eval eqgm {
    variable pitch        0.4
    variable width        0.26
    variable narrow       0.14
    variable gap          0.5
    variable gapvt        1.0
    variable input_offset 8.2
    variable split_below  0.26
    variable split_gap    0.3
}

# Nets whose wiring capacitance loads the servo loop, the triode drains and
# the gate of the cancelling mirror. Their tracks and channel wires are drawn
# at minimum width with free slots on either side.
set eqgm::quiet {servop servon d1p d1n dip din d0p d0n cmg}

# ===========================================================================
# Drawing primitives
# ===========================================================================

proc eqgm::u {x} { return [expr {int(round($x * 200.0))}] }
proc eqgm::g {x} { return [expr {round($x * 200.0) / 200.0}] }

proc eqgm::rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# Met1 runs vertical and met2 horizontal, so each pad reaches 0.085 past
# the cut along its own wire and stays within the wire's width across it.
proc eqgm::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# The mirror gate is a shared net with a wire on either side of the centre
# channel, next to the rows, and one link between the two below the sink row,
# so that only that link crosses the channel. Its units have their gate
# straps joined in metal1, and only the innermost unit of each run has a stub
# to the gate track.
set eqgm::halved   {cmg}
set eqgm::strapped {cmg}

proc eqgm::wire_width {net} {
    variable width
    variable narrow
    variable quiet
    return [expr {$net in $quiet ? $narrow : $width}]
}

# Free slots kept on either side of a net's tracks and channel wire. The
# triode drains d1p and d1n keep two, because their long runs beside the
# zp and vdd tracks of the cascode rows were the largest part of their load.
proc eqgm::clearance {net} {
    variable quiet
    if {$net in {d1p d1n}} { return 2 }
    return [expr {$net in $quiet ? 1 : 0}]
}

# Slot index of each net in a channel, with the clearances kept free
proc eqgm::spread {nets} {
    set slots {}
    set i 0
    set last ""
    foreach net $nets {
        if {$last ne ""} {
            incr i [expr {1 + max([clearance $last], [clearance $net])}]
        }
        lappend slots $i
        set last $net
    }
    return $slots
}

proc eqgm::hwire {layer x1 x2 y {w ""}} {
    variable width
    if {$w eq ""} { set w $width }
    set h [expr {$w / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

proc eqgm::vwire {layer x y1 y2 {w ""}} {
    variable width
    if {$w eq ""} { set w $width }
    set h [expr {$w / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

# Met3 pad joined to a met1 wire end through met2
proc eqgm::pad {name x y} {
    via1 $x [expr {$y - 0.45}]
    rect metal2 [expr {$x - 0.4}] [expr {$y - 0.65}] [expr {$x + 0.4}] [expr {$y + 0.55}]
    rect via2   [expr {$x - 0.3}] [expr {$y - 0.1}]  [expr {$x + 0.3}] [expr {$y + 0.5}]
    rect metal3 [expr {$x - 0.8}] [expr {$y - 0.6}]  [expr {$x + 0.8}] [expr {$y + 1.0}]
    label_pad $name $x [expr {$y + 0.2}]
}

proc eqgm::label_pad {name x y} {
    variable ports
    variable pins
    box values [u [expr {$x - 0.5}]] [u [expr {$y - 0.5}]] [u [expr {$x + 0.5}]] [u [expr {$y + 0.5}]]
    label $name c metal3
    port make [expr {[lsearch $ports $name] + 1}]
    lappend pins [list $name $x $y]
}

# ===========================================================================
# Devices, nets and mirror
# ===========================================================================

# name type w l drain gate source
# The schematic's 0.688 and 0.525 are given as the 5 nm grid values 0.69 and 0.53.
# The cancelling mirror (width and length), its cascodes' length, the divider
# cascodes (width and length) and the PMOS output cascodes' length come from the cell.
proc eqgm::devices {mirror cascode divider output} {
    lassign $mirror mw ml
    lassign $divider dw dl
    return [list \
        MZD   pfet_01v8_lvt 1.25  2        zd     iz     vdd  \
        MZDC  pfet_01v8_lvt 1.25  2        iz     vcp    zd   \
        MND   nfet_01v8     $mw   $ml      nd     cmg    vss  \
        MNDC  nfet_01v8_lvt 1.26  $cascode cmg    vb1    nd   \
        MT1p  nfet_01v8_lvt 0.69  1        d1p    vb1    vss  \
        MT0p  nfet_01v8_lvt 0.69  1        d0p    vb0    vss  \
        MTIp  nfet_01v8_lvt 0.69  1        dip    inp    vss  \
        MC1p  nfet_01v8     $dw   $dl      vcnp   vcnp   d1p  \
        MC0p  nfet_01v8     $dw   $dl      a0p    vcnp   d0p  \
        MCIp  nfet_01v8     $dw   $dl      servop vcnp   dip  \
        MM1p  pfet_01v8_lvt 2.5   4        m1p    a0p    vdd  \
        MM0p  pfet_01v8_lvt 2.5   4        m0p    a0p    vdd  \
        MMIp  pfet_01v8_lvt 2.5   4        mip    a0p    vdd  \
        MMC1p pfet_01v8_lvt 1.25  0.5      vcnp   vcp    m1p  \
        MMC0p pfet_01v8_lvt 1.25  0.5      a0p    vcp    m0p  \
        MMCIp pfet_01v8_lvt 1.25  0.5      servop vcp    mip  \
        MZp   pfet_01v8_lvt 1.25  2        zp     iz     vdd  \
        MZCp  pfet_01v8_lvt 1.25  2        d1p    vcp    zp   \
        MSp   pfet_01v8     0.66  0.5      sp     servop vdd  \
        MSCp  pfet_01v8_lvt 1.05  $output  dip    vcp    sp   \
        MOp   pfet_01v8     0.66  0.5      op     servop vdd  \
        MOCp  pfet_01v8_lvt 0.53  $output  outp   vcp    op   \
        MKp   pfet_01v8     0.66  0.5      kp     servop vdd  \
        MKCp  pfet_01v8_lvt 0.53  $output  cmg    vcp    kp   \
        MNSp  nfet_01v8     $mw   $ml      nsp    cmg    vss  \
        MNSCp nfet_01v8_lvt 1.26  $cascode outp   vb1    nsp  \
        MSE0p nfet_01v8     0.53  0.5      vcnp   vdd    st0p \
        MST0p nfet_01v8_lvt 0.42  16       st0p   vb0    vss  \
        MSE1p nfet_01v8     0.53  0.5      a0p    vdd    st1p \
        MST1p nfet_01v8_lvt 0.42  8        st1p   vb0    vss  \
        MSE2p nfet_01v8     0.53  0.5      servop vcnp   st2p \
        MST2p nfet_01v8_lvt 0.42  8        st2p   vb0    vss  ]
}

set eqgm::pnets {d1p d0p dip vcnp a0p servop outp nsp st0p st1p st2p
                 m1p m0p mip zp sp op kp inp}

proc eqgm::side {net} {
    variable pnets
    if {[lsearch -exact $pnets $net] >= 0} { return p }
    set p [string range $net 0 end-1]p
    if {[string index $net end] eq "n" && [lsearch -exact $pnets $p] >= 0} { return n }
    return c
}

proc eqgm::mirror_net {net} {
    switch [side $net] {
        p { return [string range $net 0 end-1]n }
        n { return [string range $net 0 end-1]p }
    }
    return $net
}

# Devices of the n half are those of the p half with every net mirrored
proc eqgm::dev {name} {
    variable dev
    if {[info exists dev($name)]} { return $dev($name) }
    set base [string range $name 0 end-1]p
    lassign $dev($base) type w l d gate s
    return [list $type $w $l [mirror_net $d] [mirror_net $gate] [mirror_net $s]]
}

proc eqgm::mirror_dev {name} {
    variable dev
    if {[info exists dev($name)]} {
        if {[string index $name end] eq "p"} { return [string range $name 0 end-1]n }
        return $name
    }
    return [string range $name 0 end-1]p
}

# ===========================================================================
# Floorplan
# ===========================================================================

# Two-finger units of the cancelling mirror in each half, from the outer end
# inwards, by sink count per side: p sinks (p), n sinks (n), diodes (d). The
# right half swaps p and n, so the p and n sinks share their centroid on the
# axis and their spread about it. The diodes lie within a third of a unit
# pitch of the sinks' mean distance from the inner end.
set eqgm::mirror_order {
    36  npdnpnpndpnppdnpnpdnpn
    28  npdnpndppndpnpndpn
}

proc eqgm::units {order names} {
    set list {}
    foreach c [split $order ""] {
        lappend list [list [dict get $names $c] 2]
    }
    return $list
}

# Rows from the vss rail up. Each row lists the half left of the axis, from
# the outer end inwards, and the right half is its mirror image with p and n
# swapped. Paired devices alternate at the inner end, so the pattern runs on
# across the axis.
proc eqgm::floorplan {sinks} {
    variable mirror_order
    if {![dict exists $mirror_order $sinks]} {
        error "no mirror order for $sinks sinks per side"
    }
    set order [dict get $mirror_order $sinks]
    set count {p 0 n 0 d 0}
    set moment {p 0 n 0 d 0}
    set k 0
    foreach c [split $order ""] {
        dict incr count $c
        dict incr moment $c $k
        incr k
    }
    set d [dict get $count d]
    if {2 * ([dict get $count p] + [dict get $count n]) != $sinks || 2 * $d != 8} {
        error "mirror order $order does not give $sinks sinks per side and 16 diodes"
    }
    if {[dict get $moment p] != [dict get $moment n]} {
        error "mirror order $order puts the p and n sinks on different centroids"
    }
    set mirror [units $order {p MNSp n MNSn d MND}]

    # The diode cascodes close the sink row at its inner end, next to the
    # cmg wires. The sink cascodes keep to their own half, outside the MC
    # group in the row below, which keeps the quiet tracks of that group short.
    set diode_cascode [lrepeat $d {MNDC 2}]
    set sink_cascode  [lrepeat [expr {$sinks / 2}] {MNSCp 2}]

    return [list \
        {n {{MST2p 7}}} \
        {n {{MST2p 7}}} \
        {n {{MST1p 8} {MST2p 2}}} \
        {n {{MST0p 1} {MST1p 8}}} \
        {n {{MST0p 5}}} \
        {n {{MST0p 5}}} \
        {n {{MST0p 5}}} \
        {n {{MT0p 16} {MT1p 16} {MTIp 4} {MTIn 4} {MTIp 4} {MTIn 4}}} \
        [list n [concat $sink_cascode {{MC0p 16} {MSE0p 1} {MSE1p 1} {MC1p 16} {MSE2p 1}
            {MCIp 16}}]] \
        [list n [concat $mirror $diode_cascode]] \
        {p {{MOCp 64} {MSCp 16} {MMCIp 16} {MKCp 16}}} \
        {p {{MMC0p 16} {MKp 8} {MKn 8} {MOp 8} {MOn 8} {MOp 8} {MOn 8} {MOp 8} {MOn 8}
            {MOp 8} {MOn 8}}} \
        {p {{MMC1p 16} {MZD 8} {MZDC 8} {MSp 4} {MSn 4} {MSp 4} {MSn 4} {MSp 4} {MSn 4}
            {MSp 4} {MSn 4}}} \
        {p {{MMIp 10} {MZCp 15}}} \
        {p {{MZCp 38}}} \
        {p {{MZp 26} {MZCp 11}}} \
        {p {{MZp 38}}} \
        {p {{MM0p 13} {MMIp 6}}} \
        {p {{MM1p 16} {MM0p 3}}} ]
}

# Wire order in the channels. Pads sit on their wires, so pin nets in one pad
# row are kept at least four places apart. The free slots (-) in the centre
# let the pads of vb1, vb0, iz and vcp share two rows.
set eqgm::order_edge   {vss vdd inp d0p st0p st1p st2p outp d1p dip vcnp a0p
                        servop nsp m1p m0p mip zp sp op kp}
set eqgm::order_centre {vb1 - vb0 - vss iz vdd vcp}

# Shared nets run across the axis, the others keep to their own half
proc eqgm::track_half {net half} {
    variable halved
    return [expr {[side $net] eq "c" && $net ni $halved ? "X" : $half}]
}

proc eqgm::chunk_width {nf l} { return [g [expr {$nf * $l + ($nf + 1) * 0.29}]] }

proc eqgm::vt {type} { return [expr {[string match *lvt $type] ? 1 : 0}] }

# ===========================================================================
# Cell
# ===========================================================================

proc eqgm::draw {cell sinks mirror cascode divider output} {
    variable dev
    variable pitch
    variable width
    variable gap
    variable gapvt
    variable split_below
    variable split_gap
    variable order_edge
    variable order_centre
    variable quiet
    variable halved
    variable strapped
    variable input_offset
    variable ports
    variable pins

    set ports {vdd vss inp inn outp outn vb1 vb0 iz vcp}
    set pins {}
    array unset dev
    foreach {name type w l d gate s} [devices $mirror $cascode $divider $output] {
        set dev($name) [list $type $w $l $d $gate $s]
    }

    # Half rows with end dummies
    # A dummy beside a start-up sink is 1 um long, because a dummy of 8 or
    # 16 um would cost a finger of real device in every row.
    set rows {}
    set halflen 0
    foreach row [floorplan $sinks] {
        lassign $row kind list
        set first [dev [lindex $list 0 0]]
        set last  [dev [lindex $list end 0]]
        set chunks {}
        set folds {}
        lassign $first type w l
        if {$l > 4} { set l 1 }
        lappend chunks [list dummy $type $w $l 1]
        lappend folds {0 0}
        # Under 0.26 um the kit puts every other gate contact at the top,
        # where the stripes would short it, so a short unit is drawn as
        # chunks of one finger, set closer than separate units. Every other
        # chunk is turned, so that like stripes face each other across the
        # gaps and the stripe pairs are those of a folded unit.
        foreach item $list {
            lassign $item name nf
            lassign [dev $name] type w l
            if {$nf > 1 && $l < $split_below} {
                for {set k 0} {$k < $nf} {incr k} {
                    lappend chunks [list $name $type $w $l 1]
                    lappend folds [list [expr {$k > 0}] [expr {$k % 2}]]
                }
            } else {
                lappend chunks [list $name $type $w $l $nf]
                lappend folds {0 0}
            }
        }
        lassign $last type w l
        if {$l > 4} { set l 1 }
        lappend chunks [list dummy $type $w $l 1]
        lappend folds {0 0}

        set x 0.0
        set placed {}
        set prev ""
        foreach c $chunks fold $folds {
            lassign $c name type w l nf
            lassign $fold near turned
            if {$near} {
                set x [expr {$x + $split_gap}]
            } elseif {$prev ne ""} {
                set x [expr {$x + ([vt $prev] == [vt $type] ? $gap : $gapvt)}]
            }
            lappend placed [list $name $type $w $l $nf [g $x] $turned]
            set x [expr {$x + [chunk_width $nf $l]}]
            set prev $type
        }
        if {$x > $halflen} { set halflen $x }
        lappend rows [list $kind $placed $x]
    }

    # Every row ends at the centre channel, so that the pairs run on across
    # the axis and the nets wired in the centre keep short tracks
    set aligned {}
    foreach row $rows {
        lassign $row kind placed len
        set shift [expr {$halflen - $len}]
        set moved {}
        foreach c $placed {
            lset c 5 [g [expr {[lindex $c 5] + $shift}]]
            lappend moved $c
        }
        lappend aligned [list $kind $moved]
    }
    set rows $aligned

    # Track occurrences, to find the nets that need channel wires
    array unset count
    foreach row $rows {
        lassign $row kind placed
        set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
        array unset seen
        foreach c $placed {
            lassign $c name
            if {$name eq "dummy"} {
                set seen(t,$rail) 1
                continue
            }
            foreach mirrored {0 1} {
                set n [expr {$mirrored ? [mirror_dev $name] : $name}]
                lassign [dev $n] type w l d gate s
                set seen(t,$d) 1
                set seen(t,$s) 1
                set seen(b,$gate) 1
            }
        }
        foreach key [array names seen] {
            set net [lindex [split $key ,] 1]
            incr count($net)
        }
    }
    set wired {}
    foreach net [array names count] {
        if {$count($net) > 1 || [lsearch $ports $net] >= 0 || $net in {vss vdd}} {
            lappend wired $net
        }
    }
    foreach net [concat $ports [list inp outp]] {
        if {[side $net] ne "n" && $net ni $wired} { lappend wired $net }
    }

    # Nets of interdigitated pairs have fingers on both halves. Each such net
    # gets a centre wire on either side of the axis and one link between the
    # two, so that every track stays on its own half and the rows mirror
    # exactly.
    array unset split
    array unset linked
    foreach row $rows {
        lassign $row kind placed
        foreach c $placed {
            lassign $c name
            if {$name eq "dummy"} continue
            lassign [dev [mirror_dev $name]] type w l dn gn sn
            foreach net [list $dn $gn $sn] {
                if {[side $net] eq "p"} {
                    set split($net) 1
                    set split([mirror_net $net]) 1
                }
            }
        }
    }
    foreach net [array names split] {
        if {$net ni $wired} { lappend wired $net }
    }

    # Channel of each p net: the edge, or the centre when its fingers lie
    # mostly in the inner half of the rows
    array unset dist
    foreach row $rows {
        lassign $row kind placed
        foreach c $placed {
            lassign $c name type w l nf x
            if {$name eq "dummy"} continue
            set d [expr {$halflen - $x - [chunk_width $nf $l] / 2.0}]
            foreach mirrored {0 1} {
                set n [expr {$mirrored ? [mirror_dev $name] : $name}]
                lassign [dev $n] type w l dn gn sn
                foreach net [list $dn $gn $sn] {
                    if {[side $net] ne "p"} continue
                    lappend dist($net) [expr {$mirrored ? 0.0 : $d}] $nf
                }
            }
        }
    }
    set edge {}
    set inner {}
    foreach net [concat $order_edge $wired] {
        if {$net ni $wired || $net in $edge || $net in $inner} continue
        if {$net in {vss vdd}} {
            lappend edge $net
            continue
        }
        if {[side $net] ne "p"} continue
        if {[info exists split($net)]} {
            lappend inner $net
            continue
        }
        set sum 0.0
        set weight 0
        foreach {d nf} $dist($net) {
            set sum [expr {$sum + $d * $nf}]
            incr weight $nf
        }
        if {$sum / $weight < $halflen / 2.0} {
            lappend inner $net
        } else {
            lappend edge $net
        }
    }
    # The n wires of split pairs come last, away from their p partners
    foreach net $inner {
        if {[info exists split($net)]} { lappend inner [mirror_net $net] }
    }
    foreach net [lreverse $halved] {
        if {$net in $wired} { set inner [linsert $inner 0 $net] }
    }
    set shared {}
    foreach net [concat $order_centre $wired] {
        if {$net eq "-"} {
            lappend shared ""
        } elseif {$net in $wired && [side $net] eq "c" && $net ni $shared && $net ni $inner
                && ($net in {vss vdd} || $net ni $edge)} {
            lappend shared $net
        }
    }
    if {"vss" ni $shared} { lappend shared vss }
    if {"vdd" ni $shared} { lappend shared vdd }

    # Channel wires and x plan
    # The input wire takes the centre slot nearest its pad place, 8.2 um from
    # the axis, where the core expects the input pins.
    set others [lsearch -all -inline -not -exact $inner inp]
    set slots {}
    foreach net $others i [spread $others] {
        while {[llength $slots] < $i} { lappend slots "" }
        lappend slots $net
    }
    set total [expr {[llength $slots] + 1}]
    set k [expr {max(0, int(round($total + ([llength $shared] - 1) / 2.0 - $input_offset / $pitch)))}]
    set inner_slots [linsert $slots $k inp]
    set x0 0.8
    set ncentre [expr {2 * [llength $inner_slots] + [llength $shared]}]
    set slot [spread $edge]
    set row_x0 [g [expr {$x0 + $pitch * [lindex $slot end] + 1.2}]]
    set centre_x0 [g [expr {$row_x0 + $halflen + 1.2}]]
    set axis [g [expr {$centre_x0 + $pitch * ($ncentre - 1) / 2.0}]]
    set cell_w [g [expr {2 * $axis}]]
    array unset wx
    foreach net $edge i $slot {
        set x [g [expr {$x0 + $pitch * $i}]]
        lappend wx($net) $x
        lappend wx([mirror_net $net]) [g [expr {2 * $axis - $x}]]
    }
    set i 0
    foreach net [concat $inner_slots $shared] {
        set x [g [expr {$centre_x0 + $pitch * $i}]]
        incr i
        if {$net eq ""} continue
        lappend wx($net) $x
        if {[side $net] ne "c" || $net in $halved} {
            lappend wx([mirror_net $net]) [g [expr {2 * $axis - $x}]]
        }
    }

    # Chunks of both halves with their stripe nets, and track extents
    set rowdata {}
    foreach row $rows {
        lassign $row kind placed
        set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
        set items {}
        set next [lrange $placed 1 end]
        foreach c $placed after $next {
            lassign $c name type w l nf x turned
            set cw [chunk_width $nf $l]

            # Gate strap joined to the next chunk inwards
            set join {}
            lassign $after inward - - - - x_in
            if {$name ne "dummy" && $inward ni {"" dummy}
                    && [lindex [dev $name] 4] in $strapped
                    && [lindex [dev $name] 4] eq [lindex [dev $inward] 4]} {
                set join [list [expr {$row_x0 + $x + $cw - 0.31}] [expr {$row_x0 + $x_in + 0.31}]]
            }

            foreach mirrored {0 1} {
                if {$mirrored} {
                    set left [g [expr {2 * $axis - ($row_x0 + $x + $cw)}]]
                    set n [expr {$name eq "dummy" ? "dummy" : [mirror_dev $name]}]
                    set bridge [lmap v [lreverse $join] {g [expr {2 * $axis - $v}]}]
                } else {
                    set left [g [expr {$row_x0 + $x}]]
                    set n $name
                    set bridge [lmap v $join {g $v}]
                }
                if {$n eq "dummy"} {
                    set d $rail
                    set s $rail
                    set gate $rail
                } else {
                    lassign [dev $n] type w l d gate s
                }
                set stripes {}
                for {set k 0} {$k <= $nf} {incr k} {
                    lappend stripes [expr {$k % 2 ? $d : $s}]
                }
                if {$turned} { set stripes [lreverse $stripes] }
                if {$mirrored} { set stripes [lreverse $stripes] }
                lappend items [list $n $type $w $l $nf $left $stripes $gate \
                    [expr {$mirrored ? "R" : "L"}] $bridge]
            }
        }

        array unset pts
        foreach it $items {
            lassign $it n type w l nf left stripes gate half bridge
            set k 0
            foreach net $stripes {
                lappend pts(t,$net,[track_half $net $half]) \
                    [g [expr {$left + 0.145 + $k * ($l + 0.29)}]]
                incr k
            }
            if {$n ne "dummy" && $bridge eq ""} {
                set j [expr {$nf / 2}]
                lappend pts(b,$gate,[track_half $gate $half]) \
                    [g [expr {$left + 0.29 + $j * ($l + 0.29) + $l / 2.0}]]
            }
        }
        # Link of a split pair in the first row that holds it
        foreach net [array names split] {
            if {[side $net] eq "p" && ![info exists linked($net)]
                    && [llength [array names pts *,$net,*]] > 0} {
                foreach n [list $net [mirror_net $net]] {
                    set pts(t,$n,K) {}
                    set linked($n) 1
                }
            }
        }
        # Link of a halved net below the first row that has it on a gate,
        # where its stubs of both halves join the link
        foreach net $halved {
            if {![info exists linked($net)] && [info exists pts(b,$net,L)]} {
                set pts(b,$net,K) [concat $pts(b,$net,L) $pts(b,$net,R)]
                unset pts(b,$net,L) pts(b,$net,R)
                set linked($net) 1
            }
        }

        # Tracks, each reaching the net's wires on its own half
        set tracks {}
        foreach key [lsort [array names pts]] {
            lassign [split $key ,] where net half
            set xs $pts($key)
            if {[info exists wx($net)] && $net in $wired} {
                foreach x $wx($net) {
                    if {$half in {X K} || ($half eq "L") == ($x < $axis)} {
                        lappend xs $x
                    }
                }
            }
            set lo [tcl::mathfunc::min {*}$xs]
            set hi [tcl::mathfunc::max {*}$xs]
            lappend tracks [list $where $net $half $lo $hi]
        }
        array unset index
        array unset used
        # First fit from the device outwards, quiet nets first, then in the
        # order p, shared, n, so that a shared track lies between the two
        # nets of a pair. The mirror gate goes ahead of the quiet pairs. Tracks
        # on the right half take the index of their mirror image.
        set ordered {}
        foreach first {1 0} {
            foreach rank [expr {$first ? {c p n} : {p c n}}] {
                foreach t $tracks {
                    lassign $t where net half
                    if {$half ne "R" && [side $net] eq $rank
                            && ($net in $quiet) == $first} {
                        lappend ordered $t
                    }
                }
            }
        }
        foreach t $ordered {
            lassign $t where net half lo hi
            set cross [expr {$half in {X K}}]
            # A split n net keeps at least one track from its p partner
            set partner -10
            if {$half eq "L" && [side $net] eq "n"
                    && [info exists index($where,[mirror_net $net],L)]} {
                set partner $index($where,[mirror_net $net],L)
            }
            set mlo [expr {2 * $axis - $hi}]
            set mhi [expr {2 * $axis - $lo}]
            # A quiet net also claims the slots on either side of its own.
            # Below a row this keeps slot 0 free, so that its track does not
            # run along the other gate straps.
            set reach [clearance $net]
            set i [expr {$where eq "b" ? $reach : 0}]
            while 1 {
                set ok [expr {abs($i - $partner) > 1}]
                for {set j [expr {$i - $reach}]} {$ok && $j <= $i + $reach} {incr j} {
                    if {![info exists used($where,$j)]} continue
                    foreach span $used($where,$j) {
                        lassign $span a b
                        if {$lo < $b + 0.7 && $hi > $a - 0.7} { set ok 0; break }
                        if {!$cross && $mlo < $b + 0.7 && $mhi > $a - 0.7} { set ok 0; break }
                    }
                }
                if {$ok} break
                incr i
            }
            set index($where,$net,$half) $i
            for {set j [expr {$i - $reach}]} {$j <= $i + $reach} {incr j} {
                lappend used($where,$j) [list $lo $hi]
                if {!$cross} { lappend used($where,$j) [list $mlo $mhi] }
            }
        }
        foreach t $tracks {
            lassign $t where net half lo hi
            if {$half eq "R"} {
                set index($where,$net,R) $index($where,[mirror_net $net],L)
            }
        }
        set ntop 0
        set nbot 0
        foreach key [array names index] {
            lassign [split $key ,] where
            if {$where eq "t"} {
                set ntop [expr {max($ntop, $index($key) + 1)}]
            } else {
                set nbot [expr {max($nbot, $index($key) + 1)}]
            }
        }
        lappend rowdata [list $kind $items $tracks [array get index] $ntop $nbot]
    }

    # Rows bottom up
    set y 2.6
    set rowy {}
    set wirepts {}
    set ybase_p ""
    foreach rd $rowdata {
        lassign $rd kind items tracks idx ntop nbot
        array unset index
        array set index $idx
        if {$kind eq "p" && $ybase_p eq ""} {
            set y [g [expr {$y + 0.6}]]
            set ybase_p $y
        }
        set ytap [g [expr {$y + 0.25}]]
        set ygate0 [g [expr {$y + 0.65}]]
        set ydev [g [expr {$ygate0 + $pitch * max(0, $nbot - 1) + 0.26}]]
        set top 0
        foreach it $items {
            lassign $it n type w l
            set t [expr {$ydev + ($kind eq "n" ? 0.44 : 0.485) + $w + 0.13}]
            if {$t > $top} { set top $t }
        }
        set ysd0 [g [expr {$top + 0.32}]]

        # Tap strip
        if {$kind eq "n"} {
            set tap psd; set tapc psc; set rail vss
        } else {
            set tap nsd; set tapc nsc; set rail vdd
        }
        rect $tap 0.3 [expr {$ytap - 0.25}] [expr {$cell_w - 0.3}] [expr {$ytap + 0.25}]
        rect $tapc 0.5 [expr {$ytap - 0.085}] [expr {$cell_w - 0.5}] [expr {$ytap + 0.085}]
        rect li 0.4 [expr {$ytap - 0.165}] [expr {$cell_w - 0.4}] [expr {$ytap + 0.165}]
        foreach x $wx($rail) {
            rect mcon [expr {$x - 0.085}] [expr {$ytap - 0.085}] [expr {$x + 0.085}] [expr {$ytap + 0.085}]
            lappend wirepts [list $rail $x $ytap]
        }

        # Devices, gate straps and stripes
        set k 0
        foreach it $items {
            lassign $it n type w l nf left stripes gate half bridge
            set inst [format "%s_%d_%d" [expr {$n eq "dummy" ? "D" : $n}] [llength $rowy] $k]
            incr k
            # The pfet generator's cell box is its own n-well, 0.18 wider than
            # the diffusion on each side and 0.015 below the gate contacts.
            if {$kind eq "p"} {
                set bx [expr {$left - 0.18}]
                set by [expr {$ydev - 0.015}]
            } else {
                set bx $left
                set by $ydev
            }
            # Devices on a quiet drain or source net get no metal1 over their
            # diffusion stripes, only one contact at the top end of each,
            # because full stripes doubled the drain to source capacitance.
            set cover 100
            foreach net $stripes {
                if {$n ne "dummy" && $net in $quiet} { set cover 0 }
            }
            box values [u $bx] [u $by] [u $bx] [u $by]
            magic::gencell sky130::sky130_fd_pr__$type $inst w $w l $l nf $nf m 1 \
                guard 0 topc 0 botc 1 full_metal 1 viasrc $cover viadrn $cover viagate 100
            set cw [chunk_width $nf $l]
            set sy1 [expr {$ydev + 0.05}]
            set sy2 [expr {$ydev + 0.28}]
            rect metal1 [expr {$left + 0.31}] $sy1 [expr {$left + $cw - 0.31}] $sy2
            set dtop [expr {$ydev + ($kind eq "n" ? 0.44 : 0.485) + $w}]
            # A dummy's gate strap is tied to its own first stripe on the rail.
            if {$n eq "dummy"} {
                rect metal1 [expr {$left + 0.03}] $sy1 [expr {$left + 0.26}] [expr {$ydev + 0.6}]
                rect metal1 [expr {$left + 0.03}] $sy1 [expr {$left + 0.4}] $sy2
            } elseif {$bridge ne ""} {
                rect metal1 [lindex $bridge 0] $sy1 [lindex $bridge 1] $sy2
            } else {
                set j [expr {$nf / 2}]
                set xg [g [expr {$left + 0.29 + $j * ($l + 0.29) + $l / 2.0}]]
                set th [track_half $gate $half]
                if {![info exists index(b,$gate,$th)]} { set th K }
                set yt [expr {$ygate0 + $pitch * ($nbot - 1 - $index(b,$gate,$th))}]
                vwire metal1 $xg $yt $sy1 [wire_width $gate]
                via1 $xg $yt
            }
            set s 0
            foreach net $stripes {
                set xs [g [expr {$left + 0.145 + $s * ($l + 0.29)}]]
                set yt [expr {$ysd0 + $pitch * $index(t,$net,[track_half $net $half])}]
                set h [expr {$net in $quiet ? 0.07 : 0.115}]
                rect metal1 [expr {$xs - $h}] [expr {$dtop - 0.1}] [expr {$xs + $h}] $yt
                if {$cover == 0} {
                    rect mcon   [expr {$xs - 0.085}] [expr {$dtop - 0.27}] [expr {$xs + 0.085}] [expr {$dtop - 0.1}]
                    rect metal1 [expr {$xs - 0.115}] [expr {$dtop - 0.35}] [expr {$xs + 0.115}] [expr {$dtop - 0.02}]
                }
                via1 $xs $yt
                incr s
            }
        }

        # Tracks
        foreach t $tracks {
            lassign $t where net half lo hi
            if {$where eq "t"} {
                set yt [expr {$ysd0 + $pitch * $index(t,$net,$half)}]
            } else {
                set yt [expr {$ygate0 + $pitch * ($nbot - 1 - $index(b,$net,$half))}]
            }
            hwire metal2 $lo $hi $yt [wire_width $net]
            if {[info exists wx($net)] && $net in $wired} {
                foreach x $wx($net) {
                    if {$x >= $lo - 0.01 && $x <= $hi + 0.01} {
                        via1 $x $yt
                        lappend wirepts [list $net $x $yt]
                    }
                }
            }
        }
        lappend rowy [list $kind $y]
        set y [g [expr {$ysd0 + $pitch * max(0, $ntop - 1) + 0.16 + 0.2}]]
    }
    set rows_top $y

    # Wells
    rect nwell 0 [expr {$ybase_p - 0.45}] $cell_w [expr {$rows_top + 0.2}]

    # Pad rows, each pad at least 2 um from the next in its row
    array unset taken
    set nrows 1
    foreach net {vb1 vb0 iz vcp inp outp} {
        set nets [list $net]
        if {[side $net] eq "p"} { lappend nets [mirror_net $net] }
        set r 0
        while 1 {
            set ok 1
            foreach n $nets {
                set x [lindex $wx($n) 0]
                if {[info exists taken($r)]} {
                    foreach other $taken($r) {
                        if {abs($other - $x) < 2.0} { set ok 0 }
                    }
                }
            }
            if {$ok} break
            incr r
        }
        foreach n $nets {
            set x [lindex $wx($n) 0]
            lappend taken($r) $x
            set padx($n) $x
            set padrow($n) $r
        }
        set nrows [expr {max($nrows, $r + 1)}]
    }
    set ypad0 [g [expr {$rows_top + 1.2}]]
    set yrail [g [expr {$ypad0 + 2.2 * ($nrows - 1) + 1.6}]]
    set cell_h [g [expr {$yrail + 2.0}]]
    foreach n [array names padx] {
        set pady($n) [g [expr {$ypad0 + 2.2 * $padrow($n)}]]
        lappend wirepts [list $n $padx($n) [expr {$pady($n) - 0.45}]]
    }

    # Rails
    rect metal2 0 0 $cell_w 2.0
    rect metal2 0 $yrail $cell_w $cell_h
    foreach x $wx(vss) {
        lappend wirepts [list vss $x 0.5]
        foreach yv {0.5 1.0 1.5} { via1 $x $yv }
    }
    foreach x $wx(vdd) {
        lappend wirepts [list vdd $x [expr {$yrail + 1.5}]]
        foreach yv {0.5 1.0 1.5} { via1 $x [expr {$yrail + $yv}] }
    }

    # Channel wires
    array unset wspan
    foreach p $wirepts {
        lassign $p net x yv
        set key $net,$x
        if {![info exists wspan($key)]} {
            set wspan($key) [list $yv $yv]
        } else {
            lassign $wspan($key) a b
            set wspan($key) [list [expr {min($a, $yv)}] [expr {max($b, $yv)}]]
        }
    }
    foreach key [array names wspan] {
        lassign [split $key ,] net x
        lassign $wspan($key) a b
        vwire metal1 $x $a $b [wire_width $net]
    }

    # Supply pads and signal pads in port order
    foreach yv [list 1.0 [expr {$yrail + 1.0}]] name {vss vdd} {
        set x $axis
        rect via2   [expr {$x - 0.3}] [expr {$yv - 0.3}] [expr {$x + 0.3}] [expr {$yv + 0.3}]
        rect metal3 [expr {$x - 0.8}] [expr {$yv - 0.8}] [expr {$x + 0.8}] [expr {$yv + 0.8}]
        set padx($name) $x
        set pady($name) $yv
    }
    foreach name $ports {
        if {$name in {vdd vss}} {
            label_pad $name $padx($name) $pady($name)
        } else {
            pad $name $padx($name) $pady($name)
        }
    }

    select top cell
    foreach p $pins {
        lassign $p name x yv
        puts [format "PIN %s %.3f %.3f" $name $x $yv]
    }
    puts [format "SIZE %.3f %.3f" $cell_w $cell_h]
}

# Mirror, cascode, divider cascode and output cascode sizes default to those of eq_gm
proc eqgm::make {cell sinks {mirror {0.42 0.4}} {cascode 0.5} {divider {4.125 0.55}} {output 0.5}} {
    cellname rename (UNNAMED) $cell
    snap internal
    draw $cell $sinks $mirror $cascode $divider $output
    save $cell
    gds write $cell.gds
}

if {![info exists ::eqgm_library]} {
    eqgm::make eq_gm 36
    quit -noprompt
}
