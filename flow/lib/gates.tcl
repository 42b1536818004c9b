# The layout flow's gates, judged from the tools' report files.  Each step
# script runs its tool and hands the report to one of these procs, so a test
# can judge a synthetic report without a tool run.  A report that is
# missing, empty, truncated or holds a line the judge cannot read is a FAIL
# naming the file: never a pass, a zero or a skip.
#
# Judges return {PASS message} or {FAIL message}; readers return the parsed
# figures or raise an error whose message names the file.
namespace eval holif::gate {}

# A file's text; an error naming the file when it is missing or empty.
proc holif::gate::text {f what} {
    if {![file exists $f]} { error "$what $f missing" }
    set t [holif::slurp $f]
    if {[string trim $t] eq ""} { error "$what $f is empty" }
    return $t
}

# A finite number (Tcl reads "nan", "inf" and "NaN" as doubles): the kit's
# one reading of it, holif::spec::finite.
package require holif::spec
proc holif::gate::finite {v} { holif::spec::finite $v }

# ---------------------------------------------------------------- Magic DRC
# drc.txt from flow/magic_build.tcl: "total N", then one "<count>\t<why>"
# line per rule from 'drc listall why' (the rule name in parentheses at the
# end of the why text).  Returns {total N rules {rule n ...}}.
proc holif::gate::magic_drc_read {f} {
    set total ""; set rules {}
    foreach l [split [string trimright [text $f "Magic DRC report"] \n] \n] {
        if {[regexp {^total (\d+)$} $l -> n]} {
            if {$total ne ""} { error "Magic DRC report $f: two total lines" }
            set total $n
        } elseif {[regexp {^(\d+)\t.*\(([^()]+)\)\s*$} $l -> n r] || [regexp {^(\d+)\t(.+)$} $l -> n r]} {
            dict incr rules [string trim $r] $n
        } else {
            error "Magic DRC report $f: unparsed line '[string range $l 0 80]'"
        }
    }
    if {$total eq ""} { error "Magic DRC report $f: no total line" }
    dict create total $total rules $rules
}

# The Magic step's outcome from its log (HOLIF-DRC count, HOLIF-DONE) and
# drc.txt.  Passes only on a count of 0 in both and no rule listed.
proc holif::gate::magic_drc {cell log drc} {
    if {[catch {text $log "Magic log"} txt]} { return [list FAIL "magic $cell: $txt"] }
    if {[regexp {HOLIF-ERROR: ([^\n]*)} $txt -> e]} { return [list FAIL "magic $cell: layout script error: $e (see $log)"] }
    set lines [regexp -all -inline -line {^HOLIF-DRC.*$} $txt]
    if {[llength $lines] != 1 || ![regexp {^HOLIF-DRC (\d+)\s*$} [lindex $lines 0] -> n]} {
        return [list FAIL "magic $cell: no parsed drc count line in $log ([expr {[llength $lines] ? "'[string range [lindex $lines 0] 0 60]'" : "none"}])"]
    }
    if {![string match *HOLIF-DONE* $txt]} { return [list FAIL "magic $cell: Magic did not finish (see $log)"] }
    if {[catch {magic_drc_read $drc} d]} { return [list FAIL "magic $cell: $d"] }
    if {[dict get $d total] != $n} { return [list FAIL "magic $cell: the log counts $n errors, $drc [dict get $d total]"] }
    set rules [dict get $d rules]
    if {$n == 0 && [dict size $rules] == 0} { return [list PASS "magic $cell: drc(full) 0 errors"] }
    set names [lmap {r k} $rules {format %s=%s $r $k}]
    list FAIL "magic $cell: drc(full) $n errors: [expr {[llength $names] ? [join $names {, }] : {no rule listed}}] (see $drc)"
}

# ---------------------------------------------------------------- KLayout DRC
# Items per rule in a KLayout report database.  A database that is empty,
# cut short, or lacks its <items> section is an error, never zero items.
proc holif::gate::lyrdb_counts {f} {
    set txt [text $f "KLayout DRC report"]
    foreach tag {<report-database> </report-database> <categories>} {
        if {[string first $tag $txt] < 0} { error "KLayout DRC report $f: no $tag (truncated or not a report database)" }
    }
    set a [string first <items> $txt]; set b [string first </items> $txt]
    if {$a < 0 && ![regexp {<items\s*/>} $txt]} { error "KLayout DRC report $f: no <items> section" }
    set counts {}
    if {$a < 0} { return $counts }
    if {$b < $a} { error "KLayout DRC report $f: <items> not closed (truncated)" }
    set items [string range $txt $a $b]
    set open [regexp -all {<item>} $items]
    set closed [regexp -all {</item>} $items]
    set parsed [regexp -all -inline {<item>.*?<category>'?([^<']*)'?</category>.*?</item>} $items]
    if {$open != $closed || [llength $parsed] / 2 != $open} {
        error "KLayout DRC report $f: $open items, $closed closed, [expr {[llength $parsed] / 2}] with a category"
    }
    foreach {- cat} $parsed {
        if {[string trim $cat] eq ""} { error "KLayout DRC report $f: an item without a rule name" }
        dict incr counts $cat
    }
    return $counts
}
# The KLayout DRC step's outcome from its report databases.
proc holif::gate::klayout_drc {cell dbs} {
    if {$dbs eq {}} { return [list FAIL "klayout_drc $cell: no .lyrdb written"] }
    set counts {}
    foreach db $dbs {
        if {[catch {lyrdb_counts $db} c]} { return [list FAIL "klayout_drc $cell: $c"] }
        dict for {k v} $c { dict incr counts $k $v }
    }
    set total 0; set lines {}
    dict for {k v} $counts { incr total $v; lappend lines "$k=$v" }
    if {$total} { return [list FAIL "klayout_drc $cell: $total violations: [join $lines {, }]"] }
    list PASS "klayout_drc $cell: 0 violations in [llength $dbs] report(s)"
}

# ---------------------------------------------------------------- netgen LVS
# netgen's report: every 'Final result' line must say the circuits match
# uniquely, no property error, and the top cell's pin table must pair every
# pin (a pin mismatch can still print "match uniquely").  Names the pins
# and properties that differ.
proc holif::gate::netgen_pins {txt cell} {
    set bad {}; set seen 0
    set lines [split $txt \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {[string trim [lindex $lines $i]] ne "Subcircuit pins:"} continue
        set hdr [lindex $lines [expr {$i + 1}]]
        if {![regexp {^Circuit 1: (\S+)\s*\|Circuit 2: (\S+)} $hdr -> c1 c2] || ![string equal -nocase $c1 $cell]} continue
        incr seen
        set closed 0
        for {set j [expr {$i + 3}]} {$j < [llength $lines]} {incr j} {
            set l [lindex $lines $j]
            if {[regexp {^-+$} $l]} { set closed 1; break }
            if {[string first | $l] < 0} { error "pin table of $cell: unparsed row '[string range $l 0 80]'" }
            set lay [string trim [string range $l 0 [expr {[string first | $l] - 1}]]]
            set sch [string trim [string range $l [expr {[string first | $l] + 1}] end]]
            set ml [regsub {\s*\*\*Mismatch\*\*} $lay {} lay]
            set ms [regsub {\s*\*\*Mismatch\*\*} $sch {} sch]
            if {$lay eq "(no matching pin)"} {
                lappend bad "schematic pin $sch has no layout pin"
            } elseif {$sch eq "(no matching pin)"} {
                lappend bad "layout pin $lay has no schematic pin"
            } elseif {$ml || $ms} {
                lappend bad "pin $lay (layout) against $sch (schematic)"
            }
        }
        if {!$closed} { error "pin table of $cell not closed (truncated)" }
        set i $j
    }
    if {!$seen} { error "no pin table of $cell" }
    return $bad
}
proc holif::gate::netgen_lvs {cell rpt} {
    if {[catch {text $rpt "netgen report"} txt]} { return [list FAIL "netgen_lvs $cell: $txt"] }
    set finals [regexp -all -inline {Final result:[^\n]*} $txt]
    if {$finals eq {}} { return [list FAIL "netgen_lvs $cell: no 'Final result' line in $rpt"] }
    set bad {}
    foreach final $finals {
        if {![string match "*Circuits match uniquely.*" $final]} { lappend bad "final: [string trim [string range $final 13 end]]" }
    }
    if {[regexp -nocase {property error} $txt]} {
        # "dev1 vs. dev2:" then " prop circuit1: a   circuit2: b   (delta=..)"
        set props {}
        foreach {- dev prop d} [regexp -all -inline -line {^(\S+) vs\. \S+:\n\s*(\S+) circuit1:.*\(delta=([^,)]+)} $txt] {
            lappend props "$dev $prop $d"
        }
        lappend bad "property errors[expr {[llength $props] ? ": [join $props {, }]" : ""}]"
    }
    if {[catch {netgen_pins $txt $cell} pins]} {
        lappend bad "$pins in $rpt"
    } elseif {[llength $pins]} {
        lappend bad "pin mismatch: [join $pins {, }]"
    }
    if {$bad ne {}} { return [list FAIL "netgen_lvs $cell: [join $bad {; }] (see $rpt)"] }
    list PASS "netgen_lvs $cell: circuits match uniquely, pins and properties match"
}

# ---------------------------------------------------------------- KLayout LVS
# The deck's verdict from its logs, held to its cross-reference database:
# "Congratulations! Netlists match." in a log, and the .lvsdb read back by
# KLayout (flow/py/lvsdb_summary.py) with every circuit matched and no
# error in its log section.  A mismatch names the nets, devices and pins the
# cross-reference lists.  Returns {PASS|FAIL message}.
proc holif::gate::lvsdb_problems {lvsdb} {
    set txt [text $lvsdb "KLayout LVS database"]
    if {[catch {exec $::holif::KPY [file join $::holif::FLOW py lvsdb_summary.py] $lvsdb 2>@1} out]} {
        error "KLayout LVS database $lvsdb unreadable: [string range [string trim $out] end-200 end]"
    }
    set bad {}
    foreach l [split [string trim $out] \n] {
        if {$l ne "cross-reference: every circuit matches"} { lappend bad [string trim $l] }
    }
    # errors the comparer logged (a port mismatch leaves every pair matched)
    foreach {- m} [regexp -all -inline {M\(E B\('((?:[^'\\]|\\.)*)'\)\)} $txt] {
        lappend bad [string map {\\' '} $m]
    }
    return $bad
}
proc holif::gate::klayout_lvs {cell logs lvsdb} {
    set txt ""
    foreach f $logs {
        if {[catch {text $f "KLayout LVS log"} t]} { return [list FAIL "klayout_lvs $cell: $t"] }
        append txt $t
    }
    set match [string match "*Congratulations! Netlists match.*" $txt]
    set nomatch [string match "*Netlists don't match*" $txt]
    if {!$match && !$nomatch} { return [list FAIL "klayout_lvs $cell: no LVS verdict in [join $logs {, }]"] }
    if {[catch {lvsdb_problems $lvsdb} bad]} { return [list FAIL "klayout_lvs $cell: $bad"] }
    if {$nomatch} {
        return [list FAIL "klayout_lvs $cell: netlists do not match: [expr {[llength $bad] ? [join [lrange $bad 0 11] {; }] : "no unmatched object in $lvsdb"}]"]
    }
    if {[llength $bad]} { return [list FAIL "klayout_lvs $cell: the log says match, $lvsdb does not: [join [lrange $bad 0 11] {; }]"] }
    list PASS "klayout_lvs $cell: netlists match"
}

# ---------------------------------------------------------------- gds_post
# flow/py/gds_post.py's output must carry its EXTBlock count, and Magic's
# netlist must hold the cell: one region per rppd instance.
proc holif::gate::gds_post {cell out spice} {
    # its one count line (KLayout may print warnings before it)
    if {[regexp -all -line {^extblock } $out] != 1 || ![regexp -line {^extblock (\d+) cells (\d+)\s*$} $out -> next]} {
        return [list FAIL "gds_post $cell: no EXTBlock count in gds_post.py's output '[string range [string trim $out] 0 120]'"]
    }
    if {[catch {text $spice "Magic netlist"} sp]} { return [list FAIL "gds_post $cell: $sp"] }
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\M" $sp]} { return [list FAIL "gds_post $cell: no .subckt $cell in $spice"] }
    set nres [holif::count_devices $spice rppd $cell]
    if {$next != $nres} { return [list FAIL "gds_post $cell: $next EXTBlock regions but $nres rppd in Magic extraction"] }
    list PASS "gds_post $cell: EXTBlock over $next poly resistors ($nres rppd extracted)"
}

# ---------------------------------------------------------------- RC view and soft connections
# A rcx_map.tcl / map.tcl (flow/py/rcx.py) read as a dict, with the keys a
# reader needs; an error names the file and the key.
proc holif::gate::rcx_map {f keys} {
    set s [text $f "RC view summary"]
    regsub -all -line {^#.*$} $s {} s
    if {[catch {dict size $s}]} { error "RC view summary $f is not a dict (truncated?)" }
    foreach k $keys { if {![dict exists $s $k]} { error "RC view summary $f: no '$k'" } }
    return $s
}
# The soft connections of a map: each a dict naming its kind, net, piece and
# cell; a garbled entry is an error.
proc holif::gate::soft_list {f} {
    set s [rcx_map $f soft]
    set out {}
    foreach i [dict get $s soft] {
        if {[catch {dict size $i}]} { error "RC view summary $f: a soft entry is not a dict" }
        foreach k {kind net piece cell insts x y} { if {![dict exists $i $k]} { error "RC view summary $f: a soft entry without '$k'" } }
        lappend out $i
    }
    return $out
}
proc holif::gate::soft_line {i} {
    format "%s: net %s piece %s in cell %s%s at (%s, %s) um" [dict get $i kind] [dict get $i net] [dict get $i piece] \
        [dict get $i cell] [expr {[llength [dict get $i insts]] ? " ([join [dict get $i insts] {, }])" : ""}] [dict get $i x] [dict get $i y]
}
proc holif::gate::soft {cell f} {
    if {[catch {soft_list $f} soft]} { return [list FAIL "soft_check $cell: $soft"] }
    if {[llength $soft]} { return [list FAIL "soft_check $cell: [llength $soft] soft connection(s): [join [lmap i $soft {soft_line $i}] {; }]"] }
    list PASS "soft_check $cell: no soft connection"
}
# The RC view's summary (flow/rcx.tcl): no devices, unpinned ports, device
# terminals on no wiring, unmapped Magic nodes and lost capacitance fail.
proc holif::gate::rcx_summary {cell f line} {
    set keys {devices unpinned terminals_without_contact magic_nodes_unmapped cap_lost_fF cap_placed_fF}
    if {[catch {rcx_map $f $keys} s]} { return [list FAIL "rcx $cell: $s"] }
    foreach k {devices cap_lost_fF cap_placed_fF} {
        if {![finite [dict get $s $k]]} { return [list FAIL "rcx $cell: $f: $k '[dict get $s $k]' is not a number"] }
    }
    set bad {}
    if {[dict get $s devices] == 0} { lappend bad "no devices" }
    foreach {k what} {unpinned "ports without a pin label on the wiring" terminals_without_contact "device terminals on no wiring" \
                      magic_nodes_unmapped "Magic nodes not mapped to a net"} {
        if {[llength [dict get $s $k]]} { lappend bad "$what: [lrange [dict get $s $k] 0 5]" }
    }
    if {[dict get $s cap_lost_fF] > 0.01 * [dict get $s cap_placed_fF] + 0.1} {
        lappend bad "[dict get $s cap_lost_fF] fF of capacitance lost"
    }
    if {[llength $bad]} { return [list FAIL "rcx $cell: [join $bad {; }] ($line)"] }
    list PASS $line
}

# ---------------------------------------------------------------- IR drop and EM
# irem.tcl's result (flow/py/irem.py): a dict per corner and 'worst'.  Every
# corner asked for must be there with finite figures; an error names the
# file, the corner and the key.
proc holif::gate::irem_read {f corners} {
    set d [text $f "IR/EM result"]
    regsub -all -line {^#.*$} $d {} d
    if {[catch {dict size $d}]} { error "IR/EM result $f is not a dict (truncated?)" }
    if {$corners eq {}} { error "IR/EM result $f: no corner asked for" }
    foreach c $corners {
        if {![dict exists $d $c]} { error "IR/EM result $f: no corner $c" }
        foreach k {ir_mV cells em em_worst} { if {![dict exists $d $c $k]} { error "IR/EM result $f: corner $c without '$k'" } }
        if {![finite [dict get $d $c ir_mV]]} { error "IR/EM result $f: corner $c ir_mV '[dict get $d $c ir_mV]'" }
        if {![dict size [dict get $d $c cells]]} { error "IR/EM result $f: corner $c has no cell" }
        dict for {cell v} [dict get $d $c cells] {
            foreach side {vdd_mV vss_mV} {
                if {![dict exists $v $side] || ![finite [dict get $v $side]]} { error "IR/EM result $f: corner $c cell $cell $side missing or not a number" }
            }
        }
        if {![dict exists $d $c em ratio] || ![finite [dict get $d $c em ratio]]} { error "IR/EM result $f: corner $c without a finite EM ratio" }
        foreach e [dict get $d $c em_worst] {
            foreach k {ratio kind layer net} { if {![dict exists $e $k]} { error "IR/EM result $f: corner $c: an EM entry without '$k'" } }
            if {![finite [dict get $e ratio]]} { error "IR/EM result $f: corner $c: EM ratio '[dict get $e ratio]' on [dict get $e net]" }
        }
    }
    if {![dict exists $d worst]} { error "IR/EM result $f: no 'worst'" }
    return $d
}
# The worst drop over cells, sides and corners and the worst EM ratio over
# wires, cuts and corners (the first of equal values in the corners' order).
proc holif::gate::irem_worst {d corners} {
    set ir {-1e300 {}}; set em {-1e300 {}}
    foreach c $corners {
        dict for {cell v} [dict get $d $c cells] {
            foreach side {vdd vss} {
                set x [dict get $v ${side}_mV]
                if {$x > [lindex $ir 0]} { set ir [list $x "cell $cell $side at $c"] }
            }
        }
        foreach e [dict get $d $c em_worst] {
            set x [dict get $e ratio]
            if {$x > [lindex $em 0]} { set em [list $x "[dict get $e kind] [dict get $e layer] on net [dict get $e net] at $c"] }
        }
    }
    list $ir $em
}
# The items past their limit: each cell's drop from the vdd pin and to the
# vss pin at each corner, each wire's and cut's EM ratio (irem.py lists the
# worst of each corner; past the limit means the rest may be too).
proc holif::gate::irem_over {d corners ir_lim em_lim} {
    set over {}
    foreach c $corners {
        set nir 0
        dict for {cell v} [dict get $d $c cells] {
            foreach side {vdd vss} {
                set x [dict get $v ${side}_mV]
                if {$x > $ir_lim} { lappend over "IR drop cell $cell $side at $c: [format %.3f $x] mV > $ir_lim mV"; incr nir }
            }
        }
        set ws [dict get $d $c em_worst]
        set n 0
        foreach e $ws {
            set x [dict get $e ratio]
            if {$x > $em_lim} {
                incr n
                lappend over "EM [dict get $e kind] [dict get $e layer] on net [dict get $e net] at $c[expr {[dict exists $e at] ? " ([join [dict get $e at] {, }] um)" : ""}]: ratio [format %.3f $x] > $em_lim"
            }
        }
        if {$n && $n == [llength $ws]} { lappend over "EM at $c: every one of the $n worst listed is past the limit; more may be" }
        # the corner's own worst must agree with its cells and its list
        if {[dict get $d $c ir_mV] > $ir_lim && $nir == 0} {
            lappend over "IR drop at $c: [dict get $d $c ir_mV] mV > $ir_lim mV (no cell named)"
        }
        if {[dict get $d $c em ratio] > $em_lim && $n == 0} {
            lappend over "EM at $c: ratio [dict get $d $c em ratio] > $em_lim on net [expr {[dict exists $d $c em net] ? [dict get $d $c em net] : "?"}] (not in the worst list)"
        }
    }
    return $over
}
# The sign-off's reading of irem.tcl's result (flow/signoff_layout.tcl):
# the worst drop and ratio over every cell, side, wire, cut and corner, where
# they are, the limits irem.tcl states and each item past them.  An error
# names the file and what is missing.
proc holif::gate::irem_summary {f corners} {
    set d [irem_read $f $corners]
    foreach k {ir_mV em} {
        if {![dict exists $d limits $k] || ![finite [dict get $d limits $k]]} { error "IR/EM result $f: no limit $k" }
    }
    set il [dict get $d limits ir_mV]; set el [dict get $d limits em]
    lassign [irem_worst $d $corners] ir em
    lassign $ir irv irat; lassign $em emv emat
    if {$emat eq ""} { error "IR/EM result $f: no wire or cut with an EM ratio" }
    set c [lindex $irat end]
    set s [dict create ir_drop_mV $irv ir_limit_mV $il em_ratio $emv em_limit $el]
    dict set s ir_drop_at "$irat; worst terminal of $c: [join [dict get $d $c ir_devices] {, }] (node [dict get $d $c ir_node])"
    set c [lindex $emat end]
    foreach e [dict get $d $c em_worst] { if {[dict get $e ratio] == $emv} break }
    dict set s em_at "$emat[expr {[dict exists $e w_um] ? [format {, %.2f um wide} [dict get $e w_um]] : ""}][expr {[dict exists $e cuts] ? ", [dict get $e cuts] cut(s)" : ""}][expr {[dict exists $e at] ? " at ([join [dict get $e at] {, }]) um" : ""}][expr {[dict exists $e I_mA] && [dict exists $e limit_mA] ? [format {, %.2f mA against %.2f mA} [dict get $e I_mA] [dict get $e limit_mA]] : ""}]"
    dict set s irem [dict remove $d worst limits]
    dict set s ir_em_over [irem_over $d $corners $il $el]
    return $s
}

# ---------------------------------------------------------------- the sign-off's reading
# What flow/signoff_layout.tcl reads from a block's reports under dir/cell:
# Magic's drc.txt, KLayout's lyrdb, the RC view's summary with its soft
# connections, and the IR/EM result.  verdicts: step -> pass|fail of the
# flow's steps (build, kdrc, irem); corners: those irem ran.  Returns
# {sum <summary keys> fails <failed checks> unmet <IR/EM items past their
# limits>}; a report that does not read is a failure, with its message in
# the summary under <check>_error.
proc holif::gate::layout_reports {dir cell verdicts corners} {
    set B [file join $dir $cell]
    set sum {}; set fails {}; set unmet {}
    set v [step_verdicts $verdicts]
    # Magic DRC: the count and rules Magic wrote, not the step's exit code
    set mdrc -1; set mrules {}
    if {[catch {magic_drc_read [file join $B magic drc.txt]} d]} {
        dict set sum magic_drc_error $d
    } else {
        set mdrc [dict get $d total]; set mrules [dict get $d rules]
    }
    dict set sum magic_drc $mdrc
    dict set sum magic_drc_rules $mrules
    if {$mdrc != 0 || [dict size $mrules]} { lappend fails magic_drc }
    # the build step's own judge (its log's count against drc.txt, GDS, netlist)
    if {[dict get $v build] ne "pass"} { lappend fails build }
    # KLayout DRC: items in the .lyrdb, per rule
    set kdrc -1; set krules {}
    set dbs [glob -nocomplain -dir [file join $B kdrc] *.lyrdb]
    if {$dbs eq {}} {
        dict set sum klayout_drc_error "no .lyrdb in [file join $B kdrc]"
    } elseif {[catch {
        set n 0; set r {}
        foreach db $dbs { dict for {k c} [lyrdb_counts $db] { dict incr r $k $c; incr n $c } }
        set kdrc $n; set krules $r
    } err]} { dict set sum klayout_drc_error $err }
    dict set sum klayout_drc $kdrc
    dict set sum klayout_drc_rules $krules
    if {$kdrc != 0 || [dict get $v kdrc] ne "pass"} { lappend fails klayout_drc }
    # the RC view's summary and its soft connections
    set f [file join $B pex rcx_map.tcl]
    if {[catch {rcx_map $f soft} rs] || [catch {soft_list $f} soft]} {
        dict set sum soft_connections missing
        dict set sum soft_connections_error [expr {[info exists soft] ? $soft : $rs}]
        dict set sum soft_list {}
        lappend fails soft_connections
    } else {
        dict set sum rcx [dict remove $rs soft]
        dict set sum soft_connections [expr {[llength $soft] ? "fail" : "pass"}]
        dict set sum soft_list [lmap i $soft {
            format "%s, %s tap row(s), devices %s" [soft_line $i] [expr {[dict exists $i taps] ? [dict get $i taps] : "?"}] \
                [expr {[dict exists $i devices] && [llength [dict get $i devices]] ? [join [dict get $i devices] {, }] : "none"}]
        }]
        if {[llength $soft]} { lappend fails soft_connections }
    }
    # IR drop and EM: the values as measured (a figure just past its limit
    # must read past it) and every item past its limit
    set f [file join $B irem irem.tcl]
    if {[dict get $v irem] ne "pass"} {
        dict set sum irem_error "the irem step did not pass"
        lappend fails irem
    } elseif {[catch {irem_summary $f $corners} s]} {
        dict set sum irem_error $s
        lappend fails irem
    } else {
        set sum [dict merge $sum $s]
        set unmet [dict get $s ir_em_over]
    }
    dict create sum $sum fails $fails unmet $unmet
}
# A step that did not run, or ran without a verdict, is a failure.
proc holif::gate::step_verdicts {verdicts} {
    set v {}
    foreach s {build kdrc irem} { dict set v $s [expr {[dict exists $verdicts $s] ? [dict get $verdicts $s] : "fail"}] }
    return $v
}
