# A garbled or missing input fails each gate, with a message naming the
# input (file, run, row, column or field): never a pass, a zero or a silent
# skip.  Every input here is made up in a scratch folder under build/; no
# test runs a simulation or a layout tool (the runner's cases feed their
# logs through its same-deck cache, so ngspice never starts).
# Cases that already exist elsewhere and are not repeated here: runner-10
# and runner-11 (a run past its bound, a transient without one), gate-1 (a
# missing or empty value fails every row), datasheet-1 (a missing cell fails
# its row), unmet-2 (a row without a judge, an unknown check), unmet-9b (a
# garbled build/ci_time.tcl), unmet-12 (the reduction proof's judge at its
# limit), fault-outcome-2 (a fault list entry without a
# signature or a patch, an unknown check), fault-judge-1 (a failed run or a
# missing result in the simulation judge).
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require holif::spec
package require holif::datasheet
package require holif::measure
package require holif::signoff
package require holif::hand
package require holif::bias
package require holif::unmet
package require holif::proof
package require holif::runner

set spec [holif::spec::load [file join $::ROOT blocks downconverter spec.tcl]]
# The message of a command that must fail ("NO ERROR: result" when it did not).
proc err {args} {
    if {[catch {uplevel 1 $args} m]} { return $m }
    return "NO ERROR: $m"
}

# The readings a datasheet cell can be garbled into: NaN in the spellings
# ngspice and Tcl print, infinities (1e400 reads as one), an empty or blank
# cell, a word, and a value with its unit glued on.
set garbled {NaN nan -nan inf -Inf 1e400 {} {  } abc 5.2dB {FAILED (x)}}

# ------------------------------------------------------------ row verdicts
test garbled-verdict-1 {every row with a limit: NaN, an infinity either way, a blank, a word or a unit glued on fails, never passes or stops the table} -body {
    set bad {}
    foreach row [holif::spec::rows $spec] {
        if {[holif::spec::field $spec $row limit] eq ""} continue
        set dir [holif::spec::field $spec $row dir]
        set vals $garbled
        # a range row reads an interval: garbled at either end, or one end only
        if {$dir eq "range"} { lappend vals {1.08 NaN} {NaN 1.32} {1.08 inf} {-inf 1.32} {1.08} {1.08 1.32 1.4} }
        foreach v $vals {
            if {[catch {holif::spec::verdict $spec $row $v} got]} { set got "error: $got" }
            if {$got ne "fail"} { lappend bad "$row '$v': $got" }
        }
    }
    set bad
} -result {}

test garbled-verdict-2 {every cell of every row, a row without a limit too: a garbled reading fails the cell naming it; a number or a bound on a row without a limit is info} -body {
    set bad {}
    foreach row [holif::spec::rows $spec] {
        if {[holif::datasheet::over_rows $spec $row]} continue
        foreach v $garbled {
            set cells [holif::datasheet::cells $spec [dict create $row [dict create typ $v]] typ]
            set c [dict get $cells $row typ]
            if {[dict get $c verdict] ne "fail" || ![string match "*($v)*" [dict get $c why]]} { lappend bad "$row '$v': [dict get $c verdict] ([dict get $c why])" }
        }
    }
    # the control: what a row without a limit may read
    set cells [holif::datasheet::cells $spec [dict create p1db {typ -8.1 slow <-15.00 fast {> -10.00}}] {typ slow fast}]
    list $bad [lmap c {typ slow fast} { dict get $cells p1db $c verdict }]
} -result {{} {info info info}}

test garbled-verdict-3 {supply: a garbled supply in a column fails that column by name} -body {
    set out {}
    foreach v {NaN inf {} 1.2V} {
        set cells [holif::datasheet::cells $spec [dict create supply [dict create typ $v]] typ]
        lappend out [dict get $cells supply typ verdict] [string match "missing supply ($v)" [dict get $cells supply typ why]]
    }
    set out
} -result {fail 1 fail 1 fail 1 fail 1}

test garbled-verdict-4 {the table: one garbled column among good ones fails the row, naming row, column and reading; the table is still written} -body {
    set out {}
    foreach {row v} {gain NaN nf inf current 5.2mA p1db NaN iq_gain_err {}} {
        set good [expr {$row eq "gain" ? 9.0 : ($row eq "p1db" ? -8.0 : 1.0)}]
        set meas [dict create $row [dict create typ $good slow $v]]
        if {[catch {holif::datasheet::table $spec $meas {typ slow}} r]} { lappend out "$row: error $r"; continue }
        lassign $r md fails
        set f [lsearch -inline -glob $fails $row:*]
        lappend out [expr {[string match "*slow: missing or not numeric ($v)*" $f] && [regexp "\\| $row \\|\[^\\n\]*FAIL" $md]}]
    }
    set out
} -result {1 1 1 1 1}

# ------------------------------------------------------------ the runner's log
# Logs as a run can leave them: empty, cut in the middle of a line, without
# HOLIF_DONE, with the deck's own error, a line that does not parse, a key
# printed twice, a NaN, an infinity, a unit glued on.
set logs {
    empty       {}
    truncated   "HOLIF idd 8e-3\nHOLIF dft_vi_3e+07 3.2817"
    no_done     "HOLIF idd 8e-3\nHOLIF dft_vi_3e+07 1e-3 2e-3\nNote: Simulation executed from .control section"
    deck_error  "HOLIF idd 8e-3\nHOLIF_ERROR linearised length differs from 4000\nHOLIF_DONE"
    no_value    "HOLIF idd 8e-3\nHOLIF dft_vi_3e+07\nHOLIF_DONE"
    cut_key     "HOLIF idd 8e-3\nHOLIFdft_vi_3e+07 1e-3 2e-3\nHOLIF_DONE"
    twice       "HOLIF idd 8e-3\nHOLIF idd 9e-3\nHOLIF_DONE"
    nan         "HOLIF idd 8e-3\nHOLIF dft_vi_3e+07 nan 2e-3\nHOLIF_DONE"
    neg_nan     "HOLIF idd -nan\nHOLIF_DONE"
    inf         "HOLIF idd 8e-3\nHOLIF dft_vi_3e+07 1e-3 inf\nHOLIF_DONE"
    overflow    "HOLIF idd 1e400\nHOLIF_DONE"
    unit        "HOLIF idd 8mA\nHOLIF_DONE"
    brace       "HOLIF idd \{8e-3\nHOLIF_DONE"
}
set logs_why {
    empty      {the log is empty}
    truncated  {*no HOLIF_DONE line*}
    no_done    {*no HOLIF_DONE line*}
    deck_error {*deck reported an error: HOLIF_ERROR linearised length*}
    no_value   {line 2 does not parse*'HOLIF dft_vi_3e+07'*}
    cut_key    {line 2 does not parse*'HOLIFdft_vi_3e+07 1e-3 2e-3'*}
    twice      {'idd' is printed twice (line 2)}
    nan        {value 'nan' for 'dft_vi_3e+07' is not a number (line 2)}
    neg_nan    {value '-nan' for 'idd' is not a number (line 1)}
    inf        {value 'inf' for 'dft_vi_3e+07' is not a number (line 2)}
    overflow   {value '1e400' for 'idd' is not a number (line 1)}
    unit       {value '8mA' for 'idd' is not a number (line 1)}
    brace      {line 1 does not parse*}
}

test garbled-runner-1 {parse: every garbled log is an error naming its line or what is missing; a whole log parses} -body {
    set d [scratch garbled-runner-1]
    set bad {}
    dict for {name t} $logs {
        spit $d/$name.log $t
        set m [err holif::runner::parse $d/$name.log]
        if {![string match [dict get $logs_why $name] $m]} { lappend bad "$name: $m" }
    }
    spit $d/good.log "HOLIF idd 8e-3\nHOLIF dft_vi_3e+07 1e-3 -2e-3\nHOLIF_DONE\nNote: Simulation executed from .control section\n"
    list $bad [holif::runner::parse $d/good.log]
} -result {{} {idd 8e-3 dft_vi_3e+07 {1e-3 -2e-3}}}

# The same logs through run_partial, as a sign-off reads them: each is put
# in the runner's same-deck cache under its own deck's key, so the runner
# takes it as that deck's log without starting ngspice.
test garbled-runner-2 {run_partial: a garbled log is a failed run naming its deck and its log; a good run beside it keeps its result} -body {
    set d [scratch garbled-runner-2]
    set keep [expr {[info exists ::env(HOLIF_SAME_RUN)] ? $::env(HOLIF_SAME_RUN) : ""}]
    set ::env(HOLIF_SAME_RUN) $d/cache
    file mkdir $d/cache
    set jobs {}
    dict for {name t} [dict merge $logs [dict create good "HOLIF idd 8e-3\nHOLIF_DONE"]] {
        set deck $d/$name/$name.sp
        spit $deck "* garbled-runner-2: $name\n.end\n"
        spit $d/cache/[holif::runner::same_run_key $deck].log $t
        lappend jobs [list $name $deck]
    }
    set rc [catch {holif::runner::run_partial $jobs 2} r]
    set ::env(HOLIF_SAME_RUN) $keep
    if {$rc} { error $r }
    lassign $r res failed
    set bad {}
    dict for {name t} $logs {
        if {![dict exists $failed $name]} { lappend bad "$name: not failed"; continue }
        set m [dict get $failed $name]
        set want "[dict get $logs_why $name] (deck $d/$name/$name.sp, log $d/$name/$name.log)"
        if {![string match $want $m]} { lappend bad "$name: $m" }
        if {[dict exists $res $name]} { lappend bad "$name: has a result" }
    }
    list $bad [dict get $res good]
} -result {{} {idd 8e-3}}

# ------------------------------------------------------------ figures from results
# One wanted-tone run at 30 MHz with its empty bins (gate-12's made-up run).
set tone_res [dict create idd 8e-3 dft_vi_3e+07 {0.01 0} dft_vq_3e+07 {0 -0.01} dft_vrf_2.4e+09 {0.002 0} \
    dft_vi_1e+07 {1e-9 0} dft_vq_1e+07 {1e-9 0} dft_vi_5e+07 {1e-9 0} dft_vq_5e+07 {1e-9 0}]
set tone_meta [dict create band low voc 0.002 rsrc 100 roles {{30e6 rf} {10e6 probe} {50e6 probe}} tones {{2.4e9 0.002 0}}]

test garbled-measure-1 {tone figures: a run without results, a missing current or phasor, a phasor of one value, a NaN in a vector: errors naming the run and the key} -body {
    set out {}
    lappend out [err holif::measure::irr_figures [dict create] [dict create typ/low-rf $tone_meta]]
    foreach {why r} [list \
        no_idd    [dict remove $tone_res idd] \
        nan_idd   [dict replace $tone_res idd NaN] \
        no_pin    [dict remove $tone_res dft_vrf_2.4e+09] \
        short     [dict replace $tone_res dft_vi_3e+07 0.01] \
        nan_vec   [dict replace $tone_res dft_vq_3e+07 {0 NaN}] \
        unit      [dict replace $tone_res dft_vi_1e+07 {1e-9V 0}] \
        empty     {}] {
        lappend out [err holif::measure::irr_figures [dict create typ/low-rf $r] [dict create typ/low-rf $tone_meta]]
    }
    # the control: the whole run gives its figures
    lappend out [format %.2f [dict get [holif::measure::irr_figures [dict create typ/low-rf $tone_res] [dict create typ/low-rf $tone_meta]] current_mA]]
} -result {{holif: run typ/low-rf returned no result} {holif: run typ/low-rf: result lacks 'idd'} {holif: run typ/low-rf: 'idd' reads 'NaN', not a number} {holif: run typ/low-rf: result lacks 'dft_vrf_2.4e+09'} {holif: run typ/low-rf: 'dft_vi_3e+07' reads '0.01', not a phasor of two numbers} {holif: run typ/low-rf: 'dft_vq_3e+07' reads '0 NaN', not a phasor of two numbers} {holif: run typ/low-rf: 'dft_vi_1e+07' reads '1e-9V 0', not a phasor of two numbers} {holif: run typ/low-rf: result lacks 'idd'} 8.00}

# Two two-tone runs at -30 and -20 dBm available per tone, matched input,
# slopes 1 and 3 dB/dB, IM3 60 dB under the tones at the lower level (the
# made-up runs of spec.test's twotone_case): an IIP3 of 0.00 dBm.
proc twotone_made {} {
    set res [dict create]; set meta [dict create]
    foreach p {-30 -20} {
        set voc [expr {sqrt(8.0*100.0*1e-3*pow(10.0, $p/10.0))}]
        set tones [list [list 2.405e9 $voc 0] [list 2.4e9 $voc 45]]
        set l [expr {($p + 30)/10.0}]
        set r [dict create]
        foreach t $tones {
            lassign [holif::measure::voc_phasor $t] re im
            dict set r dft_vrf_[format %g [lindex $t 0]] [list [expr {0.5*$re}] [expr {0.5*$im}]]
        }
        set fund [expr {pow(10.0, (-20.0 + 10.0*$l)/20.0)}]
        set im3 [expr {pow(10.0, (-80.0 + 30.0*$l)/20.0)}]
        foreach o {vi vq} {
            dict set r dft_${o}_2.5e+07 [list $fund 0]; dict set r dft_${o}_3e+07 [list $fund 0]
            dict set r dft_${o}_2e+07 [list $im3 0]; dict set r dft_${o}_3.5e+07 [list $im3 0]
        }
        dict set res r$p $r
        dict set meta r$p [dict create kind twotone band low pin $p voc $voc rsrc 100 tones $tones bins {25e6 30e6 20e6 35e6}]
    }
    list $res $meta
}

test garbled-measure-2 {linearity figures: a NaN at the pins or in an IM3 bin of one two-tone run is an error naming that run} -body {
    lassign [twotone_made] res meta
    set out {}
    foreach {id key v} {r-30 dft_vrf_2.4e+09 {NaN 0} r-20 dft_vq_2e+07 {1e-6} r-20 dft_vi_3.5e+07 {}} {
        set r $res
        dict set r $id $key $v
        lappend out [err holif::measure::ip_figures $r $meta]
    }
    lappend out [err holif::measure::ip_figures [dict remove $res r-20] $meta]
    lappend out [format %.2f [dict get [holif::measure::ip_figures $res $meta] low iip3]]
} -result {{holif: run r-30: 'dft_vrf_2.4e+09' reads 'NaN 0', not a phasor of two numbers} {holif: run r-20: 'dft_vq_2e+07' reads '1e-6', not a phasor of two numbers} {holif: run r-20: 'dft_vi_3.5e+07' reads '', not a phasor of two numbers} {holif: run r-20 returned no result} 0.00}

test garbled-measure-3 {NF: a band missing its device-noise run or its transient, or whose gain is missing or NaN, is an error naming the band, never a part read as 0} -body {
    set meta [dict create s [dict create kind static band high] t [dict create kind tran band high bins {30e6} df 5e6]]
    set res [dict create s {sdev_v2hz 1e-16} t {dft_vi_3e+07 {1e-6 0}}]
    list [err holif::measure::noise_figures [dict remove $res s] $meta {high 10}] \
         [err holif::measure::noise_figures $res [dict remove $meta s] {high 10}] \
         [err holif::measure::noise_figures $res [dict remove $meta t] {high 10}] \
         [err holif::measure::noise_figures $res $meta {high NaN}] \
         [err holif::measure::noise_figures $res $meta {high {}}] \
         [err holif::measure::noise_figures $res $meta {low 10}] \
         [err holif::measure::noise_figures [dict replace $res s {sdev_v2hz nan}] $meta {high 10}] \
         [string is double -strict [dict get [holif::measure::noise_figures $res $meta {high 10}] high nf]]
} -result {{holif: run s returned no result} {holif: NF in the high band: no result of the frozen-LO device noise run} {holif: NF in the high band: no result of the source-noise transient} {holif: NF in the high band: the available-voltage gain at 30 MHz is 'NaN', not a number} {holif: NF in the high band: the available-voltage gain at 30 MHz is '', not a number} {holif: NF in the high band: the available-voltage gain at 30 MHz is 'missing', not a number} {holif: run s: 'sdev_v2hz' reads 'nan', not a number} 1}

test garbled-measure-4 {Monte Carlo: a sample whose runs read no IRR point, or whose run is garbled, is an error naming the seed, never a sample at 1e9 dB} -body {
    set m [dict merge $tone_meta {seed 7}]
    set m2 [dict merge $tone_meta {seed 8}]
    list [err holif::measure::mc_figures [dict create a $tone_res b $tone_res] [dict create a $m b $m2] 30] \
         [err holif::measure::mc_figures [dict create a [dict remove $tone_res idd] b $tone_res] [dict create a $m b $m2] 30]
} -result {{holif: Monte Carlo seed 7: no IRR reading (its runs: a)} {holif: Monte Carlo seed 7: run a: result lacks 'idd'}}

test garbled-measure-5 {the sign-off: runs that return garbled results fail their rows with a cell naming the run and the key; nothing passes} -body {
    set s [dict remove $::spec bias]
    dict set s block garbled-test
    rename holif::runner::run_partial holif::runner::run_partial_kept
    proc holif::runner::run_partial {jobs {nmax ""}} {
        # every run "worked" and printed a current only
        set res [dict create]
        foreach j $jobs { dict set res [lindex $j 0] {idd 8e-3} }
        list $res {}
    }
    set so [dict create form short corners slow mc_n 0 mc_seed 1000 benches {tone} p1db_at {} ip_at {}]
    set rc [catch {holif::signoff::simulate $s $so [list "" $s]} fig]
    rename holif::runner::run_partial {}
    rename holif::runner::run_partial_kept holif::runner::run_partial
    if {$rc} { error $fig }
    set meas [holif::signoff::rows $::spec $fig slow]
    set cells [holif::datasheet::cells $::spec $meas slow]
    list [string match "FAILED (no figure: holif: run slow/*: result lacks 'dft_*" [dict get $meas gain slow]] \
        [lsort -unique [lmap r {current gain irr1 irr2 band_select iq_sequence iq_gain_err iq_phase_err} { dict get $cells $r slow verdict }]]
} -result {1 fail}

# ------------------------------------------------------------ bias check
proc bias_res {} {
    set b [dict get $::spec bias]
    set res [dict create ivdd [expr {2e-3 * [dict get $b supply_min]}]]
    dict for {n d} [dict get $b branches] { lassign [dict get $d band] lo hi; dict set res i_$n [expr {($lo + $hi) / 2 * 1e-6}] }
    return $res
}
test garbled-bias-1 {bias: a missing branch, a NaN, an infinite, an empty or a unit-glued current, a missing or NaN supply current: an error naming the branch or the supply} -body {
    set res [bias_res]
    set out [list [llength [dict get [holif::bias::judge $spec $res] fails]]]
    lappend out [err holif::bias::judge $spec [dict remove $res i_vg1]]
    foreach v {NaN -inf {} 95uA} { lappend out [err holif::bias::judge $spec [dict replace $res i_vg1 $v]] }
    lappend out [err holif::bias::judge $spec [dict remove $res ivdd]] [err holif::bias::judge $spec [dict replace $res ivdd nan]]
} -result {0 {holif: bias: the run read no current for branch 'vg1' (xbias.xmr1) (no 'i_vg1' in its results)} {holif: bias: branch 'vg1' (xbias.xmr1) reads 'NaN' ('i_vg1'), not a number} {holif: bias: branch 'vg1' (xbias.xmr1) reads '-inf' ('i_vg1'), not a number} {holif: bias: branch 'vg1' (xbias.xmr1) reads '' ('i_vg1'), not a number} {holif: bias: branch 'vg1' (xbias.xmr1) reads '95uA' ('i_vg1'), not a number} {holif: bias: the run read no current for the supply current (no 'ivdd' in its results)} {holif: bias: the supply current reads 'nan' ('ivdd'), not a number}}

test garbled-bias-2 {the sign-off's bias check: a run with a NaN branch current stops the sign-off naming the column, the run and the branch} -body {
    set s $::spec
    dict set s block garbled-test
    rename holif::runner::run holif::runner::run_kept
    proc holif::runner::run {jobs {nmax ""}} {
        set r [bias_res]
        dict set r i_ref NaN
        dict create [lindex $jobs 0 0] $r
    }
    set m [err holif::signoff::check_bias [list "" $s] [dict create corners slow]]
    rename holif::runner::run {}
    rename holif::runner::run_kept holif::runner::run
    set m
} -result {holif: bias check at slow (run slow/bias): holif: bias: branch 'ref' (xbias.xmnref) reads 'NaN' ('i_ref'), not a number}

# ------------------------------------------------------------ hand analysis
test garbled-hand-1 {hand against simulation: a NaN, an infinity, an empty or a garbled reading on either side is an error naming the side, the reading and the point} -body {
    set out {}
    foreach {sim hand} {NaN 40 40 nan inf 40 40 -Inf {} 40 40 38dB} {
        lappend out [err holif::hand::agrees $sim $hand "0/0 low irr1 3e7"]
    }
    lappend out [holif::hand::agrees 40 41.5 x]
} -result {{holif: hand against simulation at 0/0 low irr1 3e7: the simulated IRR 'NaN' is not a number} {holif: hand against simulation at 0/0 low irr1 3e7: the hand IRR 'nan' is not a number} {holif: hand against simulation at 0/0 low irr1 3e7: the simulated IRR 'inf' is not a number} {holif: hand against simulation at 0/0 low irr1 3e7: the hand IRR '-Inf' is not a number} {holif: hand against simulation at 0/0 low irr1 3e7: the simulated IRR '' is not a number} {holif: hand against simulation at 0/0 low irr1 3e7: the hand IRR '38dB' is not a number} 1}

# ------------------------------------------------------------ settle proof
test garbled-settle-1 {the settle comparison: a NaN, a word, a unit glued on, a quantity on one side only are named as not compared (nonnumeric), never a small difference} -body {
    set a {gain 5.10 irr1 {> 50.00} {low vi IM3 at -30 dBm} -80.0 {low vi fund slope} 1.00}
    set b {gain 5.12 irr1 {> 49.00} {low vi IM3 at -30 dBm} -80.02 {low vi fund slope} 1.001}
    lassign [holif::proof::settle_compare $a $b] rows worst
    set out [list [lsort [dict keys $worst]] [format %.3f [dict get $worst figure]]]
    foreach {k va vb} {gain NaN 5.12 gain 5.10 nan gain REJECTED 5.12 {low vi IM3 at -30 dBm} -80dB -80.02 irr1 {> NaN} {> 49.00}} {
        set x $a; set y $b
        dict set x $k $va; dict set y $k $vb
        lassign [holif::proof::settle_compare $x $y] rows w
        lappend out [dict get $w nonnumeric]
    }
    lassign [holif::proof::settle_compare $a [dict remove $b gain]] rows w
    lappend out [dict get $w nonnumeric]
    lassign [holif::proof::settle_compare [dict remove $a gain] $b] rows w
    lappend out [dict get $w nonnumeric]
    lassign [holif::proof::settle_compare {} {}] rows w
    lappend out [dict get $w nonnumeric]
} -result {{figure im3 slope} 0.020 {{gain ('NaN' against '5.12')}} {{gain ('5.10' against 'nan')}} {{gain ('REJECTED' against '5.12')}} {{low vi IM3 at -30 dBm ('-80dB' against '-80.02')}} {{irr1 ('> NaN' against '> 49.00')}} {{gain (not in the reference)}} {{gain (not in the form's run)}} {{no quantities (0 against 0)}}}

# The committed settle proof's judge (holif::unmet::check_iip3_settle) on
# garbled copies of the committed result.
test garbled-settle-2 {the settle proof's judge: an empty or untabled result, a NaN difference, a field missing or with a unit, a nonnumeric comparison: unmet naming the file and the field} -body {
    set d [scratch garbled-settle-2]
    set good [slurp [file join $::ROOT reports settle settle_result.tcl]]
    set f $d/reports/settle/settle_result.tcl
    spit $f $good
    set out [list [lindex [holif::unmet::check_iip3_settle [dict create root $d]] 0]]
    set r [holif::unmet::read_record $f]
    foreach {how t} [list \
        empty     "# only a comment\n" \
        untabled  "short \{settle 120e-9\n" \
        nan       [dict replace $r short [dict replace [dict get $r short] slow [dict replace [dict get $r short slow] figure NaN]]] \
        unit      [dict replace $r short [dict replace [dict get $r short] fast [dict replace [dict get $r short fast] im3 0.007dB]]] \
        no_im3    [dict replace $r full [dict replace [dict get $r full] slow [dict remove [dict get $r full slow] im3]]] \
        settle    [dict replace $r short [dict replace [dict get $r short] settle NaN]] \
        compared  [dict replace $r short [dict replace [dict get $r short] slow [dict replace [dict get $r short slow] nonnumeric {{gain ('NaN' against '5.12')}}]]]] {
        spit $f $t
        lappend out $how {*}[holif::unmet::check_iip3_settle [dict create root $d]]
    }
    set out
} -result {met empty unmet {*/build/tests/garbled-settle-2/reports/settle/settle_result.tcl is empty} untabled unmet {*/build/tests/garbled-settle-2/reports/settle/settle_result.tcl is not a well-formed table: *} nan unmet {reports/settle/settle_result.tcl: short form at slow: figure is 'NaN', not a number} unit unmet {reports/settle/settle_result.tcl: short form at fast: im3 is '0.007dB', not a number} no_im3 unmet {reports/settle/settle_result.tcl: full form at slow: im3 is 'missing', not a number} settle unmet {reports/settle/settle_result.tcl: short form: the proof's settle is 'NaN', not a number} compared unmet {reports/settle/settle_result.tcl: short form at slow: a figure was a bound or rejected ({gain ('NaN' against '5.12')})}} -match glob

# ------------------------------------------------------------ reduction proof
# Tone figures of one view: gain_iq, irr1_iq, irr2_iq at two IF points, both bands.
proc view_fig {g} {
    set t [dict create]
    foreach band {low high} {
        dict set t $band gain_iq [list [list 15e6 $g $g] [list 30e6 $g $g]]
        foreach k {irr1_iq irr2_iq} { dict set t $band $k [list [list 15e6 40 80 41 80] [list 30e6 40 80 41 80]] }
    }
    return $t
}
test garbled-reduction-1 {the reduction comparison: a view without a band, a point missing, a NaN or a word in a reading stop the proof naming the view, band, IF and figure} -body {
    set fig [dict create unreduced [view_fig 5.0] kit [view_fig 5.05] schematic [view_fig 8.0]]
    lassign [holif::proof::reduction_compare $fig] rows worst worst_at
    set out [list [format %+.2f [dict get $worst kit]] [dict get $worst_at kit] [llength $rows]]
    set k [dict get $fig kit]
    foreach {how kf} [list \
        no_band   [dict remove $k high] \
        no_point  [dict replace $k low [dict replace [dict get $k low] irr2_iq [lrange [dict get $k low irr2_iq] 0 0]]] \
        nan       [dict replace $k high [dict replace [dict get $k high] gain_iq {{15e6 NaN 5} {30e6 5 5}}]] \
        word      [dict replace $k low [dict replace [dict get $k low] irr1_iq {{15e6 40 80 FLOOR 80} {30e6 40 80 41 80}}]] \
        short     [dict replace $k low [dict replace [dict get $k low] irr1_iq {{15e6 40} {30e6 40 80 41 80}}]]] {
        lappend out $how [err holif::proof::reduction_compare [dict replace $fig kit $kf]]
    }
    lappend out ref [err holif::proof::reduction_compare [dict remove $fig unreduced]]
    lappend out alone [err holif::proof::reduction_compare [dict create unreduced [view_fig 5.0]]]
} -result {+0.05 {low 15.0 MHz gain I} 48 no_band {holif: reduction: the kit view has no high-band gain_iq} no_point {holif: reduction: the kit view's low-band irr2_iq has no point at 30 MHz} nan {holif: reduction: high 15.0 MHz gain I of the kit view reads 'NaN', not a number} word {holif: reduction: low 15.0 MHz IRR1 Q of the kit view reads 'FLOOR', not a number} short {holif: reduction: low 15.0 MHz IRR1 Q of the kit view reads '', not a number} ref {holif: reduction: no figures of the unreduced view} alone {holif: reduction: no view to compare with the unreduced view}}

test garbled-reduction-2 {the reduction proof's judge: an empty or untabled result, no worst of the kit, a NaN or a unit: unmet naming the file and the field} -body {
    set d [scratch garbled-reduction-2]
    set f $d/reports/rcx/reduction_result.tcl
    set out {}
    foreach {how t} {
        empty    "# written by reports/rcx/reduction.tcl\n"
        untabled "corner typ worst_db \{kit 0.05\n"
        no_kit   "corner typ worst_db {x10 0.05} worst_at {x10 {low 15.0 MHz gain I}}"
        no_worst "corner typ worst_at {kit {low 15.0 MHz gain I}}"
        nan      "corner typ worst_db {kit NaN} worst_at {kit {low 15.0 MHz gain I}}"
        unit     "corner typ worst_db {kit 0.05dB} worst_at {kit {low 15.0 MHz gain I}}"
        no_where "corner typ worst_db {kit 0.05}"
        good     "corner typ worst_db {kit 0.05} worst_at {kit {low 15.0 MHz gain I}}"
    } {
        spit $f $t
        lappend out $how {*}[holif::unmet::check_rc_reduction [dict create root $d]]
    }
    set out
} -match glob -result {empty unmet {*/build/tests/garbled-reduction-2/reports/rcx/reduction_result.tcl is empty} untabled unmet {*/build/tests/garbled-reduction-2/reports/rcx/reduction_result.tcl is not a well-formed table: *} no_kit unmet {reports/rcx/reduction_result.tcl holds no worst_db of the kit's reduction} no_worst unmet {reports/rcx/reduction_result.tcl holds no worst_db of the kit's reduction} nan unmet {reports/rcx/reduction_result.tcl: worst_db kit is 'NaN', not a number} unit unmet {reports/rcx/reduction_result.tcl: worst_db kit is '0.05dB', not a number} no_where unmet {reports/rcx/reduction_result.tcl: no worst_at of the kit's reduction} good met *}

# ------------------------------------------------------------ the unmet list
test garbled-unmet-1 {the list: a row that is not a table of fields, an unknown judge, a judge with too few or too many arguments, an empty field: refused naming the row} -body {
    set d [scratch garbled-unmet-1]
    set base {item x view - corner - best x limit x issue 1 reason x}
    set out {}
    foreach row [list \
        {x item} \
        {x {}} \
        [list x [dict merge $base {judge {bogus a}}]] \
        [list x [dict merge $base {judge {fault iref_open}}]] \
        [list x [dict merge $base {judge {cell schematic gain}}]] \
        [list x [dict merge $base {judge {block}}]] \
        [list x [dict merge $base {judge {fullform extra}}]] \
        [list x [dict merge $base {judge fullform limit {}}]] \
        [list x [dict remove [dict merge $base {judge fullform}] reason]]] {
        spit $d/u.tcl $row
        lappend out [err holif::unmet::load $d/u.tcl]
    }
    set out
} -match glob -result {{*row 'x' is not a table of fields*} {*row 'x' is not a table of fields*} {holif: unmet row 'x' has judge 'bogus' *} {holif: unmet row 'x': judge 'fault iref_open' takes 2 argument(s) after 'fault'} {holif: unmet row 'x': judge 'cell schematic gain' takes 3 argument(s) after 'cell'} {holif: unmet row 'x': judge 'block' takes 1 argument(s) after 'block'} {holif: unmet row 'x': judge 'fullform extra' takes 0 argument(s) after 'fullform'} {holif: unmet row 'x' has an empty 'limit'} {holif: unmet row 'x' lacks 'reason'}}

# The sign-off's verdicts (build/<block>/signoff/verdicts.tcl) as the unmet
# list reads them (holif::unmet::context, and through it holif unmet and
# tests/signoff.test): made-up files for a block of the test's own.
set vgood {
    schematic {columns {typ slow} fails {{gain: worst 4.9}} cells {gain {typ {value 8 verdict pass why {}} slow {value 4.9 verdict fail why x}}}}
    layout {columns {drc lvs} fails {}}
}
set vblock garbled-test
set vfile [file join $::ROOT build $vblock signoff verdicts.tcl]
test garbled-unmet-2 {the verdicts file: empty, untabled, a view, row or cell broken, a verdict word garbled or missing: an error naming the file, view, row, column and field; a whole file is read} -body {
    file delete -force [file join $::ROOT build $vblock]
    spit $vfile $vgood
    set ctx [holif::unmet::context $vblock]
    set r [dict create judge {cell schematic gain slow} form short view schematic corner slow]
    set out [list [lindex [holif::unmet::judge $r $ctx] 0]]
    foreach t [list \
        "# cut before its first line\n" \
        "schematic \{columns {typ} cells \{gain" \
        [dict replace $vgood schematic [dict replace [dict get $vgood schematic] cells {gain {slow {value 4.9 verdict pas why x}}}]] \
        [dict replace $vgood schematic [dict replace [dict get $vgood schematic] cells {gain {slow {value 4.9 why x}}}]] \
        [dict replace $vgood schematic [dict replace [dict get $vgood schematic] cells {gain {slow {value 4.9 verdict {} why x}}}]] \
        [dict replace $vgood schematic [dict replace [dict get $vgood schematic] cells {gain slow}]] \
        [dict replace $vgood schematic [dict remove [dict get $vgood schematic] cells]] \
        [dict replace $vgood schematc [dict get $vgood schematic]] \
        [dict create layout {columns {drc lvs}}]] {
        spit $vfile $t
        lappend out [string map [list $vfile F] [err holif::unmet::context $vblock]]
    }
    file delete -force [file join $::ROOT build $vblock]
    set out
} -match glob -result {unmet {holif: F is empty} {holif: F is not a well-formed table: *} {holif: F: view 'schematic', row 'gain', column 'slow' has verdict 'pas' (pass, fail, info, n/r, skip)} {holif: F: view 'schematic', row 'gain', column 'slow' lacks 'verdict'} {holif: F: view 'schematic', row 'gain', column 'slow' has verdict '' (pass, fail, info, n/r, skip)} {holif: F: view 'schematic', row 'gain' is not a table of columns} {holif: F: view 'schematic' lacks 'cells'} {holif: F: unknown view 'schematc' (schematic, extracted, layout)} {holif: F: view 'layout' lacks 'fails'}}

test garbled-unmet-3 {holif unmet on a garbled verdicts file exits 1 naming the file (what .ci/run counts as a failure)} -body {
    file delete -force [file join $::ROOT build $vblock]
    spit $vfile [dict replace $vgood schematic [dict replace [dict get $vgood schematic] cells {gain {slow {value 4.9 verdict pas why x}}}]]
    set rc [catch {exec tclsh [file join $::ROOT bin holif] unmet --block $vblock 2>@1} m]
    file delete -force [file join $::ROOT build $vblock]
    list $rc [string match "*$vfile: view 'schematic', row 'gain', column 'slow' has verdict 'pas'*" $m]
} -result {1 1}

test garbled-unmet-4 {the fault suite's results as the unmet list reads them: empty, untabled, an entry short of its fields or with an unknown outcome: an error naming the file and the entry} -body {
    set f [file join $::ROOT build $vblock faults results.tcl]
    set out {}
    foreach t {
        "\n"
        "ppf_r30/irr2 \{fail fail caught"
        "ppf_r30/irr2 {fail fail caught}"
        "ppf_r30/irr2 {fail fail cought x}"
        "ppf_r30 {fail fail caught x}"
    } {
        file delete -force [file join $::ROOT build $vblock]
        spit $f $t
        lappend out [string map [list $f F] [err holif::unmet::context $vblock]]
    }
    file delete -force [file join $::ROOT build $vblock]
    set out
} -match glob -result {{holif: F is empty} {holif: F is not a well-formed table: *} {holif: F: entry 'ppf_r30/irr2' is not {expect observed outcome detail}} {holif: F: entry 'ppf_r30/irr2' has outcome 'cought'} {holif: F: entry 'ppf_r30' is not NAME/CHECK}}

# The judges that read figures and the layout summary (build/<block>/
# signoff/figures.tcl, build/<block>/layout/summary.tcl) and a cell's value.
test garbled-unmet-5 {the list's judges: an IR drop or EM ratio of NaN, -inf or with a unit, a limit missing or NaN, a NaN slope, a NaN cell value: unmet (never met, never a Tcl error), naming what they read} -body {
    set out {}
    foreach {v lim} {3 10 NaN 10 -inf 10 12mV 10 3 NaN 3 {}} {
        set ctx [dict create root $::ROOT layout [dict create ir_drop_mV $v ir_limit_mV $lim em_ratio $v em_limit $lim]]
        lappend out [holif::unmet::check_ir_drop $ctx] [lindex [holif::unmet::check_em $ctx] 0]
    }
    set ip {low {im3_slope NaN fund_slope 1.0}}
    lappend out [holif::unmet::check_im3_slope [dict create root $::ROOT figures [dict create slow [dict create ip $ip]]]]
    set v {schematic {columns slow fails {} cells {gain {slow {value NaN verdict fail why {missing or not numeric (NaN)}}}}}}
    lappend out [holif::unmet::judge [dict create judge {cell schematic gain slow} form short] [dict create root $::ROOT verdicts $v]]
} -result {{met {supply drop (mV, limit 10): 3}} met {unmet {supply drop (mV, limit 10): NaN}} unmet {unmet {supply drop (mV, limit 10): -inf}} unmet {unmet {supply drop (mV, limit 10): 12mV}} unmet {unmet {supply drop (mV, limit NaN): 3}} unmet {unmet {supply drop (mV, limit ): 3}} unmet {unmet {slow low: no im3_slope ('NaN' in figures.tcl)}} {unmet {fail NaN}}}

# ------------------------------------------------------------ the fault suite
source [file join $::ROOT tests faults suite.tcl]

test garbled-fault-1 {the fault list: an unknown expectation, a gain move that is not a positive number, an empty signature: refused naming the fault and the check} -body {
    set d [scratch garbled-fault-1]
    spit $d/faults/x.patch "# DELIBERATE TEST BUG\n"
    set out {}
    foreach entry {
        {x {what x patch x.patch run sim checks {irr2 {maybe {irr2 *}}}}}
        {x {what x patch x.patch run sim checks {irr2 {caught {irr2 *}}}}}
        {x {what x patch x.patch run sim checks {gain_moved {fail {gain moved *}}}}}
        {x {what x patch x.patch run sim checks {gain_moved {-1 {gain moved *}}}}}
        {x {what x patch x.patch run sim checks {gain_moved {NaN {gain moved *}}}}}
        {x {what x patch x.patch run {layout clean} checks {netgen_lvs {propery {*property*}}}}}
        {x {what x patch x.patch run sim checks {irr2 {fail {}}}}}
    } {
        spit $d/f.tcl $entry
        lappend out [err faultsuite::load $d/f.tcl]
    }
    set out
} -result {{holif: fault 'x': check 'irr2' expects 'maybe' (fail, property or pass)} {holif: fault 'x': check 'irr2' expects 'caught' (fail, property or pass)} {holif: fault 'x': check gain_moved expects 'fail' (a move in dB, a positive number)} {holif: fault 'x': check gain_moved expects '-1' (a move in dB, a positive number)} {holif: fault 'x': check gain_moved expects 'NaN' (a move in dB, a positive number)} {holif: fault 'x': check 'netgen_lvs' expects 'propery' (fail, property or pass)} {holif: fault 'x': check 'irr2' has an empty signature}}

test garbled-fault-2 {the judge's file as the suite reads it: missing, garbled, a check missing or with a verdict not pass/fail/error: each check an error naming the file} -body {
    set d [scratch garbled-fault-2]
    set out {}
    set checks {irr2 band_select}
    lappend out [faultsuite::read_judged $d/none.tcl $checks]
    foreach t {
        "checks \{irr2 \{fail"
        "figures {}"
        "checks {irr2 {fail {irr2 20.0 dB against >= 35} x}}"
        "checks {irr2 {caught {irr2 20.0 dB against >= 35} x} band_select {pass s}}"
        "checks {irr2 {fail {irr2 20.0 dB against >= 35} x} band_select {pass s d}}"
    } {
        spit $d/judged.tcl $t
        lappend out [string map [list $d/judged.tcl J] [faultsuite::read_judged $d/judged.tcl $checks]]
    }
    set out
} -result [list \
    [list irr2 [list error "" "the judge wrote no [file join [file join $::ROOT build tests garbled-fault-2] none.tcl]"] band_select [list error "" "the judge wrote no [file join $::ROOT build tests garbled-fault-2 none.tcl]"]] \
    {irr2 {error {} {J is garbled (no table of checks)}} band_select {error {} {J is garbled (no table of checks)}}} \
    {irr2 {error {} {J is garbled (no table of checks)}} band_select {error {} {J is garbled (no table of checks)}}} \
    {irr2 {fail {irr2 20.0 dB against >= 35} x} band_select {error {} {J has no verdict of check 'band_select'}}} \
    {irr2 {error {} {J: check 'irr2' reads 'caught {irr2 20.0 dB against >= 35} x', not {pass|fail|error signature detail}}} band_select {error {} {J: check 'band_select' reads 'pass s', not {pass|fail|error signature detail}}}} \
    {irr2 {fail {irr2 20.0 dB against >= 35} x} band_select {pass s d}}]

test garbled-fault-2b {the list of runs a tree's sim.tcl wrote, as the suite reads it: missing, garbled, without jobs or with a job that is not {id deck}: an error naming the file; a good list is read} -body {
    set d [scratch garbled-fault-2b]
    set out [list [err faultsuite::jobs_of $d/none.tcl]]
    foreach t {"jobs \{\{a" "meta {}" "jobs {{a b c}}" "jobs {{typ/x /d/x.sp} {typ/y /d/y.sp}} meta {}"} {
        spit $d/jobs.tcl $t
        if {[catch {faultsuite::jobs_of $d/jobs.tcl} m]} { lappend out [string map [list $d/ D/] $m] } else { lappend out [list ok $m] }
    }
    set out
} -result {{* is missing (no list of jobs)} {D/jobs.tcl is garbled (no list of jobs)} {D/jobs.tcl is garbled (no list of jobs)} {D/jobs.tcl is garbled (a job 'a b c' is not {id deck})} {ok {{typ/x /d/x.sp} {typ/y /d/y.sp}}}} -match glob

test garbled-fault-3 {the simulation judge: a results or jobs file that is empty, garbled or without its tables stops it naming the file (the suite then makes every check an error)} -body {
    set d [scratch garbled-fault-3]
    set out {}
    foreach {jobs results} {
        {jobs {} meta {bias typ-fx/bias}} ""
        {jobs {} meta {bias typ-fx/bias}} "values \{typ-fx/bias \{ivdd 1"
        {jobs {} meta {bias typ-fx/bias}} "values {}"
        {jobs {} meta {bias typ-fx/bias}} "values {} failed oops"
        "jobs {} meta \{bias" "values {} failed {}"
    } {
        spit $d/jobs.tcl $jobs
        spit $d/results.tcl $results
        set rc [catch {exec tclsh [file join $::ROOT tests faults sim.tcl] judge downconverter fx {bias_stop {fail *}} $d/results.tcl "" $d/judged.tcl 2>@1} m]
        lappend out $rc [string map [list $d/ D/] [lindex [split $m \n] 0]]
    }
    set out
} -result {1 {D/results.tcl is empty} 1 {D/results.tcl is garbled (not a table)} 1 {D/results.tcl has no table 'failed'} 1 {D/results.tcl has no table 'failed'} 1 {D/jobs.tcl is garbled (not a table)}}

test garbled-fault-4 {a fault whose patch file is missing is an error naming it, before any copy} -body {
    set p [file join $::ROOT build tests garbled-fault-4 none.patch]
    lassign [faultsuite::copy_tree garbled_fault_4 $p] st why
    list $st $why [file exists [file join $::ROOT build downconverter faults garbled_fault_4]]
} -result [list error "patch [file join $::ROOT build tests garbled-fault-4 none.patch] is missing" 0]

# The layout checks' record (tests/faults/layout.tcl writes
# build/<block>/faultcheck/check.tcl in each tree) as the suite reads it.
test garbled-fault-5 {a check's verdict that is empty, garbled or another word is an error of the suite, never a catch; a garbled layout record leaves every check an error naming the file} -body {
    set out [lmap v {{} FAIL failed caught {fail x}} { faultsuite::outcome fail {*} $v {anything} }]
    set tree [scratch garbled-fault-5]
    set cf [file join $tree build downconverter faultcheck check.tcl]
    foreach t [list "results \{netgen \{fail" "signature {}" "results {netgen {fail {x}}}"] {
        spit $cf $t
        set ch [open /dev/null]
        set r [faultsuite::finish $ch $tree]
        lappend out [string map [list $cf F] [dict get $r error]] [dict get $r results]
    }
    set out
} -result {error error error error error {F is garbled (no table of results)} {} {F is garbled (no table of results)} {} {} {netgen {fail {x}}}}

# ------------------------------------------------------------ the test harness
test garbled-harness-1 {tests/all.tcl: a test file with a test after its testsDone (run, but uncounted by tcltest) is a failure naming the file; a file that ends with it is not} -body {
    set out {}
    set body "source \[file join \[file dirname \[file normalize \[info script\]\]\] common.tcl\]\ntest ok-1 {x} -body {expr 1} -result 1\n"
    foreach {name tail} {good "" late "test late-1 {x} -body {expr 1} -result 2\n"} {
        set d [scratch garbled-harness-1-$name]
        file mkdir $d/tests
        file copy [file join $::ROOT tests all.tcl] [file join $::ROOT tests common.tcl] $d/tests
        file link -symbolic $d/lib [file join $::ROOT lib]
        spit $d/tests/$name.test "${body}testsDone\n$tail"
        set rc [catch {exec tclsh $d/tests/all.tcl 2>@1} o]
        regexp {(\d+ passed, \d+ failed, \d+ skipped)} $o -> summary
        lappend out $name $rc $summary [regexp "$name.test does not end with its one testsDone" $o]
    }
    set out
} -result {good 0 {1 passed, 0 failed, 0 skipped} 0 late 1 {1 passed, 1 failed, 0 skipped} 1}

testsDone
