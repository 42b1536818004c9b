# The judges of the two proofs the reports make by simulation (the settle
# proof, reports/settle/settle.tcl, and the RC view's reduction proof,
# reports/rcx/reduction.tcl), apart from the runs: each compares figures
# it is given, so a garbled or missing figure can be fed to it without a
# simulation.  A figure that is missing or not a number is never a small
# difference: the settle judge records it (nonnumeric, which the unmet
# list's judge reads as unmet), the reduction judge stops naming it.
package require holif::measure
package require holif::datasheet
package provide holif::proof 0.1

namespace eval holif::proof {}

# A printed lower bound "> x" of a finite x: x, else "".
proc holif::proof::bound_of {v} {
    if {[regexp {^> (\S+)$} $v -> n] && [holif::measure::finite $n]} { return $n }
    return ""
}

# Settle proof of one column: a, b dicts quantity -> value (the form's
# settle and the reference settle), as printed: a number, a bound "> x" or
# a word (REJECTED).  Returns {rows worst}: rows a list of {quantity va vb
# kind d} (kind number, bounds, holds, above or bad; d the difference of
# two numbers, else ""), worst a dict class -> largest |difference| (class
# figure, im3 or slope) and nonnumeric -> the quantities that could not be
# compared (a bound above the reference, a word, a NaN, one side missing).
proc holif::proof::settle_compare {a b} {
    set rows {}; set worst [dict create]
    if {![dict size $a] || ![dict size $b]} {
        dict lappend worst nonnumeric "no quantities ([dict size $a] against [dict size $b])"
    }
    dict for {k va} $a {
        if {![dict exists $b $k]} {
            lappend rows [list $k $va "" bad ""]
            dict lappend worst nonnumeric "$k (not in the reference)"
            continue
        }
        set vb [dict get $b $k]
        if {[holif::measure::finite $va] && [holif::measure::finite $vb]} {
            set d [expr {$va - $vb}]
            lappend rows [list $k $va $vb number $d]
            set cls [expr {[string match *slope* $k] ? "slope" : ([string match *IM3* $k] ? "im3" : "figure")}]
            if {![dict exists $worst $cls] || [holif::datasheet::worse abs $d [dict get $worst $cls]]} { dict set worst $cls [expr {abs($d)}] }
        } elseif {[bound_of $va] ne "" && [bound_of $vb] ne ""} {
            # two lower bounds (each on its own run's floor) do not contradict
            lappend rows [list $k $va $vb bounds ""]
        } elseif {[bound_of $va] ne "" && [holif::measure::finite $vb]} {
            # a bound holds when it sits under the reference's reading
            set ok [expr {[bound_of $va] <= $vb + 0.1}]
            lappend rows [list $k $va $vb [expr {$ok ? "holds" : "above"}] ""]
            if {!$ok} { dict lappend worst nonnumeric "$k (bound above the reference)" }
        } else {
            lappend rows [list $k $va $vb bad ""]
            dict lappend worst nonnumeric "$k ('$va' against '$vb')"
        }
    }
    dict for {k vb} $b {
        if {![dict exists $a $k]} {
            lappend rows [list $k "" $vb bad ""]
            dict lappend worst nonnumeric "$k (not in the form's run)"
        }
    }
    list $rows $worst
}

# One point {f ...} of a figure list at IF f, or an error naming where.
proc holif::proof::point {fig view band key f} {
    if {![dict exists $fig $view $band $key]} { error "holif: reduction: the $view view has no $band-band $key" }
    set l [dict get $fig $view $band $key]
    if {[catch {lsearch -exact -inline -index 0 -real $l $f} e] || $e eq ""} {
        error "holif: reduction: the $view view's $band-band $key has no point at [format %g [expr {$f/1e6}]] MHz"
    }
    return $e
}

# Reduction proof: fig a dict view -> tone figures (holif::measure::
# irr_figures), ref the view every other is compared with.  Per band and
# IF point of ref: pin gain I/Q, IRR1 I/Q, IRR2 I/Q.  Returns {rows worst
# worst_at}: rows {band f_MHz figure view ref_value value difference},
# worst view -> signed difference of largest magnitude, worst_at view ->
# where.  A view, band, point or reading missing, or one that is not a
# number, is an error naming it.
proc holif::proof::reduction_compare {fig {ref unreduced}} {
    if {![dict exists $fig $ref]} { error "holif: reduction: no figures of the $ref view" }
    set others [lmap v [dict keys $fig] { expr {$v eq $ref ? [continue] : $v} }]
    if {![llength $others]} { error "holif: reduction: no view to compare with the $ref view" }
    set rows {}; set worst [dict create]; set worst_at [dict create]
    foreach band {low high} {
        if {![dict exists $fig $ref $band gain_iq] || ![llength [dict get $fig $ref $band gain_iq]]} {
            error "holif: reduction: the $ref view has no $band-band gain_iq points"
        }
        foreach ga [dict get $fig $ref $band gain_iq] {
            set f [lindex $ga 0]
            if {![holif::measure::finite $f]} { error "holif: reduction: the $ref view's $band-band gain_iq has a point at '$f'" }
            foreach b $others {
                set gb [point $fig $b $band gain_iq $f]
                set q [list "gain I" [lindex $ga 1] [lindex $gb 1] "gain Q" [lindex $ga 2] [lindex $gb 2]]
                foreach k {irr1_iq irr2_iq} n {IRR1 IRR2} {
                    # {f irrI floorI irrQ floorQ}
                    set ia [point $fig $ref $band $k $f]
                    set ib [point $fig $b $band $k $f]
                    lappend q "$n I" [lindex $ia 1] [lindex $ib 1] "$n Q" [lindex $ia 3] [lindex $ib 3]
                }
                foreach {name x y} $q {
                    set at "$band [expr {$f/1e6}] MHz $name"
                    foreach {v val} [list $ref $x $b $y] {
                        if {![holif::measure::finite $val]} { error "holif: reduction: $at of the $v view reads '$val', not a number" }
                    }
                    set d [expr {$y - $x}]
                    lappend rows [list $band [expr {$f/1e6}] $name $b $x $y $d]
                    if {![dict exists $worst $b] || [holif::datasheet::worse abs $d [dict get $worst $b]]} {
                        dict set worst $b $d; dict set worst_at $b $at
                    }
                }
            }
        }
    }
    list $rows $worst $worst_at
}
