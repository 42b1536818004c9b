#!/usr/bin/env tclsh
# netgen LVS: Magic's extracted netlist against the hand-written schematic.
#   tclsh flow/netgen_lvs.tcl <cell> <schematic.spice>
# Pass only when the 'Final result' line says the circuits match uniquely and
# nothing mentions property errors or pin mismatches (netgen prints "match
# uniquely" for the devices even when the pins do not match).
source [file join [file dirname [file normalize [info script]]] lib common.tcl]

proc holif::netgen_lvs {cell sch} {
    set lay [file join $::holif::BUILD $cell magic $cell.spice]
    if {![file exists $lay]} { holif::outcome FAIL "netgen_lvs $cell: no $lay (run magic_build first)" }
    set dir [holif::stepdir $cell netgen]
    set rpt [file join $dir lvs.txt]
    file delete -force $rpt
    set setup [file join $::holif::PDK libs.tech netgen ihp-sg13g2_setup.tcl]
    catch {exec netgen -batch lvs "$lay $cell" "[file normalize $sch] $cell" $setup $rpt -json \
        > [file join $dir netgen.log] 2>@1}
    if {![file exists $rpt]} { holif::outcome FAIL "netgen_lvs $cell: no report (see $dir/netgen.log)" }
    holif::outcome {*}[holif::gate::netgen_lvs $cell $rpt]
}

if {[info script] eq $argv0} { holif::netgen_lvs {*}$argv }
