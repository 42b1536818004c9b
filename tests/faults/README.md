# The planted-fault suite

`tclsh tests/all.tcl -file faults.test` (part of `make test`).  Every fault
is a patch under `tests/cases/faults/`; `tests/cases/faults.tcl` lists, per
fault, the patch, how it runs and the checks that must catch it with the
signature each must print.  The product carries no fault switch:
`faults.test` (fault-product-1) fails if a file under `lib/`, `flow/`,
`benches/`, `blocks/` or `bin/` names a planted fault or one of the old
switches.

How one fault runs (`tests/faults/suite.tcl`):

1. The tree is copied to `build/downconverter/faults/<name>/tree` (every file
   `git ls-files -co --exclude-standard` lists, as it is in the work tree)
   and the patch is applied there with `git apply` (git is kept from seeing
   the product's repository above the copy).  A patch that does not apply is
   an error of the suite, never a catch (fault-patch-2).  Each patch's first
   lines say that it is a deliberate test bug and what it plants
   (fault-patch-1).
2. The checks run in the copy with the copy's own code:
   - `run sim`: `tests/faults/sim.tcl jobs` writes the copy's decks (the
     runs its checks read: tone runs, two Monte Carlo samples, the bias
     operating point); the suite runs every tree's decks in one parallel
     batch; `tests/faults/sim.tcl judge` reads them back in the copy and
     judges each check as the sign-off would.
   - `run {layout rebuild}`: Magic draws the copy's layout (its patched
     layout library), then the copy's GDS post-step and the tools the checks
     name (`tests/faults/layout.tcl`).
   - `run {layout clean}`: the Magic output the product drew in the same run
     (the control) with the copy's GDS post-step and schematic: a patch of
     the schematic or of the post-step meets the layout as it was drawn.
3. The clean control runs every check in the product's own tree in the same
   run and must pass them all.
4. Outcomes: `caught` (the check failed with the expected signature),
   `passed` (an expected pass: a case just inside a tolerance), `slipped`,
   `error` (no verdict, a crash, another signature).  They are written to
   `build/downconverter/faults/results.tcl`; a fault a check no longer
   catches is a failure unless the unmet list carries it (judge
   `{fault NAME CHECK}`), and then CI prints it as a listed miss.

| fault | patch plants | run | checks (expected) |
| --- | --- | --- | --- |
| ppf_r30 | polyphase section 1, XR1 30 % short (schematic) | sim | IRR2 below 35 dB |
| lo1_reversed | the tone bench's LO1 Q sources 180 deg off | sim | gain moves more than 40 dB |
| gm_missized | mixer_rf XMGP 20 % narrow (schematic) | sim | gain moves more than 0.05 dB |
| mc_nospread | Monte Carlo samples without the mismatch sections | sim | the spread check refuses the Monte Carlo |
| iref_open | the bias bench without its iref source | sim | the bias check stops, naming pin iref |
| iref_cut | XMNREF's drain and gate cut from iref (schematic) | sim | the bias check stops, naming pin iref |
| iq_swap | the polyphase's I outputs on the Q pins and back (schematic) | sim | the output-sequence row fails |
| open_drain | no via2 on the drain fingers of mixer_rf XMS1 (layout library) | layout rebuild | netgen and KLayout LVS |
| short_iq | a Metal4 strap between the ifip and ifqp spines (layout library) | layout rebuild | netgen (pin matching) and KLayout LVS |
| via_removed | the lowest Via2 under the ifip pin deleted (GDS post-step) | layout clean | KLayout LVS (top port ifip missing) |
| spacing_cut | a Metal2 bar 0.10 um above the top Metal2 shape (GDS post-step) | layout clean | KLayout DRC M2.b = 1 |
| missized_gm_layout | mixer_rf XMGP and XMGN drawn 20 % wide (layout library) | layout rebuild | netgen property error |
| tap_floating | mixer_if XMGP's guard ring without its riser (layout library) | layout rebuild | soft-connection check (both LVS tools pass it) |
| vss_via_removed | the via2 of XM2A's vss riser in the top cell left out (layout library) | layout rebuild | soft-connection check |
| lvs_w_past | mixer_rf XMS1 drawn 1.5 % wide (layout library) | layout rebuild | netgen property error and KLayout LVS; Magic and KLayout DRC pass |
| lvs_w_inside | mixer_rf XMS1 drawn 0.5 % wide (layout library) | layout rebuild | netgen passes; KLayout LVS fails (its tolerance is 1e-6); Magic DRC passes |
| port_swap | outp and outn swapped in mixer_if's subcircuit line (schematic, after the layout was drawn) | layout clean | netgen (pin matching) and KLayout LVS; the interface check passes |
| top_port_swap | ifip and ifin swapped in the top subcircuit line (schematic) | layout clean | the interface check fails |

LVS tolerances in force on MOS W: netgen 1 % (the kit's
`ihp-sg13g2_setup.tcl`); KLayout a relative 1e-6, its default compare, since
the kit's deck sets none for MOS (an uncommitted check on two one-transistor
netlists with KLayout 0.30.8, 2026-12-17: W x (1 + 9e-7) matched, W x
(1 + 1.1e-6) did not; the suite's lvs_w_inside case repeats the part that
matters, a +0.5 % width failing KLayout).  On the
5 nm grid the smallest change of XMS1's drawn width is 0.25 %, so KLayout
fails every drawn width change and netgen's just-inside case is KLayout's
failure.

netgen is not asked on the GDS-edit faults: it reads Magic's extraction,
which the post-step's edit never reaches.
