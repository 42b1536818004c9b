#!/usr/bin/env tclsh
# Every subckt of a block's netlist through run_cell.tcl, up to 6 at a time
# (each cell has its own build/<cell>/ tree), then one summary line.
#   tclsh flow/run_block.tcl <layout_script.tcl> <schematic.spice> [cell ...]
source [file join [file dirname [file normalize [info script]]] lib common.tcl]
lassign $argv script sch
set cells [lrange $argv 2 end]
if {$cells eq {}} { set cells [dict keys [holif::spice_models $sch]] }
set flow $::holif::FLOW
set pending $cells; set running {}; set failed {}
proc done {cell chan} {
    global running failed
    set out "[expr {[info exists ::buf($cell)] ? $::buf($cell) : {}}][read $chan]"
    if {[catch {close $chan}]} { lappend failed $cell }
    puts -nonewline $out
    set running [lsearch -all -inline -not -exact $running $cell]
}
while {$pending ne {} || $running ne {}} {
    while {$pending ne {} && [llength $running] < 6} {
        set c [lindex $pending 0]; set pending [lrange $pending 1 end]
        set ch [open "|tclsh $flow/run_cell.tcl $script $c $sch 2>@1" r]
        fconfigure $ch -blocking 0
        fileevent $ch readable [list apply {{c ch} {
            if {[eof $ch]} { fconfigure $ch -blocking 1; done $c $ch } else { append ::buf($c) [read $ch] }
        }} $c $ch]
        lappend running $c
    }
    vwait running
}
puts "[expr {$failed eq {} ? {PASS} : {FAIL}}]: run_block: [llength $cells] cells, failed: [expr {$failed eq {} ? {none} : $failed}]"
exit [expr {$failed ne {}}]
