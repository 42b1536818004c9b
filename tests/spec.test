# The specification table and the datasheet's verdicts.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require holif::spec
package require holif::datasheet

set spec [holif::spec::load [file join $::ROOT blocks downconverter spec.tcl]]

test spec-1 {every row of the brief is in the table} -body {
    set need {supply current area gain irr1 irr2 band_select mc_yield iip3 nf}
    lmap r $need { expr {$r in [holif::spec::rows $spec] ? [continue] : $r} }
} -result {}

test spec-2 {limits in force equal the brief's or carry a written reason} -body {
    set bad {}
    foreach r [holif::spec::rows $spec] {
        set row [holif::spec::row $spec $r]
        if {[dict get $row limit] ne [dict get $row brief] && [string trim [dict get $row reason]] eq ""} { lappend bad $r }
    }
    set bad
} -result {}

test spec-3 {brief's figures as written in the brief} -body {
    lmap r {supply current area gain irr1 irr2 mc_yield iip3 nf} { dict get [holif::spec::row $spec $r] brief }
} -result {1.2 12 1.0 5 35 35 90 -5 20}

test spec-4 {a revision without a reason is refused at load} -body {
    set d [scratch spec]
    set h [open [file join $::ROOT blocks downconverter spec.tcl]]; set t [read $h]; close $h
    set t [string map {"brief 5    limit 5 " "brief 5    limit 3 "} $t]
    set h [open $d/spec.tcl w]; puts $h $t; close $h
    holif::spec::load $d/spec.tcl
} -returnCodes error -match glob -result {*row 'gain' revises*without a written reason*}

test spec-5 {verdicts: min, max and missing} -body {
    list [holif::spec::verdict $spec gain 5.0] [holif::spec::verdict $spec gain 4.99] \
         [holif::spec::verdict $spec nf 19] [holif::spec::verdict $spec nf 21] \
         [holif::spec::verdict $spec current MISSING] [holif::spec::verdict $spec p1db -12]
} -result {pass fail pass fail fail info}

test spec-6 {margins carry sign and unit of the row} -body {
    list [holif::spec::margin $spec gain 8.5] [holif::spec::margin $spec nf 14] [holif::spec::margin $spec current 9]
} -result {3.5 6 3}

test datasheet-1 {a missing measurement fails the row, it is never blank} -body {
    set meas [dict create gain {typ 9.1 slow 7.0} nf {typ 15}]
    lassign [holif::datasheet::table $spec $meas {typ slow}] md fails
    list [regexp {\| gain \|[^\n]*\| 7.00 \| 2.00 \| pass \|} $md] \
         [regexp {\| nf \|[^\n]*MISSING[^\n]*FAIL} $md] \
         [llength [lsearch -all -glob $fails nf:*]]
} -result {1 1 1}

test datasheet-2 {the worst corner sets the verdict} -body {
    set meas [dict create gain {typ 9.1 slow 4.2}]
    lassign [holif::datasheet::table $spec $meas {typ slow}] md fails
    lsearch -inline -glob $fails gain:*
} -match glob -result {gain: worst 4.20 dB against >= 5*}

test datasheet-3 {paper figures are printed but never judged} -body {
    set meas [dict create irr1 {typ 36}]
    lassign [holif::datasheet::table $spec $meas {typ}] md fails
    list [regexp {\| irr1 \|[^\n]*\| 36.00 \| 1.00 \| pass \| 40/39 / 45/44 \|} $md] [llength [lsearch -all -glob $fails irr1:*]]
} -result {1 0}

test datasheet-4 {a row checked only at typical ignores other corners} -body {
    set meas [dict create supply {typ 1.2 slow 1.08}]
    lassign [holif::datasheet::table $spec $meas {typ slow}] md fails
    list [regexp {\| supply \|[^\n]*\| 1.20 \| \(1.08\) \|} $md] [llength [lsearch -all -glob $fails supply:*]]
} -result {1 0}

testsDone
