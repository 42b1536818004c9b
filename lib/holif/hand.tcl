# The hand analysis applied to a block: its polyphase filter read from the
# netlist, device values from the kit's models at the corner (a tiny
# ngspice run), and the IRR prediction of holif::irr for LO errors.
package require holif::netlist
package require holif::irr
package require holif::bench
package require holif::runner
package require holif::measure
package require holif::datasheet
package provide holif::hand 0.1

namespace eval holif::hand {
    # Hand against simulation: a point agrees within this many dB (milestone
    # 1's gate, tests/milestone1.test and reports/milestone1.md).
    variable tolerance 2.0
}

# 1 when a simulated and a hand IRR (dB) agree within the tolerance.  A
# side that is not a finite number (a NaN, an infinity, an empty or
# garbled reading) is an error naming it and the point (what), never a
# verdict either way.
proc holif::hand::agrees {sim hand {what ""}} {
    variable tolerance
    package require holif::spec
    foreach {name v} [list simulated $sim hand $hand] {
        if {![holif::spec::finite $v]} {
            error "holif: hand against simulation[expr {$what eq "" ? "" : " at $what"}]: the $name IRR '$v' is not a number"
        }
    }
    expr {abs($sim - $hand) <= $tolerance + 1e-9}
}

# The worst disagreement of simulation and hand analysis over rows
# (holif::hand::rows): {dB row}, the largest |sim - key| (key: hand, or
# prev for the previous model) over the rows whose key is a number; {0.0
# {}} over none.
proc holif::hand::worst_disagreement {rows {key hand}} {
    set d {}; set rs {}
    foreach r $rows {
        if {![string is double -strict [dict get $r $key]]} continue
        lappend d [expr {abs([dict get $r sim] - [dict get $r $key])}]
        lappend rs $r
    }
    if {![llength $d]} { return {0.0 {}} }
    set k [holif::datasheet::pick max $d]
    list [lindex $d $k] [lindex $rs $k]
}

# The polyphase sections and load of a block: {sections {{rdev cdev} ...} load rdev}
# with rdev/cdev = {w l} in metres, read from the netlist.
proc holif::hand::topology {spec} {
    set net [file join [dict get $spec dir] [dict get $spec netlist]]
    set subs [holif::netlist::read $net]
    set h [dict get $spec hand]
    set secs {}
    foreach i [holif::netlist::instances $subs [dict get $h ppf]] {
        set devs [holif::netlist::devices $subs [dict get $i model]]
        set rs {}; set cs {}
        foreach d $devs {
            lassign $d path model p
            # {w l m}: m parallel copies (R/m, C*m).
            set m [expr {[dict exists $p m] ? int([holif::netlist::num [dict get $p m]]) : 1}]
            set wl [list [holif::netlist::num [dict get $p w]] [holif::netlist::num [dict get $p l]] $m]
            if {$model eq "rppd"} { lappend rs $wl } elseif {$model eq "cap_cmim"} { lappend cs $wl }
        }
        if {[llength $rs] != 4 || [llength $cs] != 4} {
            error "holif: polyphase section [dict get $i name] has [llength $rs] rppd and [llength $cs] cap_cmim (4 of each expected)"
        }
        lappend secs [list $rs $cs]
    }
    set load {}
    foreach d [holif::netlist::devices $subs [dict get $h load]] {
        lassign $d path model p
        if {$model eq "rppd"} {
            set m [expr {[dict exists $p m] ? int([holif::netlist::num [dict get $p m]]) : 1}]
            lappend load [list [holif::netlist::num [dict get $p w]] [holif::netlist::num [dict get $p l]] $m]
        }
    }
    dict create sections $secs load [lindex $load 0]
}

# Device values at a corner by one ngspice run: dict {w,l} -> value.
proc holif::hand::values {spec corner rlist clist} {
    set lines {}; set opp {}; set acp {}; set k 0
    set rmap {}; set cmap {}
    foreach wl [lsort -unique [lmap x $rlist {lrange $x 0 1}]] {
        lassign $wl w l; incr k
        lappend lines "Vr$k r$k 0 1" "XR$k r$k 0 0 rppd w=$w l=$l"
        lappend opp "let v = -1/i(vr$k)" "echo HOLIF r$k \$&v"
        dict set rmap r$k $wl
    }
    foreach wl [lsort -unique [lmap x $clist {lrange $x 0 1}]] {
        lassign $wl w l; incr k
        lappend lines "Vc$k c$k 0 dc 0 ac 1" "XC$k c$k 0 cap_cmim w=$w l=$l"
        lappend acp "let v = -imag(i(vc$k))/(2*3.141592653589793*30e6)" "echo HOLIF c$k \$&v"
        dict set cmap c$k $wl
    }
    set c [holif::corners::get $corner]
    set map [dict create CORNER $corner LIBS [holif::corners::libs $corner] TEMP [dict get $c temp] \
        DEVICES [join $lines \n] OP_PRINT [join $opp \n] AC_PRINT [join $acp \n] FREQ 30e6]
    set dir [holif::bench::rundir $spec devices $corner]
    holif::runner::prepare $dir
    set deck [holif::bench::write [file join $dir devices.sp] [holif::bench::fill [file join [holif::bench::dir] devices.sp] $map]]
    set q $holif::runner::quiet
    set holif::runner::quiet 1
    set res [dict get [holif::runner::run [list [list devices/$corner $deck]]] devices/$corner]
    set holif::runner::quiet $q
    set out [dict create]
    dict for {tag wl} [dict merge $rmap $cmap] { dict set out $wl [lindex [dict get $res $tag] 0] }
    return $out
}

# The polyphase model (holif::irr filter dict) of the block at a corner.
# err: component multipliers in holif::irr's form.
proc holif::hand::ppf {spec corner {err {}}} {
    set t [topology $spec]
    set rl {}; set cl {}
    foreach s [dict get $t sections] { lappend rl {*}[lindex $s 0]; lappend cl {*}[lindex $s 1] }
    lappend rl [dict get $t load]
    set v [values $spec $corner $rl $cl]
    set secs {}
    foreach s [dict get $t sections] {
        set r [expr {[tcl::mathop::+ {*}[lmap d [lindex $s 0] {expr {[dict get $v [lrange $d 0 1]]/[lindex $d 2]}}]]/4.0}]
        set c [expr {[tcl::mathop::+ {*}[lmap d [lindex $s 1] {expr {[dict get $v [lrange $d 0 1]]*[lindex $d 2]}}]]/4.0}]
        lappend secs [list $r $c]
    }
    set ld [dict get $t load]
    holif::irr::ppf_new $secs rs [expr {[dict get $v [lrange $ld 0 1]]/[lindex $ld 2]}] \
        cl [dict get $spec conditions cload] err $err
}

# Predicted IRR1/IRR2 for one band, IF and LO errors; fe: front-end
# response points (holif::irr::frontend_db), {} = flat.
proc holif::hand::predict {ppf band fif lo1 lo2 {fe {}}} {
    holif::irr::predict $band $fif lo1 $lo1 lo2 $lo2 ppf $ppf frontend $fe
}

# The RF front end's response at the two RF frequencies an IRR1 compares at
# IF f, from the zero-error gain bench: the low band's wanted tone
# (LO1 - LO2 - f) and the high band's (LO1 + LO2 + f), which is also the low
# band's first image, and the other way round.  Both tones reach the same
# IF1 (1.65 GHz) and IF2, so their wanted-gain difference at one IF is the
# RF input's alone.  Between the two points the response is taken linear in
# dB: the second image sits only 2f from the wanted tone, where that moves
# IRR2 by hundredths of a dB.  Centred on 0 dB so the predicted gain keeps
# its meaning.
proc holif::hand::frontend {base f} {
    set pts {}
    foreach band {low high} {
        set g [holif::measure::interp [dict get $base $band gain] $f]
        lappend pts [list [dict get [holif::irr::plan $band $f] rf] $g]
    }
    set m [expr {([lindex $pts 0 1] + [lindex $pts 1 1])/2.0}]
    lmap p $pts { list [lindex $p 0] [expr {[lindex $p 1] - $m}] }
}

# LO drive sensitivity: a switching mixer is not a multiplier, so an LO
# amplitude error moves its conversion gain by only k dB per dB (k -> 0 for
# hard switching); phase errors pass one to one (the zero crossings move).
# k comes from the gain bench: wanted gain at 30 MHz with one LO's amplitude
# raised by 1 dB, against the baseline, averaged over the bands.
proc holif::hand::sensitivity {base up} {
    set d {}
    foreach band {low high} {
        set g0 [lindex [lsearch -exact -inline -index 0 -real [dict get $base $band gain] 30e6] 1]
        set g1 [lindex [lsearch -exact -inline -index 0 -real [dict get $up $band gain] 30e6] 1]
        lappend d [expr {$g1 - $g0}]
    }
    expr {([lindex $d 0] + [lindex $d 1])/2.0}
}

# Prediction with the drive sensitivities applied to the amplitude errors.
proc holif::hand::predict_k {ppf band fif lo1 lo2 k1 k2 {fe {}}} {
    lassign $lo1 e1 p1; lassign $lo2 e2 p2
    predict $ppf $band $fif [list [expr {$k1*$e1}] $p1] [list [expr {$k2*$e2}] $p2] $fe
}

# LO1 drive points for holif::irr::drive_lo, from the sensitivity runs
# (both LO1 amplitudes 1 dB up: up; 1 dB down: down, optional), kept per
# band and complex: the wanted output phasor at 30 MHz against the
# baseline's gives the conversion change in dB and degrees at that band's
# RF frequency.  The first image of each band is the other band's RF, so
# the two bands' figures are exactly what the two image tones see;
# averaging them (k1) loses that.  Output phase to LO frame: below LO1 (low
# band) IF1 = LO1 - RF carries the LO phase with its sign, above LO1 (high
# band) with the opposite one.
proc holif::hand::drive {base up {down {}} {f 30e6}} {
    set pts {}
    foreach band {low high} s {1 -1} {
        set p [list [dict get [holif::irr::plan $band $f] rf]]
        foreach run [expr {$down eq "" ? [list $up] : [list $up $down]}] {
            set r [holif::cx::div [holif::measure::at_f [dict get $run $band wanted_ph] $f] [holif::measure::at_f [dict get $base $band wanted_ph] $f]]
            lappend p [expr {20.0*log10([holif::cx::abs $r])}] [expr {$s*[holif::cx::arg $r]*180.0/acos(-1.0)}]
        }
        lappend pts $p
    }
    return $pts
}

# The hand prediction: the RF front end's response, the per-band LO1 drive
# and the LO2 drive sensitivity k2 (stage 2 sees every tone at IF1).
proc holif::hand::predict_full {ppf band fif lo1 lo2 fe drive1 k2} {
    lassign $lo2 e2 p2
    holif::irr::predict $band $fif lo1 $lo1 lo2 [list [expr {$k2*$e2}] $p2] ppf $ppf frontend $fe drive1 $drive1
}

# Scenarios for a comparison: the baseline, the drive sensitivity runs and
# the LO error points; and the comparison rows from their figures.
# pbands: the bands the LO error points run in (the baseline and the drive
# runs always take both: each band's first image is the other band's RF).
proc holif::hand::scenarios {spec corner points {pbands {low high}}} {
    # k1m: the LO1 drive curve is not straight, so it is measured on both sides.
    # The drive runs read the wanted tones only; an LO error point reads the
    # image its LO sets (LO1: the first image, LO2: the second), both when
    # both LOs are off.
    set sc [list [list base $spec $corner short {} {low high} {rf im1 im2}] \
        [list k1 $spec $corner short {lo1_amp_db 1} {low high} rf] [list k1m $spec $corner short {lo1_amp_db -1} {low high} rf] \
        [list k2 $spec $corner short {lo2_amp_db 1} {low high} rf]]
    set k 0
    foreach p $points {
        lassign [dict get $p lo1] e1 p1; lassign [dict get $p lo2] e2 p2
        set kinds rf
        if {$e1 != 0 || $p1 != 0} { lappend kinds im1 }
        if {$e2 != 0 || $p2 != 0} { lappend kinds im2 }
        lappend sc [list pt$k $spec $corner short [dict create lo1_eps $e1 lo1_ph $p1 lo2_eps $e2 lo2_ph $p2] $pbands $kinds]
        incr k
    }
    return $sc
}

proc holif::hand::rows {spec corner points fig} {
    set ppf [ppf $spec $corner]
    set k1 [sensitivity [dict get $fig base] [dict get $fig k1]]
    set k2 [sensitivity [dict get $fig base] [dict get $fig k2]]
    set drive1 [drive [dict get $fig base] [dict get $fig k1] [dict get $fig k1m]]
    set rows {}; set k 0
    foreach p $points {
        set t [dict get $fig pt$k]
        foreach band {low high} {
            if {![dict exists $t $band]} continue
            foreach name {irr1 irr2} {
                foreach e [dict get $t $band $name] {
                    lassign $e f sim
                    set b [lsearch -exact -inline -index 0 -real [dict get $fig base $band $name] $f]
                    set fe [frontend [dict get $fig base] $f]
                    set lo1 [dict get $p lo1]; set lo2 [dict get $p lo2]
                    set hand [dict get [predict_full $ppf $band $f $lo1 $lo2 $fe $drive1 $k2] $name]
                    # The models this one replaced, for the report: the
                    # previous one (flat front end, one real k1 for both
                    # bands) and the multiplier (LO amplitude error = gain error).
                    set prev [dict get [predict_k $ppf $band $f $lo1 $lo2 $k1 $k2] $name]
                    set raw [dict get [predict $ppf $band $f $lo1 $lo2] $name]
                    set fed [expr {[lindex $fe 0 1] - [lindex $fe 1 1]}]
                    lappend rows [dict create lo1 $lo1 lo2 $lo2 band $band f $f kind $name sim $sim hand $hand \
                        prev $prev raw $raw base [lindex $b 1] floor [lindex $b 2] k1 $k1 k2 $k2 fe_db $fed drive1 $drive1]
                }
            }
        }
        incr k
    }
    return $rows
}

# Simulated against predicted IRR over a set of LO error points.
# points: list of {lo1 {eps_db ph_deg} lo2 {eps_db ph_deg}}.  The circuit's
# own imbalance (the zero-error baseline) limits what LO errors alone
# explain, so a point counts only where the prediction sits well below it.
proc holif::hand::compare {spec corner points {nmax 3}} {
    rows $spec $corner $points [simulate [scenarios $spec $corner $points] $nmax]
}

# holif::measure::irr_scenarios with a cap on parallel ngspice jobs (the
# machine is shared).  Every image reading carries its run's floor, so every
# compared row can show the floor its baseline sits on.
proc holif::hand::simulate {scenarios {nmax 3}} {
    set jobs {}; set metas [dict create]
    foreach s $scenarios {
        lassign $s name spec corner form extra bands kinds
        if {$bands eq ""} { set bands {low high} }
        if {$kinds eq ""} { set kinds {rf im1 im2} }
        lassign [holif::measure::irr_jobs $spec $corner $form extra $extra tag -$name bands $bands kinds $kinds] j m
        lappend jobs {*}$j
        dict set metas $name $m
    }
    set res [holif::runner::run $jobs $nmax]
    set out [dict create]
    dict for {name m} $metas {
        set fig [holif::measure::irr_figures $res $m]
        # The wanted output phasors too: the drive's phase sensitivity
        # needs them (irr_figures keeps magnitudes only).
        dict for {id mm} $m {
            foreach r [dict get $mm roles] {
                lassign $r f kind
                if {$kind ne "rf"} continue
                dict set fig [dict get $mm band] wanted_ph [holif::measure::fkey $f] [holif::measure::phasor [dict get $res $id] vi $f]
            }
        }
        dict set out $name $fig
    }
    return $out
}

# Rows where the prediction is at least margin dB under the baseline, and
# under the bench's floor where a row has one: the floor's leakage lands on
# the image bins of every run, and a baseline read near it is a bound on the
# circuit's own imbalance, not a value.
proc holif::hand::comparable {rows {margin 10.0}} {
    lmap r $rows {
        set h [dict get $r hand]
        set ref [dict get $r base]
        if {[dict exists $r floor] && [string is double -strict [dict get $r floor]]} { set ref [expr {min($ref, [dict get $r floor])}] }
        if {![string is double -strict $h] || $h > $ref - $margin} continue
        set r
    }
}
