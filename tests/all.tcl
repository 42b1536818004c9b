# Runs every *.test file under tests/ (each in its own tclsh), prints
# tcltest's summary and a plain "N passed, N failed" line, and exits
# non-zero when any test failed or any file could not run.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
configure -testdir $here {*}$argv
# One folder per test run for the runner's same-deck reuse
# (holif::runner::same_run_key): emptied here, so no result outlives the run.
set ::env(HOLIF_SAME_RUN) [file join [file dirname $here] build same-run]
file delete -force $::env(HOLIF_SAME_RUN)
# .ci/run writes this run's wall time after the tests (the unmet list's
# ci_time row): none from an earlier run may stand in for it
file delete -force [file join [file dirname $here] build ci_time.tcl]
file mkdir $::env(HOLIF_SAME_RUN)
set ::SUMMARY {0 0 0}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::SUMMARY [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
}
set bad [runAllTests]
lassign $::SUMMARY p f s
# A test after a file's testsDone runs uncounted (tcltest has reported by
# then): each file must end with its one testsDone.
proc ends_with_testsdone {file} {
    set h [open $file]; set t [read $h]; close $h
    set lines [lmap l [split $t \n] { expr {[string trim $l] eq "" || [regexp {^\s*#} $l] ? [continue] : [string trim $l]} }]
    expr {[lindex $lines end] eq "testsDone" && [llength [lsearch -all -exact $lines testsDone]] == 1}
}
foreach tf [lsort [glob -nocomplain -dir $here *.test]] {
    if {![ends_with_testsdone $tf]} {
        puts "holif: [file tail $tf] does not end with its one testsDone: tests after it would run uncounted: counted as 1 failure"
        incr f
    }
}
# A file that stops with an error runs none of its remaining tests; tcltest
# counts no failure for it, so it counts here as one.
if {$bad && $f == 0} {
    puts "holif: a test file stopped with an error (see 'Test file error' above): counted as 1 failure"
    set f 1
}
puts "$p passed, $f failed, $s skipped"
exit [expr {($bad || $f > 0) ? 1 : 0}]
