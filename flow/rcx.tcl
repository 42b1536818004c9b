#!/usr/bin/env tclsh
# RC view of a block that keeps wire resistance (flow/py/rcx.py).
#   tclsh flow/rcx.tcl <cell> <schematic.spice> ?rmin R? ?cmin F? ?maxdeg N? ?rmin_supply R?
# Needs the kit's KLayout LVS database (klayout_lvs.tcl), the post-processed
# GDS (gds_post.tcl) and Magic's flat C extraction (pex.tcl ... c).  Writes
# build/<cell>/pex/<cell>_rc.spice (reduced: the benches' post-layout view),
# <cell>_rcfull.spice (unreduced), <cell>_r.spice (every resistor, no C: the
# IR-drop and EM operating points), rcx_map.json (nodes, resistors with
# their current limits, terminals, soft connections) and rcx_map.tcl (its
# summary and soft connections as a Tcl dict).
# Fails on a netlist that cannot stand for the block: no devices, a port of
# the schematic without a pin label on the wiring, a device terminal that
# touches no wiring, or capacitance lost in the mapping.
source [file join [file dirname [file normalize [info script]]] lib common.tcl]

# The reduction the benches simulate (flow/py/rcx.py): resistors below rmin
# (rmin_supply on vdd and vss) merged, plain wire nodes of up to maxdeg
# neighbours eliminated, couplings below cmin (fF) moved to ground at both
# ends.  `tclsh reports/rcx/reduction.tcl` compares the benches' figures on
# it with the unreduced view at typical (limit 0.1 dB): on today's starved
# layout it moved them by up to 17 dB (reports/rcx/reduction.md, 2026-12-17,
# committed in b61312e), so the reduction is not proven yet and
# tests/cases/unmet.tcl lists it.
set ::holif::RC_REDUCE {rmin 1 cmin 0.05 maxdeg 4 rmin_supply 10}

proc holif::rcx {cell sch args} {
    set red [dict merge $::holif::RC_REDUCE $args]
    set B [file join $::holif::BUILD $cell]
    set dir [holif::stepdir $cell pex]
    set in [dict create lvsdb [file join $B klvs $cell.lvsdb] gds [file join $B gds $cell.gds] \
        ext [file join $B pex work_c ${cell}_flat.ext] cnet [file join $B pex ${cell}_c_raw.spice]]
    dict for {k f} $in {
        if {![file exists $f]} { holif::outcome FAIL "rcx $cell: $k input $f missing" }
    }
    set map [file join $dir rcx_map.json]
    set out [file join $dir ${cell}_rc.spice]
    set args [list --lvsdb [dict get $in lvsdb] --gds [dict get $in gds] --top $cell \
        --tech [file join $::holif::FLOW tech sg13g2_wires.txt] --sch [file normalize $sch] \
        --ext [dict get $in ext] --cnet [dict get $in cnet] --out $out \
        --full [file join $dir ${cell}_rcfull.spice] --rview [file join $dir ${cell}_r.spice] \
        --map $map --rmin [dict get $red rmin] --cmin [dict get $red cmin] --maxdeg [dict get $red maxdeg] \
        --rmin_supply [dict get $red rmin_supply]]
    file delete -force $out $map [file rootname $map].tcl
    if {[catch {exec $::holif::KPY [file join $::holif::FLOW py rcx.py] {*}$args 2>@1} msg]} {
        holif::outcome FAIL "rcx $cell: [string range $msg end-400 end]"
    }
    set line [lindex [split [string trim $msg] \n] end]
    # the summary's verdict (holif::gate::rcx_summary): a missing file or key,
    # or a figure that is not a number, fails naming it
    lassign [holif::gate::rcx_summary $cell [file rootname $map].tcl $line] v m
    if {$v ne "PASS"} { holif::outcome FAIL $m }
    # the benches' view itself: one subckt with the schematic's ports, kit
    # devices, finite R and C values, closed by .ends
    regexp -nocase "\\n\\.subckt\\s+$cell\\s+(\[^\\n\]*)" "\n[holif::slurp $sch]" -> ports
    set bad [holif::pex_netlist_problems [holif::slurp $out] $cell [string tolower [string trim $ports]]]
    if {$bad ne {}} { holif::outcome FAIL "rcx $cell: $out: [lrange $bad 0 5]" }
    holif::outcome PASS "$line -> $out"
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 2 || [llength $argv] % 2} { puts stderr "usage: rcx.tcl <cell> <schematic.spice> ?rmin R? ?cmin F? ?maxdeg N? ?rmin_supply R?"; exit 2 }
    holif::rcx {*}$argv
}
