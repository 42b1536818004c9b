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

# Floorplan by frequency. Every net above 1 GHz stays inside one row, so
# its track spans only its own terminals; a cell's signal pins sit on its
# top edge above one of their own terminals (the layout library's edge
# pins), so a net from cell A to the next cell B spans only the part of A
# and B between those terminals. The block's RF and LO inputs are pinned
# the same way, right above their couplers. The
# chain runs left to right in signal order, one identical group per LO1
# phase: LO1 couplers, polarity-switch half, first mixer, IF1 couplers, the
# two second-stage cores that this phase drives. LO1 and IF1 nets of I and
# Q are therefore drawn alike (their wiring capacitance sets LO1 phase
# balance through the pass-switch resistance). The RF couplers lead, the
# LO2 couplers close the row. In the first (four-row)
# floorplan the LO1, IF1 and LO2 nets ran to a spine column and carried
# 120-240 fF, ~20 dB of gain lost after extraction (the layout before
# commit 0624fcc, read by an uncommitted probe: not repeatable). Only DC and 30 MHz
# nets (bias, the IF2 folding nodes, IF2 into the PPF) change rows.
set ::holif::lay::rows(ppf) {{x1 x2} {x3 x4}}
# The IF2 output stage (fourth pass) carries only 30 MHz and DC between
# cells, so it sits in the lower row beside the polyphase; its 260u
# folding sources in one row made the HF row 1 mm longer.
set ::holif::lay::rows(if2_load) {{xmb1 xmb2} {xmb3 xmb4} {xmc1 xmc2 xmc3 xmc4 xmn1 xmn2 xmn3 xmn4 xcf1 xcf2 xcf3 xcf4} {xr1 xr2 xr3 xr4}}
set ::holif::lay::rows(downconverter) {
    {xbias xload xppf}
    {xcrp xcrn
     xc1ip xc1in xswi xswib xm1i xcii xcin xm2a xm2d
     xc1qp xc1qn xswq xswqb xm1q xcqp xcqn xm2c xm2b
     xc2ip xc2in xc2qp xc2qn}
}

# LO1 polarity switch: one signal pin per pass device. Pins of the same
# device would run side by side up the channel; the crossed path (band high)
# then saw 12 fF more from its opposite LO phase than the straight one and
# lagged it by 14 deg at the Q mixer gate (the layout before commit 6081a8f,
# an uncommitted probe: not repeatable).
set ::holif::lay::pinat(lo1_polarity_switch) {ap xt1 an xt2 gp xt3 gn xt4}
# Its twin cell, in parallel with it, has the other pinning (inputs on the
# crossed devices, outputs on the straight ones): alone, each pinning left
# the crossed path about 1 deg off the straight one, in opposite directions
# (-1.1 and +0.9 deg at the Q mixer gates after extraction); the pair reads
# 0.1-0.3 deg (an uncommitted script of 2026-12-16, not repeatable here; DESIGN.md, "Post-layout IRR1 of the fourth pass").
set ::holif::lay::pinat(lo1_polarity_switch_b) {ap xt4 an xt3 gp xt1 gn xt2}

# The I and Q groups of the HF row: nets shared by both (RF gate, LO2, IF2)
# reserve their channel level over each group whole, so both groups' own
# nets are packed onto the same levels.
set ::holif::lay::groups(downconverter) {
    {xc1ip xc1in xswi xswib xm1i xcii xcin xm2a xm2d}
    {xc1qp xc1qn xswq xswqb xm1q xcqp xcqn xm2c xm2b}
}

holif::lay::build $::CELL
