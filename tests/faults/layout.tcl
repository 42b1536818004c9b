#!/usr/bin/env tclsh
# The fault suite's layout checks, run inside one patched copy of the tree
# (tests/faults/suite.tcl makes it) with that copy's own flow scripts and
# build/ folder:
#   tclsh tests/faults/layout.tcl <block> <mode> <clean_build> <tools>
# mode rebuild: Magic draws the copy's layout (its patched layout library
#               or block script), then the copy's GDS post-step;
#      clean:   the clean layout's Magic output (<clean_build>/<cell>/magic,
#               drawn by the product's tree in the same test run) with the
#               copy's GDS post-step: a patch of the schematic or of the
#               post-step meets the layout as it was drawn.
# tools: kdrc (KLayout full deck), klvs (KLayout LVS), netgen (LVS of
# Magic's extraction), soft (the soft-connection check, after klvs), mdrc
# (Magic's drc(full) count from the build), iface (the benches' interface
# check, holif::bench::check_netlist: the top subckt's ports against the
# spec's pins).
# Writes build/<cell>/faultcheck/check.tcl: results (tool -> {verdict line})
# and signature (tool -> report lines); exits 2 when a tool wrote no
# verdict (a crash or a missing report is no catch), else 0.
set ROOT [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set FLOW [file join $ROOT flow]
source [file join $FLOW lib common.tcl]
if {[llength $argv] != 4} { puts stderr "usage: layout.tcl <block> <rebuild|clean> <clean_build> <tools>"; exit 2 }
lassign $argv block mode clean only
set bdir [file join $ROOT blocks $block]
set spec [holif::slurp [file join $bdir spec.tcl]]
regexp -line {^\s*netlist\s+(\S+)} $spec -> nl
regexp -line {^\s*subckt\s+(\S+)} $spec -> cell
set sch [file join $bdir $nl]
set B [file join $::holif::BUILD $cell]
set out [holif::stepdir $cell faultcheck]
file delete [file join $out check.tcl]
foreach t $only { if {$t ni {kdrc klvs netgen soft mdrc iface}} { puts "ERROR: unknown tool '$t' (kdrc klvs netgen soft mdrc iface)"; exit 2 } }

proc say {msg} { puts $msg; flush stdout }
proc stop {msg} {
    holif::spit [file join $::out check.tcl] [list results {} signature {} error $msg]\n
    say "ERROR: $msg"; exit 2
}

# ---- the layout the checks read ----
switch -- $mode {
    rebuild {
        # Magic's own DRC verdict is part of the record, not a reason to stop
        catch {exec tclsh [file join $FLOW magic_build.tcl] [file join $bdir layout build.tcl] $cell 2>@1} o
        say "magic_build: [lindex [split [string trim $o] \n] end]"
    }
    clean {
        set src [file join $clean $cell magic]
        foreach f [list $cell.gds $cell.spice] {
            if {![file exists [file join $src $f]]} { stop "no clean layout [file join $src $f] (the control's layout flow runs first)" }
        }
        file delete -force [file join $B magic]
        file mkdir [file join $B magic]
        foreach f [glob -directory $src *] { file copy $f [file join $B magic] }
    }
    default { stop "mode '$mode' (rebuild or clean)" }
}
foreach f [list magic/$cell.gds magic/$cell.spice] {
    if {![file exists [file join $B $f]]} { stop "no $f after the $mode step" }
}
if {[catch {exec tclsh [file join $FLOW gds_post.tcl] $cell 2>@1} o]} { stop "gds_post: $o" }
say $o

# ---- the checks, in parallel ----
set cmds [dict create kdrc [list $FLOW/klayout_drc.tcl $cell] klvs [list $FLOW/klayout_lvs.tcl $cell $sch] \
    netgen [list $FLOW/netgen_lvs.tcl $cell $sch]]
set soft [expr {"soft" in $only}]
set want [lsort -unique [concat [lmap t $only { expr {$t in {soft mdrc iface} ? [continue] : $t} }] [expr {$soft ? "klvs" : ""}]]]
set cmds [dict filter $cmds script {k v} { expr {$k in $want} }]
# Did a tool judge the layout?  Only a report with a verdict counts.
proc judged {s} {
    set d $::B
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
foreach s {kdrc klvs netgen soft} { file delete -force [file join $B $s] }
set chans {}
dict for {s c} $cmds { dict set chans $s [open "|tclsh $c 2>@1" r] }
set res {}
proc record {s ok txt} {
    set line [lindex [split [string trim $txt] \n] end]
    dict set ::res $s [list [expr {![judged $s] ? "error" : ($ok ? "pass" : "fail")}] $line]
    say "$s: $line"
}
dict for {s ch} $chans {
    set txt [read $ch]
    record $s [expr {![catch {close $ch}]}] $txt
}
if {$soft} {
    set ok [expr {![catch {exec tclsh $FLOW/soft_check.tcl $cell $sch 2>@1} txt]}]
    record soft $ok $txt
}
# Magic's own DRC of the drawn layout: the total magic_build wrote
if {"mdrc" in $only} {
    set f [file join $B magic drc.txt]
    if {[file exists $f] && [regexp -line {^total (\d+)} [holif::slurp $f] -> n]} {
        dict set res mdrc [list [expr {$n == 0 ? "pass" : "fail"}] "magic drc(full): total $n"]
    } else { dict set res mdrc [list error "magic drc(full): no total in $f"] }
    say "mdrc: [lindex [dict get $res mdrc] 1]"
}
# The benches' interface check on the copy's schematic
if {"iface" in $only} {
    lappend auto_path [file join $ROOT lib]
    package require holif::spec
    package require holif::bench
    if {[catch {
        set sp [holif::spec::load [file join $bdir spec.tcl]]
        holif::bench::check_netlist $sch [dict get $sp subckt] [dict keys [dict get $sp pins]]
    } msg]} {
        dict set res iface [list fail "interface check: $msg"]
    } else { dict set res iface [list pass "interface check: the top subckt's ports are the spec's pins"] }
    say "iface: [lindex [dict get $res iface] 1]"
}

# ---- signatures from the tools' reports ----
set sig {}
set f [file join $B kdrc counts.txt]
if {[file exists $f]} { dict set sig kdrc [split [string trim [holif::slurp $f]] \n] }
set f [file join $B netgen lvs.txt]
if {[file exists $f]} {
    set l {}
    foreach x [split [holif::slurp $f] \n] {
        if {[regexp -nocase {property|mismatch|do not match|not match|Final result|failed|no matching|circuit1:| vs\. } $x]} { lappend l [string trim $x] }
    }
    dict set sig netgen [lrange [lsort -unique $l] 0 11]
}
set f [lindex [glob -nocomplain -dir [file join $B klvs] *.lvsdb] 0]
if {$f ne ""} {
    # KLayout's cross reference: what it could not pair
    catch {exec $::holif::KPY $FLOW/py/lvsdb_summary.py $f 2>@1} x
    set l [split [string trim $x] \n]
    # the deck's strict port mode also fails on a top port missing from the layout
    set ext [lindex [glob -nocomplain -dir [file join $B klvs] *_extracted.cir] 0]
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
set f [file join $B soft soft.txt]
if {[file exists $f]} { dict set sig soft [split [string trim [holif::slurp $f]] \n] }
foreach t {mdrc iface} { if {[dict exists $res $t]} { dict set sig $t [list [lindex [dict get $res $t] 1]] } }
set errors [dict keys [dict filter $res script {k v} { expr {[lindex $v 0] eq "error"} }]]
holif::spit [file join $out check.tcl] "[list results $res]\n[list signature $sig]\n[list error [expr {$errors eq {} ? "" : "no verdict from [join $errors {, }]"}]]\n"
if {$errors ne {}} { say "ERROR: [join $errors {, }] wrote no verdict"; exit 2 }
say "DONE: [join [lmap {k v} $res {list $k [lindex $v 0]}] {, }]"
exit 0
