# Planting faults into a copy of a block under build/: the block's own
# files are never touched.  Schematic faults edit the netlist copy; layout
# faults are planted by the layout scripts (a parameter) or in the GDS.
package require holif::tools
package require holif::netlist
package provide holif::fault 0.1

namespace eval holif::fault {}

# A copy of the block's folder for one fault; returns the spec pointing at it.
proc holif::fault::copy {spec name} {
    set dst [file join [holif::tools::root] build [dict get $spec block] faults $name]
    file delete -force $dst
    file mkdir $dst
    foreach f [glob -nocomplain -directory [dict get $spec dir] *.spice *.tcl] { file copy $f $dst }
    dict set spec dir $dst
    return $spec
}

# Rewrite the line of one instance in one subckt of the block's netlist
# copy with $edit (a command prefix: called with the line, returns the new
# line).  Errors unless exactly one such instance is found, so a fault that
# plants nothing cannot pass for a caught fault.
proc holif::fault::edit_instance {spec name subckt inst edit} {
    set spec [copy $spec $name]
    set net [file join [dict get $spec dir] [dict get $spec netlist]]
    set h [open $net]; set lines [split [read $h] \n]; close $h
    set in 0; set done 0
    set out {}
    foreach line $lines {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$subckt\\s" $line]} { set in 1 }
        if {$in && [regexp -nocase {^\s*\.ends} $line]} { set in 0 }
        if {$in && [regexp -nocase "^\\s*$inst\\s" $line]} {
            set line [{*}$edit $line]
            incr done
        }
        lappend out $line
    }
    if {$done != 1} { error "holif: fault '$name': found $done instance(s) $inst in subckt $subckt (expected 1)" }
    set h [open $net w]; puts -nonewline $h [join $out \n]; close $h
    return $spec
}

# Scale one instance parameter (w, l, ...) of one device in one subckt.
proc holif::fault::resize {spec name subckt inst param factor} {
    edit_instance $spec $name $subckt $inst [list apply {{name subckt inst param factor line} {
        set re "(\\s$param=)(\[0-9.eE+-\]+)(\[a-zA-Z\]*)"
        if {![regexp -nocase $re $line -> pre val sfx]} {
            error "holif: fault '$name': $subckt/$inst has no parameter '$param'"
        }
        set new [format %.6g [expr {$val*$factor}]]
        regsub -nocase $re $line "\\1$new$sfx" line
        return $line
    }} $name $subckt $inst $param $factor]
}

# Open one terminal connection: node NODE of instance INST in SUBCKT is
# renamed NODE_open, a node nothing else touches.
proc holif::fault::open_node {spec name subckt inst node} {
    edit_instance $spec $name $subckt $inst [list apply {{name subckt inst node line} {
        set n 0
        set toks [lmap t [regexp -all -inline {\S+} $line] {
            if {[string equal -nocase $t $node]} { incr n; string cat $node _open } else { set t }
        }]
        if {!$n} { error "holif: fault '$name': $subckt/$inst has no node '$node'" }
        join $toks " "
    }} $name $subckt $inst $node]
}
