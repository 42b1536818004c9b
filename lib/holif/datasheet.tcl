# Datasheet: the specification table against measured values, in Markdown.
# A missing measurement is a failure, never a blank.
package require holif::spec
package provide holif::datasheet 0.1

namespace eval holif::datasheet {}

proc holif::datasheet::fmt {v} {
    if {[string is double -strict $v]} { return [format %.2f $v] }
    return $v
}

# Worst of a list of values for a row's direction.
proc holif::datasheet::worst {dir vals} {
    set nums [lmap v $vals { expr {[string is double -strict $v] ? $v : [continue]} }]
    if {[llength $nums] != [llength $vals] || ![llength $nums]} { return MISSING }
    switch -- $dir {
        min { tcl::mathfunc::min {*}$nums }
        max { tcl::mathfunc::max {*}$nums }
        eq  {
            set w [lindex $nums 0]
            foreach n $nums { if {abs($n) > abs($w)} { set w $n } }
            set w
        }
    }
}

# meas: dict row -> corner -> value (already the worst over bands and IFs
# at that corner).  corners: the corners that ran, typical first.
# Returns {markdown failures} where failures lists "row@corner: why".
proc holif::datasheet::table {spec meas corners {extra_cols {}}} {
    set fails {}
    set hdr [list Requirement Unit "Limit in force" "Brief's limit"]
    foreach c $corners { lappend hdr $c }
    foreach {name _} $extra_cols { lappend hdr $name }
    lappend hdr "Worst" "Margin" "Verdict" "Paper (CKT1 / CKT2), comparison only"
    set md "| [join $hdr { | }] |\n|[string repeat ---| [llength $hdr]]\n"
    foreach row [holif::spec::rows $spec] {
        set r [holif::spec::row $spec $row]
        set dir [dict get $r dir]
        set lim [dict get $r limit]
        set vals {}
        set cells [list $row [dict get $r unit] [expr {$lim eq "" ? "(none)" : "[string map {min >= max <= eq =} $dir] $lim"}] \
            [expr {[dict get $r brief] eq "" ? "(none)" : [dict get $r brief]}]]
        set at [expr {[dict exists $r at] ? [dict get $r at] : "all"}]
        foreach c $corners {
            if {$at ne "all" && $c ni $at} {
                # Checked only where the row says (a condition, not a figure).
                if {[dict exists $meas $row $c]} { lappend cells "([fmt [dict get $meas $row $c]])" } else { lappend cells "·" }
                continue
            }
            if {[dict exists $meas $row $c]} { set v [dict get $meas $row $c] } else { set v MISSING }
            # "n/r": the form does not run this bench in this column (the
            # short form's post-layout columns); shown, never judged.
            if {$v eq "n/r"} { lappend cells n/r; continue }
            lappend vals $v
            lappend cells [fmt $v]
        }
        foreach {name col} $extra_cols {
            if {[dict exists $col $row]} { lappend cells [fmt [dict get $col $row]] } else { lappend cells - }
        }
        set w [worst $dir $vals]
        set verdict pass
        set margin -
        if {![llength $vals]} {
            # No column of this table is one where the row is judged (a
            # row checked at typ, in a table of post-layout columns only).
            lappend cells - - - [dict get $r paper]
            append md "| [join $cells { | }] |\n"
            continue
        }
        if {$w eq "MISSING"} {
            if {$lim eq "" && [llength [lsearch -all -exact $vals MISSING]] == 0} {
                set verdict info
            } else {
                set verdict FAIL
                lappend fails "$row: measurement missing or not numeric ([join $vals {, }])"
            }
        } else {
            set verdict [holif::spec::verdict $spec $row $w]
            if {$verdict ne "info"} { set margin [fmt [holif::spec::margin $spec $row $w]] }
            if {$verdict eq "fail"} {
                set verdict FAIL
                lappend fails "$row: worst [fmt $w] [dict get $r unit] against [string map {min >= max <= eq =} $dir] $lim"
            }
        }
        lappend cells [fmt $w] $margin $verdict [dict get $r paper]
        append md "| [join $cells { | }] |\n"
    }
    list $md $fails
}

proc holif::datasheet::revisions {spec} {
    set md ""
    foreach row [holif::spec::rows $spec] {
        set r [holif::spec::row $spec $row]
        if {[dict get $r limit] ne [dict get $r brief]} {
            append md "- **$row**: limit [dict get $r limit] in force, brief's figure [dict get $r brief]. Reason: [dict get $r reason]\n"
        }
    }
    if {$md eq ""} { set md "- none: every limit in force is the brief's.\n" }
    return $md
}

proc holif::datasheet::definitions {spec} {
    set md ""
    dict for {k v} [dict get $spec definitions] { append md "- **$k**: $v\n" }
    return $md
}
