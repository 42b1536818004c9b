#!/usr/bin/env tclsh
# DRC, LVS and the soft-connection check of a faulted layout made by
# flow/plant_fault.tcl.
#   tclsh flow/check_fault.tcl <block_dir> <outdir> ?tools (kdrc klvs netgen soft)?
# Runs, in parallel, KLayout DRC and KLayout LVS on <outdir>/<cell>/gds/<cell>.gds
# and, when the fault went through Magic, netgen LVS on its extraction. Prints
# each tool's outcome and its signature (rules hit; netgen's complaint lines),
# writes <outdir>/check.tcl and exits 1 if any check failed, i.e. the fault was
# caught, exactly as signoff_layout.tcl would exit on the same layout; 2 when a
# tool wrote no verdict (a crash or a missing report is no catch).
source [file join [file dirname [file normalize [info script]]] lib common.tcl]
if {[llength $argv] ni {2 3}} { puts stderr "usage: check_fault.tcl <block_dir> <outdir> ?tools (kdrc klvs netgen soft)?"; exit 2 }
lassign $argv bdir outdir only
set bdir [file normalize $bdir]
set outdir [file normalize $outdir]
set spec [holif::slurp [file join $bdir spec.tcl]]
regexp -line {^\s*netlist\s+(\S+)} $spec -> nl
regexp -line {^\s*subckt\s+(\S+)} $spec -> cell
set sch [file join $bdir $nl]
set flow $::holif::FLOW
set env(HOLIF_BUILD) $outdir
set ::holif::BUILD $outdir
if {![file exists [file join $outdir $cell gds $cell.gds]]} { puts "FAIL: check_fault: no faulted GDS in $outdir"; exit 2 }
set cmds [dict create kdrc [list $flow/klayout_drc.tcl $cell] klvs [list $flow/klayout_lvs.tcl $cell $sch]]
if {[file exists [file join $outdir $cell magic $cell.spice]]} { dict set cmds netgen [list $flow/netgen_lvs.tcl $cell $sch] }
# Only the tools asked for (the fault suite asks for the checks that must
# catch the fault; the full KLayout deck alone takes a minute per fault).
# soft: the soft-connection check (flow/soft_check.tcl) reads KLayout LVS's
# database, so it runs after the others, with klvs among them.
set soft 0
if {$only ne ""} {
    foreach t $only { if {$t ni {kdrc klvs netgen soft}} { puts "FAIL: check_fault: unknown tool '$t' (kdrc klvs netgen soft)"; exit 2 } }
    if {"soft" in $only} { set soft 1; lappend only klvs }
    set cmds [dict filter $cmds script {k v} { expr {$k in $only} }]
}
# Did a tool judge the layout?  Only a report with a verdict counts: a tool
# that crashed or wrote nothing failed to check, which is not a catch.
proc judged {s} {
    set d [file join $::outdir $::cell]
    switch -- $s {
        kdrc   { return [file exists [file join $d kdrc counts.txt]] }
        netgen {
            set f [file join $d netgen lvs.txt]
            return [expr {[file exists $f] && [regexp {Final result:} [holif::slurp $f]]}]
        }
        klvs {
            foreach f [glob -nocomplain -dir [file join $d klvs] *.log] {
                if {[regexp {Netlists match|Netlists don't match} [holif::slurp $f]]} { return 1 }
            }
            return 0
        }
        soft { return [file exists [file join $d soft soft.txt]] }
    }
    return 0
}
set chans {}
dict for {s c} $cmds { dict set chans $s [open "|tclsh $c 2>@1" r] }
set res {}; set caught {}; set errors {}
dict for {s ch} $chans {
    set txt [string trim [read $ch]]
    set ok [expr {![catch {close $ch}]}]
    set line [lindex [split $txt \n] end]
    set verdict [expr {![judged $s] ? "error" : ($ok ? "pass" : "fail")}]
    dict set res $s [list $verdict $line]
    if {$verdict eq "fail"} { lappend caught $s }
    if {$verdict eq "error"} { lappend errors $s }
    puts $line
}
if {$soft} {
    file delete -force [file join $outdir $cell soft]
    set ok [expr {![catch {exec tclsh $flow/soft_check.tcl $cell $sch 2>@1} txt]}]
    set line [lindex [split [string trim $txt] \n] end]
    set verdict [expr {![judged soft] ? "error" : ($ok ? "pass" : "fail")}]
    dict set res soft [list $verdict $line]
    if {$verdict eq "fail"} { lappend caught soft }
    if {$verdict eq "error"} { lappend errors soft }
    puts $line
}
# signatures from the tools' reports
set sig {}
set f [file join $outdir $cell kdrc counts.txt]
if {[file exists $f]} { dict set sig kdrc [split [string trim [holif::slurp $f]] \n] }
set f [file join $outdir $cell netgen lvs.txt]
if {[file exists $f]} {
    set l {}
    foreach x [split [holif::slurp $f] \n] {
        if {[regexp -nocase {property|mismatch|do not match|not match|Final result|failed|no matching|circuit1:| vs\. } $x]} { lappend l [string trim $x] }
    }
    dict set sig netgen [lrange [lsort -unique $l] 0 11]
}
set f [lindex [glob -nocomplain -dir [file join $outdir $cell klvs] *.lvsdb] 0]
if {$f ne ""} {
    # KLayout's cross reference: what it could not pair
    catch {exec $::holif::KPY $flow/py/lvsdb_summary.py $f 2>@1} x
    set l [split [string trim $x] \n]
    # the deck's strict port mode also fails on a top port missing from the layout
    set ext [lindex [glob -nocomplain -dir [file join $outdir $cell klvs] *_extracted.cir] 0]
    if {$ext ne ""} {
        set t [holif::slurp $ext]; regsub -all {\n\+} $t { } t
        regexp -nocase "\n\\.subckt\\s+$cell\\s+(\[^\n\]*)" "\n$t" -> lp
        regexp -nocase "\n\\.subckt\\s+$cell\\s+(\[^\n\]*)" "\n[holif::slurp $sch]" -> sp
        set miss {}
        foreach p [string tolower $sp] { if {$p ni [string tolower $lp]} { lappend miss $p } }
        if {$miss ne {}} { lappend l "top ports missing in the layout extraction: $miss" }
    }
    dict set sig klvs $l
}
set f [file join $outdir $cell soft soft.txt]
if {[file exists $f]} { dict set sig soft [split [string trim [holif::slurp $f]] \n] }
dict for {k v} $sig { puts "  signature $k: $v" }
set fault [lindex [split [holif::slurp [file join $outdir fault.txt]] \n] 0]
set fh [open [file join $outdir check.tcl] w]
puts $fh [list fault $fault]
puts $fh [list results $res]
puts $fh [list signature $sig]
puts $fh [list caught_by $caught]
puts $fh [list errors $errors]
close $fh
if {$errors ne {}} {
    puts "ERROR: check_fault $fault: [join $errors {, }] wrote no verdict (caught by [expr {$caught eq {} ? {nothing} : [join $caught {, }]}])"
    exit 2
}
puts "[expr {$caught eq {} ? {PASS} : {FAIL}}]: check_fault $fault: caught by [expr {$caught eq {} ? {nothing} : [join $caught {, }]}]"
exit [expr {$caught ne {}}]
