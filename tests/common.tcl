# Shared set-up of every test file.
package require tcltest 2.5
namespace import -force ::tcltest::*
set ::ROOT [file dirname [file dirname [file normalize [info script]]]]
if {$::ROOT ni $::auto_path} { lappend ::auto_path [file join $::ROOT lib] }
set ::CASES [file join $::ROOT tests cases]
# A scratch folder under build/ for this file's runs.
proc scratch {name} {
    set d [file join $::ROOT build tests $name]
    file delete -force $d
    file mkdir $d
    return $d
}
# A file's text, and a file written (its folder made) from a text.
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $t; close $h }
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
# Each file ends with testsDone (tcltest's cleanupTests, which reports to
# all.tcl when run from it).
proc testsDone {} { cleanupTests }
# Progress of simulations to stdout (see holif::runner::chan).
package require holif::runner
set holif::runner::chan stdout
