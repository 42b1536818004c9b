# DRC gate cell: two Metal2 bars 5 x 0.3 um (under the 0.39 um of the wide-metal rule M2.e), HOLIF_M2GAP um apart (edge to
# edge).  The kit's Metal2 spacing rule M2.b asks for 0.21 um: at 0.21 both
# DRC decks must report nothing, at 0.20 each must report the one spacing.
# Drawn in the top cell only, no devices; run through flow/magic_build.tcl.
if {![info exists ::env(HOLIF_M2GAP)]} { error "m2gap: set HOLIF_M2GAP (um)" }
set gap $::env(HOLIF_M2GAP)
load $::CELL -force
box values 0 0 0 0
holif::lay::rect metal2 0 0 5 0.3
holif::lay::rect metal2 0 [expr {0.3 + $gap}] 5 [expr {0.6 + $gap}]
