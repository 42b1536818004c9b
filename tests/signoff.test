# The short sign-off, as CI runs it: gain/IRR over the whole band and NF at
# typical, slow and fast on the schematic and the extracted netlist, IIP3
# with its slopes on the schematic, P1dB at typical, the datasheet against
# the table, and the unmet list against what this run measured.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require holif::spec
package require holif::unmet
package require holif::cx
package require holif::signoff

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

test signoff-7 {the short form runs no Monte Carlo: its yield cell reads n/r, never a figure (the spread check runs in the fault suite)} -body {
    set h [open [file join $::ROOT build downconverter signoff figures.tcl]]; set fig [read $h]; close $h
    list [dict exists $fig mc] [dict get $views schematic cells mc_yield typ value]
} -result {0 n/r}

# The short form simulates typical, slow and fast on the schematic and slow
# on the RC view (typical and fast after extraction are n/r columns).
set simcols {typ slow fast slow-post}

test signoff-8 {every simulated column reads gain, IRR1 and IRR2 at the whole band's points on I and Q, and the input impedance in both bands} -body {
    set h [open [file join $::ROOT build downconverter signoff figures.tcl]]; set fig [read $h]; close $h
    set bad {}
    foreach c $simcols {
        set why [holif::unmet::whole_band_of [dict get $fig $c tone] $c]
        if {$why ne ""} { lappend bad $why }
        foreach band {low high} { if {[llength [dict get $fig $c tone $band zin]] < 5} { lappend bad "$c $band zin" } }
    }
    set bad
} -result {}

test signoff-9 {pin gain and available-voltage gain agree through the input impedance at every wanted tone (a factor of 2 or a swapped pin voltage shows)} -body {
    set h [open [file join $::ROOT build downconverter signoff figures.tcl]]; set fig [read $h]; close $h
    set worst 0.0
    foreach c $simcols {
        foreach band {low high} {
            set t [dict get $fig $c tone $band]
            foreach gi [dict get $t gain_iq] ga [dict get $t gain_av] z [dict get $t zin] {
                lassign $z f re im
                set k [holif::cx::div [list $re $im] [list [expr {$re + 100.0}] $im]]
                set d [expr {[lindex $ga 1] - [lindex $gi 1] - 20.0*log10(2.0*[holif::cx::abs $k])}]
                set worst [expr {max($worst, abs($d))}]
            }
        }
    }
    expr {$worst < 0.01 ? "ok" : "off by $worst dB"}
} -result ok

test signoff-10 {every IRR point's floor reaches 20 dB past the limit in every schematic column (the bench resolves what it judges)} -body {
    set h [open [file join $::ROOT build downconverter signoff figures.tcl]]; set fig [read $h]; close $h
    set spec [holif::spec::load [file join $::ROOT blocks downconverter spec.tcl]]
    # after extraction the block can have no gain left to resolve an IRR
    # with: the extracted columns are judged by the unmet row post_floors
    holif::signoff::floors_short $spec $fig {typ slow fast}
} -result {}

testsDone
