# ---------------------------------------------------------------------------
# eq_gms.tcl   Transconductor eq_gms, eq_gm with fewer MNS sinks
# ---------------------------------------------------------------------------

set eqgm_library 1
source [file join [file dirname [info script]] eq_gm.tcl]

eqgm::make eq_gms 28
quit -noprompt
