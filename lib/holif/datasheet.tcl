# Datasheet: the specification table against measured values, in Markdown.
# A missing measurement is a failure, never a blank.
package require holif::spec
package provide holif::datasheet 0.1

namespace eval holif::datasheet {}

proc holif::datasheet::fmt {v} {
    # NaN and infinities are printed as read (format %.2f refuses a NaN)
    if {[holif::spec::finite $v]} { return [format %.2f $v] }
    if {[llength $v] == 2 && [holif::spec::finite [lindex $v 0]] && [holif::spec::finite [lindex $v 1]]} {
        return [format "%.2f to %.2f" {*}$v]
    }
    return $v
}

# Worst of a list of values for a row's direction.  An eq row's worst is
# the value furthest from ref (its limit; 0 for a signed deviation with no
# limit), its sign kept.
proc holif::datasheet::worst {dir vals {ref 0}} {
    set nums [lmap v $vals { expr {[string is double -strict $v] ? $v : [continue]} }]
    if {[llength $nums] != [llength $vals] || ![llength $nums]} { return MISSING }
    switch -- $dir {
        min { tcl::mathfunc::min {*}$nums }
        max { tcl::mathfunc::max {*}$nums }
        eq  {
            set w [lindex $nums 0]
            foreach n $nums { if {abs($n - $ref) > abs($w - $ref)} { set w $n } }
            set w
        }
        range { list [tcl::mathfunc::min {*}$nums] [tcl::mathfunc::max {*}$nums] }
    }
}

# The index of the worst of a list of numbers for a direction (the first
# of equal ones): min the least, max the greatest, eq (and abs) the largest
# magnitude.  Callers that print where the worst sits take its index here
# and its value from worst, so the value judged never depends on this.
proc holif::datasheet::pick {dir vals} {
    if {$dir ni {min max eq abs}} { error "holif: no worst for direction '$dir' (min, max, eq or abs)" }
    set k -1; set i 0
    foreach v $vals {
        if {$k < 0 || [worse $dir $v [lindex $vals $k]]} { set k $i }
        incr i
    }
    return $k
}

# 1 when v is worse than w for a direction: min the lesser, max the
# greater, eq and abs the larger magnitude (the reports' worst differences
# keep their sign and compare by it).
proc holif::datasheet::worse {dir v w} {
    switch -- $dir {
        min { expr {$v < $w} }
        max { expr {$v > $w} }
        eq - abs { expr {abs($v) > abs($w)} }
        default { error "holif: no worst for direction '$dir' (min, max, eq or abs)" }
    }
}

# Where the worst of vals sits: the entry of places at pick's index, ""
# when the values cannot be ordered (what is judged then is worst's
# MISSING, not a place).
proc holif::datasheet::where_worst {dir vals places} {
    if {[catch {pick $dir $vals} k] || $k < 0} { return "" }
    lindex $places $k
}

# Worst of values some of which are bounds ("> x", "< x"), for a row with no
# limit: ordered by their numbers, printed as they are; MISSING if any is
# neither.
proc holif::datasheet::worst_printed {dir vals} {
    set best ""
    foreach v $vals {
        if {![regexp {^[<>]?\s*([-+0-9.eE]+)$} $v -> n] || ![string is double -strict $n]} { return MISSING }
        if {$best eq "" || ($dir eq "min" ? $n < [lindex $best 0] : $n > [lindex $best 0])} { set best [list $n $v] }
    }
    lindex $best 1
}

# A row's value in a column, MISSING where none.  (Not through expr's
# ?: which turns a "NaN" it passes into a domain error.)
proc holif::datasheet::measured {meas row c} {
    if {[dict exists $meas $row $c]} { return [dict get $meas $row $c] }
    return MISSING
}

# A reading of a row without a limit: a finite number or a bound ("> x",
# "<x") of one.  Anything else (a failed run, NaN, a unit glued on, an empty
# cell) is no reading and fails the cell, though no limit judges it.
proc holif::datasheet::reading {v} {
    if {[holif::spec::finite $v]} { return 1 }
    expr {[regexp {^[<>]\s*(\S+)$} $v -> n] && [holif::spec::finite $n]}
}

# A row judged per column over the other rows (the supply range: a column's
# supply counts only where every other row passes).
proc holif::datasheet::over_rows {spec row} {
    expr {[holif::spec::field $spec $row bench] eq "corners"}
}

# The verdict of every cell.  meas: dict row -> column -> value (already the
# worst over bands and IFs in that column).  Returns dict row -> column ->
# {value V verdict pass|fail|info|n/r|skip why W}: skip where the row is
# judged elsewhere (a row checked only at typ), n/r where the form does not
# run the bench in that column (shown, never judged).
# where (optional): dict row -> column -> text, where in the column the
# value was read (band, IF point, output), named in a failing cell's why.
proc holif::datasheet::cells {spec meas corners {where {}}} {
    set out [dict create]
    set later {}
    foreach row [holif::spec::rows $spec] {
        if {[over_rows $spec $row]} { lappend later $row; continue }
        set r [holif::spec::row $spec $row]
        set at [expr {[dict exists $r at] ? [dict get $r at] : "all"}]
        foreach c $corners {
            set v [measured $meas $row $c]
            if {$at ne "all" && $c ni $at} {
                set cell [dict create value [if {$v eq "MISSING"} { string cat · } else { set v }] verdict skip why ""]
            } elseif {$v eq "n/r"} {
                set cell [dict create value n/r verdict n/r why "not run in this column"]
            } elseif {[dict get $r limit] eq ""} {
                set ok [reading $v]
                set cell [dict create value $v verdict [expr {$ok ? "info" : "fail"}] why [expr {$ok ? "" : "missing or not numeric ($v)"}]]
            } else {
                set vd [holif::spec::verdict $spec $row $v]
                set why [expr {$vd eq "fail" ? ([holif::spec::numeric [dict get $r dir] $v] ? "[fmt $v] against [holif::spec::limit_text $spec $row]" : "missing or not numeric ($v)") : ""}]
                if {$vd eq "fail" && [dict exists $where $row $c] && [dict get $where $row $c] ne ""} { append why " at [dict get $where $row $c]" }
                set cell [dict create value $v verdict $vd why $why]
            }
            dict set out $row $c $cell
        }
    }
    set others [dict keys $out]
    foreach row $later {
        foreach c $corners {
            set v [measured $meas $row $c]
            set bad [lmap o $others { expr {[dict get $out $o $c verdict] eq "fail" ? $o : [continue]} }]
            if {![holif::spec::finite $v]} {
                set cell [dict create value $v verdict fail why "missing supply ($v)"]
            } elseif {[llength $bad]} {
                set cell [dict create value $v verdict fail why "rows fail at $v V: [join $bad {, }]"]
            } else {
                set cell [dict create value $v verdict pass why ""]
            }
            dict set out $row $c $cell
        }
    }
    return $out
}

# meas: dict row -> corner -> value.  corners: the columns, typical first.
# Returns {markdown failures cells}; failures lists "row: why".
proc holif::datasheet::table {spec meas corners {where {}}} {
    set cells [cells $spec $meas $corners $where]
    set fails {}
    set hdr [list Requirement Unit Limit]
    foreach c $corners { lappend hdr $c }
    lappend hdr "Worst" "Margin" "Verdict" "Paper (CKT1 / CKT2), comparison only"
    set md "| [join $hdr { | }] |\n|[string repeat ---| [llength $hdr]]\n"
    foreach row [holif::spec::rows $spec] {
        set r [holif::spec::row $spec $row]
        set dir [dict get $r dir]
        set unit [dict get $r unit]
        set out [list $row $unit [holif::spec::limit_text $spec $row]]
        set vals {}; set bad {}; set badcols {}
        foreach c $corners {
            set cell [dict get $cells $row $c]
            set v [dict get $cell value]
            switch -- [dict get $cell verdict] {
                skip { lappend out [if {$v eq "·"} { set v } else { string cat ( [fmt $v] ) }] }
                n/r  { lappend out n/r }
                fail {
                    lappend out "[fmt $v] FAIL"; lappend vals $v; lappend bad "$c: [dict get $cell why]"
                    lappend badcols [expr {[dict exists $where $row $c] && [dict get $where $row $c] ne "" ? "$c ([dict get $where $row $c])" : $c}]
                }
                default { lappend out [fmt $v]; lappend vals $v }
            }
        }
        if {![llength $vals]} {
            # No column of this table is one where the row is judged (a row
            # checked at typ, in a table of post-layout columns only).
            lappend out - - - [holif::spec::field $spec $row paper -]
            append md "| [join $out { | }] |\n"
            continue
        }
        # an eq row with a limit: the column furthest from it, either side
        set ref [expr {$dir eq "eq" && [string is double -strict [dict get $r limit]] ? [dict get $r limit] : 0}]
        # a NaN or an infinity among the values is no worst value (worst
        # takes any double)
        set nonfinite {}
        foreach v $vals { if {![holif::spec::finite $v]} { lappend nonfinite $v } }
        if {[llength $nonfinite]} { set w MISSING } else { set w [worst $dir $vals $ref] }
        if {[dict get $r limit] eq "" && $w eq "MISSING"} { set w [worst_printed $dir $vals] }
        if {[over_rows $spec $row]} {
            # the supplies at which every other row passes, not every column's
            set ok [lmap c $corners { expr {[dict get $cells $row $c verdict] eq "pass" ? [dict get $cells $row $c value] : [continue]} }]
            set w [expr {[llength $ok] ? [worst $dir $ok] : "none"}]
        }
        set margin -
        if {[dict get $r limit] eq ""} {
            set verdict [expr {[llength $bad] ? "FAIL" : "info"}]
            # each failing column named with what it read
            if {[llength $bad]} { lappend fails "$row: [join $bad {; }]" }
        } elseif {[over_rows $spec $row] && [llength $bad]} {
            set verdict FAIL
            lappend fails "$row: [join $bad {; }]"
        } elseif {$w eq "MISSING"} {
            set verdict FAIL
            # each column that gave no number, by name
            lappend fails "$row: measurement missing or not numeric ([join $vals {, }]): [join $bad {; }]"
        } else {
            set verdict [holif::spec::verdict $spec $row $w]
            set margin [fmt [holif::spec::margin $spec $row $w]]
            if {$verdict eq "fail"} {
                set verdict FAIL
                set msg "$row: worst [fmt $w] $unit against [holif::spec::limit_text $spec $row]"
                # the columns that fail, and where in each the worst was read
                if {[llength $badcols]} { append msg "; failing in [join $badcols {, }]" }
                # a range short of the limit's: the end that falls short
                if {$dir eq "range"} {
                    lassign [dict get $r limit] llo lhi
                    if {[lindex $w 0] > $llo + 1e-9} { append msg "; low end [fmt [lindex $w 0]] $unit short of $llo" }
                    if {[lindex $w 1] < $lhi - 1e-9} { append msg "; high end [fmt [lindex $w 1]] $unit short of $lhi" }
                }
                lappend fails $msg
            }
        }
        lappend out [fmt $w] $margin $verdict [holif::spec::field $spec $row paper -]
        append md "| [join $out { | }] |\n"
    }
    list $md $fails $cells
}

proc holif::datasheet::definitions {spec} {
    set md ""
    dict for {k v} [dict get $spec definitions] { append md "- **$k**: $v\n" }
    return $md
}
