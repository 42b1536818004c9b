# The planted-fault suite (tests/cases/faults.tcl): every fault must be
# caught by its checks, and the clean design must pass the same checks in
# the same run.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require holif::faultsuite

set spec [holif::spec::load [file join $::ROOT blocks downconverter spec.tcl]]
set faults [holif::faultsuite::load [file join $::CASES faults.tcl]]

puts stdout "faults: simulation faults and their control"
set simres [holif::faultsuite::run_sim $spec $faults]
puts stdout "faults: layout faults and their control"
set layres [holif::faultsuite::run_layout $spec $faults]

# Every fault of the list must appear in the results (none skipped).
test fault-list-1 {every listed fault was planted and checked} -body {
    set seen [lsort -unique [lmap r [concat $simres $layres] {lindex $r 0}]]
    lmap n [dict keys $faults] { expr {$n in $seen ? [continue] : $n} }
} -result {}

foreach r [concat $simres $layres] {
    lassign $r name check expect observed caught detail
    puts stdout [format "faults: %-14s %-12s expect %-8s got %-14s %s  (%s)" $name $check $expect $observed [expr {$caught ? "CAUGHT/OK" : "SLIPPED"}] $detail]
    test fault-$name-$check "$name: $check must report $expect" -body [list list $observed $caught] -match glob -result [list * 1]
}

testsDone
