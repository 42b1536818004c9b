#!/usr/bin/env tclsh
# Plant one layout fault for the fault suite.
#   tclsh flow/plant_fault.tcl <block_dir> <fault> <outdir>
# <outdir> must lie under build/; the faulted block is laid out there as a
# build tree of its own (<outdir>/<cell>/{magic,gds}/...), which
# flow/check_fault.tcl then checks. Faults:
#   open_drain   Magic: drain risers of switch XMS1 in mixer_rf left without via2
#   short_iq     Magic: Metal4 strap between the ifip and ifqp pin spines (top)
#   missized_gm  Magic: RF transconductors XMGP/XMGN of mixer_rf drawn 20 % wider
#   tap_floating Magic: guard ring (substrate tap) of XMGP in mixer_if left unconnected
#   vss_via_removed Magic: the via2 joining IF mixer XM2A's vss pin to the top vss track left out
#   via_removed  GDS:   the Via2 joining the ifip pin spine to its track deleted
#   spacing_cut  GDS:   a Metal2 bar 0.10 um above the top Metal2 track (M2.b 0.21)
# Magic faults are parameters of the layout library (holif::lay::FAULT), so the
# faulted extraction netlist comes with them; GDS faults edit the clean
# post-processed GDS of build/<cell>/gds (run signoff_layout.tcl first).
source [file join [file dirname [file normalize [info script]]] lib common.tcl]
if {[llength $argv] != 3} { puts stderr "usage: plant_fault.tcl <block_dir> <fault> <outdir>"; exit 2 }
lassign $argv bdir fault outdir
set bdir [file normalize $bdir]
set outdir [file normalize $outdir]
if {[string first $::holif::BUILD/ $outdir/] != 0} { puts "FAIL: plant_fault: $outdir is not under $::holif::BUILD"; exit 1 }
set spec [holif::slurp [file join $bdir spec.tcl]]
regexp -line {^\s*subckt\s+(\S+)} $spec -> cell
set flow $::holif::FLOW
file delete -force $outdir
file mkdir $outdir
set magic_faults [dict create \
    open_drain  [list open_drain [dict create cell mixer_rf inst xms1]] \
    short_iq    [list short_iq [dict create cell $cell nets {ifip ifqp}]] \
    missized_gm [list missized_gm [dict create cell mixer_rf insts {xmgp xmgn} scale 1.2]] \
    tap_floating [list tap_floating [dict create cell mixer_if inst xmgp]] \
    vss_via_removed [list net_via_removed [dict create cell $cell inst xm2a net vss]]]
set gds_faults [dict create via_removed {via_removed ifip} spacing_cut {spacing_cut 0.10}]
set env(HOLIF_BUILD) $outdir
if {[dict exists $magic_faults $fault]} {
    set wrap [file join $outdir layout_fault.tcl]
    holif::spit $wrap "# planted fault $fault\nset ::holif::lay::FAULT [list [dict create {*}[dict get $magic_faults $fault]]]\nsource [file join $bdir layout build.tcl]\n"
    # Magic's own DRC verdict is part of the record, not a reason to stop
    catch {exec tclsh $flow/magic_build.tcl $wrap $cell 2>@1} out
    set out [lindex [split [string trim $out] \n] 0]
    foreach f [list magic/$cell.gds magic/$cell.spice] {
        if {![file exists [file join $outdir $cell $f]]} { puts "FAIL: plant_fault $fault: no $f ($out)"; exit 1 }
    }
    if {[catch {exec tclsh $flow/gds_post.tcl $cell 2>@1} o2]} { puts "FAIL: plant_fault $fault: $o2"; exit 1 }
    set what "Magic layout parameter [dict get $magic_faults $fault]; $out"
} elseif {[dict exists $gds_faults $fault]} {
    set src [file join $::holif::ROOT build $cell gds $cell.gds]
    if {![file exists $src]} { puts "FAIL: plant_fault $fault: no clean $src (run signoff_layout.tcl first)"; exit 1 }
    set dst [file join $outdir $cell gds $cell.gds]
    file mkdir [file dirname $dst]
    if {[catch {exec $::holif::KPY $flow/py/gds_fault.py $src $dst {*}[dict get $gds_faults $fault] 2>@1} out]} {
        puts "FAIL: plant_fault $fault: $out"; exit 1
    }
    set what "GDS edit of $src: $out"
} else {
    puts "FAIL: plant_fault: unknown fault '$fault' (open_drain short_iq missized_gm tap_floating vss_via_removed via_removed spacing_cut)"; exit 2
}
holif::spit [file join $outdir fault.txt] "$fault\n$what\n"
puts "PASS: plant_fault $fault: $what -> $outdir"
