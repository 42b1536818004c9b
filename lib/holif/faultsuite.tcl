# The planted-fault suite: reads the fault list, plants every fault in a
# copy, runs the checks that must catch it, and runs the same checks on the
# clean design (the control).  A fault that slips through any of its checks,
# or a control that fails one, is reported by name.
package require holif::spec
package require holif::measure
package require holif::fault
package require holif::signoff
package provide holif::faultsuite 0.1

namespace eval holif::faultsuite {}

proc holif::faultsuite::load {file} {
    set h [open $file]; set t [read $h]; close $h
    set body {}
    foreach line [split $t \n] { if {![regexp {^\s*#} $line]} { append body $line \n } }
    dict for {name f} $body {
        foreach k {what plant checks} {
            if {![dict exists $f $k]} { error "holif: fault '$name' lacks '$k'" }
        }
    }
    return $body
}

# Simulation-side faults: plant, simulate, judge.  Returns a list of
# {name check expected observed caught(0/1) detail}, the control first.
proc holif::faultsuite::run_sim {spec faults} {
    # The spread check needs two samples that differ, not both bands: the
    # Monte Carlo control and fault run the low band only (the sign-off's
    # Monte Carlo runs both).  A fault checked on gain alone runs the low
    # band, where the gain is read.
    set sc [list [list clean $spec typ short {} {low high}]]
    set mcjobs {}; set mcmeta [dict create]
    # seeds 1000-1001: the sign-off's first two samples (the same decks)
    lassign [holif::measure::mc_jobs $spec typ 2 1000 tag -clean bands low] j m
    lappend mcjobs {*}$j; dict set mcmeta clean $m
    set simfaults {}
    dict for {name f} $faults {
        lassign [dict get $f plant] kind
        set fspec $spec; set extra {}
        switch -- $kind {
            schematic {
                lassign [dict get $f plant] - op sub inst par fac
                if {$op ne "resize"} { error "holif: fault '$name': unknown schematic plant '$op'" }
                set fspec [holif::fault::resize $spec $name $sub $inst $par $fac]
            }
            bench { set extra [lrange [dict get $f plant] 1 end] }
            layout continue
            default { error "holif: fault '$name': unknown plant kind '$kind'" }
        }
        lappend simfaults $name
        if {[lindex [dict get $f checks] 0] eq "mc_spread"} {
            lassign [holif::measure::mc_jobs $fspec typ 2 1000 tag -$name extra $extra bands low] j m
            lappend mcjobs {*}$j; dict set mcmeta $name $m
        } else {
            set checks [dict keys [dict get $f checks]]
            lappend sc [list $name $fspec typ short $extra [expr {$checks eq "gain_moved" ? "low" : "low high"}]]
        }
    }
    # One parallel batch for everything.
    set tjobs {}; set tmeta [dict create]
    foreach s $sc {
        lassign $s name fs corner form extra bands
        lassign [holif::measure::irr_jobs $fs $corner $form extra $extra tag -f$name floor 0 bands $bands] j m
        lappend tjobs {*}$j; dict set tmeta $name $m
    }
    set res [holif::runner::run [concat $tjobs $mcjobs]]
    set fig [dict create]
    dict for {name m} $tmeta { dict set fig $name [holif::measure::irr_figures $res $m] }
    set mcs [dict create]
    dict for {name m} $mcmeta { dict set mcs $name [holif::measure::mc_figures $res $m] }
    set out {}
    # The control: every check the faults use must pass on the clean design.
    set clean [dict get $fig clean]
    foreach check {irr2 band_select} {
        set v [value $clean $check]
        set verdict [holif::spec::verdict $spec $check $v]
        lappend out [list control $check pass $verdict [expr {$verdict eq "pass"}] [format %.1f $v]]
    }
    set ok [expr {![catch {holif::measure::mc_check [dict get $mcs clean]} msg]}]
    lappend out [list control mc_spread pass [expr {$ok ? "pass" : "fail"}] $ok [expr {$ok ? "sigma [format %.2f [dict get $mcs clean sigma]] dB" : $msg}]]
    foreach name $simfaults {
        set f [dict get $faults $name]
        foreach {check expect} [dict get $f checks] {
            switch -- $check {
                irr2 - band_select {
                    set v [value [dict get $fig $name] $check]
                    set verdict [holif::spec::verdict $spec $check $v]
                    lappend out [list $name $check $expect $verdict [expr {$verdict eq $expect}] [format "%.1f dB (clean %.1f)" $v [value $clean $check]]]
                }
                gain_moved {
                    set g0 [lindex [lsearch -inline -index 0 -real [dict get $clean low gain] 30e6] 1]
                    set g1 [lindex [lsearch -inline -index 0 -real [dict get $fig $name low gain] 30e6] 1]
                    set d [expr {abs($g1 - $g0)}]
                    lappend out [list $name gain "moved > $expect dB" [format "moved %.2f dB" $d] [expr {$d > $expect}] [format "%.2f -> %.2f dB" $g0 $g1]]
                }
                mc_spread {
                    set caught [catch {holif::measure::mc_check [dict get $mcs $name]} msg]
                    lappend out [list $name mc_spread $expect [expr {$caught ? "fail" : "pass"}] $caught [expr {$caught ? $msg : "spread seen"}]]
                }
                default { error "holif: fault '$name': unknown check '$check'" }
            }
        }
    }
    return $out
}

proc holif::faultsuite::value {t check} {
    switch -- $check {
        irr2 {
            set w 1e9
            foreach band {low high} { foreach e [dict get $t $band irr2] { set w [expr {min($w, [lindex $e 1])}] } }
            return $w
        }
        band_select { return [holif::signoff::band_select $t] }
    }
}

# Layout faults: the clean layout flow first (the control, and the GDS the
# GDS faults edit), then each fault planted by flow/plant_fault.tcl and
# checked by flow/check_fault.tcl, all faults in parallel.
proc holif::faultsuite::run_layout {spec faults} {
    set root [holif::tools::root]
    set bdir [dict get $spec dir]
    set out {}
    set rc [catch {exec tclsh [file join $root flow signoff_layout.tcl] $bdir 2>@1} msg]
    set sumf [file join $root build [dict get $spec block] layout summary.tcl]
    set sum {}
    if {[file readable $sumf]} { set h [open $sumf]; set sum [read $h]; close $h }
    foreach {check key good} {klayout_drc klayout_drc 0 magic_drc magic_drc 0 netgen_lvs netgen_lvs pass klayout_lvs klayout_lvs pass} {
        set v [expr {[dict exists $sum $key] ? [lindex [dict get $sum $key] 0] : "MISSING"}]
        lappend out [list control $check $good $v [expr {$v eq $good}] "clean layout"]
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
        set tools [lmap {c e} [dict get $faults $name checks] { dict get {netgen_lvs netgen klayout_lvs klvs klayout_drc kdrc} $c }]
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
        foreach {check expect} [dict get $faults $name checks] {
            set tool [dict get {netgen_lvs netgen klayout_lvs klvs klayout_drc kdrc} $check]
            if {![dict exists $res $tool]} {
                lappend out [list $name $check $expect "not run" 0 [string range [string trim $txt] end-300 end]]
                continue
            }
            lassign [dict get $res $tool] verdict line
            set detail [expr {[dict exists $sig $tool] ? [dict get $sig $tool] : $line}]
            switch -- $expect {
                fail     { set caught [expr {$verdict eq "fail"}]; set obs $verdict }
                property {
                    set caught [expr {$verdict eq "fail" && [string match -nocase "*property*" "$line $detail"]}]
                    set obs [expr {$caught ? "property" : $verdict}]
                }
                default  { error "holif: fault '$name': unknown expectation '$expect'" }
            }
            lappend out [list $name $check $expect $obs $caught $detail]
        }
    }
    return $out
}
