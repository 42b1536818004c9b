# Runs by date: run times and status

The log of what was run, when, on which commit and with which command, moved
here from the README (which is the user's guide; its "Status" section points
to the datasheet and the unmet list for the current state).  Newest first.
Each figure names its date and commit; the commands are those written beside
each table or list.  A run time measured on a shared machine says what else
ran.  Nothing here is a pass mark: the datasheet
(`blocks/downconverter/datasheet.md`) and the unmet list
(`tests/cases/unmet.tcl`, printed by every CI run) are the state of the block.

## Run times

Issue 25 (2026-12-17), clean clones, `CI=true HOME=<empty> taskset -c <cores> bash .ci/run`.

| commit | cores | wall | result |
|---|---|---|---|
| 4aaf5bc (worst values in both orders, one failing item, garbled inputs, the README as a guide) | 2 (`taskset -c 0,1`; a sign-off on cores 4-7, the mutation run on cores 2-3 and then milestone 1's report on cores 2-7 ran beside it for all but its last 10 min) | 105.6 min (6336 s) | 315 passed, 0 failed; the list printed 65 rows |
| befbfb4 (the above with the hand_model row and unmet-13) | 2 (`taskset -c 2,3`; the previous line's run on cores 0-1 for its first 10 min, nothing else after) | **85.7 min** (5144 s) | 316 passed, 0 failed; the list printed 66 rows (ci_time: 85.7 min, unmet) |

`taskset -c 2,3 bash tests/mutate.sh <174 names>` (commit 4aaf5bc's tree, every mutation not read by
`faults.test`): about 20 min on two cores (`reports/mutations.md`).  `tclsh bin/holif signoff
--form short --post-corners typ,slow,fast` (46 runs): 2554 s on cores 4-7.  `tclsh bin/holif
milestone1` (67 runs): about 53 min on cores 2-7.  One tone run took 109-283 s of one core inside
these CI runs (102 s measured alone in issue 24).

Issue 24 (2026-12-17), clean clones, `CI=true HOME=<empty> taskset -c <cores> bash .ci/run`.  This
machine runs one tone run (`typ-base/low-rf` of milestone 1, alone on one core) in 102 s, where
58-65 s were measured when commit c0a5ffd's CI took 51.8 min: the old and the new code were
timed side by side on it.

| commit | cores | wall | result |
|---|---|---|---|
| 5210a7b (before issue 24) | 2 (`taskset -c 2,3`, with other CI and mutation runs on the other cores) | **76.9 min** (4615 s) | 168 passed, 0 failed |
| d2b2333 (faults as patches, LVS damage, the sequence row, IIP3 on the available power) | 2 (`taskset -c 0,1`; a datasheet run on cores 2-7 for its first 23 min) | **77.9 min** (4674 s) | 204 passed, 0 failed |
| 7c4de59 (the merge before d2b2333) | 8 | 30.9 min (1856 s) | 197 passed, 1 failed: milestone1.test still loaded the removed fault package (fixed in d2b2333) |
| beca905 (the suite's tree listing, mutations) | 2 (`taskset -c 0,1`; the 5210a7b run, a mutation run and a six-core CI on the other cores) | 83.0 min (4979 s) | 204 passed, 0 failed |
| 63b1a01 (the ci_time row of the unmet list) | 6 (`taskset -c 2-7`, beside the previous line) | 44.2 min (2650 s) | 206 passed, 0 failed; the list printed 65 rows, ci_time "not timed on 2 cores in this run" |

`taskset -c 4-7 bash tests/mutate.sh fault_error_caught fault_stale_patch_ok
fault_expected_pass_any fault_scan_blind unmet_fault_slipped_met` (commit beca905's tree, 44.6
min on four cores): every one turned its test red (fault-outcome-1, fault-patch-2,
fault-outcome-1, fault-product-2, unmet-6b).

Commit c0a5ffd's runs (2026-12-17), clean clones, `.ci/run` with an empty HOME:

| commit | cores | wall | result |
|---|---|---|---|
| c0a5ffd (the RC view, IR drop and EM, soft connections, bias check; slow only after extraction in the short form) | 2 (`taskset -c 0,1`, nothing else running) | **51.8 min** (3109 s) | 167 passed, 0 failed, 0 skipped |
| b61312e (the same code) | 8 | 20.6 min (1238 s) | 167 passed, 0 failed, 0 skipped |

On two cores an RC-view gain/IRR run took 183-190 s against 55-75 s for a schematic one.  The
final commit adds documentation, the unmet list's wording and the sign-off's job order (the
RC-view runs start first with the NF transients).

Issue 13's runs (2026-12-17), clean clones, `.ci/run` with an empty HOME, two cores (`taskset -c 0,1`):

| commit | what else ran | wall | result |
|---|---|---|---|
| 2e80c9d (IIP3 at typ, slow, fast) | a sign-off run on cores 2-3 from its 38th minute | 66.0 min (3958 s): over the hour | 153 passed, 0 failed, 0 skipped |
| final (IIP3 at slow only) | - | not timed end to end; by parts: the tests before the sign-off as 2e80c9d (20.5 min) and `tests/signoff.test` alone 32.9 min (1971 s, 10 passed, 0 failed, with the 6 runs CI shares with the fault suite), about 50 min | - |
| 7cb9eb3 (two-tone settle 200 ns, P1dB at typical) | the settle proof on the other 6 cores | 63.8 min (3825 s) | 150 passed, 2 failed (the hand analysis's frequency keys, fixed in 2e80c9d) |

One core runs a gain/IRR run (320 ns at 12.5 ps) in 58-65 s, a two-tone run (500 ns at 10 ps)
in about 120 s, an NF transient in about 150 s.  `tclsh reports/settle/settle.tcl` (88 runs) took
36 min on 6 cores; `tclsh bin/holif signoff --form short` 10.9 min on 8 cores (issue 13's first
short form, with P1dB at typical and NF and IIP3 in every schematic column: the committed
`blocks/downconverter/datasheet.md` is that run's, before the two-tone settle went from 120 to
300 ns, which moved IIP3 by under 0.03 dB at slow and fast).

Issue 12's runs (2026-12-17), clean clones, `.ci/run` with an empty HOME:

| commit | cores | wall | result |
|---|---|---|---|
| dd85b87 (the gates of issue 12) | 2 (`taskset -c 0,1`; cores 2-7 ran the next line for its first 19 min) | **40.6 min** (2434 s) | 139 passed, 0 failed, 0 skipped |
| 8e9af9c (final: datasheet and verdict formatting, docs) | 6 (`taskset -c 2-7`, beside the 2-core run) | 19.1 min (1147 s) | 139 passed, 0 failed, 0 skipped |
| 045a03a (first version of the gates) | 8 | 17.8 min (1070 s) | 138 passed, 0 failed, 0 skipped |
| ddb4432 (final: the supply row's worst) | 8 | 16.4 min (987 s) | 139 passed, 0 failed, 0 skipped |

`tests/flow.test` (the flow's gates on small cells) adds about 2 min; `bash tests/mutate.sh`
(run by hand, 18 mutations) about 10 min on 6 cores.

Measured on 2026-12-16 during the fourth design pass, on a machine of this kind (8 cores); 2 cores with `taskset -c 0,1`.
A short-form tone run takes 35-65 s, a two-tone run 50-60 s, a short NF transient ~100 s.

| what | 8 cores | 2 cores |
|---|---|---|
| `flow/signoff_layout.tcl` (draw, 2 DRC, 2 LVS, PEX c and rc) | 50-60 s | inside the CI run |
| `make test` (CI, `.ci/run`, clean clones) | **20.1 min** (1208 s, commit 00b7c83: 87 passed, 0 failed, 1 skipped); 22.5 min (1351 s, commit 67cd630: 94 passed, 0 failed, 0 skipped; a leftover run shared the cores for its first 10 min) | **44.0 min** (2638 s, commit 91e54a0, the final code: 94 passed, 0 failed, 0 skipped) and 49.5 min (2968 s, commit 104cfb0: 90 passed); both while the other 6 cores ran a 200-sample Monte Carlo |
| short sign-off alone (77 simulations, some taken from earlier tests of the same run) | 9.5 min (570 s) | 34 min (2043 s) |
| the four other corners, short settings, tone + two-tone + NF (29 runs) | - | 12.7 min (764 s) |
| Monte Carlo, 200 samples (400 runs, `reports/montecarlo_200.md`) | 57 min and 67 min on 6 cores (two runs, the other 2 cores busy with a CI run) | not run (about 3.3 h by the same per-run time) |
| `make signoff FORM=full` (748 simulations) | not run end to end (see Status) | not run |

Cuts made on 2026-12-16 (the layout pass) for the 2-core target, each checked against the slower setting
(numbers in the code comments): NF transient 200 ns after 80 ns (NF within 0.11 dB); short-form
NF in the high band only (the worse band at every corner so far); P1dB sweep in the low band
only; Monte Carlo at a 12.5 ps maximum step (IRR within 0.5 dB; not used for IIP3, which moved
0.1-0.2 dB); longest runs first; the fault suite's Monte Carlo control and its gain-only fault in
the low band; milestone 1's LO error points in the low band in CI (the report keeps both).

## Status (2026-12-17, issue 24: faults as patches, LVS damage on the block, I/Q sequence, linearity against the available power)

The circuit and the layout did not change; what the tests plant and what the datasheet judges did:

- **Planted faults are patches** (`tests/cases/faults/*.patch`, list in `tests/cases/faults.tcl`,
  how they run in `tests/faults/README.md`): the suite copies the tree under `build/`, applies the
  patch with `git apply` and runs the listed checks in the copy with the copy's own code; the
  control runs them in the product's tree.  The layout library's fault switches (`FAULT`, the
  `fault` proc and its five branches) and the benches' `lo1_seq` and `iref_mode` parameters are
  gone; `faults.test` fails if a product file names a planted fault or an old switch.  18 faults,
  each caught by its signature (or, for the case just inside netgen's tolerance, passed by netgen).
- **LVS damage on the block**: mixer_rf's switch XMS1 drawn 1.5 % wide (2.03 um per finger
  against 2.00) fails netgen (property error, delta 1.49 % against its 1 % cutoff) and KLayout
  (mixer_rf NoMatch) with both DRC decks clean; drawn 0.5 % wide it passes netgen and fails
  KLayout, whose tolerance is a relative 1e-6 (the kit's deck sets none for MOS); mixer_if's
  `outp outn` swapped in the schematic after the layout was drawn fails both (netgen: top level
  pin matching; KLayout: M2A-M2D and fip/fin mismatch) while the interface check passes.
- **I/Q output swap** (`iq_swap.patch`, the polyphase's I outputs on the Q pins): the output
  sequence row reads 180.0 deg against <= 90 and fails; gain and IRR would not have shown it.
- **CI time**: 77.9 min on two cores on this machine at d2b2333, against 76.9 min for the code
  before this change on the same machine ("Run times"): this change adds about a minute, and
  CI's hour on two cores is not met on this machine by either; it is now a row of the unmet list
  (`ci_time`, judged on the wall time `.ci/run` writes), owned by issue 26 (faster benches).
- **The committed datasheet** (`blocks/downconverter/datasheet.md`, with its gain and IRR plots)
  comes from `tclsh bin/holif signoff --form short --post-corners typ,slow,fast --out
  blocks/downconverter/datasheet.md`, started 2026-12-17 on commit d2b2333 (46 runs, about 23 min
  on six cores beside a CI run).  Its header names commit 0f93b7b "with uncommitted changes": the
  datasheet read the checkout when it wrote the table, after commit 0f93b7b (comments and a run
  folder's variable name only) and with this file's design note uncommitted; the sign-off now
  reads the commit once, when it starts.  Its figures: IIP3 at slow -5.17 dBm against the
  available power (FAIL), 0.73 dBm at the pins; the sequence 0.02 / 0.04 / 0.02 deg from the wanted
  one at typ / slow / fast (pass) and 125-154 deg after extraction (FAIL: the RC view has no gain
  left, -117 to -123 dB from the pins); gain, NF and the post-layout rows fail as before.

- **IIP3 against the available source power** fails at slow: -5.17 dBm (low band; high band
  -4.18), against 0.73 dBm (1.52) read at the pins: the unmatched input (813 - j2359 ohm at
  2.4 GHz, S11 -0.2 dB at slow) put the pin-referred reading 5.90 dB (5.70) higher.  Slopes
  0.93 and 2.89 dB/dB.  The cell is on the unmet list (iip3/schematic/slow, issue 28); typical
  and fast are not run in the short form.
- **I/Q sequence**: at slow the wanted tone comes out in the wanted sequence at every IF point of
  both bands, worst deviation 0.04 deg (`iq_sequence` passes); `iq_phase_err` -0.01 deg (signed).
- Both from `taskset -c 5-7 tclsh bin/holif signoff --form short --corners slow --benches tone,ip
  --layout no` on commit 68f2a24, 2026-12-17 (10 runs, 649 s on three shared cores).
- **After extraction** (RC view, slow) the sequence row fails: 125.54 deg from the wanted sequence
  (low band, 15 MHz), the block having no gain left (-121.71 dB from the pins); listed as
  iq_sequence/extracted/slow (issue 32).  From `taskset -c 5-7 tclsh bin/holif signoff --form
  short --corners slow --benches tone --layout yes` on commit 68f2a24, 2026-12-17.

## Status (2026-12-17, issue 14: commits b61312e to 5210a7b)

Issue 14 brought a post-layout view that keeps wire resistance, with IR-drop, EM,
soft-connection and bias checks.  The circuit and the layout did not change; what the sign-off
says about the layout did:

- **The RC view** (`flow/rcx.tcl`): KLayout's R extractor per net with the process
  specification's sheet and cut resistances, devices and names from the kit's KLayout LVS,
  Magic's capacitance spread over the resistor nodes.  On known structures it reads R and the EM
  ratio within 0.3 % (a meander 2.1 %, against 0.56 square a corner) and C within 4.4 % of hand
  values (`flow/testcell/rc_check.tcl`, in CI with cases just past each tolerance).  It replaces
  the capacitance-only netlist in the post-layout columns.  Magic's `extresist` had read 8.5 ohm
  for the RF track the new view reads 193 and 362 ohm (coupler plate to the I and Q gates).
- **IR drop and EM** (`flow/irem.tcl`, every corner): the supply wiring drops up to 511 mV from
  the vdd pin (IF2 folding sources, fast) and 300 mV to vss; the block draws 1.54 mA instead of
  7.92 mA.  Worst EM ratio 3.85 (a single vss Via2, 1.54 mA against 0.4 mA).  Both are rows of
  the unmet list; the datasheet prints them with their location and each cell's drop.
- **Bias sanity** (bench `bias`, before any bench): each of 14 bias branches against a band
  from the schematic's corner spread (`reports/bias/bias.md`); an open or floating iref stops the
  sign-off naming the pin and the reference mirror (faults `iref_open`, `iref_cut`).  After
  extraction at slow every branch but the reference is out of band.
- **Soft connections**: a device bulk or tap joined to its supply only through the substrate or a
  well is reported with its cell; the planted `tap_floating` and `vss_via_removed` pass Magic DRC
  and both LVS tools and are caught by the check (`flow/soft_check.tcl`, fault suite).
- **After extraction** the block has no gain left at slow (about -120 dB from the pins): IRR1,
  IRR2 and band selection read on their floors.  The short form simulates the RC view at slow only
  (CI time); typical and fast are in the committed datasheet (`--post-corners typ,slow,fast`).

## Status (2026-12-17, issue 13: commits 064834a to 3bf561a)

Issue 13: the figures are read as a designer reads them (see "How the figures
are read").  The circuit did not change; what the datasheet says about it did:

- The gain is now read from the block's pins.  It fails in every column: 3.09 / 0.06 / 4.47 dB
  at typ / slow / fast on the schematic, -6.47 / -10.17 / -4.37 dB after extraction.  The old
  reading was 5.6-5.9 dB higher because the input is not matched (the datasheet prints its
  impedance per column).
- IIP3, settled 300 ns and with both slopes checked, passes on the schematic: 0.73 dBm at slow,
  2.71 at fast (`reports/settle/settle.md`), 2.38 at typical (120 ns settle, within 0.03 dB of
  500 ns at slow and fast), at the pins; about 5.7 dB lower against the available power.
- Gain, IRR1 and IRR2 are read at seven IF points from 15 to 45 MHz on I and Q, three runs per band
  (one per tone kind), each point against its own run's floor.  IRR2 is lowest at 45 MHz: 43.5 dB
  at slow, 36.9 dB after extraction at slow.
- Not done (issue 13 stays open, blocked on CI time): the issue asks for every bench in every
  column and a 20-sample Monte Carlo read at every IF point on I and Q, within the CI hour on two
  cores.  One tone run costs 58-75 s of one core (320 ns of a ~100-transistor mixer chain at a
  12.5 ps step); all of it is about 210 runs, 3.6 h of one core, 1.8 h on two.  The short form
  keeps every column's gain/IRR over the whole band, NF on the schematic and IIP3 with its slopes
  at slow; IIP3 at typical and fast, NF, IIP3 and P1dB after extraction, P1dB on the schematic,
  and the Monte Carlo run in the full form only and are rows of the unmet list.

## Status (2026-12-17, issue 12: commits 045a03a to ddb4432)

Issue 12 built the gates: the one unmet list (`tests/cases/unmet.tcl`, 49 rows,
printed by every CI run), the specification's table and corners as a committed copy the spec and the
corner set are held to, a case just past every gate (table above), fault catches by signature
only, bounded and seeded ngspice runs, the supply row as a range, and the supply current with
iref counted once (it read 0.1 mA high; typ/slow/fast now 8.45 / 7.40 / 9.20 mA).  The block's
netlist and layout did not change: the figures below are the same circuit's.  Read them with
the unmet list beside them: the gain is still read against the available voltage of an
unterminated input (issue 13: about 5.6 dB above the gain at the pins), IIP3 after an 80 ns
settle (issue 13: -5.17 dBm at slow with 300 ns), and the extracted view has no wire
resistance (issue 14); each of these is a row of the list.  `tests/mutate.sh` applies each
way of easing a gate named in issue 12 (and a dozen more) to a copy of the tree and names the
tests that turn red; every one did.

## Status (2026-12-16, the fourth design pass: commits up to 91e54a0)

The short-form figures come from the datasheet of the last CI run of that pass (commit 67cd630:
the fourth-pass netlist with the split polarity switch); `blocks/downconverter/datasheet.md`
now comes from the CI run of commit ddb4432 (8 cores, 2026-12-17) of the same circuit.
The block does **not** meet its specification yet: NF fails on the schematic at the hot
corners, and gain and NF fail after extraction. `tests/cases/unmet.tcl` lists exactly the failing and
unmeasured cells with their issue and reason, beside what is not built yet; CI goes red on any other
failure, and on any listed row that starts to pass.

- Kit foundation, benches, hand analysis, runner and datasheet writer work and are tested.
  Milestone 1's hand model against simulation on the current netlist
  (`reports/milestone1.md`, regenerated 2026-12-16, 623 s on 8 cores): 40 points compared,
  39 within the 2 dB tolerance, worst 2.13 dB at one LO1 amplitude-and-phase point (2 dB / 5 deg,
  low band, IRR1 at 40 MHz: simulated 21.0, hand 23.1 dB), a known limit of the model that the
  report explains; the third-pass netlist read 1.22 dB. The CI check (6 LO1 phase-error points,
  low band) agrees within 0.56 dB.
- Schematic (fourth pass: folded IF2 output stage, DESIGN.md), short-form settings, all seven
  corners (typ/slow/fast from the last CI run; sf/fs/typ_hot/typ_cold from
  `holif signoff --form short --corners sf,fs,typ_hot,typ_cold --benches tone,ip,noise --layout no`
  on commit 104cfb0, before the pass devices were split into two halves: the same nominal circuit):

  | row | typ | slow | fast | sf | fs | typ_hot | typ_cold | verdict |
  |---|---|---|---|---|---|---|---|---|
  | current (mA) | 8.55 | 7.50 | 9.30 | 8.54 | 8.57 | 8.55 | 8.53 | pass |
  | gain (dB, worst of both bands, 15-45 MHz) | 8.70 | 5.69 | 10.12 | 8.93 | 8.59 | 7.27 | 9.77 | pass |
  | IRR1 (dB) | 52.8 | 44.8 | 50.3 | 47.5 | 49.1 | 49.1 | 49.1 | pass |
  | IRR2 (dB) | 49.9 | 44.1 | 49.6 | 48.1 | 48.2 | 48.2 | 48.2 | pass |
  | band selection (dB) | 59.4 | 51.6 | 64.1 | 54.0 | 58.5 | 59.2 | 58.4 | pass |
  | IIP3 (dBm) | -2.71 | -3.22 | -2.84 | -3.30 | -2.25 | -2.16 | -3.89 | pass |
  | NF (dB, high band) | 18.67 | **21.25** | 16.55 | 18.47 | 18.73 | **20.45** | 16.83 | **FAIL** at slow and typ_hot |

  The schematic IRRs are lower bounds: they sit within 6 dB of the bench's own floor (the
  wanted tones' leakage into the image bins), so the datasheet judges min(IRR, floor) - 6 dB;
  at the four extra corners against the floor of that run's first corner (sf). The extracted
  view's IRRs are read 7.5-21 dB below its floors (56-63 dB at typical), so they are results.
  NF: the output stage (folding sources, last polyphase section, sinks) sets the noise, and
  every variant that lowered it cost IIP3 at the fast/cold corners or gain at slow (DESIGN.md,
  "NF of the fourth pass").
- Monte Carlo, 200 samples (`reports/montecarlo_200.md`, final netlist): 200/200 at or above
  30 dB, yield 100 %, 95 % lower bound 98.5 %, mean 43.75 dB, sigma 3.84 dB, worst 34.15 dB.
  The CI's 20-sample run: 20/20, mean 43.8 dB, sigma 3.7 dB, worst 36.9 dB.
- Layout: DRC clean in both decks (KLayout full deck with extra rules, no density; Magic
  drc(full)), LVS clean in netgen and KLayout with pins and sizes, all 55 rppd extracted,
  0.547 mm2 (1583 x 346 um).
- After extraction (C only), typ / slow / fast: gain -1.37 / -5.08 / 0.72 dB and NF 27.0 /
  30.5 / 24.3 dB: **FAIL**, the gain lost to wiring is 8-10 dB (DESIGN.md, "Layout symmetry and the IF1 interface");
  IRR1 41.6 / 39.0 / 43.5 dB, IRR2 40.9 / 39.1 / 43.2 dB, band selection 40.0 / 36.9 / 42.2 dB:
  pass. IRR1 read 35.4 / 33.9 / 36.7 dB before commit 67cd630 split each polarity-switch half
  into two parallel cells with opposite edge-pin choices: the crossed LO1 path of one cell was
  1.1-1.3 deg off the straight one, the pair is within 0.3 deg (DESIGN.md, "Post-layout IRR1";
  it costs about 0.5 dB of post-layout gain and 0.03 mm2).
- Fifth pass, explored and not adopted (DESIGN.md, "Fifth pass"; `blocks/downconverter/explore/`):
  a current-mode cascade without an IF1 voltage node. Schematic gain up to 6.8 dB typical;
  drawn DRC/LVS clean, but it lost 7-9 dB after extraction as well (its IF2 nodes span the
  row), so the one-row floorplan, not the IF1 interface alone, is what limits the post-layout
  gain.
- The planted-fault suite catches all nine listed faults and passes its clean control in the
  same run.
- The full form (`make signoff`, the main command) has not been run end to end: 748
  simulations (308 gain/IRR and two-tone runs, 40 NF runs, 400 Monte Carlo runs). Its
  Monte Carlo part ran on its own (67 min on 6 cores, above); the corner part is about
  350 runs of 1-8 min each (full-form settle, 1 us NF windows), about 2-3 h on 8 cores.
