# Measurement plans of the downconverter benches and the figures derived
# from their raw DFT results.  Plans are data: each run is a tag, the
# bench parameters, and the role of each bin; a short and a full form come
# from the same definition.
package require holif::spec
package require holif::cx
package require holif::irr
package require holif::bench
package require holif::runner
package require holif::datasheet
package provide holif::measure 0.1

namespace eval holif::measure {
    namespace import ::holif::cx::*
    variable rsrc 100.0
    # IF2 points of the IRR and gain plan (all on the 5 MHz grid of a 200 ns window).
}

proc holif::measure::voc {pdbm {r 100.0}} {
    expr {sqrt(8.0*$r*1e-3*pow(10.0, $pdbm/10.0))}
}
proc holif::measure::pdbm {voc {r 100.0}} {
    expr {10.0*log10($voc*$voc/(8.0*$r)/1e-3)}
}
proc holif::measure::db {x} { expr {$x > 0 ? 20.0*log10($x) : -400.0} }

# A phasor a run printed: two finite numbers, else an error naming the key
# (a truncated line, a NaN, a vector of one value).
proc holif::measure::phasor {res vec f} {
    set key dft_${vec}_[format %g $f]
    if {![dict exists $res $key]} { error "holif: result lacks '$key'" }
    set v [dict get $res $key]
    if {[llength $v] != 2 || ![finite [lindex $v 0]] || ![finite [lindex $v 1]]} {
        error "holif: '$key' reads '$v', not a phasor of two numbers"
    }
    return $v
}
# One number a run printed (idd, sdev_v2hz): its first value, finite.
proc holif::measure::scalar {res key} {
    if {![dict exists $res $key]} { error "holif: result lacks '$key'" }
    set v [lindex [dict get $res $key] 0]
    if {![finite $v]} { error "holif: '$key' reads '[dict get $res $key]', not a number" }
    return $v
}
# A finite number: the specification's reading of one (holif::spec::finite).
proc holif::measure::finite {v} { holif::spec::finite $v }
# The results of one run; a run without any is an error naming it.
proc holif::measure::result {results id} {
    if {![dict exists $results $id]} { error "holif: run $id returned no result" }
    dict get $results $id
}
# Reading one run's values: an error names the run.
proc holif::measure::reading {id script} {
    if {[catch {uplevel 1 $script} msg]} { error "holif: run $id: [regsub {^holif: } $msg {}]" }
}

# The RF frequency of a tone kind for a band and IF2.
proc holif::measure::rf_of {kind band fif} {
    dict get [holif::irr::plan $band $fif] $kind
}

# The gain/IRR plan.  IF points: every multiple of the grid from 15 to
# 45 MHz, both edges included; the window is one period of the grid, so
# every tone, bin and LO is coherent.  One run per band and kind: the
# wanted tones (rf) at every point, then the first images (im1), then the
# second images (im2), each at the same points.  Wanted and image tones of
# one IF point land on the same output bin, so they cannot share a run, and
# three kinds at both edges take three runs per band whatever the grid.
# Each run also reads two empty bins beside the band (probe): what the
# bench reads where no tone lands, in the same run, is that run's floor.
namespace eval holif::measure {
    variable if_lo 15e6
    variable if_hi 45e6
    variable grid {short 5e6 full 5e6}
    variable kinds {rf im1 im2}
    # Settling before the window: the tones rise under a raised cosine
    # over ramp, the LOs over the bench's tramp_lo.  The ramp matters as much
    # as the settle: an onset short against the IF period excites the
    # polyphase and the IF stage, whose decay leaks into the IF bins (a
    # two-tone run at typical read its empty bins 58-64 dB under the tones
    # after 80 ns with a 60 ns onset, about 87 dB under after 120 ns with a
    # 100 ns onset: reports/settle/levels.tcl --settle 80e-9 --ramp 60e-9).
    # reports/settle/settle.tcl compares every figure with a 500 ns settle.
    variable settle {short 120e-9 full 250e-9}
    variable ramp {short 100e-9 full 200e-9}
    # Maximum step of the gain/IRR runs (and the Monte Carlo).
    variable tone_tmax {short 12.5e-12 full 10e-12}
}
proc holif::measure::form_check {form} {
    if {$form ni {short full}} { error "holif: unknown form '$form' (short or full)" }
}
proc holif::measure::if_grid {form} {
    variable grid
    form_check $form
    dict get $grid $form
}
proc holif::measure::if_points {form} {
    variable if_lo; variable if_hi
    set g [if_grid $form]
    set out {}
    for {set k 0} {$if_lo + $k*$g <= $if_hi*(1+1e-9)} {incr k} { lappend out [expr {$if_lo + $k*$g}] }
    return $out
}
# Empty bins: one grid step outside each band edge.
proc holif::measure::probe_bins {form} {
    variable if_lo; variable if_hi
    set g [if_grid $form]
    list [expr {$if_lo - $g}] [expr {$if_hi + $g}]
}

# Runs for one band: {tag tones roles}, roles {f kind} per measured bin
# (kind rf|im1|im2 for a tone's bin, probe for an empty one).
proc holif::measure::irr_runs {band form pin {kinds {rf im1 im2}}} {
    set v [voc $pin]
    set runs {}
    foreach kind $kinds {
        if {$kind ni {rf im1 im2}} { error "holif: unknown tone kind '$kind' (rf, im1 or im2)" }
        set tones {}; set roles {}; set k 0
        foreach f [if_points $form] {
            # phases spread so the tones' peaks do not add
            lappend tones [list [rf_of $kind $band $f] $v [expr {72*$k}]]
            lappend roles [list $f $kind]
            incr k
        }
        foreach f [probe_bins $form] { lappend roles [list $f probe] }
        lappend runs [list $band-$kind $tones $roles]
    }
    return $runs
}

# Build the tone-bench jobs for a corner; returns {jobs meta}.
proc holif::measure::irr_jobs {spec corner form args} {
    variable settle; variable ramp; variable tone_tmax; variable kinds
    set opts [dict create pin -50 bands {low high} extra {} tag "" kinds $kinds]
    foreach {k v} $args {
        if {![dict exists $opts $k]} { error "holif: irr_jobs has no option '$k'" }
        dict set opts $k $v
    }
    set jobs {}; set meta {}
    foreach band [dict get $opts bands] {
        foreach r [irr_runs $band $form [dict get $opts pin] [dict get $opts kinds]] {
            lassign $r tag tones roles
            set id $corner[dict get $opts tag]/$tag
            set bins [lsort -real -unique [lmap x $roles {lindex $x 0}]]
            set p [dict merge [dict create tsettle [dict get $settle $form] tramp [dict get $ramp $form] tmax [dict get $tone_tmax $form] \
                twin [expr {1.0/[if_grid $form]}]] [dict get $opts extra] \
                [dict create band $band tones $tones meas $bins title "gain/IRR $tag"]]
            set dir [holif::bench::rundir $spec tone $corner[dict get $opts tag] $tag]
            lappend jobs [list $id [holif::bench::tone_deck $spec $corner $p $dir]]
            dict set meta $id [dict create band $band roles $roles tones $tones voc [voc [dict get $opts pin]] \
                rsrc [dict get [holif::bench::params tone [holif::bench::conditions $spec tone]] rsrc]]
        }
    }
    list $jobs $meta
}

# A run's floor at an IF point: its empty bins' readings (column col of
# {f |vi| |vq|}), interpolated in dB between the bins below and above the
# band.  What leaks into a bin (the start-up drift the fit does not model,
# numerical noise) falls with frequency, so the bin below the band reads
# the most and sets the floor of the lowest points.
proc holif::measure::probe_at {probes col f} {
    if {![llength $probes]} { error "holif: the run has no empty bins to read its floor from" }
    set pts [lsort -real -index 0 [lmap p $probes {list [lindex $p 0] [db [lindex $p $col]]}]]
    expr {pow(10.0, [holif::irr::interp $pts $f]/20.0)}
}

# The key of an IF frequency in a figure dict (30e6 and 3e7 are one key).
proc holif::measure::fkey {f} { expr {double($f)} }
# The value at IF frequency f in a dict keyed by frequency, whatever the
# keys' spelling (30e6, 3e7, 30000000.0).
proc holif::measure::at_f {d f} {
    dict for {k v} $d { if {abs($k - $f) <= 1e-6*abs($f)} { return $v } }
    error "holif: no entry at [format %g $f] Hz (keys [dict keys $d])"
}

# Linear interpolation of gain (dB) over IF.
proc holif::measure::interp {pts f} { holif::irr::interp $pts $f }

# The source's open-circuit voltage phasor of a tone {f voc ph}: the bench
# drives voc*sin(wt + ph) differentially; phasor convention
# x = re cos(wt) - im sin(wt).
proc holif::measure::voc_phasor {tone} {
    lassign $tone f v ph
    set r [expr {$ph*acos(-1)/180.0}]
    list [expr {$v*sin($r)}] [expr {-$v*cos($r)}]
}

# Input impedance from the pin voltage and the source: Vpin = Voc Z/(Z+Rs).
proc holif::measure::zin {vpin voc rs} {
    mul [list $rs 0.0] [div $vpin [sub $voc $vpin]]
}

# A reading against its floor (both in dB, the floor as the IRR the bench
# would read for no image at all): {value 0} or, within floor_margin of it,
# the lower bound {min(reading, floor) - floor_margin 1}.  No floor: FLOOR.
namespace eval holif::measure { variable floor_margin 6.0 }
proc holif::measure::judge_irr {irr floor} {
    variable floor_margin
    if {$floor eq ""} { return {FLOOR 0} }
    if {$irr > $floor - $floor_margin + 1e-9} { return [list [expr {min($irr, $floor) - $floor_margin}] 1] }
    list $irr 0
}

# From tone results, per band:
#   gain      {f dB}: the worse output's gain from the pins (IF2 output over
#             the differential RF voltage at the block's pins)
#   gain_iq   {f dB_I dB_Q}; gain_av {f dB}: I output over the available
#             voltage (Voc/2) of the source, what the NF is referred to
#   irr1/irr2 {f irr floor}: the output whose judged reading is the worse
#   irr1_iq/irr2_iq {f irrI floorI irrQ floorQ}
#   zin       {f_rf re im} at every wanted tone; iq {f {Q/I dB, deg}}
# and current_mA.  The floor of a point is the IRR the bench would read if
# the image run's output held only what its empty bins hold there
# (holif::measure::probe_at).
proc holif::measure::irr_figures {results meta} {
    set raw [dict create]
    set out [dict create]
    set idd {}
    dict for {id m} $meta {
        set res [result $results $id]
        set band [dict get $m band]
        reading $id {
            # The bench draws iref from vdd (Iiref vdd iref), so the vdd source's
            # current already holds it: counted once.
            lappend idd [scalar $res idd]
            set probes {}
            foreach r [dict get $m roles] {
                lassign $r f kind
                if {$kind ne "probe"} continue
                lappend probes [list $f [abs [phasor $res vi $f]] [abs [phasor $res vq $f]]]
            }
            foreach r [dict get $m roles] t [dict get $m tones] {
                lassign $r f kind
                if {$kind eq "probe"} continue
                set vpin [phasor $res vrf [lindex $t 0]]
                dict set raw $band $kind $f [dict create vi [phasor $res vi $f] vq [phasor $res vq $f] vpin $vpin \
                    voc [voc_phasor $t] rf [lindex $t 0] probe_i [probe_at $probes 1 $f] probe_q [probe_at $probes 2 $f] rsrc [dict get $m rsrc]]
            }
        }
    }
    dict set out current_mA [expr {1e3*[tcl::mathfunc::max {*}$idd]}]
    dict for {band kinds} $raw {
        if {![dict exists $kinds rf]} { error "holif: band $band has no wanted-tone run" }
        set gain {}; set giq {}; set gav {}; set z {}
        dict for {f d} [dict get $kinds rf] {
            set ap [abs [dict get $d vpin]]
            set gi [db [expr {[abs [dict get $d vi]]/$ap}]]
            set gq [db [expr {[abs [dict get $d vq]]/$ap}]]
            lappend gain [list $f [expr {min($gi, $gq)}]]
            lappend giq [list $f $gi $gq]
            lappend gav [list $f [db [expr {[abs [dict get $d vi]]/([abs [dict get $d voc]]/2.0)}]]]
            lappend z [list [dict get $d rf] {*}[zin [dict get $d vpin] [dict get $d voc] [dict get $d rsrc]]]
            set ratio [div [dict get $d vq] [dict get $d vi]]
            dict set out $band iq [fkey $f] [list [db [abs $ratio]] [expr {[arg $ratio]*180.0/acos(-1)}]]
        }
        dict set out $band gain $gain
        dict set out $band gain_iq $giq
        dict set out $band gain_av $gav
        dict set out $band zin $z
        foreach {name kind} {irr1 im1 irr2 im2} {
            set l {}; set liq {}
            if {[dict exists $kinds $kind]} {
                dict for {f d} [dict get $kinds $kind] {
                    if {![dict exists $kinds rf $f]} continue
                    set w [dict get $kinds rf $f]
                    set ap [abs [dict get $d vpin]]
                    set row [list $f]
                    set best ""
                    foreach {o p} {vi probe_i vq probe_q} {
                        set gw [db [expr {[abs [dict get $w $o]]/[abs [dict get $w vpin]]}]]
                        set irr [expr {$gw - [db [expr {[abs [dict get $d $o]]/$ap}]]}]
                        set fl [expr {$gw - [db [expr {[dict get $d $p]/$ap}]]}]
                        lappend row $irr $fl
                        set j [lindex [judge_irr $irr $fl] 0]
                        if {$best eq "" || $j < [lindex $best 0]} { set best [list $j $irr $fl] }
                    }
                    lappend l [list $f [lindex $best 1] [lindex $best 2]]
                    lappend liq $row
                }
            }
            dict set out $band $name $l
            dict set out $band ${name}_iq $liq
        }
    }
    return $out
}

# ------------------------------------------------------------ linearity
# IIP3: two tones one grid step apart ending at 30 MHz (22.5/30 MHz on the
# short grid, 25/30 on the full), IM3 one step below and above them; two
# levels 10 dB apart, so the fundamental's slope (1) and IM3's (3) are read
# and checked.  P1dB: one tone at 30 MHz at two levels, its pin gain
# against the small-signal pin gain at 30 MHz of the wanted-tone run of the
# same column and band.  Levels are the source's available power per tone
# (dBm); every figure is referred to the measured pin voltage.
namespace eval holif::measure {
    # Two-tone levels: at typical, settled 300 ns, IM3 grows 3.00 dB/dB from
    # -40 to -25 dBm; after 80 ns with a 60 ns onset it sat within 10-20 dB
    # of what the run read on its empty bins at -35 dBm and below
    # (reports/settle/levels.tcl), so the lower level is -30 dBm.
    # P1dB: at typical -15/-10 dBm bracket it (0.6 and 2.0 dB of
    # compression); after extraction the gain is lower and it needs -5 dBm
    # (single-tone runs whose command was not recorded: not repeatable as
    # written).
    variable ip_levels {short {twotone {-30 -20} single {-15 -10}} full {twotone {-30 -20} single {-15 -10 -5}}}
    # Settle of the two-tone and single-tone runs, their tones rising over
    # all but the last 20 ns of it.  reports/settle/settle.tcl compares them
    # with 500 ns at slow and fast: after 120 ns IM3 at -30 dBm still read
    # 0.25-0.5 dB low at slow; after 200 ns IM3 at -20 dBm moved 0.12 dB at
    # slow and 0.27 dB at fast, after 250 ns 0.12 dB at slow, after 300 ns
    # 0.01 dB (the IIP3 itself, from -30 dBm, within 0.03 dB from 200 ns on).
    # The shorter settles were read by settle.tcl runs around commits a5f9233
    # and e00cf97 (2026-12-17) with the settles of the day; today's tree
    # repeats the 300 ns case only (reports/settle/settle.md).
    variable ip_settle {short 300e-9 full 300e-9}
    # Slope tolerances: a figure outside them is rejected, not reported.
    variable slope_tol {fund {1.0 0.1} im3 {3.0 0.3}}
}
proc holif::measure::ip_levels {form} {
    variable ip_levels
    form_check $form
    dict get $ip_levels $form
}
proc holif::measure::ip_settle {form} {
    variable ip_settle
    form_check $form
    dict get $ip_settle $form
}
# Two-tone bins: {tone1 tone2 im3_low im3_high}.
proc holif::measure::twotone_bins {form} {
    set g [if_grid $form]
    set f2 30e6
    set f1 [expr {$f2 - $g}]
    list $f1 $f2 [expr {$f1 - $g}] [expr {$f2 + $g}]
}

# single: 1 sweeps P1dB in every band of the run, 0 in none, or a list of bands.
proc holif::measure::ip_jobs {spec corner form args} {
    variable ramp; variable tone_tmax
    set opts [dict create bands {low high} extra {} tag "" single 1]
    foreach {k v} $args {
        if {![dict exists $opts $k]} { error "holif: ip_jobs has no option '$k'" }
        dict set opts $k $v
    }
    set lv [ip_levels $form]
    set sbands [dict get $opts bands]
    switch -- [dict get $opts single] {
        1 {}
        0 { set sbands {} }
        default { set sbands [dict get $opts single] }
    }
    lassign [twotone_bins $form] f1 f2 i1 i2
    set probes [probe_bins $form]
    # IIP3 reads +-0.1 to 0.2 dB with the step (a comparison of commit
    # d9a123e, 2026-12-16, by an uncommitted script: not repeatable): the
    # two-tone runs keep the finer step of the full form in both forms.
    set st [dict create tsettle [ip_settle $form] tramp [expr {[ip_settle $form] - 20e-9}] tmax [dict get $tone_tmax full] twin [expr {1.0/[if_grid $form]}]]
    set rs [dict get [holif::bench::params tone [holif::bench::conditions $spec tone]] rsrc]
    set jobs {}; set meta {}
    foreach band [dict get $opts bands] {
        set r1 [rf_of rf $band $f1]; set r2 [rf_of rf $band $f2]
        foreach p [dict get $lv twotone] {
            set v [voc $p]
            set id $corner[dict get $opts tag]/$band-2t[string map {- m} $p]
            set tones [list [list $r1 $v 0] [list $r2 $v 45]]
            set pp [dict merge $st [dict get $opts extra] [dict create band $band \
                tones $tones meas [lsort -real [concat $f1 $f2 $i1 $i2 $probes]] title "two-tone $p dBm"]]
            set dir [holif::bench::rundir $spec tone $corner[dict get $opts tag] $band-2t$p]
            lappend jobs [list $id [holif::bench::tone_deck $spec $corner $pp $dir]]
            dict set meta $id [dict create kind twotone band $band pin $p voc $v tones $tones bins [list $f1 $f2 $i1 $i2] rsrc $rs]
        }
        if {$band ni $sbands} continue
        foreach p [dict get $lv single] {
            set v [voc $p]
            set id $corner[dict get $opts tag]/$band-1t[string map {- m} $p]
            set tones [list [list $r2 $v 0]]
            set pp [dict merge $st [dict get $opts extra] [dict create band $band \
                tones $tones meas [lsort -real [concat $f2 $probes]] title "single tone $p dBm"]]
            set dir [holif::bench::rundir $spec tone $corner[dict get $opts tag] $band-1t$p]
            lappend jobs [list $id [holif::bench::tone_deck $spec $corner $pp $dir]]
            dict set meta $id [dict create kind single band $band pin $p voc $v tones $tones bins [list $f2] rsrc $rs]
        }
    }
    list $jobs $meta
}

# Power a differential pin voltage (peak phasor) would deliver to rsrc (dBm).
proc holif::measure::pin_dbm {vpin {r 100.0}} {
    set a [abs $vpin]
    expr {10.0*log10($a*$a/(2.0*$r)/1e-3)}
}

# How much higher a level referred to the pin voltage reads than the same
# level referred to the source's available power (dB): the pin voltage
# would deliver |Vpin|^2/(2 R) to R, the source has |Voc|^2/(8 R) available,
# so the difference is 20 log10(2 |Vpin| / |Voc|): 0 for a matched input
# (Vpin = Voc/2), +6.02 dB for an open one.  vpin and voc are phasors.
proc holif::measure::pin_over_available {vpin voc} {
    expr {20.0*log10(2.0*[abs $vpin]/[abs $voc])}
}

# The input power at which a compression of 1 dB is reached, by linear
# interpolation between levels; pts: {level compression_dB} by rising
# level.  A first level already at 1 dB gives the bound "<level", a last
# level short of it ">level".
proc holif::measure::p1db_from {pts} {
    if {![llength $pts]} { error "holif: P1dB from no levels" }
    if {[lindex $pts 0 1] >= 1.0} { return [format "<%.2f" [lindex $pts 0 0]] }
    set prev [lindex $pts 0]
    foreach pt [lrange $pts 1 end] {
        lassign $prev pa ca; lassign $pt pb cb
        if {$cb >= 1.0} { return [expr {$pa + ($pb - $pa)*(1.0 - $ca)/($cb - $ca)}] }
        set prev $pt
    }
    format ">%.2f" [lindex $pts end 0]
}

# Small-signal reference of P1dB for a band from its tone figures, at the
# 30 MHz wanted tone: {pin gain I, pin gain Q, 20 log10(2|Vpin|/|Voc|)}
# (dB; the last is the available-voltage gain of I less its pin gain).
proc holif::measure::small_signal {t band} {
    set g [lsearch -exact -inline -index 0 -real [dict get $t $band gain_iq] 30e6]
    set a [lsearch -exact -inline -index 0 -real [dict get $t $band gain_av] 30e6]
    if {$g eq "" || $a eq ""} { error "holif: the $band band's tone figures have no gain at 30 MHz" }
    list [lindex $g 1] [lindex $g 2] [expr {[lindex $a 1] - [lindex $g 1]}]
}

# Linearity per band, against the source's available power: the
# specification's definition (meta pin: the power each tone's source has
# available, voc = sqrt(8 R P)).  The pin-referred readings (the power the
# pin voltage would deliver to rsrc) are kept beside them: the input is not
# matched, and they read higher by pin_over_available.
#   iip3         IIP3 (dBm available) from the lower level on the worse
#                output; "REJECTED" where a slope against the available
#                power is out of its tolerance (fundamental 1 +- 0.1, IM3
#                3 +- 0.3 dB/dB)
#   iip3_value   the same number, also when rejected; iip3_pin: the
#                pin-referred IIP3 of the same output
#   ip_vi/ip_vq  each output: iip3, iip3_pin, iip3_high (from the upper
#                level), slopes, ok, levels {available dBm -> {pin dBm,
#                fund dB, IM3 dB}}
#   zin          {f re im} at the 30 MHz tone of the lower level;
#   pin_over_av  20 log10(2|Vpin|/|Voc|) of the lower level (dB, mean of
#                the two tones): iip3_pin - iip3_value
#   p1db         (single-tone runs) the available power where the gain from
#                the source (output over Voc/2) falls 1 dB below its small-
#                signal value, on the worse output; p1db_pin: the pin power
#                where the pin gain falls 1 dB below the small-signal pin
#                gain; p1db_vi/p1db_vq each output's (comp: {available dBm,
#                compression dB}, comp_pin: {pin dBm, compression dB}).
# ss: dict band -> {pin gain I, pin gain Q, 20 log10(2|Vpin|/|Voc|)} of the
# small-signal tone run at 30 MHz (holif::measure::small_signal).
proc holif::measure::ip_figures {results meta {ss {}}} {
    variable slope_tol
    set out [dict create]
    set tt [dict create]; set st [dict create]; set zl [dict create]
    dict for {id m} $meta {
        set res [result $results $id]
        set band [dict get $m band]; set p [dict get $m pin]
        set rs [dict get $m rsrc]
        set tones [dict get $m tones]
        reading $id {
            set pp [expr {([pin_dbm [phasor $res vrf [lindex $tones 0 0]] $rs] + [pin_dbm [phasor $res vrf [lindex $tones end 0]] $rs])/2.0}]
            if {[dict get $m kind] eq "twotone"} {
                lassign [dict get $m bins] f1 f2 i1 i2
                foreach o {vi vq} {
                    set fund [expr {([db [abs [phasor $res $o $f1]]] + [db [abs [phasor $res $o $f2]]])/2.0}]
                    set im3 [expr {([db [abs [phasor $res $o $i1]]] + [db [abs [phasor $res $o $i2]]])/2.0}]
                    dict set tt $band $o $p [list $pp $fund $im3]
                }
                # the input impedance at the 30 MHz tone (the last), per level
                set t2 [lindex $tones end]
                dict set zl $band $p [list [lindex $t2 0] {*}[zin [phasor $res vrf [lindex $t2 0]] [voc_phasor $t2] $rs]]
            } else {
                set f2 [lindex [dict get $m bins] 0]
                set vp [abs [phasor $res vrf [lindex $tones 0 0]]]
                set va [expr {[abs [voc_phasor [lindex $tones 0]]]/2.0}]
                foreach o {vi vq} {
                    set a [abs [phasor $res $o $f2]]
                    dict set st $band $o $p [list $pp [db [expr {$a/$vp}]] [db [expr {$a/$va}]]]
                }
            }
        }
    }
    lassign [dict get $slope_tol fund] fs0 fst
    lassign [dict get $slope_tol im3] is0 ist
    dict for {band outs} $tt {
        set worst ""
        dict for {o levels} $outs {
            set ps [lsort -real [dict keys $levels]]
            if {[llength $ps] < 2} { error "holif: IIP3 in the $band band needs two two-tone levels (got [llength $ps])" }
            set a0 [lindex $ps 0]; set a1 [lindex $ps end]
            lassign [dict get $levels $a0] p0 f0 i0
            lassign [dict get $levels $a1] p1 f1 i1
            set iip3 [expr {$a0 + ($f0 - $i0)/2.0}]
            set fs [expr {($f1 - $f0)/($a1 - $a0)}]
            set is [expr {($i1 - $i0)/($a1 - $a0)}]
            set ok [expr {abs($fs - $fs0) <= $fst + 1e-9 && abs($is - $is0) <= $ist + 1e-9}]
            dict set out $band ip_$o [dict create iip3 $iip3 iip3_pin [expr {$p0 + ($f0 - $i0)/2.0}] \
                iip3_high [expr {$a1 + ($f1 - $i1)/2.0}] fund_slope $fs im3_slope $is ok $ok levels $levels]
            if {$worst eq "" || $iip3 < [lindex $worst 0]} { set worst [list $iip3 $fs $is $o $p0 $a0] }
        }
        lassign $worst iip3 fs is o p0 a0
        set allok [expr {[dict get $out $band ip_vi ok] && [dict get $out $band ip_vq ok]}]
        dict set out $band iip3 [expr {$allok ? $iip3 : "REJECTED"}]
        dict set out $band iip3_value $iip3
        dict set out $band iip3_pin [dict get $out $band ip_$o iip3_pin]
        dict set out $band pin_over_av [expr {$p0 - $a0}]
        dict set out $band zin [dict get $zl $band $a0]
        dict set out $band fund_slope $fs
        dict set out $band im3_slope $is
    }
    dict for {band outs} $st {
        set worst ""; set worst_pin ""
        dict for {o levels} $outs {
            if {![dict exists $ss $band] || [llength [dict get $ss $band]] < 3} {
                error "holif: P1dB in the $band band needs the small-signal pin gains and 20 log10(2|Vpin|/|Voc|) at 30 MHz of the same column"
            }
            lassign [dict get $ss $band] gi gq d
            set g0 [expr {$o eq "vi" ? $gi : $gq}]
            set pts {}; set pts_pin {}
            foreach a [lsort -real [dict keys $levels]] {
                lassign [dict get $levels $a] pp gp ga
                lappend pts [list $a [expr {$g0 + $d - $ga}]]
                lappend pts_pin [list $pp [expr {$g0 - $gp}]]
            }
            set p1 [p1db_from $pts]
            set p1p [p1db_from $pts_pin]
            dict set out $band p1db_$o [dict create p1db $p1 p1db_pin $p1p comp $pts comp_pin $pts_pin]
            # a bound orders by its number
            foreach {var v} [list worst $p1 worst_pin $p1p] {
                set n [string trimleft $v <>]
                if {[set $var] eq "" || $n < [lindex [set $var] 0]} { set $var [list $n $v] }
            }
        }
        dict set out $band p1db [lindex $worst 1]
        dict set out $band p1db_pin [lindex $worst_pin 1]
    }
    return $out
}

# ---------------------------------------------------------------- noise
# SSB NF = (S_src + S_dev) / S_ref at the I output, where
#   S_src: output noise density over 15-45 MHz from the 100 ohm source's
#          own 4kTR noise (trnoise, scaled up by src_noise and back down)
#          in a transient with the LOs running, so noise from the image
#          bands and from every LO harmonic folds in as it does on silicon;
#   S_dev: the block's device noise at the output from .noise with the LOs
#          frozen (noise_static bench);
#   S_ref: 4kT*100 ohm * (G/2)^2, the source's noise in the wanted band
#          alone, with G the measured conversion gain (vs Voc/2).
namespace eval holif::measure {
    variable nf_scale 100.0
    # NF transient window and settle per form. The source-noise part is a
    # small share of the NF (device noise from .noise dominates: NF 16-18 dB
    # against a source-only part of 0.5-2.4 dB), so its periodogram need not
    # be long: at typical, 200 ns / 7 bins after 80 ns gave NF within
    # 0.11 dB of 400 ns / 13 bins after 160 ns, in half the run time
    # (100 ns / 3 bins also stayed within 0.11 dB, but its source part
    # scattered by 8 dB) (an uncommitted script, not repeatable here).
    variable nf_twin {short 200e-9 full 1000e-9}
    variable nf_settle {short 80e-9 full 160e-9}
}
proc holif::measure::noise_jobs {spec corner form args} {
    variable nf_scale
    set opts [dict create bands {low high} extra {} tag ""]
    foreach {k v} $args { dict set opts $k $v }
    variable nf_twin; variable nf_settle
    set twin [dict get $nf_twin $form]
    set df [expr {1.0/$twin}]
    set bins {}
    for {set f [expr {ceil(15e6/$df - 1e-9)*$df}]} {$f <= 45e6 + 1} {set f [expr {$f + $df}]} { lappend bins [expr {round($f)}] }
    set jobs {}; set meta {}
    foreach band [dict get $opts bands] {
        set id $corner[dict get $opts tag]/$band-nstat
        set dir [holif::bench::rundir $spec noise $corner[dict get $opts tag] $band-static]
        set sx [dict filter [dict get $opts extra] key mismatch seed]
        lappend jobs [list $id [holif::bench::noise_static_deck $spec $corner [dict merge $sx [dict create band $band]] $dir]]
        dict set meta $id [dict create kind static band $band]
        set id $corner[dict get $opts tag]/$band-ntran
        set dir [holif::bench::rundir $spec noise $corner[dict get $opts tag] $band-tran]
        # Plain DFT: the NF sums periodogram power over contiguous bins of
        # random noise, which the fit's tone model does not describe (its
        # polynomial would also take part of the noise's own power).
        # The short form samples the source noise every 20 ps (25 GHz wide:
        # the RF bands, both images and the third-harmonic bands of LO1 fold
        # in) instead of 10 ps: NF moved 0.02 dB, the run took 30 % less
        # (an uncommitted script, not repeatable here, typical, both bands).
        set nt [expr {$form eq "short" ? 20e-12 : 10e-12}]
        # A fixed seed per band: the same deck draws the same source noise.
        # The plain DFT on the 0.1 ns grid it was checked on (no low-pass:
        # the periodogram sums power over contiguous bins).
        set p [dict merge [dict create seed [dict get {low 1001 high 1002} $band] detrend 0 lpf 0 tstep 0.1e-9 noise_nt $nt tsettle [dict get $nf_settle $form] tramp [expr {0.6*[dict get $nf_settle $form]}]] [dict get $opts extra] [dict create band $band tones {} meas $bins \
            twin $twin src_noise $nf_scale title "SSB NF source noise"]]
        lappend jobs [list $id [holif::bench::tone_deck $spec $corner $p $dir]]
        dict set meta $id [dict create kind tran band $band bins $bins df $df]
    }
    list $jobs $meta
}

# gains: dict band -> available-voltage conversion gain at 30 MHz (dB,
# output over half the source's open-circuit voltage).
proc holif::measure::noise_figures {results meta gains} {
    variable nf_scale
    set k 1.380649e-23
    set out [dict create]
    dict for {id m} $meta {
        set res [result $results $id]
        set band [dict get $m band]
        reading $id {
            if {[dict get $m kind] eq "static"} {
                dict set out $band sdev [scalar $res sdev_v2hz]
            } else {
                set acc 0.0
                foreach f [dict get $m bins] {
                    set a [abs [phasor $res vi $f]]
                    set acc [expr {$acc + $a*$a/(2.0*[dict get $m df])}]
                }
                dict set out $band ssrc [expr {$acc/[llength [dict get $m bins]]/$nf_scale}]
            }
        }
    }
    # each band needs both parts and its gain: a part or a gain missing is
    # no NF (never a part read as 0)
    dict for {band d} $out {
        foreach {part what} {sdev "the frozen-LO device noise run" ssrc "the source-noise transient"} {
            if {![dict exists $d $part]} { error "holif: NF in the $band band: no result of $what" }
        }
        if {![dict exists $gains $band]} { error "holif: NF in the $band band: the available-voltage gain at 30 MHz is 'missing', not a number" }
        if {![finite [dict get $gains $band]]} {
            error "holif: NF in the $band band: the available-voltage gain at 30 MHz is '[dict get $gains $band]', not a number"
        }
        set g [expr {pow(10.0, [dict get $gains $band]/20.0)}]
        set sref [expr {4.0*$k*290.0*100.0*($g/2.0)*($g/2.0)}]
        set tot [expr {[dict get $d ssrc] + [dict get $d sdev]}]
        dict set out $band nf [expr {10.0*log10($tot/$sref)}]
        dict set out $band nf_src_only [expr {10.0*log10([dict get $d ssrc]/$sref)}]
    }
    return $out
}

# ---------------------------------------------------------------- Monte Carlo
# Mismatch only (the kit's *_mismatch sections), one fixed seed per sample
# (setseed N then reset in the deck), both bands, the same three runs per
# band as the short form's columns: every sample reads gain, IRR1 and IRR2
# at every IF point on I and Q, each against its own run's floor.
proc holif::measure::mc_jobs {spec corner n seed0 args} {
    variable tone_tmax; variable settle; variable ramp
    variable kinds
    set opts [dict create pin -50 extra {} tag "" bands {low high} tmax [dict get $tone_tmax short] form short kinds $kinds]
    foreach {k v} $args {
        if {![dict exists $opts $k]} { error "holif: mc_jobs has no option '$k'" }
        dict set opts $k $v
    }
    set form [dict get $opts form]
    set rs [dict get [holif::bench::params tone [holif::bench::conditions $spec tone]] rsrc]
    set jobs {}; set meta {}
    for {set i 0} {$i < $n} {incr i} {
        set seed [expr {$seed0 + $i}]
        foreach band [dict get $opts bands] {
            foreach run [irr_runs $band $form [dict get $opts pin] [dict get $opts kinds]] {
                lassign $run tag tones roles
                set id $corner[dict get $opts tag]/mc$seed/$tag
                set bins [lsort -real -unique [lmap x $roles {lindex $x 0}]]
                # extra last: a caller's bench parameters win
                set p [dict merge [dict create tsettle [dict get $settle $form] tramp [dict get $ramp $form] twin [expr {1.0/[if_grid $form]}] \
                    band $band tones $tones meas $bins mismatch 1 seed $seed tmax [dict get $opts tmax] title "MC seed $seed"] [dict get $opts extra]]
                set dir [holif::bench::rundir $spec mc $corner[dict get $opts tag] seed$seed $tag]
                lappend jobs [list $id [holif::bench::tone_deck $spec $corner $p $dir]]
                dict set meta $id [dict create band $band roles $roles tones $tones voc [voc [dict get $opts pin]] seed $seed rsrc $rs]
            }
        }
    }
    list $jobs $meta
}

# Per-sample worst IRR (each reading judged against its floor) and the
# yield at a threshold (dB).
proc holif::measure::mc_figures {results meta threshold} {
    set per [dict create]
    dict for {id m} $meta {
        dict lappend per [dict get $m seed] $id
    }
    set worst {}
    set samples [dict create]
    dict for {seed ids} $per {
        set sub [dict create]; set rs [dict create]
        foreach id $ids { dict set sub $id [dict get $meta $id]; dict set rs $id [result $results $id] }
        if {[catch {irr_figures $rs $sub} f]} { error "holif: Monte Carlo seed $seed: [regsub {^holif: } $f {}]" }
        set w [sample_worst $f]
        # a sample that read no IRR point has no worst IRR (never 1e9)
        if {$w == 1e9} { error "holif: Monte Carlo seed $seed: no IRR reading (its runs: [join $ids {, }])" }
        lappend worst $w
        dict set samples $seed [dict create worst $w figures $f]
    }
    lassign [yield $worst $threshold] n pass
    # the sample of the least worst IRR, named in the datasheet
    set wseed [lindex [dict keys $samples] [holif::datasheet::pick min $worst]]
    set mean [expr {[tcl::mathop::+ {*}$worst]/double($n)}]
    set var 0.0
    foreach w $worst { set var [expr {$var + ($w-$mean)*($w-$mean)}] }
    set sigma [expr {$n > 1 ? sqrt($var/($n-1)) : 0.0}]
    dict create n $n pass $pass yield [expr {100.0*$pass/$n}] mean $mean sigma $sigma \
        worst [tcl::mathfunc::min {*}$worst] worst_seed $wseed lcb95 [expr {100.0*[lcb $pass $n]}] samples $samples threshold $threshold
}

# A Monte Carlo sample's figure: the least IRR1 or IRR2 over both bands and
# every IF point, each reading judged against its floor (1e9 with none).
proc holif::measure::sample_worst {f} {
    set w 1e9
    foreach band {low high} {
        if {![dict exists $f $band]} continue
        foreach name {irr1 irr2} {
            foreach e [dict get $f $band $name] {
                lassign $e fr irr fl
                set w [expr {min($w, [lindex [judge_irr $irr $fl] 0])}]
            }
        }
    }
    return $w
}

# The seeds of the samples under the per-sample threshold, with their
# worst IRR: {{seed dB} ...} in seed order.
proc holif::measure::samples_under {mc} {
    set out {}
    dict for {seed d} [dict get $mc samples] {
        if {!([dict get $d worst] >= [dict get $mc threshold])} { lappend out [list $seed [dict get $d worst]] }
    }
    return $out
}

# Samples at or above the per-sample threshold (dB): {n pass yield_%}.
proc holif::measure::yield {worst threshold} {
    set n [llength $worst]
    if {!$n} { error "holif: Monte Carlo yield of no samples" }
    set pass [llength [lmap w $worst { expr {$w >= $threshold ? 1 : [continue]} }]]
    list $n $pass [expr {100.0*$pass/$n}]
}

# The Monte Carlo must really draw: every sample's worst IRR the same
# (mismatch sections not loaded, mm_ok off, or seeds ignored) is an error.
proc holif::measure::mc_check {mc} {
    set w [lmap {s d} [dict get $mc samples] {dict get $d worst}]
    set distinct [llength [lsort -unique -real [lmap x $w {format %.4f $x}]]]
    if {[dict get $mc n] < 2} { error "holif: Monte Carlo has [dict get $mc n] sample(s): no spread to check" }
    if {$distinct < 2 || [dict get $mc sigma] < 0.01} {
        error "holif: Monte Carlo has no spread: [dict get $mc n] samples, [expr {$distinct}] distinct worst IRR, sigma [format %.4f [dict get $mc sigma]] dB (is mismatch loaded?)"
    }
    return $distinct
}

# One-sided 95 % lower confidence bound of a proportion (Clopper-Pearson),
# by bisection on the binomial tail.
proc holif::measure::lcb {k n {alpha 0.05}} {
    if {$k == 0} { return 0.0 }
    set lo 0.0; set hi [expr {double($k)/$n}]
    for {set it 0} {$it < 60} {incr it} {
        set p [expr {($lo+$hi)/2.0}]
        # P(X >= k | p)
        set tail 0.0
        for {set j $k} {$j <= $n} {incr j} { set tail [expr {$tail + [binom $n $j $p]}] }
        if {$tail > $alpha} { set hi $p } else { set lo $p }
    }
    return $lo
}
proc holif::measure::binom {n j p} {
    set lc 0.0
    for {set i 1} {$i <= $j} {incr i} { set lc [expr {$lc + log($n-$j+$i) - log($i)}] }
    if {$p <= 0.0} { return [expr {$j == 0 ? 1.0 : 0.0}] }
    if {$p >= 1.0} { return [expr {$j == $n ? 1.0 : 0.0}] }
    expr {exp($lc + $j*log($p) + ($n-$j)*log(1.0-$p))}
}

# Several tone-plan scenarios in one parallel run.  scenarios: list of
# {name spec corner form extra}; returns dict name -> irr_figures.
proc holif::measure::irr_scenarios {scenarios} {
    set jobs {}; set metas [dict create]
    foreach s $scenarios {
        lassign $s name spec corner form extra
        lassign [irr_jobs $spec $corner $form extra $extra tag -$name] j m
        lappend jobs {*}$j
        dict set metas $name $m
    }
    set res [holif::runner::run $jobs]
    set out [dict create]
    dict for {name m} $metas { dict set out $name [irr_figures $res $m] }
    return $out
}
