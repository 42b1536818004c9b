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
    set txt [holif::slurp $rpt]
    set finals [regexp -all -inline {Final result:[^\n]*} $txt]
    if {$finals eq {}} { holif::outcome FAIL "netgen_lvs $cell: no 'Final result' line in $rpt" }
    set final [lindex $finals end]
    set bad {}
    if {![string match "*Circuits match uniquely.*" $final]} { lappend bad "final: [string range $final 14 end]" }
    if {[regexp -nocase {property error} $txt]} { lappend bad "property errors" }
    if {[regexp -nocase {pin(s)? (mismatch|matching failed)|failed pin matching} $txt]} { lappend bad "pin mismatch" }
    if {$bad ne {}} { holif::outcome FAIL "netgen_lvs $cell: [join $bad {; }] (see $rpt)" }
    holif::outcome PASS "netgen_lvs $cell: circuits match uniquely, pins and properties match"
}

if {[info script] eq $argv0} { holif::netgen_lvs {*}$argv }
