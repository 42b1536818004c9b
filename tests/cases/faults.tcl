# The planted-fault suite (tests/faults.test, tests/faults/suite.tcl): each
# fault is a patch under tests/cases/faults/ that the suite applies to a copy
# of the tree under build/ (never to the product), the checks that must
# catch it in that copy and, per check, the signature expected.  A clean
# control runs the same checks on the product's own tree in the same run and
# must pass them all.  A patch that does not apply, a check that fails with
# another signature, crashes or writes no report is an error of the suite,
# never a catch.  A fault that a check no longer catches stays here and is a
# row of the unmet list (judge {fault NAME CHECK}) until it is caught again.
# Fields:
#   patch   the patch file (its first lines say it is a deliberate test bug)
#   run     sim: the checks simulate the copy (tests/faults/sim.tcl);
#           layout rebuild: Magic draws the copy's layout, then its checks;
#           layout clean: the clean layout's Magic output (drawn by the
#           product in the same run) is checked with the copy's schematic
#           and GDS post-step (tests/faults/layout.tcl)
#   checks  dict check -> {expect signature}; expect fail, property (a
#           netgen property error) or pass (a case just inside a tolerance)
#     irr2 | band_select   glob on "<row> <value> dB against <limit>"
#     gain_moved           expect: a move in dB that must be exceeded; glob on "gain moved <d> dB"
#     iq_sequence          glob on holif::signoff::iq_sequence's text
#     mc_spread            glob on the Monte Carlo spread check's message
#     bias_stop            glob on the message of the bias check that stops
#                          the sign-off (holif::bias, before any bench)
#     soft_connections     glob on flow/soft_check.tcl's pieces joined by " | "
#     netgen_lvs | klayout_lvs | klayout_drc
#                          glob on the tool's report lines joined by " | "
#                          (netgen's complaint lines, KLayout's cross-reference,
#                          the DRC total and the rules hit with counts)

# ------------------------------------------------ schematic and bench faults
ppf_r30 {
    what   "polyphase section 1, I+ resistor (XR1) 30 % short"
    patch  ppf_r30.patch
    run    sim
    checks {irr2 {fail {irr2 * dB against >= 35}}}
}
lo1_reversed {
    what   "LO1 quadrature sequence reversed at the bench"
    patch  lo1_reversed.patch
    run    sim
    # the wanted tone now lands as the first image: its gain falls by about
    # the IRR1 (80-100 dB on the schematic: the datasheet of commit
    # b29e51d), far past any sizing change
    checks {gain_moved {40 {gain moved * dB}}}
}
gm_missized {
    what   "RF transconductor (mixer_rf XMGP) width 20 % small in the schematic"
    patch  gm_missized.patch
    run    sim
    # The degenerated stage moves little: 0.14-0.36 dB seen (the moves the
    # check prints in `tclsh tests/all.tcl -file faults.test`, runs up to
    # commit 045a03a, 2026-12-17); the bench repeats to 0.001 dB, so 0.05 dB
    # is a move and not noise.  The same
    # mis-size in the layout is caught by LVS as a property error
    # (missized_gm_layout).
    checks {gain_moved {0.05 {gain moved * dB}}}
}
mc_nospread {
    what   "Monte Carlo without the mismatch sections"
    patch  mc_nospread.patch
    run    sim
    checks {mc_spread {fail {*Monte Carlo has no spread*}}}
}
iref_open {
    what   "the reference current left open: nothing drives the iref pin"
    patch  iref_open.patch
    run    sim
    checks {bias_stop {fail {*pin iref: the reference mirror*carries 0.00 uA*open or floating*}}}
}
iref_cut {
    what   "the iref pin cut from the reference mirror inside the block (XMNREF drain and gate)"
    patch  iref_cut.patch
    run    sim
    checks {bias_stop {fail {*pin iref: the reference mirror*carries 0.00 uA*open or floating*}}}
}
iq_swap {
    what   "the I and Q outputs swapped inside the block (the polyphase's I outputs on the Q pins)"
    patch  iq_swap.patch
    run    sim
    # gain and IRR on each pin are unchanged: only the sequence shows it
    checks {iq_sequence {fail {iq_sequence 1??.* deg against <= 90*}}}
}

# ------------------------------------------------ layout faults
open_drain {
    what   "a switching-pair drain opened in the layout (mixer_rf XMS1)"
    patch  open_drain.patch
    run    {layout rebuild}
    checks {
        netgen_lvs  {fail {*Final result: Netlists do not match.*}}
        klayout_lvs {fail {*circuit mixer_rf/MIXER_RF: NoMatch*}}
    }
}
short_iq {
    what   "I and Q outputs shorted by a metal strap in the layout"
    patch  short_iq.patch
    run    {layout rebuild}
    checks {
        netgen_lvs  {fail {*Top level cell failed pin matching*ifqp*|ifip*Mismatch*}}
        klayout_lvs {fail {*net ifip,ifqp / -: Mismatch*}}
    }
}
via_removed {
    what   "one via cut removed from a signal net in the GDS"
    patch  via_removed.patch
    run    {layout clean}
    checks {klayout_lvs {fail {*top ports missing in the layout extraction: ifip}}}
}
spacing_cut {
    what   "a metal shape moved below its minimum spacing"
    patch  spacing_cut.patch
    run    {layout clean}
    checks {klayout_drc {fail {total 1 | M2.b=1}}}
}
missized_gm_layout {
    what   "RF transconductor drawn 20 % wider than the netlist"
    patch  missized_gm_layout.patch
    run    {layout rebuild}
    checks {netgen_lvs {property {*property errors*mgp/sg13_lv_nmos*w circuit1: 1.92e-05*circuit2: 1.6e-05*}}}
}
tap_floating {
    what   "a cell's substrate tap left unconnected (guard ring of XMGP in mixer_if)"
    patch  tap_floating.patch
    run    {layout rebuild}
    # both LVS tools pass it: they join the bulk to vss through the substrate
    checks {soft_connections {fail {*island: net vss piece vss~* in cell mixer_if at*}}}
}
vss_via_removed {
    what   "the via joining one cell's vss to the block's vss removed (IF mixer XM2A)"
    patch  vss_via_removed.patch
    run    {layout rebuild}
    checks {soft_connections {fail {island: net vss piece vss~2 in cell mixer_if (xm2a) at*}}}
}

# ------------------------------------------------ LVS damage on the block
# The two smallest damages LVS alone must catch (both DRC decks and the
# interface check stay clean).  Tolerances in force: netgen 1 % on MOS W and
# L (the kit's netgen setup); KLayout a relative 1e-6 (the kit's deck sets
# none for MOS; KLayout's default compare), so every width on the 5 nm grid
# is past it and the case just inside netgen's tolerance fails KLayout.
lvs_w_past {
    what   "mixer switch XMS1 of mixer_rf drawn 1.5 % wide (2.03 um per finger against 2.00), just past netgen's 1 %"
    patch  lvs_w_past.patch
    run    {layout rebuild}
    checks {
        netgen_lvs  {property {*property errors*ms1/sg13_lv_nmos*w circuit1: 1.624e-05*circuit2: 1.6e-05*}}
        klayout_lvs {fail {circuit mixer_rf/MIXER_RF: NoMatch*}}
        magic_drc   {pass {magic drc(full): total 0}}
        klayout_drc {pass {total 0}}
    }
}
lvs_w_inside {
    what   "mixer switch XMS1 of mixer_rf drawn 0.5 % wide (2.01 um per finger), just inside netgen's 1 %"
    patch  lvs_w_inside.patch
    run    {layout rebuild}
    checks {
        netgen_lvs  {pass {*Final result: Circuits match uniquely.*}}
        klayout_lvs {fail {circuit mixer_rf/MIXER_RF: NoMatch*}}
        # KLayout's DRC of the same change is lvs_w_past's (1.5 %, the wider)
        magic_drc   {pass {magic drc(full): total 0}}
    }
}
port_swap {
    what   "ports outp and outn swapped in cell mixer_if's subcircuit line of the schematic, after the layout was drawn"
    patch  port_swap.patch
    run    {layout clean}
    checks {
        netgen_lvs  {fail {*Final result: Top level cell failed pin matching.*}}
        klayout_lvs {fail {circuit downconverter/DOWNCONVERTER: NoMatch*Mismatch*}}
        interface   {pass {interface check: the top subckt's ports are the spec's pins}}
    }
}
top_port_swap {
    what   "ports ifip and ifin swapped in the top subcircuit line of the schematic"
    patch  top_port_swap.patch
    run    {layout clean}
    # the interface check shown failing (port_swap shows it passing)
    checks {interface {fail {interface check: *differ from the spec's pins*}}}
}
