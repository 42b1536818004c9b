# The specification table: loading, validation and pass/fail against it.
package provide holif::spec 0.1

namespace eval holif::spec {}

# Load a block's spec file (a Tcl-dict-shaped text) and check its shape.
proc holif::spec::load {file} {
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
        foreach field {unit dir brief limit reason bench cond paper} {
            if {![dict exists $row $field]} { error "holif::spec: row '$name' lacks '$field'" }
        }
        if {[dict get $row dir] ni {min max eq}} { error "holif::spec: row '$name' has direction '[dict get $row dir]' (min, max or eq)" }
        if {[dict get $row limit] ne [dict get $row brief] && [string trim [dict get $row reason]] eq ""} {
            error "holif::spec: row '$name' revises the brief's limit without a written reason"
        }
    }
    dict set body dir [file dirname [file normalize $file]]
    return $body
}

proc holif::spec::rows {spec} { dict keys [dict get $spec rows] }
proc holif::spec::row {spec name} { dict get $spec rows $name }
proc holif::spec::cond {spec name} { dict get $spec conditions $name }

# Margin of a value against a row's limit in the row's unit: positive passes.
# Rows without a limit return "".
proc holif::spec::margin {spec name value} {
    set r [row $spec $name]
    set lim [dict get $r limit]
    if {$lim eq ""} { return "" }
    if {![string is double -strict $value]} { error "holif::spec: '$name' has no numeric measurement ('$value')" }
    switch -- [dict get $r dir] {
        min { expr {$value - $lim} }
        max { expr {$lim - $value} }
        eq  { expr {-abs($value - $lim)} }
    }
}

# pass | fail | info (no limit). A missing or non-numeric measurement fails.
proc holif::spec::verdict {spec name value} {
    if {![string is double -strict $value]} { return fail }
    set m [margin $spec $name $value]
    if {$m eq ""} { return info }
    if {[dict get [row $spec $name] dir] eq "eq"} {
        return [expr {$m > -1e-9 ? "pass" : "fail"}]
    }
    expr {$m >= 0 ? "pass" : "fail"}
}
