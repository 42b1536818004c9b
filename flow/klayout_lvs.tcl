#!/usr/bin/env tclsh
# KLayout LVS (kit deck, deep mode) on the post-processed GDS.
#   tclsh flow/klayout_lvs.tcl <cell> <schematic.spice> [gds]
# The schematic is rewritten into the element-letter CDL form the deck reads.
# run_lvs.py exits 0 on a mismatch, so the outcome is read from its log; the
# extracted netlist must also hold every rppd of the schematic (a resistor
# without EXTBlock silently disappears from the extraction).
source [file join [file dirname [file normalize [info script]]] lib common.tcl]

# ngspice X-form -> CDL: MOS as M, rppd as R, cap_cmim as C; subckt calls stay X.
proc holif::spice_to_cdl {src dst} {
    set txt [holif::slurp $src]
    regsub -all {\n\+} $txt { } txt
    set out {}
    foreach line [split $txt \n] {
        set t [regexp -all -inline {\S+} $line]
        if {$t eq {} || [string index [lindex $t 0] 0] in {* .} } {
            if {[string match -nocase .subckt* [lindex $t 0]] || [string match -nocase .ends* [lindex $t 0]]} {
                lappend out $line
            }
            continue
        }
        if {![string match -nocase x* [lindex $t 0]]} { lappend out $line; continue }
        set nodes {}; set params {}
        foreach tok [lrange $t 1 end] {
            if {[string first = $tok] > 0} { lappend params $tok } else { lappend nodes $tok }
        }
        set model [lindex $nodes end]; set nodes [lrange $nodes 0 end-1]
        set name [string range [lindex $t 0] 1 end]
        set p {}
        foreach kv $params {
            lassign [split $kv =] k v
            set k [string tolower $k]
            switch -- $model {
                sg13_lv_nmos - sg13_lv_pmos {
                    if {$k eq "w"} { lappend p W=$v } elseif {$k eq "l"} { lappend p L=$v } elseif {$k eq "m"} { lappend p M=$v }
                }
                default { if {$k in {w l m}} { lappend p $k=$v } }
            }
        }
        switch -- $model {
            sg13_lv_nmos - sg13_lv_pmos { lappend out "M$name [join $nodes] $model [join $p]" }
            rppd      { lappend out "R$name [join $nodes] $model [join $p]" }
            cap_cmim  { lappend out "C$name [join $nodes] $model [join $p]" }
            default   { lappend out "X$name [join $nodes] $model" }
        }
    }
    holif::spit $dst "[join $out \n]\n"
}

proc holif::klayout_lvs {cell sch {gds ""}} {
    if {$gds eq ""} { set gds [file join $::holif::BUILD $cell gds $cell.gds] }
    set gds [file normalize $gds]
    if {![file exists $gds]} { holif::outcome FAIL "klayout_lvs $cell: no $gds (run gds_post first)" }
    set dir [holif::stepdir $cell klvs]
    foreach f [glob -nocomplain -dir $dir *] { file delete -force $f }
    set cdl [file join $dir $cell.cdl]
    holif::spice_to_cdl $sch $cdl
    set deck [file join $::holif::PDK libs.tech klayout tech lvs run_lvs.py]
    set log [file join $dir run.log]
    catch {exec $::holif::KPY $deck --layout=$gds --netlist=$cdl --topcell=$cell \
        --run_dir=$dir --run_mode=deep > $log 2>@1}
    # the verdict from the logs, held to the cross-reference database
    # (holif::gate::klayout_lvs); then every rppd of the schematic must be in
    # the extraction
    lassign [holif::gate::klayout_lvs $cell [lsort -unique [list $log {*}[glob -nocomplain -dir $dir *.log]]] \
        [file join $dir $cell.lvsdb]] v msg
    set ext [lindex [glob -nocomplain -dir $dir *_extracted.cir] 0]
    if {$ext eq ""} { holif::outcome FAIL "klayout_lvs $cell: no extracted netlist (*_extracted.cir) in $dir; $msg" }
    set want [holif::count_devices $sch rppd $cell]
    set got [holif::count_devices_cdl $ext rppd $cell]
    if {$got != $want} {
        holif::outcome FAIL "klayout_lvs $cell: extraction holds $got rppd of $want; [regsub {^klayout_lvs \S+: } $msg {}]"
    }
    if {$v ne "PASS"} { holif::outcome FAIL "$msg (see $dir)" }
    holif::outcome PASS "klayout_lvs $cell: netlists match; all $want rppd extracted"
}

# Count devices in a KLayout-extracted (CDL-like) netlist through X calls.
proc holif::count_devices_cdl {file model top} {
    set txt [holif::slurp $file]
    regsub -all {\n\+} $txt { } txt
    set d {}; set cur ""
    foreach line [split $txt \n] {
        set t [regexp -all -inline {\S+} [string tolower $line]]
        if {$t eq {}} continue
        switch -glob -- [lindex $t 0] {
            .subckt { set cur [lindex $t 1]; dict set d $cur {} }
            .ends { set cur "" }
            x* { if {$cur ne ""} {
                    set nodes {}; foreach tok [lrange $t 1 end] { if {[string first = $tok] < 0} { lappend nodes $tok } }
                    dict lappend d $cur [lindex $nodes end] } }
            r* - m* - c* { if {$cur ne ""} {
                    # KLayout merges parallel devices into one line with m=N
                    set mult 1; regexp {\sm=(\d+)(\s|$)} " [join $t]" -> mult
                    foreach tok [lrange $t 1 end] { if {$tok eq $model} {
                        for {set k 0} {$k < $mult} {incr k} { dict lappend d $cur $model } } } } }
        }
    }
    return [holif::_count $d $model $top]
}

if {[info script] eq $argv0} { holif::klayout_lvs {*}$argv }
