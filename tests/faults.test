# The planted-fault suite (tests/cases/faults.tcl): every fault must be
# caught by its checks, and the clean design must pass the same checks in
# the same run.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require holif::faultsuite

set spec [holif::spec::load [file join $::ROOT blocks downconverter spec.tcl]]
set faults [holif::faultsuite::load [file join $::CASES faults.tcl]]

puts stderr "faults: simulation faults and their control"
set simres [holif::faultsuite::run_sim $spec $faults]

foreach r $simres {
    lassign $r name check expect observed caught detail
    puts stderr [format "faults: %-14s %-12s expect %-8s got %-14s %s  (%s)" $name $check $expect $observed [expr {$caught ? "CAUGHT/OK" : "SLIPPED"}] $detail]
    test fault-$name-$check "$name: $check must report $expect" -body [list list $observed $caught] -match glob -result [list * 1]
}

testsDone
