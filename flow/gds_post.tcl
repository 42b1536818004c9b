#!/usr/bin/env tclsh
# GDS post-step: add EXTBlock over poly resistors (Magic does not write it).
#   tclsh flow/gds_post.tcl <cell>   reads build/<cell>/magic/<cell>.gds
# Output build/<cell>/gds/<cell>.gds. Fails if the number of EXTBlock regions
# differs from the number of rppd devices in Magic's extracted netlist.
source [file join [file dirname [file normalize [info script]]] lib common.tcl]

proc holif::gds_post {cell} {
    set src [file join $::holif::BUILD $cell magic $cell.gds]
    set sp  [file join $::holif::BUILD $cell magic $cell.spice]
    if {![file exists $src]} { holif::outcome FAIL "gds_post $cell: no $src (run magic_build first)" }
    set dir [holif::stepdir $cell gds]
    set dst [file join $dir $cell.gds]
    if {[catch {exec $::holif::KPY [file join $::holif::FLOW py gds_post.py] $src $dst 2>@1} out]} {
        holif::outcome FAIL "gds_post $cell: $out"
    }
    holif::outcome {*}[holif::gate::gds_post $cell $out $sp]
}

if {[info script] eq $argv0} { holif::gds_post {*}$argv }
