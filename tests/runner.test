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

test runner-5a {run_partial: a failure among good runs is reported by id, naming its deck, and the good runs' results are kept} -body {
    lassign [holif::runner::run_partial [list [job pg1 rppd_op.sp] [job pb1 missing_model.sp]]] res failed
    list [dict keys $res] [dict keys $failed] [string match *missing_model.sp* [dict get $failed pb1]] [expr {[lindex [dict get $res pg1 r] 0] > 2600}]
} -result {pg1 pb1 1 1}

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

# Slots refill as runs end, shown without timing: the "slow" deck waits
# (at most 2000 polls of 50 ms) until the three fast decks have each left a
# marker, and notes whether all three had.  With two slots the fast decks
# can only all run if the runner refills the second slot while the slow
# deck still holds the first; a batch-at-a-time runner would leave the
# markers missing.
test runner-8 {a slot is refilled as soon as its run ends (three fast runs pass one slot while a slow one holds the other)} -body {
    set m [scratch runner/marks]
    set h [open $m/wait.sh w]
    puts $h "i=0\nwhile \[ \$i -lt 2000 \] && ! { \[ -f $m/f1 \] && \[ -f $m/f2 \] && \[ -f $m/f3 \]; }; do sleep 0.05; i=\$((i+1)); done"
    puts $h "\[ -f $m/f1 \] && \[ -f $m/f2 \] && \[ -f $m/f3 \] && touch $m/seen"
    close $h
    set jobs {}
    foreach name {slow f1 f2 f3} {
        lassign [job $name rppd_op.sp] id deck
        set h [open $deck]; set t [read $h]; close $h
        set cmd [expr {$name eq "slow" ? "shell sh $m/wait.sh" : "shell touch $m/$name"}]
        set h [open $deck w]; puts -nonewline $h [string map [list "echo HOLIF_DONE" "$cmd\necho HOLIF_DONE"] $t]; close $h
        lappend jobs [list $id $deck]
    }
    set r [holif::runner::run $jobs 2]
    list [file exists $m/seen] [lsort [dict keys $r]]
} -result {1 {f1 f2 f3 slow}}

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

test runner-10 {a transient past its bound of accepted time points is a failed run naming its deck} -body {
    holif::runner::run [list [job bound bound_tran.sp]]
} -returnCodes error -match glob -result {*bound:*bound reached*bound_tran.sp*}

test runner-11 {a transient without a bound is refused before any run} -body {
    holif::runner::run [list [job unb unbounded_tran.sp]]
} -returnCodes error -match glob -result {*unbounded_tran.sp*without a bound*}

proc seeded {name seed} {
    lassign [job $name trnoise_rc.sp] id deck
    set h [open $deck]; set t [read $h]; close $h
    set h [open $deck w]; puts -nonewline $h [string map [list "setseed 1000" "setseed $seed"] $t]; close $h
    list $id $deck
}

test runner-12 {trnoise repeats for the same seed and differs for another} -body {
    set r [holif::runner::run [list [seeded n1 1000] [seeded n2 1000] [seeded n3 1001]]]
    set a [dict get $r n1 ms]; set b [dict get $r n2 ms]; set c [dict get $r n3 ms]
    list [expr {$a == $b}] [expr {$a != $c}] [expr {$a > 0}]
} -result {1 1 1}

test runner-13 {a deck with trnoise and no seed is refused} -body {
    lassign [job ns trnoise_rc.sp] id deck
    set h [open $deck]; set t [read $h]; close $h
    set h [open $deck w]; puts -nonewline $h [string map [list "setseed 1000" ""] $t]; close $h
    holif::runner::run [list [list $id $deck]]
} -returnCodes error -match glob -result {*trnoise sources without a seed*}

test runner-11 {a singular pivot the operating point's gmin stepping solved passes (transient or op deck); one unsolved, or in the transient, fails} -body {
    set d [scratch runner-11]
    set out {}
    foreach txt [list \
        "Warning: singular matrix:  check node a\nNote: Dynamic gmin stepping completed\nInitial Transient Solution\nHOLIF x 1\nHOLIF_DONE" \
        "Warning: singular matrix:  check node a\nInitial Transient Solution\nHOLIF x 1\nHOLIF_DONE" \
        "Note: Dynamic gmin stepping completed\nInitial Transient Solution\nWarning: singular matrix\nHOLIF_DONE" \
        "Warning: singular matrix: a\nNote: Dynamic gmin stepping completed\nWarning: singular matrix: b\nInitial Transient Solution\nHOLIF_DONE" \
        "Warning: singular matrix: a\nNote: Dynamic gmin stepping completed\nHOLIF i 1\nHOLIF_DONE" \
        "Warning: singular matrix: a\nHOLIF i 1\nHOLIF_DONE"] {
        set h [open $d/x.log w]; puts $h $txt; close $h
        lappend out [catch {holif::runner::parse $d/x.log}]
    }
    set out
} -result {0 1 1 1 0 1}

testsDone
