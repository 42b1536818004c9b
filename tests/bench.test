# Deck writing: bad input gets clear errors; good input gives a readable deck.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require holif::bench
package require holif::spec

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
    list [regexp {Vlo1qp lo1qp_s 0 sin\(0 0.448\d* 4.05e9 0 0 3\)} $t] \
         [regexp -line {^Vs1 s1 0 0$} $t] [regexp -line {^Vs2 s2 0 1.08$} $t] \
         [regexp {mos_ss} $t] [regexp {res_wcs} $t] [regexp {\.temp 85} $t] [regexp {set num_threads=1} $t] \
         [regexp -line {^Xdut vdd 0 iref } $t]
} -result {1 1 1 1 1 1 1 1}

test bench-10 {mismatch without a seed is refused (draws must be reproducible)} -body {
    holif::bench::tone_deck $spec typ {meas 30e6 mismatch 1} [scratch bench/s]
} -returnCodes error -match glob -result {*needs a seed*}

testsDone
