# The planted-fault suite: reads the fault list, plants every fault in a
# copy, runs the checks that must catch it, and runs the same checks on the
# clean design (the control).  Each check's outcome is one of
#   caught   the check failed with the signature the list expects
#   slipped  the check passed on the faulted design
#   error    the check could not judge (a crash, no report, a failed run) or
#            failed with another signature: an error of the suite, not a catch
# (control checks: pass or fail).
package require holif::spec
package require holif::measure
package require holif::fault
package require holif::signoff
package require holif::bias
package provide holif::faultsuite 0.1

namespace eval holif::faultsuite {
    variable sim_checks {irr2 band_select gain_moved mc_spread bias_stop}
    variable layout_checks {netgen_lvs netgen klayout_lvs klvs klayout_drc kdrc soft_connections soft}
}

proc holif::faultsuite::load {file} {
    variable sim_checks; variable layout_checks
    set h [open $file]; set t [read $h]; close $h
    set body {}
    foreach line [split $t \n] { if {![regexp {^\s*#} $line]} { append body $line \n } }
    dict for {name f} $body {
        foreach k {what plant checks} {
            if {![dict exists $f $k]} { error "holif: fault '$name' lacks '$k'" }
        }
        dict for {check e} [dict get $f checks] {
            if {$check ni $sim_checks && ![dict exists $layout_checks $check]} { error "holif: fault '$name': unknown check '$check'" }
            if {[llength $e] != 2} { error "holif: fault '$name': check '$check' needs {expect signature}" }
        }
    }
    return $body
}

# The outcome of a check against its expectation.  verdict: pass | fail |
# error (the check could not judge); sig: what it reported.
proc holif::faultsuite::outcome {expect pattern verdict sig} {
    if {$verdict eq "error"} { return error }
    if {$verdict eq "pass"} { return slipped }
    if {$expect eq "property" && ![string match -nocase "*property*" $sig]} { return error }
    expr {[string match $pattern $sig] ? "caught" : "error"}
}

# Simulation-side faults: plant, simulate, judge.  Returns a list of
# {name check expected observed outcome detail}, the control first.  A
# simulation that fails makes every check that needed it an error.
proc holif::faultsuite::run_sim {spec faults} {
    # The spread check needs two samples that differ, not both bands: the
    # Monte Carlo control and fault run the low band only (the sign-off's
    # Monte Carlo runs both).  A fault checked on gain alone runs the low
    # band, where the gain is read.
    set sc [list [list clean $spec typ short {} {low high} {rf im1 im2}]]
    set mcjobs {}; set mcmeta [dict create]
    # seeds 1000-1001 (seed 1000's runs are bench-17's decks)
    lassign [holif::measure::mc_jobs $spec typ 2 1000 tag -clean bands low kinds {rf im2}] j m
    lappend mcjobs {*}$j; dict set mcmeta clean $m
    set simfaults {}; set biasfaults [dict create clean [list $spec {}]]
    dict for {name f} $faults {
        lassign [dict get $f plant] kind
        set fspec $spec; set extra {}
        switch -- $kind {
            schematic {
                lassign [dict get $f plant] - op sub inst par fac
                switch -- $op {
                    resize { set fspec [holif::fault::resize $spec $name $sub $inst $par $fac] }
                    open   { set fspec [holif::fault::open_node $spec $name $sub $inst $par] }
                    default { error "holif: fault '$name': unknown schematic plant '$op'" }
                }
            }
            bench { set extra [lrange [dict get $f plant] 1 end] }
            layout continue
            default { error "holif: fault '$name': unknown plant kind '$kind'" }
        }
        lappend simfaults $name
        if {[dict keys [dict get $f checks]] eq "bias_stop"} {
            # the bias check alone: one operating point, no tone runs
            dict set biasfaults $name [list $fspec $extra]
        } elseif {[dict exists [dict get $f checks] mc_spread]} {
            lassign [holif::measure::mc_jobs $fspec typ 2 1000 tag -$name extra $extra bands low kinds {rf im2}] j m
            lappend mcjobs {*}$j; dict set mcmeta $name $m
        } else {
            # each check reads only the runs it needs
            set checks [dict keys [dict get $f checks]]
            set kinds rf
            if {"irr2" in $checks} { lappend kinds im2 }
            if {"band_select" in $checks} { lappend kinds im1 }
            # band selection reads both bands; a gain move or an IRR2 the low one
            lappend sc [list $name $fspec typ short $extra [expr {"band_select" in $checks ? "low high" : "low"}] $kinds]
        }
    }
    # One parallel batch for everything; a failed run is an error of every
    # check that reads it, not a reason to stop the suite.
    set tjobs {}; set tmeta [dict create]
    foreach s $sc {
        lassign $s name fs corner form extra bands kinds
        lassign [holif::measure::irr_jobs $fs $corner $form extra $extra tag -f$name bands $bands kinds $kinds] j m
        lappend tjobs {*}$j; dict set tmeta $name $m
    }
    set bjobs {}; set bmeta [dict create]
    dict for {name b} $biasfaults {
        lassign $b fs extra
        lassign [holif::bias::jobs $fs typ tag -f$name extra $extra] j m
        lappend bjobs {*}$j; dict set bmeta $name [list [lindex $j 0 0] $fs]
    }
    set runerr ""
    if {[catch {holif::runner::run [concat $tjobs $mcjobs $bjobs]} res]} { set runerr $res; set res {} }
    set fig [dict create]; set mcs [dict create]; set ferr [dict create]
    # the bias check as the sign-off applies it (holif::signoff::check_bias)
    set bias [dict create]
    dict for {name b} $bmeta {
        lassign $b id fs
        if {![dict exists $res $id]} { dict set ferr $name "no bias run: [lindex [split $runerr \n] 0]"; continue }
        if {[catch {holif::bias::judge $fs [dict get $res $id]} j]} { dict set ferr $name "bias: $j"; continue }
        set msg [expr {[dict get $j ref_ok] ? ([llength [dict get $j fails]] ? "bias check at typ: [join [dict get $j fails] {; }]" : "")
                                             : [holif::bias::stop_message $fs typ $j]}]
        dict set bias $name $msg
    }
    dict for {name m} $tmeta {
        if {[catch {holif::measure::irr_figures $res $m} f]} { dict set ferr $name "no figures: [lindex [split $runerr \n] 0] $f" } else { dict set fig $name $f }
    }
    dict for {name m} $mcmeta {
        if {[catch {holif::measure::mc_figures $res $m [holif::spec::field $spec mc_yield sample_min]} f]} { dict set ferr $name "no figures: [lindex [split $runerr \n] 0] $f" } else { dict set mcs $name $f }
    }
    set out {}
    # The control: every check the faults use must pass on the clean design.
    foreach check {irr2 band_select} {
        if {![dict exists $fig clean]} { lappend out [list control $check pass error error [dict get $ferr clean]]; continue }
        set v [value [dict get $fig clean] $check]
        set verdict [holif::spec::verdict $spec $check $v]
        lappend out [list control $check pass $verdict [expr {$verdict eq "pass" ? "pass" : "fail"}] [format %.1f $v]]
    }
    if {![dict exists $bias clean]} {
        lappend out [list control bias_stop pass error error [expr {[dict exists $ferr clean] ? [dict get $ferr clean] : "no bias run"}]]
    } else {
        set m [dict get $bias clean]
        lappend out [list control bias_stop pass [expr {$m eq "" ? "pass" : "fail"}] [expr {$m eq "" ? "pass" : "fail"}] [expr {$m eq "" ? "every branch in band" : $m}]]
    }
    if {![dict exists $mcs clean]} {
        lappend out [list control mc_spread pass error error [dict get $ferr clean]]
    } else {
        set ok [expr {![catch {holif::measure::mc_check [dict get $mcs clean]} msg]}]
        lappend out [list control mc_spread pass [expr {$ok ? "pass" : "fail"}] [expr {$ok ? "pass" : "fail"}] [expr {$ok ? "sigma [format %.2f [dict get $mcs clean sigma]] dB" : $msg}]]
    }
    foreach name $simfaults {
        set f [dict get $faults $name]
        dict for {check e} [dict get $f checks] {
            lassign $e expect pattern
            if {[dict exists $ferr $name] || ($check eq "gain_moved" && [dict exists $ferr clean])} {
                set why [expr {[dict exists $ferr $name] ? [dict get $ferr $name] : [dict get $ferr clean]}]
                lappend out [list $name $check $expect error error $why]
                continue
            }
            switch -- $check {
                irr2 - band_select {
                    set v [value [dict get $fig $name] $check]
                    set verdict [holif::spec::verdict $spec $check $v]
                    set sig [format "%s %.1f dB against %s" $check $v [holif::spec::limit_text $spec $check]]
                    lappend out [list $name $check $expect $verdict [outcome $expect $pattern $verdict $sig] $sig]
                }
                gain_moved {
                    set g0 [lindex [lsearch -exact -inline -index 0 -real [dict get $fig clean low gain] 30e6] 1]
                    set g1 [lindex [lsearch -exact -inline -index 0 -real [dict get $fig $name low gain] 30e6] 1]
                    set d [expr {abs($g1 - $g0)}]
                    set sig [format "gain moved %.2f dB" $d]
                    set verdict [expr {$d > $expect ? "fail" : "pass"}]
                    lappend out [list $name gain_moved "> $expect dB" $verdict [outcome fail $pattern $verdict $sig] [format "%s (%.2f -> %.2f dB)" $sig $g0 $g1]]
                }
                bias_stop {
                    set msg [dict get $bias $name]
                    set verdict [expr {$msg eq "" ? "pass" : "fail"}]
                    lappend out [list $name bias_stop $expect $verdict [outcome $expect $pattern $verdict $msg] [expr {$msg eq "" ? "every branch in band" : $msg}]]
                }
                mc_spread {
                    set bad [catch {holif::measure::mc_check [dict get $mcs $name]} msg]
                    set verdict [expr {$bad ? "fail" : "pass"}]
                    set sig [expr {$bad ? $msg : "spread seen"}]
                    lappend out [list $name mc_spread $expect $verdict [outcome $expect $pattern $verdict $sig] $sig]
                }
            }
        }
    }
    return $out
}

proc holif::faultsuite::value {t check} {
    switch -- $check {
        irr2 {
            set w 1e9
            foreach band {low high} {
                if {![dict exists $t $band irr2]} continue
                foreach e [dict get $t $band irr2] { set w [expr {min($w, [lindex [holif::measure::judge_irr {*}[lrange $e 1 2]] 0])}] }
            }
            return $w
        }
        band_select { return [holif::signoff::band_select $t] }
    }
}

# Layout faults: the clean layout flow first (the control, and the GDS the
# GDS faults edit), then each fault planted by flow/plant_fault.tcl and
# checked by flow/check_fault.tcl, all faults in parallel.
proc holif::faultsuite::run_layout {spec faults} {
    variable layout_checks
    set root [holif::tools::root]
    set bdir [dict get $spec dir]
    set out {}
    set rc [catch {exec tclsh [file join $root flow signoff_layout.tcl] $bdir 2>@1} msg]
    set sumf [file join $root build [dict get $spec block] layout summary.tcl]
    set sum {}
    if {[file readable $sumf]} { set h [open $sumf]; set sum [read $h]; close $h }
    foreach {check key good} {klayout_drc klayout_drc 0 magic_drc magic_drc 0 netgen_lvs netgen_lvs pass klayout_lvs klayout_lvs pass soft_connections soft_connections pass} {
        if {![dict exists $sum $key]} {
            lappend out [list control $check $good MISSING error "clean layout flow wrote no $key ([string range $msg end-200 end])"]
            continue
        }
        set v [lindex [dict get $sum $key] 0]
        # -1: the tool wrote no report
        set o [expr {$v eq $good ? "pass" : ($v eq "-1" ? "error" : "fail")}]
        lappend out [list control $check $good $v $o "clean layout"]
    }
    set names {}
    dict for {name f} $faults {
        if {[lindex [dict get $f plant] 0] eq "layout"} { lappend names $name }
    }
    # Plant and check every fault, in parallel (each is one Magic or GDS
    # edit and a few tool runs).
    set chans {}
    foreach name $names {
        set fault [lindex [dict get $faults $name plant] 1]
        set od [file join $root build [dict get $spec block] faults layout $name]
        file delete -force $od
        set tools [lmap c [dict keys [dict get $faults $name checks]] { dict get $layout_checks $c }]
        set cmd "tclsh [file join $root flow plant_fault.tcl] $bdir $fault $od && tclsh [file join $root flow check_fault.tcl] $bdir $od '$tools'"
        dict set chans $name [open |[list sh -c "$cmd; echo EXIT=\$?" 2>@1] r]
    }
    dict for {name ch} $chans {
        set txt [read $ch]; catch {close $ch}
        set od [file join $root build [dict get $spec block] faults layout $name]
        set cf [file join $od check.tcl]
        set res {}; set sig {}
        if {[file readable $cf]} {
            set h [open $cf]; set c [read $h]; close $h
            set res [dict get $c results]; set sig [dict get $c signature]
        }
        dict for {check e} [dict get $faults $name checks] {
            lassign $e expect pattern
            set tool [dict get $layout_checks $check]
            if {![dict exists $res $tool]} {
                lappend out [list $name $check $expect "not run" error [string range [string trim $txt] end-300 end]]
                continue
            }
            lassign [dict get $res $tool] verdict line
            set s [expr {[dict exists $sig $tool] ? [join [dict get $sig $tool] " | "] : ""}]
            set o [outcome $expect $pattern $verdict $s]
            lappend out [list $name $check $expect $verdict $o [expr {$s eq "" ? $line : $s}]]
        }
    }
    return $out
}
