# HOLIF — sign-off kit for low-IF receiver front ends on IHP SG13G2

HOLIF is a Tcl kit that signs off analog blocks on the open IHP SG13G2
process: generic ngspice benches driven from Tcl, a specification table per
block, hand analysis as code, corners and Monte Carlo, a datasheet writer,
and (next) layout by Magic Tcl with KLayout/Magic DRC, netgen/KLayout LVS
and parasitic extraction.  Its first block is a 2.4/5.7 GHz Weaver-Hartley
dual-conversion downconverter in 1.2 V CMOS (`blocks/downconverter/`).

## Set-up on a fresh machine

    make signoff     # main job: sign-off of the downconverter, writes blocks/downconverter/datasheet.md
    make test        # the tests (CI runs this through .ci/run)

Both install what the machine lacks (`gnuplot-nox` from Debian, for the
plots) and check the tools first: a missing tool or a missing
`$PDK_ROOT/ihp-sg13g2` stops with a message naming it.  `PDK_ROOT`
defaults to `/opt/pdk`.  `make signoff FORM=short` runs the short form
(typical, slow, fast; 20-sample Monte Carlo) and writes its datasheet
under `build/`.

## Tools the kit was checked with

| tool | version |
|---|---|
| ngspice | 45 |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| KLayout | 0.30.8 |
| tclsh | 8.6.16 (tcltest 2.5) |
| IHP SG13G2 kit | 0.3.0 (its CHANGELOG reads "Unreleased - 2024-10-14") |
| gnuplot | Debian 13's gnuplot-nox (installed by `make deps`) |

`tclsh bin/holif check` prints what it finds and warns on other versions.
tcllib is not used; no package named in the brief was missing.

## Layout of the repository

| folder | holds |
|---|---|
| `lib/holif/` | the kit: one Tcl package per concern (`holif::spec`, `::irr`, `::bench`, `::runner`, `::measure`, `::datasheet`, `::signoff`, ...) |
| `benches/` | generic ngspice bench templates (`*.sp`, plain SPICE with a `.control` section) and their parameter tables (`*.tcl`) |
| `blocks/<name>/` | a block: netlist, specification (`spec.tcl`), layout scripts, datasheet, design notes (`DESIGN.md`) |
| `blocks/<name>/explore/` | design variants that were explored and not adopted (netlist + layout script), kept runnable as the record of `DESIGN.md` |
| `flow/` | layout flow steps (DRC, LVS, extraction) |
| `tests/` | tcltest files; `tests/cases/` inputs the project writes, `tests/fixtures/` files taken from elsewhere |
| `reports/` | short committed reports and their PNGs |
| `build/` | everything generated (decks, logs, waveforms, GDS): git-ignored |

## What the sign-off runs

`tclsh bin/holif signoff` (what `make signoff` calls) does, in one invocation:

1. checks the tools and the kit;
2. draws the layout and runs both DRC decks, both LVS tools and the
   parasitic extraction (`flow/signoff_layout.tcl`, see `flow/README.md`);
3. runs every bench at every corner of the form on the schematic and, as a
   second set of columns (`typ-post`, ...), on the extracted netlist:
   gain/IRR/I-Q balance/current and band selection (`benches/tone.sp`),
   IIP3 and P1dB (two-tone and single-tone transients on the same bench),
   SSB NF (`benches/noise_static.sp` plus source noise in a transient),
   and the mismatch Monte Carlo with fixed seeds;
4. writes the datasheet (limit in force, the brief's limit, value per corner,
   worst, margin, verdict, the paper's figure for comparison) with plots and
   a verdict per view (schematic columns, extracted columns, DRC/LVS; also in
   `build/<block>/signoff/verdicts.tcl`), and exits non-zero if any row or
   layout check fails in any view.

Forms: `short` (typical, slow, fast, schematic and extracted; 20-sample Monte
Carlo; what CI runs) and `full` (all seven corners of `lib/holif/corners.tcl`
on the schematic, typical/slow/fast on the extracted netlist; 200 samples).

## Tests

`make test` runs `tests/all.tcl`: unit tests of the hand analysis
(`irr.test`, checked against closed forms derived apart), the spec table and
datasheet (`spec.test`), the runner on real SG13G2 decks (`runner.test`),
deck writing and bad input (`bench.test`), milestone 1 on the real block
(`milestone1.test`: band selection, hand analysis against simulation), the
planted-fault suite (`faults.test`, list in `tests/cases/faults.tcl`) and
the short sign-off (`signoff.test`).  The sign-off test fails on any DRC or
LVS failure, and on any row whose verdict in the schematic or extracted view
differs from `tests/cases/known_fails.tcl`: a failure not listed there, or a
listed one that passes, turns CI red.  The list names the issue that owns
each known failure and the measured reason; the datasheet still prints every
failure and `holif signoff` still exits non-zero on it.  The comparison
itself (`holif::signoff::against_known`) is unit-tested in `spec.test` on
made-up verdicts, including both ways it must go red.  Inside one `make test` run, a deck that is byte for
byte (with its netlists) one already simulated in that run takes that run's log
(`HOLIF_SAME_RUN`, emptied by `tests/all.tcl` at start; progress lines say `same`): the
fault suite's control, milestone 1's baseline and the sign-off's typical runs are the same
decks.

## The command line

    tclsh bin/holif check                       # tools and kit
    tclsh bin/holif hand                        # hand analysis of the block's IRR
    tclsh bin/holif bench tone --corner slow band=high meas=30e6 tones={{5.7e9 0.002 0}}
    tclsh bin/holif signoff --form short --corners typ,slow --mc 20

Every ngspice run goes to `build/<block>/<bench>/<corner>/<run>/` with its
deck (runnable alone with `ngspice -b`) and log; runs go in parallel up to
`nproc`, one thread each.  A run that fails or does not converge is
reported with its deck's path and never turns into a number.

## Status (2026-12-16, session 4)

The short-form figures come from `blocks/downconverter/datasheet.md`, which this session's
last CI run wrote (commit 67cd630: the fourth-pass netlist with the split polarity switch).
The block does **not** meet its specification yet: NF fails on the schematic at the hot
corners, and gain and NF fail after extraction. `tests/cases/known_fails.tcl` lists exactly these rows with their
issue and reason; CI goes red on any other failure, and on any of these that starts to pass.

- Kit foundation, benches, hand analysis, runner and datasheet writer work and are tested.
  Milestone 1's hand model against simulation on the current netlist
  (`reports/milestone1.md`, regenerated this session, 623 s on 8 cores): 40 points compared,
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
  30.5 / 24.3 dB: **FAIL**, the gain lost to wiring is 8-10 dB (DESIGN.md, "Session 3");
  IRR1 41.6 / 39.0 / 43.5 dB, IRR2 40.9 / 39.1 / 43.2 dB, band selection 40.0 / 36.9 / 42.2 dB:
  pass. IRR1 read 35.4 / 33.9 / 36.7 dB before this session split each polarity-switch half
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

## Run times

Measured this session (2026-12-16) on this machine (8 cores); 2 cores with `taskset -c 0,1`.
A short-form tone run takes 35-65 s, a two-tone run 50-60 s, a short NF transient ~100 s.

| what | 8 cores | 2 cores |
|---|---|---|
| `flow/signoff_layout.tcl` (draw, 2 DRC, 2 LVS, PEX c and rc) | 50-60 s | inside the CI run |
| `make test` (CI, `.ci/run`, clean clones) | **20.1 min** (1208 s, commit 00b7c83: 87 passed, 0 failed, 1 skipped); 22.5 min (1351 s, commit 67cd630: 94 passed, 0 failed, 0 skipped; a leftover run shared the cores for its first 10 min) | **44.0 min** (2638 s, commit 91e54a0, the final code: 94 passed, 0 failed, 0 skipped) and 49.5 min (2968 s, commit 104cfb0: 90 passed); both while the other 6 cores ran a 200-sample Monte Carlo |
| short sign-off alone (77 simulations, some taken from earlier tests of the same run) | 9.5 min (570 s) | 34 min (2043 s) |
| the four other corners, short settings, tone + two-tone + NF (29 runs) | - | 12.7 min (764 s) |
| Monte Carlo, 200 samples (400 runs, `reports/montecarlo_200.md`) | 57 min and 67 min on 6 cores (two runs, the other 2 cores busy with a CI run) | not run (about 3.3 h by the same per-run time) |
| `make signoff FORM=full` (748 simulations) | not run end to end (see Status) | not run |

Cuts made in session 3 for the 2-core target, each checked against the slower setting
(numbers in the code comments): NF transient 200 ns after 80 ns (NF within 0.11 dB); short-form
NF in the high band only (the worse band at every corner so far); P1dB sweep in the low band
only; Monte Carlo at a 12.5 ps maximum step (IRR within 0.5 dB; not used for IIP3, which moved
0.1-0.2 dB); longest runs first; the fault suite's Monte Carlo control and its gain-only fault in
the low band; milestone 1's LO error points in the low band in CI (the report keeps both).

## References

The reference papers are in `../shared/reference/` (see its `INDEX.md`);
the datasheet prints the journal paper's Table 1 figures for comparison
only.
