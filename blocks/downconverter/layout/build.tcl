# Downconverter layout: one Magic cell per subckt of ../downconverter.spice,
# sizes read from the netlist's instance lines (w, l, ng), pins named as the
# subckt ports. Run through flow/magic_build.tcl, which sets ::CELL:
#   tclsh flow/magic_build.tcl blocks/downconverter/layout/build.tcl mixer_rf
set here [file dirname [file normalize [info script]]]
holif::lay::read_netlist [file join [file dirname $here] downconverter.spice]

# Left-to-right order where it matters for matching: each differential pair's
# halves side by side, the switching quad between them, so P and N see the
# same neighbours; I and Q instances of a block are identical cells.
set ::holif::lay::order(mixer_rf) {xmbp xmgp xrsp xrlp xms1 xms2 xms3 xms4 xrln xrsn xmgn xmbn}
set ::holif::lay::order(mixer_if) {xmbp xmgp xrsp xms1 xms2 xms3 xms4 xrsn xmgn xmbn}

# Floorplan by frequency. Every net above 1 GHz stays inside one row, in
# signal order, so its track spans only its own terminals: LO1 couplers,
# polarity switch, RF couplers, first mixers, IF1 couplers, second-stage
# cores, LO2 couplers, IF2 loads. A net that spans rows runs to the spine
# column right of all rows; in the first (four-row) floorplan that put
# 120-240 fF on the LO1, IF1 and LO2 gate nets and cost ~20 dB of gain after
# extraction. Only DC and 30 MHz nets (bias, IF2 into the PPF) change rows.
# I and Q halves mirror each other around the centre of their groups.
set ::holif::lay::rows(ppf) {{x1 x2} {x3 x4}}
set ::holif::lay::rows(downconverter) {
    {xbias xppf}
    {xc1ip xc1in xc1qp xc1qn xsw xcrp xcrn xm1i xm1q xcii xcin xcqp xcqn
     xm2a xm2d xm2c xm2b xc2ip xc2in xc2qp xc2qn xload}
}

proc holif::lay::build {cell} {
    variable subckt; variable cells; variable order
    lassign $subckt($cell) ports insts
    foreach i $insts {
        set m [lindex $i 2]
        if {[info exists subckt($m)] && ![info exists cells($m)]} { build $m }
    }
    variable rows
    set o {}; set r {}
    if {[info exists order($cell)]} { set o $order($cell) }
    if {[info exists rows($cell)]} { set r $rows($cell) }
    build_cell $cell $o $r
}
holif::lay::build $::CELL
