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

test plan-1 {the specification's frequency plan} -body {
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

# The RF front end's response (issue 3): the first image of each band is the
# other band's RF, so a front end that passes 2.41 GHz 1 dB better than
# 5.69 GHz raises the low band's IRR1 by 1 dB and lowers the high band's.
test frontend-1 {front-end points interpolate linearly in dB and hold beyond} -body {
    set pts {{2.41e9 0.5} {5.69e9 -0.5}}
    list [holif::irr::frontend_db {} 3e9] [holif::irr::frontend_db $pts 2e9] [holif::irr::frontend_db $pts 6e9] \
        [format %.3f [holif::irr::frontend_db $pts 4.05e9]]
} -result {0.0 0.5 -0.5 0.000}

test frontend-2 {IRR1 moves by the front end's gain difference between the wanted and the image tone, with opposite signs in the two bands} -body {
    set p [holif::irr::ppf_new {{3000 3.8e-12} {3500 2.2e-12} {4000 1.3e-12} {4500 0.77e-12}} rs 2000 cl 0.5e-12]
    # IF 20 MHz: low band RF 2.41 GHz, image 5.69 GHz; high band the reverse.
    set fe {{2.41e9 0.5} {5.69e9 -0.5}}
    set h [holif::irr::hartley 0 3]
    set out {}
    foreach band {low high} d {1.0 -1.0} {
        set r [holif::irr::predict $band 20e6 lo1 {0 3} ppf $p frontend $fe]
        lappend out [near [dict get $r irr1] [expr {$h + $d}] 0.2]
    }
    set out
} -result {1 1}

# The LO1 drive (issue 3): a hard-switched mixer turns an LO amplitude error
# into a small gain error (k dB/dB) and a conversion phase shift (p deg/dB).
test drive-1 {drive_lo: k scales the amplitude error, p turns it into phase; no points is the multiplier} -body {
    set d {{2.4e9 0.1 0.2} {5.7e9 0.3 0.6}}
    set out [list [holif::irr::drive_lo {} {1.5 2} 3e9]]
    foreach {lo f} {{2 1} 2.4e9 {2 1} 5.7e9 {1 0} 4.05e9} {
        lappend out [lmap x [holif::irr::drive_lo $d $lo $f] {format %.3f $x}]
    }
    set out
} -result {{1.5 2} {0.200 1.400} {0.600 2.200} {0.200 0.400}}

test drive-2 {in the chain each tone sees the drive at its own RF: a pure phase sensitivity gives the Hartley figure of p*eps (+theta) from the image's frequency} -body {
    set p [holif::irr::ppf_new {{3000 3.8e-12} {3500 2.2e-12} {4000 1.3e-12} {4500 0.77e-12}} rs 2000 cl 0.5e-12]
    # p = 0.2 deg/dB at 2.4 GHz, 0.6 at 5.7: the low band's image (5.7 GHz)
    # sees 1.2 deg from a 2 dB error, the high band's (2.4 GHz) 0.4 deg.
    set d {{2.4e9 0.0 0.2} {5.7e9 0.0 0.6}}
    set lo [dict get [holif::irr::predict low 30e6 lo1 {2 0} ppf $p drive1 $d] irr1]
    set hi [dict get [holif::irr::predict high 30e6 lo1 {2 0} ppf $p drive1 $d] irr1]
    set lo3 [dict get [holif::irr::predict low 30e6 lo1 {2 1} ppf $p drive1 $d] irr1]
    set mult [dict get [holif::irr::predict low 30e6 lo1 {2 0} ppf $p drive1 {{2.4e9 1 0} {5.7e9 1 0}}] irr1]
    list [near $lo [holif::irr::hartley 0 1.2] 0.2] [near $hi [holif::irr::hartley 0 0.4] 0.2] \
        [near $lo3 [holif::irr::hartley 0 2.2] 0.2] [near $mult [holif::irr::hartley 2 0] 0.2]
} -result {1 1 1 1}

# holif::hand builds the two from the gain bench; checked here on figures
# made up for the purpose (no simulation).
package require holif::hand
test hand-frontend-1 {front-end points: each band's wanted gain at the IF, at that band's RF, centred on 0 dB} -body {
    set base {low {gain {{15e6 11.0} {30e6 9.0} {45e6 7.0}}} high {gain {{15e6 10.0} {30e6 8.0} {45e6 6.0}}}}
    lmap p [holif::hand::frontend $base 20e6] { list [format %.4g [lindex $p 0]] [format %.3f [lindex $p 1]] }
} -result {{2.41e+09 0.500} {5.69e+09 -0.500}}

test hand-drive-1 {drive points: gain per dB, and the output phase shift taken to the LO frame (same sign below LO1, opposite above)} -body {
    set r [expr {acos(-1)/180.0}]
    set base {low {wanted_ph {30e6 {1.0 0.0}}} high {wanted_ph {30e6 {2.0 0.0}}}}
    set g [expr {pow(10, -0.1/20)}]
    set up [list low [list wanted_ph [list 30e6 [list [expr {$g*cos(0.2*$r)}] [expr {$g*sin(0.2*$r)}]]]] \
        high [list wanted_ph [list 30e6 [list [expr {2*$g*cos(-0.5*$r)}] [expr {2*$g*sin(-0.5*$r)}]]]]]
    lmap p [holif::hand::drive $base $up] { lmap x $p {format %.4g $x} }
} -result {{2.4e+09 -0.1 0.2} {5.7e+09 -0.1 0.5}}

test hand-comparable-1 {a point is compared only 10 dB under both the baseline and the floor} -body {
    set rows {
        {hand 40 base 70 floor 80}
        {hand 65 base 70 floor 80}
        {hand 65 base 90 floor 72}
        {hand 60 base 90 floor 72}
        {hand 40 base 70 floor {}}
        {hand Inf base 70 floor 80}
    }
    lmap r [holif::hand::comparable $rows 10.0] { dict get $r hand }
} -result {40 60 40}

test drive-3 {drive_lo with both sides measured: +-1 dB give the measured changes, other errors the parabola through them} -body {
    set d {{2.4e9 0.2 0.5 -0.3 -0.4}}
    set out {}
    foreach lo {{1 2} {-1 2} {0.5 2} {0 2}} {
        lappend out [lmap x [holif::irr::drive_lo $d $lo 2.4e9] {format %.4f $x}]
    }
    set out
} -result {{0.2000 2.5000} {-0.3000 1.6000} {0.1125 2.2375} {0.0000 2.0000}}

test hand-drive-2 {drive points with the 1 dB down run: both sides per band, each taken to the LO frame} -body {
    set r [expr {acos(-1)/180.0}]
    proc ph {g deg} { list [expr {pow(10, $g/20)*cos($deg*acos(-1)/180)}] [expr {pow(10, $g/20)*sin($deg*acos(-1)/180)}] }
    set base {low {wanted_ph {30e6 {1.0 0.0}}} high {wanted_ph {30e6 {1.0 0.0}}}}
    set up [list low [list wanted_ph [list 30e6 [ph 0.26 0.7]]] high [list wanted_ph [list 30e6 [ph 0.22 -1.0]]]]
    set dn [list low [list wanted_ph [list 30e6 [ph -0.34 -0.5]]] high [list wanted_ph [list 30e6 [ph -0.31 0.9]]]]
    lmap p [holif::hand::drive $base $up $dn] { lmap x $p {format %.4g $x} }
} -result {{2.4e+09 0.26 0.7 -0.34 -0.5} {5.7e+09 0.22 1 -0.31 -0.9}}

testsDone
