# Flow test cell, built in Magic from testcell.spice by the shared row+channel
# builder. Run through flow/magic_build.tcl, which sets ::CELL.
set here [file dirname [file normalize [info script]]]
holif::lay::read_netlist $here/testcell.spice
holif::lay::build_cell $::CELL
