#!/usr/bin/env tclsh
# Magic capacitance extraction against a hand calculation.
#   tclsh flow/testcell/pex_check.tcl
# Structures (pexcap.tcl): a Metal2 plate over substrate, and two parallel
# Metal2 lines. Hand values use the coefficients of the kit's Magic extract
# section, $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech
# ("units microns": aF/um2 for area, aF/um for perimeter and sidewall):
#   defaultareacap   allm2 metal2 18.180       Metal2 area to substrate
#   defaultperimeter allm2 metal2 34.798       Metal2 fringe to substrate
#   defaultsidewall  allm2 metal2 40.981 -0.033  Metal2 to Metal2, same plane:
#       C = 40.981 aF/um * L / (s - 0.033 um)   (Magic's sidewall model)
# Plate: C = 18.180*W*H + 34.798*2*(W+H).  Lines: the coupling C between them.
# The line-to-substrate value is printed for information only: Magic shields
# the fringe of the facing edges by an amount no closed form here captures.
# Each hand value is read from the tech file, not typed in, so a kit change
# shows up as a difference rather than as a silently stale constant.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] lib common.tcl]
set dir [holif::stepdir pexcap pex]
set tech [file join $::holif::PDK libs.tech magic ihp-sg13g2-extract.tech]
set tt [holif::slurp $tech]
# first (nominal) variant's Metal2 coefficients
regexp -line {^\s*defaultareacap\s+allm2\s+metal2\s+([0-9.]+)} $tt -> ca
regexp -line {^\s*defaultperimeter\s+allm2\s+metal2\s+([0-9.]+)} $tt -> cp
regexp -line {^\s*defaultsidewall\s+allm2\s+metal2\s+([0-9.]+)\s+([-0-9.]+)} $tt -> csw off
set P {PW 20.0 PH 10.0 LL 50.0 LW 1.0 LS 0.5}
set TOL 0.03
dict with P {
    set hand_plate [expr {($ca*$PW*$PH + $cp*2*($PW+$PH)) / 1000.0}]
    set hand_cc [expr {$csw * $LL / ($LS + $off) / 1000.0}]
}
set raw [file join $dir pexcap.spice]
file delete -force $raw
holif::spit [file join $dir driver.tcl] [string map [list @LIB@ [file join $::holif::FLOW lib layout.tcl] \
    @DIR@ $dir @P@ [list $P] @SCRIPT@ [file join $here pexcap.tcl]] {
cd @DIR@
source @LIB@
set ::PEXCAP @P@
source @SCRIPT@
catch {cellname delete (UNNAMED)}
select top cell
extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o pexcap.spice
quit -noprompt
}]
catch {exec magic -dnull -noconsole -rcfile $::holif::MAGICRC [file join $dir driver.tcl] < /dev/null > [file join $dir magic.log] 2>@1}
if {![file exists $raw]} { puts "FAIL: pex_check: no extraction (see $dir/magic.log)"; exit 1 }
# C lines: name n1 n2 value[f]
set caps {}
foreach l [split [holif::slurp $raw] \n] {
    if {[regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fp]?)} $l -> a b v u]} {
        set v [expr {$u eq "p" ? $v*1000 : ($u eq "f" ? $v : $v*1e15)}]
        set k [lsort [list [string tolower $a] [string tolower $b]]]
        dict set caps $k [expr {[dict exists $caps $k] ? [dict get $caps $k] + $v : $v}]
    }
}
proc capof {a b} {
    set k [lsort [list $a $b]]
    if {[dict exists $::caps $k]} { return [dict get $::caps $k] }
    return 0.0
}
# substrate node: Magic writes it as 0 (or vss/gnd when named)
proc tosub {n} {
    set s 0.0
    foreach g {0 gnd vss sub sub! vsub} { set s [expr {$s + [capof $n $g]}] }
    return $s
}
set bad 0
proc cmp {what ext hand} {
    global TOL bad
    set err [expr {$hand == 0 ? 1.0 : ($ext - $hand) / $hand}]
    set ok [holif::within_tol $ext $hand $TOL]
    if {!$ok} { incr bad }
    puts [format "%-4s %-34s extracted %8.4f fF  hand %8.4f fF  error %+6.2f %% (tol %.0f %%)" \
        [expr {$ok ? "ok" : "BAD"}] $what $ext $hand [expr {100*$err}] [expr {100*$TOL}]]
}
puts "coefficients from $tech: area $ca aF/um2, perimeter $cp aF/um, sidewall $csw aF/um offset $off um"
cmp "Metal2 plate [dict get $P PW]x[dict get $P PH] um to substrate" [tosub plate] $hand_plate
cmp "Metal2 lines coupling (L [dict get $P LL], s [dict get $P LS])" [capof la lb] $hand_cc
dict with P {
    set full [expr {($ca*$LL*$LW + $cp*2*($LL+$LW)) / 1000.0}]
}
puts [format "info line la to substrate: extracted %.4f fF (unshielded hand bound %.4f fF)" [tosub la] $full]
puts "[expr {$bad ? {FAIL} : {PASS}}]: pex_check: $bad of 2 values outside [expr {int($TOL*100)}] % (see $raw)"
exit [expr {$bad != 0}]
