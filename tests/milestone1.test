# Milestone 1 checks on the real block by simulation at typical: band
# selection flips with (S1,S2); the hand analysis follows simulation for LO
# errors and ranks the polyphase resistors.  (The reversed LO1 sequence and
# the polyphase resistor 30 % off are simulated by the fault suite,
# tests/faults.test, from tests/cases/faults.tcl.)
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require holif::spec
package require holif::measure
package require holif::signoff
package require holif::hand

set spec [holif::spec::load [file join $::ROOT blocks downconverter spec.tcl]]
set lim_bs [dict get [holif::spec::row $spec band_select] limit]
set lim_irr2 [dict get [holif::spec::row $spec irr2] limit]


# LO error points for the hand-analysis check (a subset of the report's).
# Both signs of LO1 amplitude error: the drive curve is not straight.
set lopts {{lo1 {0 3} lo2 {0 0}} {lo1 {1 0} lo2 {0 0}} {lo1 {-1 0} lo2 {0 0}}}
puts stdout "milestone1: 18 tone runs at typical (the baseline's wanted and image runs and 3 drive sensitivity runs in both bands; 3 LO1 error points in the low band)"
# The hand comparison's scenarios: baseline "base", drive sensitivities,
# LO error points.  The points run in the low band only here (CI time);
# reports/milestone1.md compares both bands.
set sc [holif::hand::scenarios $spec typ $lopts low]
set fig [holif::hand::simulate $sc 3]
dict set fig ok [dict get $fig base]

proc worst {t name} {
    set w 1e9
    foreach band {low high} { foreach e [dict get $t $band $name] { set w [expr {min($w, [lindex $e 1])}] } }
    return $w
}

test band-1 {each band's tone passes with its own switch setting and is rejected with the other} -body {
    set bs [holif::signoff::band_select [dict get $fig ok]]
    list [expr {$bs >= $lim_bs}] [format %.1f $bs]
} -match glob -result {1 *}

test band-2 {wanted gain is positive in both bands (the switch does select)} -body {
    set t [dict get $fig ok]
    list [expr {[lindex [dict get $t low gain] 1 1] > 0}] [expr {[lindex [dict get $t high gain] 1 1] > 0}]
} -result {1 1}

test ppf-rank-1 {the hand analysis ranks every section's resistor at +-30 % and agrees that section 1 fails} -body {
    set p [holif::hand::ppf $spec typ]
    set rows {}
    foreach s {0 1 2 3} {
        foreach e {0.7 1.3} {
            set pp [dict replace $p err [list R,$s,0 $e]]
            set w 1e9
            foreach band {low high} {
                foreach f {15e6 20e6 25e6 30e6 35e6 40e6 45e6} {
                    set w [expr {min($w, [dict get [holif::hand::predict $pp $band $f {0 0} {0 0}] irr2])}]
                }
            }
            lappend rows [list [expr {$s+1}] $e $w]
            puts stdout [format "milestone1: hand IRR2 worst, section %d R x%.1f: %.1f dB" [expr {$s+1}] $e $w]
        }
    }
    # Section 1 at 0.7x fails, and it is the worst of all sections.
    set s1 [lindex [lsearch -inline -index 0 -all $rows 1] 0 2]
    list [expr {$s1 < $lim_irr2}] [expr {$s1 <= [tcl::mathfunc::min {*}[lmap r $rows {lindex $r 2}]] + 1e-9}]
} -result {1 1}

# The model carries the RF front end's response (the first image of each
# band is the other band's RF) and the LO1 drive curve per band, gain and
# phase, measured 1 dB up and down (issue 3).  The comparison gates.  Its
# LO1 amplitude points rest on drive figures of tenths of a dB per dB: if
# the switches are ever driven hard enough that these fall to hundredths,
# the transient's numerical resolution sets such points (seen on an earlier
# netlist, reports/milestone1.md) and this check will say so by failing.
test hand-0 {the comparison has points to compare (predictions under the baseline) and none further off than 3 dB} -body {
    set rows [holif::hand::rows $spec typ $lopts $fig]
    set cmp [holif::hand::comparable $rows 10.0]
    set worst [lindex [holif::hand::worst_disagreement $cmp] 0]
    foreach r $cmp {
        puts stdout [format "milestone1: LO1 %s LO2 %s %s %s %g MHz: sim %.1f hand %.1f dB (baseline %.1f)" [dict get $r lo1] [dict get $r lo2] \
            [dict get $r band] [dict get $r kind] [expr {[dict get $r f]/1e6}] [dict get $r sim] [dict get $r hand] [dict get $r base]]
    }
    puts stdout [format "milestone1: %d points compared, worst disagreement %.2f dB" [llength $cmp] $worst]
    list [expr {[llength $cmp] >= 4}] [expr {$worst <= 3.0}]
} -result {1 1}

test hand-1 {simulated IRR follows the hand analysis for LO errors (within 2 dB, where the prediction is 10 dB under the circuit's own baseline and the bench's floor)} -body {
    set rows [holif::hand::rows $spec typ $lopts $fig]
    set cmp [holif::hand::comparable $rows 10.0]
    set bad {}
    foreach r $cmp {
        if {![holif::hand::agrees [dict get $r sim] [dict get $r hand]]} { lappend bad "[dict get $r lo1]/[dict get $r lo2] [dict get $r band] [dict get $r kind] [dict get $r f]" }
    }
    list [expr {[llength $cmp] >= 4}] $bad
} -result {1 {}}

testsDone
