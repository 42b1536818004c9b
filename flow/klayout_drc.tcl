#!/usr/bin/env tclsh
# KLayout DRC with the kit's full deck (deep mode, extra rules on); only the
# density rules are off, as they fire on any block smaller than a tile.
#   tclsh flow/klayout_drc.tcl <cell> [gds]     default gds: build/<cell>/gds/<cell>.gds
# The outcome comes from counting items in the .lyrdb, never from the exit code.
source [file join [file dirname [file normalize [info script]]] lib common.tcl]

# Items per rule in a KLayout report database (an error on a garbled one).
proc holif::lyrdb_counts {file} { holif::gate::lyrdb_counts $file }

proc holif::klayout_drc {cell {gds ""}} {
    if {$gds eq ""} { set gds [file join $::holif::BUILD $cell gds $cell.gds] }
    if {![file exists $gds]} { holif::outcome FAIL "klayout_drc $cell: no $gds (run gds_post first)" }
    set dir [holif::stepdir $cell kdrc]
    foreach f [glob -nocomplain -dir $dir *.lyrdb counts.txt] { file delete $f }
    set deck [file join $::holif::PDK libs.tech klayout tech drc run_drc.py]
    catch {exec $::holif::KPY $deck --path=[file normalize $gds] --topcell=$cell \
        --run_dir=$dir --run_mode=deep --no_density > [file join $dir run.log] 2>@1}
    set dbs [glob -nocomplain -dir $dir *.lyrdb]
    # counts.txt (total, then rule=n) only from reports that read whole
    if {$dbs ne {} && ![catch {
        set counts {}
        foreach db $dbs { dict for {k v} [holif::gate::lyrdb_counts $db] { dict incr counts $k $v } }
    }]} {
        set total 0; set lines {}
        dict for {k v} $counts { incr total $v; lappend lines "$k=$v" }
        holif::spit [file join $dir counts.txt] "total $total\n[join $lines \n]\n"
    }
    lassign [holif::gate::klayout_drc $cell $dbs] v msg
    if {$v ne "PASS"} { holif::outcome FAIL $msg }
    holif::outcome PASS "klayout_drc $cell: 0 violations (deep, extra rules, no density) in [llength $dbs] report(s)"
}

if {[info script] eq $argv0} { holif::klayout_drc {*}$argv }
