# The specification table and its gates: the limits, directions and corners
# against the committed copy of the specification table
# (tests/cases/specification.tcl), a case just past every
# limit on each side, and the datasheet's verdicts.  Pure logic: no
# simulation (the corners' model check is tests/corners.test).
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require holif::spec
package require holif::corners
package require holif::datasheet
package require holif::measure
package require holif::signoff
package require holif::hand
package require holif::unmet
package require holif::cx

set specfile [file join $::ROOT blocks downconverter spec.tcl]
set spec [holif::spec::load $specfile]
set brief [holif::unmet::read_table [file join $::CASES specification.tcl]]

# ------------------------------------------------ the tables against the specification
# Differences between a spec and the specification's rows: a list of "row: why".
proc rows_against_brief {spec brief} {
    set out {}
    dict for {name b} [dict get $brief rows] {
        if {![dict exists $spec rows $name]} { lappend out "$name: missing"; continue }
        set r [dict get $spec rows $name]
        if {[dict get $r dir] ne [dict get $b dir]} { lappend out "$name: direction [dict get $r dir], specification [dict get $b dir]" }
        if {![holif::spec::same_limit [dict get $r limit] [dict get $b limit]]} { lappend out "$name: limit [dict get $r limit] against the specification's [dict get $b limit]" }
        if {[dict get $r unit] ne [dict get $b unit]} { lappend out "$name: unit [dict get $r unit], specification [dict get $b unit]" }
        if {[dict exists $b sample_min]} {
            if {![dict exists $r sample_min] || [dict get $r sample_min] != [dict get $b sample_min]} {
                lappend out "$name: sample_min [expr {[dict exists $r sample_min] ? [dict get $r sample_min] : {none}}], specification [dict get $b sample_min]"
            }
        }
    }
    dict for {name r} [dict get $spec rows] {
        if {[dict exists $brief rows $name]} continue
        if {$name ni [dict get $brief unlimited] || [dict get $r limit] ne ""} { lappend out "$name: a limit the specification does not have" }
    }
    return $out
}

# Differences between a corner set (dict name -> {mos res cap vdd temp short})
# and the specification's corners.
proc corners_against_brief {set brief} {
    set out {}
    dict for {name b} [dict get $brief corners] {
        if {![dict exists $set $name]} { lappend out "$name: missing"; continue }
        set c [dict get $set $name]
        foreach k {mos res cap} { if {[dict get $c $k] ne [dict get $b $k]} { lappend out "$name: $k [dict get $c $k], specification [dict get $b $k]" } }
        foreach k {vdd temp} { if {[dict get $c $k] != [dict get $b $k]} { lappend out "$name: $k [dict get $c $k], specification [dict get $b $k]" } }
        if {[dict get $c short] != ([dict get $b form] eq "short")} { lappend out "$name: short-form flag [dict get $c short], specification [dict get $b form]" }
    }
    foreach name [dict keys $set] { if {![dict exists $brief corners $name]} { lappend out "$name: not a corner of the specification" } }
    return $out
}

test table-1 {every limit, direction and unit of the block's table is the specification's} -body {
    rows_against_brief $spec $brief
} -result {}

test table-2 {the corner set (MOS, R and C sections, supply, temperature, form) is the specification's} -body {
    corners_against_brief $holif::corners::set $brief
} -result {}

# The comparisons go red on each way of easing the table (issue 12's list).
proc mutate_row {spec row args} { dict set spec rows $row [dict merge [dict get $spec rows $row] [dict create {*}$args]]; set spec }
test table-3 {the comparison turns red on a moved limit, a flipped direction or a narrower supply range} -body {
    lmap m {{current limit 13} {iip3 dir max limit -10} {irr2 limit 25} {supply limit {1.1 1.3}}
            {mc_yield sample_min 25} {p1db limit -20} {gain unit dBm}} {
        expr {[llength [rows_against_brief [mutate_row $spec {*}$m] $brief]] > 0}
    }
} -result {1 1 1 1 1 1 1}

test table-4 {the comparison turns red on a corner paired with the other RC section, or moved in supply or temperature} -body {
    set s $holif::corners::set
    set a [dict replace $s slow [dict replace [dict get $s slow] cap cap_bcs]]
    set b [dict replace $s fast [dict replace [dict get $s fast] res res_wcs cap cap_wcs vdd 1.2 temp 85]]
    set c [dict replace $s typ_hot [dict replace [dict get $s typ_hot] temp 70]]
    set d [dict replace $s sf [dict replace [dict get $s sf] short 1]]
    lmap x [list $a $b $c $d [dict remove $s fs]] { expr {[llength [corners_against_brief $x $brief]] > 0} }
} -result {1 1 1 1 1}

test spec-load-1 {a limit with a written reason is refused at load} -body {
    set d [scratch spec]
    set h [open $specfile]; set t [read $h]; close $h
    set t [string map [list "irr2        \{unit dB  dir min limit 35 " \
        "irr2        \{unit dB  dir min limit 25   reason eased "] $t]
    if {![string match "*limit 25   reason eased*" $t]} { error "mutation not applied" }
    set h [open $d/spec.tcl w]; puts $h $t; close $h
    holif::spec::load $d/spec.tcl
} -returnCodes error -match glob -result {*row 'irr2'*a limit never changes*}

test spec-load-2 {a moved limit loads but is not the specification's; a second limit column is refused at load} -body {
    set d [scratch spec2]
    set h [open $specfile]; set t [read $h]; close $h
    set t1 [string map [list "dir max limit 12 " "dir max limit 13 "] $t]
    if {![string match "*current*dir max limit 13 *" $t1]} { error "mutation not applied" }
    set h [open $d/spec.tcl w]; puts $h $t1; close $h
    set s [holif::spec::load $d/spec.tcl]
    set moved [rows_against_brief $s $brief]
    set t2 [string map [list "dir max limit 12 " "dir max brief 12   limit 12 "] $t]
    if {![string match "*brief 12   limit 12 *" $t2]} { error "mutation not applied" }
    set h [open $d/spec.tcl w]; puts $h $t2; close $h
    set code [catch {holif::spec::load $d/spec.tcl} msg]
    list $moved $code [string match "*row 'current'*second limit column 'brief'*" $msg]
} -result {{{current: limit 13 against the specification's 12}} 1 1}

# ------------------------------------------------------- just past each limit
# For every row with a limit: at the limit passes, 0.01 of its unit past it
# fails, on each side the row has; a missing value fails.  Returns the cases
# that came out wrong (empty when every gate holds).
proc just_past {spec} {
    set bad {}
    foreach row [holif::spec::rows $spec] {
        set r [holif::spec::row $spec $row]
        set lim [dict get $r limit]
        if {$lim eq ""} continue
        set cases {}
        switch -- [dict get $r dir] {
            min   { lappend cases $lim pass [expr {$lim - 0.01}] fail [expr {$lim + 0.01}] pass }
            max   { lappend cases $lim pass [expr {$lim + 0.01}] fail [expr {$lim - 0.01}] pass }
            eq    { lappend cases $lim pass [expr {$lim + 0.01}] fail [expr {$lim - 0.01}] fail }
            range {
                lassign $lim lo hi
                lappend cases $lim pass [list [expr {$lo + 0.01}] $hi] fail [list $lo [expr {$hi - 0.01}]] fail \
                    [list [expr {$lo - 0.01}] [expr {$hi + 0.01}]] pass
            }
        }
        lappend cases MISSING fail "" fail
        foreach {v want} $cases {
            set got [holif::spec::verdict $spec $row $v]
            if {$got ne $want} { lappend bad "$row $v: $got, want $want" }
        }
    }
    return $bad
}

test gate-1 {every row: at the limit passes, 0.01 past it fails, on each side; a missing value fails} -body {
    just_past $spec
} -result {}

# An eq row (no row of this block has one; the kind is there for others).
test gate-2 {an eq row fails 0.01 off on either side and passes at its value} -body {
    set s [dict create rows [dict create vref [dict create unit V dir eq limit 0.6 bench x cond x paper -]]]
    lmap v {0.6 0.61 0.59 MISSING} { holif::spec::verdict $s vref $v }
} -result {pass fail fail fail}

test gate-3 {the just-past cases turn red when the verdict takes a tolerance (the mutation 'widen the supply's tolerance by 0.2 V')} -body {
    rename holif::spec::verdict holif::spec::verdict_kept
    proc holif::spec::verdict {spec name value} {
        set d [dict get [holif::spec::row $spec $name] dir]
        if {![holif::spec::numeric $d $value]} { return fail }
        set m [holif::spec::margin $spec $name $value]
        if {$m eq ""} { return info }
        expr {$m >= -0.2 ? "pass" : "fail"}
    }
    set n [llength [just_past $spec]]
    rename holif::spec::verdict {}
    rename holif::spec::verdict_kept holif::spec::verdict
    expr {$n > 0}
} -result 1

test gate-4 {the datasheet judges cells as the spec does: just past fails in the table, at the limit passes} -body {
    set meas [dict create gain {typ 5 slow 4.99} nf {typ 20 slow 20.01} current {typ 12 slow 12.01} iip3 {typ -5 slow -5.01}]
    set cells [holif::datasheet::cells $spec $meas {typ slow}]
    lmap r {gain nf current iip3} { list [dict get $cells $r typ verdict] [dict get $cells $r slow verdict] }
} -result {{pass fail} {pass fail} {pass fail} {pass fail}}

# The supply row: the range of the columns' supplies over which every other
# row passes.
set sg [dict replace $spec rows [dict filter [dict get $spec rows] key supply gain]]
proc supply_meas {fail_at} {
    set meas [dict create supply {typ 1.2 slow 1.08 fast 1.32}]
    foreach c {typ slow fast} { dict set meas gain $c [expr {$c eq $fail_at ? 4.99 : 5.0}] }
    return $meas
}
test gate-5 {supply: passes when every other row passes at 1.08, 1.2 and 1.32 V; fails at the column where one does not} -body {
    set out {}
    foreach f {none slow fast} {
        lassign [holif::datasheet::table $sg [supply_meas $f] {typ slow fast}] md fails cells
        regexp {\| supply \|(?:[^|]*\|){5} ([^|]*) \|} $md -> w
        lappend out [list [dict get $cells supply slow verdict] [dict get $cells supply fast verdict] [llength [lsearch -all -glob $fails supply:*]] [string trim $w]]
    }
    set out
} -result {{pass pass 0 {1.08 to 1.32}} {fail pass 1 {1.20 to 1.32}} {pass fail 1 {1.08 to 1.20}}}

test gate-6 {supply: columns that do not reach 1.08 and 1.32 V fail the row (the range is covered, not assumed)} -body {
    set meas [dict create supply {typ 1.2 hi 1.32} gain {typ 6 hi 6}]
    lassign [holif::datasheet::table $sg $meas {typ hi}] md fails
    lsearch -inline -glob $fails supply:*
} -result {supply: worst 1.20 to 1.32 V against 1.08 to 1.32; low end 1.20 V short of 1.08}

# ------------------------------------------------------------- Monte Carlo
set smin [holif::spec::field $spec mc_yield sample_min]
test gate-7 {Monte Carlo: a sample at the per-sample threshold counts, 0.01 dB under it does not} -body {
    list [lindex [holif::measure::yield [list $smin] $smin] 1] [lindex [holif::measure::yield [list [expr {$smin - 0.01}]] $smin] 1] $smin
} -result {1 0 30}

test gate-8 {Monte Carlo: 90 % yield passes, one sample fewer fails (20 and 200 samples)} -body {
    set out {}
    foreach {n k} {20 18 20 17 200 180 200 179} {
        set w [concat [lrepeat $k $smin] [lrepeat [expr {$n - $k}] [expr {$smin - 0.01}]]]
        lassign [holif::measure::yield $w $smin] - pass y
        lappend out [holif::spec::verdict $spec mc_yield $y]
    }
    set out
} -result {pass fail pass fail}

test gate-9 {Monte Carlo figures take the threshold given (the spec's), not one of their own} -body {
    info args holif::measure::mc_figures
} -result {results meta threshold}

# ------------------------------------------------------------- other rules
test gate-10 {IRR floor rule: a reading floor_margin under its floor is a value, 0.01 dB closer is a bound} -body {
    set m $holif::measure::floor_margin
    list $m [holif::signoff::judged_irr [expr {60.0 - $m}] 60.0] [holif::signoff::judged_irr [expr {60.0 - $m + 0.01}] 60.0] \
         [holif::signoff::judged_irr 70.0 60.0] [lindex [holif::signoff::judged_irr 40.0 ""] 0]
} -result {6.0 {54.0 0} {48.01 1} {54.0 1} FLOOR}

test gate-11 {hand against simulation: 2.00 dB apart agrees, 2.01 dB does not} -body {
    list $holif::hand::tolerance [holif::hand::agrees 40.0 42.0] [holif::hand::agrees 40.0 42.01] [holif::hand::agrees 42.01 40.0]
} -result {2.0 1 0 0}

test gate-12 {the supply current is the vdd source's current (which holds iref), counted once} -body {
    # made-up results of one wanted-tone run: idd 8 mA, the bench's iref 0.1 mA
    set res [dict create r [dict create idd 8e-3 iref 1e-4 dft_vi_3e+07 {0.01 0} dft_vq_3e+07 {0 0.01} dft_vrf_2.4e+09 {0.002 0} \
        dft_vi_1e+07 {1e-9 0} dft_vq_1e+07 {1e-9 0} dft_vi_5e+07 {1e-9 0} dft_vq_5e+07 {1e-9 0}]]
    set meta [dict create r [dict create band low voc 0.002 rsrc 100 roles {{30e6 rf} {10e6 probe} {50e6 probe}} tones {{2.4e9 0.002 0}}]]
    format %.6f [dict get [holif::measure::irr_figures $res $meta] current_mA]
} -result 8.000000

test gate-12a {pin gain: the output over the pin voltage, the worse of I and Q; the available gain against half the open-circuit voltage} -body {
    # I 10 mV, Q 8 mV at the output; 1 mV at the pins from a 2.83 mV source
    set res [dict create r [dict create idd 8e-3 dft_vi_3e+07 {0.01 0} dft_vq_3e+07 {0 0.008} dft_vrf_2.4e+09 {0.001 0} \
        dft_vi_1e+07 {1e-9 0} dft_vq_1e+07 {1e-9 0} dft_vi_5e+07 {1e-9 0} dft_vq_5e+07 {1e-9 0}]]
    set meta [dict create r [dict create band low voc 0.00283 rsrc 100 roles {{30e6 rf} {10e6 probe} {50e6 probe}} tones {{2.4e9 0.00283 0}}]]
    set f [holif::measure::irr_figures $res $meta]
    list [format %.2f [lindex [dict get $f low gain] 0 1]] [format %.2f [lindex [dict get $f low gain_iq] 0 2]] \
        [format %.2f [lindex [dict get $f low gain_av] 0 1]]
} -result {18.06 18.06 16.98}

test gate-12b {IRR per output against its own floor: the worse output is the figure, the image read at the same output} -body {
    # wanted: I and Q 10 mV; image: I 0.1 mV (40 dB), Q 0.01 mV (60 dB); pins 1 mV
    set common {idd 8e-3 dft_vi_1e+07 {1e-9 0} dft_vq_1e+07 {1e-9 0} dft_vi_5e+07 {1e-9 0} dft_vq_5e+07 {1e-9 0}}
    set res [dict create w [dict merge $common {dft_vi_3e+07 {0.01 0} dft_vq_3e+07 {0 -0.01} dft_vrf_2.4e+09 {0.001 0}}] \
        m [dict merge $common {dft_vi_3e+07 {0.0001 0} dft_vq_3e+07 {0.00001 0} dft_vrf_2.46e+09 {0.001 0}}]]
    set meta [dict create w [dict create band low voc 0.00283 rsrc 100 roles {{30e6 rf} {10e6 probe} {50e6 probe}} tones {{2.4e9 0.00283 0}}] \
        m [dict create band low voc 0.00283 rsrc 100 roles {{30e6 im2} {10e6 probe} {50e6 probe}} tones {{2.46e9 0.00283 0}}]]
    set f [holif::measure::irr_figures $res $meta]
    lassign [lindex [dict get $f low irr2] 0] fr irr floor
    lassign [lindex [dict get $f low irr2_iq] 0] - ii fi iq fq
    list [format %.1f $irr] [format %.1f $floor] [format %.1f $ii] [format %.1f $iq] [lmap x [dict get $f low iq [holif::measure::fkey 30e6]] {format %.2f $x}]
} -result {40.0 140.0 40.0 60.0 {0.00 -90.00}}

# Two-tone results made up so the fundamental and IM3 move by chosen
# slopes between -30 and -20 dBm available per tone.  Each tone's source
# has Voc = sqrt(8 * 100 ohm * P) (peak); the pin voltage is k * Voc in
# phase with it (k = 0.5: a matched input; 0.95: Zin = 1900 ohm, the pins
# read 20 log10(1.9) = 5.58 dB above the available power).  sep: the
# fundamental over IM3 at the lower level (dB); dq: Q's IM3 above I's (dB).
proc twotone_case {fs is {k 0.5} {sep 60.0} {dq 0.0}} {
    set res [dict create]; set meta [dict create]
    set tones0 {{2.405e9 0 0} {2.4e9 0 45}}
    foreach p {-30 -20} {
        set voc [expr {sqrt(8.0*100.0*1e-3*pow(10.0, $p/10.0))}]
        set tones [lmap t $tones0 {lreplace $t 1 1 $voc}]
        set l [expr {($p + 30)/10.0}]
        set fund [expr {pow(10.0, (-20.0 + 10.0*$fs*$l)/20.0)}]
        set r [dict create]
        foreach t $tones {
            lassign [holif::measure::voc_phasor $t] re im
            dict set r dft_vrf_[format %g [lindex $t 0]] [list [expr {$k*$re}] [expr {$k*$im}]]
        }
        foreach o {vi vq} {
            set im3 [expr {pow(10.0, (-20.0 - $sep + ($o eq "vq" ? $dq : 0.0) + 10.0*$is*$l)/20.0)}]
            dict set r dft_${o}_2.5e+07 [list $fund 0]; dict set r dft_${o}_3e+07 [list $fund 0]
            dict set r dft_${o}_2e+07 [list $im3 0]; dict set r dft_${o}_3.5e+07 [list $im3 0]
        }
        dict set res r$p $r
        dict set meta r$p [dict create kind twotone band low pin $p voc $voc rsrc 100 tones $tones bins {25e6 30e6 20e6 35e6}]
    }
    list [holif::measure::ip_figures $res $meta] $res $meta
}
proc twotone_iip3 {fs is} {
    set f [lindex [twotone_case $fs $is] 0]
    list [dict get $f low iip3] [format %.2f [dict get $f low fund_slope]] [format %.2f [dict get $f low im3_slope]]
}
test gate-13 {IIP3 slopes: IM3 at 3 +- 0.3 and the fundamental at 1 +- 0.1 dB/dB are accepted, 0.01 further is rejected} -body {
    set out {}
    foreach {fs is} {1.0 3.0 1.0 3.3 1.0 2.7 1.1 3.0 0.9 3.0 1.0 3.31 1.0 2.69 1.11 3.0 0.89 3.0} {
        lassign [twotone_iip3 $fs $is] v
        lappend out [expr {[string is double -strict $v] ? "ok" : $v}]
    }
    set out
} -result {ok ok ok ok ok REJECTED REJECTED REJECTED REJECTED}

test gate-14 {IIP3 against the available power from the lower level: -30 dBm available with IM3 60 dB under the tones is 0.00 dBm; beside it the pin-referred reading, equal for a matched input, 5.58 dB higher for Vpin = 0.95 Voc} -body {
    set out {}
    foreach k {0.5 0.95} {
        set f [lindex [twotone_case 1.0 3.0 $k] 0]
        lappend out [format %.2f [dict get $f low iip3]] [format %.2f [dict get $f low iip3_pin]] [format %.2f [dict get $f low pin_over_av]] \
            [lmap x [lrange [dict get $f low zin] 1 2] {expr {round($x)}}]
    }
    set out
} -result {0.00 0.00 0.00 {100 0} 0.00 5.58 5.58 {1900 0}}

# An independent check of the available-power IIP3: recomputed here from
# the pin-referred one and the pin over open-circuit voltage the made-up
# results hold (|Voc| from sqrt(8 R P) by hand, not from the kit), as
# IIP3_av = IIP3_pin - 20 log10(2 |Vpin| / |Voc|).  Taking Voc for Voc/2
# moves it by 6.02 dB, a swapped sign by twice the correction.
test gate-14a {the available-power IIP3 is the pin-referred one less 20 log10(2|Vpin|/|Voc|), recomputed by hand, for an input above and below 100 ohm} -body {
    set out {}
    foreach k {0.95 0.3} {
        lassign [twotone_case 1.0 3.0 $k] f res meta
        set r [dict get $res r-30]
        set vp {}
        foreach key {dft_vrf_2.405e+09 dft_vrf_2.4e+09} { lassign [dict get $r $key] re im; lappend vp [expr {hypot($re, $im)}] }
        set voc [expr {sqrt(8.0*100.0*1e-3*1e-3)}]
        # the pin-referred reading averages the two tones' pin powers (dB)
        set corr [expr {(20.0*log10(2.0*[lindex $vp 0]/$voc) + 20.0*log10(2.0*[lindex $vp 1]/$voc))/2.0}]
        set hand [expr {[dict get $f low iip3_pin] - $corr}]
        lappend out [format %.2f $corr] [expr {abs($hand - [dict get $f low iip3]) < 0.005}]
    }
    set out
} -result {5.58 1 -4.44 1}

test gate-14b {IIP3 is the worse output's, in either order, and its pin-referred reading is the same output's} -body {
    set out {}
    foreach dq {2.0 -2.0} {
        set f [lindex [twotone_case 1.0 3.0 0.95 60.0 $dq] 0]
        set i [dict get $f low ip_vi iip3]; set q [dict get $f low ip_vq iip3]
        lappend out [format %.2f [dict get $f low iip3]] [format %.2f [dict get $f low iip3_pin]] [expr {[dict get $f low iip3] == min($i, $q)}]
    }
    set out
} -result {-1.00 4.58 1 0.00 5.58 1}

# The row judged on the available-power IIP3 (a column with only the
# two-tone runs: the sign-off's rows, then the datasheet's cells), just
# past the limit on each side; the pin-referred reading beside it never
# decides: for Zin = 1900 ohm it reads 5.58 dB higher, for Vpin = 0.3 Voc
# 4.44 dB lower.
proc iip3_verdict {k sep} {
    set f [lindex [twotone_case 1.0 3.0 $k $sep] 0]
    set fig [dict create slow [dict create planned iip3 ip [dict create low [dict get $f low] high [dict get $f low]]]]
    set meas [holif::signoff::rows $::spec $fig slow]
    set cell [dict get [holif::datasheet::cells $::spec $meas slow] iip3 slow]
    list [format %.2f [dict get $cell value]] [format %.2f [dict get $f low iip3_pin]] [dict get $cell verdict]
}
test gate-17 {IIP3 is judged on the available power: -5.00 passes, -5.01 fails, -4.99 passes, whatever the pin-referred reading} -body {
    lmap {k sep} {0.95 50.0 0.95 49.98 0.95 50.02 0.3 50.0 0.3 49.98} { iip3_verdict $k $sep }
} -result {{-5.00 0.58 pass} {-5.01 0.57 fail} {-4.99 0.59 pass} {-5.00 -9.44 pass} {-5.01 -9.45 fail}}

# Single-tone results made up so the gain at 30 MHz falls by chosen
# compressions (dB) at -15, -10 and -5 dBm available; the pin voltage is
# 0.9 Voc (the pins read 20 log10(1.8) = 5.11 dB above the available
# power); small-signal pin gain 6 dB on I and Q, plus dq of compression on
# Q.  d: the small-signal run's 20 log10(2|Vpin|/|Voc|) handed to the
# figures (5.11 when the input impedance does not move with level).
proc p1db_case {comps {d 5.1055} {dq 0.0}} {
    set res [dict create]; set meta [dict create]
    foreach p {-15 -10 -5} c $comps {
        set voc [expr {sqrt(8.0*100.0*1e-3*pow(10.0, $p/10.0))}]
        set vp [expr {0.9*$voc}]
        set gi [expr {pow(10.0, (6.0 - $c)/20.0)}]
        set gq [expr {pow(10.0, (6.0 - $c - $dq)/20.0)}]
        dict set res r$p [dict create dft_vrf_2.4e+09 [list $vp 0] dft_vi_3e+07 [list [expr {$gi*$vp}] 0] dft_vq_3e+07 [list 0 [expr {$gq*$vp}]]]
        dict set meta r$p [dict create kind single band low pin $p voc $voc rsrc 100 tones [list [list 2.4e9 $voc 90]] bins {30e6}]
    }
    set f [holif::measure::ip_figures $res $meta [dict create low [list 6.0 6.0 $d]]]
    lmap k {p1db p1db_pin} {
        set v [dict get $f low $k]
        if {[string is double -strict $v]} { format %.2f $v } else { set v }
    }
}
test gate-16 {P1dB against the available power, the pin-referred one beside it: 1 dB of compression at a level is that level; between levels interpolated; not reached or passed at the first level gives a bound} -body {
    lmap c {{0.2 1.0 2.0} {0.5 1.5 3.0} {0.1 0.3 0.99} {1.2 2 3}} { p1db_case $c }
} -result {{-10.00 -4.89} {-12.50 -7.39} {>-5.00 >0.11} {<-15.00 <-9.89}}

test gate-16a {P1dB against the available power counts a pin voltage that moves with level: 0.4 dB more of 2|Vpin|/|Voc| at small signal is 0.4 dB more compression (a sign error reads -8.00)} -body {
    p1db_case {0.2 1.0 2.0} 5.5055
} -result {-12.50 -4.89}

test gate-16b {P1dB is the worse output's, in either order} -body {
    list [p1db_case {0.2 1.0 2.0} 5.1055 0.4] [p1db_case {0.6 1.4 2.4} 5.1055 -0.4]
} -result {{-12.50 -7.39} {-12.50 -7.39}}

test gate-15 {floors must reach 20 dB past the IRR limit: 55.00 dB over a 35 dB limit passes, 54.99 is reported} -body {
    set fig [dict create typ [dict create tone [dict create \
        low [dict create irr1_iq {{15e6 60 55.0 60 70}} irr2_iq {{45e6 60 80 60 54.99}}] \
        high [dict create irr1_iq {} irr2_iq {}]]]]
    list $holif::signoff::floor_reach [holif::signoff::floors_short $spec $fig typ]
} -result {20.0 {{typ low irr2 45 MHz Q 54.99}}}

# ------------------------------------------------------------- I/Q sequence
# Made-up tone figures of one column: the phase arg(Q/I) at 15, 30 and 45
# MHz in each band (phl, phh: three degrees each), the rest passing.
proc tone_fig {phl phh {zl {100 0}} {zh {100 0}}} {
    set t [dict create current_mA 8.0]
    foreach band {low high} phs [list $phl $phh] z [list $zl $zh] {
        set iq [dict create]
        foreach f {15e6 30e6 45e6} ph $phs { dict set iq [holif::measure::fkey $f] [list 0.0 $ph] }
        set irr_iq {{15e6 50 200 50 200} {30e6 50 200 50 200} {45e6 50 200 50 200}}
        dict set t $band [dict create gain {{15e6 6} {30e6 6} {45e6 6}} irr1 {{15e6 50 200} {30e6 50 200} {45e6 50 200}} \
            irr2 {{15e6 50 200} {30e6 50 200} {45e6 50 200}} iq $iq zin [list [list [dict get [holif::irr::plan $band 30e6] rf] {*}$z]] \
            gain_iq {{15e6 6 6} {30e6 6 6} {45e6 6 6}} gain_av {{15e6 11 } {30e6 11} {45e6 11}} irr1_iq $irr_iq irr2_iq $irr_iq]
    }
    return $t
}
# The sequence row's value and verdict for a column of tone figures.
proc seq_cell {t} {
    set meas [holif::signoff::rows $::spec [dict create typ [dict create planned tone tone $t]] typ]
    set cells [holif::datasheet::cells $::spec $meas typ]
    list [format %.2f [dict get $meas iq_sequence typ]] [dict get $cells iq_sequence typ verdict]
}
test gate-19 {the phasor convention: arg(Q/I) = -90 deg is Q lagging I by a quarter period, the wanted sequence (deviation 0); +90 is I and Q swapped (180)} -body {
    # I = cos(wt), Q = sin(wt) = cos(wt - 90 deg) sampled as the benches'
    # plain DFT reads them: re = 2 mean(x cos), im = -2 mean(x sin)
    set n 1000; set ri 0; set ii 0; set rq 0; set iq 0
    for {set k 0} {$k < $n} {incr k} {
        set w [expr {2*acos(-1)*$k/$n}]
        set ri [expr {$ri + 2.0*cos($w)*cos($w)/$n}]; set ii [expr {$ii - 2.0*cos($w)*sin($w)/$n}]
        set rq [expr {$rq + 2.0*sin($w)*cos($w)/$n}]; set iq [expr {$iq - 2.0*sin($w)*sin($w)/$n}]
    }
    set ph [expr {[holif::cx::arg [holif::cx::div [list $rq $iq] [list $ri $ii]]]*180.0/acos(-1)}]
    list [format %.2f $ph] [format %.2f [holif::signoff::iq_deviation $ph]] [format %.2f [holif::signoff::iq_deviation 90.0]] $holif::signoff::wanted_iq_phase
} -result {-90.00 0.00 180.00 -90.0}

test gate-20 {sequence: a deviation of +89 or -89 deg passes, +91 or -91 fails, at any IF point of either band} -body {
    set out {}
    foreach dev {89 -89 91 -91} {
        set ph [expr {-90.0 + $dev}]
        lappend out [seq_cell [tone_fig [list -90 $ph -90] {-90 -90 -90}]] [lindex [seq_cell [tone_fig {-90 -90 -90} [list -90 -90 $ph]]] 1]
    }
    set out
} -result {{89.00 pass} pass {89.00 pass} pass {91.00 fail} fail {91.00 fail} fail}

test gate-21 {sequence: the worst |deviation| over the points, in either order (a least pick reads 10); I and Q swapped gives the fault suite's signature} -body {
    list [holif::signoff::iq_sequence [tone_fig {-80 -90 -120} {-90 -90 -90}]] [holif::signoff::iq_sequence [tone_fig {-120 -90 -80} {-90 -90 -90}]] \
        [holif::signoff::iq_sequence [tone_fig {-90 -90 -90} {-80 -120 -90}]] \
        [holif::signoff::iq_sequence_signature $::spec [tone_fig {90 90 90} {90 90 90}]] \
        [catch {holif::signoff::iq_sequence [dict create current_mA 8]}]
} -result {30.0 30.0 30.0 {iq_sequence 180.0 deg against <= 90} 1}

test gate-22 {iq_phase_err is signed (Q lagging too much reads negative) and its worst is the larger magnitude with its sign, in either band order} -body {
    set out {}
    foreach {l h} {-89.7 -90.5 -90.5 -89.7 -89.5 -90.3 -90.3 -89.5} {
        set meas [holif::signoff::rows $::spec [dict create typ [dict create planned tone tone [tone_fig [list -90 $l -90] [list -90 $h -90]]]] typ]
        lappend out [format %.2f [dict get $meas iq_phase_err typ]]
    }
    lappend out [dict get [holif::datasheet::cells $::spec [dict create iq_phase_err {typ -0.5}] typ] iq_phase_err typ verdict]
    lassign [holif::datasheet::table $::spec [dict create iq_phase_err {typ 0.3 slow -0.5}] {typ slow}] md
    lappend out [regexp {\| iq_phase_err \|[^\n]*\| 0.30 \| -0.50 \| -0.50 \| - \| info \|} $md]
} -result {-0.50 -0.50 0.50 0.50 info 1}

# ------------------------------------------------------------- each bench's rows apart
test rows-1 {a column with IIP3 figures and no tone figures: the tone rows are n/r (not run), the IIP3 a figure; planned tone without figures fails} -body {
    set f [lindex [twotone_case 1.0 3.0 0.95 50.0] 0]
    set ip [dict create low [dict get $f low] high [dict get $f low]]
    set out {}
    foreach planned {iip3 {tone iip3}} {
        set meas [holif::signoff::rows $::spec [dict create slow [dict create planned $planned ip $ip]] slow]
        set cells [holif::datasheet::cells $::spec $meas slow]
        lappend out [lmap r {gain iq_sequence current iip3 p1db nf} {
            set v [dict get $cells $r slow value]
            if {[string is double -strict $v]} { set v [format %.2f $v] }
            list $v [dict get $cells $r slow verdict]
        }]
    }
    set out
} -result {{{n/r n/r} {n/r n/r} {n/r n/r} {-5.00 pass} {n/r n/r} {n/r n/r}} {{MISSING fail} {MISSING fail} {MISSING fail} {-5.00 pass} {n/r n/r} {n/r n/r}}}

test rows-2 {a rejected IIP3 prints REJECTED FAIL, never n/r; a failed run prints FAILED naming it, in its own rows only} -body {
    set f [lindex [twotone_case 1.0 3.31 0.95 50.0] 0]
    set ip [dict create low [dict get $f low] high [dict get $f low]]
    set fig [dict create slow [dict create planned {tone iip3} ip $ip failed [dict create tone "run slow/low-rf failed: singular matrix: x (deck d, log l)"]]]
    set meas [holif::signoff::rows $::spec $fig slow]
    lassign [holif::datasheet::table $::spec $meas slow] md fails
    list [regexp {\| iip3 \|[^\n]*\| REJECTED FAIL \|} $md] [dict get $meas gain slow] [regexp {\| gain \|[^\n]*\| FAILED \(run slow/low-rf failed: singular matrix: x \(deck d, log l\)\) FAIL \|} $md] \
        [llength [lsearch -all -glob $fails iip3:*]] [llength [lsearch -all -glob $fails gain:*]] [dict get $meas p1db slow]
} -result {1 {FAILED (run slow/low-rf failed: singular matrix: x (deck d, log l))} 1 1 1 n/r}

test rows-2a {tone figures that cannot give a row (no I/Q phase) fail the tone rows of that column by name, never abort the table or pass} -body {
    set t [tone_fig {-90 -90 -90} {-90 -90 -90}]
    foreach b {low high} { dict unset t $b iq }
    set meas [holif::signoff::rows $::spec [dict create typ [dict create planned {tone iip3} tone $t]] typ]
    list [string match "FAILED (no figure: *" [dict get $meas iq_sequence typ]] [string match "FAILED (no figure: *" [dict get $meas gain typ]] \
        [dict get [holif::datasheet::cells $::spec $meas typ] iq_sequence typ verdict] [dict get $meas iip3 typ]
} -result {1 1 fail MISSING}

test rows-3 {a column the form does not simulate is n/r in every row; a simulated column's rows of a bench not run are n/r, of a bench run are figures} -body {
    set meas [holif::signoff::rows $::spec [dict create typ [dict create planned tone tone [tone_fig {-90 -90 -90} {-90 -90 -90}]]] {typ fast}]
    list [dict get $meas gain fast] [dict get $meas supply fast] [dict get $meas gain typ] [dict get $meas iip3 typ] [dict get $meas nf typ] [dict get $meas supply typ]
} -result {n/r n/r 6 n/r n/r 1.2}

# The sign-off's simulate with the runner stubbed: each failed run makes
# its own group's rows FAILED and the others stand; runs that give no
# output make "no figure" failures, never an abort.
test rows-4 {simulate: failed runs and runs without figures are failures of their own rows, the table is still written} -body {
    set s [dict remove $::spec bias]
    rename holif::runner::run_partial holif::runner::run_partial_kept
    proc holif::runner::run_partial {jobs {nmax ""}} {
        set failed [dict create]
        foreach j $jobs { if {[string match *2t* [lindex $j 0]]} { dict set failed [lindex $j 0] "singular matrix (deck [lindex $j 1])" } }
        list [dict create] $failed
    }
    set so [dict create form short corners slow mc_n 0 mc_seed 1000 benches {tone ip} p1db_at {} ip_at {slow}]
    set rc [catch {holif::signoff::simulate $s $so [list "" $s]} fig]
    rename holif::runner::run_partial {}
    rename holif::runner::run_partial_kept holif::runner::run_partial
    if {$rc} { error $fig }
    set meas [holif::signoff::rows $::spec $fig slow]
    list [dict get $fig slow planned] [lsort [dict keys [dict get $fig slow failed]]] \
        [string match "FAILED (run slow/*-2tm30 failed: singular matrix*" [dict get $meas iip3 slow]] \
        [string match "FAILED (no figure: *" [dict get $meas gain slow]] [dict get $meas p1db slow] [dict get $meas nf slow]
} -result {{iip3 tone} {iip3 tone} 1 1 n/r n/r}

test datasheet-6 {the datasheet prints IIP3 against the available power with the pin-referred reading, Zin and S11 beside it, whether the input is matched, every n/r cell, and each failed run} -body {
    set f [lindex [twotone_case 1.0 3.0 0.95 50.0] 0]
    set ip [dict create low [dict get $f low] high [dict get $f low]]
    set ph {-90 -90 -90}
    set fig [dict create slow [dict create planned {tone iip3} tone [tone_fig $ph $ph {852 -2218} {400 -875}] ip $ip] \
                         fast [dict create planned {tone iip3} tone [tone_fig $ph $ph {150 20} {90 -30}] failed [dict create iip3 "run fast/low-2tm30 failed: singular matrix (deck d)"]]]
    set cols {slow fast typ}
    set so [dict create form short corners $cols columns $cols]
    set meas [holif::signoff::rows $::spec $fig $cols]
    lassign [holif::signoff::datasheet $::spec $fig $so $meas {} {}] md fails
    list [regexp {\| slow \| low \| -5.00 \| 0.58 \| 5.58 \| 1900 - j0 ohm \| -0.9 \| 1.00 / 3.00 \| - \| - \|} $md] \
        [regexp {\| slow \| 852 - j2218 ohm \| 400 - j875 ohm \| -0.[0-9] \| -[0-9.]+ \| no \|} $md] \
        [regexp {\| fast \| [^\n]*\| yes \|} $md] \
        [regexp {matched \(S11 <= -10.0 dB in both bands\) in: fast; not matched in: slow\.} $md] \
        [regexp {n/r \(not run in this form[^\n]*: column typ \(every row\); p1db: slow, fast; nf: slow, fast\.} $md] \
        [regexp -- {- fast, iip3: run fast/low-2tm30 failed: singular matrix} $md] \
        [regexp {\| iip3 \|[^\n]*\| -5.00 \| FAILED \(run fast/low-2tm30 failed: singular matrix \(deck d\)\) FAIL \| n/r \|} $md] \
        [regexp {IIP3 I \(levels -30/-20 dBm available\) \| -5.00 dBm available \([-0-9.]+ from the upper level\), 0.58 dBm at the pins} $md] \
        [regexp {I/Q at 30 MHz \| Q/I 0.000 dB, arg\(Q/I\) -90.00 deg: \+0.00 deg from the wanted sequence} $md]
} -result {1 1 1 1 1 1 1 1 1}

# ------------------------------------------------------------- input match
test gate-23 {S11 against 100 ohm and the matched verdict: -10.00 dB (Zin 192.49 ohm) counts as matched, -9.99 dB does not, in either band} -body {
    set g1 [expr {pow(10.0, -10.0/20.0)}]; set g2 [expr {pow(10.0, -9.99/20.0)}]
    set z1 [expr {100.0*(1+$g1)/(1-$g1)}]; set z2 [expr {100.0*(1+$g2)/(1-$g2)}]
    set ph {-90 -90 -90}
    list [format %.2f [holif::signoff::s11_db $z1 0]] [format %.2f [holif::signoff::s11_db $z2 0]] [format %.2f [holif::signoff::s11_db 1900 0]] \
        [holif::signoff::matched [tone_fig $ph $ph [list $z1 0] [list $z1 0]]] \
        [holif::signoff::matched [tone_fig $ph $ph [list $z2 0] [list $z1 0]]] \
        [holif::signoff::matched [tone_fig $ph $ph [list $z1 0] [list $z2 0]]] \
        [holif::signoff::matched [tone_fig $ph $ph {852 -2218} {400 -875}]]
} -result {-10.00 -9.99 -0.92 1 0 0 0}

# ------------------------------------------------------------- the datasheet
test datasheet-1 {a missing measurement fails the row, it is never blank} -body {
    set meas [dict create gain {typ 9.1 slow 7.0} nf {typ 15}]
    lassign [holif::datasheet::table $spec $meas {typ slow}] md fails
    list [regexp {\| gain \|[^\n]*\| 7.00 \| 2.00 \| pass \|} $md] \
         [regexp {\| nf \|[^\n]*MISSING[^\n]*FAIL} $md] \
         [llength [lsearch -all -glob $fails nf:*]]
} -result {1 1 1}

test datasheet-2 {the worst corner sets the verdict} -body {
    set meas [dict create gain {typ 9.1 slow 4.2}]
    lassign [holif::datasheet::table $spec $meas {typ slow}] md fails
    lsearch -inline -glob $fails gain:*
} -match glob -result {gain: worst 4.20 dB against >= 5*}

test datasheet-3 {paper figures are printed but never judged} -body {
    set meas [dict create irr1 {typ 36}]
    lassign [holif::datasheet::table $spec $meas {typ}] md fails
    list [regexp {\| irr1 \|[^\n]*\| 36.00 \| 1.00 \| pass \| 40/39 / 45/44 \|} $md] [llength [lsearch -all -glob $fails irr1:*]]
} -result {1 0}

test datasheet-4 {a row judged only at typical (area) ignores the other columns} -body {
    set meas [dict create area {typ 0.5 slow 3.0}]
    lassign [holif::datasheet::table $spec $meas {typ slow}] md fails
    list [regexp {\| area \|[^\n]*\| 0.50 \| \(3.00\) \|} $md] [llength [lsearch -all -glob $fails area:*]]
} -result {1 0}

test datasheet-5 {a column the form does not run (n/r) is shown, not judged, and reported as unmeasured} -body {
    set meas [dict create iip3 {typ -3 typ-post n/r}]
    set cells [holif::datasheet::cells $spec $meas {typ typ-post}]
    list [dict get $cells iip3 typ verdict] [dict get $cells iip3 typ-post verdict]
} -result {pass n/r}

# The per-view verdicts on made-up figures.
set vmeas [dict create gain {typ 8.7 slow 5.7 typ-post -0.9 slow-post -4.6} nf {typ 18 slow 21 typ-post 26 slow-post 30} \
    irr1 {typ 52 slow 50 typ-post 35.4 slow-post 33.9}]
set vviews [holif::signoff::verdicts $spec $vmeas {typ slow typ-post slow-post} {}]

test verdict-1 {each view is judged on its own columns, cell by cell} -body {
    list [lsort [lmap f [dict get $vviews schematic fails] {set r [lindex [split $f :] 0]; expr {$r in {gain nf irr1} ? $r : [continue]}}]] \
         [lsort [lmap f [dict get $vviews extracted fails] {set r [lindex [split $f :] 0]; expr {$r in {gain nf irr1} ? $r : [continue]}}]] \
         [dict get $vviews schematic cells nf slow verdict] [dict get $vviews extracted cells irr1 typ-post verdict] \
         [dict get $vviews extracted cells irr1 slow-post verdict]
} -result {nf {gain irr1 nf} fail pass fail}


# Bias sanity (holif::bias): each branch's band and the supply minimum are
# gates; a current just past either edge of a band fails, just inside
# passes, and the reference branch out of band is the stop that names the pin.
test gate-bias-1 {bias bands: just inside passes, just past either edge fails; supply just below its minimum fails} -body {
    package require holif::bias
    set spec [holif::spec::load [file join $::ROOT blocks downconverter spec.tcl]]
    set b [dict get $spec bias]
    # every branch at its band's centre, the supply at 2x its minimum
    set res [dict create ivdd [expr {2e-3 * [dict get $b supply_min]}]]
    dict for {n d} [dict get $b branches] { lassign [dict get $d band] lo hi; dict set res i_$n [expr {($lo + $hi) / 2 * 1e-6}] }
    set out [llength [dict get [holif::bias::judge $spec $res] fails]]
    lassign [dict get $b branches vg1 band] lo hi
    foreach ua [list [expr {$lo * 1.001}] [expr {$hi * 0.999}] [expr {$lo * 0.999}] [expr {$hi * 1.001}]] {
        set r $res; dict set r i_vg1 [expr {$ua * 1e-6}]
        lappend out [llength [dict get [holif::bias::judge $spec $r] fails]]
    }
    set r $res; dict set r ivdd [expr {0.999e-3 * [dict get $b supply_min]}]
    lappend out [llength [dict get [holif::bias::judge $spec $r] fails]]
    # the reference out of band: the stop names the pin and the branch
    set r $res; dict set r i_[dict get $b ref] 0.0
    set j [holif::bias::judge $spec $r]
    lappend out [dict get $j ref_ok] [string match "*pin iref: the reference mirror*" [holif::bias::stop_message $spec typ $j]]
} -result {0 0 0 1 1 1 0 1}

test gate-bias-2 {every bias band holds the schematic's spread over the seven corners widened by 30 % (reports/bias/bias.md)} -body {
    set h [open [file join $::ROOT reports bias bias.md]]; set t [read $h]; close $h
    list [regexp -all {\| yes \|} $t] [regexp -all {\| NO \|} $t]
} -result {15 0}

testsDone
