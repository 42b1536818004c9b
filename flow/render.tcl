#!/usr/bin/env tclsh
# Layout PNG (klayout -zz batch) with the kit's layer colours.
#   tclsh flow/render.tcl <cell> [width_px]   -> build/<cell>/render/<cell>.png
source [file join [file dirname [file normalize [info script]]] lib common.tcl]

proc holif::render {cell {width 2000}} {
    set gds [file join $::holif::BUILD $cell gds $cell.gds]
    if {![file exists $gds]} { set gds [file join $::holif::BUILD $cell magic $cell.gds] }
    if {![file exists $gds]} { holif::outcome FAIL "render $cell: no GDS (run magic_build first)" }
    set dir [holif::stepdir $cell render]
    set png [file join $dir $cell.png]
    file delete -force $png
    set lyp [file join $::holif::PDK libs.tech klayout tech sg13g2.lyp]
    if {![file exists $lyp]} { set lyp "" }
    catch {exec klayout -zz -r [file join $::holif::FLOW py render.py] -rd gds=$gds -rd out=$png \
        -rd lyp=$lyp -rd width=$width > [file join $dir render.log] 2>@1}
    if {![file exists $png] || [file size $png] < 1000} { holif::outcome FAIL "render $cell: no image (see $dir/render.log)" }
    holif::outcome PASS "render $cell: $png"
}

if {[info script] eq $argv0} { holif::render {*}$argv }
