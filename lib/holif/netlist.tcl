# A small reader of hand-written SPICE netlists: subcircuits, their ports
# and instances with parameters.  Enough for the hand analysis; not a
# SPICE parser.
package provide holif::netlist 0.1

namespace eval holif::netlist {}

proc holif::netlist::read {file} {
    if {![file readable $file]} { error "holif: netlist '$file' not found" }
    set h [open $file]; set t [::read $h]; close $h
    regsub -all {\n\+} $t " " t
    set subs [dict create]
    set cur ""
    set n 0
    foreach line [split $t \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* ;}} continue
        set line [string tolower $line]
        if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            if {$cur ne ""} { error "holif: netlist '$file' line $n: .subckt $name inside $cur" }
            set cur $name
            dict set subs $name [dict create ports [lmap p $ports {expr {[string match *=* $p] ? [continue] : $p}}] inst {}]
            continue
        }
        if {[regexp {^\.ends} $line]} {
            if {$cur eq ""} { error "holif: netlist '$file' line $n: .ends without .subckt" }
            set cur ""; continue
        }
        if {[string index $line 0] eq "."} continue
        if {$cur eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        set nodes {}; set params [dict create]
        foreach w [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $w -> k v]} { dict set params $k $v } else { lappend nodes $w }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        dict with subs $cur { lappend inst [dict create name [lindex $words 0] nodes $nodes model $model params $params] }
    }
    if {$cur ne ""} { error "holif: netlist '$file': .subckt $cur has no .ends" }
    return $subs
}

# SPICE number with suffix to double.
proc holif::netlist::num {v} {
    set v [string tolower $v]
    if {[string is double -strict $v]} { return [expr {double($v)}] }
    if {![regexp {^([-+0-9.e]+)(meg|t|g|k|m|u|n|p|f)} $v -> m s]} { error "holif: '$v' is not a SPICE number" }
    set mult [dict get {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $s]
    expr {$m*$mult}
}

# Instances of a subckt, in file order.
proc holif::netlist::instances {subs name} {
    if {![dict exists $subs $name]} { error "holif: netlist has no subckt '$name'" }
    dict get $subs $name inst
}

# Flatten one subckt into kit devices: list of {path model params}.
proc holif::netlist::devices {subs name {prefix ""}} {
    set out {}
    foreach i [instances $subs $name] {
        set m [dict get $i model]
        if {[dict exists $subs $m]} {
            lappend out {*}[devices $subs $m $prefix[dict get $i name].]
        } else {
            lappend out [list $prefix[dict get $i name] $m [dict get $i params]]
        }
    }
    return $out
}
