#!/usr/bin/env tclsh
# Soft-connection check of a layout on its own (without the capacitance
# extraction that signoff_layout.tcl runs beside it):
#   tclsh flow/soft_check.tcl <cell> <schematic.spice>
# Reads the kit's KLayout LVS database of build/<cell>/klvs (run
# klayout_lvs.tcl first) and the post-processed GDS, and runs flow/py/rcx.py
# without capacitance: a net of the LVS netlist whose devices and taps sit
# on more than one piece of wiring is joined only through the substrate or
# a well, and a tap whose wiring reaches no pin floats.  Both LVS tools
# pass such layouts.  Fails naming each piece's net and cell.
source [file join [file dirname [file normalize [info script]]] lib common.tcl]
if {[llength $argv] != 2} { puts stderr "usage: soft_check.tcl <cell> <schematic.spice>"; exit 2 }
lassign $argv cell sch
set B [file join $::holif::BUILD $cell]
set dir [holif::stepdir $cell soft]
set lvsdb [file join $B klvs $cell.lvsdb]
set gds [file join $B gds $cell.gds]
foreach f [list $lvsdb $gds] { if {![file exists $f]} { holif::outcome FAIL "soft_check $cell: $f missing" } }
set map [file join $dir map.json]
if {[catch {exec $::holif::KPY [file join $::holif::FLOW py rcx.py] --lvsdb $lvsdb --gds $gds --top $cell \
        --tech [file join $::holif::FLOW tech sg13g2_wires.txt] --sch [file normalize $sch] \
        --out [file join $dir rc.spice] --rview [file join $dir r.spice] --map $map 2>@1} msg]} {
    holif::outcome FAIL "soft_check $cell: rcx: [string range $msg end-300 end]"
}
set s [holif::slurp [file join $dir map.tcl]]
regsub -all -line {^#.*$} $s {} s
set soft [dict get $s soft]
set lines [lmap i $soft {
    format "%s: net %s piece %s in cell %s%s at (%s, %s) um" [dict get $i kind] [dict get $i net] [dict get $i piece] \
        [dict get $i cell] [expr {[llength [dict get $i insts]] ? " ([join [dict get $i insts] {, }])" : ""}] [dict get $i x] [dict get $i y]
}]
holif::spit [file join $dir soft.txt] [join $lines \n]
if {[llength $soft]} { holif::outcome FAIL "soft_check $cell: [llength $soft] soft connection(s): [join $lines {; }]" }
holif::outcome PASS "soft_check $cell: no soft connection"
