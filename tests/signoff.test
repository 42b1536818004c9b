# The short sign-off, as CI runs it: every bench at typical, slow and fast,
# the fixed-seed 20-sample Monte Carlo, the datasheet against the table.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set out [file join $::ROOT build downconverter signoff datasheet.md]
# nothing from an earlier run may stand in for this one
file delete $out [file join $::ROOT build downconverter signoff verdicts.tcl]
set rc [catch {exec tclsh [file join $::ROOT bin holif] signoff --form short >@ stdout 2>@ stdout} msg]

test signoff-1 {the short sign-off writes its datasheet with every row of the table} -body {
    set h [open $out]; set md [read $h]; close $h
    package require holif::spec
    set spec [holif::spec::load [file join $::ROOT blocks downconverter spec.tcl]]
    lmap r [holif::spec::rows $spec] { expr {[regexp "\\| $r \\|" $md] ? [continue] : $r} }
} -result {}

# Verdicts per view (build/downconverter/signoff/verdicts.tcl): the layout
# checks gate outright; the schematic and extracted views fail exactly the
# rows of the known-fail list (tests/cases/known_fails.tcl), so a new
# failure, or a listed one that went away, turns the test red.
puts stdout "signoff: datasheet check exit code $rc"
package require holif::signoff
# a sign-off that wrote no verdicts leaves views empty: the tests below then fail
set views {}
if {[catch {set h [open [file join $::ROOT build downconverter signoff verdicts.tcl]]; set views [read $h]; close $h} err]} {
    puts stdout "signoff: no verdicts from this run: $err"
}
set known [holif::signoff::read_known [file join $::CASES known_fails.tcl]]
proc against_known {view} {
    lassign [holif::signoff::against_known $::views $::known $view] got ufail upass
    foreach r $ufail { puts stdout "signoff: unexpected fail ($view): $r" }
    foreach r $upass { puts stdout "signoff: unexpected pass ($view): $r; take it off tests/cases/known_fails.tcl" }
    list $ufail $upass
}

test signoff-2 {the schematic at typical, slow and fast fails exactly the known-fail rows} -body {
    against_known schematic
} -result {{} {}}

test signoff-6 {DRC and LVS pass on the layout} -body {
    dict get $views layout fails
} -result {}

test signoff-7 {the extracted view fails exactly the known-fail rows} -body {
    against_known extracted
} -result {{} {}}

test signoff-4 {the exit code agrees with the datasheet's own result line} -body {
    set h [open $out]; set md [read $h]; close $h
    set pass [regexp {\*\*Result: PASS\*\*} $md]
    expr {($rc == 0) == $pass}
} -result 1

test signoff-5 {the datasheet carries the layout checks and the post-layout columns} -body {
    set h [open $out]; set md [read $h]; close $h
    list [regexp {KLayout DRC violations} $md] [regexp {netgen LVS} $md] [regexp {\| typ-post \|} $md]
} -result {1 1 1}

test signoff-3 {the Monte Carlo drew real spread (20 fixed-seed samples)} -body {
    set h [open [file join $::ROOT build downconverter signoff figures.tcl]]; set fig [read $h]; close $h
    list [dict get $fig mc n] [dict exists $fig mc check] [expr {[dict get $fig mc sigma] > 0.01}]
} -result {20 0 1}

testsDone
