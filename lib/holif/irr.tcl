# Hand analysis of image rejection, as code.
#
# Three levels, each usable alone:
#   hartley     - the textbook single-stage formula from amplitude/phase error
#   ppf_*       - nodal analysis of an n-section RC polyphase filter with any
#                 component errors, source and load
#   chain       - the whole Weaver-Hartley chain: real RF tone -> single-
#                 quadrature LO1 mixer (with the polarity switch) -> double-
#                 quadrature LO2 mixer -> polyphase filter -> real I output,
#                 by exact bookkeeping of complex exponentials, so the LO1
#                 and LO2 errors and the filter's finite rejection combine
#                 with their true signs in each band.
# Gains are in linear amplitude; IRR is returned in dB (power ratio).
package require holif::cx
package provide holif::irr 0.1

namespace eval holif::irr {
    namespace import ::holif::cx::*
    variable pi [expr {acos(-1.0)}]
}

proc holif::irr::db2g {db} { expr {pow(10.0, $db/20.0)} }
proc holif::irr::rad {deg} { variable pi; expr {$deg*$pi/180.0} }

# Textbook Hartley/Weaver single-stage image rejection for a gain ratio
# (1+eps) given in dB and a phase error theta in degrees.
proc holif::irr::hartley {eps_db theta_deg} {
    set g [db2g $eps_db]
    set c [expr {cos([rad $theta_deg])}]
    set num [expr {1.0 + 2.0*$g*$c + $g*$g}]
    set den [expr {1.0 - 2.0*$g*$c + $g*$g}]
    if {$den <= 0.0} { return Inf }
    expr {10.0*log10($num/$den)}
}

# Complex LO with quadrature error: LO_I = cos(wt), LO_Q = g sin(wt+theta),
# combined as LO_I + j*s*LO_Q = a e^{jwt} + b e^{-jwt}.  s = -1 is the
# reversed sequence (the polarity switch).
proc holif::irr::lo_coeffs {eps_db theta_deg {s 1}} {
    set g [db2g $eps_db]
    set th [rad $theta_deg]
    set a [scale [add [c 1] [scale [expj $th] [expr {$s*$g}]]] 0.5]
    set b [scale [sub [c 1] [scale [expj [expr {-$th}]] [expr {$s*$g}]]] 0.5]
    list $a $b
}

# Multiply a spectrum (dict freq -> complex coefficient) by a complex LO
# a e^{jwt} + b e^{-jwt}; keep only terms with |f| < fmax (the stage's own
# low-pass load removes the sum products).
proc holif::irr::mix {spec f a b fmax} {
    set out [dict create]
    dict for {fi ci} $spec {
        foreach {fo co} [list [expr {$fi+$f}] [mul $ci $a] [expr {$fi-$f}] [mul $ci $b]] {
            if {abs($fo) >= $fmax} continue
            set key [format %.6g $fo]
            if {[dict exists $out $key]} { set co [add [dict get $out $key] $co] }
            dict set out $key $co
        }
    }
    return $out
}

proc holif::irr::coef {spec f} {
    set key [format %.6g $f]
    if {[dict exists $spec $key]} { return [dict get $spec $key] }
    return {0.0 0.0}
}

# ---------------------------------------------------------------- polyphase
# A filter description is a dict:
#   sections {{R C} {R C} ...}   resistor (ohm) and capacitor (F) per section
#   rs        source resistance per phase (the mixer load), 0 = ideal drive
#   cl        load capacitance per output phase to ground
#   rl        load resistance per output phase to ground (0 = none)
#   err       dict {R,section,phase factor C,section,phase factor} of
#             component multipliers (sections and phases counted from 0)
#   dir       +1: C from in[k] to out[k+1] (passes Q = +jI); -1: to out[k-1]
# Phases are ordered I+, Q+, I-, Q-.
proc holif::irr::ppf_new {sections args} {
    set d [dict create sections $sections rs 0.0 cl 0.0 rl 0.0 err {} dir 1]
    foreach {k v} $args { dict set d $k $v }
    return $d
}

proc holif::irr::ppf_poles {ppf} {
    variable pi
    set out {}
    foreach rc [dict get $ppf sections] {
        lassign $rc r c
        lappend out [expr {1.0/(2.0*$pi*$r*$c)}]
    }
    return $out
}

# Output phasors of the four output phases for input phasors vin (4 items)
# at frequency f, by nodal analysis.
proc holif::irr::ppf_solve {ppf f vin} {
    variable pi
    set w [expr {2.0*$pi*$f}]
    set secs [dict get $ppf sections]
    set n [llength $secs]
    set err [dict get $ppf err]
    set dir [dict get $ppf dir]
    set rs [dict get $ppf rs]
    # Node numbering: layer L (0..n) phase k -> L*4+k. Layer 0 is the filter
    # input; with rs == 0 it is forced to vin.
    set N [expr {4*($n+1)}]
    set A {}
    for {set i 0} {$i < $N} {incr i} { lappend A [lrepeat $N {0.0 0.0}] }
    set b [lrepeat $N {0.0 0.0}]
    set stamp {{i j y} {
        upvar A A
        lset A $i $i [::holif::cx::add [lindex $A $i $i] $y]
        lset A $j $j [::holif::cx::add [lindex $A $j $j] $y]
        lset A $i $j [::holif::cx::sub [lindex $A $i $j] $y]
        lset A $j $i [::holif::cx::sub [lindex $A $j $i] $y]
    }}
    for {set s 0} {$s < $n} {incr s} {
        lassign [lindex $secs $s] r0 c0
        for {set k 0} {$k < 4} {incr k} {
            set r $r0; set cap $c0
            if {[dict exists $err R,$s,$k]} { set r [expr {$r*[dict get $err R,$s,$k]}] }
            if {[dict exists $err C,$s,$k]} { set cap [expr {$cap*[dict get $err C,$s,$k]}] }
            set in [expr {$s*4+$k}]
            set out [expr {($s+1)*4+$k}]
            set outc [expr {($s+1)*4+(($k+$dir+4)%4)}]
            apply $stamp $in $out [c [expr {1.0/$r}]]
            apply $stamp $in $outc [c 0.0 [expr {$w*$cap}]]
        }
    }
    set yl [c [expr {[dict get $ppf rl] > 0 ? 1.0/[dict get $ppf rl] : 0.0}] [expr {$w*[dict get $ppf cl]}]]
    for {set k 0} {$k < 4} {incr k} {
        set o [expr {$n*4+$k}]
        lset A $o $o [add [lindex $A $o $o] $yl]
        if {$rs > 0} {
            # Norton source: current vin/rs into the node, admittance 1/rs to ground.
            lset A $k $k [add [lindex $A $k $k] [c [expr {1.0/$rs}]]]
            lset b $k [scale [lindex $vin $k] [expr {1.0/$rs}]]
        } else {
            lset A $k [lrepeat $N {0.0 0.0}]
            lset A $k $k {1.0 0.0}
            lset b $k [lindex $vin $k]
        }
    }
    set x [solve $A $b]
    lrange $x [expr {$n*4}] end
}

# Differential I and Q output phasors for differential I and Q input phasors.
proc holif::irr::ppf_iq {ppf f vi vq} {
    set vin [list [scale $vi 0.5] [scale $vq 0.5] [scale $vi -0.5] [scale $vq -0.5]]
    lassign [ppf_solve $ppf $f $vin] o0 o1 o2 o3
    list [sub $o0 $o2] [sub $o1 $o3]
}

# Rejection of the filter alone (dB): I-output gain for the sequence it
# passes over that for the one it rejects.  dir +1 passes Q = +j I (a
# negative-frequency complex tone, I = cos, Q = -sin); dir -1 the other.
proc holif::irr::ppf_rejection {ppf f} {
    set d [dict get $ppf dir]
    set ip [lindex [ppf_iq $ppf $f {1.0 0.0} [list 0.0 [expr {double($d)}]]] 0]
    set in [lindex [ppf_iq $ppf $f {1.0 0.0} [list 0.0 [expr {-double($d)}]]] 0]
    expr {20.0*log10([abs $ip]/[abs $in])}
}

# Closed form for one ideal-driven, unloaded section: |(1+x)/(1-x)|^2.
proc holif::irr::ppf_section_closed {fp f} {
    set x [expr {$f/$fp}]
    expr {20.0*log10(abs((1.0+$x)/(1.0-$x)))}
}

# ---------------------------------------------------------------- the chain
# opts: flo1 flo2 band (low|high) lo1 {eps_db theta_deg} lo2 {eps_db theta_deg}
#       ppf (filter dict, or {} for an ideal complex output without filter)
#       mix2 (+1/-1: the second stage's sign convention; {} = pick the one
#       that brings the wanted tone to IF2)
# Returns the real I-output phasor for a unit RF tone at frf.
proc holif::irr::chain_out {frf fif2 opts} {
    set flo1 [dict get $opts flo1]
    set flo2 [dict get $opts flo2]
    set s [expr {[dict get $opts band] eq "low" ? 1 : -1}]
    lassign [lo_coeffs {*}[dict get $opts lo1] $s] a1 b1
    set u [dict get $opts mix2]
    lassign [lo_coeffs {*}[dict get $opts lo2] $u] a2 b2
    set x [dict create [format %.6g $frf] {0.5 0.0} [format %.6g [expr {-$frf}]] {0.5 0.0}]
    # The first stage's load passes IF1 and removes 2*LO1 products.
    set z1 [mix $x $flo1 $a1 $b1 [expr {$flo1}]]
    set z2 [mix $z1 $flo2 $a2 $b2 [expr {$flo2/2.0}]]
    set cp [coef $z2 $fif2]
    set cn [coef $z2 [expr {-$fif2}]]
    set vi [add $cp [conj $cn]]
    set vq [div [sub $cp [conj $cn]] {0.0 1.0}]
    set ppf [dict get $opts ppf]
    if {$ppf eq ""} { return $vi }
    lindex [ppf_iq $ppf $fif2 $vi $vq] 0
}

# RF, IM1 and IM2 frequencies for a band and IF2 (the specification's frequency plan).
proc holif::irr::plan {band fif2 {flo1 4.05e9} {flo2 1.62e9}} {
    if {$band eq "low"} {
        set rf  [expr {$flo1 - $flo2 - $fif2}]
        set im2 [expr {$flo1 - $flo2 + $fif2}]
    } elseif {$band eq "high"} {
        set rf  [expr {$flo1 + $flo2 + $fif2}]
        set im2 [expr {$flo1 + $flo2 - $fif2}]
    } else {
        error "holif::irr::plan: unknown band '$band' (low or high)"
    }
    set im1 [expr {2.0*$flo1 - $rf}]
    dict create rf $rf im1 $im1 im2 $im2
}

# Front-end gain (dB) at an RF frequency from points {{f_Hz gain_dB} ...},
# linear in dB between points and held flat beyond them; no points = flat.
# Why it matters: an IRR compares tones at different RF frequencies.  The
# first image of one band is the other band's RF (8.1 GHz - RF), so the RF
# input (coupler, transconductor gate, its drain node) weighs the wanted and
# the image tone differently before any quadrature error acts on them.
proc holif::irr::frontend_db {pts f} {
    if {![llength $pts]} { return 0.0 }
    interp $pts $f
}

# Linear interpolation over {x y} points, held flat beyond the ends (the
# benches' gain-over-IF curves use it too).
proc holif::irr::interp {pts f} {
    set pts [lsort -real -index 0 $pts]
    lassign [lindex $pts 0] f0 g0
    if {$f <= $f0} { return $g0 }
    foreach p [lrange $pts 1 end] {
        lassign $p f1 g1
        if {$f <= $f1} { return [expr {$g0 + ($g1-$g0)*($f-$f0)/($f1-$f0)}] }
        set f0 $f1; set g0 $g1
    }
    return $g0
}

# LO1 Q error as the first mixer's Q half acts on a tone at RF frequency f.
# A switching mixer is not a multiplier: an LO amplitude error moves its
# conversion by less than its own size (k dB per dB: 1 for a multiplier,
# near 0 for hard switching) and also shifts its conversion phase (the
# switching instant and the RF path's delay move with the drive), both
# depending on the RF frequency, and not in proportion: the conversion
# against drive is a curve.  drive: points {{f g+ p+ ?g- p-?} ...}: the
# conversion change (dB, deg in the LO frame; a positive phase acts like a
# Q phase lead) for 1 dB more drive and, if given, for 1 dB less; without
# the second pair the curve is taken straight (g- = -g+, p- = -p+).  An
# error of e dB then moves gain and phase by the parabola through -1, 0 and
# +1 dB.  Linear in f between points and held beyond; {} = multiplier.
proc holif::irr::drive_lo {drive lo f} {
    lassign $lo eps th
    if {![llength $drive]} { return [list $eps $th] }
    set v {}
    foreach i {1 2 3 4} {
        lappend v [frontend_db [lmap d $drive {
            set x [expr {[llength $d] >= 5 ? [lindex $d $i] : ($i <= 2 ? [lindex $d $i] : -[lindex $d [expr {$i-2}]])}]
            list [lindex $d 0] $x
        }] $f]
    }
    lassign $v gp pp gm pm
    set g [expr {$eps*($gp - $gm)/2.0 + $eps*$eps*($gp + $gm)/2.0}]
    set p [expr {$eps*($pp - $pm)/2.0 + $eps*$eps*($pp + $pm)/2.0}]
    list $g [expr {$th + $p}]
}

# Predicted IRR1 and IRR2 (dB) for one band and IF2 frequency.
# frontend: points for frontend_db (the RF input's response); {} = flat.
# drive1: LO1 drive points for drive_lo; {} = multiplier.
proc holif::irr::predict {band fif2 args} {
    set opts [dict create flo1 4.05e9 flo2 1.62e9 band $band lo1 {0 0} lo2 {0 0} ppf {} mix2 {} frontend {} drive1 {}]
    foreach {k v} $args { dict set opts $k $v }
    dict set opts band $band
    set p [plan $band $fif2 [dict get $opts flo1] [dict get $opts flo2]]
    if {[dict get $opts mix2] eq ""} {
        # The circuit is wired so that the wanted tone reaches IF2: pick the
        # second-stage convention that does that with ideal LOs.
        set best 0; set bu 1
        foreach u {1 -1} {
            set o [dict merge $opts [dict create mix2 $u lo1 {0 0} lo2 {0 0} ppf {}]]
            set m [abs [chain_out [dict get $p rf] $fif2 $o]]
            if {$m > $best} { set best $m; set bu $u }
        }
        dict set opts mix2 $bu
    }
    set ppf [dict get $opts ppf]
    if {$ppf ne ""} {
        # The filter is built to pass the wanted tone's sequence.
        set o [dict merge $opts [dict create lo1 {0 0} lo2 {0 0} ppf {}]]
        dict set ppf dir [expr {-[coef_probe [dict get $p rf] $fif2 $o]}]
        dict set opts ppf $ppf
    }
    set g {}
    set fe [dict get $opts frontend]
    foreach tone {rf im1 im2} {
        set ft [dict get $p $tone]
        set o [dict replace $opts lo1 [drive_lo [dict get $opts drive1] [dict get $opts lo1] $ft]]
        dict set g $tone [expr {[abs [chain_out $ft $fif2 $o]]*[db2g [frontend_db $fe $ft]]}]
    }
    set out [dict create]
    foreach {name tone} {irr1 im1 irr2 im2} {
        set gi [dict get $g $tone]
        dict set out $name [expr {$gi > 0 ? 20.0*log10([dict get $g rf]/$gi) : "Inf"}]
    }
    dict set out gain [dict get $g rf]
    return $out
}

# +1 if the wanted tone lands at +IF2 (positive frequency), -1 at -IF2.
proc holif::irr::coef_probe {frf fif2 opts} {
    set flo1 [dict get $opts flo1]; set flo2 [dict get $opts flo2]
    set s [expr {[dict get $opts band] eq "low" ? 1 : -1}]
    lassign [lo_coeffs 0 0 $s] a1 b1
    lassign [lo_coeffs 0 0 [dict get $opts mix2]] a2 b2
    set x [dict create [format %.6g $frf] {0.5 0.0} [format %.6g [expr {-$frf}]] {0.5 0.0}]
    set z2 [mix [mix $x $flo1 $a1 $b1 $flo1] $flo2 $a2 $b2 [expr {$flo2/2.0}]]
    set cp [abs [coef $z2 $fif2]]
    set cn [abs [coef $z2 [expr {-$fif2}]]]
    expr {$cp >= $cn ? 1 : -1}
}
