#!/usr/bin/env tclsh
# Bias branches of the schematic over every corner: the spread the spec's
# bias bands come from (blocks/downconverter/spec.tcl, section bias: the
# schematic's minimum and maximum over the seven corners, widened by 30 %).
# Writes bias.md beside this script and exits 1 if a stated band does not
# hold the corners' spread widened that way.
#   tclsh reports/bias/bias.tcl
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] common.tcl]
require spec corners runner bias signoff
# the commit the report names: the one the run starts on
holif::signoff::commit_text
set spec [holif::spec::load [file join $root blocks downconverter spec.tcl]]
set corners [holif::corners::names full]
set jobs {}
foreach c $corners {
    lassign [holif::bias::jobs $spec $c tag -report] j m
    lappend jobs {*}$j
}
set res [holif::runner::run $jobs]
set md "# Bias branches over the corners (schematic)\n\nWritten by `tclsh reports/bias/bias.tcl` ([clock format [clock seconds] -format {%Y-%m-%d} -gmt 1], [holif::signoff::commit_text]). Drain currents in uA from the bench bias (operating point, LO and RF pins at 0 V); the band each branch must hold at every corner is the spec's.\n\n"
append md "| branch | [join $corners { | }] | min | max | 0.7 min - 1.3 max | band in the spec | holds |\n|---|[string repeat ---| [expr {[llength $corners] + 5}]]\n"
set bad 0
dict for {name b} [dict get $spec bias branches] {
    set v [lmap c $corners { expr {[dict get $res $c-report/bias i_$name] * 1e6} }]
    lassign [holif::bias::band_holds [dict get $b band] $v] lo hi ok
    lassign [dict get $b band] blo bhi
    if {!$ok} { incr bad }
    append md "| $name ([dict get $b what]) | [join [lmap x $v {format %.1f $x}] { | }] | [format %.1f $lo] | [format %.1f $hi] | [format %.1f-%.1f [expr {0.7*$lo}] [expr {1.3*$hi}]] | $blo-$bhi | [expr {$ok ? "yes" : "NO"}] |\n"
}
set ma [lmap c $corners { expr {[dict get $res $c-report/bias ivdd] * 1e3} }]
lassign [holif::bias::supply_holds [dict get $spec bias supply_min] $ma] malo maok
append md "| supply current (mA) | [join [lmap x $ma {format %.3f $x}] { | }] | [format %.3f $malo] | [format %.3f [tcl::mathfunc::max {*}$ma]] | > [format %.2f [expr {0.7*$malo}]] | > [dict get $spec bias supply_min] | [expr {$maok ? "yes" : "NO"}] |\n"
set h [open [file join $here bias.md] w]; puts -nonewline $h $md; close $h
puts "bias: [dict size [dict get $spec bias branches]] branches, $bad band(s) off the corners' spread -> [file join $here bias.md]"
exit [expr {$bad > 0}]
