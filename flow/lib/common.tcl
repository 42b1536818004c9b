# Shared helpers for the HOLIF flow scripts (plain tclsh).
namespace eval holif {
    variable FLOW [file dirname [file dirname [file normalize [info script]]]]
    variable ROOT [file dirname $FLOW]
    variable BUILD [file join $ROOT build]
    # HOLIF_BUILD moves every step's output tree (the flow's own tests build
    # in trees of their own); it must stay inside build/ so nothing
    # generated lands in the sources
    if {[info exists ::env(HOLIF_BUILD)]} {
        set BUILD [file normalize $::env(HOLIF_BUILD)]
        if {[string first [file join $ROOT build]/ $BUILD/] != 0} {
            error "HOLIF_BUILD=$BUILD is not under [file join $ROOT build]"
        }
    }
    variable PDK [file join $::env(PDK_ROOT) ihp-sg13g2]
    variable MAGICRC [file join $PDK libs.tech magic ihp-sg13g2.magicrc]
    variable KPY /opt/eda/bin/python
    # when sourced by another step, outcome returns instead of exiting
    variable NOEXIT 0
}

proc holif::stepdir {cell step} {
    set d [file join $::holif::BUILD $cell $step]
    file mkdir $d
    return $d
}

proc holif::slurp {f} {
    set fh [open $f]; set t [read $fh]; close $fh; return $t
}

proc holif::spit {f t} {
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
}

# The one outcome line of a step; exits non-zero on FAIL when run standalone.
proc holif::outcome {status msg} {
    puts "$status: $msg"
    if {$::holif::NOEXIT} {
        return -level 2 [expr {$status eq "PASS"}]
    }
    exit [expr {$status eq "PASS" ? 0 : 1}]
}

# Parse a SPICE netlist: returns dict subckt -> list of {model} per instance.
proc holif::spice_models {file} {
    set txt [holif::slurp $file]
    regsub -all {\n\+} $txt { } txt
    set cur ""; set d {}
    foreach line [split $txt \n] {
        set t [regexp -all -inline {\S+} [string tolower $line]]
        if {$t eq {} || [string index [lindex $t 0] 0] eq "*"} continue
        switch -glob -- [lindex $t 0] {
            .subckt { set cur [lindex $t 1]; dict set d $cur {} }
            .ends   { set cur "" }
            x* - m* - r* - c* {
                if {$cur eq ""} continue
                # an instance with m=N counts N times: the LVS tools merge
                # parallel devices into one element with m=N, or keep N
                set m ""; set mult 1
                foreach tok [lrange $t 1 end] {
                    if {[string first = $tok] < 0} { set m $tok } elseif {[regexp {^m=(\d+)$} $tok -> mult]} {}
                }
                for {set k 0} {$k < $mult} {incr k} { dict lappend d $cur $m }
            }
        }
    }
    return $d
}

# Number of devices of $model under subckt $top, through the hierarchy.
proc holif::count_devices {file model top} {
    set d [holif::spice_models $file]
    return [holif::_count $d $model $top]
}
proc holif::_count {d model top} {
    set n 0
    if {![dict exists $d $top]} { return 0 }
    foreach m [dict get $d $top] {
        if {$m eq $model} { incr n } elseif {[dict exists $d $m]} { incr n [holif::_count $d $model $m] }
    }
    return $n
}

# A post-layout netlist the benches can call in place of the schematic: one
# .subckt <cell> with the schematic's ports in the schematic's order, closed
# by its .ends, only the kit's devices (X) and the extractor's R and C, each
# value and parameter a finite number (a truncated file, a missing .ends or
# a NaN is a problem).  Returns the problems found (empty: the netlist
# passes).
proc holif::spice_number {v} {
    expr {[regexp -nocase {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?(meg|mil|[fpnumkgt])?[a-z]*$} $v]
          && ![regexp -nocase {^[-+]?[0-9.]+(e[-+]?[0-9]+)?(nan|inf)} $v]}
}
proc holif::pex_netlist_problems {text cell ports} {
    regsub -all {\n\+} $text { } text
    set bad {}; set nsub 0; set nends 0; set open 0
    foreach l [split $text \n] {
        set t [regexp -all -inline {\S+} $l]
        if {$t eq {} || [string index [lindex $t 0] 0] eq "*"} continue
        set k [string tolower [string index [lindex $t 0] 0]]
        if {[string match -nocase .subckt* [lindex $t 0]]} {
            incr nsub; set open 1
            if {[string tolower [lrange $t 1 end]] ne [string tolower [list $cell {*}$ports]]} { lappend bad "header {[lrange $t 1 end]}" }
            continue
        } elseif {[string match -nocase .ends* [lindex $t 0]]} {
            incr nends; set open 0; continue
        } elseif {[string equal -nocase .end [lindex $t 0]]} {
            continue
        }
        if {!$open} { lappend bad "element [lindex $t 0] outside the subckt"; continue }
        if {$k eq "x"} {
            set model ""
            foreach tok [lrange $t 1 end] {
                if {[string first = $tok] < 0} { set model $tok; continue }
                lassign [split $tok =] pk pv
                if {![holif::spice_number $pv]} { lappend bad "value [lindex $t 0] $tok" }
            }
            if {$model ni {sg13_lv_nmos sg13_lv_pmos rppd cap_cmim}} { lappend bad "device $model" }
        } elseif {$k in {c r}} {
            set v [lindex $t 3]
            if {[llength $t] < 4} {
                lappend bad "element [lindex $t 0] truncated"
            } elseif {![holif::spice_number $v] || ($k eq "r" && [string index $v 0] eq "-")} {
                lappend bad "value [lindex $t 0] $v"
            }
        } else { lappend bad "element [lindex $t 0]" }
    }
    if {$nsub != 1} { lappend bad "$nsub subckts" }
    if {$nends != $nsub || $open} { lappend bad "no .ends" }
    lsort -unique $bad
}

# The extracted netlists must draw the schematic's supply current within
# 5 %: a dropped or shorted bias branch moves it more.
namespace eval holif { variable current_tol 0.05 }
proc holif::current_within {got want} {
    expr {abs($got - $want) <= $::holif::current_tol * abs($want) + 1e-12}
}

# A relative error within a tolerance (flow/testcell/pex_check.tcl).
proc holif::within_tol {got want tol} {
    expr {$want != 0 && abs($got - $want) <= $tol * abs($want) + 1e-12}
}


# The gates' judges, each on a report file (flow/lib/gates.tcl).
# the kit's packages (holif::spec for the gates' reading of a number)
if {[file join $::holif::ROOT lib] ni $::auto_path} { lappend ::auto_path [file join $::holif::ROOT lib] }
source [file join $::holif::FLOW lib gates.tcl]
