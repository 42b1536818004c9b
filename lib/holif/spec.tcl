# The specification table: loading, validation and pass/fail against it.
package provide holif::spec 0.1

namespace eval holif::spec {
    # Row kinds: min, max, eq (a value), range (the value is an interval
    # {lo hi} that must cover the limit's interval).
    variable dirs {min max eq range}
}

# Load a block's spec file (a Tcl-dict-shaped text) and check its shape.  A
# row has one limit, the specification's; a row that carries a revision
# reason or a second limit column is refused: a limit never changes
# (tests/spec.test holds each limit to tests/cases/specification.tcl).
proc holif::spec::load {file} {
    variable dirs
    if {![file readable $file]} { error "holif::spec: spec file '$file' not found" }
    set f [open $file]; set text [read $f]; close $f
    # Strip comment lines so the rest parses as one dict.
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} continue
        append body $line \n
    }
    if {[catch {dict size $body} n]} { error "holif::spec: '$file' is not a well-formed table: $n" }
    foreach key {block netlist subckt pins conditions rows definitions} {
        if {![dict exists $body $key]} { error "holif::spec: '$file' lacks '$key'" }
    }
    dict for {name row} [dict get $body rows] {
        foreach field {unit dir limit bench cond paper} {
            if {![dict exists $row $field]} { error "holif::spec: row '$name' lacks '$field'" }
        }
        set dir [dict get $row dir]
        if {$dir ni $dirs} { error "holif::spec: row '$name' has direction '$dir' ([join $dirs {, }])" }
        if {[dict exists $row reason]} { error "holif::spec: row '$name' carries a revision reason: a limit never changes" }
        foreach f {brief revised limit_in_force} {
            if {[dict exists $row $f]} { error "holif::spec: row '$name' carries a second limit column '$f': the specification has one limit, and it never changes" }
        }
        set lim [dict get $row limit]
        if {$lim eq ""} continue
        if {$dir eq "range"} {
            if {[llength $lim] != 2 || ![string is double -strict [lindex $lim 0]] || ![string is double -strict [lindex $lim 1]]
                || [lindex $lim 0] >= [lindex $lim 1]} {
                error "holif::spec: row '$name' is a range; its limit '$lim' must be {low high}"
            }
        } elseif {![string is double -strict $lim]} {
            error "holif::spec: row '$name' has a non-numeric limit '$lim'"
        }
    }
    dict set body dir [file dirname [file normalize $file]]
    return $body
}

# Two limits are the same when they are the same numbers (1.0 == 1).
proc holif::spec::same_limit {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b {
        if {[string is double -strict $x] && [string is double -strict $y]} {
            if {$x != $y} { return 0 }
        } elseif {$x ne $y} { return 0 }
    }
    return 1
}

proc holif::spec::rows {spec} { dict keys [dict get $spec rows] }
proc holif::spec::row {spec name} { dict get $spec rows $name }
proc holif::spec::cond {spec name} { dict get $spec conditions $name }
# A row field with a default.
proc holif::spec::field {spec name field {default ""}} {
    set r [row $spec $name]
    expr {[dict exists $r $field] ? [dict get $r $field] : $default}
}

# A finite number.  Tcl reads "NaN", "inf" and "1e400" as doubles: a NaN
# cannot be compared and an infinity passes every min (or max) row, so a
# reading that is either is no measurement.
proc holif::spec::finite {v} {
    expr {[string is double -strict $v] && $v == $v && abs($v) < Inf}
}

# A measured value for a row's kind: a finite number, or for a range {lo hi}.
proc holif::spec::numeric {dir value} {
    if {$dir eq "range"} {
        expr {[llength $value] == 2 && [finite [lindex $value 0]] && [finite [lindex $value 1]]}
    } else {
        finite $value
    }
}

# Margin of a value against a row's limit in the row's unit: >= 0 passes
# (eq passes only at 0).  Rows without a limit return "".
proc holif::spec::margin {spec name value} {
    set r [row $spec $name]
    set lim [dict get $r limit]
    if {$lim eq ""} { return "" }
    set dir [dict get $r dir]
    if {![numeric $dir $value]} { error "holif::spec: '$name' has no numeric measurement ('$value')" }
    switch -- $dir {
        min   { expr {$value - $lim} }
        max   { expr {$lim - $value} }
        eq    { expr {-abs($value - $lim)} }
        range { expr {min([lindex $lim 0] - [lindex $value 0], [lindex $value 1] - [lindex $lim 1])} }
    }
}

# pass | fail | info (no limit).  A missing or non-numeric measurement
# fails.  Margins are compared at 1e-9 of the unit so that a value written
# at the limit (1.2 against 1.2 after arithmetic) is at it, while 0.01 of the
# unit past it fails.
proc holif::spec::verdict {spec name value} {
    set dir [dict get [row $spec $name] dir]
    if {![numeric $dir $value]} { return fail }
    set m [margin $spec $name $value]
    if {$m eq ""} { return info }
    if {$dir eq "eq"} { return [expr {abs($m) <= 1e-9 ? "pass" : "fail"}] }
    expr {$m >= -1e-9 ? "pass" : "fail"}
}

# The limit as a reader sees it: ">= 5", "<= 12", "= 1.2", "1.08 to 1.32".
proc holif::spec::limit_text {spec name} {
    set r [row $spec $name]
    set lim [dict get $r limit]
    if {$lim eq ""} { return "(none)" }
    switch -- [dict get $r dir] {
        min { return ">= $lim" }
        max { return "<= $lim" }
        eq  { return "= $lim" }
        range { return "[lindex $lim 0] to [lindex $lim 1]" }
    }
}
