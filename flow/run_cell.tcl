#!/usr/bin/env tclsh
# All sign-off steps for one cell, in order, each printing its own outcome line:
#   tclsh flow/run_cell.tcl <layout_script.tcl> <cell> <schematic.spice>
# Exit 0 only if every step passed. Steps after a failed build are skipped.
set flow [file dirname [file normalize [info script]]]
lassign $argv script cell sch
if {[llength $argv] != 3} { puts stderr "usage: run_cell.tcl <layout_script.tcl> <cell> <schematic.spice>"; exit 2 }
set fails 0
proc step {args} {
    global flow fails
    set rc [catch {exec tclsh {*}$args 2>@1} out]
    regsub {\nchild process exited abnormally$} [string trim $out] {} out
    puts [lindex [split $out \n] end]
    if {$rc} { incr fails }
    return [expr {!$rc}]
}
step $flow/magic_build.tcl $script $cell
if {[file exists [file join [file dirname $flow] build $cell magic $cell.gds]]} {
    step $flow/gds_post.tcl $cell
    step $flow/klayout_drc.tcl $cell
    step $flow/netgen_lvs.tcl $cell $sch
    step $flow/klayout_lvs.tcl $cell $sch
}
puts "[expr {$fails ? {FAIL} : {PASS}}]: run_cell $cell: $fails step(s) failed"
exit [expr {$fails ? 1 : 0}]
