#!/usr/bin/env tclsh
# Self-test of the flow: the test cell must pass every step, and each planted
# fault must make the step that should catch it fail. One line per case, then
# one summary; exit 1 if any step's verdict is not the expected one.
#   tclsh flow/testcell/selftest.tcl
set here [file dirname [file normalize [info script]]]
set flow [file dirname $here]
set build [file join [file dirname $flow] build]
set plant [file join $build testcell plant]
file mkdir $plant
set sch $here/testcell.spice
proc sedcopy {src dst from to} {
    set fh [open $src]; set t [read $fh]; close $fh
    if {[string first $from $t] < 0} { error "plant: '$from' not in $src" }
    set fh [open $dst w]; puts -nonewline $fh [string map [list $from $to] $t]; close $fh
}
set bad 0
proc expect {want label args} {
    global bad
    set rc [catch {exec tclsh {*}$args 2>@1} out]
    regsub {\nchild process exited abnormally$} [string trim $out] {} out
    set got [expr {$rc ? "FAIL" : "PASS"}]
    set ok [expr {$got eq $want}]
    if {!$ok} { incr bad }
    puts "[expr {$ok ? {ok  } : {BAD }}] expect $want, got $got: $label | [lindex [split $out \n] end]"
}
# clean cell: everything passes
expect PASS "clean build"      $flow/magic_build.tcl $here/testcell.tcl testcell
expect PASS "clean gds_post"   $flow/gds_post.tcl testcell
expect PASS "clean kdrc"       $flow/klayout_drc.tcl testcell
expect PASS "clean netgen"     $flow/netgen_lvs.tcl testcell $sch
expect PASS "clean klvs"       $flow/klayout_lvs.tcl testcell $sch
expect PASS "pex c"            $flow/pex.tcl $here/testcell.tcl testcell c $sch
expect PASS "pex rc"           $flow/pex.tcl $here/testcell.tcl testcell rc $sch
expect PASS "render"           $flow/render.tcl testcell 800
# schematic faults
sedcopy $sch $plant/len.spice "l=5u" "l=6u"
sedcopy $sch $plant/node.spice "XC1 c a " "XC1 c b "
sedcopy $sch $plant/pin.spice "s r c\n" "s r c extra\n"
expect FAIL "rppd length changed (property error)" $flow/netgen_lvs.tcl testcell $plant/len.spice
expect FAIL "cap moved to another net"             $flow/netgen_lvs.tcl testcell $plant/node.spice
expect FAIL "extra pin"                            $flow/netgen_lvs.tcl testcell $plant/pin.spice
expect FAIL "klvs: cap moved to another net"       $flow/klayout_lvs.tcl testcell $plant/node.spice
expect FAIL "klvs: rppd length changed"            $flow/klayout_lvs.tcl testcell $plant/len.spice
# layout faults
expect FAIL "klvs: GDS without EXTBlock (rppd lost)" $flow/klayout_lvs.tcl testcell $sch $build/testcell/magic/testcell.gds
expect FAIL "magic drc: Metal1 sliver"     $flow/magic_build.tcl $here/plant_m1.tcl testcell
expect FAIL "klayout drc: Metal1 sliver"   $flow/klayout_drc.tcl testcell $build/testcell/magic/testcell.gds
# m>1 on every device kind, a 30 um MIM, two rows: both LVS merge the copies
set msch $here/mtest.spice
expect PASS "m>1 + rows build"  $flow/magic_build.tcl $here/mtest.tcl mtest
expect PASS "m>1 gds_post"      $flow/gds_post.tcl mtest
expect PASS "m>1 kdrc"          $flow/klayout_drc.tcl mtest
expect PASS "m>1 netgen"        $flow/netgen_lvs.tcl mtest $msch
expect PASS "m>1 klvs"          $flow/klayout_lvs.tcl mtest $msch
sedcopy $msch $plant/m3.spice "cap_cmim w=30u l=30u m=2" "cap_cmim w=30u l=30u m=3"
expect FAIL "netgen: schematic m=3, layout 2 copies" $flow/netgen_lvs.tcl mtest $plant/m3.spice
expect FAIL "klvs: schematic m=3, layout 2 copies"   $flow/klayout_lvs.tcl mtest $plant/m3.spice
# extracted capacitance against the hand calculation
expect PASS "pex_check (hand capacitance)" $here/pex_check.tcl
# leave the clean cell built
exec tclsh $flow/magic_build.tcl $here/testcell.tcl testcell
exec tclsh $flow/gds_post.tcl testcell
puts "[expr {$bad ? {FAIL} : {PASS}}]: selftest: $bad unexpected verdict(s)"
exit [expr {$bad != 0}]
