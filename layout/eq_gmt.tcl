# ---------------------------------------------------------------------------
# eq_gmt.tcl   Tunable input transconductor G_1b, slice array
# ---------------------------------------------------------------------------

# A caller that sets gmt_mode to slice gets a test cell of one group-0 slice
# between dummy slices
if {![info exists gmt_mode]} { set gmt_mode full }

snap internal
set cell [expr {$gmt_mode eq "slice" ? "eq_gmt_slice" : "eq_gmt"}]
cellname rename (UNNAMED) $cell
load $cell

# ---------------------------------------------------------------------------
# Geometry helpers in um, painted on the 5 nm internal grid
# ---------------------------------------------------------------------------

proc grid {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x2 < $x1} { lassign [list $x1 $x2] x2 x1 }
    if {$y2 < $y1} { lassign [list $y1 $y2] y2 y1 }
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

# Wiring rules
set TW   0.26   ;# met1 track and met2 line width
set TP   0.42   ;# track and line pitch
set LIW  0.17   ;# li1 stub width
set GAP  0.45   ;# device to device in a row
set RGAP 1.10   ;# rotated long devices
set XM   0.40   ;# slice edge to first device
set RH   2.00   ;# supply rail height
set PADW 1.60   ;# met3 pad

# ---------------------------------------------------------------------------
# Slice contents
# ---------------------------------------------------------------------------
# Item forms: {tap} | {dev NAME MODEL W L NF S G D [grp]} | {rot NAME MODEL W L S G D [grp]}
# @S is the half (p or n), @G the group.  Group-level devices (grp) are real in
# one slice of their group only and drawn as shorted dummies elsewhere.

# Rows are listed from the bottom up and the items of a half from the outside
# in.  The halves are packed against the slice axis, and the offset pairs MS,
# MO and MTI are the innermost devices of their rows, so each p device sits
# next to its n mirror image.  NK holds the rows of the mirror bank, which
# spans the middle of the array and is drawn apart from the slices.
set rows {
    {NBAND band N {}}
    {NC rot {
        {tap}
        {rot ST0 nfet_01v8_lvt 0.42 16 vss vb0 st0@S@G}
        {rot ST1 nfet_01v8_lvt 0.42 8  vss vb0 st1@S@G}
        {rot ST2 nfet_01v8_lvt 0.42 8  vss vb0 st2@S@G}
    } {
        {rot QN nfet_01v8_lvt 0.42 16 vss vb0 sense@G grp}
    }}
    {NE n {
        {tap}
        {dev SE0 nfet_01v8 0.525 0.5  1 st0@S@G sense@G vcn@S@G grp}
        {dev SE1 nfet_01v8 0.525 0.5  1 st1@S@G sense@G a0@S@G grp}
        {dev SE2 nfet_01v8 0.525 0.5  1 st2@S@G vcn@S@G servo@S@G grp}
    } {}}
    {NB n {
        {tap}
        {dev C1  nfet_01v8 4.125 0.55 1 d1@S@G vcn@S@G vcn@S@G}
        {dev C0  nfet_01v8 4.125 0.55 1 d0@S@G vcn@S@G a0@S@G}
        {dev CI  nfet_01v8 4.125 0.55 1 di@S@G vcn@S@G servo@S@G}
    } {}}
    {NA n {
        {tap}
        {dev T1  nfet_01v8_lvt 0.69 1   1 vss vb1 d1@S@G}
        {dev T0  nfet_01v8_lvt 0.69 1   1 vss vb0 d0@S@G}
        {dev TI  nfet_01v8_lvt 0.69 1   1 vss in@S di@S@G}
    } {}}
    {NK bank n {}}
    {XBAND band X {}}
    {PE p {
        {tap}
        {dev OC  pfet_01v8_lvt 0.525 0.5 4 o@S@G vcp out@S}
        {dev O   pfet_01v8     0.66  0.5 4 vdd servo@S@G o@S@G}
    } {}}
    {PS p {
        {tap}
        {dev SC  pfet_01v8_lvt 1.05  0.5 1 di@S@G vcp s@S@G}
        {dev S   pfet_01v8     0.66  0.5 2 vdd servo@S@G s@S@G}
    } {}}
    {PF p {
        {tap}
        {dev QP  pfet_01v8     0.525 0.35 1 vdd sense@G servo@S@G grp}
        {dev QA  pfet_01v8     0.525 0.35 1 vdd sense@G a0@S@G grp}
    } {
        {dev ZD  pfet_01v8_lvt 1.25 2 1 vdd iz@G zd@G}
        {dev ZDC pfet_01v8_lvt 1.25 2 1 zd@G vcp iz@G}
        {dev QS  pfet_01v8_lvt 1.25 2 1 vdd iz@G sense@G}
    }}
    {PD p {
        {tap}
        {dev MC1 pfet_01v8_lvt 1.25 0.5 1 vcn@S@G vcp m1@S@G}
        {dev MC0 pfet_01v8_lvt 1.25 0.5 1 a0@S@G vcp m0@S@G}
        {dev MCI pfet_01v8_lvt 1.25 0.5 1 servo@S@G vcp mi@S@G}
        {dev MI  pfet_01v8_lvt 2.5  4   1 mi@S@G a0@S@G vdd}
    } {}}
    {PC p {
        {tap}
        {dev M1  pfet_01v8_lvt 2.5 4 1 vdd a0@S@G m1@S@G}
        {dev M0  pfet_01v8_lvt 2.5 4 1 vdd a0@S@G m0@S@G}
    } {}}
    {PB p {
        {tap}
        {dev ZC  pfet_01v8_lvt 1.25 2 4 z@S@G vcp d1@S@G}
    } {}}
    {PA p {
        {tap}
        {dev Z   pfet_01v8_lvt 1.25 2 4 vdd iz@G z@S@G}
    } {}}
    {PBAND band P {}}
}

# Array slots.  Group 4 takes the outer odd and inner even slots, group 3 the
# slots 2 6 11 15, group 2 the slots 4 13, groups 1 and 0 the two centre
# slots, so every group centroid is at the array centre or half a slot from it.
# Slot 0 and the last slot are dummy slices.
if {$gmt_mode eq "slice"} {
    set slotgroup {d 0 d d}
} else {
    set slotgroup {d 4 3 4 2 4 3 4 1 0 4 3 4 2 4 3 4 d}
}
set nslot [llength $slotgroup]

# Group-level devices sit in the slice of each group nearest the centre
array set host {}
array set hostd {}
array set gcount {}
for {set i 0} {$i < $nslot} {incr i} {
    set g [lindex $slotgroup $i]
    if {$g eq "d"} continue
    set dist [expr {abs($i - ($nslot - 1) / 2.0)}]
    if {![info exists host($g)] || $dist < $hostd($g)} {
        set host($g) $i
        set hostd($g) $dist
    }
    incr gcount($g)
}

# Ports in the schematic's order
set ports {vdd vss inp inn outp outn vb1 vb0 iz4 iz3 iz2 iz1 iz0 vcp}

# Pads of the signal ports: {net slot half}
if {$gmt_mode eq "slice"} {
    set padplan {{inp 0 p} {outp 0 n} {iz0 1 p} {vcp 1 n} {vb1 2 p} {vb0 2 n} {inn 3 p} {outn 3 n}}
} else {
    set padplan {
        {inp 2 p} {outp 4 p} {iz4 6 p} {iz3 7 p} {iz2 8 p} {vcp 9 p}
        {vb1 8 n} {vb0 9 n} {iz1 10 n} {iz0 11 n} {outn 13 n} {inn 15 n}
    }
}

# ---------------------------------------------------------------------------
# Device geometry in the frame: x from the diffusion's left edge, y from the
# poly's bottom edge (gate contacts at the bottom)
# ---------------------------------------------------------------------------

proc ispmos {model} { return [string match pfet* $model] }

proc devdx {l nf} { return [expr {$nf * ($l + 0.29) + 0.29}] }

proc diffbot {model} { return [expr {[ispmos $model] ? 0.485 : 0.44}] }

proc devtop {model w} { return [expr {[diffbot $model] + $w + 0.13}] }

proc itemwidth {item} {
    global RGAP
    switch [lindex $item 0] {
        tap { return 0.50 }
        dev { lassign $item kind name model w l nf; return [devdx $l $nf] }
        rot { lassign $item kind name model w l; return [expr {$w + 0.57}] }
    }
}

proc itemtop {item} {
    switch [lindex $item 0] {
        tap { return 1.0 }
        dev { lassign $item kind name model w; return [devtop $model $w] }
        rot { lassign $item kind name model w l; return [devdx $l 1] }
    }
}

# Terminals as {channel key x y}, channel g below the row or s above it
proc devterms {item fx fy mirror} {
    lassign $item kind name model w l nf ns ng nd
    set pitch [expr {$l + 0.29}]
    set out {}
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 == 0 ? $ns : $nd}]
        set kk [expr {$mirror ? $nf - $k : $k}]
        set x [expr {$fx + 0.145 + $kk * $pitch}]
        lappend out [list s $net $x [expr {$fy + [diffbot $model] + 0.10}]]
    }
    set j [expr {$nf / 2}]
    set jj [expr {$mirror ? $nf - 1 - $j : $j}]
    set xg [expr {$fx + 0.29 + $l / 2.0 + $jj * $pitch}]
    lappend out [list g $ng $xg [expr {$fy + 0.25}]]
    return $out
}

# Rotated devices: the drain strip on top, the source at the bottom, and the
# gate contact on the side away from the axis (left when turned by 90)
proc rotterms {item fx fy mirror} {
    lassign $item kind name model w l ns ng nd
    set dx [devdx $l 1]
    set hp [expr {$w + 0.57}]
    if {$mirror} {
        set xd [expr {$fx + 0.13 + $w / 2.0}]
        set xg [expr {$fx + $hp + 0.265}]
    } else {
        set xd [expr {$fx + 0.44 + $w / 2.0}]
        set xg [expr {$fx - 0.265}]
    }
    set out {}
    lappend out [list s $nd $xd [expr {$fy + $dx - 0.145}]]
    lappend out [list g $ns $xd [expr {$fy + 0.145}]]
    lappend out [list s $ng $xg [expr {$fy + $l + 0.12}]]
    return $out
}

# Row layout from x0 on.  A rotated device keeps 0.35 um free on its left
# for the li1 jog of its gate.
proc rowplace {items x0} {
    global GAP RGAP
    set x $x0
    set out {}
    foreach it $items {
        if {[lindex $it 0] eq "rot"} {
            set x [expr {$x + 0.35}]
            set gap $RGAP
        } else {
            set gap $GAP
        }
        lappend out [list $it $x]
        set x [expr {$x + [itemwidth $it] + $gap}]
    }
    if {[llength $items] > 0} { set x [expr {$x - $gap}] }
    return [list $out $x]
}

# ---------------------------------------------------------------------------
# Track keys of every channel
# ---------------------------------------------------------------------------

proc railof {type} { return [expr {$type eq "p" ? "vdd" : "vss"}] }

proc sidekey {k} { return [string match *@S* $k] }

array set chan {}
set minwidth 0.0
foreach row $rows {
    lassign $row rname type items citems
    if {$type in {band bank}} continue
    set rail [railof $type]
    set chan($rname,g) [list $rail]
    set chan($rname,s) [list $rail]
    lassign [rowplace $items $XM] placed hx
    lassign [rowplace $citems 0.0] placed cx
    set minwidth [expr {max($minwidth, 2.0 * $hx + $cx + 2.0 * $GAP)}]
    foreach it [concat $items $citems] {
        switch [lindex $it 0] {
            tap { set terms [list [list [expr {$type eq "rot" ? "g" : "s"}] [railof $type] 0 0]] }
            dev { set terms [devterms $it 0 0 0] }
            rot { set terms [rotterms $it 0 0 0] }
        }
        foreach t $terms {
            lassign $t ch key
            if {[lsearch -exact $chan($rname,$ch) $key] < 0} { lappend chan($rname,$ch) $key }
        }
    }
}

# Keys in order of first use, and the region that uses each
set allkeys {}
array set inP {}
array set inN {}
foreach row $rows {
    lassign $row rname type
    if {$type in {band bank}} continue
    foreach ch {g s} {
        foreach key $chan($rname,$ch) {
            if {[lsearch -exact $allkeys $key] < 0} { lappend allkeys $key }
            if {$type eq "p"} { set inP($key) 1 } else { set inN($key) 1 }
        }
    }
}

proc netname {key side g} { return [string map [list @S $side @G $g] $key] }

set globals {vcp vb1 vb0 out@S in@S}
set groups {}
foreach g [lsort [array names gcount]] { lappend groups $g }

# Three bands of group tracks.  A net of the p rows only runs in the band
# above them and one of the n rows only in the band at the bottom, so the
# middle band holds only the nets that cross from n to p, and the lines that
# cross it (servo, d1, di among them) stay short.  The pad nets and the d0
# nets stay in the middle band, next to their rows or pad lines.  The bottom
# band is below NC, because NE's taps must stay within 15 um of the long ST
# devices.
set middle {in@S out@S vb0 vb1 d0@S@G}
set bandlist {}
array set bandof {N {} X {} P {}}
foreach key $allkeys {
    if {$key in {vdd vss}} continue
    set p [info exists inP($key)]
    set n [info exists inN($key)]
    set cls [expr {$p && !$n ? "P" : ($n && !$p ? "N" : "X")}]
    if {$key in $middle} { set cls X }
    if {[string match *@G* $key]} {
        set gl {}
        foreach g $groups {
            if {$key eq "iz@G" || $gcount($g) > 1} { lappend gl $g }
        }
    } elseif {$key in $globals} {
        set gl {-}
    } else {
        continue
    }
    set sl [expr {[sidekey $key] ? {p n} : {c}}]
    foreach g $gl {
        foreach sd $sl {
            lappend bandlist [list $key $sd $g]
            lappend bandof($cls) [list $key $sd $g]
        }
    }
}

# The tracks of the sensitive nets run on met3 at a wide pitch, as p and n
# pairs spread out from the middle band: the nets of the n rows below it and
# those of the p rows above, in the order listed, so each track stays within
# the height that its lines span anyway.
set below {out@S in@S d0@S@G}
set above {di@S@G servo@S@G d1@S@G}
set upper [concat $below $above]
set HP 2.40
set lo {}
foreach b $bandof(X) {
    if {[lindex $b 0] ni $upper} { lappend lo $b }
}
array set upperk {}
foreach keys [list $below $above] dir {-1 1} {
    set k 0.5
    foreach key $keys {
        foreach b $bandof(X) {
            if {[lindex $b 0] ne $key} continue
            set upperk([join $b ,]) [expr {$dir * $k}]
            set k [expr {$k + 1}]
        }
    }
}
set bandof(X) $lo

set nband [llength $bandlist]

# Tracks of the bank channels, bottom to top.  The shared channel of the n
# rows takes the cascode drains low and the mirror sources high, and the
# drain of one device and the source of the other meet on the middle tracks.
# outp and outn lie three tracks apart with the short cmg pieces between
# them, and empty tracks (-) keep them from the sink nodes.
set bankmid  {nsp - outp cmg - outn - nsn nd vss}
set bankcopy {kcmg kp kn kvdd}
set bankgate {servop servon}

# Bank units as {model W L}
set MUNIT  {nfet_01v8     0.42  0.4}
set CUNIT  {nfet_01v8_lvt 1.26  0.5}
set KCUNIT {pfet_01v8_lvt 0.525 0.5}
set KUNIT  {pfet_01v8     0.66  0.5}

# Vertical plan, bottom to top
set y [expr {$RH + 0.6}]
array set rowy {}
array set tracky {}
foreach row $rows {
    lassign $row rname type items citems
    if {$type eq "band"} {
        set tracks [lreverse $bandof($items)]
        set b0 [expr {$y + 0.4}]
        set k 0
        foreach b $tracks {
            set bandy([join $b ,]) [expr {$b0 + $k * $TP}]
            incr k
        }
        set b1 [expr {$b0 + ([llength $tracks] - 1) * $TP}]
        if {$items eq "X"} {
            lassign [list $b0 $b1] bandy0 bandy1
            foreach n [array names upperk] {
                set bandy($n) [expr {($b0 + $b1) / 2.0 + $upperk($n) * $HP}]
            }
        }
        set y [expr {$b1 + 0.7}]
        continue
    }
    if {$type eq "bank"} {
        # cascodes with their gates down, the shared channel, the mirror
        # devices with their gates up, and over them in an n-well island the
        # copy cascodes with their gates down and the copies with their gates
        # up.  The mirror gates keep 0.6 um from the vss track, and an empty
        # track lies between the cmg and vcp tracks.
        set bank(vb1) [expr {$y + 0.40}]
        set bank(fyc) [expr {$bank(vb1) + 0.45}]
        set t [expr {$bank(fyc) + [devtop {*}[lrange $CUNIT 0 1]] + 0.45}]
        foreach key $bankmid {
            set bank($key) $t
            set t [expr {$t + $TP}]
        }
        set bank(fym) [expr {$bank(vss) + 0.60}]
        set bank(gate) [expr {$bank(fym) + [devtop {*}[lrange $MUNIT 0 1]] + 0.45}]
        set bank(vcp) [expr {$bank(gate) + 2 * $TP}]
        set bank(fykc) [expr {$bank(vcp) + 0.45}]
        set t [expr {$bank(fykc) + 1.16 + 0.45}]
        foreach key $bankcopy {
            set bank($key) $t
            set t [expr {$t + $TP}]
        }
        set bank(fyk) [expr {$bank(kvdd) + 0.45}]
        set t [expr {$bank(fyk) + 1.29 + 0.45}]
        foreach key $bankgate {
            set bank($key) $t
            set t [expr {$t + $TP}]
        }
        set y [expr {$t - $TP + 0.40 + 0.30}]
        continue
    }
    set ng [llength $chan($rname,g)]
    set fy [expr {$y + 0.40 + ($ng - 1) * $TP + 0.45}]
    set k 0
    foreach key $chan($rname,g) {
        set tracky($rname,g,$key) [expr {$fy - 0.45 - $k * $TP}]
        incr k
    }
    set top 0.0
    foreach it [concat $items $citems] { set top [expr {max($top, [itemtop $it])}] }
    set rowy($rname) $fy
    set rtop [expr {$fy + $top}]
    set k 0
    foreach key $chan($rname,s) {
        set tracky($rname,s,$key) [expr {$rtop + 0.45 + $k * $TP}]
        incr k
    }
    set y [expr {$rtop + 0.45 + ([llength $chan($rname,s)] - 1) * $TP + 0.40 + 0.30}]
}
set pady [expr {$y + 0.3 + $PADW / 2.0}]
set height [expr {$pady + $PADW / 2.0 + 0.6 + $RH}]
set height [expr {ceil($height * 10.0) / 10.0}]
set vddy0 [expr {$height - $RH}]

# ---------------------------------------------------------------------------
# Line slots
# ---------------------------------------------------------------------------

# Every key has one met2 line in each half (or one at the centre).  Keys
# whose spans do not overlap share a slot.
array set span {}
foreach n [array names tracky] {
    lassign [split $n ,] rname ch key
    set yv $tracky($n)
    if {![info exists span($key)]} { set span($key) [list $yv $yv] }
    lassign $span($key) a b
    set span($key) [list [expr {min($a, $yv)}] [expr {max($b, $yv)}]]
}
foreach b $bandlist {
    set key [lindex $b 0]
    set yv $bandy([join $b ,])
    lassign $span($key) a c
    set span($key) [list [expr {min($a, $yv)}] [expr {max($c, $yv)}]]
}
set span(vdd) [list [lindex $span(vdd) 0] $height]
set span(vss) [list 0.0 [lindex $span(vss) 1]]
set span(pad) [list [expr {$bandy0 - 0.3}] $height]

# Lines that reach into the bank rows to tie its tracks
foreach {key y} [list vss $bank(vss) out@S $bank(outp) vcp $bank(vcp) vdd $bank(kvdd)] {
    lassign $span($key) a b
    set span($key) [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
}

proc overlaps {key other} {
    global span
    lassign $span($key) a b
    lassign $span($other) c d
    return [expr {!($b + 0.6 < $c || $d + 0.6 < $a)}]
}

# The lines that run beside the sensitive ones over most of the slice (vcn,
# a0, the pad lines) and the sensitive lines themselves take no neighbouring
# slots where they run at the same height.  The pad lines are only in some
# slices, and beside a sensitive line they would make its p and n nets differ.
set apart [concat $upper pad vcn@S@G a0@S@G]

proc assignslots {keys} {
    global apart
    set slots {}
    array set slot {}
    foreach key $keys {
        set i 0
        while 1 {
            set ok 1
            if {$i < [llength $slots]} {
                foreach other [lindex $slots $i] {
                    if {[overlaps $key $other]} { set ok 0; break }
                }
            }
            if {$ok && $key in $apart} {
                foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                    if {$j < 0 || $j >= [llength $slots]} continue
                    foreach other [lindex $slots $j] {
                        if {$other in $apart && [overlaps $key $other]} { set ok 0 }
                    }
                }
            }
            if {$ok} break
            incr i
        }
        while {[llength $slots] <= $i} { lappend slots {} }
        lset slots $i [concat [lindex $slots $i] [list $key]]
        set slot($key) $i
    }
    return [list [llength $slots] [array get slot]]
}

set hkeys {vdd vss pad}
set ckeys {}
foreach key $allkeys {
    if {$key in {vdd vss}} continue
    if {[sidekey $key]} { lappend hkeys $key } else { lappend ckeys $key }
}

# A centre slot kept free over the bank rows, for the cmg lines
set span(bank) [list $bank(vb1) $bank(servon)]
lappend ckeys bank

lassign [assignslots $hkeys] nh hs
lassign [assignslots $ckeys] nc cs
array set hslot $hs
array set cslot $cs

set XL0 [expr {$XM + 0.3}]
set linewidth [expr {2.0 * ($XL0 + $nh * $TP) + $nc * $TP + 0.8}]
set WS [expr {ceil(max($minwidth, $linewidth) * 10.0) / 10.0}]
set axis [expr {$WS / 2.0}]
set width [expr {$WS * $nslot}]

# Half slots spread over the free width, to keep the coupling between
# neighbouring lines low
set free [expr {$axis - ($nc + 1) * $TP / 2.0 - 0.4 - $XL0}]
set LP [expr {floor(max($TP, $free / ($nh - 0.5)) * 100.0) / 100.0}]

proc linex {key side} {
    global hslot cslot XL0 TP LP WS axis nc
    if {$side eq "c"} {
        return [expr {$axis + ($cslot($key) - ($nc - 1) / 2.0) * $TP}]
    }
    set x [expr {$XL0 + $hslot($key) * $LP}]
    return [expr {$side eq "p" ? $x : $WS - $x}]
}

puts "SLICE $WS x $height um, $nh half slots at $LP um, $nc centre slots, $nband band tracks"

# ---------------------------------------------------------------------------
# Mirror bank plan
# ---------------------------------------------------------------------------

# Each group's cancelling mirror sits in one cluster of columns, so its cmg
# net stays short however far apart its slices are.  A column is a mirror
# unit (diode MND or sink MNS) over its cascode, and every column is the same
# pair of drawn devices.  In a cluster the diodes are in the middle, with the
# p and n sinks alternating on both sides in mirror order, so diode, p and n
# units share one centroid.
set PC 1.38
set bankorder {3 1 2 0 4}
set columns {{tap} {dummy}}
array set cluster {}
foreach g $bankorder {
    if {![info exists gcount($g)]} continue
    set n $gcount($g)
    set first [llength $columns]
    set left {}
    for {set k 0} {$k < $n} {incr k} { lappend left p n }
    foreach sd $left { lappend columns [list sink $g $sd] }
    for {set k 0} {$k < $n} {incr k} { lappend columns [list diode $g c] }
    foreach sd [lreverse $left] { lappend columns [list sink $g $sd] }
    set cluster($g) [list $first [expr {[llength $columns] - 1}]]
}
lappend columns {dummy} {tap}
set ncol [llength $columns]

# The one-slice groups have no servo band, so their copies sit under their
# own slice and tie its servo lines.  The bank is placed to bring those
# clusters under their slices.
set anchors {}
set sum 0.0
foreach g $bankorder {
    if {![info exists gcount($g)] || $gcount($g) > 1} continue
    lassign $cluster($g) c0 c1
    set sum [expr {$sum + $host($g) * $WS + $axis - ($c0 + $c1) / 2.0 * $PC}]
    lappend anchors $g
}
if {[llength $anchors] == 0} { error "no one-slice group to place the bank by" }
set bankx0 [expr {round($sum / [llength $anchors] * 200.0) / 200.0}]

proc colx {c} {
    global bankx0 PC
    return [expr {$bankx0 + $c * $PC}]
}

# Copy columns, each a cascode MKC under its copy MK, so kp and kn stay
# inside the block.  A group's block is over its cluster (or centred under
# its slice), p and n in ABBA order, with a dummy column at each end.
set copies {}
set blocks {}
foreach g $bankorder {
    if {![info exists cluster($g)]} continue
    lassign $cluster($g) c0 c1
    set n $gcount($g)
    set kinds {dummy}
    for {set k 0} {$k < 2 * $n} {incr k} {
        lappend kinds [expr {($k % 4 == 0 || $k % 4 == 3) ? "p" : "n"}]
    }
    lappend kinds dummy
    if {$n == 1} {
        set xc [expr {$host($g) * $WS + $axis}]
    } else {
        set xc [expr {([colx $c0] + [colx $c1]) / 2.0}]
    }
    set j 0
    foreach kind $kinds {
        set x [expr {round(($xc + ($j - ([llength $kinds] - 1) / 2.0) * $PC) * 200.0) / 200.0}]
        lappend copies [list $x $kind $g]
        incr j
    }
    lappend blocks [list [lindex $copies end-[expr {[llength $kinds] - 1}] 0] [lindex $copies end 0]]
}
set blocks [lsort -real -index 0 $blocks]
foreach a [lrange $blocks 0 end-1] b [lrange $blocks 1 end] {
    if {[lindex $b 0] - [lindex $a 1] < 3 * $PC} { error "copy blocks overlap near x [lindex $b 0]" }
}

# Slice lines that tie the bank's shared tracks, each as {slice net key side
# y x}.  Every line over the bank is taken, or the nearest one where none is.
# The out lines go in pairs from one slice, so outp and outn get the same taps.
set bankl [expr {[colx 0] - 0.2}]
set bankr [expr {[colx [expr {$ncol - 1}]] + 0.2}]
proc bankdist {x} {
    global bankl bankr
    return [expr {$x < $bankl ? $bankl - $x : ($x > $bankr ? $x - $bankr : 0.0)}]
}
array set joins {}
for {set i 0} {$i < $nslot} {incr i} {
    set X0 [expr {$i * $WS}]
    set real [expr {[lindex $slotgroup $i] ne "d"}]
    if {$real} {
        set xop [expr {$X0 + [linex out@S p]}]
        set xon [expr {$X0 + [linex out@S n]}]
        lappend joins(out) [list [expr {max([bankdist $xop], [bankdist $xon])}] \
            [list $i outp out@S p $bank(outp) $xop] [list $i outn out@S n $bank(outn) $xon]]
        foreach {net y} [list vb1 $bank(vb1) vcp $bank(vcp)] {
            set x [expr {$X0 + [linex $net c]}]
            lappend joins($net) [list [bankdist $x] [list $i $net $net c $y $x]]
        }
    }
    foreach side {p n} {
        set x [expr {$X0 + [linex vss $side]}]
        lappend joins(vss) [list [bankdist $x] [list $i vss vss $side $bank(vss) $x]]
        set x [expr {$X0 + [linex vdd $side]}]
        lappend joins(vdd) [list [bankdist $x] [list $i vdd vdd $side $bank(kvdd) $x]]
    }
}
# The out tracks take only the two pairs nearest the middle of the bank,
# which keeps the extra wiring on n1 low.
set bankmidx [expr {($bankl + $bankr) / 2.0}]
set near {}
foreach c $joins(out) {
    if {[lindex $c 0] == 0} { lappend near [list [expr {abs([lindex $c 1 5] - $bankmidx)}] {*}$c] }
}
if {[llength $near] > 2} {
    set joins(out) {}
    foreach c [lrange [lsort -real -index 0 $near] 0 1] { lappend joins(out) [lrange $c 1 end] }
}
set bankjoin {}
foreach net [array names joins] {
    set choice [lsort -real -index 0 $joins($net)]
    if {[lindex $choice 0 0] > 0} { set choice [lrange $choice 0 0] }
    foreach c $choice {
        if {[lindex $c 0] > 0 && [lindex $c 0] != [lindex $choice 0 0]} continue
        set bankjoin [concat $bankjoin [lrange $c 1 end]]
    }
}
foreach g $anchors {
    set i $host($g)
    foreach sd {p n} {
        set x [expr {$i * $WS + [linex servo@S@G $sd]}]
        lappend bankjoin [list $i servo$sd$g servo@S@G $sd $bank(servo$sd) $x]
    }
}

# ---------------------------------------------------------------------------
# Devices, li1 stubs and the terminal records of every slice
# ---------------------------------------------------------------------------

array set devdef {}
proc place {model w l nf fx fy rot {gate bottom}} {
    global devdef
    set id "$model,$w,$l,$nf,$gate"
    set topc [expr {$gate eq "top"}]
    if {$rot != 0} {
        box values [grid $fx] [grid $fy] [grid $fx] [grid $fy]
    } elseif {[ispmos $model]} {
        # the generator puts the corner of its well at the box
        set px [grid [expr {$fx - 0.18}]]
        set py [grid [expr {$fy - ($topc ? 0.185 : 0.015)}]]
        box values $px $py $px $py
    } else {
        box values [grid $fx] [grid $fy] [grid $fx] [grid $fy]
    }
    if {![info exists devdef($id)]} {
        # The generator's own met1 is left out, because its gate pads on the
        # short devices are under the met1 minimum area.  Wiring starts on li1.
        set name "gen[array size devdef]"
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf m 1 \
            guard 0 topc $topc botc [expr {!$topc}] viasrc 0 viadrn 0 viagate 0
        set devdef($id) [lindex [instance list celldef $name] 0]
        if {$rot != 0} {
            select cell $name
            rotate $rot
            select cell $name
            move to [grid $fx] [grid $fy]
            select clear
        }
    } elseif {$rot != 0} {
        getcell $devdef($id) $rot
    } else {
        getcell $devdef($id)
    }
}

proc via23 {x y} {
    centred metal2 $x $y 0.30 0.50
    centred via2 $x $y 0.28 0.28
    centred metal3 $x $y 0.40 0.40
}

proc tap {type x fy} {
    global LIW
    if {$type eq "rot"} {
        set y0 [expr {$fy + 0.10}]
        set layer psubdiff
        set cont psubdiffcont
    } else {
        set y0 [expr {$fy + [diffbot [expr {$type eq "p" ? "pfet" : "nfet"}]]}]
        set layer [expr {$type eq "p" ? "nsubdiff" : "psubdiff"}]
        set cont [expr {$type eq "p" ? "nsubdiffcont" : "psubdiffcont"}]
    }
    rect $layer $x $y0 [expr {$x + 0.5}] [expr {$y0 + 0.5}]
    centred $cont [expr {$x + 0.25}] [expr {$y0 + 0.25}] 0.17 0.17
    centred li1 [expr {$x + 0.25}] [expr {$y0 + 0.25}] $LIW 0.33
    return [list [expr {$x + 0.25}] [expr {$y0 + 0.25}]]
}

set terms {}
for {set i 0} {$i < $nslot} {incr i} {
    set X0 [expr {$i * $WS}]
    set g [lindex $slotgroup $i]
    foreach row $rows {
        lassign $row rname type items citems
        if {$type in {band bank}} continue
        set fy $rowy($rname)
        set rail [railof $type]
        # halves packed against the axis (or the centre devices)
        lassign [rowplace $citems 0.0] cplaced cx
        lassign [rowplace $items 0.0] hplaced hx
        set hin [expr {$cx > 0 ? $axis - $cx / 2.0 - $GAP : $axis - $GAP / 2.0}]
        lassign [rowplace $items [expr {$hin - $hx}]] hplaced hx
        set coff [expr {$axis - $cx / 2.0}]
        set places {}
        foreach pl $hplaced {
            lassign $pl it x
            lappend places [list $it $x p 0]
            lappend places [list $it [expr {$WS - $x - [itemwidth $it]}] n 1]
        }
        foreach pl $cplaced {
            lassign $pl it x
            lappend places [list $it [expr {$x + $coff}] c 0]
        }
        foreach pl $places {
            lassign $pl it x side mirror
            set fx [expr {$X0 + $x}]
            set kind [lindex $it 0]
            set dummy [expr {$g eq "d"}]
            if {[lindex $it end] eq "grp" && !$dummy && $host($g) != $i} { set dummy 1 }
            switch $kind {
                tap {
                    lassign [tap $type $fx $fy] tx ty
                    set tl [list [list [expr {$type eq "rot" ? "g" : "s"}] $rail $tx $ty]]
                }
                dev {
                    lassign $it kind name model w l nf
                    place $model $w $l $nf $fx $fy 0
                    set tl [devterms $it $fx $fy $mirror]
                    # fingers' gate contacts joined on li1
                    if {$nf > 1} {
                        rect li1 [expr {$fx + 0.29}] [expr {$fy + 0.08}] \
                            [expr {$fx + [devdx $l $nf] - 0.29}] [expr {$fy + 0.25}]
                    }
                }
                rot {
                    lassign $it kind name model w l
                    place $model $w $l 1 $fx $fy [expr {$mirror ? 270 : 90}]
                    set tl [rotterms $it $fx $fy $mirror]
                    set hp [expr {$w + 0.57}]
                    if {$mirror} {
                        rect li1 [expr {$fx + $hp - 0.25}] [expr {$fy + $l + 0.12}] \
                            [expr {$fx + $hp + 0.35}] [expr {$fy + $l + 0.29}]
                    } else {
                        rect li1 [expr {$fx - 0.35}] [expr {$fy + $l + 0.12}] \
                            [expr {$fx + 0.25}] [expr {$fy + $l + 0.29}]
                    }
                }
            }
            foreach t $tl {
                lassign $t ch key tx ty
                set hs [expr {$side eq "c" ? "p" : $side}]
                set net [expr {$dummy ? $rail : [netname $key $hs $g]}]
                if {$net in {vdd vss}} {
                    set key $net
                    set lside [expr {$tx - $X0 < $axis ? "p" : "n"}]
                } else {
                    set lside [expr {[sidekey $key] ? $hs : "c"}]
                }
                lappend terms [list $i $rname $ch $key $net $lside $tx $ty]
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Channel tracks (met1), lines (met2) and the band
# ---------------------------------------------------------------------------

array set seg {}
array set line {}
foreach t $terms {
    lassign $t i rname ch key net lside tx ty
    lappend seg($i|$rname|$ch|$key|$net|$lside) [list $tx $ty]
    lappend line($i|$net|$key|$lside) $tracky($rname,$ch,$key)
}
foreach j $bankjoin {
    lassign $j i net key lside y
    if {![info exists line($i|$net|$key|$lside)]} { error "slice $i has no $net line for the bank" }
    lappend line($i|$net|$key|$lside) $y
}

# Every met2 column drawn, as {x y0 y1 half-width quiet}, for the bank's own
# lines to keep clear of
set m2v {}

array set bandx {}
array set linexs {}
foreach n [array names line] {
    lassign [split $n |] i net key lside
    set g [lindex $slotgroup $i]
    set ys [lsort -real -unique $line($n)]
    set x [expr {$i * $WS + [linex $key $lside]}]
    set b [list $key $lside $g]
    if {![info exists bandy([join $b ,])]} { set b [list $key $lside -] }
    set ext 0
    set yup {}
    if {[info exists bandy([join $b ,])]} {
        if {$key in $upper} { set yup $bandy([join $b ,]) }
        lappend ys $bandy([join $b ,])
        lappend bandx([join $b ,]) $x
        set ext 1
    }
    if {$net eq "vdd"} { lappend ys [expr {$height - 0.3}]; set ext 1 }
    if {$net eq "vss"} { lappend ys 0.3; set ext 1 }
    if {[llength $ys] < 2 && !$ext} continue
    set linexs($n) $x
    # signal lines at the met2 minimum width, for less coupling between them
    set ys [lsort -real $ys]
    set lw [expr {$net in {vdd vss} ? $TW : 0.14}]
    rect metal2 [expr {$x - $lw / 2.0}] [expr {[lindex $ys 0] - 0.2}] \
        [expr {$x + $lw / 2.0}] [expr {[lindex $ys end] + 0.2}]
    lappend m2v [list $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.15 \
        [expr {$key in $apart}]]
    # probe label on the lines of inner nets, none on a port's own net
    if {$net ni $ports} { label $net c metal2 }
    # via landings closer than a notch are joined
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        if {$yb - $ya < 0.8} { rect metal2 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yb }
    }
    foreach yv $ys {
        if {($net eq "vdd" && $yv > $vddy0) || ($net eq "vss" && $yv < $RH)} continue
        if {$yv eq $yup} {
            via23 $x $yv
        } else {
            centred metal2 $x $yv 0.26 0.40
            centred via1 $x $yv 0.26 0.26
        }
    }
}

foreach n [array names seg] {
    lassign [split $n |] i rname ch key net lside
    set yt $tracky($rname,$ch,$key)
    set xs {}
    foreach p $seg($n) {
        lassign $p tx ty
        lappend xs $tx
        if {$ch eq "s"} {
            rect li1 [expr {$tx - $LIW / 2.0}] $ty [expr {$tx + $LIW / 2.0}] [expr {$yt + 0.085}]
        } else {
            rect li1 [expr {$tx - $LIW / 2.0}] [expr {$yt - 0.085}] [expr {$tx + $LIW / 2.0}] $ty
        }
        centred mcon $tx $yt 0.17 0.17
    }
    set ln "$i|$net|$key|$lside"
    if {[info exists linexs($ln)]} { lappend xs $linexs($ln) }
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.19}]
    set x2 [expr {[lindex $xs end] + 0.19}]
    # met1 minimum area on a one-stub track
    if {$x2 - $x1 < 0.7} {
        set xc [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$xc - 0.35}]
        set x2 [expr {$xc + 0.35}]
    }
    rect metal1 $x1 [expr {$yt - $TW / 2.0}] $x2 [expr {$yt + $TW / 2.0}]
}

# Pads of the signal ports on their own lines up from the band
set pins {}
foreach pp $padplan {
    lassign $pp net i half
    set found 0
    foreach b $bandlist {
        lassign $b key sd g
        if {[netname $key $sd $g] eq $net} { set found 1; break }
    }
    if {!$found} { error "no band track for pad $net" }
    set x [expr {$i * $WS + [linex pad $half]}]
    set yb $bandy([join $b ,])
    lappend bandx([join $b ,]) $x
    rect metal2 [expr {$x - $TW / 2.0}] [expr {$yb - 0.2}] [expr {$x + $TW / 2.0}] [expr {$pady + 0.25}]
    lappend m2v [list $x [expr {$yb - 0.2}] [expr {$pady + 0.25}] 0.15 1]
    if {[lindex $b 0] in $upper} { via23 $x $yb } else { centred via1 $x $yb 0.26 0.26 }
    centred metal2 $x $pady 0.30 0.50
    centred via2 $x $pady 0.28 0.28
    centred metal3 $x $pady $PADW $PADW
    lappend pins [list $net $x $pady]
}

# ---------------------------------------------------------------------------
# Mirror bank
# ---------------------------------------------------------------------------

# Bank tracks as "y|net": the x of every stub (bmcon) and every x that the
# track must reach (btrack)
array set bmcon {}
array set btrack {}

# li1 stub from a terminal at y0 to the bank track of net at yt
proc bstub {x y0 key net} {
    global LIW bank bmcon btrack
    set yt $bank($key)
    if {$yt > $y0} {
        rect li1 [expr {$x - $LIW / 2.0}] $y0 [expr {$x + $LIW / 2.0}] [expr {$yt + 0.085}]
    } else {
        rect li1 [expr {$x - $LIW / 2.0}] [expr {$yt - 0.085}] [expr {$x + $LIW / 2.0}] $y0
    }
    lappend bmcon($yt|$net) $x
    lappend btrack($yt|$net) $x
}

# Free met2 column near xpref within xlo to xhi over ya to yb.  The bank's
# lines are quiet and keep one more pitch to the other quiet lines.
proc freex {xpref xlo xhi ya yb} {
    global m2v TP
    for {set k 0} {$k < 4000} {incr k} {
        set d [expr {(($k + 1) / 2) * 0.05}]
        set x [expr {$k % 2 ? $xpref + $d : $xpref - $d}]
        if {$x < $xlo || $x > $xhi} continue
        set ok 1
        foreach v $m2v {
            lassign $v xo y0 y1 hw quiet
            if {$y1 < $ya - 0.35 || $y0 > $yb + 0.35} continue
            set need [expr {0.30 + $hw + ($quiet ? $TP : 0.0)}]
            if {abs($x - $xo) < $need} { set ok 0; break }
        }
        if {$ok} { return [expr {round($x * 200.0) / 200.0}] }
    }
    error "no free met2 column near $xpref"
}

# met2 line of a bank net with via1 landings at ys and via2 landings on met3
# bands at ys3
proc bline {x ys net {ys3 {}}} {
    global m2v ports
    set all [lsort -real [concat $ys $ys3]]
    rect metal2 [expr {$x - 0.07}] [expr {[lindex $all 0] - 0.2}] [expr {$x + 0.07}] [expr {[lindex $all end] + 0.2}]
    if {$net ni $ports} { label $net c metal2 }
    foreach ya [lrange $all 0 end-1] yb [lrange $all 1 end] {
        if {$yb - $ya < 0.8} { rect metal2 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yb }
    }
    foreach y $ys {
        centred metal2 $x $y 0.26 0.40
        centred via1 $x $y 0.26 0.26
    }
    foreach y $ys3 { via23 $x $y }
    lappend m2v [list $x [expr {[lindex $all 0] - 0.2}] [expr {[lindex $all end] + 0.2}] 0.15 1]
}

proc btap {x y0} {
    rect psubdiff [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] [expr {$y0 + 0.5}]
    centred psubdiffcont $x [expr {$y0 + 0.25}] 0.17 0.17
}

# Columns.  The mirror device is shifted by 0.05 um, so its drain strip lies
# straight over the cascode's source strip and one li1 stub joins them.
for {set c 0} {$c < $ncol} {incr c} {
    set col [lindex $columns $c]
    set x [colx $c]
    set xm [expr {$x - 0.05}]
    lassign $col kind g sd
    if {$kind eq "tap"} {
        btap $x [expr {$bank(fyc) + 0.44}]
        btap $x [expr {$bank(fym) + 0.09}]
        rect li1 [expr {$x - 0.085}] [expr {$bank(fyc) + 0.08}] [expr {$x + 0.085}] [expr {$bank(fym) + 0.91}]
        lappend bmcon($bank(vss)|vss) $x
        lappend btrack($bank(vss)|vss) $x
        continue
    }
    place {*}$CUNIT 1 [expr {$x - 0.54}] $bank(fyc) 0 bottom
    place {*}$MUNIT 1 [expr {$xm - 0.49}] $bank(fym) 0 top
    set ys [expr {$bank(fyc) + 0.54}]
    set ym [expr {$bank(fym) + 0.45}]
    if {$kind eq "dummy"} {
        # gates tied along li1 to the tap strip at the row end
        set xt [colx [expr {$c == 1 ? 0 : $ncol - 1}]]
        rect li1 $xt [expr {$bank(fyc) + 0.08}] $x [expr {$bank(fyc) + 0.25}]
        rect li1 $xt [expr {$bank(fym) + 0.74}] $xm [expr {$bank(fym) + 0.91}]
        foreach xs [list [expr {$x - 0.395}] [expr {$x + 0.395}]] { bstub $xs $ys vss vss }
        foreach xs [list [expr {$x - 0.395}] [expr {$x + 0.295}]] { bstub $xs $ym vss vss }
        continue
    }
    if {$kind eq "diode"} {
        set mid nd
        set drain cmg
        set dnet cmg$g
    } else {
        set mid ns$sd
        set drain out$sd
        set dnet [expr {$sd eq "p" ? "outp" : "outn"}]
    }
    bstub $x [expr {$bank(fyc) + 0.25}] vb1 vb1
    bstub [expr {$x + 0.395}] $ys $drain $dnet
    # cascode source and mirror drain on one strip
    set xs [expr {$x - 0.395}]
    rect li1 [expr {$xs - $LIW / 2.0}] $ys [expr {$xs + $LIW / 2.0}] $ym
    lappend bmcon($bank($mid)|$mid$g) $xs
    lappend btrack($bank($mid)|$mid$g) $xs
    bstub [expr {$x + 0.295}] $ym vss vss
    bstub $xm [expr {$bank(fym) + 0.80}] gate cmg$g
}

# Copy columns.  A dummy ties its gates to a strip and both strips to vdd.
foreach cp $copies {
    lassign $cp x kind g
    place {*}$KCUNIT 1 [expr {$x - 0.54}] $bank(fykc) 0 bottom
    place {*}$KUNIT 1 [expr {$x - 0.54}] $bank(fyk) 0 top
    set yc [expr {$bank(fykc) + 0.60}]
    set yk [expr {$bank(fyk) + 0.40}]
    if {$kind eq "dummy"} {
        foreach xs [list [expr {$x - 0.395}] [expr {$x + 0.395}]] {
            rect li1 [expr {$xs - $LIW / 2.0}] $yc [expr {$xs + $LIW / 2.0}] $yk
            lappend bmcon($bank(kvdd)|vdd) $xs
            lappend btrack($bank(kvdd)|vdd) $xs
        }
        rect li1 [expr {$x - 0.48}] [expr {$bank(fykc) + 0.08}] [expr {$x + 0.25}] [expr {$bank(fykc) + 0.25}]
        rect li1 [expr {$x - 0.48}] [expr {$bank(fykc) + 0.08}] [expr {$x - 0.31}] $yc
        rect li1 [expr {$x - 0.48}] [expr {$bank(fyk) + 1.02}] [expr {$x + 0.25}] [expr {$bank(fyk) + 1.19}]
        rect li1 [expr {$x - 0.48}] $yk [expr {$x - 0.31}] [expr {$bank(fyk) + 1.19}]
        continue
    }
    bstub $x [expr {$bank(fykc) + 0.25}] vcp vcp
    bstub [expr {$x + 0.395}] $yc kcmg cmg$g
    # cascode source and copy drain on one strip
    set xs [expr {$x - 0.395}]
    rect li1 [expr {$xs - $LIW / 2.0}] $yc [expr {$xs + $LIW / 2.0}] $yk
    lappend bmcon($bank(k$kind)|k$kind$g) $xs
    lappend btrack($bank(k$kind)|k$kind$g) $xs
    bstub [expr {$x + 0.395}] $yk kvdd vdd
    bstub $x [expr {$bank(fyk) + 1.10}] servo$kind servo$kind$g
}

# n-well island of the copy blocks, with a tap beyond each end of a block
set ybot [expr {$bank(fykc) - 0.115}]
set ytop [expr {$bank(fyk) + 1.39}]
foreach blk $blocks {
    lassign $blk xa xb
    foreach xt [list [expr {$xa - $PC}] [expr {$xb + $PC}]] {
        set y0 [expr {$bank(fyk) + 0.20}]
        rect nsubdiff [expr {$xt - 0.25}] $y0 [expr {$xt + 0.25}] [expr {$y0 + 0.5}]
        centred nsubdiffcont $xt [expr {$y0 + 0.25}] 0.17 0.17
        rect li1 [expr {$xt - 0.085}] [expr {$bank(kvdd) - 0.085}] [expr {$xt + 0.085}] [expr {$y0 + 0.42}]
        lappend bmcon($bank(kvdd)|vdd) $xt
        lappend btrack($bank(kvdd)|vdd) $xt
    }
}
rect nwell [expr {[lindex $blocks 0 0] - $PC - 0.45}] $ybot [expr {[lindex $blocks end 1] + $PC + 0.45}] $ytop

# Each cluster's cmg line ties the cascode drains of its diodes, the mirror
# gates and the copy cascode drains.  The servo lines of a group with a band
# rise to it from the copy gates.
foreach g $bankorder {
    if {![info exists cluster($g)]} continue
    lassign $cluster($g) c0 c1
    set n $gcount($g)
    set d0 [expr {$c0 + 2 * $n}]
    set d1 [expr {$d0 + $n - 1}]
    set xa [expr {[colx $c0] - 4.0}]
    set xb [expr {[colx $c1] + 4.0}]
    set xd [expr {([colx $d0] + [colx $d1]) / 2.0}]
    set i [expr {int(floor(($xd - [linex bank c]) / $WS + 0.5))}]
    set xs [expr {$i * $WS + [linex bank c]}]
    set x [freex [expr {abs($xs - $xd) < 4.0 ? $xs : $xd}] $xa $xb $bank(cmg) $bank(kcmg)]
    bline $x [list $bank(cmg) $bank(gate) $bank(kcmg)] cmg$g
    foreach key {cmg gate kcmg} { lappend btrack($bank($key)|cmg$g) $x }

    if {$n == 1} continue
    foreach sd {p n} {
        set xs {}
        foreach cp $copies {
            lassign $cp xk kind gk
            if {$gk eq $g && $kind eq $sd} { lappend xs $xk }
        }
        set xs [lsort -real $xs]
        set yb $bandy(servo@S@G,$sd,$g)
        set xc [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        set x [freex $xc [expr {[lindex $xs 0] - 4.0}] [expr {[lindex $xs end] + 4.0}] $bank(servo$sd) $yb]
        bline $x [list $bank(servo$sd)] servo$sd$g [list $yb]
        lappend btrack($bank(servo$sd)|servo$sd$g) $x
        lappend bandx(servo@S@G,$sd,$g) $x
    }
}

# Shared tracks reach the slice lines that tie them
foreach j $bankjoin {
    lassign $j i net key lside y x
    lappend btrack($y|$net) $x
}

# mcons, one where two stubs of a track overlap, and the met1 tracks
foreach n [array names btrack] {
    lassign [split $n |] yt net
    set last -1e9
    if {[info exists bmcon($n)]} {
        foreach x [lsort -real $bmcon($n)] {
            if {$x - $last < 0.17} continue
            if {$x - $last < 0.36} { error "mcons of $net at y $yt too close near x $x" }
            centred mcon $x $yt 0.17 0.17
            set last $x
        }
    }
    set xs [lsort -real $btrack($n)]
    set x1 [expr {[lindex $xs 0] - 0.19}]
    set x2 [expr {[lindex $xs end] + 0.19}]
    if {$x2 - $x1 < 0.7} {
        set xc [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$xc - 0.35}]
        set x2 [expr {$xc + 0.35}]
    }
    rect metal1 $x1 [expr {$yt - $TW / 2.0}] $x2 [expr {$yt + $TW / 2.0}]
    if {$net ni $ports && [llength $xs] > 1} { label $net c metal1 }
}

foreach b $bandlist {
    set n [join $b ,]
    set yb $bandy($n)
    if {![info exists bandx($n)]} continue
    set xs [lsort -real $bandx($n)]
    if {[lindex $b 0] in $upper} {
        rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$yb - 0.15}] \
            [expr {[lindex $xs end] + 0.2}] [expr {$yb + 0.15}]
    } else {
        rect metal1 [expr {[lindex $xs 0] - 0.19}] [expr {$yb - $TW / 2.0}] \
            [expr {[lindex $xs end] + 0.19}] [expr {$yb + $TW / 2.0}]
    }
}

# ---------------------------------------------------------------------------
# Wells, rails and supply pads
# ---------------------------------------------------------------------------

set prow [lsearch -index 0 $rows PF]
set nw0 [expr {$bandy1 + 0.45}]
set nw1 [expr {$pady - $PADW / 2.0 - 0.2}]
rect nwell 0.1 $nw0 [expr {$width - 0.1}] $nw1

rect metal2 0 0 $width $RH
rect metal2 0 $vddy0 $width $height
foreach {net yc} [list vss [expr {$RH / 2.0}] vdd [expr {$vddy0 + $RH / 2.0}]] {
    set xc [expr {$width / 2.0}]
    centred via2 $xc $yc 1.2 1.2
    centred metal3 $xc $yc $PADW $PADW
    lappend pins [list $net $xc $yc]
}

# ---------------------------------------------------------------------------
# Port labels in the schematic's order
# ---------------------------------------------------------------------------

set k 1
foreach net $ports {
    set idx [lsearch -index 0 $pins $net]
    if {$idx < 0} continue
    lassign [lindex $pins $idx] net x yv
    centred metal3 $x $yv $PADW $PADW
    box values [grid [expr {$x - $PADW / 2.0}]] [grid [expr {$yv - $PADW / 2.0}]] \
        [grid [expr {$x + $PADW / 2.0}]] [grid [expr {$yv + $PADW / 2.0}]]
    label $net c metal3
    port make $k
    incr k
}

puts [format "SIZE %.2f x %.2f um" $width $height]
foreach p $pins {
    lassign $p net x yv
    puts [format "PIN %s %.3f %.3f" $net $x $yv]
}

select top cell
drc check
drc catchup
puts "DRC [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "DRCWHY [llength $boxes] $why [lrange $boxes 0 1]"
}

save $cell
gds write $cell.gds
quit -noprompt
