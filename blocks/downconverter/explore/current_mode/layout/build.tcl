# Layout of the explored current-mode variant (DESIGN.md, "Fifth pass"):
# the floorplan of ../../../layout/build.tcl (HF chain in one row in signal
# order, one group per LO1 phase, DC and 30 MHz cells in the lower row),
# with this variant's cells.  Run it as a block folder holding this
# script's netlist (DESIGN.md says how).
set here [file dirname [file normalize [info script]]]
holif::lay::read_netlist [file join [file dirname $here] downconverter.spice]

# The two halves of a first mixer side by side, each pair's quad between its
# transconductors; the PMOS quad between its two IF1-node sources.
set ::holif::lay::order(mixer_rf) {xmgp xrsp xms1 xms2 xms3 xms4 xrsn xmgn xmgp2 xrsp2 xms5 xms6 xms7 xms8 xrsn2 xmgn2}
set ::holif::lay::order(mixer_if) {xrbp xmbp xms1 xms2 xms3 xms4 xmbn xrbn}
set ::holif::lay::rows(ppf) {{x1 x2} {x3 x4}}
set ::holif::lay::rows(if2_load) {{xmn1 xmn2 xmn3 xmn4} {xr1 xr2 xr3 xr4}}
set ::holif::lay::rows(downconverter) {
    {xbias xload xppf}
    {xcrp xcrn
     xc1ip xc1in xswi xm1i xm2a xm2d
     xc1qp xc1qn xswq xm1q xm2c xm2b
     xc2ip xc2in xc2qp xc2qn}
}
set ::holif::lay::pinat(lo1_polarity_switch) {ap xt1 an xt2 gp xt3 gn xt4}
set ::holif::lay::groups(downconverter) {
    {xc1ip xc1in xswi xm1i xm2a xm2d}
    {xc1qp xc1qn xswq xm1q xm2c xm2b}
}

holif::lay::build $::CELL
