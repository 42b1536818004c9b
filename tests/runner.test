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

testsDone
