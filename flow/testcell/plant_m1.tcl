# Fault plant for the self-test: the test cell plus a Metal1 sliver 0.10 um
# wide, which both DRC decks must flag.
source [file join [file dirname [file normalize [info script]]] testcell.tcl]
holif::lay::rect metal1 -3 -3 -2.9 -1
