#!/usr/bin/env tclsh
# RC extraction bench: known structures against hand values.
#   tclsh flow/testcell/rc_check.tcl
# The structures (rcbench.tcl, sizes in rcbench_sizes.tcl) go through the
# same steps as a block: Magic build and GDS, the GDS post-step, the kit's
# KLayout LVS (its net geometry; a wires-only cell has no devices to match),
# Magic's flat C extraction, then flow/py/rcx.py.  Resistance is read from
# pin to pin by an ngspice operating point on the R view (1 mA in, the far
# pin grounded); capacitance is summed from the reduced RC view the benches
# simulate.  Hand values:
#   R: sheet resistance x squares from the pins' centre line, plus the cut
#      resistance per Via2 (flow/tech/sg13g2_wires.txt, the process spec's
#      2.13 and 2.14 tables); a meander's corner counts 0.56 square;
#   C: the kit's Magic extraction coefficients
#      ($PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech):
#      line over plane = overlap(M2->M1) x area + sideoverlap(M2->M1) x
#      perimeter; two lines = sidewall x L / (s + offset).
# EM: the ratio of a 1 mA current to the kit's limit for each structure's
# narrowest layer, from flow/py/irem.py on the same operating point.
# Tolerance: R and EM 5 %, C 10 %.  For every value, a case 1 % past its
# tolerance on each side must fail the same comparison.  Writes
# build/rcbench/rc_check/result.tcl; exits 1 on any failure.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] lib common.tcl]
source [file join $here rcbench_sizes.tcl]
set flow $::holif::FLOW
set cell rcbench
set dir [holif::stepdir $cell rc_check]
set sch [file join $here rcbench.spice]
set B [file join $::holif::BUILD $cell]
set TOL_R 0.05
set TOL_C 0.10

proc step {args} {
    if {[catch {exec tclsh {*}$args 2>@1} out]} { set ok 0 } else { set ok 1 }
    list $ok [lindex [split [string trim $out] \n] end]
}
foreach s [list [list $flow/magic_build.tcl $here/rcbench.tcl $cell] [list $flow/gds_post.tcl $cell]] {
    lassign [step {*}$s] ok line
    if {!$ok} { puts "FAIL: rc_check: $line"; exit 1 }
}
# the LVS verdict is no concern here (no devices): its database is
step $flow/klayout_lvs.tcl $cell $sch
lassign [step $flow/pex.tcl $here/rcbench.tcl $cell c] ok line
set lvsdb [file join $B klvs $cell.lvsdb]
set ext [file join $B pex work_c ${cell}_flat.ext]
set cnet [file join $B pex ${cell}_c_raw.spice]
foreach f [list $lvsdb $ext $cnet] { if {![file exists $f]} { puts "FAIL: rc_check: $f missing"; exit 1 } }
set rv [file join $dir r.spice]; set rc [file join $dir rc.spice]
if {[catch {exec $::holif::KPY [file join $flow py rcx.py] --lvsdb $lvsdb --gds [file join $B gds $cell.gds] \
        --top $cell --tech [file join $flow tech sg13g2_wires.txt] --sch $sch --ext $ext --cnet $cnet \
        --out $rc --rview $rv --map [file join $dir map.json] --rmin 1 --cmin 0.05 2>@1} out]} {
    puts "FAIL: rc_check: rcx: $out"; exit 1
}
puts $out

# ---- hand values
set wires [holif::slurp [file join $flow tech sg13g2_wires.txt]]
regexp -line {^conductor\s+metal1\s+\S+\s+(\S+)} $wires -> rs1
regexp -line {^conductor\s+metal2\s+\S+\s+(\S+)} $wires -> rs2
regexp -line {^conductor\s+metal3\s+\S+\s+(\S+)} $wires -> rs3
regexp -line {^cut\s+via2\s+\S+\s+\S+\s+\S+\s+(\S+)} $wires -> rv2
set tt [holif::slurp [file join $::holif::PDK libs.tech magic ihp-sg13g2-extract.tech]]
regexp -line {^\s*defaultoverlap\s+allm2\s+metal2\s+allm1\s+metal1\s+([0-9.]+)} $tt -> cov
regexp -line {^\s*defaultsideoverlap\s+allm2\s+metal2\s+allm1\s+metal1\s+([0-9.]+)} $tt -> csov
regexp -line {^\s*defaultsidewall\s+allm2\s+metal2\s+([0-9.]+)\s+([-0-9.]+)} $tt -> csw off
dict with ::RCBENCH {
    set hand [dict create]
    dict set hand R,line [expr {$rs2 * ($LL - $LW) / $LW}]
    # NV cuts; NV+1 segments of CS, half on Metal2 and half on Metal3
    set n2 [expr {($NV + 2) / 2}]; set n3 [expr {$NV + 1 - $n2}]
    dict set hand R,chain [expr {$NV * $rv2 + ($n2 * $rs2 + $n3 * $rs3) * $CS / $CW}]
    set corners [expr {2 * ($NL - 1)}]
    dict set hand R,snake [expr {$rs1 * (($NL * $SL + ($NL - 1) * $SP) / $SW - (1.0 - 0.56) * $corners)}]
    dict set hand R,over [expr {$rs2 * ($OL - $OW) / $OW}]
    dict set hand R,pair [expr {$rs2 * ($PL - $PW) / $PW}]
    dict set hand C,over [expr {($cov * $OL * $OW + $csov * 2 * ($OL + $OW)) / 1000.0}]
    dict set hand C,pair [expr {$csw * $PL / ($PS + $off) / 1000.0}]
}

# ---- resistance: an operating point on the R view
set pairs {line {l_a l_b} chain {v_a v_b} snake {m_a m_b} over {o_a o_b} pair {p_a p_b}}
regexp -nocase {\n\.subckt\s+rcbench\s+([^\n]*)} "\n[holif::slurp $sch]" -> ports
set deck "* RC bench: pin-to-pin resistance of each structure (1 mA in, far pin at 0 V)\n.include [file normalize $rv]\n"
append deck "Xb [string trim $ports] rcbench\n"
set k 0
dict for {name pp} $pairs {
    lassign $pp a b
    append deck "I$k 0 $a 1m\nV$k $b 0 0\n"
    incr k
}
append deck "Vg o_g 0 0\nVq q_b 0 0\nIq 0 q_a 1m\n.control\nop\n"
dict for {name pp} $pairs { append deck "echo R $name \$&v([lindex $pp 0])\n" }
append deck ".endc\n.end\n"
holif::spit [file join $dir r_op.sp] $deck
catch {exec sh -c "cd '$dir' && ngspice -b r_op.sp" 2>@1} log
set got [dict create]
foreach l [split $log \n] {
    if {[regexp {^R (\S+) ([-0-9.eE+]+)} $l -> name v]} { dict set got R,$name [expr {$v / 1e-3}] }
}
# ---- electromigration: the same 1 mA through each structure, read by
# flow/py/irem.py from the R view's operating point against the kit's limit
# for the layer and width (sg13g2_wires.txt): the hand ratio is 1 mA over
# JMAX * max(w, WNARROW), or over the per-cut limit for the chain's Via2s
append deck ""
set em_deck [string map [list "op\n" "op\nset filetype=ascii\nwrite r_op.raw all\n"] $deck]
holif::spit [file join $dir r_op_em.sp] $em_deck
catch {exec sh -c "cd '$dir' && ngspice -b r_op_em.sp" 2>@1}
set emf [file join $dir em.tcl]
if {[catch {exec $::holif::KPY [file join $flow py irem.py] --em-only [file join $dir map.json] $emf op=[file join $dir r_op.raw] 2>@1} emout]} {
    puts "FAIL: rc_check: irem: $emout"; exit 1
}
set emd [holif::slurp $emf]; regsub -all -line {^#.*$} $emd {} emd
set bynet [dict get $emd op em_by_net]
regexp -line {^conductor\s+metal1\s+\S+\s+\S+\s+(\S+)\s+(\S+)} $wires -> j1 wn1
regexp -line {^conductor\s+metal2\s+\S+\s+\S+\s+(\S+)\s+(\S+)} $wires -> j2 wn2
regexp -line {^cut\s+via2\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $wires -> iv2
dict with ::RCBENCH {
    dict set hand EM,line [expr {1.0 / ($j2 * max($LW, $wn2))}]
    dict set hand EM,chain [expr {1.0 / $iv2}]
    dict set hand EM,snake [expr {1.0 / ($j1 * max($SW, $wn1))}]
    dict set hand EM,over [expr {1.0 / ($j2 * max($OW, $wn2))}]
}
foreach {k net} {line l_a chain v_a snake m_a over o_a} {
    dict set got EM,$k [expr {[dict exists $bynet $net] ? [dict get $bynet $net] : 0.0}]
}

# ---- capacitance: the reduced RC view, summed between the structures' nodes
proc group {n} {
    if {[regexp {^o_g} $n]} { return plane }
    if {[regexp {^(o_[ab])} $n]} { return oline }
    if {[regexp {^([a-z])_} $n -> p]} { return $p }
    return $n
}
set csum [dict create]
foreach l [split [holif::slurp $rc] \n] {
    if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([-0-9.eE+]+)} $l -> a b v]} continue
    set k [lsort [list [group $a] [group $b]]]
    set old [expr {[dict exists $csum $k] ? [dict get $csum $k] : 0.0}]
    dict set csum $k [expr {$old + $v * 1e15}]
}
proc cget {a b} {
    set k [lsort [list $a $b]]
    expr {[dict exists $::csum $k] ? [dict get $::csum $k] : 0.0}
}
dict set got C,over [cget oline plane]
dict set got C,pair [cget p q]

# ---- compare, and the cases just past each tolerance
set bad 0; set lines {}; set res [dict create]
dict for {k h} $hand {
    set tol [expr {[string index $k 0] eq "C" ? $TOL_C : $TOL_R}]
    set unit [dict get {R ohm C fF E ratio} [string index $k 0]]
    set g [expr {[dict exists $got $k] ? [dict get $got $k] : 0.0}]
    set ok [holif::within_tol $g $h $tol]
    # a value 1 % past the tolerance on either side must fail
    set hi [holif::within_tol [expr {$h * (1 + $tol + 0.01)}] $h $tol]
    set lo [holif::within_tol [expr {$h * (1 - $tol - 0.01)}] $h $tol]
    if {!$ok || $hi || $lo} { incr bad }
    dict set res $k [list extracted $g hand $h tol $tol ok $ok past_hi_fails [expr {!$hi}] past_lo_fails [expr {!$lo}]]
    puts [format "%-4s %-8s extracted %9.3f %-3s hand %9.3f  error %+6.2f %% (tol %.0f %%; past-tolerance cases %s)" \
        [expr {$ok ? "ok" : "BAD"}] $k $g $unit $h [expr {$h != 0 ? 100.0*($g-$h)/$h : 0}] [expr {100*$tol}] \
        [expr {!$hi && !$lo ? "fail" : "PASS (wrong)"}]]
}
set fh [open [file join $dir result.tcl] w]
puts $fh "# written by flow/testcell/rc_check.tcl"
dict for {k v} $res { puts $fh [list $k $v] }
close $fh
puts "[expr {$bad ? {FAIL} : {PASS}}]: rc_check: [dict size $hand] values, $bad outside tolerance (R and EM 5 %, C 10 %) -> [file join $dir result.tcl]"
exit [expr {$bad != 0}]
