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
quit -noprompt
