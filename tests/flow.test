# The layout flow's gates on small cells (flow/testcell): the clean test
# cell passes every step; a case just past each gate fails it, with the
# signature that names why (rule, LVS message, count).  Each step is the
# flow's own script, run as the sign-off runs it.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set FLOW [file join $::ROOT flow]
set TC [file join $FLOW testcell]
source [file join $FLOW lib common.tcl]

# Run a flow step (tclsh script args) with HOLIF_BUILD at a folder of this
# file's own under build/tests/flow, or the flow's default tree ("").
# Returns {PASS|FAIL|ERROR last-line}.
proc step {tree args} {
    set env {}
    if {$tree ne ""} { set env [list HOLIF_BUILD=[file join $::ROOT build tests flow $tree]] }
    set rc [catch {exec env {*}$env tclsh {*}$args 2>@1} out]
    regsub {\nchild process exited abnormally$} [string trim $out] {} out
    set last [lindex [split $out \n] end]
    set v [expr {[regexp {^(PASS|FAIL):} $last -> v] ? $v : "ERROR"}]
    if {$v eq "PASS" && $rc} { set v ERROR }
    if {$v eq "FAIL" && !$rc} { set v ERROR }
    list $v $last
}
proc tree {name} { file join $::ROOT build tests flow $name }
# A copy of a schematic with one text replaced (the plant must apply).
proc sch_with {src name from to} {
    set h [open $src]; set t [read $h]; close $h
    if {[string first $from $t] < 0} { error "plant: '$from' not in $src" }
    set d [scratch flow/sch]
    set f [file join [file dirname $d] $name.spice]
    set h [open $f w]; puts -nonewline $h [string map [list $from $to] $t]; close $h
    return $f
}
set sch $TC/testcell.spice
file delete -force [tree testcell]

# ---------------------------------------------------------------- clean cell
test flow-1 {the clean test cell passes every step} -body {
    set out {}
    foreach {label s} [list build [list $FLOW/magic_build.tcl $TC/testcell.tcl testcell] \
                            gds_post [list $FLOW/gds_post.tcl testcell] \
                            kdrc [list $FLOW/klayout_drc.tcl testcell] \
                            netgen [list $FLOW/netgen_lvs.tcl testcell $sch] \
                            klvs [list $FLOW/klayout_lvs.tcl testcell $sch] \
                            pex_c [list $FLOW/pex.tcl $TC/testcell.tcl testcell c $sch] \
                            rcx [list $FLOW/rcx.tcl testcell $sch] \
                            render [list $FLOW/render.tcl testcell 800]] {
        lassign [step testcell {*}$s] v line
        if {$v ne "PASS"} { lappend out "$label: $line" }
    }
    set out
} -result {}

# ---------------------------------------------------------------- DRC
# Metal2 bars 0.21 um apart (M2.b's limit) and 0.20 um.  KLayout counts one
# violation per spacing; Magic counts error areas (two for one spacing), so
# its gate is 0 against more than 0, with M2.b the only rule it names.
proc m2gap {gap} {
    set ::env(HOLIF_M2GAP) $gap
    set b [step m2gap_$gap $::FLOW/magic_build.tcl $::TC/m2gap.tcl m2gap]
    unset ::env(HOLIF_M2GAP)
    set k [step m2gap_$gap $::FLOW/klayout_drc.tcl m2gap [file join [tree m2gap_$gap] m2gap magic m2gap.gds]]
    set rules {}
    set f [file join [tree m2gap_$gap] m2gap magic drc.txt]
    if {[file exists $f]} {
        foreach l [split [holif::slurp $f] \n] { if {[regexp {\(([^()]+)\)\s*$} $l -> r]} { lappend rules $r } }
    }
    list [lindex $b 0] [lsort -unique $rules] [lindex $k 0] [lindex $k 1]
}
test flow-drc-1 {Metal2 0.21 um apart: 0 in Magic's drc(full) and in KLayout's full deck} -body {
    lrange [m2gap 0.21] 0 2
} -result {PASS {} PASS}

test flow-drc-2 {Metal2 0.20 um apart: Magic names M2.b, KLayout counts exactly 1 M2.b} -body {
    m2gap 0.20
} -match glob -result {FAIL M2.b FAIL {*: 1 violations: M2.b=1}}

test flow-drc-3 {a 0.10 um Metal1 sliver beside the test cell fails both decks with M1.a} -body {
    lassign [step sliver $FLOW/magic_build.tcl [file join $::ROOT tests cases flow sliver.tcl] testcell] v1 l1
    set rules [holif::slurp [file join [tree sliver] testcell magic drc.txt]]
    lassign [step sliver $FLOW/klayout_drc.tcl testcell [file join [tree sliver] testcell magic testcell.gds]] v2 l2
    list $v1 [regexp {\(M1\.a\)} $rules] $v2 $l2
} -match glob -result {FAIL 1 FAIL {*: 1 violations: M1.a=1}}

# ---------------------------------------------------------------- LVS
# netgen's rppd tolerance is 1 % (the kit's setup): l 0.98 % off passes,
# 1.03 % off fails, on either side.
test flow-lvs-1 {netgen: rppd length just inside the 1 % cutoff passes, just past it fails with a property error} -body {
    lmap l {5.049u 5.052u 4.951u 4.948u} {
        lassign [step testcell $FLOW/netgen_lvs.tcl testcell [sch_with $sch l$l "l=5u" "l=$l"]] v line
        list $v [string match "*property errors*" $line]
    }
} -result {{PASS 0} {FAIL 1} {PASS 0} {FAIL 1}}

test flow-lvs-2 {netgen: a device on another net, or an extra pin, fails pin matching} -body {
    list [step testcell $FLOW/netgen_lvs.tcl testcell [sch_with $sch node "XC1 c a " "XC1 c b "]] \
         [step testcell $FLOW/netgen_lvs.tcl testcell [sch_with $sch pin "s r c\n" "s r c extra\n"]]
} -match glob -result {{FAIL {*pin mismatch*}} {FAIL {*pin mismatch*}}}

test flow-lvs-3 {KLayout LVS: a device on another net, or an rppd 20 % long, does not match} -body {
    list [step testcell $FLOW/klayout_lvs.tcl testcell [sch_with $sch node "XC1 c a " "XC1 c b "]] \
         [step testcell $FLOW/klayout_lvs.tcl testcell [sch_with $sch len "l=5u" "l=6u"]]
} -match glob -result {{FAIL {*netlists do not match*}} {FAIL {*netlists do not match*}}}

# The rppd count gates: every rppd of the schematic in KLayout's extraction,
# and an EXTBlock region per rppd of Magic's extraction; one off fails.
test flow-count-1 {KLayout LVS: a GDS without EXTBlock loses the rppd (0 of 1); a schematic with one rppd more is 1 of 2} -body {
    list [step testcell $FLOW/klayout_lvs.tcl testcell $sch [file join [tree testcell] testcell magic testcell.gds]] \
         [step testcell $FLOW/klayout_lvs.tcl testcell [sch_with $sch r2 "XC1 c a " "XR2 r s vss rppd w=0.5u l=5u\nXC1 c a "]]
} -match glob -result {{FAIL {*holds 0 rppd of 1*}} {FAIL {*holds 1 rppd of 2*}}}

test flow-count-2 {gds_post: one EXTBlock region per rppd passes; one rppd more in Magic's extraction fails} -body {
    set t [tree extblock]
    file delete -force $t
    file mkdir $t/testcell/magic
    file copy [file join [tree testcell] testcell magic testcell.gds] $t/testcell/magic
    set sp [holif::slurp [file join [tree testcell] testcell magic testcell.spice]]
    holif::spit $t/testcell/magic/testcell.spice $sp
    set a [step extblock $FLOW/gds_post.tcl testcell]
    # a second rppd instance in the extracted netlist: 1 region, 2 rppd
    if {![regsub {(\nXr1 )([^\n]*)} $sp "\\1\\2\nXr9 \\2" sp2]} { error "plant: no Xr1 in the extracted netlist" }
    holif::spit $t/testcell/magic/testcell.spice $sp2
    set b [step extblock $FLOW/gds_post.tcl testcell]
    list [lindex $a 0] $b
} -match glob -result {PASS {FAIL {*1 EXTBlock regions but 2 rppd*}}}

# m > 1 on every device kind: both LVS merge the copies; a schematic m=3
# against 2 drawn copies fails both.
test flow-m-1 {m>1: build, DRC and both LVS pass; a schematic m=3 against two drawn copies fails both LVS} -body {
    set msch $TC/mtest.spice
    set out {}
    foreach s [list [list $FLOW/magic_build.tcl $TC/mtest.tcl mtest] [list $FLOW/gds_post.tcl mtest] [list $FLOW/klayout_drc.tcl mtest] \
                    [list $FLOW/netgen_lvs.tcl mtest $msch] [list $FLOW/klayout_lvs.tcl mtest $msch]] {
        lappend out [lindex [step mtest {*}$s] 0]
    }
    set m3 [sch_with $msch m3 "cap_cmim w=30u l=30u m=2" "cap_cmim w=30u l=30u m=3"]
    lappend out [step mtest $FLOW/netgen_lvs.tcl mtest $m3] [lindex [step mtest $FLOW/klayout_lvs.tcl mtest $m3] 0]
} -match glob -result {PASS PASS PASS PASS PASS {FAIL {*property errors*}} FAIL}

# ---------------------------------------------------------------- extraction
test flow-pex-1 {extracted capacitance of known structures agrees with the hand values from the kit's coefficients} -body {
    step "" $TC/pex_check.tcl
} -match glob -result {PASS *}

test flow-pex-2 {the hand-capacitance tolerance: 3.00 % off agrees, 3.01 % does not} -body {
    list [holif::within_tol 1.03 1.0 0.03] [holif::within_tol 0.97 1.0 0.03] [holif::within_tol 1.0301 1.0 0.03] [holif::within_tol 0.9699 1.0 0.03]
} -result {1 1 0 0}

test flow-pex-3 {a post-layout netlist passes only as one subckt with the schematic's ports in order, kit devices and R/C} -body {
    set ok ".subckt cell a b vss\nX1 a b vss vss sg13_lv_nmos w=1u l=0.13u\nR1 a n1 3.2\nC1 n1 vss 1f\n.ends\n"
    list [holif::pex_netlist_problems $ok cell {a b vss}] \
         [holif::pex_netlist_problems [string map {"a b vss\n" "b a vss\n"} $ok] cell {a b vss}] \
         [holif::pex_netlist_problems [string map {"R1 a" "V1 a"} $ok] cell {a b vss}] \
         [holif::pex_netlist_problems [string map {sg13_lv_nmos nmos_ideal} $ok] cell {a b vss}] \
         [holif::pex_netlist_problems "$ok$ok" cell {a b vss}]
} -result {{} {{header {cell b a vss}}} {{element V1}} {{device nmos_ideal}} {{2 subckts}}}

test flow-op-1 {the extracted netlists' supply current: 5.00 % off the schematic's passes, 5.01 % fails} -body {
    list [holif::current_within 8.4 8.0] [holif::current_within 7.6 8.0] [holif::current_within 8.4008 8.0] [holif::current_within 7.5992 8.0]
} -result {1 1 0 0}

# ---------------------------------------------------------------- RC view
# flow/rcx.tcl (KLayout R, Magic C) on known structures against hand
# values; flow/testcell/rc_check.tcl holds each to R and EM within 5 % and C
# within 10 %, and checks that a value 1 % past its tolerance fails.
test flow-rcx-1 {known structures: R, C and EM ratio within tolerance of the hand values, 1 % past each tolerance fails} -body {
    lassign [step rcbench $TC/rc_check.tcl] v line
    set f [file join [tree rcbench] rcbench rc_check result.tcl]
    set bad {}
    if {[file exists $f]} {
        set h [open $f]; set t [read $h]; close $h
        regsub -all -line {^#.*$} $t {} t
        foreach k {R,line R,chain R,snake R,over R,pair C,over C,pair EM,line EM,chain EM,snake EM,over} {
            if {![dict exists $t $k]} { lappend bad "$k missing"; continue }
            dict with t $k {
                if {!$ok || !$past_hi_fails || !$past_lo_fails} { lappend bad $k }
            }
        }
    } else { lappend bad "no result" }
    list $v $bad
} -result {PASS {}}

test flow-rcx-2 {the wiring data (sheet and cut resistance, current limits) are the kit's process specification tables} -body {
    set pdf [file join $::holif::PDK libs.doc doc SG13G2_os_process_spec.pdf]
    set names {RSNRSIL RSMET1 RSMET2 RSMET3 RSMET4 RSMET5 RSTM1 RSTM2 RCM1NSD RCM1NPLY RVIA1 RVIA2 RVIA3 RVIA4 RTV1 RTV2
               JMAXM1 IMAXM1 JMAXM2 IMAXM2 JMAXM3 IMAXM3 JMAXM4 IMAXM4 JMAXM5 IMAXM5 JMAXM6 JMAXM7 JMAXCNT JMAXVIA1 JMAXVIA2 JMAXVIA3 JMAXVIA4 JMAXTVIA1 JMAXTVIA2}
    set pv [dict create]
    foreach l [split [exec $::holif::KPY $FLOW/py/specpdf.py $pdf {*}$names] \n] { dict set pv [lindex $l 0] [lrange $l 1 end] }
    set h [open $FLOW/tech/sg13g2_wires.txt]; set w [read $h]; close $h
    set ours [dict create]
    foreach l [split $w \n] {
        set t [regexp -all -inline {\S+} $l]
        switch -- [lindex $t 0] {
            conductor { dict set ours [lindex $t 1] [lrange $t 3 5] }
            cut { dict set ours [lindex $t 1] [list [lindex $t 5] [lindex $t 7]] }
            diffcont { dict set ours diffcont [list [lindex $t 3] [lindex $t 5]] }
        }
    }
    # target of a sheet (mohm/sq -> ohm/sq) or cut resistance, and the limits
    proc tgt {pv n {scale 1.0}} { expr {[lindex [dict get $pv $n] 1] * $scale} }
    set bad {}
    foreach {ours_key spec_key scale} {poly RSNRSIL 1.0 metal1 RSMET1 0.001 metal2 RSMET2 0.001 metal3 RSMET3 0.001 metal4 RSMET4 0.001
                                      metal5 RSMET5 0.001 topmetal1 RSTM1 0.001 topmetal2 RSTM2 0.001} {
        if {abs([lindex [dict get $ours $ours_key] 0] - [tgt $pv $spec_key $scale]) > 1e-9} { lappend bad "$ours_key rs" }
    }
    foreach {k j i} {metal1 JMAXM1 IMAXM1 metal2 JMAXM2 IMAXM2 metal3 JMAXM3 IMAXM3 metal4 JMAXM4 IMAXM4 metal5 JMAXM5 IMAXM5} {
        lassign [dict get $ours $k] - jmax wn
        if {$jmax != [dict get $pv $j]} { lappend bad "$k jmax" }
        # the narrow lines' fixed current is JMAX at the narrow range's top width
        if {abs($jmax * $wn - [dict get $pv $i]) > 1e-9} { lappend bad "$k imax" }
    }
    foreach {k j} {topmetal1 JMAXM6 topmetal2 JMAXM7} { if {[lindex [dict get $ours $k] 1] != [dict get $pv $j]} { lappend bad "$k jmax" } }
    foreach {k r i} {cont RCM1NPLY JMAXCNT via1 RVIA1 JMAXVIA1 via2 RVIA2 JMAXVIA2 via3 RVIA3 JMAXVIA3 via4 RVIA4 JMAXVIA4
                     topvia1 RTV1 JMAXTVIA1 topvia2 RTV2 JMAXTVIA2 diffcont RCM1NSD JMAXCNT} {
        lassign [dict get $ours $k] rc im
        if {$rc != [tgt $pv $r]} { lappend bad "$k r" }
        if {$im != [dict get $pv $i]} { lappend bad "$k imax" }
    }
    set bad
} -result {}

test flow-irem-1 {IR drop and EM limits are the specification's (12 mV, ratio 1); just past each the judge fails, just inside it passes} -body {
    package require holif::unmet
    set h [open $FLOW/irem.tcl]; set t [read $h]; close $h
    regexp {set ::holif::IR_LIMIT_MV ([0-9.]+)} $t -> il
    regexp {set ::holif::EM_LIMIT ([0-9.]+)} $t -> el
    set out [list $il $el]
    foreach {ir em} {11.99 0.99 12.01 1.01} {
        set ctx [dict create layout [dict create ir_drop_mV $ir ir_limit_mV $il em_ratio $em em_limit $el]]
        lappend out [lindex [holif::unmet::check_ir_drop $ctx] 0] [lindex [holif::unmet::check_em $ctx] 0]
    }
    set out
} -result {12.0 1.0 met met unmet unmet}

testsDone
