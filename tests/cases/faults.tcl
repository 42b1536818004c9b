# The planted-fault suite: each fault, how it is planted, the checks that
# must catch it and, per check, the signature expected.  A clean control
# runs the same checks on the unfaulted design in the same run and must pass
# them all.  A check that fails with another signature, crashes or writes no
# report is an error of the suite, never a catch.
# plant:  schematic resize SUBCKT INST PARAM FACTOR  - netlist copy under build/
#         bench KEY VALUE                            - a bench parameter
#         layout FAULT                               - flow/plant_fault.tcl
# checks: dict check -> {expect signature}
#   irr2 | band_select     fail, glob on "<row> <value> dB against <limit>"
#   gain_moved             a move in dB that must be exceeded, glob on "gain moved <d> dB"
#   mc_spread              fail, glob on the Monte Carlo check's message
#   bias_stop              fail, glob on the message of the bias check that
#                          stops the sign-off (holif::bias, before any bench)
#   soft_connections       fail, glob on flow/soft_check.tcl's pieces joined
#                          by " | " (kind, net, piece, cell, instance)
#   netgen_lvs | klayout_lvs | klayout_drc
#                          fail (or property for netgen), glob on the tool's
#                          report lines joined by " | " (netgen's complaint
#                          lines, KLayout's cross-reference, the DRC total and
#                          the rules hit with counts)
ppf_r30 {
    what   "polyphase section 1, I+ resistor (XR1) 30 % short"
    plant  {schematic resize ppf_section1 XR1 l 0.7}
    checks {irr2 {fail {irr2 * dB against >= 35}}}
}
lo1_reversed {
    what   "LO1 quadrature sequence reversed at the bench"
    plant  {bench lo1_seq reversed}
    # the wanted tone now lands as the first image: its gain falls by about
    # the IRR1 (80-100 dB on the schematic), far past any sizing change
    checks {gain_moved {40 {gain moved * dB}}}
}
gm_missized {
    what   "RF transconductor (mixer_rf XMGP) width 20 % small in the schematic"
    plant  {schematic resize mixer_rf XMGP w 0.8}
    # The degenerated stage moves little: 0.14-0.36 dB seen; the bench
    # repeats to 0.001 dB, so 0.05 dB is a move and not noise.  The same
    # mis-size in the layout is caught by LVS as a property error
    # (missized_gm_layout).
    checks {gain_moved {0.05 {gain moved * dB}}}
}
mc_nospread {
    what   "Monte Carlo without the mismatch sections"
    plant  {bench mismatch 0}
    checks {mc_spread {fail {*Monte Carlo has no spread*}}}
}
open_drain {
    what   "a switching-pair drain opened in the layout (mixer_rf)"
    plant  {layout open_drain}
    checks {
        netgen_lvs  {fail {*Final result: Netlists do not match.*}}
        klayout_lvs {fail {*circuit mixer_rf/MIXER_RF: NoMatch*}}
    }
}
short_iq {
    what   "I and Q outputs shorted by a metal strap in the layout"
    plant  {layout short_iq}
    checks {
        netgen_lvs  {fail {*Top level cell failed pin matching*ifqp*|ifip*Mismatch*}}
        klayout_lvs {fail {*net ifip,ifqp / -: Mismatch*}}
    }
}
via_removed {
    what   "one via cut removed from a signal net in the GDS"
    plant  {layout via_removed}
    checks {klayout_lvs {fail {*top ports missing in the layout extraction: ifip}}}
}
spacing_cut {
    what   "a metal shape moved below its minimum spacing"
    plant  {layout spacing_cut}
    checks {klayout_drc {fail {total 1 | M2.b=1}}}
}
missized_gm_layout {
    what   "RF transconductor drawn 20 % wider than the netlist"
    plant  {layout missized_gm}
    checks {netgen_lvs {property {*property errors*mgp/sg13_lv_nmos*w circuit1: 1.92e-05*circuit2: 1.6e-05*}}}
}
iref_open {
    what   "the reference current left open: nothing drives the iref pin"
    plant  {bench iref_mode open}
    checks {bias_stop {fail {*pin iref: the reference mirror*carries 0.00 uA*open or floating*}}}
}
iref_cut {
    what   "the iref pin cut from the reference mirror inside the block (XMNREF drain and gate)"
    plant  {schematic open bias XMNREF iref}
    checks {bias_stop {fail {*pin iref: the reference mirror*carries 0.00 uA*open or floating*}}}
}
tap_floating {
    what   "a cell's substrate tap left unconnected (guard ring of XMGP in mixer_if)"
    plant  {layout tap_floating}
    # both LVS tools pass it: they join the bulk to vss through the substrate
    checks {soft_connections {fail {*island: net vss piece vss~* in cell mixer_if at*}}}
}
vss_via_removed {
    what   "the via joining one cell's vss to the block's vss removed (IF mixer XM2A)"
    plant  {layout vss_via_removed}
    checks {soft_connections {fail {island: net vss piece vss~2 in cell mixer_if (xm2a) at*}}}
}
