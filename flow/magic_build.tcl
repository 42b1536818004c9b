#!/usr/bin/env tclsh
# Build a cell with its Magic Tcl layout script, then in the SAME Magic process
# (a reloaded .mag loses the rppd contact-bar hint) run drc(full), write GDS and
# extract for LVS.
#   tclsh flow/magic_build.tcl <layout_script.tcl> <cell>
# Output: build/<cell>/magic/{<cell>.gds,<cell>.spice,drc.txt,magic.log}
# Exit 0 only if Magic's full DRC reports zero errors and GDS + netlist exist.

source [file join [file dirname [file normalize [info script]]] lib common.tcl]

proc holif::magic_build {script cell} {
    set dir [holif::stepdir $cell magic]
    set script [file normalize $script]
    set drv [file join $dir driver.tcl]
    set fh [open $drv w]
    puts $fh [string map [list @LIB@ [file join $::holif::FLOW lib layout.tcl] \
        @SCRIPT@ $script @CELL@ $cell @DIR@ $dir] {
set ::CELL @CELL@
cd @DIR@
source @LIB@
if {[catch {source @SCRIPT@} err]} {
    puts "HOLIF-ERROR: $err"
    puts $::errorInfo
    quit -noprompt
}
catch {cellname delete (UNNAMED)}
load @CELL@
select top cell
# Order matters (measured on 8.3.629): after 'gds write' or a DRC run the
# rppd device no longer extracts, and after a DRC run the GDS loses the pSD
# over the rppd body. So: extract, then GDS, then DRC.
extract all
ext2spice lvs
ext2spice -o @CELL@.spice
gds write @CELL@.gds
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
set fh [open drc.txt w]
puts $fh "total $n"
foreach {why boxes} [drc listall why] { puts $fh "[llength $boxes]\t$why" }
close $fh
puts "HOLIF-DRC $n"
select top cell
puts "HOLIF-BBOX [box values]"
writeall force
puts "HOLIF-DONE"
quit -noprompt
}]
    close $fh
    set log [file join $dir magic.log]
    foreach f [glob -nocomplain -dir $dir *.mag *.ext *.gds *.spice] { file delete $f }
    catch {exec magic -dnull -noconsole -rcfile $::holif::MAGICRC $drv < /dev/null > $log 2>@1}
    # the count and rules from the log and drc.txt (holif::gate::magic_drc):
    # a missing or unparsed count fails, naming the file
    lassign [holif::gate::magic_drc $cell $log [file join $dir drc.txt]] v msg
    set txt [holif::slurp $log]
    set size "bbox unknown"
    if {[regexp {HOLIF-BBOX ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)} $txt -> x1 y1 x2 y2]} {
        set area [format %.4f [expr {($x2-$x1)*($y2-$y1)/1e6}]]
        set size "bbox [format %.2f [expr {$x2-$x1}]] x [format %.2f [expr {$y2-$y1}]] um ($area mm2)"
    } elseif {$v eq "PASS"} {
        holif::outcome FAIL "magic $cell: no parsed HOLIF-BBOX line in $log"
    }
    if {$v ne "PASS"} { holif::outcome FAIL "$msg, $size" }
    set gds [file join $dir $cell.gds]; set sp [file join $dir $cell.spice]
    if {![file exists $gds] || ![file exists $sp]} {
        holif::outcome FAIL "magic $cell: GDS or extracted netlist missing"
    }
    holif::outcome PASS "$msg, $size, GDS and LVS netlist written"
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 2} { puts stderr "usage: magic_build.tcl <layout_script.tcl> <cell>"; exit 2 }
    holif::magic_build {*}$argv
}
