#!/usr/bin/env tclsh
# Two-tone level sweep: where IM3 grows 3 dB/dB and how far it sits above
# what the run reads on its empty bins (10 and 50 MHz), for one corner, band,
# settle and onset.  The kit's two-tone levels and settles were chosen from
# these sweeps (lib/holif/measure.tcl, ip_levels and ip_settle).
#   tclsh reports/settle/levels.tcl ?--corner typ? ?--band low? ?--levels -40,-35,-30,-25,-20?
#                                   ?--settle 300e-9? ?--ramp 280e-9?
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] common.tcl]
require spec measure runner cx

set o [dict create corner typ band low levels {-40 -35 -30 -25 -20} settle 300e-9 ramp 280e-9]
foreach {k v} $argv {
    set k [string trimleft $k -]
    if {![dict exists $o $k]} { puts stderr "usage: levels.tcl ?--corner C? ?--band B? ?--levels a,b,..? ?--settle S? ?--ramp R?"; exit 2 }
    dict set o $k [expr {$k eq "levels" ? [split $v ,] : $v}]
}
set spec [holif::spec::load [file join $root blocks downconverter spec.tcl]]
# the sweep's own levels, no single-tone runs
set holif::measure::ip_levels [dict create short [dict create twotone [dict get $o levels] single {}]]
lassign [holif::measure::ip_jobs $spec [dict get $o corner] short bands [dict get $o band] tag -levels \
    extra [list tsettle [dict get $o settle] tramp [dict get $o ramp]]] jobs meta
set res [holif::runner::run $jobs]
lassign [holif::measure::twotone_bins short] f1 f2 i1 i2
puts [format "%-8s %9s %9s %9s %9s %9s" level fund_dBV im3_dBV im3_dBc empty_dBV "im3-empty"]
set rows {}
dict for {id m} $meta {
    set r [dict get $res $id]
    set db {x { holif::measure::db [holif::cx::abs $x] }}
    set fund [expr {([apply $db [holif::measure::phasor $r vi $f1]] + [apply $db [holif::measure::phasor $r vi $f2]])/2.0}]
    set im3 [expr {([apply $db [holif::measure::phasor $r vi $i1]] + [apply $db [holif::measure::phasor $r vi $i2]])/2.0}]
    set e [tcl::mathfunc::max {*}[lmap f [holif::measure::probe_bins short] {apply $db [holif::measure::phasor $r vi $f]}]]
    lappend rows [list [dict get $m pin] $fund $im3]
    puts [format "%-8s %9.2f %9.2f %9.2f %9.2f %9.2f" [dict get $m pin] $fund $im3 [expr {$im3 - $fund}] $e [expr {$im3 - $e}]]
}
set rows [lsort -real -index 0 $rows]
foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
    puts [format "IM3 slope %s to %s dBm: %.2f dB/dB, fundamental %.2f" [lindex $a 0] [lindex $b 0] \
        [expr {([lindex $b 2] - [lindex $a 2])/([lindex $b 0] - [lindex $a 0])}] [expr {([lindex $b 1] - [lindex $a 1])/([lindex $b 0] - [lindex $a 0])}]]
}
