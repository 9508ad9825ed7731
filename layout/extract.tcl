# ---------------------------------------------------------------------------
# extract.tcl   Capacitance extraction of a drawn block, fingers merged
# ---------------------------------------------------------------------------

# The cell's name comes from the environment, and Magic runs in build/pex.
set cell $env(CELL)
gds read ../layout/$cell.gds
load $cell
select top cell

# Parallel fingers of one device are merged into one instance with M, so that
# the macro's benches simulate about as many devices as on the schematics.
# Capacitors under 0.5 fF are left out: in eq_gmt they are 86 % of the 10,000
# coupling capacitors and 6 % of the capacitance, and they made the matrix of
# the macro dense enough to triple the time of every transient.
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0.5
ext2spice merge conservative

# Without -d, Magic writes a terminal's own finger from the .ext device record
# only the first time its generator cell is written, and for every later use
# the node's whole diffusion on one terminal and zero on the others. A merged
# device could thus carry one finger or a whole node. With -d each terminal
# gets a width share of its node's diffusion from the node records, and the
# terminals of a node add up to the drawn diffusion.
ext2spice -d -o $cell.raw.spice

# ---------------------------------------------------------------------------
# Junctions shared by width, node by node
# ---------------------------------------------------------------------------

# The area and perimeter that Magic wrote on the terminals of a node are
# summed over the fingers and given back to each terminal in proportion to
# its width, n and p diffusion apart. A merged device thus carries per-finger
# values, which ngspice multiplies by m. The kit's mult is written beside m,
# as on the schematics, because the kit's models scale their mismatch with
# it. Hierarchical names lose their slashes.
proc si_value {text} {
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3]
    set unit [string index $text end]
    if {[dict exists $scale $unit]} {
        return [expr {[string range $text 0 end-1] * [dict get $scale $unit]}]
    }
    return [expr {double($text)}]
}

proc transistor {line} {
    set fields [split $line " "]
    set params [dict create M 1]
    foreach field [lrange $fields 6 end] {
        if {[regexp {^([A-Za-z]+)=(.+)$} $field -> key value]} {
            dict set params $key $value
        }
    }
    foreach key {w ad as pd ps} {
        if {![dict exists $params $key]} {
            error "transistor without $key: $line"
        }
    }
    set model [lindex $fields 5]
    if {![regexp {([np])fet} $model -> diffusion]} {
        set diffusion $model
    }
    return [dict create drain [lindex $fields 1] source [lindex $fields 3] \
        diffusion $diffusion width [si_value [dict get $params w]] \
        count [dict get $params M] params $params]
}

set raw [open $cell.raw.spice r]
set lines [split [string trimright [read $raw] "\n"] "\n"]
close $raw

# node totals
set totals [dict create]
foreach line $lines {
    if {![regexp {^X\S* .* ad=} $line]} {
        continue
    }
    set device [transistor $line]
    set count [dict get $device count]
    foreach {terminal area perimeter} {drain ad pd source as ps} {
        set node [list [dict get $device $terminal] [dict get $device diffusion]]
        if {![dict exists $totals $node]} {
            dict set totals $node [dict create area 0.0 perimeter 0.0 width 0.0]
        }
        foreach {name value} [list \
                area      [si_value [dict get $device params $area]] \
                perimeter [si_value [dict get $device params $perimeter]] \
                width     [dict get $device width]] {
            dict set totals $node $name [expr {[dict get $totals $node $name] + $value * $count}]
        }
    }
}

# shares
set out [open $cell.spice.part w]
foreach line $lines {
    if {[regexp {^X\S* .* ad=} $line]} {
        set device [transistor $line]
        set share [dict create]
        foreach {terminal area perimeter} {drain ad pd source as ps} {
            set node [list [dict get $device $terminal] [dict get $device diffusion]]
            set fraction [expr {[dict get $device width] / [dict get $totals $node width]}]
            dict set share $area [expr {[dict get $totals $node area] * $fraction}]
            dict set share $perimeter [expr {[dict get $totals $node perimeter] * $fraction}]
        }
        set fields {}
        foreach field [split $line " "] {
            if {[regexp {^(ad|as|pd|ps)=} $field -> key]} {
                set field [format "%s=%.6g" $key [dict get $share $key]]
            } elseif {[regexp {^M=(.+)$} $field -> count]} {
                set field "mult=$count m=$count"
            }
            lappend fields $field
        }
        set line [join $fields " "]
    } elseif {[regexp {^X.* M=([0-9]+)} $line -> count]} {
        regsub { M=([0-9]+)} $line " mult=$count m=$count" line
    }
    if {[string index $line 0] ne "*"} {
        set line [string map {/ _} $line]
    }
    puts $out $line
}
close $out
file rename -force $cell.spice.part $cell.spice
quit -noprompt
