# Hand analysis of image rejection against closed forms derived apart.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require holif::irr

# Independent closed form: a quadrature LO pair with gain ratio g and phase
# error th splits into a wanted and an image component whose power ratio is
# |1 + g e^{j th}|^2 / |1 - g e^{-j th}|^2, expanded here by hand.
proc closed_hartley {eps_db th_deg} {
    set g [expr {pow(10, $eps_db/20.0)}]
    set th [expr {$th_deg*acos(-1)/180.0}]
    set re1 [expr {1 + $g*cos($th)}]; set im1 [expr {$g*sin($th)}]
    set re2 [expr {1 - $g*cos($th)}]; set im2 [expr {$g*sin($th)}]
    expr {10*log10(($re1*$re1 + $im1*$im1)/($re2*$re2 + $im2*$im2))}
}
# Small-error approximation: IRR ~ 4 / (eps^2 + th^2) (eps linear, th rad).
proc approx_hartley {eps_db th_deg} {
    set e [expr {pow(10, $eps_db/20.0) - 1}]
    set th [expr {$th_deg*acos(-1)/180.0}]
    expr {10*log10(4.0/($e*$e + $th*$th))}
}

test hartley-1 {textbook formula matches the independent expansion} -body {
    set bad {}
    foreach e {-2 -0.5 0.1 0.5 1 2} {
        foreach th {-5 -1 0.3 1 2 5} {
            set a [holif::irr::hartley $e $th]; set b [closed_hartley $e $th]
            if {![near $a $b 1e-9]} { lappend bad "$e/$th: $a vs $b" }
        }
    }
    set bad
} -result {}

test hartley-2 {small errors follow 4/(eps^2+theta^2)} -body {
    list [near [holif::irr::hartley 0.1 0.5] [approx_hartley 0.1 0.5] 0.05] \
         [near [holif::irr::hartley 0 1] [approx_hartley 0 1] 0.01]
} -result {1 1}

test hartley-3 {known point: 1 deg alone gives 41.2 dB, 0.1 dB alone 44.8 dB} -body {
    list [format %.1f [holif::irr::hartley 0 1]] [format %.1f [holif::irr::hartley 0.1 0]]
} -result {41.2 44.8}

test hartley-4 {perfect quadrature gives infinite rejection} -body {
    holif::irr::hartley 0 0
} -result Inf

test ppf-1 {one ideal-driven unloaded section equals |(1+x)/(1-x)|^2} -body {
    set p [holif::irr::ppf_new {{1000 5e-12}}]
    set fp [lindex [holif::irr::ppf_poles $p] 0]
    set bad {}
    foreach x {0.3 0.5 0.8 1.3 2 3} {
        set f [expr {$x*$fp}]
        set a [holif::irr::ppf_rejection $p $f]; set b [holif::irr::ppf_section_closed $fp $f]
        if {![near $a $b 1e-6]} { lappend bad "$x: $a vs $b" }
    }
    set bad
} -result {}

test ppf-2 {section pole is 1/(2 pi R C)} -body {
    format %.4e [lindex [holif::irr::ppf_poles [holif::irr::ppf_new {{2000 2e-12}}]] 0]
} -result [format %.4e [expr {1/(2*acos(-1)*2000*2e-12)}]]

test ppf-3 {two buffered sections would multiply; the loaded cascade is computed, and rejects more than one section} -body {
    set one [holif::irr::ppf_new {{1000 5.3e-12}}]
    set two [holif::irr::ppf_new {{1000 5.3e-12} {1000 3e-12}}]
    expr {[holif::irr::ppf_rejection $two 35e6] > [holif::irr::ppf_rejection $one 35e6] + 10}
} -result 1

test ppf-4 {a 30 % low resistor in the first section breaks the in-band rejection} -body {
    set secs {{3000 3.8e-12} {3500 2.2e-12} {4000 1.3e-12} {4500 0.77e-12}}
    set ok [holif::irr::ppf_new $secs rs 2000 cl 0.5e-12]
    set bad [holif::irr::ppf_new $secs rs 2000 cl 0.5e-12 err {R,0,0 0.7}]
    set wo 1e9; set wb 1e9
    foreach f {15e6 20e6 25e6 30e6 35e6 40e6 45e6} {
        set wo [expr {min($wo, [holif::irr::ppf_rejection $ok $f])}]
        set wb [expr {min($wb, [holif::irr::ppf_rejection $bad $f])}]
    }
    list [expr {$wo > 50}] [expr {$wb < 35}]
} -result {1 1}

test plan-1 {frequency plan of the brief} -body {
    set l [holif::irr::plan low 30e6]; set h [holif::irr::plan high 30e6]
    list [dict get $l rf] [dict get $l im1] [dict get $l im2] [dict get $h rf] [dict get $h im1] [dict get $h im2]
} -result {2400000000.0 5700000000.0 2460000000.0 5700000000.0 2400000000.0 5640000000.0}

test plan-2 {unknown band is an error} -body {
    holif::irr::plan mid 30e6
} -returnCodes error -match glob -result {*unknown band*}

test chain-1 {with a perfect filter IRR1 is the LO1 Hartley figure, in both bands} -body {
    set p [holif::irr::ppf_new {{3000 3.8e-12} {3500 2.2e-12} {4000 1.3e-12} {4500 0.77e-12}} rs 2000 cl 0.5e-12]
    set out {}
    foreach band {low high} {
        set r [holif::irr::predict $band 30e6 lo1 {0.3 1.5} lo2 {0 0} ppf $p]
        lappend out [near [dict get $r irr1] [holif::irr::hartley 0.3 1.5] 0.2]
    }
    set out
} -result {1 1}

test chain-2 {classic Weaver (no filter): LO phase errors add in one band and cancel in the other} -body {
    set lo [holif::irr::predict low 30e6 lo1 {0 2} lo2 {0 2}]
    set hi [holif::irr::predict high 30e6 lo1 {0 2} lo2 {0 2}]
    set add [holif::irr::hartley 0 4]
    set one [lsort -real [list [dict get $lo irr1] [dict get $hi irr1]]]
    list [near [lindex $one 0] $add 0.2] [expr {[lindex $one 1] > 80}]
} -result {1 1}

test chain-3 {IRR2 with ideal LOs is the filter's own rejection} -body {
    set p [holif::irr::ppf_new {{3000 3.8e-12} {3500 2.2e-12} {4000 1.3e-12}} rs 2000 cl 0.5e-12]
    set r [holif::irr::predict low 30e6 ppf $p]
    set d [dict get $p dir]
    # the chain picks the filter orientation that passes the wanted tone
    set p2 [dict replace $p dir -1]; set p3 [dict replace $p dir 1]
    set rej [expr {max([holif::irr::ppf_rejection $p2 30e6], [holif::irr::ppf_rejection $p3 30e6])}]
    near [dict get $r irr2] $rej 0.5
} -result 1

testsDone
