# HOLIF layout flow (Magic + netgen + KLayout, IHP SG13G2)

Every step is a Tcl script, runs from the repo root, writes only under
`build/<cell>/<step>/`, prints one `PASS:`/`FAIL:` line and exits non-zero on FAIL.

| step | command |
| --- | --- |
| build, Magic drc(full), GDS, LVS extraction | `tclsh flow/magic_build.tcl <layout.tcl> <cell>` |
| GDS post-step (EXTBlock over rppd) | `tclsh flow/gds_post.tcl <cell>` |
| KLayout DRC (deep, extra rules, `--no_density`) | `tclsh flow/klayout_drc.tcl <cell> [gds]` |
| netgen LVS | `tclsh flow/netgen_lvs.tcl <cell> <schematic.spice>` |
| KLayout LVS (CDL made from the schematic) | `tclsh flow/klayout_lvs.tcl <cell> <schematic.spice> [gds]` |
| Magic capacitance extraction, flat | `tclsh flow/pex.tcl <layout.tcl> <cell> c [schematic.spice]` |
| RC view that keeps wire resistance (KLayout R + Magic C), soft-connection check | `tclsh flow/rcx.tcl <cell> <schematic.spice>` |
| IR drop and EM of the R view at every corner | `tclsh flow/irem.tcl <cell> <schematic.spice> [corner ...]` |
| soft-connection check alone (no C) | `tclsh flow/soft_check.tcl <cell> <schematic.spice>` |
| PNG | `tclsh flow/render.tcl <cell> [width]` |
| all sign-off steps for a cell | `tclsh flow/run_cell.tcl <layout.tcl> <cell> <schematic.spice>` |
| every subckt of a netlist | `tclsh flow/run_block.tcl <layout.tcl> <schematic.spice> [cell ...]` |
| flow self-test (clean cell passes; a case just past each gate fails with its signature) | `tclsh tests/all.tcl -file flow.test` (part of `make test`) |
| the gates judged on synthetic reports (no tool run, a few seconds) | `tclsh tests/all.tcl -file flowgates.test` |
| **block sign-off, one entry** | `tclsh flow/signoff_layout.tcl <block_dir> [-jobs N]` |
| extraction vs hand capacitance | `tclsh flow/testcell/pex_check.tcl` |
| RC view vs hand R, C and EM ratio (known structures) | `tclsh flow/testcell/rc_check.tcl` |

Each step hands its tool's report to a judge in `flow/lib/gates.tcl`
(`holif::gate::magic_drc`, `klayout_drc`/`lyrdb_counts`, `netgen_lvs`,
`klayout_lvs`, `gds_post`, `soft`, `rcx_summary`, `irem_read`/`irem_over`,
and `layout_reports` for what the sign-off reads): a report that is
missing, empty, truncated or holds a line the judge cannot read fails with
the file named, and a failure names its item (the DRC rule, the LVS pin,
net or property, the soft net and cell, the IR cell, side and corner, the
EM wire or cut with its layer, net and corner).

Downconverter: `tclsh flow/run_block.tcl blocks/downconverter/layout/build.tcl blocks/downconverter/downconverter.spice`

Layout style (`flow/lib/layout.tcl`): parts of a subckt in rows; above each
row a channel of Metal2 tracks; straight Metal3 risers from every terminal to
its net's track; right of all rows a column of vertical Metal3 spines, one per
net that spans rows and per port that is not an edge pin, which the row tracks
reach; port spines end at the top edge, labelled with the port name. Children
are placed like devices, so hierarchy needs no extra router. Sizes (w, l, ng,
m) are read from the netlist at build time.

- Edge pins: a signal port whose terminals are all in the top row is pinned
  on the top edge right above one of its own terminals (the one farthest from
  the pins placed before it, or the instance named in `pinat(<cell>)`), not
  through a spine. The downconverter's RF/LO inputs had carried 140-220 fF of
  track to the spine column, unequal for LO1 I and Q (3.6 deg of LO1 phase
  error after extraction; the layout before commit 6081a8f read by an
  uncommitted probe, not repeatable: blocks/downconverter/DESIGN.md, "Layout
  symmetry and the IF1 interface").
- Track packing: signal tracks are packed left-edge style, a net taking the
  lowest level whose nets it does not overlap in x (a net that goes on to a
  spine reaches the right edge). `groups(<cell>)` names instance groups drawn
  alike (I and Q): a net shared by groups reserves its level over each group
  whole, so every group's own nets land on the same levels and their risers
  have the same length (IF1 I/Q wiring within 0.3 fF after extraction of the
  layout of commit 6081a8f; the same uncommitted probe, not repeatable).

Shielding: signal tracks and spines never sit next to each other. In every
channel the supplies come lowest (vss first), then each signal level is
followed by a vss shield track that runs the full row into the spine column;
in the spine column each signal spine is followed by a vss shield spine
(one more left of the first). Shield tracks and spines meet at every crossing
through via2. Signal tracks run only over the span of their terminals and
spine. Supply nets are vdd, vss, gnd (`holif::lay::quiet`); the shield net is
vss (`holif::lay::shield_net`). Effect on the downconverter C-only PEX: the
largest routing coupling between two signal nets went from 184 fF (IF2
outputs c2qn/c2qp; LO1 I to Q 95 fF) to 4.9 fF (inside the PPF); LO1 I to Q
is 1.3 fF. Area 0.22 -> 0.31 mm2. (The layouts before and after commit
05766ce, 2026-12-16: the couplings were read from the `flow/pex.tcl ... c`
netlists by an uncommitted script, not repeatable as a command; the
floorplan has changed since.)

- A block's layout script reads its netlist (`holif::lay::read_netlist`), sets
  `order`, `rows`, `pinat` and `groups` for the cells that need them, and ends
  with `holif::lay::build $::CELL`, which builds every subckt below the cell
  first (children before parents) with the same style.
- Rows: `set ::holif::lay::rows(<cell>) {{bottom row insts} {next row} ...}` in
  the block's build.tcl (no entry: one row, `order(<cell>)` left to right).
  Instances named nowhere join the last row, so netlist edits never break the
  build. A row is built parked far above, measured, then moved into place
  (cells unexpanded: an expanded `select area` would copy their paint flat).
  `HOLIF-ROW` lines in magic.log give each row's width and height.
- `m=N` on any device draws N copies side by side (`<inst>_1..N`); netgen and
  KLayout both merge them (KLayout writes one element with m=N), and the CDL
  passes m on R and C elements. Device counts (rppd checks) weight m.
  Checked by tests/flow.test (flow/testcell/mtest.*) and on the downconverter
  with its two large PPF caps split into m=2 of <= 30 um: all checks pass.
- Downconverter floorplan (blocks/downconverter/layout/build.tcl): two rows,
  the bias, IF2 load and polyphase in one, the HF chain (RF couplers, one
  identical group per LO1 phase, LO2 couplers) in the other:
  1583.45 x 345.68 um = 0.547 mm2 (`tclsh flow/signoff_layout.tcl
  blocks/downconverter`, 2026-12-17, commit 5210a7b and after).  An earlier
  four-row floorplan (633.6 x 344.9 um) ran the LO1, IF1 and LO2 nets to a
  spine column and was replaced (DESIGN.md).  Not done: dummies,
  common-centroid interdigitation of pairs.
- `HOLIF_BUILD=<dir under build/>` moves every step's output tree
  (`<dir>/<cell>/<step>/`); the flow's own tests use it.

### signoff_layout.tcl

`tclsh flow/signoff_layout.tcl blocks/downconverter [-jobs N]` reads
`spec.tcl` (`netlist`, `subckt`) and `layout/build.tcl`, runs build + Magic
drc(full), gds_post, KLayout DRC, netgen LVS, KLayout LVS, PEX c, rcx (the
RC view and the soft-connection check), irem (IR drop and EM at the seven
corners), render, and ngspice `op` loads of the schematic and both PEX netlists
(`set num_threads=1`, kit .spiceinit beside the deck, mos_tt/res_typ/cap_typ,
vdd 1.2 V, 100 uA from vdd into iref, LO and RF pins 0 V, s1 1.2 V, s2 0).
Steps overlap up to `-jobs` (default nproc, min 2): PEX rebuilds the layout
in its own Magic process so it starts with the build; DRC, both LVS and render
wait for gds_post. Writes `build/<cell>/layout/summary.tcl`, a dict: area_mm2,
bbox_um, aspect, magic_drc (+ magic_drc_rules: error areas per rule from
`drc listall why`, which can exceed the count), klayout_drc (+ per rule from
the lyrdb), netgen_lvs / klayout_lvs pass|fail (+ _reason), rppd_expected,
rppd_extracted {magic klayout}, pex_c, pex_rc (+ _check: one `.subckt <cell>`
with the schematic's ports in the schematic's order, only kit X devices plus
C/R), op_*_ivdd_mA, rcx (the RC view's summary), soft_connections pass|fail
(+ soft_list), ir_drop_mV (+ ir_drop_at, ir_limit_mV), em_ratio (+ em_at,
em_limit), both as measured (not rounded: a drop just past 12 mV reads past
it), irem (per corner: supply current, worst drops, each cell's vdd and
vss drop, the ten worst EM items), ir_em_over and figures_unmet (each cell,
side and corner, and each wire or cut, past its limit), png, elapsed_s per
step, wall_s, result, failed; magic_drc_error, klayout_drc_error,
soft_connections_error and irem_error name a report that did not read.
Exit 1 if any check fails, including a C-view supply current more than 5 %
off the schematic's and any soft connection.  IR drop and EM are figures of
the block: the outcome line names them when they are not met, the sign-off
judges them and tests/cases/unmet.tcl lists them.  Measured with `tclsh flow/signoff_layout.tcl
blocks/downconverter` on 2026-12-17 at commit b61312e (8 cores,
shared with simulations): wall 146-151 s, of which rcx 15-17 s and irem (seven
operating points of 12 063 resistors) 21 s. Measured with `tclsh flow/signoff_layout.tcl
blocks/downconverter -jobs 2` on 2026-12-16 at commit 7799ba5 (the folded floorplan of that
commit, before the RC view): wall 58 s; build 13.5,
gds_post 0.2, KLayout DRC 44, netgen 0.2, KLayout LVS 8, PEX c 5.7, PEX rc 8.5,
render 2.4, op 0.4/1.8/3.6 s. That run failed only on Magic Slt.c (cap_cmim
> 30 um in ppf_section1/2); with those caps split into m=2 (commit 05766ce) it passes.

### testcell/pex_check.tcl

Draws (flow/testcell/pexcap.tcl) a 20 x 10 um Metal2 plate over bare substrate
and two 50 x 1 um Metal2 lines 0.5 um apart, extracts them in Magic (coupling
on), and compares with hand values computed from the coefficients it reads
from `libs.tech/magic/ihp-sg13g2-extract.tech`: `defaultareacap allm2 metal2
18.180` aF/um2, `defaultperimeter allm2 metal2 34.798` aF/um (plate: 18.18*200
+ 34.798*60 = 5.724 fF) and `defaultsidewall allm2 metal2 40.981 -0.033`
(coupling 40.981*50/(0.5-0.033) = 4.388 fF). Tolerance 3 %. Measured: plate
5.724 fF (0.00 %), coupling 4.360 fF (-0.64 %). The lines' substrate C (2.92 fF,
fringe shielded by the neighbour) is printed as information only.  (The
measured figures: `tclsh flow/testcell/pex_check.tcl` at commit 7799ba5,
2026-12-16.)

Measured quirks handled in the scripts (Magic 8.3.629):
- In one Magic process, `gds write` or a DRC run makes the rppd device vanish from a
  later extraction, and a DRC run drops the pSD over the rppd body from a later
  GDS: magic_build.tcl extracts, then writes GDS, then runs DRC.
- Magic's MIM.e check does not see TopMetal1 leaving a MIM as connected, so the
  cap top plate leaves through TopVia2/TopMetal2 and lands on a TopMetal1 island.
- Generator MOS with full-coverage S/D vias at l=0.5 violate M2.b: viasrc/viadrn 70.
- Magic's Slt.c (TopMetal1 wider than 30 um needs slots) fires on cap_cmim
  larger than 30 um (the generator's own limit); the KLayout deck does not check it.

### The RC view (rcx.tcl, py/rcx.py)

Magic's `extresist` is not used: on the downconverter it lumped the 0.3 um x
~1 mm Metal2 track from the RF coupler to the first mixers (about 290 ohm by
sheet resistance x squares) to 8.5 ohm, 13.6 ohm with tolerance 0.01 and
simplify off (uncommitted extresist runs before commit b61312e, 2026-12-17:
not repeatable).  `py/rcx.py` instead:

- takes devices, their terminal geometry and net names from the kit's
  KLayout LVS database (the devices LVS matched, with the schematic's
  instance names and sizes);
- builds its own connectivity of poly (resistor bodies removed), Contact,
  Metal1..TopMetal2 and their cuts from the GDS, and extracts each net's
  resistance with KLayout's R extractor (`klayout.pex`, square counting) from
  `tech/sg13g2_wires.txt`: the process spec's sheet and cut resistances
  (tables 2.7, 2.13, 2.14) and current limits (2.15), checked against the
  PDF by tests/flow.test (`py/specpdf.py` reads its tables);
- ports: each row of source/drain contacts (17 ohm a cut, to the terminal),
  the gate poly over each channel, each poly-resistor contact row, the MIM
  plates, the pin labels; a bulk joins the nearest tap row of its net;
- spreads Magic's flat capacitance (pex c) over each net's R nodes in
  proportion to the wire each node stands for; a coupling sits where the two
  nets come closest, a ground capacitor at the nearest vss node;
- writes three views: `<cell>_r.spice` (every resistor, no C: IR drop and
  EM), `<cell>_rcfull.spice` (unreduced RC) and `<cell>_rc.spice` (the
  benches' RC view: resistors below 1 ohm, 10 ohm on vdd/vss, merged; plain
  wire nodes of up to 4 neighbours eliminated (star-mesh, exact with no C on
  them); each bulk joined to its tap; couplings below 0.05 fF to ground).
  `reports/rcx/reduction.tcl` compares the benches' figures on the reduced
  and unreduced views;
- soft connections: a net of the LVS netlist whose devices and taps sit on
  more than one piece of wiring is joined only through the substrate or a
  well; each extra piece (and a tap whose wiring reaches no pin) is reported
  with its cell.

`testcell/rc_check.tcl` draws known structures (a Metal2 line 1 mm x 0.3 um,
a Metal2/Metal3 chain with 19 Via2s, a Metal1 meander, a line over a Metal1
plane, two parallel lines) and holds the RC view to hand values: R and the
EM ratio at 1 mA within 5 %, C within 10 %, each with cases 1 % past the
tolerance that must fail.  Measured: line 293.2 ohm (hand 293.2), chain
199.8 (200.3), meander 78.4 (76.8 with 0.56 square a corner), line over
plane 12.73 fF (13.32), pair 15.18 fF (15.35); EM ratios exact
(`tclsh flow/testcell/rc_check.tcl` at commit b61312e, 2026-12-17).

`irem.tcl` runs an operating point of the R view at each corner (the benches'
pins and supply) and `py/irem.py` reads the worst drop from the vdd and vss
pins to a device terminal (the specification's limit, 12 mV), each cell's drop, and every wire's
and cut's DC current against its limit (ratio limit 1; the table's 105 C
limits hold at the hottest corner, 85 C).  A raw file that is missing,
truncated or holds a NaN, a supply terminal or wire node without a voltage,
a map without its nodes, terminals or resistors, or without a device on vdd
or on vss stops it with the input named (`--em-only`, used by
`testcell/rc_check.tcl` on structures without devices, drops the last).

A bulk or tap joined to its supply only through the substrate or a well
passes Magic DRC and both LVS tools (the substrate joins it to vss);
`soft_check.tcl` names the piece and its cell, e.g.
`island: net vss piece vss~2 in cell mixer_if (xm2a)`.  The checks that
must catch such layouts are exercised by the tests (README, "Tests").
