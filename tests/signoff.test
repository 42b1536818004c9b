# The short sign-off, as CI runs it: every bench at typical, slow and fast on
# the schematic and the extracted netlist, the fixed-seed 20-sample Monte
# Carlo, the datasheet against the table, and the unmet list against what
# this run measured.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require holif::spec
package require holif::unmet

set out [file join $::ROOT build downconverter signoff datasheet.md]
# nothing from an earlier run may stand in for this one
foreach f [list $out verdicts.tcl figures.tcl] { file delete [file join $::ROOT build downconverter signoff $f] }
set rc [catch {exec tclsh [file join $::ROOT bin holif] signoff --form short >@ stdout 2>@ stdout} msg]
puts stdout "signoff: datasheet check exit code $rc"

set ctx [holif::unmet::context]
set rows [holif::unmet::load [file join $::CASES unmet.tcl]]
set views [expr {[dict exists $ctx verdicts] ? [dict get $ctx verdicts] : {}}]

test signoff-1 {the short sign-off writes its datasheet with every row of the table} -body {
    set h [open $out]; set md [read $h]; close $h
    set spec [holif::spec::load [file join $::ROOT blocks downconverter spec.tcl]]
    lmap r [holif::spec::rows $spec] { expr {[regexp "\\| $r \\|" $md] ? [continue] : $r} }
} -result {}

test signoff-2 {every failing or unmeasured cell of this run is in the unmet list, and every listed cell still fails or is unmeasured} -body {
    if {![dict exists $views schematic] || ![dict exists $views extracted]} { error "this run wrote no schematic and extracted verdicts" }
    lassign [holif::unmet::compare_cells $rows $views short] unlisted met
    foreach c $unlisted { puts stdout "signoff: unlisted open cell: $c (add it to tests/cases/unmet.tcl)" }
    foreach id $met { puts stdout "signoff: listed row $id passes in this run (take it off tests/cases/unmet.tcl)" }
    list $unlisted $met
} -result {{} {}}

test signoff-3 {no listed row is met by this run's figures, verdicts or layout summary, and none lacks what it is judged on} -body {
    set bad {}
    dict for {id r} $rows {
        lassign [holif::unmet::judge $r $ctx] state why
        # full-form cells are judged on the committed record, not this run
        if {$state eq "unknown" && [holif::unmet::form $r] eq "full"} continue
        if {$state ne "unmet"} { lappend bad "$id: $state ($why)" }
    }
    set bad
} -result {}

test signoff-4 {DRC and LVS pass on the layout} -body {
    dict get $views layout fails
} -result {}

test signoff-5 {the exit code agrees with the datasheet's own result line} -body {
    set h [open $out]; set md [read $h]; close $h
    set pass [regexp {\*\*Result: PASS\*\*} $md]
    expr {($rc == 0) == $pass}
} -result 1

test signoff-6 {the datasheet carries the layout checks and the post-layout columns} -body {
    set h [open $out]; set md [read $h]; close $h
    list [regexp {KLayout DRC violations} $md] [regexp {netgen LVS} $md] [regexp {\| typ-post \|} $md]
} -result {1 1 1}

test signoff-7 {the Monte Carlo drew real spread (20 fixed-seed samples)} -body {
    set h [open [file join $::ROOT build downconverter signoff figures.tcl]]; set fig [read $h]; close $h
    list [dict get $fig mc n] [dict exists $fig mc check] [expr {[dict get $fig mc sigma] > 0.01}]
} -result {20 0 1}

testsDone
