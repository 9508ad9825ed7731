# ---------------------------------------------------------------------------
# eq_gmb.tcl   Damping transconductor eq_gmb, eq_gm with short mirror and cascodes
# ---------------------------------------------------------------------------

set eqgm_library 1
source [file join [file dirname [info script]] eq_gm.tcl]

eqgm::make eq_gmb 36 {0.84 0.25} 0.5 {1.4 0.3} 0.35
quit -noprompt
