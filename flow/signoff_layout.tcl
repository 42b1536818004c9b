#!/usr/bin/env tclsh
# Layout sign-off of one block, the single entry the kit calls:
#   tclsh flow/signoff_layout.tcl <block_dir> [-jobs N]
# <block_dir> holds spec.tcl (netlist, subckt) and layout/build.tcl.
# Steps (each the flow's own script, run as a child process):
#   build (Magic build + drc(full) + GDS + LVS extraction), gds_post,
#   kdrc (KLayout full deck, deep, extra rules, no density), netgen, klvs,
#   pex_c (Magic flat C extraction), rcx (the RC view that keeps wire
#   resistance, and the soft-connection check, from KLayout LVS and pex_c),
#   irem (IR drop and EM of the R view at every corner), render, and ngspice
#   'op' loads of the schematic and both post-layout netlists (op_sch,
#   op_c, op_rc).
# Independent steps overlap, at most -jobs at a time (default: nproc, at
# least 2): the PEX run rebuilds the layout in its own Magic process, so it
# starts with the build; DRC, both LVS and render wait for gds_post.
# Writes build/<cell>/layout/summary.tcl (a Tcl dict) and exits 1 if any
# check fails.
source [file join [file dirname [file normalize [info script]]] lib common.tcl]
source [file join $::holif::FLOW klayout_lvs.tcl]
source [file join $::holif::FLOW klayout_drc.tcl]
lappend auto_path [file join $::holif::ROOT lib]
package require holif::corners

# ---- ngspice 'op' bench: does the netlist load, and what does it draw ----
# Writes a deck beside the kit .spiceinit and prints the vdd current in mA.
proc op_bench {name netlist cell sch} {
    set dir [holif::stepdir $cell layout/op_$name]
    file copy -force [file join $::holif::PDK libs.tech ngspice .spiceinit] $dir
    # ports in the schematic's order: the bench calls the block like the kit's benches do
    regexp -nocase "\\n\\.subckt\\s+$cell\\s+(\[^\\n\]*)" "\n[holif::slurp $sch]" -> ports
    set conn {}
    foreach p [string tolower $ports] { lappend conn $p }
    holif::spit [file join $dir op.sp] [string map [list @NL@ [file normalize $netlist] \
        @CONN@ [join $conn] @CELL@ $cell] {* load check: bias point of the block as a bench would call it
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include @NL@
Vdd vdd 0 1.2
Vss vss 0 0
Iref vdd iref 100u
Vs1 s1 0 1.2
Vs2 s2 0 0
Vrfp rfp 0 0
Vrfn rfn 0 0
Vl1 lo1ip 0 0
Vl2 lo1in 0 0
Vl3 lo1qp 0 0
Vl4 lo1qn 0 0
Vl5 lo2ip 0 0
Vl6 lo2in 0 0
Vl7 lo2qp 0 0
Vl8 lo2qn 0 0
Xdut @CONN@ @CELL@
.control
set num_threads=1
op
print -i(vdd)*1000 > op.txt
quit
.endc
.end
}]
    set ::env(PDK) ihp-sg13g2
    set rc [catch {exec sh -c "cd '$dir' && ngspice -b op.sp > ngspice.log 2>&1"}]
    set res [file join $dir op.txt]
    if {![file exists $res] || ![regexp {=\s*([-0-9.eE+]+)} [holif::slurp $res] -> ma]} {
        puts "FAIL: op $name: ngspice gave no operating point (see $dir/ngspice.log)"; exit 1
    }
    puts "PASS: op $name: I(vdd) [format %.3f $ma] mA"
}
# internal: one op bench as a child step
if {[lindex $argv 0] eq "--op"} {
    op_bench {*}[lrange $argv 1 end]
    exit 0
}

proc usage {} { puts stderr "usage: signoff_layout.tcl <block_dir> \[-jobs N\]"; exit 2 }
set argv [lassign $argv bdir]
if {$bdir eq ""} usage
set jobs 0
foreach {k v} $argv { if {$k eq "-jobs"} { set jobs $v } else usage }
if {$jobs < 1} {
    if {[catch {exec nproc} jobs]} { set jobs 2 }
    set jobs [expr {max(2, $jobs)}]
}
set bdir [file normalize $bdir]
set spec [holif::slurp [file join $bdir spec.tcl]]
if {![regexp -line {^\s*netlist\s+(\S+)} $spec -> nl] || ![regexp -line {^\s*subckt\s+(\S+)} $spec -> cell]} {
    puts "FAIL: signoff_layout: spec.tcl names no netlist/subckt"; exit 1
}
set sch [file join $bdir $nl]
set script [file join $bdir layout build.tcl]
set flow $::holif::FLOW
set self [file normalize [info script]]
set out [holif::stepdir $cell layout]
set t0 [clock milliseconds]


# ---- steps: name, dependencies, command ----
set steps {}
proc step {name deps args} { dict set ::steps $name [list $deps $args] }
step build  {}         $flow/magic_build.tcl $script $cell
step pex_c  {}         $flow/pex.tcl $script $cell c $sch
step rcx    {pex_c klvs} $flow/rcx.tcl $cell $sch
step irem   {rcx}      $flow/irem.tcl $cell $sch
step op_sch {}         $self --op sch $sch $cell $sch
step gds_post {build}  $flow/gds_post.tcl $cell
step netgen {build}    $flow/netgen_lvs.tcl $cell $sch
step kdrc   {gds_post} $flow/klayout_drc.tcl $cell
step klvs   {gds_post} $flow/klayout_lvs.tcl $cell $sch
step render {gds_post} $flow/render.tcl $cell
set pexdir [file join $::holif::BUILD $cell pex]
step op_c   {pex_c}    $self --op c [file join $pexdir ${cell}_c.spice] $cell $sch
step op_rc  {rcx}      $self --op rc [file join $pexdir ${cell}_rc.spice] $cell $sch

# ---- scheduler: start what is ready, longest steps first ----
set prio {build pex_c op_sch gds_post kdrc klvs netgen rcx irem render op_c op_rc}
set state {}; set result {}; set elapsed {}; set lines {}
foreach s [dict keys $steps] { dict set state $s wait }
proc ready {s} {
    foreach d [lindex [dict get $::steps $s] 0] {
        if {[dict get $::state $d] ne "done"} { return 0 }
    }
    return 1
}
proc finish {s ch} {
    fconfigure $ch -blocking 1
    append ::buf($s) [read $ch]
    set ok [expr {![catch {close $ch}]}]
    set txt [string trim $::buf($s)]
    set last [lindex [split $txt \n] end]
    if {![regexp {^(PASS|FAIL):} $last]} { set last "FAIL: $s: no outcome line ([string range $txt end-300 end])"; set ok 0 }
    dict set ::result $s [list [expr {$ok ? "pass" : "fail"}] $last]
    dict set ::elapsed $s [format %.1f [expr {([clock milliseconds] - $::start($s)) / 1000.0}]]
    dict set ::state $s done
    puts "[format %6.1f [dict get $::elapsed $s]] s  $last"
    flush stdout
    incr ::running -1
}
set running 0
while 1 {
    foreach s $prio {
        if {$running >= $jobs} break
        if {[dict get $state $s] ne "wait" || ![ready $s]} continue
        set start($s) [clock milliseconds]
        set buf($s) ""
        set ch [open "|tclsh [lindex [dict get $steps $s] 1] 2>@1" r]
        fconfigure $ch -blocking 0
        fileevent $ch readable [list apply {{s ch} {
            if {[eof $ch]} { finish $s $ch } else { append ::buf($s) [read $ch] }
        }} $s $ch]
        dict set state $s run
        incr running
    }
    if {$running == 0} break
    vwait running
}
set wall [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]

# ---- summary from the tools' own reports ----
set B $::holif::BUILD
set sum [dict create block $cell schematic $sch area_mm2 -1 bbox_um {-1 -1}]
set fails {}
proc verdict {s} { if {![dict exists $::result $s]} { return fail }; lindex [dict get $::result $s] 0 }
proc reason {s} { if {![dict exists $::result $s]} { return "not run" }; regsub {^(PASS|FAIL): } [lindex [dict get $::result $s] 1] {} r; return $r }
# area from Magic's bbox of the top cell
set mlog [file join $B $cell magic magic.log]
if {[file exists $mlog] && [regexp {HOLIF-BBOX ([-0-9. ]+)} [holif::slurp $mlog] -> bb]} {
    lassign $bb x1 y1 x2 y2
    set w [expr {$x2 - $x1}]; set h [expr {$y2 - $y1}]
    dict set sum area_mm2 [format %.4f [expr {$w * $h / 1e6}]]
    dict set sum bbox_um [list [format %.2f $w] [format %.2f $h]]
    dict set sum aspect [format %.2f [expr {max($w,$h) / min($w,$h)}]]
} else { lappend fails build }
# Magic and KLayout DRC, the soft connections, IR drop and EM: read from
# the tools' reports by holif::gate::layout_reports (a report that does not
# read is a failure naming it)
set rep [holif::gate::layout_reports $B $cell [dict map {s r} $result {lindex $r 0}] [holif::corners::names full]]
set sum [dict merge $sum [dict get $rep sum]]
lappend fails {*}[dict get $rep fails]
set unmet [dict get $rep unmet]
foreach {s key} {netgen netgen_lvs klvs klayout_lvs} {
    dict set sum $key [verdict $s]
    dict set sum ${key}_reason [reason $s]
    if {[verdict $s] ne "pass"} { lappend fails $key }
}
# resistors: schematic (m-weighted) against both extractions
dict set sum rppd_expected [holif::count_devices $sch rppd $cell]
set got {}
set f [file join $B $cell magic $cell.spice]
dict set got magic [expr {[file exists $f] ? [holif::count_devices $f rppd $cell] : -1}]
set f [lindex [glob -nocomplain -dir [file join $B $cell klvs] *_extracted.cir] 0]
dict set got klayout [expr {$f ne "" ? [holif::count_devices_cdl $f rppd $cell] : -1}]
dict set sum rppd_extracted $got
dict for {k v} $got { if {$v != [dict get $sum rppd_expected]} { lappend fails rppd_$k } }
# PEX netlists: ports in schematic order, only kit devices plus R and C
regexp -nocase "\\n\\.subckt\\s+$cell\\s+(\[^\\n\]*)" "\n[holif::slurp $sch]" -> sports
set sports [string tolower [string trim $sports]]
foreach {mode stepname} {c pex_c rc rcx} {
    set f [file join $B $cell pex ${cell}_$mode.spice]
    dict set sum pex_$mode $f
    if {[verdict $stepname] ne "pass" || ![file exists $f]} { lappend fails $stepname; continue }
    set bad [holif::pex_netlist_problems [holif::slurp $f] $cell $sports]
    dict set sum pex_${mode}_check [expr {$bad eq {} ? "pass" : "fail: [lrange $bad 0 5]"}]
    if {$bad ne {}} { lappend fails pex_${mode}_check }
}
# bias current of schematic and PEX netlists; the PEX must stay within 5 %
foreach s {op_sch op_c op_rc} {
    set ma ""
    regexp {I\(vdd\) ([-0-9.]+) mA} [reason $s] -> ma
    dict set sum ${s}_ivdd_mA $ma
    if {$ma eq ""} { lappend fails $s }
}
# the C view adds no DC path: its supply current must be the schematic's.
# The RC view's differs by what its wiring drops (reported, judged as IR drop)
set a [dict get $sum op_sch_ivdd_mA]; set b [dict get $sum op_c_ivdd_mA]
if {$a ne "" && $b ne "" && ![holif::current_within $b $a]} { lappend fails "op_c: $b mA vs schematic $a mA" }
dict set sum figures_unmet $unmet
set png [file join $B $cell render $cell.png]
dict set sum png $png
if {[verdict render] ne "pass"} { lappend fails render }
dict set sum elapsed_s $elapsed
dict set sum wall_s $wall
dict set sum jobs $jobs
set fails [lsort -unique $fails]
dict set sum result [expr {$fails eq {} ? "pass" : "fail"}]
dict set sum failed $fails
set fh [open [file join $out summary.tcl] w]
# no comment line: readers load the file as a plain dict
puts $fh [list generated "[clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S} -gmt 1] UTC"]
dict for {k v} $sum { puts $fh [list $k $v] }
close $fh
puts "[expr {$fails eq {} ? {PASS} : {FAIL}}]: signoff_layout $cell: [dict get $sum area_mm2] mm2\
    [join [dict get $sum bbox_um] { x }] um, magic drc [dict get $sum magic_drc], klayout drc [dict get $sum klayout_drc],\
    netgen [verdict netgen], klayout lvs [verdict klvs], soft connections [dict get $sum soft_connections],\
    wall ${wall} s; failed: [expr {$fails eq {} ? {none} : [join $fails {, }]}];\
    figures not met: [expr {$unmet eq {} ? {none} : "[llength $unmet] items past their limits; worst IR drop [format %.2f [dict get $sum ir_drop_mV]] mV (limit [dict get $sum ir_limit_mV]) [dict get $sum ir_drop_at]; worst EM ratio [format %.2f [dict get $sum em_ratio]] (limit [dict get $sum em_limit]) [dict get $sum em_at]"}] -> [file join $out summary.tcl]"
exit [expr {$fails ne {}}]
