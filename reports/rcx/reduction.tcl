#!/usr/bin/env tclsh
# Reduction proof of the RC view (issue 14): the gain/IRR runs of the short
# form (both bands, every IF point, I and Q) at typical on the unreduced RC
# view and on reduced ones, the kit's reduction (flow/rcx.tcl, RC_REDUCE)
# first and any other setting asked for, plus the schematic (what a run
# costs without the wiring; no limit applies to it).  Every figure the
# datasheet prints from these runs is compared with the unreduced view's:
# pin gain, IRR1 and IRR2 on I and Q at each IF point.  Writes reduction.md
# and reduction_result.tcl beside this script; exits 1 if the kit's
# reduction moves any figure by more than 0.1 dB.
#   tclsh reports/rcx/reduction.tcl ?--corner typ? ?--try name:rmin,cmin,maxdeg,rmin_supply ...? ?--reuse 1?
# --reuse 1 keeps the views an earlier invocation wrote (with its run cache,
# a report is then rewritten without simulating again).
# Reads the layout run's artefacts (tclsh flow/signoff_layout.tcl
# blocks/downconverter first): the kit's KLayout LVS database, the GDS and
# Magic's flat C extraction; writes each view under
# build/downconverter/rcx_reduction/<name>/.  The unreduced view runs with
# KLU (ngspice's default solver took over an hour of a shared core for one
# run); the solver's own difference adds to what the table shows, so it can
# only make a reduction look worse.  Runs are cached by content within the
# invocation (HOLIF_SAME_RUN), so asking again costs only what changed.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] common.tcl]
require spec measure runner tools proof signoff
# the commit the report names: the one the run starts on
holif::signoff::commit_text
# the flow's settings (the KLayout Python that runs flow/py)
source [file join $root flow lib common.tcl]

set corner typ
set tries {}
set reuse 0
foreach {k v} $argv {
    switch -- $k {
        --corner { set corner $v }
        --try { lappend tries $v }
        --reuse { set reuse $v }
        default { puts stderr "usage: reduction.tcl ?--corner C? ?--try name:rmin,cmin,maxdeg,rmin_supply ...? ?--reuse 1?"; exit 2 }
    }
}
set cell downconverter
set B [file join $root build $cell]
set out [file join $B rcx_reduction]
file mkdir $out
set spec [holif::spec::load [file join $root blocks $cell spec.tcl]]
set sch [file join [dict get $spec dir] [dict get $spec netlist]]
# the kit's reduction, read from flow/rcx.tcl where it is stated once
set h [open [file join $root flow rcx.tcl]]; set t [read $h]; close $h
if {![regexp {set ::holif::RC_REDUCE \{([^\}]*)\}} $t -> kit]} { puts stderr "reduction: no RC_REDUCE in flow/rcx.tcl"; exit 1 }
set settings [list kit $kit]
foreach tr $tries {
    lassign [split $tr :] name vals
    lassign [split $vals ,] rmin cmin maxdeg sup
    lappend settings $name [dict create rmin $rmin cmin $cmin maxdeg $maxdeg rmin_supply $sup]
}
set in [dict create lvsdb [file join $B klvs $cell.lvsdb] gds [file join $B gds $cell.gds] \
    ext [file join $B pex work_c ${cell}_flat.ext] cnet [file join $B pex ${cell}_c_raw.spice]]
dict for {k f} $in { if {![file exists $f]} { puts stderr "reduction: $f missing (run tclsh flow/signoff_layout.tcl blocks/$cell)"; exit 1 } }
set views [dict create]
foreach {name s} $settings {
    set d [file join $out [format "rmin%s_c%s_deg%s_sup%s" [dict get $s rmin] [dict get $s cmin] [dict get $s maxdeg] [dict get $s rmin_supply]]]
    file mkdir $d
    if {$reuse && [file exists [file join $d rc.spice]] && [file exists [file join $out full.spice]]} {
        dict set views $name [list [file join $d rc.spice] $s]
        continue
    }
    exec $::holif::KPY [file join $root flow py rcx.py] --lvsdb [dict get $in lvsdb] --gds [dict get $in gds] --top $cell \
        --tech [file join $root flow tech sg13g2_wires.txt] --sch $sch --ext [dict get $in ext] --cnet [dict get $in cnet] \
        --out [file join $d rc.spice] --full [file join $out full.spice] --rview [file join $d r.spice] --map [file join $d map.json] \
        --rmin [dict get $s rmin] --cmin [dict get $s cmin] --maxdeg [dict get $s maxdeg] --rmin_supply [dict get $s rmin_supply]
    dict set views $name [list [file join $d rc.spice] $s]
}
set views [dict merge [dict create unreduced [list [file join $out full.spice] {}]] $views [dict create schematic [list $sch {}]]]
set ::env(HOLIF_SAME_RUN) [file join $out same_run]
if {!$reuse} { file delete -force $::env(HOLIF_SAME_RUN) }
file mkdir $::env(HOLIF_SAME_RUN)

set all {}; set metas [dict create]; set sizes [dict create]
dict for {v d} $views {
    lassign $d net s
    set vs $spec
    set extra {}
    if {$v ne "schematic"} {
        dict set vs dir [file dirname $net]
        dict set vs netlist [file tail $net]
        dict set vs view extracted
        if {$v eq "unreduced"} { set extra {solver klu} }
    }
    set h [open $net]; set t [read $h]; close $h
    dict set sizes $v [list [regexp -all -line {^R} $t] [regexp -all -line {^C} $t]]
    lassign [holif::measure::irr_jobs $vs $corner short tag -rcx-$v extra $extra] j m
    lappend all {*}$j
    dict set metas $v $m
}
puts "reduction: [llength $all] runs at $corner"
set t0 [clock seconds]
set res [holif::runner::run $all]
set wall [expr {[clock seconds] - $t0}]
set fig [dict create]; set cost [dict create]
dict for {v m} $metas {
    dict set fig $v [holif::measure::irr_figures $res $m]
    set ts [lmap id [dict keys $m] { lindex [dict get $holif::runner::times $id] 0 }]
    dict set cost $v [expr {[tcl::mathop::+ {*}$ts] / [llength $ts]}]
}

# per band and IF point: pin gain I/Q, IRR1 I/Q, IRR2 I/Q (dB), every view
# against the unreduced one (holif::proof::reduction_compare: a point or
# reading missing, or not a number, stops the proof naming it)
lassign [holif::proof::reduction_compare $fig unreduced] rows worst worst_at
set md "# RC view: reduced against unreduced ($corner)\n\n"
append md "Written by `tclsh reports/rcx/reduction.tcl[join [lmap t $tries {string cat " --try " $t}] {}]` ([clock format [clock seconds] -format {%Y-%m-%d} -gmt 1], [holif::signoff::commit_text]); [llength $all] runs on [holif::tools::nproc] cores shared by all of them (and by other work), so the mean wall time of a run per view shows the relative cost only (a run taken from the invocation's cache reports the time of the run it reuses).\n"
append md "Every view is compared with the unreduced RC view at every IF point of both bands, on I and Q. The kit's reduction is `kit` (flow/rcx.tcl, RC_REDUCE: resistors below rmin ohm merged, rmin_supply on vdd and vss, plain wire nodes of up to maxdeg neighbours eliminated, couplings below cmin fF to ground).\n\n"
set gmax -1e9
foreach band {low high} { foreach e [dict get $fig unreduced $band gain_iq] { set gmax [expr {max($gmax, [lindex $e 1], [lindex $e 2])}] } }
append md "The unreduced view's best pin gain is [format %.1f $gmax] dB[expr {$gmax < -20 ? ": the block has no gain left after extraction (the supply wiring's IR drop starves every bias branch), so its readings sit near the bench's floor and a small change of the supply network moves them by dB; the proof needs a block that works after layout" : ""}].\n\n"
append md "| view | setting | R | C | s a run | worst difference (dB) | where | limit |\n|---|---|---|---|---|---|---|---|\n"
dict for {v d} $views {
    lassign $d net s
    set lim [expr {$v eq "schematic" ? "none (what the wiring costs)" : ($v eq "unreduced" ? "reference" : "0.1 dB")}]
    set w [expr {[dict exists $worst $v] ? [format %+.3f [dict get $worst $v]] : "-"}]
    set wa [expr {[dict exists $worst_at $v] ? [dict get $worst_at $v] : "-"}]
    append md "| $v | [expr {$s eq {} ? "-" : $s}] | [lindex [dict get $sizes $v] 0] | [lindex [dict get $sizes $v] 1] | [format %.0f [dict get $cost $v]] | $w | $wa | $lim |\n"
}
append md "\n| band | IF (MHz) | figure | view | unreduced (dB) | view (dB) | difference (dB) |\n|---|---|---|---|---|---|---|\n"
foreach r $rows {
    lassign $r band f name b x y d
    append md [format "| %s | %.0f | %s | %s | %.2f | %.2f | %+.3f |\n" $band $f $name $b $x $y $d]
}
set h [open [file join $here reduction.md] w]; puts -nonewline $h $md; close $h
set h [open [file join $here reduction_result.tcl] w]
puts $h "# written by reports/rcx/reduction.tcl: worst figure difference of each view against the unreduced RC view"
puts $h [list corner $corner kit $kit worst_db $worst worst_at $worst_at sizes $sizes run_s $cost best_gain_db $gmax]
close $h
dict for {b d} $worst {
    puts "reduction: $b against unreduced: worst [format %+.3f $d] dB ([dict get $worst_at $b]), [format %.0f [dict get $cost $b]] s a run"
}
exit [expr {abs([dict get $worst kit]) > 0.1}]
