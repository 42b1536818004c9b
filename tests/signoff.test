# The short sign-off, as CI runs it: every bench at typical, slow and fast,
# the fixed-seed 20-sample Monte Carlo, the datasheet against the table.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set out [file join $::ROOT build downconverter signoff datasheet.md]
file delete $out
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
proc view_fails {view} {
    set h [open [file join $::ROOT build downconverter signoff verdicts.tcl]]; set v [read $h]; close $h
    dict get $v $view fails
}
set h [open [file join $::CASES known_fails.tcl]]; set known [regsub -all -line {^\s*#.*$} [read $h] {}]; close $h
proc against_known {view known} {
    set got [lsort -unique [lmap f [view_fails $view] {lindex [split $f :] 0}]]
    set want [expr {[dict exists $known $view] ? [dict get $known $view] : {}}]
    foreach r $got { if {![dict exists $want $r]} { puts stdout "signoff: unexpected fail ($view): $r" } }
    foreach r [dict keys $want] { if {$r ni $got} { puts stdout "signoff: unexpected pass ($view): $r; take it off tests/cases/known_fails.tcl" } }
    set got
}

test signoff-2 {the schematic at typical, slow and fast fails exactly the known-fail rows} -body {
    against_known schematic $known
} -result [lsort [dict keys [dict get $known schematic]]]

test signoff-6 {DRC and LVS pass on the layout} -body {
    view_fails layout
} -result {}

test signoff-7 {the extracted view fails exactly the known-fail rows} -body {
    against_known extracted $known
} -result [lsort [dict keys [dict get $known extracted]]]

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
