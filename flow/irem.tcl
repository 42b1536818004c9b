#!/usr/bin/env tclsh
# IR drop and electromigration of a block's R view at every corner.
#   tclsh flow/irem.tcl <cell> <schematic.spice> [corner ...]
# One ngspice operating point per corner (holif::corners: models, supply,
# temperature) of build/<cell>/pex/<cell>_r.spice, called as the benches
# call the block: vdd at the corner's supply, 100 uA into iref from vdd,
# RF and LO pins at 0 V (they are AC-coupled inside), s1 high and s2 low.
# flow/py/irem.py reads the points with rcx_map.json: the worst drop from
# the vdd and vss pins to any device terminal (the specification's limit, 12 mV: 1 % of 1.2 V)
# and the worst ratio of a DC current to the kit's limit for its wire or
# cut (limit 1; flow/tech/sg13g2_wires.txt, process spec table 2.15).
# Writes build/<cell>/irem/irem.tcl.  The step passes when it measured both
# figures; whether they meet their limits is a figure of the block, judged
# by the sign-off and listed in tests/cases/unmet.tcl while they do not.
source [file join [file dirname [file normalize [info script]]] lib common.tcl]
lappend auto_path [file join $::holif::ROOT lib]
package require holif::corners

set ::holif::IR_LIMIT_MV 12.0
set ::holif::EM_LIMIT 1.0

proc holif::irem {cell sch args} {
    set corners [expr {[llength $args] ? $args : [holif::corners::names full]}]
    set B [file join $::holif::BUILD $cell]
    set rv [file join $B pex ${cell}_r.spice]
    set map [file join $B pex rcx_map.json]
    foreach f [list $rv $map] { if {![file exists $f]} { holif::outcome FAIL "irem $cell: $f missing (run flow/rcx.tcl)" } }
    set dir [holif::stepdir $cell irem]
    file copy -force [file join $::holif::PDK libs.tech ngspice .spiceinit] $dir
    regexp -nocase "\\n\\.subckt\\s+$cell\\s+(\[^\\n\]*)" "\n[holif::slurp $sch]" -> ports
    set raws {}
    foreach c $corners {
        file delete -force [file join $dir op_$c.raw]
        set cd [holif::corners::get $c]
        set v [dict get $cd vdd]
        set deck "* IR drop and EM operating point of the R view, corner $c\n"
        append deck [holif::corners::libs $c] \n
        append deck ".include [file normalize $rv]\n.temp [dict get $cd temp]\n"
        append deck "Vdd vdd 0 $v\nVss vss 0 0\nIref vdd iref 100u\nVs1 s1 0 $v\nVs2 s2 0 0\n"
        foreach p {rfp rfn lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn} { append deck "V$p $p 0 0\n" }
        append deck "Xdut [string tolower [string trim $ports]] $cell\n"
        append deck ".control\nset num_threads=1\nset filetype=ascii\nop\nwrite op_$c.raw all\nprint -i(vdd)*1000 > ivdd_$c.txt\nquit\n.endc\n.end\n"
        holif::spit [file join $dir op_$c.sp] $deck
        set ::env(PDK) ihp-sg13g2
        catch {exec sh -c "cd '$dir' && ngspice -b op_$c.sp > op_$c.log 2>&1"}
        set raw [file join $dir op_$c.raw]
        if {![file exists $raw]} { holif::outcome FAIL "irem $cell: no operating point at $c (see $dir/op_$c.log)" }
        lappend raws $c=$raw
    }
    set out [file join $dir irem.tcl]
    file delete -force $out
    if {[catch {exec $::holif::KPY [file join $::holif::FLOW py irem.py] $map $out {*}$raws 2>@1} msg]} {
        holif::outcome FAIL "irem $cell: [string range $msg end-300 end]"
    }
    # every corner's figures read back (holif::gate::irem_read): a missing
    # corner, key or a figure that is not a number fails naming it
    if {[catch {holif::gate::irem_read $out $corners} d]} { holif::outcome FAIL "irem $cell: $d" }
    # supply current per corner beside the figures
    foreach c $corners {
        set f [file join $dir ivdd_$c.txt]
        if {[file exists $f] && [regexp {=\s*([-0-9.eE+]+)} [holif::slurp $f] -> ma]} {
            dict set d $c ivdd_mA [format %.3f $ma]
        }
    }
    dict set d limits [dict create ir_mV $::holif::IR_LIMIT_MV em $::holif::EM_LIMIT]
    holif::spit $out "# written by flow/irem.tcl (flow/py/irem.py): IR drop and EM of the R view per corner\n[join [lmap {k v} $d {list $k $v}] \n]\n"
    set s [holif::gate::irem_summary $out $corners]
    set over [dict get $s ir_em_over]
    holif::outcome PASS "irem $cell: [llength $corners] corners; worst IR drop [format %.2f [dict get $s ir_drop_mV]] mV (limit $::holif::IR_LIMIT_MV)\
        [dict get $s ir_drop_at]; worst EM ratio [format %.2f [dict get $s em_ratio]] (limit $::holif::EM_LIMIT) [dict get $s em_at]:\
        [expr {$over eq {} ? "both met" : "NOT MET ([llength $over] items past their limits)"}] -> $out"
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 2} { puts stderr "usage: irem.tcl <cell> <schematic.spice> \[corner ...\]"; exit 2 }
    holif::irem {*}$argv
}
