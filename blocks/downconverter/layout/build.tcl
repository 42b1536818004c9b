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

# Folded cells (rows bottom first) so the block is near square instead of one
# 3 mm row. The top follows the signal: bias, RF and LO1 inputs; the first
# mixers with their IF1 couplers; the second stage around its shared loads;
# the LO2 couplers beside the PPF (folded to one section per row, the
# tallest part). Row widths are printed as HOLIF-ROW lines in magic.log.
# I and Q halves mirror each other around the centre of their row.
set ::holif::lay::rows(ppf) {{x1} {x2} {x3} {x4}}
set ::holif::lay::rows(downconverter) {
    {xcrp xcrn xc1ip xc1in xsw xc1qp xc1qn xbias}
    {xcii xcin xm1i xm1q xcqp xcqn}
    {xm2a xm2d xload xm2c xm2b}
    {xc2ip xc2in xc2qp xc2qn xppf}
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
