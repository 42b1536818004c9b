# The planted-fault suite (tests/cases/faults.tcl): every fault must be
# caught by each of its checks with the signature the list expects, and the
# clean design must pass the same checks in the same run.  A crash, a missing
# report or another signature is an error of the suite, never a catch.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require holif::faultsuite

set spec [holif::spec::load [file join $::ROOT blocks downconverter spec.tcl]]
set faults [holif::faultsuite::load [file join $::CASES faults.tcl]]

# The judgement itself, on made-up reports.
test fault-outcome-1 {a check is caught only by a failure with the expected signature} -body {
    list [holif::faultsuite::outcome fail {total 1 | M2.b=1} fail {total 1 | M2.b=1}] \
         [holif::faultsuite::outcome fail {total 1 | M2.b=1} fail {total 2 | M1.b=2}] \
         [holif::faultsuite::outcome fail {total 1 | M2.b=1} error {}] \
         [holif::faultsuite::outcome fail {total 1 | M2.b=1} pass {total 0}] \
         [holif::faultsuite::outcome property {*property errors*} fail {Final result: Netlists do not match.}]
} -result {caught error error slipped error}

test fault-outcome-2 {a fault list entry without a signature is refused} -body {
    set d [scratch faults]
    set h [open $d/f.tcl w]; puts $h {x {what x plant {bench lo1_seq reversed} checks {band_select fail}}}; close $h
    holif::faultsuite::load $d/f.tcl
} -returnCodes error -match glob -result {*needs {expect signature}*}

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
    lassign $r name check expect observed outcome detail
    set want [expr {$name eq "control" ? "pass" : "caught"}]
    set tag [string toupper [expr {$outcome eq "error" ? "ERROR OF THE FAULT SUITE" : $outcome}]]
    puts stdout [format "faults: %-18s %-12s expect %-8s got %-8s %s  (%s)" $name $check $expect $observed $tag $detail]
    test fault-$name-$check "$name: $check must give $want" -body [list list $outcome $detail] -match glob -result [list $want *]
}

testsDone
