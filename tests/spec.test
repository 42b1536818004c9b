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

# The per-view verdicts and the known-fail comparison that tests/signoff.test
# applies to the real sign-off, on made-up figures.
package require holif::signoff
set vmeas [dict create gain {typ 8.7 slow 5.7 typ-post -0.9 slow-post -4.6} nf {typ 18 slow 21 typ-post 26 slow-post 30} \
    irr1 {typ 52 slow 50 typ-post 35.4 slow-post 33.9}]
set vviews [holif::signoff::verdicts $spec $vmeas {typ slow typ-post slow-post} {}]

test verdict-1 {each view is judged on its own columns} -body {
    # rows left out of the made-up figures fail as missing in both views
    lmap v {schematic extracted} {
        lsort [lmap f [dict get $vviews $v fails] {set r [lindex [split $f :] 0]; expr {$r in {gain nf irr1} ? $r : [continue]}}]
    }
} -result {nf {gain irr1 nf}}

test verdict-2 {a failure that the known-fail list does not name is unexpected} -body {
    set known {schematic {nf {issue 4}} extracted {gain {issue 5} nf {issue 5} irr1 {issue 5}}}
    set views [dict create schematic {fails {{nf: worst 21 dB} {gain: worst 4 dB}}}]
    lrange [holif::signoff::against_known $views $known schematic] 1 2
} -result {gain {}}

test verdict-3 {a listed row that passes is an unexpected pass} -body {
    set known {extracted {gain {issue 5} nf {issue 5} irr1 {issue 5}}}
    set views [dict create extracted {fails {{gain: worst -4 dB} {nf: worst 30 dB}}}]
    lrange [holif::signoff::against_known $views $known extracted] 1 2
} -result {{} irr1}

test verdict-4 {the committed known-fail list reads as a dict with an issue per row} -body {
    set k [holif::signoff::read_known [file join $::CASES known_fails.tcl]]
    set bad {}
    dict for {v rows} $k { dict for {r d} $rows { if {![string is integer -strict [dict get $d issue]] || [dict get $d reason] eq ""} { lappend bad $v/$r } } }
    list [lsort [dict keys $k]] $bad
} -result {{extracted schematic} {}}

testsDone
