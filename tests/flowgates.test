# The layout flow's gates judged on synthetic reports (flow/lib/gates.tcl,
# flow/py/irem.py): the worst value picked whatever the order, one failing
# item among passing ones named, and a garbled or missing report failing
# with its file named.  No layout tool runs here: the reports are written
# by the tests, modelled on the tools' own output (Magic 8.3.629, netgen
# 1.5.321, KLayout 0.30); KLayout's Python reads the one LVS database
# (tests/cases/flow/testcell_lvsdb.txt: the test cell's clean database with
# its shape lines removed) and irem.py runs on a few-node map.
# The cases that run the tools are in flow.test (flow-drc-1..3, flow-lvs-1..3,
# flow-count-1/2, flow-pex-3, flow-irem-1, flow-rcx-1).
source [file join [file dirname [file normalize [info script]]] common.tcl]
set FLOW [file join $::ROOT flow]
source [file join $FLOW lib common.tcl]
set D [scratch flowgates]
proc put {name text} { set f [file join $::D $name]; holif::spit $f $text; return $f }
# The verdict word and whether the message holds each of the strings.
proc says {res args} {
    list [lindex $res 0] {*}[lmap s $args { string match "*$s*" [lindex $res 1] }]
}

# ---------------------------------------------------------------- Magic DRC
proc mlog {count} { return "Loading...\nHOLIF-DRC $count\nHOLIF-BBOX 0 0 5 0.8\nHOLIF-DONE\n" }
test flowgates-mdrc-1 {Magic: 0 passes; one rule with one error among none fails naming the rule; counts per rule summed} -body {
    set clean [magic_drc_res 0 "total 0\n"]
    set one [magic_drc_res 1 "total 1\n1\tMetal2 spacing < 0.21 (M2.b)\n"]
    set two [magic_drc_res 3 "total 3\n2\tMetal2 spacing < 0.21 (M2.b)\n1\tMetal1 width < 0.16 (M1.a)\n"]
    list [lindex $clean 0] [says $one M2.b=1 "1 errors"] [says $two M2.b=2 M1.a=1]
} -setup {
    proc magic_drc_res {n drc} { holif::gate::magic_drc c [put m.log [mlog $n]] [put drc.txt $drc] }
} -result {PASS {FAIL 1 1} {FAIL 1 1}}

test flowgates-mdrc-2 {Magic: an unparsed, missing or doubled count line, no HOLIF-DONE, a script error fail naming the log} -body {
    set drc [put drc.txt "total 0\n"]
    lmap log [list "HOLIF-DRC \nHOLIF-DONE\n" "HOLIF-DRC {}\nHOLIF-DONE\n" "HOLIF-DRC 0x\nHOLIF-DONE\n" "HOLIF-DONE\n" \
                   "HOLIF-DRC 0\nHOLIF-DRC 0\nHOLIF-DONE\n" "HOLIF-DRC 0\n" "HOLIF-ERROR: no such cell\n" ""] {
        set f [put m.log $log]
        set r [holif::gate::magic_drc c $f $drc]
        list [lindex $r 0] [string match "*$f*" [lindex $r 1]]
    }
} -result {{FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1}}

test flowgates-mdrc-3 {Magic: drc.txt missing, empty, without total, with an unparsed line, or disagreeing with the log fails naming it} -body {
    set log [put m.log [mlog 0]]
    set out {}
    foreach t [list "" "1\tMetal2 spacing (M2.b)\n" "total 0\nbogus line\n" "total zero\n" "total 0\ntotal 0\n" "total 2\n2\tx (M2.b)\n"] {
        set f [put drc.txt $t]
        set r [holif::gate::magic_drc c $log $f]
        lappend out [list [lindex $r 0] [string match "*$f*" [lindex $r 1]]]
    }
    file delete [file join $D drc.txt]
    lappend out [says [holif::gate::magic_drc c $log [file join $D drc.txt]] "drc.txt missing"]
    # a count of 0 with a rule listed is no pass either
    lappend out [says [holif::gate::magic_drc c $log [put drc.txt "total 0\n1\tx (M1.a)\n"]] M1.a=1]
} -result {{FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1}}

# ---------------------------------------------------------------- KLayout DRC
# A report database as the kit's deck writes it (categories, cells, items).
proc lyrdb {rules items {tail " </items>\n</report-database>\n"}} {
    set t "<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n <description>Main DRC Run Report at</description>\n <top-cell>c</top-cell>\n <categories>\n"
    foreach r $rules { append t "  <category>\n   <name>$r</name>\n   <description>$r rule</description>\n   <categories>\n   </categories>\n  </category>\n" }
    append t " </categories>\n <cells>\n  <cell>\n   <name>c</name>\n  </cell>\n </cells>\n <items>\n"
    foreach r $items {
        append t "  <item>\n   <tags />\n   <category>'$r'</category>\n   <cell>c</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <values>\n    <value>edge-pair: (0,0.3;5,0.3)|(5,0.5;0,0.5)</value>\n   </values>\n  </item>\n"
    }
    append t $tail
}
set RULES {M1.a M1.b M2.b V1.b}
test flowgates-kdrc-1 {KLayout: no item passes; one rule with one item, the others 0, fails naming it and counting 1} -body {
    list [holif::gate::klayout_drc c [list [put a.lyrdb [lyrdb $RULES {}]]]] \
         [holif::gate::klayout_drc c [list [put a.lyrdb [lyrdb $RULES {M2.b}]]]] \
         [holif::gate::lyrdb_counts [put a.lyrdb [lyrdb $RULES {M2.b M1.a M2.b}]]]
} -result {{PASS {klayout_drc c: 0 violations in 1 report(s)}} {FAIL {klayout_drc c: 1 violations: M2.b=1}} {M2.b 2 M1.a 1}}

test flowgates-kdrc-2 {KLayout: an empty or truncated lyrdb, one without <items>, an item without its rule, no lyrdb: each fails naming the file} -body {
    set full [lyrdb $RULES {M2.b}]
    set out {}
    foreach t [list "" [string range $full 0 [expr {[string length $full] / 2}]] \
                    [string range $full 0 [string first "  <item>" $full]-1] \
                    [regsub {<items>.*</items>\n} $full {}] \
                    [string map {"<category>'M2.b'</category>" ""} $full] \
                    [string map {"</item>" ""} $full] "not a report\n"] {
        set f [put a.lyrdb $t]
        set r [holif::gate::klayout_drc c [list $f]]
        lappend out [list [lindex $r 0] [string match "*$f*" [lindex $r 1]]]
    }
    lappend out [says [holif::gate::klayout_drc c {}] "no .lyrdb"]
    # a second report that does not read spoils a clean first one
    lappend out [lindex [holif::gate::klayout_drc c [list [put a.lyrdb [lyrdb $RULES {}]] [put b.lyrdb ""]]] 0]
} -result {{FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} FAIL}

test flowgates-kdrc-3 {KLayout: the empty <items/> form reads as no item, not as an error} -body {
    holif::gate::klayout_drc c [list [put a.lyrdb [regsub {<items>.*</items>} [lyrdb $RULES {}] {<items/>}]]]
} -match glob -result {PASS *}

# ---------------------------------------------------------------- netgen LVS
# The tail of a netgen report for cell c (summary, pin table, final line).
proc ngrpt {rows {final "Circuits match uniquely."} {mid "Netlists match uniquely."}} {
    set t "Subcircuit summary:\nCircuit 1: c                               |Circuit 2: c                               \n"
    append t "-------------------------------------------|-------------------------------------------\nrppd (1)                                   |rppd (1)                                   \n"
    append t "---------------------------------------------------------------------------------------\n$mid\n\nSubcircuit pins:\n"
    append t "Circuit 1: c                               |Circuit 2: c                               \n-------------------------------------------|-------------------------------------------\n"
    foreach {a b} $rows { append t [format "%-43s|%-43s\n" $a $b] }
    append t "---------------------------------------------------------------------------------------\nCell pin lists are equivalent.\n\nFinal result: $final\n"
}
set PINS {a a g1 g1 b b vss vss}
test flowgates-netgen-1 {netgen: matching pins pass; one pin mismatched among matching ones fails naming it, even under "Circuits match uniquely"} -body {
    list [lindex [holif::gate::netgen_lvs c [put lvs.txt [ngrpt $PINS]]] 0] \
         [says [holif::gate::netgen_lvs c [put lvs.txt [ngrpt {a a g1 g1 b {g2 **Mismatch**} vss vss}]]] "pin b (layout) against g2 (schematic)" "pin mismatch"] \
         [says [holif::gate::netgen_lvs c [put lvs.txt [ngrpt [list {*}$PINS "(no matching pin)" extra] "Top level cell failed pin matching."]]] "schematic pin extra has no layout pin"] \
         [says [holif::gate::netgen_lvs c [put lvs.txt [ngrpt [list {*}$PINS spare "(no matching pin)"]]]] "layout pin spare has no schematic pin"]
} -result {PASS {FAIL 1 1} {FAIL 1} {FAIL 1}}

test flowgates-netgen-2 {netgen: a property error names the device and property; another final result fails} -body {
    set prop [string map {"Netlists match uniquely.\n" "Netlists match uniquely with property errors.\nrppd_Y:r1/rppd:0 vs. rppd:R1:\n l circuit1: 5e-06   circuit2: 5.052e-06   (delta=1.03%, cutoff=1%)\n"} [ngrpt $PINS]]
    list [says [holif::gate::netgen_lvs c [put lvs.txt $prop]] "rppd_Y:r1/rppd:0 l 1.03%"] \
         [says [holif::gate::netgen_lvs c [put lvs.txt [ngrpt $PINS "Netlists do not match."]]] "final: Netlists do not match."]
} -result {{FAIL 1} {FAIL 1}}

test flowgates-netgen-3 {netgen: an empty or missing report, no Final result line, a truncated one, no pin table of the cell: each fails naming the report} -body {
    set full [ngrpt $PINS]
    set out {}
    foreach t [list "" [regsub {Final result:[^\n]*\n} $full {}] [string range $full 0 [string first "Subcircuit pins:" $full]+80] \
                    [string range $full 0 [string first "b      " $full]] [regsub {Subcircuit pins:\n} $full {}]] {
        set f [put lvs.txt $t]
        set r [holif::gate::netgen_lvs c $f]
        lappend out [list [lindex $r 0] [string match "*$f*" [lindex $r 1]]]
    }
    file delete [file join $D lvs.txt]
    lappend out [says [holif::gate::netgen_lvs c [file join $D lvs.txt]] "lvs.txt missing"]
    # a truncated pin table that still ends in a Final line (a lost row cut)
    lappend out [lindex [holif::gate::netgen_lvs c [put lvs.txt [regsub -- {-+\nCell pin} $full "Cell pin"]]] 0]
} -result {{FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} FAIL}

# ---------------------------------------------------------------- KLayout LVS
# The log lines the kit's run_lvs.py writes, and the test cell's database
# with one net pair, or one port, marked as not matching.
set OKLOG "17-Dec-2026 20:41:25 | INFO    | Congratulations! Netlists match.\n"
set BADLOG "2026-12-17 20:37:25 +0000: Memory Usage (407724K) : ERROR : Netlists don't match\n"
set LVSDB [holif::slurp [file join $::CASES flow testcell_lvsdb.txt]]
proc klvs {log db} { holif::gate::klayout_lvs c [list [put run.log $log]] [put c.lvsdb $db] }
test flowgates-klvs-1 {KLayout LVS: the clean database passes; one net mismatched among matching nets fails naming that net only} -body {
    if {![regsub {X\(testcell TESTCELL 1\n} $LVSDB "X(testcell TESTCELL X\n" bad] || ![regsub {\n   N\(7 7 1\)} $bad "\n   N(7 7 0)" bad]} { error "plant: no pair N(7 7 1)" }
    set r [klvs $BADLOG $bad]
    list [lindex [klvs $OKLOG $LVSDB] 0] [says $r "net r / R: Mismatch"] [regexp -all {net \S+ / \S+} [lindex $r 1]]
} -result {PASS {FAIL 1} 1}

test flowgates-klvs-2 {KLayout LVS: a port mismatch logged in the database names the ports; a log that says match against such a database fails} -body {
    regsub {X\(testcell TESTCELL 1\n} $LVSDB "X(testcell TESTCELL 1\n  L(\n   M(E B('Port mismatch \\\\'a\\\\' vs. \\\\'B\\\\''))\n  )\n" bad
    list [says [klvs $BADLOG $bad] "Port mismatch 'a' vs. 'B'"] [says [klvs $OKLOG $bad] "does not" "Port mismatch 'a' vs. 'B'"]
} -result {{FAIL 1} {FAIL 1 1}}

test flowgates-klvs-3 {KLayout LVS: a log without its final line, no log, a missing, empty or truncated database, one without or with an empty cross-reference: each fails naming the file} -body {
    set out {}
    set r [klvs "INFO | running\n" $LVSDB]
    lappend out [says $r "no LVS verdict" run.log]
    set r [holif::gate::klayout_lvs c [list [file join $D none.log]] [put c.lvsdb $LVSDB]]
    lappend out [says $r none.log]
    foreach db [list "" [string range $LVSDB 0 [expr {[string length $LVSDB] / 2}]] [regsub {\nZ\(.*$} $LVSDB "\n"] \
                     [regsub {\nZ\(.*$} $LVSDB "\nZ(\n)\n"]] {
        lappend out [says [klvs $OKLOG $db] c.lvsdb]
    }
    file delete [file join $D c.lvsdb]
    lappend out [says [holif::gate::klayout_lvs c [list [put run.log $OKLOG]] [file join $D c.lvsdb]] c.lvsdb]
} -result {{FAIL 1 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1}}

# ---------------------------------------------------------------- gds_post
set MSP ".subckt rppd_Y B R1 R2\nX0 R1 R2 B rppd l=5u w=0.5u\n.ends\n.subckt c vss r s\nXr1 vss r s rppd_Y\n.ends\n"
test flowgates-gdspost-1 {gds_post: its count read; no count, another line, a netlist missing or without the cell fail naming it} -body {
    set sp [put c.spice $MSP]
    set out [list [lindex [holif::gate::gds_post c "extblock 1 cells 1" $sp] 0]]
    # a warning before the count line is no problem
    lappend out [lindex [holif::gate::gds_post c "Warning: layer 111/0 created\nextblock 1 cells 1\n" $sp] 0]
    foreach o {"" "Traceback: no layer" "extblock  cells 1" "extblock x cells 1" "extblock 1 cells 1\nextblock 1 cells 1"} {
        lappend out [says [holif::gate::gds_post c $o $sp] "no EXTBlock count"]
    }
    lappend out [says [holif::gate::gds_post c "extblock 1 cells 1" [put c.spice [string map {".subckt c " ".subckt d "} $MSP]]] "no .subckt c"]
    # no region and a netlist without the cell (0 rppd counted) is no pass
    lappend out [says [holif::gate::gds_post c "extblock 0 cells 0" [put c.spice [string map {".subckt c " ".subckt d "} $MSP]]] "no .subckt c"]
    lappend out [says [holif::gate::gds_post c "extblock 0 cells 0" [put c.spice ""]] "c.spice is empty"]
    lappend out [says [holif::gate::gds_post c "extblock 0 cells 0" [file join $D none.spice]] "none.spice missing"]
} -result {PASS PASS {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1}}

# ---------------------------------------------------------------- soft connections
set SOFT1 {kind island net vss piece vss~2 cell mixer_if path {xmix} insts xm2a x 10.5 y 3.25 taps 1 devices {xmix.xm2a}}
proc maptcl {soft} { return "# written by flow/py/rcx.py\ndevices 4\nnets 8\nsoft {$soft}\n" }
test flowgates-soft-1 {soft check: no soft connection passes; one soft net among clean ones fails naming its net, piece and cell} -body {
    list [holif::gate::soft c [put map.tcl [maptcl {}]]] \
         [says [holif::gate::soft c [put map.tcl [maptcl [list $SOFT1]]]] "1 soft connection" "net vss piece vss~2 in cell mixer_if (xm2a)"]
} -result {{PASS {soft_check c: no soft connection}} {FAIL 1 1}}

test flowgates-soft-2 {soft check: map.tcl missing, empty, without its soft key, truncated, an entry without its net: each fails naming the file} -body {
    set out {}
    foreach t [list "" "devices 4\nnets 8\n" "devices 4\nsoft \{\{kind island net" [maptcl [list [dict remove $SOFT1 net]]] [maptcl {{a b c}}]] {
        set f [put map.tcl $t]
        set r [holif::gate::soft c $f]
        lappend out [list [lindex $r 0] [string match "*$f*" [lindex $r 1]]]
    }
    file delete [file join $D map.tcl]
    lappend out [says [holif::gate::soft c [file join $D map.tcl]] "map.tcl missing"]
} -result {{FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1}}

# ---------------------------------------------------------------- the RC view's shape and summary
set NL ".subckt cell a b vss\nX1 a b vss vss sg13_lv_nmos w=1u l=0.13u\nR1 a n1 3.2\nR2 n1 b 0.5\nC1 n1 vss 1.5e-15\nC2 a b 0.2f\n.ends\n"
test flowgates-pex-1 {RC view shape: a truncated netlist, no .ends, a NaN or inf value or parameter, a negative R, an element after .ends} -body {
    set out [list [holif::pex_netlist_problems $NL cell {a b vss}]]
    foreach t [list [string range $NL 0 [string first "C1 n1" $NL]+5] [string map {".ends\n" ""} $NL] \
                    [string map {"R1 a n1 3.2" "R1 a n1 nan"} $NL] [string map {"1.5e-15" "NaN"} $NL] [string map {"3.2" "inf"} $NL] \
                    [string map {"w=1u" "w=nan"} $NL] [string map {"3.2" "-3.2"} $NL] "$NL\nR9 a b 1\n"] {
        lappend out [holif::pex_netlist_problems $t cell {a b vss}]
    }
    set out
} -result {{} {{element C1 truncated} {no .ends}} {{no .ends}} {{value R1 nan}} {{value C1 NaN}} {{value R1 inf}} {{value X1 w=nan}} {{value R1 -3.2}} {{element R9 outside the subckt}}}

set RCX "# written by flow/py/rcx.py\ndevices 4\nnets 8\nunpinned {}\nterminals_without_contact {}\nmagic_nodes_unmapped {}\ncap_placed_fF 100.0\ncap_lost_fF 0.0\nsoft {}\n"
test flowgates-rcx-1 {RC view summary: clean passes; a missing file or key, a NaN figure, a truncated file fail naming it; lost capacitance fails} -body {
    set out [list [lindex [holif::gate::rcx_summary c [put rcx_map.tcl $RCX] line] 0]]
    foreach t [list "" [regsub {cap_lost_fF [^\n]*\n} $RCX {}] [string map {"cap_lost_fF 0.0" "cap_lost_fF nan"} $RCX] \
                    [string map {"devices 4" "devices NaN"} $RCX] "[string range $RCX 0 end-3]\{\n"] {
        set f [put rcx_map.tcl $t]
        set r [holif::gate::rcx_summary c $f line]
        lappend out [list [lindex $r 0] [string match "*$f*" [lindex $r 1]]]
    }
    lappend out [says [holif::gate::rcx_summary c [put rcx_map.tcl [string map {"cap_lost_fF 0.0" "cap_lost_fF 1.11"} $RCX]] line] "1.11 fF of capacitance lost"]
    file delete [file join $D rcx_map.tcl]
    lappend out [says [holif::gate::rcx_summary c [file join $D rcx_map.tcl] line] "rcx_map.tcl missing"]
} -result {PASS {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1} {FAIL 1}}

# ---------------------------------------------------------------- IR drop and EM (flow/py/irem.py)
# A map of two cells, xa and xb, each with a device on vdd and one on vss
# (xa has a second vdd device), contacts to them and two EM items: a Metal2
# wire on vdd (p1-p2) and a Via1 cut on vss (q1-q2), 1 ohm each and a limit
# of 1 mA (emk 1), so the ratio is the current in mA: the drop across them
# in mV.  Voltages are given per node; the drops are in mV.
proc irmap {{order {xa.m1 xa.m3 xb.m1 xa.m2 xb.m2}} {cemk 0.001}} {
    set net {xa.m1 vdd xa.m3 vdd xb.m1 vdd xa.m2 vss xb.m2 vss}
    set nodes [list "\"vdd\": {\"net\": \"vdd\"}" "\"vss\": {\"net\": \"vss\"}" "\"p1\": {\"net\": \"vdd\"}" "\"p2\": {\"net\": \"vdd\"}" \
                    "\"q1\": {\"net\": \"vss\"}" "\"q2\": {\"net\": \"vss\"}"]
    set terms {}; set res {}; set k 0
    foreach n $order {
        set pin [dict get $net $n]
        lappend nodes "\"${n}_s\": {\"net\": \"$pin\"}"
        lappend terms "\"${n}_s\": \[\"[string map {. .x} $n]:S\"\]"
        lappend res "{\"name\": \"R[incr k]\", \"a\": \"$pin\", \"b\": \"${n}_s\", \"r\": 1000.0, \"net\": \"$pin\", \"layer\": \"cont\", \"kind\": \"contact\", \"emk\": $cemk, \"ncut\": 1}"
    }
    lappend res "{\"name\": \"Rw\", \"a\": \"p1\", \"b\": \"p2\", \"r\": 1.0, \"net\": \"vdd\", \"layer\": \"metal2\", \"kind\": \"wire\", \"emk\": 1.0, \"w\": 0.3, \"at\": \[12.5, 3.0\]}"
    lappend res "{\"name\": \"Rc\", \"a\": \"q1\", \"b\": \"q2\", \"r\": 1.0, \"net\": \"vss\", \"layer\": \"via1\", \"kind\": \"cut\", \"emk\": 1.0, \"ncut\": 1, \"at\": \[40.0, 7.5\]}"
    return "{\"cells\": {}, \"nodes\": {[join $nodes {, }]}, \"terminals\": {[join $terms {, }]}, \"resistors\": \[[join $res {, }]\]}"
}
# An ngspice ASCII raw file of one point: drops in mV (node -> mV), the
# EM items' currents in mA (w, c).
proc irraw {drops {w 0.5} {c 0.5} {extra {}}} {
    set v [dict create v(vdd) 1.2 v(vss) 0.0 v(xdut.p1) 1.0 v(xdut.p2) [expr {1.0 - $w * 1e-3}] v(xdut.q1) 0.1 v(xdut.q2) [expr {0.1 - $c * 1e-3}]]
    foreach n {xa.m1 xa.m3 xb.m1} { dict set v v(xdut.${n}_s) [expr {1.2 - ([dict exists $drops $n] ? [dict get $drops $n] : 1.0) * 1e-3}] }
    foreach n {xa.m2 xb.m2} { dict set v v(xdut.${n}_s) [expr {([dict exists $drops $n] ? [dict get $drops $n] : 1.0) * 1e-3}] }
    # extra: values to replace, "-" to leave a node out
    dict for {n x} $extra { if {$x eq "-"} { dict unset v $n } else { dict set v $n $x } }
    set t "Title: * IR drop and EM operating point\nPlotname: Operating Point\nFlags: real\nNo. Variables: [dict size $v]\nNo. Points: 1\nVariables:\n"
    set k 0
    dict for {n x} $v { append t "\t$k\t$n\tvoltage\n"; incr k }
    append t "Values:\n 0"
    dict for {n x} $v { append t "\t[if {[regexp -nocase {nan|inf} $x]} { set x } else { format %.15e $x }]\n" }
    return $t
}
# irem.py on a map and {corner raw-text ...}; returns the result dict or
# {ERROR message}.
proc irem {map corners} {
    set m [put map.json $map]
    set args {}
    foreach {c raw} $corners { lappend args $c=[put op_$c.raw $raw] }
    set out [file join $::D irem.tcl]
    file delete $out
    if {[catch {exec $::holif::KPY [file join $::FLOW py irem.py] $m $out {*}$args 2>@1} msg]} { return [list ERROR [string trim $msg]] }
    set d [holif::slurp $out]
    regsub -all -line {^#.*$} $d {} d
    return $d
}
# the worst as irem.py picks it, and as the sign-off's reader does
proc worst_both {d corners} {
    set w [dict get $d worst]
    lassign [holif::gate::irem_worst $d $corners] ir em
    list [format %.2f [dict get $w ir_mV]] [dict get $w ir_corner] [dict get $w ir_cell] [format %.2f [dict get $w em]] [dict get $w em_corner] \
         [dict get $w em_at layer] [format %.2f [lindex $ir 0]] [lindex $ir 1] [format %.2f [lindex $em 0]] [lindex $em 1]
}
set TYP [irraw {xa.m1 12.5 xa.m3 3.0 xb.m2 4.0} 0.7 0.2]
set FAST [irraw {xa.m1 6.0 xb.m1 7.5 xa.m2 9.0} 0.4 1.3]
test flowgates-irem-1 {worst IR drop over cells, sides and corners and worst EM ratio over wires, cuts and corners: the same in both corner orders} -body {
    list [worst_both [irem [irmap] [list typ $TYP fast $FAST]] {typ fast}] \
         [worst_both [irem [irmap] [list fast $FAST typ $TYP]] {fast typ}]
} -result [lrepeat 2 {12.50 typ xa 1.30 fast via1 12.50 {cell xa vdd at typ} 1.30 {cut via1 on net vss at fast}}]

test flowgates-irem-2 {the worst inside one corner: a cell's worse device, the worse side, the larger EM ratio, in either order of the map and of the values} -body {
    set out {}
    foreach order {{xa.m1 xa.m3 xb.m1 xa.m2 xb.m2} {xb.m2 xa.m2 xb.m1 xa.m3 xa.m1}} {
        foreach {drops w c} {{xa.m1 8.0 xa.m3 2.0 xb.m2 9.0} 0.9 0.3 {xa.m1 2.0 xa.m3 8.0 xb.m2 9.0} 0.3 0.9} {
            set d [irem [irmap $order] [list typ [irraw $drops $w $c]]]
            lappend out [list [format %.1f [dict get $d typ cells xa vdd_mV]] [dict get $d typ ir_net] [format %.1f [dict get $d typ ir_mV]] \
                [format %.1f [dict get $d typ em ratio]] [lindex [dict get $d typ em_worst] 0 5]]
        }
    }
    lsort -unique $out
} -result {{8.0 vss 9.0 0.9 metal2} {8.0 vss 9.0 0.9 via1}}

# The sign-off's reading: limits 12 mV and 1 (flow/irem.tcl writes them).
proc irem_over {d corners} {
    dict set d limits {ir_mV 12.0 em 1.0}
    holif::gate::irem_over $d $corners 12.0 1.0
}
# (a drop is a difference of node voltages: 11.99 and 12.01 mV stand for
# inside and past, as 12.00 itself reads 12.00000000000001 from 1.2 V)
test flowgates-irem-3 {IR drop per cell and corner: one cell 0.01 mV past 12 on either side, the rest inside, fails naming that cell, side and corner only} -body {
    set ok [irraw {xa.m1 11.99 xb.m2 11.99} 0.5 0.5]
    list [irem_over [irem [irmap] [list typ $ok fast $ok]] {typ fast}] \
         [irem_over [irem [irmap] [list typ $ok fast [irraw {xa.m1 12.01 xb.m2 11.99} 0.5 0.5]]] {typ fast}] \
         [irem_over [irem [irmap] [list typ [irraw {xa.m1 11.99 xb.m2 12.01} 0.5 0.5] fast $ok]] {typ fast}]
} -match glob -result {{} {{IR drop cell xa vdd at fast: 12.010 mV > 12.0 mV}} {{IR drop cell xb vss at typ: 12.010 mV > 12.0 mV}}}

test flowgates-irem-4 {EM per wire and per cut: one ratio just past 1, the others inside, fails naming the wire or cut, its layer, net and corner only} -body {
    set ok [irraw {} 0.99 0.99]
    list [irem_over [irem [irmap] [list typ $ok fast $ok]] {typ fast}] \
         [irem_over [irem [irmap] [list typ [irraw {} 1.01 0.99] fast $ok]] {typ fast}] \
         [irem_over [irem [irmap] [list typ $ok fast [irraw {} 0.99 1.01]]] {typ fast}]
} -match glob -result {{} {{EM wire metal2 on net vdd at typ (12.5, 3.0 um): ratio 1.010 > 1.0}} {{EM cut via1 on net vss at fast (40.0, 7.5 um): ratio 1.010 > 1.0}}}

test flowgates-irem-5 {irem.py: a raw missing, empty or truncated, a NaN voltage, a node missing from the raw, a map without a key or a terminal's node, no supply device: each stops naming the input} -body {
    set out {}
    set m [irmap]
    # a corner's raw file missing
    set r [catch {exec $::holif::KPY [file join $FLOW py irem.py] [put map.json $m] [file join $D o.tcl] typ=[put op_typ.raw $TYP] fast=[file join $D op_none.raw] 2>@1} msg]
    lappend out [list $r [string match "*op_none.raw*" $msg]]
    foreach {what raw} [list empty "" truncated [string range $TYP 0 end-30] novalues [regsub {Values:.*$} $TYP {}] \
                             nan [irraw {} 0.5 0.5 {v(xdut.xa.m1_s) nan}] nodeless [irraw {} 0.5 0.5 {v(xdut.xb.m2_s) -}]] {
        set res [irem $m [list typ $TYP fast $raw]]
        lappend out [list $what [lindex $res 0] [string match "*op_fast.raw*" [lindex $res 1]]]
    }
    # a supply terminal's node missing where its contact carries no limit
    # (only the drop reads it)
    set res [irem [irmap {xa.m1 xa.m3 xb.m1 xa.m2 xb.m2} 0] [list typ $TYP fast [irraw {} 0.5 0.5 {v(xdut.xb.m2_s) -}]]]
    lappend out [list termless [lindex $res 0] [string match "*op_fast.raw*xb.m2_s*" [lindex $res 1]]]
    foreach {what map} [list noterminals [regsub {"terminals": \{[^\}]*\}, } $m {}] nonode [regsub {"xa.m1_s": \{"net": "vdd"\}, } $m {}] \
                             novss [irmap {xa.m1 xa.m3 xb.m1}] garbled [string range $m 0 40]] {
        set res [irem $map [list typ $TYP]]
        lappend out [list $what [lindex $res 0] [string match "*map.json*" [lindex $res 1]]]
    }
    set out
} -result {{1 1} {empty ERROR 1} {truncated ERROR 1} {novalues ERROR 1} {nan ERROR 1} {nodeless ERROR 1} {termless ERROR 1} {noterminals ERROR 1} {nonode ERROR 1} {novss ERROR 1} {garbled ERROR 1}}

test flowgates-irem-6 {the sign-off's reader: a result without a corner asked for, with a NaN drop or ratio, without limits, or missing, fails naming it} -body {
    set d [irem [irmap] [list typ $TYP fast $FAST]]
    dict set d limits {ir_mV 12.0 em 1.0}
    set out {}
    foreach t [list [dict remove $d fast] [dict replace $d typ [dict replace [dict get $d typ] cells {xa {vdd_mV nan vss_mV 1.0}}]] \
                    [dict replace $d fast [dict replace [dict get $d fast] em_worst {{ratio NaN kind wire layer metal2 net vdd}}]] \
                    [dict remove $d limits] [string range $d 0 200]] {
        set f [put irem.tcl $t]
        lappend out [list [catch {holif::gate::irem_summary $f {typ fast}} msg] [string match "*$f*" $msg]]
    }
    lappend out [list [catch {holif::gate::irem_summary [file join $D none.tcl] {typ fast}} msg] [string match "*none.tcl missing*" $msg]]
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test flowgates-irem-7 {the sign-off's summary keeps the values as measured (12.004 mV past 12 stays past it) and the datasheet fails it, naming the cell} -body {
    set d [irem [irmap] [list typ [irraw {xb.m1 12.004} 0.5 0.5]]]
    dict set d limits {ir_mV 12.0 em 1.0}
    set s [holif::gate::irem_summary [put irem.tcl $d] typ]
    lappend auto_path [file join $::ROOT lib]
    package require holif::signoff
    lassign [holif::signoff::layout_section [dict merge {magic_drc 0 klayout_drc 0 netgen_lvs pass klayout_lvs pass soft_connections pass} $s]] md fails figs
    list [format %.3f [dict get $s ir_drop_mV]] [dict get $s ir_em_over] [string match "*| 12.00 mV | 12.0 mV*FAIL |*" $md] $figs
} -match glob -result {12.004 {{IR drop cell xb vdd at typ: 12.004 mV > 12.0 mV}} 1 {{layout: IR drop 12.00 mV against 12.0 mV (cell xb vdd at typ; *}}}

# ---------------------------------------------------------------- the sign-off's reading of the reports
# A block's report tree as flow/signoff_layout.tcl finds it after its steps.
set IREM_OK [irem [irmap] [list typ [irraw {xa.m1 5.0} 0.5 0.5] fast [irraw {xb.m2 6.0} 0.6 0.4]]]
dict set IREM_OK limits {ir_mV 12.0 em 1.0}
proc tree {args} {
    set top [file join $::D tree]
    file delete -force $top
    set c [file join $top c]
    foreach sub {magic kdrc pex irem} { file mkdir [file join $c $sub] }
    set files [dict create magic/drc.txt "total 0\n" kdrc/c_full.lyrdb [lyrdb $::RULES {}] pex/rcx_map.tcl $::RCX irem/irem.tcl $::IREM_OK]
    foreach {f text} $args { dict set files $f $text }
    dict for {f text} $files { if {$text ne "-"} { holif::spit [file join $c $f] $text } }
    return $top
}
set STEPS {build pass kdrc pass irem pass}
test flowgates-summary-1 {the sign-off reads clean reports as clean, with the worst drop and ratio as measured} -body {
    set r [holif::gate::layout_reports [tree] c $STEPS {typ fast}]
    set s [dict get $r sum]
    list [dict get $r fails] [dict get $r unmet] [dict get $s magic_drc] [dict get $s klayout_drc] [dict get $s soft_connections] \
         [format %.3f [dict get $s ir_drop_mV]] [format %.3f [dict get $s em_ratio]] [dict get $s ir_drop_at] [dict get $s em_at]
} -match glob -result {{} {} 0 0 pass 6.000 0.600 {cell xb vss at fast; *} {wire metal2 on net vdd at fast, 0.30 um wide at (12.5, 3.0) um, 0.60 mA against 1.00 mA}}

test flowgates-summary-2 {the sign-off: one rule, one soft net, one cell and one cut past their limits are failures or unmet items naming them} -body {
    set d [irem [irmap] [list typ [irraw {xa.m2 12.01} 0.5 1.01] fast [irraw {} 0.5 0.5]]]
    dict set d limits {ir_mV 12.0 em 1.0}
    set r [holif::gate::layout_reports [tree magic/drc.txt "total 1\n1\tMetal1 width (M1.a)\n" kdrc/c_full.lyrdb [lyrdb $RULES {V1.b}] \
        pex/rcx_map.tcl [string map [list "soft {}" "soft {[list $SOFT1]}"] $RCX] irem/irem.tcl $d] c $STEPS {typ fast}]
    set s [dict get $r sum]
    list [dict get $r fails] [dict get $s magic_drc_rules] [dict get $s klayout_drc_rules] [dict get $s soft_list] [dict get $r unmet]
} -match glob -result {{magic_drc klayout_drc soft_connections} {M1.a 1} {V1.b 1} {{island: net vss piece vss~2 in cell mixer_if (xm2a) at (10.5, 3.25) um, 1 tap row(s), devices xmix.xm2a}} {{IR drop cell xa vss at typ: 12.010 mV > 12.0 mV} {EM cut via1 on net vss at typ (40.0, 7.5 um): ratio 1.010 > 1.0}}}

test flowgates-summary-3 {the sign-off: a garbled or missing report, or a step without a verdict, is a failure with the file named} -body {
    set out {}
    foreach {what files check key} [list \
        drc_garbled {magic/drc.txt "total\n"} magic_drc magic_drc_error drc_missing {magic/drc.txt -} magic_drc magic_drc_error \
        lyrdb_empty {kdrc/c_full.lyrdb ""} klayout_drc klayout_drc_error lyrdb_none {kdrc/c_full.lyrdb -} klayout_drc klayout_drc_error \
        soft_nokey {pex/rcx_map.tcl "devices 4\n"} soft_connections soft_connections_error map_missing {pex/rcx_map.tcl -} soft_connections soft_connections_error \
        irem_corner [list irem/irem.tcl [dict remove $IREM_OK fast]] irem irem_error \
        irem_missing {irem/irem.tcl -} irem irem_error] {
        set r [holif::gate::layout_reports [tree {*}$files] c $STEPS {typ fast}]
        set f [file join $D tree c [lindex $files 0]]
        lappend out [list $what [expr {$check in [dict get $r fails]}] [string match "*[file tail [file dirname $f]]*" [dict get $r sum $key]]]
    }
    # a step with no verdict (not run) fails: build, kdrc, irem
    set r [holif::gate::layout_reports [tree] c {} {typ fast}]
    lappend out [dict get $r fails] [list irem_error [dict get $r sum irem_error]]
} -result {{drc_garbled 1 1} {drc_missing 1 1} {lyrdb_empty 1 1} {lyrdb_none 1 1} {soft_nokey 1 1} {map_missing 1 1} {irem_corner 1 1} {irem_missing 1 1} {build klayout_drc irem} {irem_error {the irem step did not pass}}}

testsDone
