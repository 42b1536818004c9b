# Sign-off of a block: every bench at every corner of the chosen form, the
# Monte Carlo, the hand analysis, the datasheet and its plots.
package require holif::tools
package require holif::spec
package require holif::corners
package require holif::measure
package require holif::hand
package require holif::datasheet
package require holif::plot
package require holif::bias
package provide holif::signoff 0.1

namespace eval holif::signoff {}

proc holif::signoff::defaults {form} {
    if {$form eq "full"} {
        # The extracted view runs at typical and the two extremes (what the
        # layout sign-off asks for); the schematic at every corner.
        return [dict create form full corners [holif::corners::names full] post_corners [holif::corners::names short] \
            mc_n 200 mc_seed 1000 benches {tone ip noise mc} post_benches {tone ip noise}]
    }
    # The short form is what CI runs on two cores within the hour CI is given:
    # gain/IRR over the whole band in every column, NF on the schematic, and
    # IIP3 with both slopes at slow, its worst corner (0.73 dBm at slow and
    # 2.71 at fast in reports/settle/settle.md, 2.38 at typical in the
    # datasheet of commit b29e51d).  One core runs a gain/IRR
    # run in about 64 s (320 ns at a 12.5 ps step), a two-tone run in about
    # 120 s (500 ns at 10 ps), an NF transient in about 150 s (the CI runs of
    # 2026-12-17 whose times README records); the whole of
    # issue 13 in every column with the 20-sample Monte Carlo is about 210
    # runs, 3.6 h of one core.  What the short form leaves out the full form
    # runs, and tests/cases/unmet.tcl lists as not measured.
    # After extraction the short form runs slow only (post_sim): an RC-view
    # run costs about twice a schematic one on today's layout (342 against
    # 154 s a run on shared cores, reports/rcx/reduction.md), and typical
    # and fast after extraction would take CI past the hour.  Their columns stay in
    # the datasheet as n/r, listed in tests/cases/unmet.tcl; the full form
    # (and holif signoff --post-corners typ,slow,fast) runs them.
    dict create form short corners [holif::corners::names short] mc_n 0 mc_seed 1000 benches {tone ip noise} post_benches {tone} \
        p1db_at {} ip_at {slow} post_corners [holif::corners::names short] post_sim {slow}
}

# The corners a view runs at: the extracted view ("-post") at post_corners
# where the form names them, every view else at the form's corners.
proc holif::signoff::post_corners {opts sfx} {
    if {$sfx ne "" && [dict exists $opts post_corners]} { return [dict get $opts post_corners] }
    dict get $opts corners
}
# The columns of a view that are simulated: post_sim narrows the extracted
# view's (the others stay in the datasheet as n/r).
proc holif::signoff::sim_corners {opts sfx} {
    set cs [post_corners $opts $sfx]
    if {$sfx eq "" || ![dict exists $opts post_sim]} { return $cs }
    lmap c $cs { expr {$c in [dict get $opts post_sim] ? $c : [continue]} }
}

proc holif::signoff::say {msg} { puts $::holif::runner::chan "holif: $msg" }

# Run every bench; returns a dict of figures per column plus MC.  views:
# list of {suffix spec}: the schematic ("" suffix) and, after layout, the
# extracted netlist ("-post"); a column is corner+suffix.
proc holif::signoff::simulate {spec opts {views {}}} {
    if {![llength $views]} { set views [list "" $spec] }
    set form [dict get $opts form]
    set bias [check_bias $views $opts]
    set jobs {}; set meta [dict create]
    set cols {}
    # the groups of rows each column is to measure (holif::signoff::rows:
    # planned and without figures is a failure, not planned is n/r)
    set planned [dict create]
    foreach {sfx vspec} $views {
        set vcorners [sim_corners $opts $sfx]
        foreach corner $vcorners {
            holif::corners::get $corner
            set col $corner$sfx
            lappend cols $col
            set benches [dict get $opts benches]
            if {$sfx ne "" && [dict exists $opts post_benches]} { set benches [dict get $opts post_benches] }
            foreach {bench proc} {tone irr_jobs ip ip_jobs noise noise_jobs} {
                if {$bench ni $benches} continue
                # the linearity runs only at the corners the form names
                if {$bench eq "ip" && [dict exists $opts ip_at] && $corner ni [dict get $opts ip_at]} continue
                set extra [list tag $sfx]
                # P1dB where the form asks for it ({corner band} pairs), every band elsewhere
                if {$bench eq "ip" && [dict exists $opts p1db_at]} {
                    set sb [lmap {c b} [dict get $opts p1db_at] {expr {$c eq $corner ? $b : [continue]}}]
                    lappend extra single [expr {[llength $sb] ? $sb : 0}]
                }
                # Short form: NF in the high band only, the band with the
                # lower conversion gain and the higher NF at every corner and
                # view so far (17.8 against 16.0 dB at typical, a run of
                # 2026-12-16 before commit 0d394b2 whose datasheet was not
                # committed: not repeatable as written); the NF
                # transients are the longest runs of the kit.  The full form
                # measures both bands.
                if {$bench eq "noise" && $form eq "short"} { lappend extra bands high }
                lassign [holif::measure::$proc $vspec $corner $form {*}$extra] j m
                lappend jobs {*}$j
                dict for {id mm} $m {
                    dict set meta $id [dict merge $mm [dict create bench $bench corner $col]]
                    dict lappend planned $col [job_group $bench $mm]
                }
            }
        }
    }
    if {"mc" in [dict get $opts benches] && [dict get $opts mc_n] > 0} {
        lassign [holif::measure::mc_jobs $spec typ [dict get $opts mc_n] [dict get $opts mc_seed]] j m
        lappend jobs {*}$j
        dict for {id mm} $m { dict set meta $id [dict merge $mm [dict create bench mc corner typ]] }
    }
    # Longest first: the NF transients run 1.5-2x a tone run and an RC-view
    # run about 2x (reports/rcx/reduction.md); started last, they left one
    # core idle at the end of the batch on two cores.
    set post [lsearch -all -inline -glob -index 0 $jobs *-post/*]
    set ntran [lmap j [lsearch -all -inline -glob -index 0 $jobs *-ntran] { expr {$j in $post ? [continue] : $j} }]
    set jobs [concat $post $ntran [lmap j $jobs { expr {$j in $post || $j in $ntran ? [continue] : $j} }]]
    say "[llength $jobs] simulations on [holif::tools::nproc] cores ($form form, columns [join $cols {, }])"
    # A run that fails is that bench's failure in its column, not the end
    # of the sign-off: the other benches' rows stay as measured.
    lassign [holif::runner::run_partial $jobs] res failed
    dict for {id why} $failed { say "run $id failed: $why" }
    set fig [dict create]
    dict for {col j} $bias { dict set fig $col bias $j }
    foreach corner $cols {
        dict set fig $corner planned [lsort -unique [expr {[dict exists $planned $corner] ? [dict get $planned $corner] : {}}]]
        # tone first: P1dB and the NF read its small-signal gains
        foreach group {tone iip3 p1db noise} {
            set sub [dict filter $meta script {id m} { expr {[dict get $m corner] eq $corner && [job_group [dict get $m bench] $m] eq $group} }]
            if {![dict size $sub]} continue
            set bad [lmap id [dict keys $sub] { expr {[dict exists $failed $id] ? "run $id failed: [dict get $failed $id]" : [continue]} }]
            if {[llength $bad]} {
                dict set fig $corner failed $group [join $bad "; "]
                continue
            }
            set none [lmap id [dict keys $sub] { expr {[dict exists $res $id] ? [continue] : $id} }]
            if {[llength $none]} {
                dict set fig $corner failed $group "no figure: run(s) [join $none {, }] returned no result"
                continue
            }
            if {[catch {figures_of $group $res $sub [dict get $fig $corner]} f]} {
                say "no $group figures at $corner: $f"
                dict set fig $corner failed $group "no figure: $f"
                continue
            }
            switch -- $group {
                tone - noise { dict set fig $corner $group $f }
                iip3 - p1db {
                    # both groups come from the ip bench: merged per band
                    dict for {band d} $f {
                        set old [expr {[dict exists $fig $corner ip $band] ? [dict get $fig $corner ip $band] : {}}]
                        dict set fig $corner ip $band [dict merge $old $d]
                    }
                }
            }
        }
    }
    set sub [dict filter $meta script {id m} { expr {[dict get $m bench] eq "mc"} }]
    if {[dict size $sub]} {
        set bad [lmap id [dict keys $sub] { expr {[dict exists $failed $id] ? "run $id failed: [dict get $failed $id]" : [continue]} }]
        if {[llength $bad]} {
            dict set fig mc [dict create failed [join $bad "; "]]
        } elseif {[catch {holif::measure::mc_figures $res $sub [holif::spec::field $spec mc_yield sample_min]} mc]} {
            dict set fig mc [dict create failed "no figure: $mc"]
        } else {
            if {[catch {holif::measure::mc_check $mc} msg]} {
                say $msg
                dict set mc check $msg
            }
            dict set fig mc $mc
        }
    }
    return $fig
}

# The group of rows a bench run feeds: a two-tone run the IIP3, a
# single-tone run the P1dB; every other run its bench's name.
proc holif::signoff::job_group {bench m} {
    if {$bench ne "ip"} { return $bench }
    expr {[dict get $m kind] eq "twotone" ? "iip3" : "p1db"}
}

# One group's figures of one column from its runs (sub: their meta); d:
# the column's figures so far (P1dB and the NF read the tone figures).
proc holif::signoff::figures_of {group res sub d} {
    switch -- $group {
        tone { return [holif::measure::irr_figures $res $sub] }
        iip3 { return [holif::measure::ip_figures $res $sub] }
        p1db {
            # against the small-signal gains of the same column's tone runs
            if {![dict exists $d tone]} { error "P1dB needs the same column's tone figures (small-signal gain)" }
            set ss [dict create]
            foreach band {low high} {
                if {[dict exists $d tone $band]} { dict set ss $band [holif::measure::small_signal [dict get $d tone] $band] }
            }
            return [holif::measure::ip_figures $res $sub $ss]
        }
        noise {
            # the NF is referred to the source: its gain is the
            # available-voltage gain, not the pin gain
            if {![dict exists $d tone]} { error "the NF needs the same column's tone figures (available-voltage gain)" }
            set g [dict create]
            foreach band {low high} {
                if {![dict exists $d tone $band]} continue
                dict set g $band [lindex [lsearch -exact -inline -index 0 -real [dict get $d tone $band gain_av] 30e6] 1]
            }
            return [holif::measure::noise_figures $res $sub $g]
        }
    }
}

# Bias sanity before any bench (holif::bias): one operating point per
# column.  A dead reference stops the sign-off in any view; any branch out
# of band stops it on the schematic, where the bands come from.  After
# extraction an out-of-band branch is the layout's failure: reported in the
# datasheet and the extracted view's verdict, and the benches still run.
proc holif::signoff::check_bias {views opts} {
    set jobs {}; set meta [dict create]
    foreach {sfx vspec} $views {
        if {![dict exists $vspec bias]} continue
        foreach corner [sim_corners $opts $sfx] {
            lassign [holif::bias::jobs $vspec $corner tag $sfx] j m
            lappend jobs {*}$j
            dict for {id mm} $m { dict set meta $id [dict create col $corner$sfx sfx $sfx spec $vspec] }
        }
    }
    if {![llength $jobs]} { return {} }
    say "bias check: [llength $jobs] operating points"
    set res [holif::runner::run $jobs]
    set out [dict create]
    dict for {id m} $meta {
        set col [dict get $m col]
        if {![dict exists $res $id]} { error "holif: bias check at $col: run $id returned no result" }
        if {[catch {holif::bias::judge [dict get $m spec] [dict get $res $id]} j]} { error "holif: bias check at $col (run $id): $j" }
        if {![dict get $j ref_ok]} { error "holif: [holif::bias::stop_message [dict get $m spec] $col $j]" }
        if {[dict get $m sfx] eq "" && [llength [dict get $j fails]]} {
            error "holif: bias check at $col: [join [dict get $j fails] {; }]"
        }
        if {[llength [dict get $j fails]]} { say "bias check at $col: [llength [dict get $j fails]] branch(es) out of band" }
        dict set out $col $j
    }
    return $out
}

# The I/Q sequence.  Phasor convention of the benches (lib/holif/bench.tcl,
# holif::measure::voc_phasor): x(t) = re cos(wt) - im sin(wt), so a phasor
# X stands for |X| cos(wt + arg X).  The schematic reads arg(Q/I) = -90.0
# deg for the wanted tone of both bands at every IF point (Q lags I by
# 90 deg): that is the wanted sequence.  The deviation of an output from it
# is arg(Q/I) + 90 deg, wrapped to (-180, 180]: signed, so a Q that lags
# too much reads negative and one that lags too little positive; I and Q
# swapped read 180.
namespace eval holif::signoff { variable wanted_iq_phase -90.0 }
proc holif::signoff::iq_deviation {ph} {
    variable wanted_iq_phase
    set d [expr {fmod($ph - $wanted_iq_phase, 360.0)}]
    if {$d > 180.0} { set d [expr {$d - 360.0}] }
    if {$d <= -180.0} { set d [expr {$d + 360.0}] }
    return $d
}
# The output sequence: the worst |deviation| from the wanted sequence over
# every IF point of every band in the tone figures t (both bands in the
# sign-off).  Past 90 deg either way the wanted tone comes out in the
# other sequence.
proc holif::signoff::iq_sequence {t} {
    set w ""
    foreach band {low high} {
        if {![dict exists $t $band iq]} continue
        dict for {f e} [dict get $t $band iq] {
            set d [expr {abs([iq_deviation [lindex $e 1]])}]
            if {$w eq "" || $d > $w} { set w $d }
        }
    }
    if {$w eq ""} { error "holif: the tone figures hold no I/Q phase (no wanted-tone run)" }
    return $w
}
# Where the worst |deviation| of iq_sequence sits ("" without I/Q phases).
proc holif::signoff::iq_sequence_at {t} {
    set d {}; set at {}
    foreach band {low high} {
        if {![dict exists $t $band iq]} continue
        dict for {f e} [dict get $t $band iq] {
            if {[catch {expr {abs([iq_deviation [lindex $e 1]])}} x]} { return "" }
            lappend d $x; lappend at [at_text $band $f]
        }
    }
    holif::datasheet::where_worst max $d $at
}
# The sequence check's signature, as the fault suite globs on it:
# "iq_sequence 180.0 deg against <= 90".
proc holif::signoff::iq_sequence_signature {spec t} {
    format "iq_sequence %.1f deg against %s" [iq_sequence $t] [holif::spec::limit_text $spec iq_sequence]
}

# The rows each measurement makes.  A column's rows of one kind are
# independent of the others': a bench that did not run, failed or gave no
# figure touches only its own rows.
namespace eval holif::signoff {
    variable groups {
        tone  {current gain irr1 irr2 band_select iq_gain_err iq_phase_err iq_sequence}
        iip3  {iip3}
        p1db  {p1db}
        noise {nf}
    }
}
# The state of a group of rows in one column's figures d: {ran}, {failed
# WHY}, {missing} (planned, no figures) or {nr} (not run in this form).
# Figures from before the sign-off recorded its plan (no "planned" key)
# count a group as planned when it has figures.
proc holif::signoff::group_state {d group} {
    if {[dict exists $d failed $group]} { return [list failed [dict get $d failed $group]] }
    set have 0
    switch -- $group {
        tone  { set have [dict exists $d tone] }
        noise { set have [dict exists $d noise] }
        iip3 - p1db {
            if {[dict exists $d ip]} {
                dict for {b ip} [dict get $d ip] { if {[dict exists $ip $group]} { set have 1 } }
            }
        }
    }
    if {$have} { return ran }
    if {[dict exists $d planned] && $group in [dict get $d planned]} { return missing }
    return nr
}
# A cell for a run that failed or a figure that could not be made: FAIL,
# naming the failure (its first line, short enough for a table cell).
proc holif::signoff::failed_value {why} {
    set w [string map {| /} [lindex [split [string trim $why] \n] 0]]
    if {[string length $w] > 90} { set w "[string range $w 0 86]..." }
    return "FAILED ($w)"
}

# Worst values per row and corner from the figures.  Where each worst was
# read (band, IF point, output) goes to the variable where (row -> column
# -> text), which the datasheet names beside a failing cell.
proc holif::signoff::rows {spec fig corners {layout {}}} {
    variable bounds [dict create]
    variable where [dict create]
    variable groups
    set meas [dict create]
    foreach corner $corners {
        if {![dict exists $fig $corner]} {
            # a column the form lists but does not simulate
            foreach r [holif::spec::rows $spec] { dict set meas $r $corner n/r }
            continue
        }
        set d [dict get $fig $corner]
        set c [holif::corners::get [lindex [split $corner -] 0]]
        dict set meas supply $corner [dict get $c vdd]
        dict for {group rws} $groups {
            set st [group_state $d $group]
            switch -- [lindex $st 0] {
                nr      { foreach r $rws { dict set meas $r $corner n/r } }
                missing { foreach r $rws { dict set meas $r $corner MISSING } }
                failed  { foreach r $rws { dict set meas $r $corner [failed_value [lindex $st 1]] } }
                ran     {
                    # figures that cannot give their rows fail them, by name
                    if {[catch {rows_$group $meas $corner $d} m]} {
                        foreach r $rws { dict set meas $r $corner [failed_value "no figure: $m"] }
                    } else {
                        set meas $m
                    }
                }
            }
        }
    }
    if {[dict exists $fig mc]} {
        # A Monte Carlo without spread is no yield figure.
        set m [dict get $fig mc]
        dict set meas mc_yield typ [expr {[dict exists $m failed] ? [failed_value [dict get $m failed]] : [dict exists $m check] ? "NO-SPREAD" : [dict get $m yield]}]
    } elseif {"typ" in $corners} {
        # the form ran no Monte Carlo (the short form leaves it to the full one)
        dict set meas mc_yield typ n/r
    }
    if {[dict exists $layout area_mm2]} { dict set meas area typ [dict get $layout area_mm2] }
    return $meas
}

proc holif::signoff::rows_tone {meas corner d} {
    set t [dict get $d tone]
    dict set meas current $corner [dict get $t current_mA]
    set g {}; set i1 {}; set i2 {}; set ge {}; set pe {}
    # where each value was read, in step with the values
    set gw {}; set bw {}
    foreach band {low high} {
        foreach e [dict get $t $band gain] {
            lappend g [lindex $e 1]
            lappend gw [at_text $band [lindex $e 0] [output_at $t $band gain_iq [lindex $e 0]]]
        }
        lassign [holif::measure::at_f [dict get $t $band iq] 30e6] gerr ph
        lappend ge [expr {abs($gerr)}]
        lappend pe [iq_deviation $ph]
        lappend bw "$band band, 30 MHz"
    }
    dict set meas gain $corner [holif::datasheet::worst min $g]
    set_where $meas gain $corner [holif::datasheet::where_worst min $g $gw]
    # the row's figure is its worst point; a bound only where that point is one
    foreach name {irr1 irr2} {
        set w [irr_worst $t $name]
        dict set meas $name $corner [holif::datasheet::worst min [list [lindex $w 0]]]
        set_where $meas $name $corner [lindex $w 2]
        if {[lindex $w 1]} { dict lappend ::holif::signoff::bounds $corner $name }
    }
    dict set meas iq_gain_err $corner [holif::datasheet::worst max $ge]
    set_where $meas iq_gain_err $corner [holif::datasheet::where_worst max $ge $bw]
    # signed: the deviation of larger magnitude, its sign kept (an eq row)
    dict set meas iq_phase_err $corner [holif::datasheet::worst eq $pe]
    set_where $meas iq_phase_err $corner [holif::datasheet::where_worst eq $pe $bw]
    dict set meas iq_sequence $corner [iq_sequence $t]
    set_where $meas iq_sequence $corner [iq_sequence_at $t]
    lassign [band_select_judged $t] bs bound at
    dict set meas band_select $corner $bs
    set_where $meas band_select $corner $at
    if {$bound} { dict lappend ::holif::signoff::bounds $corner band_select }
    return $meas
}

# The worst judged IRR1 or IRR2 (name) of a column's tone figures over every
# IF point of the bands (both unless named): {value bound where}, the least
# judged reading (each against its run's floor, holif::signoff::judged_irr),
# bound 1 where that reading is a floor's bound.  A band without readings is
# an error.  The datasheet and the fault suite's irr2 check both read it.
proc holif::signoff::irr_worst {t name {bands {low high}}} {
    set all {}
    foreach band $bands {
        if {![dict exists $t $band $name] || ![llength [dict get $t $band $name]]} {
            error "holif::signoff: no $name reading in the $band band"
        }
        foreach e [dict get $t $band $name] {
            lassign $e f irr floor
            lappend all [list {*}[judged_irr $irr $floor] [at_text $band $f [output_at $t $band ${name}_iq $f]]]
        }
    }
    lindex [lsort -real -index 0 $all] 0
}

# "low band, 15 MHz" or "low band, 15 MHz, Q": where a figure was read.
proc holif::signoff::at_text {band f {out ""}} {
    format "%s band, %g MHz%s" $band [expr {$f/1e6}] [expr {$out eq "" ? "" : ", $out"}]
}
# The output a point's figure was read at, as holif::measure::irr_figures
# chose it: the lower pin gain (gain_iq {f I Q}), the lower judged IRR
# (irr1_iq/irr2_iq {f I floorI Q floorQ}), I where they are equal; "" where
# the per-output figures do not say.
proc holif::signoff::output_at {t band key f} {
    if {![dict exists $t $band $key]} { return "" }
    set e [lsearch -exact -inline -index 0 -real [dict get $t $band $key] $f]
    if {$key eq "gain_iq"} {
        if {[llength $e] != 3 || [catch {expr {[lindex $e 2] < [lindex $e 1] ? "Q" : "I"}} o]} { return "" }
        return $o
    }
    if {[llength $e] != 5} { return "" }
    lassign $e - ii fi iq fq
    if {[catch {expr {[lindex [judged_irr $iq $fq] 0] < [lindex [judged_irr $ii $fi] 0] ? "Q" : "I"}} o]} { return "" }
    return $o
}
# Where a row's value of a column was read, kept with that value.
proc holif::signoff::set_where {meas row corner text} {
    if {$text ne ""} { dict set ::holif::signoff::where $row $corner [list [dict get $meas $row $corner] $text] }
}
# The places of the last rows call that still describe meas: a place is
# named only beside the value it was read for (a table of other figures
# gets none of them).
proc holif::signoff::where_for {meas} {
    variable where
    set out [dict create]
    if {![info exists where]} { return $out }
    dict for {row cols} $where {
        dict for {c e} $cols {
            lassign $e v text
            if {[dict exists $meas $row $c] && [dict get $meas $row $c] eq $v} { dict set out $row $c $text }
        }
    }
    return $out
}

proc holif::signoff::rows_iip3 {meas corner d} {
    set ip [dict get $d ip]
    # a band whose slopes fall outside their tolerance rejects the column
    set v [lmap b {low high} {expr {[dict exists $ip $b iip3] ? [dict get $ip $b iip3] : "MISSING"}}]
    set bad [lsearch -inline -not -regexp $v {^[-+0-9.eE]+$}]
    dict set meas iip3 $corner [expr {$bad ne "" ? $bad : [holif::datasheet::worst min $v]}]
    if {$bad ne ""} {
        # the band, output and slope that rejected (or lack) the figure
        set k [lsearch -exact $v $bad]
        set b [lindex {low high} $k]
        set_where $meas iip3 $corner [expr {$bad eq "REJECTED" ? [rejected_text $b [dict get $ip $b]] : "$b band"}]
    } else {
        set_where $meas iip3 $corner [holif::datasheet::where_worst min $v {{low band} {high band}}]
    }
    return $meas
}

# Which output's slope rejected a band's IIP3: "high band: Q IM3 slope 3.31
# dB/dB (3.0 +- 0.3)", every slope out of its tolerance named.
proc holif::signoff::rejected_text {band ip} {
    set out {}
    foreach o {vi vq} {
        if {![dict exists $ip ip_$o]} continue
        set d [dict get $ip ip_$o]
        foreach {k name} {fund_slope fundamental im3_slope IM3} {
            lassign [dict get $holif::measure::slope_tol [expr {$k eq "fund_slope" ? "fund" : "im3"}]] want tol
            if {![dict exists $d $k]} continue
            set x [dict get $d $k]
            if {![string is double -strict $x] || abs($x - $want) > $tol + 1e-9} {
                # printed to 0.01 (an expr would turn 3.40 back into 3.4)
                if {[string is double -strict $x]} { set x [format %.2f $x] }
                lappend out [format "%s %s slope %s dB/dB (%s +- %s)" [expr {$o eq "vi" ? "I" : "Q"}] $name $x $want $tol]
            }
        }
    }
    if {![llength $out]} { return "$band band" }
    return "$band band: [join $out {, }]"
}

# P1dB: the least over the bands, a bound ("<x", ">x") ordered by its
# number beside the values (a band whose P1dB lies under -15 dBm is worse
# than one at -8 dBm).  Entries that are neither are passed over while
# another band gives one; with none, the first band's entry stands.
proc holif::signoff::rows_p1db {meas corner d} {
    set ip [dict get $d ip]
    set bs [lmap b {low high} {expr {[dict exists $ip $b p1db] ? $b : [continue]}}]
    set p1 [lmap b $bs {dict get $ip $b p1db}]
    # the values alone first, as they always were read (a value that
    # cannot be ordered stops here as it did)
    set nums [lmap x $p1 {expr {[string is double -strict $x] ? $x : [continue]}}]
    if {[llength $nums]} { holif::datasheet::worst min $nums }
    set ord {}; set at {}
    foreach x $p1 b $bs {
        if {[regexp {^[<>]?(.*)$} $x -> n] && [string is double -strict $n]} { lappend ord [list $n $x]; lappend at "$b band" }
    }
    if {[llength $ord]} {
        set k [holif::datasheet::pick min [lmap e $ord {lindex $e 0}]]
        set w [lindex $ord $k 1]
        dict set meas p1db $corner [expr {[string is double -strict $w] ? [holif::datasheet::worst min [list $w]] : $w}]
        set_where $meas p1db $corner [lindex $at $k]
    } else {
        dict set meas p1db $corner [lindex $p1 0]
    }
    return $meas
}

proc holif::signoff::rows_noise {meas corner d} {
    set n [dict get $d noise]
    # the short form measures NF in the high band only (see simulate)
    set bs [dict keys $n]
    set v [lmap b $bs {dict get $n $b nf}]
    dict set meas nf $corner [holif::datasheet::worst max $v]
    set_where $meas nf $corner [holif::datasheet::where_worst max $v [lmap b $bs {list $b band}]]
    return $meas
}

# The IRR a datasheet judges, and whether it is a bound: a reading within
# floor_margin of its floor (what its run reads where no tone lands) is
# known only as the lower bound min(IRR, floor) - floor_margin; an IRR whose
# floor is unknown is no result (holif::measure::judge_irr).
proc holif::signoff::judged_irr {irr floor} { holif::measure::judge_irr $irr $floor }

# Band selection: a band's own tone with the switch on that band, over the
# same tone with the switch on the other band (where it is that band's IM1),
# with each IRR1 as judged against its floor: {worst bound where}, bound 1 where
# the worst point rests on a floor-limited IRR1 (then a lower bound).
proc holif::signoff::band_select_judged {t} {
    set out {}
    foreach {b o} {low high high low} {
        set gw [dict get $t $b gain]
        foreach e [dict get $t $o irr1] {
            lassign $e f irr floor
            lassign [judged_irr $irr $floor] v bound
            # gain of b's tone under o's switch = o's wanted gain - o's IRR1
            set go [expr {[holif::measure::interp [dict get $t $o gain] $f] - $v}]
            lappend out [list [expr {[holif::measure::interp $gw $f] - $go}] $bound [format "%s band's tone against the %s switch, %g MHz" $b $o [expr {$f/1e6}]]]
        }
    }
    lindex [lsort -real -index 0 $out] 0
}
proc holif::signoff::band_select {t} { lindex [band_select_judged $t] 0 }

proc holif::signoff::plots {spec fig corners dir} {
    set made {}
    if {![holif::plot::available]} { say "gnuplot missing: no plots"; return {} }
    set gs {}; set irs {}
    foreach c $corners {
        if {![dict exists $fig $c tone]} continue
        foreach band {low high} {
            lappend gs [list "$c $band" [lmap e [dict get $fig $c tone $band gain] {list [expr {[lindex $e 0]/1e6}] [lindex $e 1]}]]
            foreach n {irr1 irr2} {
                lappend irs [list "$c $band [string toupper $n]" [lmap e [dict get $fig $c tone $band $n] {list [expr {[lindex $e 0]/1e6}] [lindex $e 1]}]]
            }
        }
    }
    set b [dict get $spec block]
    # a run without the tone bench (--benches mc) has no curves to draw
    if {[llength $gs]} {
        lappend made [holif::plot::xy [file join $dir ${b}_gain.png] "Conversion gain vs IF2" "IF2 (MHz)" "gain (dB)" $gs \
            [list "set arrow from 15,5 to 45,5 nohead lw 2 lc rgb 'red' dt 2"]]
        lappend made [holif::plot::xy [file join $dir ${b}_irr.png] "Image rejection vs IF2" "IF2 (MHz)" "IRR (dB)" $irs \
            [list "set arrow from 15,35 to 45,35 nohead lw 2 lc rgb 'red' dt 2"]]
    }
    if {[dict exists $fig mc samples]} {
        set w [lmap {s d} [dict get $fig mc samples] {dict get $d worst}]
        lappend made [holif::plot::histogram [file join $dir ${b}_mc_irr.png] \
            "Monte Carlo worst IRR (n=[llength $w])" "worst IRR1/IRR2 over 15-45 MHz, both bands (dB)" $w [holif::spec::field $spec mc_yield sample_min] 1.0]
    }
    return $made
}

proc holif::signoff::datasheet {spec fig opts meas versions plots {layout {}}} {
    set corners [expr {[dict exists $opts columns] ? [dict get $opts columns] : [dict get $opts corners]}]
    lassign [holif::datasheet::table $spec $meas $corners [where_for $meas]] tab fails
    lassign [layout_section $layout] lmd lfails lfigs
    lappend fails {*}$lfails {*}$lfigs
    # The same table judged per view: the schematic columns and the
    # extracted ones, so a reader (and the tests) see which view fails.
    set views [verdicts $spec $meas $corners $lfails [expr {[dict exists $opts post_netlist] ? [dict get $opts post_netlist] : ""}]]
    # a view's bias out of band is that view's failure (the schematic's
    # stops the sign-off before it gets here)
    foreach c $corners {
        if {![dict exists $fig $c bias fails] || ![llength [dict get $fig $c bias fails]]} continue
        set v [expr {[string match *-post $c] ? "extracted" : "schematic"}]
        if {![dict exists $views $v]} continue
        set n [llength [dict get $fig $c bias fails]]
        set f "bias at $c: $n out of band ([join [lrange [dict get $fig $c bias fails] 0 2] {; }])"
        dict set views $v fails [concat [dict get $views $v fails] [list $f]]
        dict set views $v cells bias $c [dict create value "$n out of band" verdict fail why $f]
        lappend fails $f
    }
    set md "# Datasheet: [dict get $spec block]\n\n"
    append md "Generated by `[expr {[dict exists $opts cmdline] ? [dict get $opts cmdline] : "tclsh bin/holif signoff --form [dict get $opts form]"}]` on [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC at [commit_text]. "
    append md "Tools: [join [lmap {k v} $versions {list "$k $v"}] {, }].\n\n"
    append md "Form: **[dict get $opts form]**; corners: [join [lmap c [dict get $opts corners] {set d [holif::corners::get $c]; format "%s (%s/%s/%s, %s V, %s C)" $c [dict get $d mos] [dict get $d res] [dict get $d cap] [dict get $d vdd] [dict get $d temp]}] {; }].\n\n"
    append md "## Specification and measured values\n\nEach corner column is the worst over both bands and over the IF points of the bench. The paper's figures are printed for comparison only, never as pass marks.\n\n"
    append md $tab
    variable bounds
    if {[info exists bounds] && [dict size $bounds]} {
        set floor_margin $::holif::measure::floor_margin
        append md "\nFloor-limited IRR (the image reading sits within $floor_margin dB of its run's floor, what the run reads on its empty bins, so the value judged is the lower bound min(IRR, floor) - $floor_margin dB; a band selection resting on such an IRR1 is a bound too): "
        append md "[join [lmap {c n} $bounds {format "%s: %s" $c [join [lsort -unique $n] {, }]}] {; }].\n"
    }
    append md [not_run_text $spec $meas $corners]
    append md [failed_runs_text $fig $corners]
    append md "\n**Result: [expr {[llength $fails] ? "FAIL ([llength $fails] rows)" : "PASS"}]**\n"
    foreach f $fails { append md "- $f\n" }
    append md "\n| view | columns | verdict |\n|---|---|---|\n"
    foreach v {schematic extracted layout} {
        if {![dict exists $views $v]} continue
        set vf [dict get $views $v fails]
        append md "| $v | [join [dict get $views $v columns] {, }] | [expr {[llength $vf] ? "FAIL: [join $vf {; }]" : "pass"}] |\n"
    }
    append md "\n## Input impedance (differential, at the pins)\n\nThe gain is read from the pins; the input is not matched, so the available-voltage gain (against half the 100 ohm source's open-circuit voltage) differs from it by 20 log(2 |Zin/(Zin+100)|) (the available - pin columns). The NF is referred to the 100 ohm source. S11 is computed from Zin against 100 ohm (informational, no limit); the input counts as matched in a column where S11 <= $::holif::signoff::s11_matched dB in both bands.\n\n[zin_table $fig $corners][matched_text $fig $corners]"
    append md [linearity_section $fig $corners]
    append md "\n## Bias operating point\n\nDrain current of each bias branch (uA) and the supply current, from an operating point at every column before the benches (bench bias; LO and RF pins at 0 V). A schematic column out of band stops the sign-off; after extraction it is the layout's failure.\n\n"
    set bcols [lmap c $corners {expr {[dict exists $fig $c bias] ? $c : [continue]}}]
    append md [expr {[llength $bcols] ? [holif::bias::table $spec [dict filter [dict map {c d} $fig {expr {[dict exists $d bias] ? [dict get $d bias] : {}}}] script {c d} {expr {$d ne {}}}] $bcols] : "- not run\n"}]
    append md "\n## Layout sign-off\n\n$lmd"
    append md "\n## Limits\n\nEvery limit is the specification's and never changes: holif::spec::load refuses a row that carries a revision reason or a second limit column, and tests/spec.test holds every limit, direction and unit to the committed copy of the specification table (tests/cases/specification.tcl).\n"
    if {[dict exists $fig mc samples]} {
        set m [dict get $fig mc]
        append md "\n## Monte Carlo (mismatch, typical)\n\n"
        append md "| samples | seeds | pass (worst IRR >= [dict get $m threshold] dB) | yield | 95 % lower bound | mean | sigma | worst |\n|---|---|---|---|---|---|---|---|\n"
        set seeds [dict keys [dict get $m samples]]
        append md [format "| %d | %s-%s | %d | %.1f %% | %.1f %% | %.2f dB | %.2f dB | %.2f dB |\n" [dict get $m n] [lindex $seeds 0] [lindex $seeds end] \
            [dict get $m pass] [dict get $m yield] [dict get $m lcb95] [dict get $m mean] [dict get $m sigma] [dict get $m worst]]
        # each sample under the threshold by its seed: the failing items of the yield
        if {[dict exists $m worst_seed]} { append md "\nWorst sample: seed [dict get $m worst_seed]." }
        set under [holif::measure::samples_under $m]
        append md " Samples under [dict get $m threshold] dB: [expr {[llength $under] ? [join [lmap e $under {format "seed %s (%.2f dB)" {*}$e}] {, }] : "none"}].\n"
    }
    append md "\n## Per-corner detail\n\n"
    append md "Gains are from the block's pins (pin gain, I and Q); the available-voltage gain (I, against half the source's open-circuit voltage) is what the NF is referred to. "
    append md "Each IRR is printed for I and Q with its floor in brackets; a reading within $::holif::measure::floor_margin dB of its floor is printed as the bound it gives (> x). "
    append md "IIP3 and P1dB are judged against the source's available power; beside each, the pin-referred reading (the power the pin voltage would deliver to [dict get [holif::bench::params tone [holif::bench::conditions $spec tone]] rsrc] ohm differential). "
    append md "I/Q: Q/I in dB and its phase's signed deviation from the wanted sequence (arg(Q/I) = $::holif::signoff::wanted_iq_phase deg, Q lagging I).\n\n"
    foreach c $corners {
        if {![dict exists $fig $c]} continue
        append md "### $c\n\n| band | quantity | values |\n|---|---|---|\n"
        foreach band {low high} {
            if {[dict exists $fig $c tone $band]} {
                set t [dict get $fig $c tone $band]
                append md "| $band | pin gain I / Q (dB) at IF | [join [lmap e [dict get $t gain_iq] {format "%g MHz: %.2f / %.2f" [expr {[lindex $e 0]/1e6}] [lindex $e 1] [lindex $e 2]}] {, }] |\n"
                append md "| $band | available-voltage gain I (dB) | [join [lmap e [dict get $t gain_av] {format "%g MHz: %.2f" [expr {[lindex $e 0]/1e6}] [lindex $e 1]}] {, }] |\n"
                foreach n {irr1 irr2} {
                    append md "| $band | [string toupper $n] I / Q (dB) \[floor\] | [join [lmap e [dict get $t ${n}_iq] {irr_cell $e}] {, }] |\n"
                }
                append md "| $band | input impedance (differential) | [zin_text [zin_at [dict get $fig $c tone] $band]] |\n"
                lassign [holif::measure::at_f [dict get $t iq] 30e6] ge ph
                append md [format "| %s | I/Q at 30 MHz | Q/I %.3f dB, arg(Q/I) %.2f deg: %+.2f deg from the wanted sequence |\n" $band $ge $ph [iq_deviation $ph]]
                set devs [lmap {f e} [dict get $t iq] {format "%g MHz: %+.2f" [expr {$f/1e6}] [iq_deviation [lindex $e 1]]}]
                append md "| $band | I/Q phase deviation from the wanted sequence at IF (deg) | [join $devs {, }] |\n"
            }
            if {[dict exists $fig $c ip $band]} {
                set ip [dict get $fig $c ip $band]
                if {[dict exists $ip iip3]} {
                    foreach o {vi vq} {
                        set d [dict get $ip ip_$o]
                        set lv [dict get $d levels]
                        set ps [lsort -real [dict keys $lv]]
                        append md [format "| %s | IIP3 %s (levels %s dBm available) | %.2f dBm available (%.2f from the upper level), %.2f dBm at the pins; fundamental slope %.2f, IM3 slope %.2f dB/dB%s |\n" \
                            $band [expr {$o eq "vi" ? "I" : "Q"}] [join $ps /] [dict get $d iip3] [dict get $d iip3_high] [dict get $d iip3_pin] \
                            [dict get $d fund_slope] [dict get $d im3_slope] [expr {[dict get $d ok] ? "" : " REJECTED"}]]
                    }
                }
                if {[dict exists $ip p1db]} {
                    foreach o {vi vq} {
                        set d [dict get $ip p1db_$o]
                        append md [format "| %s | P1dB %s | %s dBm available (compression %s); %s dBm at the pins |\n" $band [expr {$o eq "vi" ? "I" : "Q"}] \
                            [holif::datasheet::fmt [dict get $d p1db]] [join [lmap e [dict get $d comp] {format "%.2f dB at %.1f dBm" [lindex $e 1] [lindex $e 0]}] {, }] \
                            [holif::datasheet::fmt [dict get $d p1db_pin]]]
                    }
                }
            }
            if {[dict exists $fig $c noise $band]} {
                set n [dict get $fig $c noise $band]
                append md [format "| %s | SSB NF (source-only part) | %.2f dB (%.2f dB) |\n" $band [dict get $n nf] [dict get $n nf_src_only]]
            }
        }
        append md "\n"
    }
    if {[llength $plots]} {
        append md "## Plots\n\n"
        foreach p $plots { append md "!\[[file rootname [file tail $p]]\]([file tail $p])\n\n" }
    }
    append md "## Definitions\n\n[holif::datasheet::definitions $spec]"
    list $md $fails $views
}

# The commit the run was made on, for the datasheet's header: "commit X",
# "commit X with uncommitted changes", or "no git commit" outside a checkout.
# Read once, when the run starts (the first call), so a commit made while a
# long run goes on is not named as the run's.
proc holif::signoff::commit_text {} {
    variable commit
    if {[info exists commit]} { return $commit }
    set commit [commit_now]
}
proc holif::signoff::commit_now {} {
    set root [holif::tools::root]
    if {[catch {exec git -C $root rev-parse --short=7 HEAD 2>/dev/null} c]} { return "no git commit (not a checkout)" }
    set dirty [expr {![catch {exec git -C $root status --porcelain --untracked-files=no 2>/dev/null} st] && [string trim $st] ne ""}]
    return "commit $c[expr {$dirty ? " with uncommitted changes" : ""}]"
}

# IRR points whose floor is not at least floor_reach dB above the row's
# limit (issue 13: the bench must reach 20 dB below the limit, or a reading
# near the limit could be the bench's own leakage): list of "column band
# row f output floor".
namespace eval holif::signoff { variable floor_reach 20.0 }
proc holif::signoff::floors_short {spec fig corners} {
    variable floor_reach
    set out {}
    foreach c $corners {
        if {![dict exists $fig $c tone]} continue
        foreach band {low high} {
            foreach name {irr1 irr2} {
                set need [expr {[dict get [holif::spec::row $spec $name] limit] + $floor_reach}]
                foreach e [dict get $fig $c tone $band ${name}_iq] {
                    lassign $e f ii fi iq fq
                    foreach o {I Q} fl [list $fi $fq] {
                        if {$fl < $need - 1e-9} { lappend out [format "%s %s %s %g MHz %s %.2f" $c $band $name [expr {$f/1e6}] $o $fl] }
                    }
                }
            }
        }
    }
    return $out
}

# One IRR point of the detail table: "f MHz: I / Q [floors]", a reading
# within the floor margin printed as the bound it gives.
proc holif::signoff::irr_cell {e} {
    lassign $e f ii fi iq fq
    set txt {}
    foreach {v fl} [list $ii $fi $iq $fq] {
        lassign [judged_irr $v $fl] j b
        lappend txt [expr {$b ? [format "> %.1f" $j] : [format %.1f $v]}]
    }
    format "%g MHz: %s \[%.0f / %.0f\]" [expr {$f/1e6}] [join $txt " / "] $fi $fq
}

# The input impedance at the band's wanted tone of IF 30 MHz (2.4 GHz in
# the low band, 5.7 GHz in the high band): {f re im}.
proc holif::signoff::zin_at {t band} {
    set f [dict get [holif::irr::plan $band 30e6] rf]
    lsearch -exact -inline -index 0 -real [dict get $t $band zin] $f
}

# The input's reflection against the 100 ohm differential source (dB):
# S11 = 20 log10 |(Zin - 100)/(Zin + 100)|.  Informational (the specification has no
# limit on it); it says whether the input counts as matched, where the
# pin-referred and available-power readings of IIP3 and P1dB agree.
namespace eval holif::signoff { variable s11_matched -10.0 }
proc holif::signoff::s11_db {re im {r 100.0}} {
    set g [holif::cx::div [list [expr {$re - $r}] $im] [list [expr {$re + $r}] $im]]
    holif::measure::db [holif::cx::abs $g]
}
# Matched: S11 <= s11_matched in both bands of tone figures t.
proc holif::signoff::matched {t} {
    variable s11_matched
    foreach b {low high} {
        lassign [zin_at $t $b] f re im
        if {[s11_db $re $im] > $s11_matched + 1e-9} { return 0 }
    }
    return 1
}

# The input impedance of every column at 2.4 and 5.7 GHz (markdown table).
proc holif::signoff::zin_table {fig corners} {
    set md "| column | 2.4 GHz | 5.7 GHz | S11, 2.4 GHz (dB) | S11, 5.7 GHz (dB) | matched | available - pin gain, 2.4 GHz (dB) | available - pin gain, 5.7 GHz (dB) |\n|---|---|---|---|---|---|---|---|\n"
    foreach c $corners {
        if {![dict exists $fig $c tone]} continue
        set t [dict get $fig $c tone]
        set z [lmap b {low high} {zin_at $t $b}]
        set d [lmap e $z {
            lassign $e f re im
            set k [holif::cx::div [list $re $im] [list [expr {$re + 100.0}] $im]]
            format %.2f [expr {20.0*log10(2.0*[holif::cx::abs $k])}]
        }]
        set s [lmap e $z { format %.1f [s11_db [lindex $e 1] [lindex $e 2]] }]
        append md "| $c | [join [lmap e $z {string trim [lindex [split [zin_text $e] :] 1]}] { | }] | [join $s { | }] | [expr {[matched $t] ? "yes" : "no"}] | [join $d { | }] |\n"
    }
    return $md
}

# The most a matched input moves a pin-referred reading from the
# available-power one (dB): at S11 = s11 the pin voltage is |1 + G| times
# Voc/2, |G| = 10^(S11/20), anywhere from 1 - |G| to 1 + |G|: the larger
# of the two in magnitude.
proc holif::signoff::matched_spread {s11} {
    set g [expr {pow(10.0, $s11/20.0)}]
    expr {max(-20.0*log10(1.0 - $g), 20.0*log10(1.0 + $g))}
}

# Which columns' input counts as matched, and what is judged.
proc holif::signoff::matched_text {fig corners} {
    variable s11_matched
    set yes {}; set no {}
    foreach c $corners {
        if {![dict exists $fig $c tone]} continue
        if {[matched [dict get $fig $c tone]]} { lappend yes $c } else { lappend no $c }
    }
    if {![llength $yes] && ![llength $no]} { return "" }
    set spread [matched_spread $s11_matched]
    set md "\nThe input counts as matched (S11 <= $s11_matched dB in both bands) in: [expr {[llength $yes] ? [join $yes {, }] : "no column"}]; "
    append md "not matched in: [expr {[llength $no] ? [join $no {, }] : "no column"}]. "
    append md "IIP3 and P1dB are judged against the source's available power in every column (the specification's definition); the pin-referred readings are printed beside them. "
    append md "The two differ by the available - pin column: 0 dB for a perfect match, at most [format %.1f $spread] dB for a matched input at S11 = $s11_matched dB"
    append md [expr {[llength $no] ? ", and more where the input is not matched.\n" : ".\n"}]
    return $md
}

# IIP3 (and P1dB) per column and band against the available power, the
# pin-referred readings and the input impedance beside them.
proc holif::signoff::linearity_section {fig corners} {
    set md "\n## Linearity against the available power\n\n"
    set rows ""
    foreach c $corners {
        if {![dict exists $fig $c ip]} continue
        foreach band {low high} {
            if {![dict exists $fig $c ip $band]} continue
            set ip [dict get $fig $c ip $band]
            set cells [list $c $band]
            if {[dict exists $ip iip3]} {
                lassign [dict get $ip zin] f re im
                lappend cells [holif::datasheet::fmt [dict get $ip iip3]] [format %.2f [dict get $ip iip3_pin]] [format %.2f [dict get $ip pin_over_av]] \
                    [string trim [lindex [split [zin_text [dict get $ip zin]] :] 1]] [format %.1f [s11_db $re $im]] \
                    [format "%.2f / %.2f" [dict get $ip fund_slope] [dict get $ip im3_slope]]
            } else {
                lappend cells - - - - - -
            }
            foreach k {p1db p1db_pin} { lappend cells [expr {[dict exists $ip $k] ? [holif::datasheet::fmt [dict get $ip $k]] : "-"}] }
            append rows "| [join $cells { | }] |\n"
        }
    }
    if {$rows eq ""} { return "${md}- not run in this form's columns (or every run failed: see the failed runs above).\n" }
    append md "Judged: the available-power figures (the specification's definition, the source's available power per tone). The pin-referred ones read higher by 20 log10(2 |Vpin|/|Voc|) (the pin - available column, the lower two-tone level); Zin and S11 from the same two-tone run at its 30 MHz tone.\n\n"
    append md "| column | band | IIP3, available (dBm, judged) | IIP3 at the pins (dBm) | pin - available (dB) | Zin | S11 (dB) | slopes fund / IM3 (dB/dB) | P1dB, available (dBm) | P1dB at the pins (dBm) |\n|---|---|---|---|---|---|---|---|---|---|\n"
    append md $rows
}

# Cells not run in this form (n/r), each named: every one is listed in
# tests/cases/unmet.tcl (tests/signoff.test holds it to that).
proc holif::signoff::not_run_text {spec meas corners} {
    set out {}
    set rows [holif::spec::rows $spec]
    # a column with no row run is named once
    set whole [lmap c $corners {
        set run [lmap r $rows { expr {[dict exists $meas $r $c] && [dict get $meas $r $c] ni {n/r MISSING} ? $r : [continue]} }]
        expr {[llength $run] ? [continue] : $c}
    }]
    foreach c $whole { lappend out "column $c (every row)" }
    foreach r $rows {
        set cs [lmap c $corners { expr {$c ni $whole && [dict exists $meas $r $c] && [dict get $meas $r $c] eq "n/r" ? $c : [continue]} }]
        if {[llength $cs]} { lappend out "$r: [join $cs {, }]" }
    }
    if {![llength $out]} { return "" }
    return "\nn/r (not run in this form, each listed in tests/cases/unmet.tcl): [join $out {; }].\n"
}

# Runs that failed and figures that could not be made, in full.
proc holif::signoff::failed_runs_text {fig corners} {
    set out {}
    foreach c $corners {
        if {![dict exists $fig $c failed]} continue
        dict for {g why} [dict get $fig $c failed] { lappend out "- $c, $g: [string map {\n { }} $why]" }
    }
    if {[dict exists $fig mc failed]} { lappend out "- Monte Carlo: [string map {\n { }} [dict get $fig mc failed]]" }
    if {![llength $out]} { return "" }
    return "\nRuns that failed or gave no figure (their rows read FAILED in that column):\n[join $out \n]\n"
}

# Differential input impedance: "f GHz: R + jX ohm".
proc holif::signoff::zin_text {e} {
    lassign $e f re im
    format "%.4g GHz: %.0f %s j%.0f ohm" [expr {$f/1e9}] $re [expr {$im < 0 ? "-" : "+"}] [expr {abs($im)}]
}

# Failures and cells per view: {schematic {columns C fails F cells X}
# extracted {... netlist N} layout {columns {drc lvs} fails F}}, N the
# netlist the extracted columns simulated.  A column named <corner>-post
# belongs to the extracted view.
proc holif::signoff::verdicts {spec meas corners lfails {post_netlist ""}} {
    set out [dict create]
    set sch [lsearch -all -inline -not -glob $corners *-post]
    set post [lsearch -all -inline -glob $corners *-post]
    foreach {v cols} [list schematic $sch extracted $post] {
        if {![llength $cols]} continue
        lassign [holif::datasheet::table $spec $meas $cols [where_for $meas]] - f cells
        dict set out $v [dict create columns $cols fails $f cells $cells]
    }
    if {[dict exists $out extracted]} { dict set out extracted netlist $post_netlist }
    dict set out layout [dict create columns {drc lvs} fails $lfails]
    return $out
}

# Run the layout flow of a block (flow/signoff_layout.tcl): draw, both DRCs,
# both LVS, extraction, render.  Returns its summary dict ({} when the flow
# could not run, which the datasheet reports as a failure).
proc holif::signoff::layout {spec} {
    set root [holif::tools::root]
    set script [file join $root flow signoff_layout.tcl]
    set b [dict get $spec block]
    set sum [file join $root build $b layout summary.tcl]
    file delete $sum
    if {![file readable $script]} { say "layout flow $script missing"; return [dict create error "layout flow missing"] }
    say "layout: draw, DRC (Magic, KLayout), LVS (netgen, KLayout), extraction"
    set rc [catch {exec tclsh $script [dict get $spec dir] >@ $::holif::runner::chan 2>@ $::holif::runner::chan} msg]
    if {![file readable $sum]} { return [dict create error "layout flow wrote no summary ($msg)"] }
    set h [open $sum]; set d [read $h]; close $h
    if {$rc} { dict set d error "layout flow reported failure" }
    return $d
}

# The layout section of the datasheet and its failures.
proc holif::signoff::layout_section {layout} {
    set fails {}
    if {![dict size $layout]} { return [list "- not run (--layout no): area, DRC, LVS and post-layout columns are missing.\n" {}] }
    set md "| check | result |\n|---|---|\n"
    foreach {k label good} {
        magic_drc   "Magic drc(full) errors" 0
        klayout_drc "KLayout DRC violations (full deck, deep, extra rules, no density)" 0
        netgen_lvs  "netgen LVS (pins and sizes)" pass
        klayout_lvs "KLayout LVS (deep)" pass
    } {
        if {![dict exists $layout $k]} {
            append md "| $label | MISSING |\n"; lappend fails "layout: $label missing"; continue
        }
        set v [dict get $layout $k]
        set ok [expr {[lindex $v 0] eq $good}]
        append md "| $label | [lindex $v 0][expr {$ok ? "" : " FAIL"}] |\n"
        if {!$ok} { lappend fails "layout: $label: $v" }
    }
    foreach k {bbox_um area_mm2 rppd_expected rppd_extracted} {
        if {[dict exists $layout $k]} { append md "| $k | [dict get $layout $k] |\n" }
    }
    # soft connections: a bulk or tap that reaches its supply only through
    # the substrate or a well (both LVS tools join them that way)
    if {[dict exists $layout soft_connections]} {
        set v [dict get $layout soft_connections]
        append md "| soft connections (bulk or tap joined only through substrate or well) | $v[expr {$v eq "pass" ? "" : " FAIL"}] |\n"
        if {$v ne "pass"} { lappend fails "layout: soft connections: [join [dict get $layout soft_list] {; }]" }
    } else {
        append md "| soft connections | MISSING |\n"; lappend fails "layout: soft-connection check missing"
    }
    if {[dict exists $layout error]} { append md "| flow | [dict get $layout error] |\n"; lappend fails "layout: [dict get $layout error]" }
    # the RC view and what its operating points show: figures of the block,
    # judged here and listed in tests/cases/unmet.tcl while they fail
    set figs {}
    if {[dict exists $layout rcx]} {
        set r [dict get $layout rcx]
        append md "\nRC view (flow/rcx.tcl: KLayout R per net with the kit's sheet and cut resistances, Magic's C spread on the R nodes; proven on flow/testcell/rc_check.tcl): "
        append md "[dict get $r devices] devices, [dict get $r nets] wiring nets; the benches' view [dict get $r views reduced R] R and [dict get $r views reduced C] C "
        append md "(resistors below [dict get $r rmin] ohm merged, [dict get $r rmin_supply] ohm on vdd and vss, wire nodes of up to [dict get $r maxdeg] neighbours eliminated, couplings below [dict get $r cmin_fF] fF to ground; reports/rcx/reduction.md), "
        append md "[format %.1f [dict get $r cap_placed_fF]] fF placed of Magic's [format %.1f [dict get $r cap_magic_fF]] fF ([format %.1f [dict get $r cap_rppd_body_fF]] fF on poly-resistor bodies, inside the device model).\n"
    }
    if {[dict exists $layout ir_drop_mV]} {
        append md "\n| figure (R view, every corner) | worst | limit | where | verdict |\n|---|---|---|---|---|\n"
        set ir [dict get $layout ir_drop_mV]; set em [dict get $layout em_ratio]
        set il [dict get $layout ir_limit_mV]; set el [dict get $layout em_limit]
        # judged on the values as measured; shown to 0.01 (a drop just past
        # its limit reads 12.00 mV FAIL rather than passing as rounded)
        set irv [expr {[string is double -strict $ir] && $ir <= $il ? "pass" : "FAIL"}]
        set emv [expr {[string is double -strict $em] && $em <= $el ? "pass" : "FAIL"}]
        if {[string is double -strict $ir]} { set ir [format %.2f $ir] }
        if {[string is double -strict $em]} { set em [format %.2f $em] }
        append md "| IR drop from the vdd and vss pins to a device terminal | $ir mV | $il mV (1 % of 1.2 V) | [dict get $layout ir_drop_at] | $irv |\n"
        append md "| electromigration: DC current over the kit's limit (process spec table 2.15, 105 C) | $em | $el | [dict get $layout em_at] | $emv |\n"
        if {$irv eq "FAIL"} { lappend figs "layout: IR drop $ir mV against $il mV ([dict get $layout ir_drop_at])" }
        if {$emv eq "FAIL"} { lappend figs "layout: EM ratio $em against $el ([dict get $layout em_at])" }
        if {[dict exists $layout irem]} {
            set ir [dict get $layout irem]
            set cs [dict keys $ir]
            append md "\nSupply drop of each cell (mV from the vdd pin / to the vss pin, worst device of the cell), supply current (mA) of the R view:\n\n| cell |"
            foreach c $cs { append md " $c |" }
            append md "\n|---|[string repeat ---| [llength $cs]]\n"
            foreach cell [lsort [dict keys [dict get $ir [lindex $cs 0] cells]]] {
                append md "| $cell |"
                foreach c $cs {
                    if {![dict exists $ir $c cells $cell]} { append md " - |"; continue }
                    set d [dict get $ir $c cells $cell]
                    append md [format " %.1f / %.1f |" [dict get $d vdd_mV] [dict get $d vss_mV]]
                }
                append md \n
            }
            append md "| supply current (mA) |"
            foreach c $cs { append md " [expr {[dict exists $ir $c ivdd_mA] ? [dict get $ir $c ivdd_mA] : "-"}] |" }
            append md \n
        }
    }
    list $md $fails $figs
}
