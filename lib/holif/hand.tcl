# The hand analysis applied to a block: its polyphase filter read from the
# netlist, device values from the kit's models at the corner (a tiny
# ngspice run), and the IRR prediction of holif::irr for LO errors.
package require holif::netlist
package require holif::irr
package require holif::bench
package require holif::runner
package require holif::measure
package provide holif::hand 0.1

namespace eval holif::hand {}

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

# Predicted IRR1/IRR2 for one band, IF and LO errors.
proc holif::hand::predict {ppf band fif lo1 lo2} {
    holif::irr::predict $band $fif lo1 $lo1 lo2 $lo2 ppf $ppf
}

# LO drive sensitivity: a switching mixer is not a multiplier, so an LO
# amplitude error moves its conversion gain by only k dB per dB (k -> 0 for
# hard switching); phase errors pass one to one (the zero crossings move).
# k comes from the gain bench: wanted gain at 30 MHz with one LO's amplitude
# raised by 1 dB, against the baseline, averaged over the bands.
proc holif::hand::sensitivity {base up} {
    set d {}
    foreach band {low high} {
        set g0 [lindex [lsearch -inline -index 0 -real [dict get $base $band gain] 30e6] 1]
        set g1 [lindex [lsearch -inline -index 0 -real [dict get $up $band gain] 30e6] 1]
        lappend d [expr {$g1 - $g0}]
    }
    expr {([lindex $d 0] + [lindex $d 1])/2.0}
}

# Prediction with the drive sensitivities applied to the amplitude errors.
proc holif::hand::predict_k {ppf band fif lo1 lo2 k1 k2} {
    lassign $lo1 e1 p1; lassign $lo2 e2 p2
    predict $ppf $band $fif [list [expr {$k1*$e1}] $p1] [list [expr {$k2*$e2}] $p2]
}

# Scenarios for a comparison: the baseline, the two sensitivity runs and
# the LO error points; and the comparison rows from their figures.
proc holif::hand::scenarios {spec corner points} {
    set sc [list [list base $spec $corner short {}] \
        [list k1 $spec $corner short {lo1_amp_db 1}] [list k2 $spec $corner short {lo2_amp_db 1}]]
    set k 0
    foreach p $points {
        lassign [dict get $p lo1] e1 p1; lassign [dict get $p lo2] e2 p2
        lappend sc [list pt$k $spec $corner short [dict create lo1_eps $e1 lo1_ph $p1 lo2_eps $e2 lo2_ph $p2]]
        incr k
    }
    return $sc
}

proc holif::hand::rows {spec corner points fig} {
    set ppf [ppf $spec $corner]
    set k1 [sensitivity [dict get $fig base] [dict get $fig k1]]
    set k2 [sensitivity [dict get $fig base] [dict get $fig k2]]
    set rows {}; set k 0
    foreach p $points {
        set t [dict get $fig pt$k]
        foreach band {low high} {
            foreach name {irr1 irr2} {
                foreach e [dict get $t $band $name] b [dict get $fig base $band $name] {
                    lassign $e f sim
                    set hand [dict get [predict_k $ppf $band $f [dict get $p lo1] [dict get $p lo2] $k1 $k2] $name]
                    set raw [dict get [predict $ppf $band $f [dict get $p lo1] [dict get $p lo2]] $name]
                    lappend rows [dict create lo1 [dict get $p lo1] lo2 [dict get $p lo2] band $band \
                        f $f kind $name sim $sim hand $hand raw $raw base [lindex $b 1] k1 $k1 k2 $k2]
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
proc holif::hand::compare {spec corner points} {
    rows $spec $corner $points [holif::measure::irr_scenarios [scenarios $spec $corner $points]]
}

# Rows where the prediction is at least margin dB under the baseline.
proc holif::hand::comparable {rows {margin 10.0}} {
    lmap r $rows {
        set h [dict get $r hand]
        if {![string is double -strict $h] || $h > [dict get $r base] - $margin} continue
        set r
    }
}
