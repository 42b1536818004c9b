# Worst, least and greatest values in both orders, and one failing item
# among passing ones (issue 25, parts 1 and 2, simulation side).  Every
# pick of a worst value that is judged or printed is fed unequal inputs in
# both orders, so a min and a max that trade places turn a test red; every
# check over several items (columns, views, bands, IF points, outputs, bias
# branches, samples, unmet rows) is fed one item just past its limit among
# passing ones and must fail naming that item.  Pure logic on made-up
# figures: no simulation.
#
# Picks held elsewhere, not repeated here (tests/spec.test): gate-14b (IIP3
# the worse output, either order), gate-16b (P1dB the worse output, either
# order), gate-21 (the sequence's worst |deviation| over the points, either
# order), gate-22 (the signed I/Q phase error, either band order), gate-23
# (matched in both bands, either band failing), gate-12b (IRR read at the
# worse output, I worse), gate-5 (the supply's column failing at 1.08 or
# 1.32 V).
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require holif::spec
package require holif::datasheet
package require holif::measure
package require holif::signoff
package require holif::hand
package require holif::bias
package require holif::unmet
package require holif::report

# The block's table, kept to what a row's verdict reads (unit, dir, limit,
# and where a row is judged): the tests build specs from these fields only.
set spec [holif::spec::load [file join $::ROOT blocks downconverter spec.tcl]]
set tspec [dict create block downconverter rows [dict map {n r} [dict get $spec rows] {dict filter $r key unit dir limit at bench sample_min}]]
proc lim {row} { dict get $::tspec rows $row limit }

# A column's tone figures, every row passing with margin: gain 8 dB, IRR
# 50 dB (floors at 200), I/Q on the wanted sequence (Q/I 0.1 dB, -90 deg)
# at 15, 30 and 45 MHz in both bands.  args: {band key value} overrides.
proc tfig {args} {
    set t [dict create current_mA 8.0]
    foreach band {low high} {
        set iq [dict create]
        foreach f {15e6 30e6 45e6} { dict set iq [holif::measure::fkey $f] {0.1 -90.0} }
        set irr_iq {{15e6 50 200 50 200} {30e6 50 200 50 200} {45e6 50 200 50 200}}
        dict set t $band [dict create gain {{15e6 8} {30e6 8} {45e6 8}} irr1 {{15e6 50 200} {30e6 50 200} {45e6 50 200}} \
            irr2 {{15e6 50 200} {30e6 50 200} {45e6 50 200}} iq $iq zin [list [list [dict get [holif::irr::plan $band 30e6] rf] 100 0]] \
            gain_iq {{15e6 8 8} {30e6 8 8} {45e6 8 8}} gain_av {{15e6 13} {30e6 13} {45e6 13}} irr1_iq $irr_iq irr2_iq $irr_iq]
    }
    foreach {band key v} $args { dict set t $band $key $v }
    # per-output figures in step with the worse-output ones unless given:
    # I the worse output (Q 0.5 dB more gain, 1 dB more IRR)
    set given [lmap {band key v} $args {list $band $key}]
    foreach band {low high} {
        if {[list $band gain_iq] ni $given} {
            dict set t $band gain_iq [lmap e [dict get $t $band gain] {list [lindex $e 0] [lindex $e 1] [expr {[lindex $e 1] + 0.5}]}]
        }
        foreach k {irr1 irr2} {
            if {[list $band ${k}_iq] ni $given} {
                dict set t $band ${k}_iq [lmap e [dict get $t $band $k] {lassign $e f v fl; list $f $v $fl [expr {$v + 1}] $fl}]
            }
        }
    }
    return $t
}
# Replace the point at f of a {f x ...} list.
proc at {pts f args} { lmap e $pts { expr {[lindex $e 0] == $f ? [list $f {*}$args] : $e} } }
# A column's rows from its tone figures: {meas where}.
proc tone_rows {t {col typ}} {
    set meas [holif::signoff::rows $::tspec [dict create $col [dict create planned tone tone $t]] $col]
    list $meas [holif::signoff::where_for $meas]
}
proc tone_value {t row} { format %.2f [dict get [lindex [tone_rows $t] 0] $row typ] }
# The failure lines of one column judged on tone figures t.
proc tone_fails {t {col slow}} {
    lassign [tone_rows $t $col] meas where
    set rows [dict keys [dict get $::tspec rows]]
    # this column's tone rows only (the rest of the table is not made up here)
    set m [dict filter $meas key current gain irr1 irr2 band_select iq_sequence]
    lindex [holif::datasheet::table [dict create rows [dict filter [dict get $::tspec rows] key {*}[dict keys $m]]] $m $col $where] 1
}

# ================================================ part 1: both orders
test worst-1 {datasheet::worst: min the least, max the greatest, eq the larger magnitude with its sign, range both ends, in either order} -body {
    set out {}
    foreach vals {{4.2 9.1} {9.1 4.2}} { foreach d {min max} { lappend out [holif::datasheet::worst $d $vals] } }
    foreach vals {{0.3 -0.5} {-0.5 0.3} {0.5 -0.3} {-0.3 0.5}} { lappend out [holif::datasheet::worst eq $vals] }
    foreach vals {{1.2 1.08 1.32} {1.32 1.2 1.08}} { lappend out [holif::datasheet::worst range $vals] }
    set out
} -result {4.2 9.1 4.2 9.1 -0.5 -0.5 0.5 0.5 {1.08 1.32} {1.08 1.32}}

test worst-1b {an eq row with a limit: the worst is the column furthest from the limit, either side, in either order (the largest magnitude hid 0.59 behind 0.6)} -body {
    list [holif::datasheet::worst eq {0.6 0.59 0.6} 0.6] [holif::datasheet::worst eq {0.59 0.6 0.6} 0.6] \
         [holif::datasheet::worst eq {0.62 0.59} 0.6] [holif::datasheet::worst eq {0.59 0.62} 0.6] [holif::datasheet::worst eq {0.3 -0.5}]
} -result {0.59 0.59 0.62 0.62 -0.5}

test worst-2 {datasheet::pick: the index of the least, the greatest, the largest magnitude, in either order} -body {
    set out {}
    foreach vals {{3 -7 5} {5 -7 3} {-7 3 5}} { foreach d {min max abs eq} { lappend out [holif::datasheet::pick $d $vals] } }
    lappend out [catch {holif::datasheet::pick range {1 2}}]
} -result {1 2 1 1 1 0 1 1 0 2 0 0 1}

test worst-3 {datasheet::worst_printed (rows without a limit): bounds ordered by their numbers, in either order} -body {
    set out {}
    foreach vals {{-8 <-15} {<-15 -8} {>-10 -12} {-12 >-10}} {
        lappend out [holif::datasheet::worst_printed min $vals] [holif::datasheet::worst_printed max $vals]
    }
    set out
} -result {<-15 -8 <-15 -8 -12 >-10 -12 >-10}

test worst-4 {gain: the least over the IF points and over the bands, in either order, and where it sits} -body {
    set out {}
    foreach {band pts} {low {{15e6 6} {30e6 8} {45e6 9}} low {{15e6 9} {30e6 8} {45e6 6}} low {{15e6 8} {30e6 8} {45e6 8}}} {
        set t [tfig $band gain $pts high gain {{15e6 7} {30e6 7} {45e6 7}}]
        lassign [tone_rows $t] m w
        lappend out [format %.2f [dict get $m gain typ]] [dict get $w gain typ]
    }
    # the lower band second, then first
    lassign [tone_rows [tfig high gain {{15e6 8} {30e6 6.5} {45e6 8}}]] m w
    lappend out [dict get $m gain typ] [dict get $w gain typ]
    lassign [tone_rows [tfig low gain {{15e6 8} {30e6 6.5} {45e6 8}}]] m w
    lappend out [dict get $m gain typ] [dict get $w gain typ]
} -result {6.00 {low band, 15 MHz, I} 6.00 {low band, 45 MHz, I} 7.00 {high band, 15 MHz, I} 6.5 {high band, 30 MHz, I} 6.5 {low band, 30 MHz, I}}

test worst-5 {IRR1 and IRR2: the least judged reading over the points and the bands, in either order; a bound only where that point is one} -body {
    set out {}
    foreach name {irr1 irr2} {
        foreach {b1 b2} {low high high low} {
            set t [tfig $b1 $name {{15e6 40 200} {30e6 60 200} {45e6 44 200}} $b2 $name {{15e6 45 200} {30e6 41 200} {45e6 70 200}}]
            lassign [tone_rows $t] m w
            lappend out [dict get $m $name typ] [dict get $w $name typ]
        }
        # a floor-limited point (50 over a 52 dB floor: 44, a bound) against a
        # plain 45 elsewhere, either band first
        foreach {b1 b2} {low high high low} {
            set t [tfig $b1 $name {{15e6 50 52} {30e6 60 200} {45e6 60 200}} $b2 $name {{15e6 45 200} {30e6 60 200} {45e6 60 200}}]
            lassign [tone_rows $t] m w
            lappend out [dict get $m $name typ] [expr {[dict exists $holif::signoff::bounds typ] && $name in [dict get $holif::signoff::bounds typ]}]
        }
    }
    set out
} -result {40 {low band, 15 MHz, I} 40 {high band, 15 MHz, I} 44.0 1 44.0 1 40 {low band, 15 MHz, I} 40 {high band, 15 MHz, I} 44.0 1 44.0 1}

test worst-5b {irr_worst, the pick the datasheet and the fault suite's irr2 check share: least over the bands in either order, named bands only, a band without readings an error} -body {
    set out {}
    foreach {b1 b2} {low high high low} {
        set t [tfig $b1 irr2 {{15e6 40 200} {30e6 60 200}} $b2 irr2 {{15e6 45 200} {30e6 38 200}}]
        lappend out [lrange [holif::signoff::irr_worst $t irr2] 0 2]
        lappend out [lindex [holif::signoff::irr_worst $t irr2 $b1] 0]
    }
    dict set t high irr2 {}
    lappend out [catch {holif::signoff::irr_worst $t irr2} msg] $msg
} -result {{38 0 {high band, 30 MHz, I}} 40 {38 0 {low band, 30 MHz, I}} 40 1 {holif::signoff: no irr2 reading in the high band}}

test worst-6 {iq_gain_err: the greater |Q/I| of the bands in either order, a negative one counted by its magnitude} -body {
    set out {}
    foreach {gl gh} {0.2 0.6 0.6 0.2 -0.6 0.2 0.2 -0.6} {
        set iql [dict create 1.5e7 {0 -90.0} 3e7 [list $gl -90.0] 4.5e7 {0 -90.0}]
        set iqh [dict create 1.5e7 {0 -90.0} 3e7 [list $gh -90.0] 4.5e7 {0 -90.0}]
        lassign [tone_rows [tfig low iq $iql high iq $iqh]] m w
        lappend out [format %.2f [dict get $m iq_gain_err typ]] [dict get $w iq_gain_err typ]
    }
    set out
} -result {0.60 {high band, 30 MHz} 0.60 {low band, 30 MHz} 0.60 {low band, 30 MHz} 0.60 {high band, 30 MHz}}

test worst-7 {band selection: the least over both switch pairs and the points, in either order} -body {
    # a band's selection falls by the other band's gain excess at a point
    set out {}
    foreach {b g} {high 20 low 20 high 18} {
        lassign [tone_rows [tfig $b gain [at {{15e6 8} {30e6 8} {45e6 8}} 30e6 $g]]] m w
        lappend out [format %.2f [dict get $m band_select typ]] [dict get $w band_select typ]
    }
    lassign [tone_rows [tfig high gain {{15e6 8} {30e6 8} {45e6 20}}]] m w
    lappend out [format %.2f [dict get $m band_select typ]] [dict get $w band_select typ]
} -result {38.00 {low band's tone against the high switch, 30 MHz} 38.00 {high band's tone against the low switch, 30 MHz} 40.00 {low band's tone against the high switch, 30 MHz} 38.00 {low band's tone against the high switch, 45 MHz}}

test worst-8 {the sequence: the worst |deviation| in the high band or the low band, in either band order (gate-21 holds the points' order)} -body {
    list [tone_value [tfig low iq [dict create 1.5e7 {0 -90.0} 3e7 {0 -90.0} 4.5e7 {0 -90.0}] high iq [dict create 1.5e7 {0 -120.0} 3e7 {0 -90.0} 4.5e7 {0 -90.0}]] iq_sequence] \
         [tone_value [tfig high iq [dict create 1.5e7 {0 -90.0} 3e7 {0 -90.0} 4.5e7 {0 -90.0}] low iq [dict create 1.5e7 {0 -120.0} 3e7 {0 -90.0} 4.5e7 {0 -90.0}]] iq_sequence] \
         [dict get [lindex [tone_rows [tfig low iq [dict create 1.5e7 {0 -80.0} 3e7 {0 -90.0} 4.5e7 {0 -125.0}]]] 1] iq_sequence typ]
} -result {30.00 30.00 {low band, 45 MHz}}

# Made-up linearity figures of a column: each band's IIP3, P1dB and slopes.
proc ipband {iip3 {p1 -10.0} {slopes {1.0 3.0 1.0 3.0}}} {
    lassign $slopes fi ii fq iq
    dict create iip3 $iip3 p1db $p1 ip_vi [dict create fund_slope $fi im3_slope $ii] ip_vq [dict create fund_slope $fq im3_slope $iq]
}
proc ip_rows {low high {col slow}} {
    set meas [holif::signoff::rows $::tspec [dict create $col [dict create planned {iip3 p1db} ip [dict create low $low high $high]]] $col]
    list $meas [holif::signoff::where_for $meas]
}
test worst-9 {IIP3: the least over the bands, in either order} -body {
    set out {}
    foreach {l h} {-3 -4.5 -4.5 -3} {
        lassign [ip_rows [ipband $l] [ipband $h]] m w
        lappend out [dict get $m iip3 slow] [dict get $w iip3 slow]
    }
    set out
} -result {-4.5 {high band} -4.5 {low band}}

test worst-10 {P1dB: the least over the bands in either order, a bound ordered by its number (a band under -15 dBm is worse than one at -8)} -body {
    set out {}
    foreach {l h} {-8 <-15.00 <-15.00 -8 >-10.00 -12 -12 >-10.00 <-12.00 <-15.00 <-15.00 <-12.00 -9 -11 -11 -9} {
        lappend out [dict get [lindex [ip_rows [ipband -3 $l] [ipband -3 $h]] 0] p1db slow]
    }
    set out
} -result {<-15.00 <-15.00 -12 -12 <-15.00 <-15.00 -11 -11}

test worst-11 {NF: the greater of the bands, in either order (the full form measures both)} -body {
    set out {}
    foreach {l h} {16 18 18 16} {
        set meas [holif::signoff::rows $::tspec [dict create typ [dict create planned noise noise [dict create low [dict create nf $l] high [dict create nf $h]]]] typ]
        lappend out [dict get $meas nf typ] [dict get [holif::signoff::where_for $meas] nf typ]
    }
    set out
} -result {18 {high band} 18 {low band}}

# Results of wanted-tone runs made up at 30 MHz (gate-12a's layout):
# output phasors vi/vq, pin voltage 1 mV, idd per run.
proc tone_results {runs} {
    set res [dict create]; set meta [dict create]
    foreach {id band idd vi vq} $runs {
        set frf [dict get [holif::irr::plan $band 30e6] rf]
        dict set res $id [dict create idd $idd dft_vi_3e+07 [list $vi 0] dft_vq_3e+07 [list 0 $vq] dft_vrf_[format %g $frf] {0.001 0} \
            dft_vi_1e+07 {1e-9 0} dft_vq_1e+07 {1e-9 0} dft_vi_5e+07 {1e-9 0} dft_vq_5e+07 {1e-9 0}]
        dict set meta $id [dict create band $band voc 0.00283 rsrc 100 roles {{30e6 rf} {10e6 probe} {50e6 probe}} \
            tones [list [list $frf 0.00283 0]]]
    }
    holif::measure::irr_figures $res $meta
}
test worst-12 {irr_figures: the supply current is the greatest of the runs', and the gain the worse output's, in either order} -body {
    set out {}
    foreach {a b} {8e-3 9e-3 9e-3 8e-3} {
        lappend out [format %.3f [dict get [tone_results [list r1 low $a 0.01 0.01 r2 high $b 0.01 0.01]] current_mA]]
    }
    foreach {i q} {0.01 0.008 0.008 0.01} {
        lappend out [format %.2f [lindex [dict get [tone_results [list r low 8e-3 $i $q]] low gain] 0 1]]
    }
    set out
} -result {9.000 9.000 18.06 18.06}

test worst-13 {irr_figures: each IRR point is read at the worse output in either order (gate-12b holds I worse; here Q worse too)} -body {
    set out {}
    foreach {ii iq} {0.0001 0.00001 0.00001 0.0001} {
        set common {idd 8e-3 dft_vi_1e+07 {1e-9 0} dft_vq_1e+07 {1e-9 0} dft_vi_5e+07 {1e-9 0} dft_vq_5e+07 {1e-9 0}}
        set res [dict create w [dict merge $common {dft_vi_3e+07 {0.01 0} dft_vq_3e+07 {0 -0.01} dft_vrf_2.4e+09 {0.001 0}}] \
            m [dict merge $common [list dft_vi_3e+07 [list $ii 0] dft_vq_3e+07 [list $iq 0] dft_vrf_2.46e+09 {0.001 0}]]]
        set meta [dict create w [dict create band low voc 0.00283 rsrc 100 roles {{30e6 rf} {10e6 probe} {50e6 probe}} tones {{2.4e9 0.00283 0}}] \
            m [dict create band low voc 0.00283 rsrc 100 roles {{30e6 im2} {10e6 probe} {50e6 probe}} tones {{2.46e9 0.00283 0}}]]
        lappend out [format %.1f [lindex [dict get [holif::measure::irr_figures $res $meta] low irr2] 0 1]]
    }
    set out
} -result {40.0 40.0}

test worst-14 {the datasheet's worst over columns: the least of a min row, the greatest of a max row, the larger magnitude of an eq row, whichever column holds it} -body {
    set s [dict create rows [dict create gain {unit dB dir min limit 5} nf {unit dB dir max limit 20} vref {unit V dir eq limit 0.6}]]
    set out {}
    foreach cols {{typ slow fast} {fast slow typ}} {
        set meas [dict create gain {typ 9.1 slow 6.2 fast 7.5} nf {typ 15 slow 19.5 fast 17} vref {typ 0.6 slow 0.6 fast 0.6}]
        lassign [holif::datasheet::table $s $meas $cols] md
        lappend out [regexp {\| gain \|[^\n]*\| 6.20 \| 1.20 \| pass \|} $md] [regexp {\| nf \|[^\n]*\| 19.50 \| 0.50 \| pass \|} $md]
    }
    set out
} -result {1 1 1 1}

test worst-15 {the supply range's ends: the lowest and highest supply where every row passes, whatever the columns' order} -body {
    set s [dict create rows [dict create supply {unit V dir range limit {1.08 1.32} bench corners} gain {unit dB dir min limit 5}]]
    set out {}
    foreach cols {{typ slow fast} {fast typ slow} {slow fast typ}} {
        set meas [dict create supply {typ 1.2 slow 1.08 fast 1.32} gain {typ 6 slow 6 fast 6}]
        lassign [holif::datasheet::table $s $meas $cols] md fails
        regexp {\| supply \|(?:[^|]*\|){5} ([^|]*) \|} $md -> w
        lappend out [string trim $w] [llength $fails]
    }
    set out
} -result {{1.08 to 1.32} 0 {1.08 to 1.32} 0 {1.08 to 1.32} 0}

test worst-16 {views: each view's worst is its own columns' (a schematic column never stands in for an extracted one), in either order of the columns} -body {
    set out {}
    foreach cols {{typ slow typ-post slow-post} {slow-post typ-post slow typ}} {
        set v [holif::signoff::verdicts [dict create rows [dict filter [dict get $::tspec rows] key gain]] [dict create gain {typ 8 slow 6 typ-post 4.99 slow-post 7}] $cols {}]
        lappend out [dict get $v schematic fails] [dict get $v extracted fails]
    }
    set out
} -result {{} {{gain: worst 4.99 dB against >= 5; failing in typ-post}} {} {{gain: worst 4.99 dB against >= 5; failing in typ-post}}}

# Monte Carlo with the per-sample figures made up: irr_figures stands in
# for the runs (one per seed, its figures given by seed).
proc mc_case {worsts} {
    set ::mc_figs [dict create]; set res [dict create]; set meta [dict create]
    set seed 1000
    foreach w $worsts {
        dict set ::mc_figs $seed [dict create low [dict create irr1 [list [list 15e6 [expr {$w + 5}] 200] [list 30e6 $w 200]] irr2 {{15e6 60 200}}] \
            high [dict create irr1 {{15e6 60 200}} irr2 {{45e6 60 200}}]]
        dict set res typ/mc$seed/low-rf {}
        dict set meta typ/mc$seed/low-rf [dict create seed $seed band low]
        incr seed
    }
    rename holif::measure::irr_figures holif::measure::irr_figures_kept
    proc holif::measure::irr_figures {results meta} { dict get $::mc_figs [dict get [lindex [dict values $meta] 0] seed] }
    set rc [catch {holif::measure::mc_figures $res $meta 30} mc]
    rename holif::measure::irr_figures {}
    rename holif::measure::irr_figures_kept holif::measure::irr_figures
    if {$rc} { error $mc }
    return $mc
}
test worst-17 {Monte Carlo: a sample's worst is its least IRR over bands and points, in either order} -body {
    set out {}
    foreach f [list \
        {low {irr1 {{15e6 40 200} {30e6 55 200}} irr2 {{15e6 60 200}}} high {irr1 {{15e6 50 200}} irr2 {{45e6 60 200}}}} \
        {low {irr1 {{15e6 55 200} {30e6 40 200}} irr2 {{15e6 60 200}}} high {irr1 {{15e6 50 200}} irr2 {{45e6 60 200}}}} \
        {low {irr1 {{15e6 55 200}} irr2 {{15e6 60 200}}} high {irr1 {{15e6 50 200}} irr2 {{45e6 40 200}}}} \
        {high {irr1 {{15e6 55 200}} irr2 {{15e6 60 200}}} low {irr1 {{15e6 50 200}} irr2 {{45e6 40 200}}}} \
        {low {irr1 {{15e6 50 53} {30e6 46 200}} irr2 {{15e6 60 200}}} high {irr1 {} irr2 {}}}] {
        lappend out [holif::measure::sample_worst $f]
    }
    set out
} -result {40 40 40 40 44.0}

test worst-18 {Monte Carlo: the worst sample is the least of the samples', named by its seed, in either order; the yield counts the rest} -body {
    set out {}
    foreach ws {{45 29.99 50} {50 45 29.99} {29.99 50 45}} {
        set mc [mc_case $ws]
        lappend out [dict get $mc worst] [dict get $mc worst_seed] [format %.1f [dict get $mc yield]]
    }
    set out
} -result {29.99 1001 66.7 29.99 1002 66.7 29.99 1000 66.7}

test one-16b {the datasheet names the worst sample and each sample under the threshold by seed, and the yield row fails on them} -body {
    set t [dict get $::tspec rows mc_yield sample_min]
    set mc [mc_case [list 45 [expr {$t - 0.01}] 50 48 47 46 44 43 42]]
    set fig [dict create typ [dict create planned {} ] mc $mc]
    set so [dict create form full corners typ columns typ]
    set meas [holif::signoff::rows $::spec $fig typ]
    lassign [holif::signoff::datasheet $::spec $fig $so $meas {} {}] md fails
    list [regexp {Worst sample: seed 1001\. Samples under 30 dB: seed 1001 \(29\.99 dB\)\.} $md] [lsearch -inline -glob $fails mc_yield:*]
} -result {1 {mc_yield: worst 88.89 % against >= 90; failing in typ}}

# Rows of the hand comparison, made up: sim, hand and prev per point.
proc hrow {sim hand {prev x} {base 60} {floor 90}} { dict create sim $sim hand $hand prev $prev base $base floor $floor lo1 {0 3} lo2 {0 0} band low kind irr1 f 30e6 }
test worst-19 {hand against simulation: the worst disagreement is the largest |sim - hand|, in either order and either sign, and names its point} -body {
    set out {}
    foreach rows [list [list [hrow 40 41] [hrow 30 33.5] [hrow 50 48]] [list [hrow 50 48] [hrow 40 41] [hrow 33.5 30]] [list [hrow 30 33.5] [hrow 50 48]]] {
        lassign [holif::hand::worst_disagreement $rows] d r
        lappend out [format %.2f $d] [dict get $r sim]
    }
    # the previous model's figure where it is a number; no rows: 0
    lappend out [format %.2f [lindex [holif::hand::worst_disagreement [list [hrow 40 41 44] [hrow 40 41 x] [hrow 40 41 39]] prev] 0]] \
        [lindex [holif::hand::worst_disagreement {}] 0]
} -result {3.50 30 3.50 33.5 3.50 30 4.00 0.0}

test worst-20 {hand comparison: a point counts only under the lower of the baseline and the floor, whichever is lower} -body {
    # hand 44: 10 dB under 54; the baseline or the floor at 53.99 drops it
    set out {}
    foreach {b fl} {54 60 60 54 53.99 60 60 53.99} { lappend out [llength [holif::hand::comparable [list [hrow 40 44 x $b $fl]] 10.0]] }
    set out
} -result {1 1 0 0}

test worst-21 {the unmet row post_floors names the lowest floor below reach, in either order} -body {
    set out {}
    foreach pts {{{15e6 60 50 60 54.9} {30e6 60 40 60 80}} {{15e6 60 40 60 80} {30e6 60 50 60 54.9}}} {
        set fig [dict create slow-post [dict create tone [dict create low [dict create irr1_iq $pts irr2_iq {}] high [dict create irr1_iq {} irr2_iq {}]]]]
        lappend out [lindex [holif::unmet::check_post_floors [dict create root $::ROOT figures $fig]] 1]
    }
    set out
} -result {{3 IRR points below reach, worst slow-post low irr1 30 MHz I at 40.00 dB} {3 IRR points below reach, worst slow-post low irr1 15 MHz I at 40.00 dB}}

test worst-22 {report ranges print the least to the greatest, in either order} -body {
    list [holif::report::rng {3 -1.5 2}] [holif::report::rng {2 3 -1.5}]
} -result {{-1.5 to 3.0} {-1.5 to 3.0}}

test worst-23 {the bias report's bands: the least current widened 30 % down and the greatest 30 % up must lie inside the band, in either order of the corners; just past either edge fails} -body {
    set out {}
    foreach ua {{100 150 200} {200 150 100} {150 200 100}} {
        lappend out [holif::bias::band_holds {70 260} $ua]
    }
    foreach band {{70.01 260} {70 259.99} {59.99 260} {70 280.01} {60 280}} { lappend out [lindex [holif::bias::band_holds $band {150 200 100}] 2] }
    set out
} -result {{100 200 1} {100 200 1} {100 200 1} 0 0 0 0 1}

test worst-24 {the bias report's supply minimum: at most the least supply current less 30 %, in either order} -body {
    list [holif::bias::supply_holds 4.56 {6.5 7 8}] [holif::bias::supply_holds 4.56 {8 7 6.5}] [lindex [holif::bias::supply_holds 4.561 {8 6.5 7}] 1]
} -result {{6.5 1} {6.5 1} 0}

test worst-25 {datasheet::worse, which the reports' worst differences use: min the lesser, max the greater, abs the larger magnitude, either sign} -body {
    list [holif::datasheet::worse min 1 2] [holif::datasheet::worse min 2 1] [holif::datasheet::worse max 1 2] [holif::datasheet::worse max 2 1] \
         [holif::datasheet::worse abs -3 2] [holif::datasheet::worse abs 2 -3] [holif::datasheet::worse abs 3 -2] [catch {holif::datasheet::worse range 1 2}]
} -result {1 0 0 1 1 0 1 1}

test worst-26 {a matched input's largest move between pin and available readings: the larger of 20 log10(1 - |G|) and 20 log10(1 + |G|) in magnitude, as the datasheet prints it} -body {
    set g [expr {pow(10.0, $holif::signoff::s11_matched/20.0)}]
    set lo [expr {abs(20.0*log10(1.0 - $g))}]; set hi [expr {abs(20.0*log10(1.0 + $g))}]
    set ph {-90 -90 -90}
    set fig [dict create typ [dict create tone [tfig]]]
    list [format %.2f [holif::signoff::matched_spread $holif::signoff::s11_matched]] [format %.2f [expr {max($lo, $hi)}]] [expr {$lo > $hi}] \
        [regexp {at most 3\.3 dB for a matched input} [holif::signoff::matched_text $fig typ]]
} -result {3.30 3.30 1 1}

test worst-27 {the milestone report's lowest IF and least baseline: the least of the rows', in either order} -body {
    list [holif::report::least_of [list [hrow 40 41] [dict replace [hrow 40 41] f 15e6 base 45]] f] [holif::report::least_of [list [dict replace [hrow 40 41] f 15e6 base 45] [hrow 40 41]] f] \
         [holif::report::least_of [list [hrow 40 41] [dict replace [hrow 40 41] base 45]] base] [holif::report::least_of [list [dict replace [hrow 40 41] base 45] [hrow 40 41]] base]
} -result {15e6 15e6 45 45}

# ================================================ part 2: one failing item
test one-1 {a min row and a max row: one column just past the limit among passing ones fails naming that column; at the limit passes} -body {
    set s [dict create rows [dict create gain {unit dB dir min limit 5} nf {unit dB dir max limit 20}]]
    set out {}
    foreach {g n} {4.99 20 5 20.01 5 20} {
        foreach cols {{typ slow fast} {slow fast typ}} {
            lassign [holif::datasheet::table $s [dict create gain [list typ 8 slow $g fast 7] nf [list typ 15 slow 16 fast $n]] $cols] - fails
            lappend out $fails
        }
    }
    set out
} -result {{{gain: worst 4.99 dB against >= 5; failing in slow}} {{gain: worst 4.99 dB against >= 5; failing in slow}} {{nf: worst 20.01 dB against <= 20; failing in fast}} {{nf: worst 20.01 dB against <= 20; failing in fast}} {} {}}

test one-2 {an eq row: one column 0.01 off on either side fails naming it} -body {
    set s [dict create rows [dict create vref {unit V dir eq limit 0.6}]]
    lmap v {0.61 0.59 0.6} {
        lindex [holif::datasheet::table $s [dict create vref [list typ 0.6 slow $v fast 0.6]] {typ slow fast}] 1
    }
} -result {{{vref: worst 0.61 V against = 0.6; failing in slow}} {{vref: worst 0.59 V against = 0.6; failing in slow}} {}}

test one-3 {the supply row: a row failing at the low end or the high end fails it naming the column and the row; columns short of either end name that end} -body {
    set s [dict create rows [dict create supply {unit V dir range limit {1.08 1.32} bench corners} gain {unit dB dir min limit 5} nf {unit dB dir max limit 20}]]
    set out {}
    foreach {gs nf} {4.99 20 5 20.01} {
        set meas [dict create supply {typ 1.2 slow 1.08 fast 1.32} gain [list typ 6 slow $gs fast 6] nf [list typ 15 slow 15 fast $nf]]
        lappend out [lsearch -inline -glob [lindex [holif::datasheet::table $s $meas {typ slow fast}] 1] supply:*]
    }
    foreach sup {{typ 1.2 slow 1.09 fast 1.32} {typ 1.2 slow 1.08 fast 1.31}} {
        set meas [dict create supply $sup gain {typ 6 slow 6 fast 6} nf {typ 15 slow 15 fast 15}]
        lappend out [lindex [holif::datasheet::table $s $meas {typ slow fast}] 1]
    }
    set out
} -result {{supply: slow: rows fail at 1.08 V: gain} {supply: fast: rows fail at 1.32 V: nf} {{supply: worst 1.09 to 1.32 V against 1.08 to 1.32; low end 1.09 V short of 1.08}} {{supply: worst 1.08 to 1.31 V against 1.08 to 1.32; high end 1.31 V short of 1.32}}}

test one-4 {tone rows: one IF point of one band just past its limit among passing ones fails naming the column, the band and the point; at the limit passes} -body {
    set g [lim gain]; set l1 [lim irr1]; set l2 [lim irr2]
    set out {}
    foreach {band key pts} [list \
        high gain [at {{15e6 8} {30e6 8} {45e6 8}} 45e6 [expr {$g - 0.01}]] \
        low gain [at {{15e6 8} {30e6 8} {45e6 8}} 15e6 $g] \
        low irr1 [at {{15e6 50 200} {30e6 50 200} {45e6 50 200}} 15e6 [expr {$l1 - 0.01}] 200] \
        high irr1 [at {{15e6 50 200} {30e6 50 200} {45e6 50 200}} 30e6 $l1 200] \
        high irr2 [at {{15e6 50 200} {30e6 50 200} {45e6 50 200}} 30e6 [expr {$l2 - 0.01}] 200] \
        low irr2 [at {{15e6 50 200} {30e6 50 200} {45e6 50 200}} 45e6 $l2 200]] {
        lappend out [tone_fails [tfig $band $key $pts]]
    }
    set out
} -result {{{gain: worst 4.99 dB against >= 5; failing in slow (high band, 45 MHz, I)}} {} {{irr1: worst 34.99 dB against >= 35; failing in slow (low band, 15 MHz, I)} {band_select: worst 34.99 dB against >= 35; failing in slow (high band's tone against the low switch, 15 MHz)}} {} {{irr2: worst 34.99 dB against >= 35; failing in slow (high band, 30 MHz, I)}} {}}

test one-4b {gain and IRR: the output (I or Q) the failing point was read at is named, either output} -body {
    set g [lim gain]; set l [lim irr1]
    set out {}
    foreach {gi gq} [list [expr {$g - 0.01}] 8 8 [expr {$g - 0.01}]] {
        lappend out [tone_fails [tfig high gain [at {{15e6 8} {30e6 8} {45e6 8}} 45e6 [expr {min($gi, $gq)}]] high gain_iq [at {{15e6 8 8} {30e6 8 8} {45e6 8 8}} 45e6 $gi $gq]]]
    }
    # IRR: Q's reading under a floor it sits near is the worse (a bound), I's plain 50
    set fl [expr {$l + $holif::measure::floor_margin - 0.01}]
    lappend out [tone_fails [tfig low irr1 [at {{15e6 50 200} {30e6 50 200} {45e6 50 200}} 30e6 60 $fl] low irr1_iq [at {{15e6 50 200 51 200} {30e6 50 200 51 200} {45e6 50 200 51 200}} 30e6 50 200 60 $fl]]]
} -result {{{gain: worst 4.99 dB against >= 5; failing in slow (high band, 45 MHz, I)}} {{gain: worst 4.99 dB against >= 5; failing in slow (high band, 45 MHz, Q)}} {{irr1: worst 34.99 dB against >= 35; failing in slow (low band, 30 MHz, Q)} {band_select: worst 34.99 dB against >= 35; failing in slow (high band's tone against the low switch, 30 MHz)}}}

test one-5 {a floor-bound IRR: one point whose bound (floor less the margin) is 0.01 dB under the limit fails naming the point; a bound at the limit passes} -body {
    set m $holif::measure::floor_margin; set l [lim irr2]
    # a reading of l + 10 under a floor l + m - 0.01 is the bound l - 0.01;
    # under a floor l + m the bound l
    lmap fl [list [expr {$l + $m - 0.01}] [expr {$l + $m}]] {
        tone_fails [tfig high irr2 [at {{15e6 50 200} {30e6 50 200} {45e6 50 200}} 45e6 [expr {$l + 10}] $fl]]
    }
} -result {{{irr2: worst 34.99 dB against >= 35; failing in slow (high band, 45 MHz, I)}} {}}

test one-6 {the sequence and band selection: one point just past fails naming the band and the point; at the limit passes} -body {
    set lq [lim iq_sequence]; set lb [lim band_select]
    set ok [dict create 1.5e7 {0 -90.0} 3e7 {0 -90.0} 4.5e7 {0 -90.0}]
    set out {}
    foreach dev [list [expr {$lq + 0.01}] [expr {-$lq - 0.01}] $lq] {
        lappend out [tone_fails [tfig low iq $ok high iq [dict replace $ok 3e7 [list 0 [expr {-90.0 + $dev}]]]]]
    }
    # the high band's gain at 45 MHz up by 50 - lb + 0.01 leaves the low band's selection 0.01 under
    foreach x {0.01 0} {
        lappend out [tone_fails [tfig high gain [at {{15e6 8} {30e6 8} {45e6 8}} 45e6 [expr {8 + 50 - $lb + $x}]]]]
    }
    set out
} -result {{{iq_sequence: worst 90.01 deg against <= 90; failing in slow (high band, 30 MHz)}} {{iq_sequence: worst 90.01 deg against <= 90; failing in slow (high band, 30 MHz)}} {} {{band_select: worst 34.99 dB against >= 35; failing in slow (low band's tone against the high switch, 45 MHz)}} {}}

proc ip_fails {low high} {
    lassign [ip_rows $low $high] meas where
    set m [dict filter $meas key iip3]
    lindex [holif::datasheet::table [dict create rows [dict filter [dict get $::tspec rows] key iip3]] $m slow $where] 1
}
test one-7 {IIP3: one band just past the limit fails naming the band; at the limit passes} -body {
    set l [lim iip3]
    list [ip_fails [ipband -3] [ipband [expr {$l - 0.01}]]] [ip_fails [ipband [expr {$l - 0.01}]] [ipband -3]] [ip_fails [ipband $l] [ipband -3]]
} -result {{{iip3: worst -5.01 dBm against >= -5; failing in slow (high band)}} {{iip3: worst -5.01 dBm against >= -5; failing in slow (low band)}} {}}

test one-8 {IIP3 REJECTED: each slope of each output just past its tolerance, either side, fails naming the band, the output and the slope} -body {
    set out {}
    foreach {band slopes} {low {1.11 3.0 1.0 3.0} high {0.89 3.0 1.0 3.0} low {1.0 3.31 1.0 3.0} high {1.0 2.69 1.0 3.0} high {1.0 3.0 1.11 3.0} low {1.0 3.0 1.0 2.69} high {1.0 3.4 1.0 3.0}} {
        set b [ipband REJECTED -10.0 $slopes]
        set g [ipband -3]
        lappend out [lindex [expr {$band eq "low" ? [ip_fails $b $g] : [ip_fails $g $b]}] 0]
    }
    set out
} -result {{iip3: measurement missing or not numeric (REJECTED): slow: missing or not numeric (REJECTED) at low band: I fundamental slope 1.11 dB/dB (1.0 +- 0.1)} {iip3: measurement missing or not numeric (REJECTED): slow: missing or not numeric (REJECTED) at high band: I fundamental slope 0.89 dB/dB (1.0 +- 0.1)} {iip3: measurement missing or not numeric (REJECTED): slow: missing or not numeric (REJECTED) at low band: I IM3 slope 3.31 dB/dB (3.0 +- 0.3)} {iip3: measurement missing or not numeric (REJECTED): slow: missing or not numeric (REJECTED) at high band: I IM3 slope 2.69 dB/dB (3.0 +- 0.3)} {iip3: measurement missing or not numeric (REJECTED): slow: missing or not numeric (REJECTED) at high band: Q fundamental slope 1.11 dB/dB (1.0 +- 0.1)} {iip3: measurement missing or not numeric (REJECTED): slow: missing or not numeric (REJECTED) at low band: Q IM3 slope 2.69 dB/dB (3.0 +- 0.3)} {iip3: measurement missing or not numeric (REJECTED): slow: missing or not numeric (REJECTED) at high band: I IM3 slope 3.40 dB/dB (3.0 +- 0.3)}}

test one-9 {a FAILED or MISSING cell among passing columns fails naming its column and the run} -body {
    set s [dict create rows [dict create gain {unit dB dir min limit 5}]]
    set out {}
    foreach cols {{typ slow fast} {fast slow typ}} {
        lappend out [lindex [holif::datasheet::table $s [dict create gain {typ 8 slow {FAILED (run slow/low-rf failed: x)} fast 7}] $cols] 1]
    }
    lappend out [lindex [holif::datasheet::table $s [dict create gain {typ 8 fast 7}] {typ slow fast}] 1]
} -result {{{gain: measurement missing or not numeric (8, FAILED (run slow/low-rf failed: x), 7): slow: missing or not numeric (FAILED (run slow/low-rf failed: x))}} {{gain: measurement missing or not numeric (7, FAILED (run slow/low-rf failed: x), 8): slow: missing or not numeric (FAILED (run slow/low-rf failed: x))}} {{gain: measurement missing or not numeric (8, MISSING, 7): slow: missing or not numeric (MISSING)}}}

test one-10 {NF: one band just past the limit fails naming the band; at the limit passes} -body {
    set l [lim nf]
    lmap {lo hi} [list 16 [expr {$l + 0.01}] [expr {$l + 0.01}] 16 $l 16] {
        set meas [holif::signoff::rows $::tspec [dict create slow [dict create planned noise noise [dict create low [dict create nf $lo] high [dict create nf $hi]]]] slow]
        lindex [holif::datasheet::table [dict create rows [dict filter [dict get $::tspec rows] key nf]] [dict filter $meas key nf] slow [holif::signoff::where_for $meas]] 1
    }
} -result {{{nf: worst 20.01 dB against <= 20; failing in slow (high band)}} {{nf: worst 20.01 dB against <= 20; failing in slow (low band)}} {}}

test one-11 {views: one extracted column just past fails the extracted view naming it, the schematic view passes} -body {
    set v [holif::signoff::verdicts [dict create rows [dict filter [dict get $::tspec rows] key gain nf]] [dict create gain {typ 8 slow 6 typ-post 6 slow-post 4.99} nf {typ 15 slow 16 typ-post 20.01 slow-post 19}] {typ slow typ-post slow-post} {}]
    list [dict get $v schematic fails] [dict get $v extracted fails]
} -result {{} {{gain: worst 4.99 dB against >= 5; failing in slow-post} {nf: worst 20.01 dB against <= 20; failing in typ-post}}}

# A bias table made up: three branches, the supply minimum 4.8 mA.
set bspec [dict create bias [dict create pin iref ref ref supply_min 4.8 branches [dict create \
    ref [dict create dev xb.xmnref what "reference mirror" band {70 130}] \
    vg1 [dict create dev xb.xmr1 what "RF replica" band {79 200}] \
    load_q [dict create dev xl.xmb3 what "folding source Q" band {660 1460}]]]]
proc bias_res {args} {
    set r [dict create ivdd 6e-3 i_ref 100e-6 i_vg1 140e-6 i_load_q 1000e-6]
    foreach {k ua} $args { dict set r $k [expr {$ua * 1e-6}] }
    return $r
}
test one-12 {bias: one branch just past either edge of its band among passing ones fails naming the branch and its device, wherever it sits; just inside passes; the supply just under its minimum is named} -body {
    set out {}
    foreach {k ua} {i_vg1 78.99 i_vg1 200.01 i_load_q 659.99 i_load_q 1460.01 i_vg1 79 i_load_q 1460} {
        lappend out [dict get [holif::bias::judge $::bspec [bias_res $k $ua]] fails]
    }
    set r [bias_res]; dict set r ivdd 4.799e-3
    lappend out [dict get [holif::bias::judge $::bspec $r] fails]
} -result {{{vg1 (RF replica, xb.xmr1) 78.99 uA outside 79-200 uA}} {{vg1 (RF replica, xb.xmr1) 200.01 uA outside 79-200 uA}} {{load_q (folding source Q, xl.xmb3) 659.99 uA outside 660-1460 uA}} {{load_q (folding source Q, xl.xmb3) 1460.01 uA outside 660-1460 uA}} {} {} {{supply current 4.799 mA below 4.8 mA}}}

test one-13 {bias: the reference branch out of band stops naming the pin; the table marks only the failing branch in its column} -body {
    set j [holif::bias::judge $::bspec [bias_res i_ref 69.99]]
    set ok [holif::bias::judge $::bspec [bias_res]]
    set bad [holif::bias::judge $::bspec [bias_res i_vg1 200.01]]
    set md [holif::bias::table $::bspec [dict create typ $ok slow $bad] {typ slow}]
    list [dict get $j ref_ok] [string match "bias check at slow: pin iref: the reference mirror (xb.xmnref) carries 69.99 uA*" [holif::bias::stop_message $::bspec slow $j]] \
        [regexp -all {FAIL} $md] [regexp {\| vg1: RF replica \| xb.xmr1 \| 79-200 \| 140.0 \| 200.0 FAIL \|} $md]
} -result {0 1 1 1}

test one-13b {bias in the datasheet: one extracted column with one branch out of band fails the extracted view naming the column and the branch; the schematic view stays clean} -body {
    set ok [holif::bias::judge $::bspec [bias_res]]
    set bad [holif::bias::judge $::bspec [bias_res i_vg1 200.01]]
    set fig [dict create typ [dict create planned {} bias $ok] typ-post [dict create planned {} bias $bad]]
    set so [dict create form short corners typ columns {typ typ-post}]
    set meas [holif::signoff::rows $::spec $fig {typ typ-post}]
    lassign [holif::signoff::datasheet $::spec $fig $so $meas {} {}] md fails views
    list [lsearch -all -inline -glob [dict get $views schematic fails] bias*] [lsearch -all -inline -glob [dict get $views extracted fails] bias*]
} -result {{} {{bias at typ-post: 1 out of band (vg1 (RF replica, xb.xmr1) 200.01 uA outside 79-200 uA)}}}

test one-14 {unmet: one open cell no row lists, among listed ones, is named (view, row, column); each side of a listed row's cell} -body {
    set views {schematic {cells {gain {typ {value 8 verdict pass why {}} slow {value 4.99 verdict fail why x} fast {value 4.9 verdict fail why x}}}}}
    proc crow {row corner} { dict create item x view schematic corner $corner form short best x limit x issue 1 reason x judge [list cell schematic $row $corner] }
    list [holif::unmet::compare_cells [dict create a [crow gain fast]] $views short] \
         [holif::unmet::compare_cells [dict create a [crow gain slow]] $views short] \
         [holif::unmet::compare_cells [dict create a [crow gain slow] b [crow gain fast] c [crow gain typ]] $views short]
} -result {{{{schematic/gain/slow fail 4.99}} {}} {{{schematic/gain/fast fail 4.9}} {}} {{} c}}

test one-15 {unmet im3_slope: one band's slope just past its tolerance, either side, fails naming the column, band and slope; at the tolerance it is met} -body {
    set out {}
    foreach {k v} {im3_slope 3.31 im3_slope 2.69 fund_slope 1.11 fund_slope 0.89 im3_slope 3.3 fund_slope 0.9} {
        set fig [dict create slow [dict create ip [dict create low {im3_slope 3.0 fund_slope 1.0} high [dict create im3_slope 3.0 fund_slope 1.0 $k $v]]]]
        lappend out [holif::unmet::check_im3_slope [dict create figures $fig]]
    }
    set out
} -result {{unmet {slow high: im3_slope 3.31}} {unmet {slow high: im3_slope 2.69}} {unmet {slow high: fund_slope 1.11}} {unmet {slow high: fund_slope 0.89}} {met {2 two-tone sweeps with slopes in range}} {met {2 two-tone sweeps with slopes in range}}}

test one-16 {Monte Carlo: one sample 0.01 dB under the per-sample threshold among passing ones is named by its seed, wherever it sits} -body {
    set t [dict get $::tspec rows mc_yield sample_min]
    set out {}
    foreach ws [list [list 45 [expr {$t - 0.01}] 50] [list [expr {$t - 0.01}] 45 50] [list 45 50 [expr {$t - 0.01}]] [list 45 50 $t]] {
        lappend out [holif::measure::samples_under [mc_case $ws]]
    }
    set out
} -result {{{1001 29.99}} {{1000 29.99}} {{1002 29.99}} {}}

test one-17 {hand: one point 2.01 dB off among agreeing ones is the worst disagreement and is named; 2.00 dB agrees} -body {
    set tol $holif::hand::tolerance
    set rows [list [hrow 40 41] [dict replace [hrow 30 [expr {30 + $tol + 0.01}]] band high f 45e6] [hrow 50 49]]
    lassign [holif::hand::worst_disagreement $rows] d r
    list [format %.2f $d] [dict get $r band] [dict get $r f] [holif::hand::agrees [dict get $r sim] [dict get $r hand]] [holif::hand::agrees 30 [expr {30 + $tol}]]
} -result {2.01 high 45e6 0 1}


# ------------------------------------------------------------ the proofs' worst differences
package require holif::proof
test worst-28 {the settle proof's worst difference per class: the largest magnitude, a negative one included, in either order} -body {
    set out {}
    foreach order {1 2} {
        set a [dict create gain 5.0 irr1 40.0 {low vi IM3 at -30 dBm} -80.0]
        set b [dict create gain 5.3 irr1 39.6 {low vi IM3 at -30 dBm} -80.1]
        if {$order == 2} {
            set a [dict create irr1 40.0 gain 5.0 {low vi IM3 at -30 dBm} -80.0]
            set b [dict create irr1 39.6 gain 5.3 {low vi IM3 at -30 dBm} -80.1]
        }
        lassign [holif::proof::settle_compare $a $b] rows w
        lappend out [format %.2f [dict get $w figure]] [format %.2f [dict get $w im3]]
    }
    set out
} -result {0.40 0.10 0.40 0.10}

test worst-29 {the reduction proof's worst difference per view: the largest magnitude with its sign and where, in either band and point order} -body {
    set out {}
    foreach {g15 g30} {5.3 4.5 4.5 5.3} {
        set u [dict create]; set k [dict create]
        foreach band {low high} {
            dict set u $band gain_iq {{15e6 5.0 5.0} {30e6 5.0 5.0}}
            dict set k $band gain_iq [list [list 15e6 $g15 5.0] [list 30e6 $g30 5.0]]
            foreach key {irr1_iq irr2_iq} {
                dict set u $band $key {{15e6 40 80 41 80} {30e6 40 80 41 80}}
                dict set k $band $key {{15e6 40 80 41 80} {30e6 40 80 41 80}}
            }
        }
        lassign [holif::proof::reduction_compare [dict create unreduced $u kit $k]] rows worst worst_at
        lappend out [format %+.2f [dict get $worst kit]] [dict get $worst_at kit]
    }
    set out
} -result {-0.50 {low 30.0 MHz gain I} -0.50 {low 15.0 MHz gain I}}

testsDone
