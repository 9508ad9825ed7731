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
ext2spice -o $cell.raw.spice

# Magic writes a merged device as M = N with the drain and source areas and
# perimeters of all its N fingers, and ngspice multiplies an instance's
# elements by m, so the junctions would count N times over (on n2 about 20
# times the true area). Each merged device gets its areas and perimeters
# divided by N, and the kit's mult beside m, which sets the mismatch of the
# kit's models as the schematics do. Hierarchical names lose their slashes.
proc si_value {text} {
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3]
    set unit [string index $text end]
    if {[dict exists $scale $unit]} {
        return [expr {[string range $text 0 end-1] * [dict get $scale $unit]}]
    }
    return [expr {double($text)}]
}

set raw [open $cell.raw.spice r]
set out [open $cell.spice.part w]
while {[gets $raw line] >= 0} {
    if {[string index $line 0] ne "*"} {
        set line [string map {/ _} $line]
    }
    if {[regexp {^X} $line] && [regexp { M=([0-9]+)} $line -> mult]} {
        set fields {}
        foreach field [split $line " "] {
            if {[regexp {^(ad|as|pd|ps)=(.+)$} $field -> key value]} {
                set field [format "%s=%.6g" $key [expr {[si_value $value] / $mult}]]
            } elseif {[regexp {^M=} $field]} {
                set field "mult=$mult m=$mult"
            }
            lappend fields $field
        }
        set line [join $fields " "]
    }
    puts $out $line
}
close $raw
close $out
file rename -force $cell.spice.part $cell.spice
quit -noprompt
