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
file delete -force $map [file join $dir map.tcl] [file join $dir soft.txt]
if {[catch {exec $::holif::KPY [file join $::holif::FLOW py rcx.py] --lvsdb $lvsdb --gds $gds --top $cell \
        --tech [file join $::holif::FLOW tech sg13g2_wires.txt] --sch [file normalize $sch] \
        --out [file join $dir rc.spice] --rview [file join $dir r.spice] --map $map 2>@1} msg]} {
    holif::outcome FAIL "soft_check $cell: rcx: [string range $msg end-300 end]"
}
# the verdict from map.tcl (holif::gate::soft): a missing file, or one
# without its soft list, fails naming it
set mt [file join $dir map.tcl]
if {![catch {holif::gate::soft_list $mt} soft]} {
    holif::spit [file join $dir soft.txt] [join [lmap i $soft {holif::gate::soft_line $i}] \n]
}
holif::outcome {*}[holif::gate::soft $cell $mt]
