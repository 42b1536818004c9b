# m>1 and row folding test: two rows, the MIM pair alone on top.
set here [file dirname [file normalize [info script]]]
holif::lay::read_netlist $here/mtest.spice
holif::lay::build_cell $::CELL {} {{xm1 xm2 xr1} {xc1}}
