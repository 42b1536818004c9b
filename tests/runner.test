# The bench runner on real ngspice decks with SG13G2 devices.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require holif::runner
package require holif::bench
package require holif::spec
set holif::runner::quiet 1

proc job {name case} {
    set d [scratch runner/$name]
    holif::runner::prepare $d
    file copy -force [file join $::CASES $case] $d
    list $name [file join $d $case]
}

test runner-1 {runs a real rppd deck and parses its resistance (about rsh*l/w + heads)} -body {
    set r [holif::runner::run [list [job rppd rppd_op.sp]]]
    set v [lindex [dict get $r rppd r] 0]
    # rppd: 260 ohm/sq typical; 10 squares plus contact heads
    list [expr {$v > 2600 && $v < 2800}] [format %.0f $v]
} -match glob -result {1 *}

test runner-2 {parallel runs keep their results apart} -body {
    set jobs {}
    foreach k {1 2 3 4} { lappend jobs [job p$k rppd_op.sp] }
    set r [holif::runner::run $jobs 4]
    lsort [dict keys $r]
} -result {p1 p2 p3 p4}

test runner-3 {a missing model is an error naming the deck, not a number} -body {
    holif::runner::run [list [job bad missing_model.sp]]
} -returnCodes error -match glob -result {*1 of 1 simulation(s) failed*bad:*missing_model.sp*}

test runner-4 {a deck that stops early is an error} -body {
    holif::runner::run [list [job early no_done.sp]]
} -returnCodes error -match glob -result {*did not reach its end*}

test runner-5 {one failure among good runs still fails the whole call} -body {
    holif::runner::run [list [job g1 rppd_op.sp] [job b1 missing_model.sp]]
} -returnCodes error -match glob -result {*b1:*}

test runner-6 {a deck that does not exist is refused before any run} -body {
    holif::runner::run [list {ghost /nonexistent/deck.sp}]
} -returnCodes error -match glob -result {*does not exist*}

test runner-7 {missing PDK_ROOT is a clear error} -body {
    set save $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nonexistent/pdk
    set rc [catch {holif::runner::run [list [job x rppd_op.sp]]} msg]
    set ::env(PDK_ROOT) $save
    list $rc $msg
} -match glob -result {1 *ihp-sg13g2*does not exist*}

test runner-8 {a job is reported when it ends, not when its batch ends (slots refill)} -body {
    set t0 [clock milliseconds]
    set r [holif::runner::run [list [job slow slow_tran.sp] [job f1 rppd_op.sp] [job f2 rppd_op.sp] [job f3 rppd_op.sp]] 2]
    set order $holif::runner::order
    # The slow deck holds one slot; the three fast ones pass through the other.
    list [lindex $order end] [lsort [lrange $order 0 2]]
} -result {slow {f1 f2 f3}}

test runner-9 {inside one test run an identical deck takes the earlier log; a changed deck runs} -body {
    set keep [expr {[info exists ::env(HOLIF_SAME_RUN)] ? $::env(HOLIF_SAME_RUN) : ""}]
    set ::env(HOLIF_SAME_RUN) [scratch runner/same]
    file delete -force {*}[glob -nocomplain -dir $::env(HOLIF_SAME_RUN) *.log]
    set r1 [holif::runner::run [list [job s1 rppd_op.sp]]]
    set first [info exists holif::runner::state(same,s1)]
    set r2 [holif::runner::run [list [job s2 rppd_op.sp]]]
    set second [info exists holif::runner::state(same,s2)]
    # one character more in the deck: another deck
    set j3 [job s3 rppd_op.sp]
    set h [open [lindex $j3 1] a]; puts $h "* changed"; close $h
    set r3 [holif::runner::run [list $j3]]
    set third [info exists holif::runner::state(same,s3)]
    set ::env(HOLIF_SAME_RUN) $keep
    list $first $second $third [expr {[dict get $r1 s1] eq [dict get $r2 s2]}]
} -result {0 1 0 1}

testsDone
