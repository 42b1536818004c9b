# Tool and kit checks: what the kit was checked with, and a clear error
# when something it needs is missing.
package provide holif::tools 0.1

namespace eval holif::tools {
    # Versions the kit was checked with on this kind of machine.
    variable checked {
        ngspice {cmd {ngspice -v}           re {ngspice-(\d+)}                 want 45}
        magic   {cmd {magic --version}      re {^(\d+\.\d+\.\d+)}              want 8.3.629}
        netgen  {cmd {netgen -batch quit}   re {Netgen (\d+\.\d+\.\d+)}        want 1.5.321}
        klayout {cmd {klayout -v}           re {KLayout (\d+\.\d+\.\d+)}       want 0.30.8}
    }
}
proc holif::tools::root {} { return $::holif::tools::ROOT }

set ::holif::tools::ROOT [file dirname [file dirname [file dirname [file normalize [info script]]]]]

proc holif::tools::pdk {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "holif: PDK_ROOT is not set; export PDK_ROOT to the folder that holds ihp-sg13g2"
    }
    set p [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $p]} {
        error "holif: the IHP SG13G2 kit is missing: '$p' does not exist (PDK_ROOT=$::env(PDK_ROOT))"
    }
    return $p
}

proc holif::tools::version {name} {
    variable checked
    set c [dict get $checked $name]
    if {[auto_execok [lindex [dict get $c cmd] 0]] eq ""} {
        error "holif: '$name' is not on PATH; the kit needs it (checked with $name [dict get $c want])"
    }
    catch {exec {*}[dict get $c cmd] </dev/null 2>@1} out
    if {[regexp -line [dict get $c re] $out -> v]} { return $v }
    return unknown
}

proc holif::tools::pdk_version {} {
    # The kit carries no version file; its CHANGELOG's first heading dates it.
    set f [file join [pdk] CHANGELOG.md]
    if {[file readable $f]} {
        set h [open $f]; set t [read $h]; close $h
        if {[regexp -line {^## \[([^\]]+)\] - (\S+)} $t -> tag date]} { return "ihp-sg13g2 $tag $date" }
    }
    return "ihp-sg13g2 (no CHANGELOG)"
}

# Check every tool; return a dict name -> version.  Missing tools are errors;
# other versions are warnings on stderr.
proc holif::tools::check {{names {ngspice magic netgen klayout}}} {
    variable checked
    pdk
    set out [dict create tclsh [info patchlevel]]
    foreach n $names {
        set v [version $n]
        set want [dict get $checked $n want]
        if {$v ne $want} { puts stderr "holif: warning: $n $v found, kit checked with $want" }
        dict set out $n $v
    }
    dict set out pdk [pdk_version]
    return $out
}

proc holif::tools::nproc {} {
    if {[catch {exec nproc} n] || ![string is integer -strict $n]} { return 2 }
    return $n
}
