# Measurement plans of the downconverter benches and the figures derived
# from their raw DFT results.  Plans are data: each run is a tag, the
# bench parameters, and the role of each bin; a short and a full form come
# from the same definition.
package require holif::cx
package require holif::irr
package require holif::bench
package require holif::runner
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

proc holif::measure::phasor {res vec f} {
    set key dft_${vec}_[format %g $f]
    if {![dict exists $res $key]} { error "holif: result lacks '$key'" }
    dict get $res $key
}

# The RF frequency of a tone kind for a band and IF2.
proc holif::measure::rf_of {kind band fif} {
    dict get [holif::irr::plan $band $fif] $kind
}

# Runs of the gain/IRR plan for one band.  Wanted and image tones share a
# run on interleaved IF bins (wanted gain interpolated to the image bins);
# the floor run repeats the wanted tones alone, so what it reads on the
# image bins is the leakage of the wanted tones (settling, intermodulation,
# numerics): an IRR is a result only well above it.
#   short: plan A (wanted 15/30/45, IM1 20/40, IM2 25/35 MHz)
#   full:  plans A and B (B: wanted 20/25/35/40, IM1 15/45, IM2 30 MHz)
namespace eval holif::measure {
    variable plans {
        A {15e6 rf 20e6 im1 25e6 im2 30e6 rf 35e6 im2 40e6 im1 45e6 rf}
        B {15e6 im1 20e6 rf 25e6 rf 30e6 im2 35e6 rf 40e6 rf 45e6 im1}
    }
    # Settling before the window: the tones rise over 100 ns (tramp).  The
    # bench's least-squares phasor (detrend) takes out the start-up offset
    # that decays through the polyphase (~90 ns), so what is left to settle
    # is the tones' own envelope.  Measured (an uncommitted script, not repeatable here, plan A, order 4):
    # floor runs at 120 ns read 72-84 dB at typical, 76-83 dB at slow, and
    # wanted gains within 0.01 dB of a 560 ns window; with the plain DFT the
    # floors were 54-59 dB at 120 ns and 61-66 dB at 160 ns.  The full form
    # keeps its longer settle.
    # Short form 80 ns with a 60 ns onset (an uncommitted script, not repeatable here,
    # mcsettle.tcl, this netlist): wanted gains within 0.004 dB of the
    # 120/100 ns setting, floors 69-85 dB, MC seeds 1007/1008 within 1.2 dB
    # of a plain DFT after 400 ns.  It cuts every short tone and MC run by
    # an eighth of its length.
    variable settle {short 80e-9 full 250e-9}
    variable ramp {short 60e-9 full 100e-9}
    # Maximum step of the gain/IRR runs (plans A/B and the Monte Carlo).
    # Short form 12.5 ps (bench default 10 ps): at typical, both bands, the
    # gains read 0.02-0.08 dB lower (the safe side) and the IRRs within
    # 0.5 dB with floors at 60-80 dB; a run took 57 s instead of 83 s
    # (an uncommitted script, not repeatable here).  Not for the two-tone runs: IIP3
    # read 0.1-0.2 dB higher, the unsafe side.
    variable tone_tmax {short 12.5e-12 full 10e-12}
}
proc holif::measure::irr_runs {band form pin {floor 1}} {
    variable plans
    set v [voc $pin]
    switch -- $form {
        short { set use A }
        full  { set use {A B} }
        default { error "holif: unknown form '$form' (short or full)" }
    }
    set runs {}
    foreach pl $use {
        set tones {}; set roles {}; set ftones {}; set froles {}; set k 0
        foreach {f kind} [dict get $plans $pl] {
            set t [list [rf_of $kind $band $f] $v [expr {72*$k}]]
            lappend tones $t
            lappend roles [list $f $kind]
            # The floor run measures its wanted bins too (role "tone", read
            # by no figure): the least-squares phasor models only measured
            # bins, and a tone off the model would leak through its drift term.
            if {$kind eq "rf"} { lappend ftones $t; lappend froles [list $f tone] } else { lappend froles [list $f floor] }
            incr k
        }
        lappend runs [list $band-$pl $tones $roles]
        if {$floor} { lappend runs [list $band-${pl}floor $ftones $froles] }
    }
    return $runs
}

# Build the tone-bench jobs for a corner; returns {jobs meta}.
proc holif::measure::irr_jobs {spec corner form args} {
    set opts [dict create pin -50 bands {low high} extra {} tag "" floor 1]
    foreach {k v} $args { dict set opts $k $v }
    set jobs {}; set meta {}
    foreach band [dict get $opts bands] {
        foreach r [irr_runs $band $form [dict get $opts pin] [dict get $opts floor]] {
            lassign $r tag tones roles
            set id $corner[dict get $opts tag]/$tag
            set bins [lsort -real -unique [lmap x $roles {lindex $x 0}]]
            variable settle; variable ramp
            variable tone_tmax
            set p [dict merge [dict create tsettle [dict get $settle $form] tramp [dict get $ramp $form] tmax [dict get $tone_tmax $form]] [dict get $opts extra] \
                [dict create band $band tones $tones meas $bins title "gain/IRR $tag"]]
            set dir [holif::bench::rundir $spec tone $corner[dict get $opts tag] $tag]
            lappend jobs [list $id [holif::bench::tone_deck $spec $corner $p $dir]]
            dict set meta $id [dict create band $band roles $roles voc [voc [dict get $opts pin]]]
        }
    }
    list $jobs $meta
}

# Linear interpolation of gain (dB) over IF.
proc holif::measure::interp {pts f} { holif::irr::interp $pts $f }

# From tone results: per band gains (dB) of each kind at each IF, IRRs,
# floors, I/Q balance at 30 MHz and the current.
proc holif::measure::irr_figures {results meta} {
    set g [dict create]
    set out [dict create]
    set idd {}
    dict for {id m} $meta {
        set res [dict get $results $id]
        set band [dict get $m band]
        set a [expr {[dict get $m voc]/2.0}]
        # The bench draws iref from vdd (Iiref vdd iref), so the vdd source's
        # current already holds it: counted once.
        lappend idd [lindex [dict get $res idd] 0]
        foreach r [dict get $m roles] {
            lassign $r f kind
            set vi [phasor $res vi $f]
            set vq [phasor $res vq $f]
            dict set g $band $kind $f [db [expr {[abs $vi]/$a}]]
            if {$kind eq "rf"} {
                set ratio [div $vq $vi]
                dict set out $band iq $f [list [db [abs $ratio]] [expr {[arg $ratio]*180.0/acos(-1)}]]
            }
        }
    }
    dict set out current_mA [expr {1e3*[tcl::mathfunc::max {*}$idd]}]
    dict for {band kinds} $g {
        set wanted {}
        dict for {f gg} [dict get $kinds rf] { lappend wanted [list $f $gg] }
        dict set out $band gain $wanted
        foreach {name kind} {irr1 im1 irr2 im2} {
            set l {}
            if {[dict exists $kinds $kind]} {
                dict for {f gi} [dict get $kinds $kind] {
                    set gw [interp $wanted $f]
                    # Without a floor run here the floor is unknown: "" (the
                    # sign-off takes the typical run's floor, the
                    # simulator's, which does not move with the corner).
                    set fl ""
                    if {[dict exists $kinds floor $f]} { set fl [dict get $kinds floor $f] }
                    lappend l [list $f [expr {$gw - $gi}] [expr {$fl eq "" ? "" : $gw - $fl}]]
                }
            }
            dict set out $band $name $l
        }
    }
    return $out
}

# ------------------------------------------------------------ linearity
# Two tones at IF2 25 and 30 MHz (IM3 at 20 and 35 MHz, on the grid) over a
# power sweep for IIP3; one tone at 30 MHz over a sweep for P1dB.
proc holif::measure::ip_levels {form} {
    if {$form eq "full"} {
        return [dict create twotone {-40 -35 -30 -25 -20 -15} single {-40 -25 -20 -15 -10 -5 0}]
    }
    # One two-tone level (the slope check needs the full form's sweep).
    return [dict create twotone {-30} single {-40 -15 -10}]
}

# Settle before the two-tone window: the short form's tone settle, the full
# form's bench default.
proc holif::measure::ip_settle {form} {
    variable settle
    if {$form eq "short"} { return [dict get $settle short] }
    dict get [holif::bench::params tone {}] tsettle
}

# single 0 leaves out the single-tone P1dB sweep (the short form sweeps it
# at its first corner only: P1dB has no limit, and the sweep is 2/3 of the
# bench's runs).
proc holif::measure::ip_jobs {spec corner form args} {
    set opts [dict create bands {low high} extra {} tag "" single 1]
    foreach {k v} $args { dict set opts $k $v }
    set lv [ip_levels $form]
    # single: 1 sweeps P1dB in every band, 0 in none, or a list of bands
    set sbands [dict get $opts bands]
    switch -- [dict get $opts single] {
        1 {}
        0 { dict set lv single {} }
        default { set sbands [dict get $opts single] }
    }
    # The short form settles as the tone plans do: two-tone IIP3 at the fast
    # corner read -4.61/-3.83 dBm at 80 ns against -4.68/-3.86 at 160 ns
    # (an uncommitted script, not repeatable here).  The full form keeps the bench default.
    variable ramp
    set st [expr {$form eq "short" ? [dict create tsettle [ip_settle short] tramp [dict get $ramp short]] : {}}]
    set jobs {}; set meta {}
    foreach band [dict get $opts bands] {
        set f1 [rf_of rf $band 25e6]; set f2 [rf_of rf $band 30e6]
        foreach p [dict get $lv twotone] {
            set v [voc $p]
            set id $corner[dict get $opts tag]/$band-2t[string map {- m} $p]
            set pp [dict merge $st [dict get $opts extra] [dict create band $band \
                tones [list [list $f1 $v 0] [list $f2 $v 45]] meas {20e6 25e6 30e6 35e6} title "two-tone $p dBm"]]
            set dir [holif::bench::rundir $spec tone $corner[dict get $opts tag] $band-2t$p]
            lappend jobs [list $id [holif::bench::tone_deck $spec $corner $pp $dir]]
            dict set meta $id [dict create kind twotone band $band pin $p voc $v]
        }
        foreach p [expr {$band in $sbands ? [dict get $lv single] : {}}] {
            set v [voc $p]
            set id $corner[dict get $opts tag]/$band-1t[string map {- m} $p]
            set pp [dict merge $st [dict get $opts extra] [dict create band $band \
                tones [list [list $f2 $v 0]] meas {30e6} title "single tone $p dBm"]]
            set dir [holif::bench::rundir $spec tone $corner[dict get $opts tag] $band-1t$p]
            lappend jobs [list $id [holif::bench::tone_deck $spec $corner $pp $dir]]
            dict set meta $id [dict create kind single band $band pin $p voc $v]
        }
    }
    list $jobs $meta
}

# IIP3 (dBm) per band from the lowest two-tone level, with the IM3 slope
# between the two lowest levels (3 dB/dB expected); P1dB (dBm) by
# interpolating where gain falls 1 dB below the lowest-level gain.
proc holif::measure::ip_figures {results meta} {
    set out [dict create]
    set tt [dict create]; set st [dict create]
    dict for {id m} $meta {
        set res [dict get $results $id]
        set band [dict get $m band]; set p [dict get $m pin]
        set a [expr {[dict get $m voc]/2.0}]
        if {[dict get $m kind] eq "twotone"} {
            set fund [expr {([db [abs [phasor $res vi 25e6]]] + [db [abs [phasor $res vi 30e6]]])/2.0}]
            set im3 [expr {([db [abs [phasor $res vi 20e6]]] + [db [abs [phasor $res vi 35e6]]])/2.0}]
            dict set tt $band $p [list $fund $im3]
        } else {
            dict set st $band $p [db [expr {[abs [phasor $res vi 30e6]]/$a}]]
        }
    }
    dict for {band levels} $tt {
        set ps [lsort -real [dict keys $levels]]
        lassign [dict get $levels [lindex $ps 0]] f0 i0
        set iip3 [expr {[lindex $ps 0] + ($f0 - $i0)/2.0}]
        set slope ""
        if {[llength $ps] > 1} {
            lassign [dict get $levels [lindex $ps 1]] f1 i1
            set slope [expr {($i1 - $i0)/([lindex $ps 1] - [lindex $ps 0])}]
        }
        dict set out $band iip3 $iip3
        dict set out $band im3_slope $slope
        dict set out $band twotone $levels
    }
    dict for {band levels} $st {
        set ps [lsort -real [dict keys $levels]]
        set g0 [dict get $levels [lindex $ps 0]]
        set p1 ""
        set prev [lindex $ps 0]
        foreach p [lrange $ps 1 end] {
            set gp [dict get $levels $prev]; set g [dict get $levels $p]
            if {$g <= $g0 - 1.0} {
                set p1 [expr {$prev + ($p-$prev)*(($g0-1.0)-$gp)/($g-$gp)}]
                break
            }
            set prev $p
        }
        if {$p1 eq ""} { set p1 [format ">%g" [lindex $ps end]] }
        dict set out $band p1db $p1
        dict set out $band single $levels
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
        set p [dict merge [dict create seed [dict get {low 1001 high 1002} $band] detrend 0 noise_nt $nt tsettle [dict get $nf_settle $form] tramp [expr {0.6*[dict get $nf_settle $form]}]] [dict get $opts extra] [dict create band $band tones {} meas $bins \
            twin $twin src_noise $nf_scale title "SSB NF source noise"]]
        lappend jobs [list $id [holif::bench::tone_deck $spec $corner $p $dir]]
        dict set meta $id [dict create kind tran band $band bins $bins df $df]
    }
    list $jobs $meta
}

# gains: dict band -> conversion gain at 30 MHz (dB).
proc holif::measure::noise_figures {results meta gains} {
    variable nf_scale
    set k 1.380649e-23
    set out [dict create]
    dict for {id m} $meta {
        set res [dict get $results $id]
        set band [dict get $m band]
        if {[dict get $m kind] eq "static"} {
            dict set out $band sdev [lindex [dict get $res sdev_v2hz] 0]
        } else {
            set acc 0.0
            foreach f [dict get $m bins] {
                set a [abs [phasor $res vi $f]]
                set acc [expr {$acc + $a*$a/(2.0*[dict get $m df])}]
            }
            dict set out $band ssrc [expr {$acc/[llength [dict get $m bins]]/$nf_scale}]
        }
    }
    dict for {band d} $out {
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
# (setseed N then reset in the deck), both bands, interleaved IRR plan.
proc holif::measure::mc_jobs {spec corner n seed0 args} {
    variable tone_tmax
    set opts [dict create pin -50 extra {} tag "" bands {low high} tmax [dict get $tone_tmax short]]
    foreach {k v} $args { dict set opts $k $v }
    set jobs {}; set meta {}
    for {set i 0} {$i < $n} {incr i} {
        set seed [expr {$seed0 + $i}]
        foreach band [dict get $opts bands] {
            lassign [irr_runs $band short [dict get $opts pin] 0] run
            lassign $run tag tones roles
            set id $corner[dict get $opts tag]/mc$seed/$band
            set bins [lsort -real -unique [lmap x $roles {lindex $x 0}]]
            variable settle; variable ramp
            # extra last: a fault (mismatch 0) must be able to override.
            # tmax as the short form's gain/IRR runs (tone_tmax above), in
            # both forms: a sample's worst IRR sits 20-40 dB under the floors.
            set p [dict merge [dict create tsettle [dict get $settle short] tramp [dict get $ramp short] band $band tones $tones meas $bins \
                mismatch 1 seed $seed tmax [dict get $opts tmax] title "MC seed $seed"] [dict get $opts extra]]
            set dir [holif::bench::rundir $spec mc $corner[dict get $opts tag] seed$seed $band]
            lappend jobs [list $id [holif::bench::tone_deck $spec $corner $p $dir]]
            dict set meta $id [dict create band $band roles $roles voc [voc [dict get $opts pin]] seed $seed]
        }
    }
    list $jobs $meta
}

# Per-sample worst IRR and the yield at a threshold (dB).
proc holif::measure::mc_figures {results meta threshold} {
    set per [dict create]
    dict for {id m} $meta {
        dict lappend per [dict get $m seed] $id
    }
    set worst {}
    set samples [dict create]
    dict for {seed ids} $per {
        set sub [dict create]; set rs [dict create]
        foreach id $ids { dict set sub $id [dict get $meta $id]; dict set rs $id [dict get $results $id] }
        set f [irr_figures $rs $sub]
        set w 1e9
        foreach band {low high} {
            if {![dict exists $f $band]} continue
            foreach name {irr1 irr2} {
                foreach e [dict get $f $band $name] { set w [expr {min($w, [lindex $e 1])}] }
            }
        }
        lappend worst $w
        dict set samples $seed [dict create worst $w figures $f]
    }
    lassign [yield $worst $threshold] n pass
    set mean [expr {[tcl::mathop::+ {*}$worst]/double($n)}]
    set var 0.0
    foreach w $worst { set var [expr {$var + ($w-$mean)*($w-$mean)}] }
    set sigma [expr {$n > 1 ? sqrt($var/($n-1)) : 0.0}]
    dict create n $n pass $pass yield [expr {100.0*$pass/$n}] mean $mean sigma $sigma \
        worst [tcl::mathfunc::min {*}$worst] lcb95 [expr {100.0*[lcb $pass $n]}] samples $samples threshold $threshold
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
proc holif::measure::irr_scenarios {scenarios {floor 0}} {
    set jobs {}; set metas [dict create]
    foreach s $scenarios {
        lassign $s name spec corner form extra
        lassign [irr_jobs $spec $corner $form extra $extra tag -$name floor $floor] j m
        lappend jobs {*}$j
        dict set metas $name $m
    }
    set res [holif::runner::run $jobs]
    set out [dict create]
    dict for {name m} $metas { dict set out $name [irr_figures $res $m] }
    return $out
}
