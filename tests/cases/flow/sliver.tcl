# DRC gate input for tests/flow.test (flow-drc-3): the flow's test cell plus
# a Metal1 sliver 0.10 um wide (M1.a asks for 0.16 um), which both DRC decks
# must flag.  Run through flow/magic_build.tcl like any layout script.
source [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] flow testcell testcell.tcl]
holif::lay::rect metal1 -3 -3 -2.9 -1
