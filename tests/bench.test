# Deck writing: bad input gets clear errors; good input gives a readable deck.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require holif::bench
package require holif::spec
package require holif::measure

set spec [holif::spec::load [file join $::ROOT blocks downconverter spec.tcl]]
proc with_netlist {case} {
    set s $::spec
    dict set s dir [file join $::CASES netlists]
    dict set s netlist $case
    return $s
}

test bench-1 {unknown bench} -body {
    holif::bench::defaults nosuch
} -returnCodes error -match glob -result {*unknown bench 'nosuch'*}

test bench-2 {unknown parameter} -body {
    holif::bench::tone_deck $spec typ {lo3_ph 2 meas 30e6} [scratch bench/p]
} -returnCodes error -match glob -result {*no parameter 'lo3_ph'*}

test bench-3 {unknown corner} -body {
    holif::bench::tone_deck $spec tt {meas 30e6} [scratch bench/c]
} -returnCodes error -match glob -result {*unknown corner 'tt'*}

test bench-4 {a tone off the coherent grid is refused} -body {
    holif::bench::tone_deck $spec typ {meas 31e6} [scratch bench/g]
} -returnCodes error -match glob -result {*not on the window's grid*}

test bench-5 {an ideal element inside the block is refused} -body {
    holif::bench::tone_deck [with_netlist ideal_element.spice] typ {meas 30e6} [scratch bench/i]
} -returnCodes error -match glob -result {*ideal element inside the block*R1*}

test bench-6 {an unterminated subckt is malformed} -body {
    holif::bench::tone_deck [with_netlist unterminated.spice] typ {meas 30e6} [scratch bench/u]
} -returnCodes error -match glob -result {*malformed*}

test bench-7 {ports that differ from the spec's pins are refused} -body {
    holif::bench::tone_deck [with_netlist wrong_pins.spice] typ {meas 30e6} [scratch bench/w]
} -returnCodes error -match glob -result {*differ from the spec's pins*}

test bench-8 {a missing netlist is a clear error} -body {
    holif::bench::tone_deck [with_netlist nosuch.spice] typ {meas 30e6} [scratch bench/m]
} -returnCodes error -match glob -result {*nosuch.spice*missing*}

test bench-9 {the deck applies LO errors to Q, the band to s1/s2, and the corner's models} -body {
    set d [holif::bench::tone_deck $spec slow {meas 30e6 band high lo1_eps 1 lo1_ph 3 tones {{5.7e9 0.01 0}}} [scratch bench/ok]]
    set h [open $d]; set t [read $h]; close $h
    # Q of LO1: 1 dB up (0.4 -> 0.4488 V), 3 deg (0.05236 rad), under the 20 ns rise
    list [regexp {Blo1qp lo1qp_s 0 V = \(time < 2e-08 \? [^\n]*\) \* 0.448\d*\*sin\(25446900494.1\*time\+0.05235987\d*\)} $t] \
         [regexp -line {^Vs1 s1 0 0$} $t] [regexp -line {^Vs2 s2 0 1.08$} $t] \
         [regexp {mos_ss} $t] [regexp {res_wcs} $t] [regexp {\.temp 85} $t] [regexp {set num_threads=1} $t] \
         [regexp -line {^Xdut vdd 0 iref } $t]
} -result {1 1 1 1 1 1 1 1}

test bench-9a {the LOs rise from zero by default; tramp_lo 0 gives plain sine sources; a rise longer than the settle is refused} -body {
    set d [holif::bench::tone_deck $spec typ {meas 30e6 tramp_lo 0} [scratch bench/lo0]]
    set h [open $d]; set t [read $h]; close $h
    list [regexp -line {^Vlo2ip lo2ip_s 0 sin\(0 0.4 1.62e9 0 0 90\)$} $t] [regexp {Blo2ip} $t] \
        [catch {holif::bench::tone_deck $spec typ {meas 30e6 tramp_lo 200e-9} [scratch bench/lo1]} e] [string match "*tramp_lo must end*" $e]
} -result {1 0 1 1}

test bench-10 {mismatch without a seed is refused (draws must be reproducible)} -body {
    holif::bench::tone_deck $spec typ {meas 30e6 mismatch 1} [scratch bench/s]
} -returnCodes error -match glob -result {*needs a seed*}

test bench-11 {detrend must be 0 (plain DFT) or a polynomial order} -body {
    holif::bench::tone_deck $spec typ {meas 30e6 detrend -1} [scratch bench/d]
} -returnCodes error -match glob -result {*detrend '-1'*}

test bench-12 {the tone deck carries the least-squares phasor at the bench's default order, the plain DFT at 0} -body {
    set p [holif::bench::params tone {}]
    set order [dict get $p detrend]
    set dl [holif::bench::tone_deck $spec typ {meas {15e6 30e6}} [scratch bench/l]]
    set dp [holif::bench::tone_deck $spec typ {meas {15e6 30e6} detrend 0} [scratch bench/p0]]
    set h [open $dl]; set tl [read $h]; close $h
    set h [open $dp]; set tp [read $h]; close $h
    lassign [holif::bench::grid $p] tstep
    set npts [expr {int(round([dict get $p twin]/$tstep))}]
    set nbins [llength [holif::bench::model_bins {15e6 30e6} $npts $tstep]]
    set ntone [regexp -all -line {^let b\d+ = (cos|sin)\(} $tl]
    set npoly [expr {[regexp -all -line {^let b\d+ = } $tl] - $ntone}]
    list [expr {$order >= 1}] [expr {$ntone == 2*$nbins}] [expr {$npoly == $order + 1}] [expr {$nbins == 2}] \
        [regexp {let lu = } $tp] [regexp -all -line {^echo HOLIF dft_v[iq]_} $tl] [regexp -all -line {^echo HOLIF dft_v[iq]_} $tp]
} -result {1 1 1 1 0 4 4}

test bench-12a {the default grid is a whole fraction of the LOs' common period, and the low-pass spans exactly one period} -body {
    set p [holif::bench::params tone {}]
    lassign [holif::bench::grid $p] tstep lpf
    lassign $lpf len passes
    # LO1 4.05 GHz and LO2 1.62 GHz share 810 MHz
    list [format %.6g [expr {1.0/($tstep*$len)}]] $passes \
        [catch {holif::bench::grid [dict replace $p tstep 0.1e-9]} e] [string match "*not a whole fraction*" $e] \
        [catch {holif::bench::grid [dict replace $p lpf 0]} e2] [string match "*needs the low-pass*" $e2]
} -result {8.1e+08 2 1 1 1 1}

test bench-12b {the low-pass nulls every LO harmonic and its correction restores an IF bin} -body {
    set p [holif::bench::params tone {}]
    lassign [holif::bench::grid $p] tstep lpf
    lassign $lpf len passes
    set out {}
    foreach f {810e6 1.62e9 4.05e9 8.1e9} {
        lassign [holif::bench::lpf_response $f $len $passes $tstep] hr hi
        lappend out [expr {hypot($hr, $hi) < 1e-12}]
    }
    # at 45 MHz the two passes keep 0.99 and the phase of their delay
    lassign [holif::bench::lpf_response 45e6 $len $passes $tstep] hr hi
    lappend out [format %.4f [expr {hypot($hr, $hi)}]] [format %.4f [expr {-atan2($hi, $hr)/(2*acos(-1)*45e6*$tstep)}]]
} -result {1 1 1 1 0.9899 49.0000}

# Synthetic checks of the phasor estimator itself: a dummy circuit gives the
# tone bench's time grid (same tran, linearize and window), the data vectors
# are written from time in closed form, so every expected phasor is known.
namespace eval synth {
    variable freqs {15e6 20e6 25e6 30e6 35e6 40e6 45e6}
    variable t0 160e-9
    variable tstep 0.1e-9
    variable npts 2000
    # On-grid tones {f amplitude phase_rad}: vi = sum a cos(wt + ph).
    variable tones {{15e6 1e-3 0.4} {20e6 2e-5 -2.0} {30e6 1e-2 0.3} {45e6 3e-4 1.9}}
}
proc synth::expr_of {extra} {
    variable tones
    set terms [lmap t $tones { lassign $t f a ph; format "%g*cos(2*pi*%g*time+%g)" $a $f $ph }]
    join [concat $terms [list $extra]] " + "
}
proc synth::deck {name order extra {meas ""}} {
    variable freqs; variable t0; variable tstep; variable npts
    if {$meas eq ""} { set meas $freqs }
    set dir [scratch bench/synth/$name]
    set lines [holif::bench::dft_lines {vi} $meas $npts $order $t0 $tstep]
    set t "synthetic window\nV1 a 0 0\nR1 a 0 1k\n.control\nset num_threads=1\n"
    append t "stop after [expr {2*$npts}]\ntran $tstep [expr {$t0 + $npts*$tstep}] $t0 $tstep\nlinearize v(a)\n"
    append t "let vi = [expr_of $extra]\n$lines\necho HOLIF_DONE\n.endc\n.end\n"
    list $name [holif::bench::write [file join $dir synth.sp] $t]
}
# Largest phasor error over the bins against the known tones (V).
proc synth::error {res {meas ""}} {
    variable freqs; variable tones
    if {$meas eq ""} { set meas $freqs }
    set worst 0.0
    foreach f $meas {
        set want {0.0 0.0}
        foreach t $tones {
            lassign $t ft a ph
            # x = re cos(wt) - im sin(wt)  =>  re = a cos(ph), im = a sin(ph)
            if {$ft == $f} { set want [list [expr {$a*cos($ph)}] [expr {$a*sin($ph)}]] }
        }
        lassign [dict get $res dft_vi_[format %g $f]] re im
        set e [expr {hypot($re - [lindex $want 0], $im - [lindex $want 1])}]
        set worst [expr {max($worst, $e)}]
    }
    return $worst
}

test bench-13 {least-squares phasor: on-grid tones exact, with and without a cubic drift; the plain DFT is not} -body {
    set order [dict get [holif::bench::params tone {}] detrend]
    # A cubic over the window, 5 mV at its ends: inside the fit's model for
    # any order >= 3, so the tones must come back to the print precision.
    set cubic "5e-3*((time-260e-9)/100e-9)^3 + 2e-3*(time-260e-9)/100e-9 + 1e-3"
    set r [holif::runner::run [list [synth::deck clean $order 0] [synth::deck cubic $order $cubic] \
        [synth::deck cubic0 0 $cubic]] 3]
    # Echo prints six digits: 1e-7 V is ~1e-5 of the largest tone.
    set e1 [synth::error [dict get $r clean]]; set e2 [synth::error [dict get $r cubic]]
    set e0 [synth::error [dict get $r cubic0]]
    puts "  synthetic: tones alone err [format %.2g $e1] V, with cubic [format %.2g $e2] V, plain DFT with cubic [format %.2g $e0] V"
    list [expr {$order >= 3}] [expr {$e1 < 1e-7}] [expr {$e2 < 1e-7}] [expr {$e0 > 1e-5}]
} -result {1 1 1 1}

test bench-14 {least-squares phasor removes a decaying exponential the plain DFT leaks into the bins} -body {
    set order [dict get [holif::bench::params tone {}] detrend]
    # The polyphase's slow mode (~90 ns), 10 mV at the window's start: the
    # rectangular DFT leaks about -20 dB of it into the lowest bins.
    set step "10e-3*exp(-(time-160e-9)/90e-9)"
    set r [holif::runner::run [list [synth::deck exp $order $step] [synth::deck exp0 0 $step]] 2]
    set e [synth::error [dict get $r exp]]; set e0 [synth::error [dict get $r exp0]]
    puts "  synthetic 90 ns step of 10 mV: leak [format %.3g $e] V with detrend $order, [format %.3g $e0] V plain"
    # Detrended: more than 50 dB below the step; plain: within 30 dB of it.
    list [expr {$e < 10e-3*pow(10, -50/20.0)}] [expr {$e0 > 10e-3*pow(10, -30/20.0)}]
} -result {1 1}

# The low-pass before the fit, on the tone bench's grid: LO-rate content at
# the outputs (a carrier and its IF sidebands, as LO2 feedthrough) is
# orthogonal to the IF bins but not to the fit's polynomials.
proc synth::lpf_deck {name lpf extra} {
    variable freqs
    set p [holif::bench::params tone {}]
    lassign [holif::bench::grid $p] ts l
    set t0 160e-9
    set npts [expr {int(round(200e-9/$ts))}]
    set k0 [expr {int(round($t0/$ts))}]
    set n [expr {$k0 + $npts + 1}]
    set dir [scratch bench/synth/$name]
    set t "synthetic window on the tone grid\nV1 a 0 0\nR1 a 0 1k\n.control\nset num_threads=1\n"
    append t "stop after [expr {2*$n}]\ntran $ts [expr {($n-1)*$ts}] 0 $ts\nlinearize v(a)\n"
    append t "let vi = [expr_of $extra]\n"
    if {$lpf} { append t [join [holif::bench::lpf_lines vi {*}$l $n] \n] \n } else { set l {} }
    append t [holif::bench::dft_lines {vi} $freqs $npts [dict get $p detrend] $t0 $ts $k0 $l]
    append t "\necho HOLIF_DONE\n.endc\n.end\n"
    list $name [holif::bench::write [file join $dir synth.sp] $t]
}

test bench-15a {the low-pass takes LO-rate content out before the fit: with it the bins read the tones, without it they do not} -body {
    # 5 mV at LO2 (1.62 GHz) with 2 mV sidebands 30 MHz off, and a 5 mV drift
    set lo "5e-3*cos(2*pi*1.62e9*time+0.3) + 2e-3*cos(2*pi*1.65e9*time) + 2e-3*cos(2*pi*1.59e9*time+1) + 5e-3*exp(-time/90e-9)"
    set r [holif::runner::run [list [synth::lpf_deck lpf 1 $lo] [synth::lpf_deck nolpf 0 $lo]] 2]
    set e [synth::error [dict get $r lpf]]; set e0 [synth::error [dict get $r nolpf]]
    puts "  synthetic LO-rate content: error [format %.3g $e] V with the low-pass, [format %.3g $e0] V without"
    # with: 80 dB under the 5 mV carrier; without: within 70 dB of it
    list [expr {$e < 5e-3*pow(10, -80/20.0)}] [expr {$e0 > 5e-3*pow(10, -70/20.0)}]
} -result {1 1}

test bench-15 {least-squares phasor: a floor run (tones on measured bins, empty neighbours) reads no leakage} -body {
    # The floor run's shape: tones on 15/30/45 MHz measured with the empty
    # image bins between them, plus the drift.  A bin one grid step from a
    # 10 mV tone must read the drift's residue only.
    set order [dict get [holif::bench::params tone {}] detrend]
    set step "10e-3*exp(-(time-160e-9)/90e-9)"
    set r [holif::runner::run [list [synth::deck floor $order $step]] 1]
    set e [synth::error [dict get $r floor] {20e6 25e6 35e6 40e6}]
    puts "  synthetic floor run: leak [format %.3g $e] V into the empty bins (tones up to 10 mV, 10 mV drift)"
    expr {$e < 10e-3*pow(10, -70/20.0)}
} -result 1

test bench-16 {every run of the gain/IRR plan measures the IF bin of each of its tones and the empty bins beside the band} -body {
    set missing {}
    foreach band {low high} {
        foreach form {short full} {
            foreach r [holif::measure::irr_runs $band $form -50] {
                lassign $r tag tones roles
                set meas [lmap x $roles {lindex $x 0}]
                foreach t $tones {
                    set hit 0
                    foreach f $meas {
                        foreach kind {rf im1 im2} {
                            if {abs([holif::measure::rf_of $kind $band $f] - [lindex $t 0]) < 1.0} { set hit 1 }
                        }
                    }
                    if {!$hit} { lappend missing "$tag:[lindex $t 0]" }
                }
                if {[llength [lsearch -all -index 1 $roles probe]] != 2} { lappend missing "$tag: probes" }
            }
        }
    }
    set missing
} -result {}

test bench-16a {the plan: five IF points or more with both edges, one run per band and kind; an unknown kind or form is refused} -body {
    set pts [lmap f [holif::measure::if_points short] {expr {round($f/1e5)/10.0}}]
    set runs [holif::measure::irr_runs low short -50]
    list [expr {[llength $pts] >= 5}] [lindex $pts 0] [lindex $pts end] [lmap r $runs {lindex $r 0}] \
        [catch {holif::measure::irr_runs low short -50 {rf im3}} e] [string match "*unknown tone kind*" $e] \
        [catch {holif::measure::if_points medium} e] [string match "*unknown form*" $e]
} -result {1 15.0 45.0 {low-rf low-im1 low-im2} 1 1 1 1}

# Real simulation: a Monte Carlo sample whose stage-2 switch offset steps
# between the LO-at-rest operating point and the running LO.  The fit at
# the kit's settling time must read what the plain DFT reads once the step
# has decayed (long settle).
test bench-18 {two two-tone levels per band always; the single-tone P1dB levels can be left out} -body {
    set spec [holif::spec::load [file join $::ROOT blocks downconverter spec.tcl]]
    lassign [holif::measure::ip_jobs $spec typ short tag -t18a] j1
    lassign [holif::measure::ip_jobs $spec slow short tag -t18b single 0] j0
    list [llength $j1] [llength $j0] [llength [lsearch -all [lmap j $j0 {lindex $j 0}] *-2t*]]
} -result {8 4 4}

# The plain-DFT reference settles 1 us: a Monte Carlo sample's mismatch
# offsets still drift through the polyphase's slow mode after 500 ns, and a
# plain DFT read there 39.1 dB where the fit read 50.1 dB (CI of 064834a);
# after 1 us 50.21 dB against the fit's 50.11 dB (this test alone, 2026-12-17, before
# commit 2e80c9d).
test bench-17 {MC seed 1000, low band: least-squares phasor at the kit's settle agrees with a plain DFT after 1 us} -body {
    # The wanted gain does not move with the settle (0.00 dB, reports/settle):
    # the long run reads the second images only, against the fit's wanted run.
    lassign [holif::measure::mc_jobs $spec typ 1 1000 tag -fit bands low kinds {rf im2}] jf mf
    lassign [holif::measure::mc_jobs $spec typ 1 1000 tag -long bands low kinds im2 extra {tsettle 1000e-9 tramp 100e-9 detrend 0}] jl ml
    # the long run first, so the two short ones share the other core
    set res [holif::runner::run [concat $jl $jf] 2]
    set w {}
    foreach m [list $mf [dict merge [dict filter $mf key */low-rf] $ml]] {
        set f [holif::measure::irr_figures $res $m]
        lappend w [tcl::mathfunc::min {*}[lmap e [dict get $f low irr2] {lindex $e 1}]]
    }
    lassign $w fit long
    puts "  seed 1000 low: worst IRR2 [format %.2f $fit] dB (fit, settle [dict get $holif::measure::settle short] s) vs [format %.2f $long] dB (plain DFT, 1 us)"
    expr {abs($fit - $long) <= 2.0}
} -result 1

test bench-19 {the tone deck bounds its transient by a count and keeps the window at its settle (points from t = 0)} -body {
    set d [holif::bench::tone_deck $spec typ {meas 30e6 tsettle 80e-9 tramp 60e-9 tmax 12.5e-12} [scratch bench/b]]
    set h [open $d]; set t [read $h]; close $h
    # 280 ns at 12.5 ps: 22 400 points; the bound is four times that plus 1000.
    # The grid is 1/(50 x 810 MHz): the window starts at point 80 ns / 24.69 ps = 3240.
    list [regexp -line {^stop after 90600$} $t] [regexp -line {^tran 2.469\d*e-11 \S+ 0 12.5e-12$} $t] \
         [regexp {mean\(i\(vvdd\)\[3240,11339\]\)} $t] [regexp {let tw = time\[3240,11339\]} $t]
} -result {1 1 1 1}

test bench-20 {source noise (trnoise) needs a seed; the NF runs carry one per band} -body {
    set e [catch {holif::bench::tone_deck $spec typ {meas 30e6 src_noise 100} [scratch bench/n]} msg]
    lassign [holif::measure::noise_jobs $spec typ short bands {low high} tag -t20] jobs
    set seeds {}
    foreach j $jobs {
        if {![string match *ntran [lindex $j 0]]} continue
        lappend seeds [holif::runner::trnoise_seed [lindex $j 1]]
    }
    list $e [string match "*needs a seed*" $msg] $seeds
} -result {1 1 {1001 1002}}

test bench-20 {bias deck: a probe per branch of the spec, the reference source, an unknown parameter refused; the tone solver option} -body {
    set d [holif::bench::bias_deck $spec typ {} [scratch bench/bias1]]
    set h [open $d]; set t [read $h]; close $h
    set n [regexp -all {let i_\w+ = abs\(@n\.xdut\.} $t]
    set src [regexp -line {^Iiref vdd iref 100e-6$} $t]
    # the bias bench has no switch to leave iref open: the fault suite
    # plants that as a patch (tests/cases/faults/iref_open.patch)
    set bad [catch {holif::bench::bias_deck $spec typ {iref_mode open} [scratch bench/bias3]} e]
    set k [holif::bench::tone_deck $spec typ {meas 30e6 solver klu} [scratch bench/klu]]
    set h [open $k]; set tk [read $h]; close $h
    set badsolver [catch {holif::bench::tone_deck $spec typ {meas 30e6 solver nope} [scratch bench/klu2]}]
    list [expr {$n == [dict size [dict get $spec bias branches]]}] $src $bad [string match "*iref_mode*" $e] [regexp {\.options klu method=gear} $tk] $badsolver
} -result {1 1 1 1 1 1}

testsDone
