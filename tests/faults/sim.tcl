#!/usr/bin/env tclsh
# The fault suite's simulation checks, run inside one tree with that tree's
# own code: the product's tree for the clean control, a patched copy for a
# fault (tests/faults/suite.tcl makes the copies).  Two steps, so that the
# suite runs every tree's decks in one parallel batch:
#   tclsh tests/faults/sim.tcl jobs  <block> <name> <checks> <out.tcl>
#       writes {jobs {{id deck} ...} meta {...}}: the runs the checks read
#   tclsh tests/faults/sim.tcl judge <block> <name> <checks> <results.tcl> <control.tcl> <out.tcl>
#       reads the runs' results (dict id -> values, and failed: id -> why),
#       writes {checks {check {verdict signature detail}} figures {...}}
# <checks>: dict check -> {expect signature} as in tests/cases/faults.tcl
# (the control passes every check the list uses, with expect "pass").
# <control.tcl>: the control's judged file ("" for the control itself);
# gain_moved compares against its gain.  A check whose runs failed or read
# nothing is "error", never a pass or a catch.
set ROOT [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $ROOT lib]
package require holif::spec
package require holif::measure
package require holif::signoff
package require holif::bias

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# The tone runs each check reads: band -> kinds.
proc tone_needs {checks} {
    set need [dict create]
    foreach c [dict keys $checks] {
        switch -- $c {
            irr2        { dict lappend need low rf im2 }
            band_select { dict lappend need low rf im1; dict lappend need high rf im1 }
            gain_moved - iq_sequence { dict lappend need low rf }
        }
    }
    dict map {b k} $need { lsort -unique $k }
}

proc jobs {spec name checks} {
    set jobs {}; set meta [dict create]
    # the control's tags are the ones the sign-off's typical decks share
    set tag [expr {$name eq "control" ? "-fclean" : "-f$name"}]
    dict for {band kinds} [tone_needs $checks] {
        lassign [holif::measure::irr_jobs $spec typ short tag $tag bands $band kinds $kinds] j m
        lappend jobs {*}$j
        dict for {id mm} $m { dict set meta tone $id $mm }
    }
    if {[dict exists $checks mc_spread]} {
        # seeds 1000-1001 (seed 1000's runs are bench-17's decks)
        set mtag [expr {$name eq "control" ? "-clean" : "-$name"}]
        lassign [holif::measure::mc_jobs $spec typ 2 1000 tag $mtag bands low kinds {rf im2}] j m
        lappend jobs {*}$j
        dict set meta mc $m
    }
    if {[dict exists $checks bias_stop]} {
        lassign [holif::bias::jobs $spec typ tag $tag] j m
        lappend jobs {*}$j
        dict set meta bias [lindex $j 0 0]
    }
    list jobs $jobs meta $meta
}

# The worst IRR2 as the datasheet judges it (each reading against its
# floor): the product's own pick, tested in both orders in tests/worst.test.
# Only the bands the fault's runs read (some faults run the low band alone).
proc worst_irr2 {fig} {
    set bands [lmap b {low high} { expr {[dict exists $fig $b irr2] ? $b : [continue]} }]
    lindex [holif::signoff::irr_worst $fig irr2 $bands] 0
}

# Why the runs a figure needs are missing ("" when every one has a result).
proc missing {ids failed res} {
    set why {}
    foreach id $ids {
        if {[dict exists $failed $id]} { lappend why "$id: [dict get $failed $id]" } elseif {![dict exists $res $id]} { lappend why "$id: no result" }
    }
    join $why "; "
}

proc judge {spec name checks results control} {
    set res [dict get $results values]
    set failed [dict get $results failed]
    set meta [dict get [slurp_dict $::jobsfile {meta}] meta]
    set fig {}; set ferr ""
    if {[dict exists $meta tone]} {
        set ferr [missing [dict keys [dict get $meta tone]] $failed $res]
        if {$ferr eq "" && [catch {holif::measure::irr_figures $res [dict get $meta tone]} fig]} { set ferr "figures: $fig"; set fig {} }
    }
    set out [dict create]
    set figures [dict create]
    if {$fig ne {} && [dict exists $fig low gain]} {
        dict set figures gain30 [lindex [lsearch -exact -inline -index 0 -real [dict get $fig low gain] 30e6] 1]
    }
    dict for {check e} $checks {
        lassign $e expect pattern
        if {$check in {irr2 band_select gain_moved iq_sequence} && $ferr ne ""} {
            dict set out $check [list error "" "tone runs: $ferr"]; continue
        }
        switch -- $check {
            irr2 - band_select {
                set v [expr {$check eq "irr2" ? [worst_irr2 $fig] : [holif::signoff::band_select $fig]}]
                set verdict [holif::spec::verdict $spec $check $v]
                set sig [format "%s %.1f dB against %s" $check $v [holif::spec::limit_text $spec $check]]
                dict set out $check [list $verdict $sig $sig]
            }
            iq_sequence {
                set v [holif::signoff::iq_sequence $fig]
                set sig [holif::signoff::iq_sequence_signature $spec $fig]
                set verdict [holif::spec::verdict $spec iq_sequence $v]
                dict set out $check [list $verdict $sig $sig]
            }
            gain_moved {
                if {![dict exists $figures gain30] || ![holif::measure::finite [dict get $figures gain30]]} {
                    dict set out $check [list error "" "no gain at 30 MHz in the low band"]; continue
                }
                set g1 [dict get $figures gain30]
                # the control is the reference the faults move from: its
                # check is that it reads a gain
                if {$control eq ""} {
                    set sig [format "gain %.2f dB at 30 MHz, low band (the reference)" $g1]
                    dict set out $check [list pass $sig $sig]; continue
                }
                if {[catch {slurp_dict $control {figures}} cj] || ![dict exists $cj figures gain30] || ![holif::measure::finite [dict get $cj figures gain30]]} {
                    dict set out $check [list error "" "no control gain to compare with ($control[expr {[string match "*$control*" $cj] ? ": $cj" : ""}])"]; continue
                }
                set g0 [dict get $cj figures gain30]
                set d [expr {abs($g1 - $g0)}]
                set sig [format "gain moved %.2f dB" $d]
                # a move past the list's threshold fails the comparison
                set verdict [expr {$d > double($expect) ? "fail" : "pass"}]
                dict set out $check [list $verdict $sig [format "%s (%.2f -> %.2f dB, threshold %s dB)" $sig $g0 $g1 $expect]]
            }
            mc_spread {
                set why [missing [dict keys [dict get $meta mc]] $failed $res]
                if {$why ne "" || [catch {holif::measure::mc_figures $res [dict get $meta mc] [holif::spec::field $spec mc_yield sample_min]} mc]} {
                    dict set out $check [list error "" "Monte Carlo runs: [expr {$why ne "" ? $why : $mc}]"]; continue
                }
                set bad [catch {holif::measure::mc_check $mc} msg]
                set sig [expr {$bad ? $msg : [format "spread seen: sigma %.2f dB" [dict get $mc sigma]]}]
                dict set out $check [list [expr {$bad ? "fail" : "pass"}] $sig $sig]
            }
            bias_stop {
                set id [dict get $meta bias]
                set why [missing [list $id] $failed $res]
                if {$why ne "" || [catch {holif::bias::judge $spec [dict get $res $id]} j]} {
                    dict set out $check [list error "" "bias run: [expr {$why ne "" ? $why : $j}]"]; continue
                }
                # as the sign-off applies it (holif::signoff::check_bias)
                if {![dict get $j ref_ok]} {
                    set msg [holif::bias::stop_message $spec typ $j]
                } elseif {[llength [dict get $j fails]]} {
                    set msg "bias check at typ: [join [dict get $j fails] {; }]"
                } else { set msg "" }
                dict set out $check [list [expr {$msg eq "" ? "pass" : "fail"}] $msg [expr {$msg eq "" ? "every branch in band" : $msg}]]
            }
            default { dict set out $check [list error "" "unknown simulation check '$check'"] }
        }
    }
    list checks $out figures $figures
}

# A record another step wrote; garbled or empty is an error naming it
# (the suite then reports every check as an error of the suite).
proc slurp_dict {f {keys {}}} {
    if {![file readable $f]} { error "$f is missing" }
    set t [slurp $f]
    regsub -all -line {^#.*$} $t {} t
    if {[string trim $t] eq ""} { error "$f is empty" }
    if {[catch {dict size $t}]} { error "$f is garbled (not a table)" }
    foreach k $keys {
        if {![dict exists $t $k] || [catch {dict size [dict get $t $k]}]} { error "$f has no table '$k'" }
    }
    return $t
}

set argv [lassign $argv step block name checks]
set spec [holif::spec::load [file join $ROOT blocks $block spec.tcl]]
switch -- $step {
    jobs {
        lassign $argv out
        spit $out [jobs $spec $name $checks]
    }
    judge {
        lassign $argv rfile control out
        set ::jobsfile [file join [file dirname $out] jobs.tcl]
        spit $out [judge $spec $name $checks [slurp_dict $rfile {values failed}] $control]
    }
    default { puts stderr "usage: sim.tcl jobs|judge <block> <name> <checks> ..."; exit 2 }
}
