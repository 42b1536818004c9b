# The one list of what is not met or not built (tests/cases/unmet.tcl): its
# shape, the judges on made-up verdicts (both ways the list must go red),
# and every row whose judge needs no sign-off run.  The rows judged on this
# run's sign-off are held in tests/signoff.test.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require holif::unmet

set listfile [file join $::CASES unmet.tcl]
set rows [holif::unmet::load $listfile]

test unmet-1 {the list loads: every row has item, view, corner, best, limit, issue, reason and a known judge} -body {
    dict size $rows
} -match regexp -result {^[1-9][0-9]*$}

test unmet-2 {a row without a judge, or with an unknown check, is refused} -body {
    set d [scratch unmet]
    set h [open $d/a.tcl w]; puts $h {x {item x view - corner - best x limit x issue 1 reason x}}; close $h
    set h [open $d/b.tcl w]; puts $h {x {item x view - corner - best x limit x issue 1 reason x judge {check nosuch}}}; close $h
    list [catch {holif::unmet::load $d/a.tcl} m1] $m1 [catch {holif::unmet::load $d/b.tcl} m2] $m2
} -match glob -result {1 *lacks 'judge'* 1 *unknown check 'nosuch'*}

# Made-up views: gain fails at slow, nf unmeasured after extraction.
set views {
    schematic {cells {gain {typ {value 8 verdict pass why {}} slow {value 4.9 verdict fail why x}} nf {typ {value 15 verdict pass why {}} slow {value 18 verdict pass why {}}}}}
    extracted {cells {gain {typ-post {value 6 verdict pass why {}}} nf {typ-post {value n/r verdict n/r why {}}}}}
}
proc cellrow {view row corner} {
    dict create item x view $view corner $corner form short best x limit x issue 1 reason x judge [list cell $view $row $corner]
}

test unmet-3 {every failing or unmeasured cell must be listed: a list without them reports both} -body {
    holif::unmet::compare_cells [dict create] $views short
} -result {{{schematic/gain/slow fail 4.9} {extracted/nf/typ n/r}} {}}

test unmet-4 {a list that names exactly the open cells matches} -body {
    set l [dict create a [cellrow schematic gain slow] b [cellrow extracted nf typ]]
    holif::unmet::compare_cells $l $views short
} -result {{} {}}

test unmet-5 {a listed cell that passes is reported (take it off the list)} -body {
    set l [dict create a [cellrow schematic gain slow] b [cellrow extracted nf typ] c [cellrow schematic nf slow]]
    holif::unmet::compare_cells $l $views short
} -result {{} c}

test unmet-6 {judges: a passing cell is met, a failing or unmeasured one unmet, one the run lacks unknown} -body {
    set ctx [dict create root $::ROOT verdicts $views]
    lmap r [list [cellrow schematic nf slow] [cellrow schematic gain slow] [cellrow extracted nf typ] [cellrow extracted gain fast]] {
        lindex [holif::unmet::judge $r $ctx] 0
    }
} -result {met unmet unmet unknown}

# The fault judge: a fault of the suite that a check no longer catches is
# listed with judge {fault NAME CHECK}; made-up suite results.
test unmet-6b {fault judge: caught or passed is met (take the row off), slipped or an error unmet, a fault the suite did not run unknown} -body {
    set f {a/netgen_lvs {fail fail caught x} b/netgen_lvs {pass pass passed x} c/klayout_lvs {fail pass slipped x} d/soft_connections {fail error error x}}
    set ctx [dict create root $::ROOT faults $f]
    set r [lmap {n c} {a netgen_lvs b netgen_lvs c klayout_lvs d soft_connections e netgen_lvs} {
        lindex [holif::unmet::judge [dict create judge [list fault $n $c]] $ctx] 0
    }]
    lappend r [lindex [holif::unmet::judge [dict create judge {fault a netgen_lvs}] [dict create root $::ROOT]] 0]
} -result {met met unmet unmet unknown unknown}

test unmet-7 {judges of blocks and records: a block without a passing datasheet is unmet, a complete full-form record is met} -body {
    set ctx [dict create root $::ROOT full {complete 1 date 2026-12-17 views {}}]
    list [lindex [holif::unmet::judge [dict create judge {block downconverter}] $ctx] 0] \
         [lindex [holif::unmet::judge [dict create judge {block nokit_block}] $ctx] 0] \
         [lindex [holif::unmet::judge [dict create judge {fullform}] $ctx] 0] \
         [lindex [holif::unmet::judge [dict create judge {fullform}] [dict create root $::ROOT]] 0]
} -result {unmet unmet met unmet}

# Every row the repository alone decides (no sign-off output needed) must
# still be unmet: a row its judge finds met turns this red.
test unmet-8 {no listed row is met (rows judged without a sign-off run)} -body {
    set ctx [holif::unmet::context]
    # this file judges what the repository alone decides; the sign-off's
    # outputs are tests/signoff.test's
    foreach k {verdicts figures layout} { dict unset ctx $k }
    set met {}
    dict for {id r} $rows {
        lassign [holif::unmet::judge $r $ctx] state why
        if {$state eq "met"} { lappend met "$id: $why" }
    }
    set met
} -result {}

# CI time: .ci/run writes build/ci_time.tcl after the tests; made-up files
# in a scratch root.
test unmet-9b {ci_time: met only at <= 3600 s on <= 2 cores; 3601 s, 3 cores, no file or a garbled one are unmet} -body {
    set d [scratch unmet-ci]
    file mkdir $d/build
    set out {}
    foreach t {{wall_s 3600 cores 2} {wall_s 3601 cores 2} {wall_s 1000 cores 3} {wall_s 3000 cores 1} {wall_s NaN cores 2} {}} {
        set h [open $d/build/ci_time.tcl w]; puts $h $t; close $h
        lappend out [lindex [holif::unmet::check_ci_time [dict create root $d]] 0]
    }
    file delete $d/build/ci_time.tcl
    lappend out [lindex [holif::unmet::check_ci_time [dict create root $d]] 0]
} -result {met unmet unmet met unmet unmet unmet}

test unmet-9c {print returns the rows this run finds met (holif unmet then exits 1)} -body {
    set d [scratch unmet-ci2]
    file mkdir $d/build
    set h [open $d/build/ci_time.tcl w]; puts $h {wall_s 100 cores 2}; close $h
    set r [dict create a [dict create item x view - corner - best x limit x issue 1 reason x judge {check ci_time}]]
    set ch [open /dev/null w]
    set met [holif::unmet::print $r [dict create root $d] $ch]
    close $ch
    set met
} -result a

test unmet-9 {the printed list has its header and one line per row} -body {
    set ch [file tempfile tmp]
    holif::unmet::print $rows [dict create root $::ROOT] $ch
    seek $ch 0; set lines [split [string trim [read $ch]] \n]; close $ch; file delete $tmp
    list [lindex $lines 0] [expr {[llength $lines] == [dict size $rows] + 1}] [llength [lsearch -all -glob $lines {- * | * | best * | limit * | issue * | *}]]
} -result [list "UNMET ([dict size $rows] rows)" 1 [dict size $rows]]

# The full form: until a complete run is recorded the list holds it as a
# row; once one is, its failing and unmeasured cells are listed instead.
test unmet-10 {the full form is a row until it completes, then its open cells are listed} -body {
    set ctx [holif::unmet::context]
    if {![dict exists $ctx full]} {
        lmap {id r} $rows { expr {[dict get $r judge] eq "fullform" ? $id : [continue]} }
    } else {
        holif::unmet::compare_cells $rows [dict get $ctx full views] full
    }
} -result [expr {[file exists [file join $::ROOT blocks downconverter signoff_full.tcl]] ? {{} {}} : "fullform"}]

test unmet-11 {a column row covers a column left unsimulated (its cells n/r) and turns red once the column is simulated} -body {
    # fast-post listed by column only: its n/r cells are covered, a failing
    # cell there is not; a simulated column makes the row met
    set v {extracted {cells {gain {fast-post {value n/r verdict n/r why {}}} irr1 {fast-post {value n/r verdict n/r why {}}}}}}
    set col [dict create item x view extracted corner fast form short best x limit x issue 1 reason x judge {column extracted fast}]
    set r [dict create colrow $col]
    set out [list [holif::unmet::compare_cells $r $v short]]
    dict set v extracted cells gain fast-post {value 2 verdict fail why x}
    dict set v extracted cells irr1 fast-post {value 40 verdict pass why {}}
    lappend out [holif::unmet::compare_cells $r $v short]
    lappend out [lindex [holif::unmet::judge $col [dict create verdicts {extracted {cells {gain {fast-post {value n/r verdict n/r why {}}}}}}]] 0]
} -result {{{} {}} {{{extracted/gain/fast fail 2}} colrow} unmet}

test unmet-12 {the reduction proof's judge: 0.1 dB passes, just past it fails, either sign} -body {
    set d [scratch unmet12]
    file mkdir $d/reports/rcx
    set out {}
    foreach w {0.1 -0.1 0.1001 -0.1001} {
        set h [open $d/reports/rcx/reduction_result.tcl w]
        puts $h "# made up"
        puts $h [list corner typ worst_db [list kit $w] worst_at [list kit "low 30 MHz gain I"]]
        close $h
        lappend out [lindex [holif::unmet::check_rc_reduction [dict create root $d]] 0]
    }
    set out
} -result {met met unmet unmet}

test unmet-13 {the hand model's judge on the milestone-1 report: 2.00 dB met, 2.01 unmet naming the count; no line, a garbled figure, none compared or no report: unmet naming the file} -body {
    set d [scratch unmet13]
    file mkdir $d/reports
    set out {}
    foreach line {
        "Compared points: 140 of 210; worst disagreement 2.00 dB (within tolerance; the previous model: 5.02 dB)."
        "Compared points: 140 of 210; worst disagreement 2.01 dB (OUTSIDE tolerance; the previous model: 5.02 dB).\n\nOutside tolerance (7 points):"
        "Compared points: 0 of 210; worst disagreement 0.00 dB (within tolerance)."
        "Compared points: 140 of 210; worst disagreement nan dB"
        "no such line"
    } {
        set h [open $d/reports/milestone1.md w]; puts $h "# Milestone 1\n\n[subst -nocommands -novariables $line]"; close $h
        lappend out [holif::unmet::check_hand_model [dict create root $d]]
    }
    file delete $d/reports/milestone1.md
    lappend out [holif::unmet::check_hand_model [dict create root $d]]
} -result {{met {hand model within 2.0 dB at all 140 compared points of 210 (worst 2.00 dB)}} {unmet {hand model 2.01 dB from simulation, past its 2.0 dB at 7 of 140 compared points (reports/milestone1.md)}} {unmet {reports/milestone1.md compared no point (of 210)}} {unmet {reports/milestone1.md has no readable 'Compared points: N of M; worst disagreement X dB' line}} {unmet {reports/milestone1.md has no readable 'Compared points: N of M; worst disagreement X dB' line}} {unmet {no reports/milestone1.md (tclsh bin/holif milestone1)}}}

testsDone
