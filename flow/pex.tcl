#!/usr/bin/env tclsh
# Magic capacitance extraction of a flattened cell: the C-only view, and the
# capacitance the RC view (flow/rcx.tcl) spreads over its wire resistance.
#   tclsh flow/pex.tcl <layout_script.tcl> <cell> [c]
# Magic's own resistance extraction (extresist) is not used: on the
# downconverter it lumped a 0.3 um x ~1 mm Metal2 track (about 290 ohm) to
# 8.5 ohm (an uncommitted extresist run before commit b61312e, not
# repeatable); flow/rcx.tcl extracts R with KLayout and is held to hand values
# by flow/testcell/rc_check.tcl.
# Output build/<cell>/pex/<cell>_<mode>.spice: one .subckt <cell> with the
# same ports as the schematic. The layout is rebuilt in a fresh Magic process
# (reloading a saved .mag loses the rppd contact-bar hint) and flattened.
# Each rppd body comes out as a node touched only by coupling capacitors,
# which ngspice rejects as a singular matrix: capacitors with a terminal on
# a node that no device or resistor touches are dropped, and counted.
source [file join [file dirname [file normalize [info script]]] lib common.tcl]

proc holif::pex {script cell {mode c}} {
    if {$mode ne "c"} { holif::outcome FAIL "pex $cell: mode '$mode': Magic extracts capacitance only here (c); the RC view is flow/rcx.tcl" }
    set dir [holif::stepdir $cell pex]
    # its own Magic process, writing .mag/.ext in its own place
    set wdir [file join $dir work_$mode]
    file mkdir $wdir
    set flat ${cell}_flat
    set raw [file join $dir ${cell}_${mode}_raw.spice]
    set drv [file join $dir driver_$mode.tcl]
    holif::spit $drv [string map [list @LIB@ [file join $::holif::FLOW lib layout.tcl] \
        @SCRIPT@ [file normalize $script] @CELL@ $cell @DIR@ $wdir @FLAT@ $flat @RAW@ $raw] {
set ::CELL @CELL@
cd @DIR@
source @LIB@
if {[catch {source @SCRIPT@} err]} { puts "HOLIF-ERROR: $err"; quit -noprompt }
catch {cellname delete (UNNAMED)}
load @CELL@
flatten @FLAT@
load @FLAT@
select top cell
extract do capacitance
extract do coupling
extract all
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice hierarchy off
# Fingers of one device come out as parallel devices: merging them back
# keeps the post-layout netlist as fast to simulate as the schematic.
ext2spice merge aggressive
ext2spice subcircuit top on
ext2spice -o @RAW@
puts "HOLIF-DONE"
quit -noprompt
}]
    set log [file join $dir magic_$mode.log]
    file delete -force $raw
    catch {exec magic -dnull -noconsole -rcfile $::holif::MAGICRC $drv < /dev/null > $log 2>@1}
    if {![file exists $raw]} { holif::outcome FAIL "pex $cell ($mode): no netlist written (see $log)" }
    # rename the flat subckt, drop caps on floating (device-less) nodes
    set txt [holif::slurp $raw]
    regsub -all {\n\+} $txt { } txt
    # Magic appends '**floating' remarks that ngspice reads as parameters;
    # its substrate node 0 is this block's vss (bulk of every nmos and rppd)
    regsub -all -line {\s*\*\*.*$} $txt {} txt
    regsub -all -line {^([CRcr]\S*\s+(\S+\s+)?)0(\s)} $txt {\1vss\3} txt
    regsub -all -line {^([CRcr]\S*\s+\S+\s+)0(\s)} $txt {\1vss\2} txt
    set lines [split $txt \n]
    set used [dict create 0 1 gnd 1]
    set ports {}
    foreach l $lines {
        set t [regexp -all -inline {\S+} $l]
        if {$t eq {}} continue
        set k [string tolower [string index [lindex $t 0] 0]]
        if {[string match -nocase .subckt* [lindex $t 0]]} { set ports [lrange $t 2 end]; continue }
        if {$k in {x m r}} {
            foreach n [lrange $t 1 end] { if {[string first = $n] < 0} { dict set used $n 1 } }
        }
    }
    foreach p $ports { dict set used $p 1 }
    set out {}; set dropped 0; set nc 0; set nr 0; set nx 0
    foreach l $lines {
        set t [regexp -all -inline {\S+} $l]
        if {[string match -nocase .subckt* [lindex $t 0]]} {
            lappend out ".subckt $cell [lrange $t 2 end]"; set hdr [expr {[llength $out] - 1}]; continue
        }
        if {[string match -nocase .ends* [lindex $t 0]]} { lappend out .ends; continue }
        set k [string tolower [string index [lindex $t 0] 0]]
        if {$k eq "c"} {
            if {![dict exists $used [lindex $t 1]] || ![dict exists $used [lindex $t 2]]} { incr dropped; continue }
            incr nc
        } elseif {$k eq "r"} { incr nr } elseif {$k eq "x"} { incr nx }
        lappend out $l
    }
    set dst [file join $dir ${cell}_${mode}.spice]
    holif::spit $dst "* $cell parasitic netlist ($mode), Magic flat extraction\n* $dropped capacitors on rppd-body nodes dropped (singular in ngspice)\n[join $out \n]\n"
    # pins must match the schematic's port set
    if {[info exists ::holif::SCH] && [file exists $::holif::SCH]} {
        set sp [holif::slurp $::holif::SCH]
        if {[regexp -nocase "\\n\\.subckt\\s+$cell\\s+(\[^\\n\]*)" "\n$sp" -> sports]} {
            set a [lsort [string tolower $sports]]; set b [lsort [string tolower $ports]]
            if {$a ne $b} { holif::outcome FAIL "pex $cell ($mode): ports {$b} differ from schematic {$a}" }
            # ports are matched by name: write them in the schematic's order so
            # a bench can call this netlist in place of the schematic
            lset out $hdr ".subckt $cell [string tolower [string trim $sports]]"
            holif::spit $dst "* $cell parasitic netlist ($mode), Magic flat extraction\n* $dropped capacitors on rppd-body nodes dropped (singular in ngspice)\n[join $out \n]\n"
        }
    }
    if {$nx == 0} { holif::outcome FAIL "pex $cell ($mode): no devices in $dst" }
    holif::outcome PASS "pex $cell ($mode): $dst: $nx devices, $nc C, $nr R, $dropped caps on rppd bodies dropped"
}

if {[info script] eq $argv0} {
    lassign $argv script cell mode sch
    if {$sch ne ""} { set ::holif::SCH $sch }
    if {$mode eq ""} { set mode c }
    holif::pex $script $cell $mode
}
