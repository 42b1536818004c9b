# The corners against the kit's models: each corner's resistor and capacitor
# sections move the polyphase poles (1/2piRC) the way the specification says the
# corner's name means (tests/cases/brief.tcl: slow lowers them, fast raises
# them, the others leave them at typical).  One rppd and one cap_cmim per
# section of the kit, measured by ngspice at 27 C.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require holif::corners
package require holif::runner
package require holif::unmet
set holif::runner::quiet 1
set brief [holif::unmet::read_table [file join $::CASES brief.tcl]]

# R of an rppd (op, 1 V) and C of a cap_cmim (ac at 1 MHz) per section.
proc section_deck {kind section} {
    set d [scratch corners/$kind-$section]
    holif::runner::prepare $d
    if {$kind eq "res"} {
        set t "* rppd under $section\n.lib cornerRES.lib $section\n.temp 27\nVr a 0 1\nXR1 a 0 0 rppd w=1u l=10u\n"
        append t ".control\nset num_threads=1\nop\nlet x = -1/i(vr)\necho HOLIF x \$&x\necho HOLIF_DONE\n.endc\n.end\n"
    } else {
        set t "* cap_cmim under $section\n.lib cornerCAP.lib $section\n.temp 27\nVc a 0 dc 0 ac 1\nXC1 a 0 cap_cmim w=10u l=10u\n"
        append t ".control\nset num_threads=1\nac lin 1 1e6 1e6\nlet x = -imag(i(vc))/(2*pi*1e6)\necho HOLIF x \$&x\necho HOLIF_DONE\n.endc\n.end\n"
    }
    set f [file join $d deck.sp]
    set h [open $f w]; puts -nonewline $h $t; close $h
    list $kind/$section $f
}

# The kit's three sections of each, and any other a corner names.
set jobs {}
foreach kind {res cap} {
    set secs [lmap c [holif::corners::names full] {dict get [holif::corners::get $c] $kind}]
    foreach s [lsort -unique [concat $secs ${kind}_typ ${kind}_wcs ${kind}_bcs]] { lappend jobs [section_deck $kind $s] }
}
set val [dict create]
if {[catch {holif::runner::run $jobs} res]} {
    puts stdout "corners: section runs failed: $res"
} else {
    dict for {id r} $res { dict set val $id [lindex [dict get $r x] 0] }
}

# Where a corner's sections put the poles against typical: lower, higher or
# same, with R and C each moving the same way; "mixed" when they disagree.
proc poles_of {corner} {
    set c [holif::corners::get $corner]
    set r [dict get $::val res/[dict get $c res]]; set r0 [dict get $::val res/res_typ]
    set k [dict get $::val cap/[dict get $c cap]]; set k0 [dict get $::val cap/cap_typ]
    set dr [expr {$r > $r0*1.001 ? 1 : ($r < $r0*0.999 ? -1 : 0)}]
    set dc [expr {$k > $k0*1.001 ? 1 : ($k < $k0*0.999 ? -1 : 0)}]
    if {$dr >= 0 && $dc >= 0 && $dr + $dc > 0} { return lower }
    if {$dr <= 0 && $dc <= 0 && $dr + $dc < 0} { return higher }
    if {$dr == 0 && $dc == 0} { return same }
    return mixed
}

test corners-1 {the kit's sections differ (the measurement can tell them apart)} -body {
    list [expr {[dict get $val res/res_wcs] > 1.05*[dict get $val res/res_typ]}] [expr {[dict get $val cap/cap_wcs] > 1.05*[dict get $val cap/cap_typ]}] \
         [expr {[dict get $val res/res_bcs] < 0.95*[dict get $val res/res_typ]}] [expr {[dict get $val cap/cap_bcs] < 0.95*[dict get $val cap/cap_typ]}]
} -result {1 1 1 1}

test corners-2 {each corner's R and C sections move the polyphase poles as the specification names the corner} -body {
    set bad {}
    foreach c [holif::corners::names full] {
        set want [dict get $brief corners $c poles]
        set got [poles_of $c]
        puts stdout [format "corners: %-9s R %s, C %s: poles %s (specification: %s)" $c [dict get [holif::corners::get $c] res] [dict get [holif::corners::get $c] cap] $got $want]
        if {$got ne $want} { lappend bad "$c: $got, specification $want" }
    }
    set bad
} -result {}

test corners-3 {the check turns red on slow with the capacitor section that raises the poles} -body {
    set keep $holif::corners::set
    dict set holif::corners::set slow cap cap_bcs
    set got [poles_of slow]
    set holif::corners::set $keep
    set got
} -result mixed

testsDone
