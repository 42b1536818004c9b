# The planted-fault suite: each fault, how it is planted, the check that
# must catch it and the signature expected.  A clean control runs the same
# checks on the unfaulted design in the same run and must pass them all.
# plant:  schematic resize SUBCKT INST PARAM FACTOR  - netlist copy under build/
#         bench KEY VALUE                            - a bench parameter
#         layout FAULT                               - flow/plant_fault.tcl
# check:  irr2 | band_select | gain | mc_spread | netgen_lvs | klayout_lvs | klayout_drc
# expect: what the check must report (glob on its message or verdict)
ppf_r30 {
    what   "polyphase section 1, I+ resistor (XR1) 30 % short"
    plant  {schematic resize ppf_section1 XR1 l 0.7}
    checks {irr2 fail}
}
lo1_reversed {
    what   "LO1 quadrature sequence reversed at the bench"
    plant  {bench lo1_seq reversed}
    checks {band_select fail}
}
gm_missized {
    what   "RF transconductor (mixer_rf XMGP) width 20 % small in the schematic"
    plant  {schematic resize mixer_rf XMGP w 0.8}
    # The degenerated stage moves little: 0.14 dB seen; the bench repeats
    # to 0.001 dB, so 0.05 dB is a move and not noise.  The same mis-size
    # in the layout is caught by LVS as a property error (missized_gm_layout).
    checks {gain_moved 0.05}
}
mc_nospread {
    what   "Monte Carlo without the mismatch sections"
    plant  {bench mismatch 0}
    checks {mc_spread fail}
}
open_drain {
    what   "a switching-pair drain opened in the layout (mixer_rf)"
    plant  {layout open_drain}
    checks {netgen_lvs fail klayout_lvs fail}
}
short_iq {
    what   "I and Q outputs shorted by a metal strap in the layout"
    plant  {layout short_iq}
    checks {netgen_lvs fail klayout_lvs fail}
}
via_removed {
    what   "one via cut removed from a signal net in the GDS"
    plant  {layout via_removed}
    checks {klayout_lvs fail}
}
spacing_cut {
    what   "a metal shape moved below its minimum spacing"
    plant  {layout spacing_cut}
    checks {klayout_drc fail}
}
missized_gm_layout {
    what   "RF transconductor drawn 20 % wider than the netlist"
    plant  {layout missized_gm}
    checks {netgen_lvs property}
}
