# Milestone 1 checks on the real block by simulation at typical:
# band selection flips with (S1,S2); a reversed LO1 sequence at the bench
# fails band selection; a polyphase resistor 30 % off fails IRR2.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require holif::spec
package require holif::measure
package require holif::signoff
package require holif::fault
package require holif::hand

set spec [holif::spec::load [file join $::ROOT blocks downconverter spec.tcl]]
set lim_bs [dict get [holif::spec::row $spec band_select] limit]
set lim_irr2 [dict get [holif::spec::row $spec irr2] limit]

# The fault: section 1's I+ resistor 30 % short (the first section sits
# nearest the low-impedance mixer load, so its error costs the most; the
# hand analysis below ranks every section).
set fault_sub ppf_section1
set fault_inst XR1
set ppf_fault [holif::fault::resize $spec ppf_r30 $fault_sub $fault_inst l 0.7]

# LO error points for the hand-analysis check (a subset of the report's).
set lopts {{lo1 {0 3} lo2 {0 0}} {lo1 {1 0} lo2 {0 0}}}
puts stderr "milestone1: 14 tone runs at typical (baseline, 2 drive sensitivities, 2 LO error points, reversed LO1, polyphase fault; both bands)"
# The hand comparison's scenarios (baseline "base", drive sensitivities,
# LO error points) plus the reversed LO1 and the polyphase fault.
set sc [holif::hand::scenarios $spec typ $lopts]
lappend sc [list lo1rev $spec typ short {lo1_seq reversed}] [list ppf $ppf_fault typ short {}]
set fig [holif::measure::irr_scenarios $sc]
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

test band-3 {a reversed LO1 sequence at the bench fails band selection} -body {
    set bs [holif::signoff::band_select [dict get $fig lo1rev]]
    list [holif::spec::verdict $spec band_select $bs] [expr {$bs < 0}] [format %.1f $bs]
} -match glob -result {fail 1 *}

test ppf-fault-1 {a polyphase resistor 30 % off fails IRR2 in simulation} -body {
    set ok [worst [dict get $fig ok] irr2]
    set bad [worst [dict get $fig ppf] irr2]
    puts stderr [format "milestone1: IRR2 worst %.1f dB clean, %.1f dB with %s/%s at 0.7x" $ok $bad $fault_sub $fault_inst]
    list [holif::spec::verdict $spec irr2 $ok] [holif::spec::verdict $spec irr2 $bad]
} -result {pass fail}

test ppf-fault-2 {the hand analysis ranks every section's resistor at +-30 % and agrees that section 1 fails} -body {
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
            puts stderr [format "milestone1: hand IRR2 worst, section %d R x%.1f: %.1f dB" [expr {$s+1}] $e $w]
        }
    }
    # Section 1 at 0.7x fails, and it is the worst of all sections.
    set s1 [lindex [lsearch -inline -index 0 -all $rows 1] 0 2]
    list [expr {$s1 < $lim_irr2}] [expr {$s1 <= [tcl::mathfunc::min {*}[lmap r $rows {lindex $r 2}]] + 1e-9}]
} -result {1 1}

test ppf-fault-3 {the fault was planted in the copy only} -body {
    set h [open [file join [dict get $ppf_fault dir] downconverter.spice]]; set a [read $h]; close $h
    set h [open [file join [dict get $spec dir] downconverter.spice]]; set b [read $h]; close $h
    expr {$a ne $b}
} -result 1

test hand-1 {simulated IRR follows the hand analysis for LO errors (within 2 dB, where the prediction is 10 dB under the circuit's own baseline)} -body {
    set rows [holif::hand::rows $spec typ $lopts $fig]
    set cmp [holif::hand::comparable $rows 10.0]
    set bad {}
    foreach r $cmp {
        puts stderr [format "milestone1: LO1 %s LO2 %s %s %s %g MHz: sim %.1f hand %.1f (k1 %.2f) dB" [dict get $r lo1] [dict get $r lo2] \
            [dict get $r band] [dict get $r kind] [expr {[dict get $r f]/1e6}] [dict get $r sim] [dict get $r hand] [dict get $r k1]]
        if {abs([dict get $r sim] - [dict get $r hand]) > 2.0} { lappend bad "[dict get $r lo1]/[dict get $r lo2] [dict get $r band] [dict get $r kind] [dict get $r f]" }
    }
    list [expr {[llength $cmp] >= 4}] $bad
} -result {1 {}}

testsDone
