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
| `blocks/<name>/` | a block: netlist, specification (`spec.tcl`), layout scripts, datasheet |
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
   worst, margin, verdict, the paper's figure for comparison) with plots,
   and exits non-zero if any row or layout check fails.

Forms: `short` (typical, slow, fast; 20-sample Monte Carlo; what CI runs)
and `full` (all seven corners of `lib/holif/corners.tcl`; 200 samples).

## Tests

`make test` runs `tests/all.tcl`: unit tests of the hand analysis
(`irr.test`, checked against closed forms derived apart), the spec table and
datasheet (`spec.test`), the runner on real SG13G2 decks (`runner.test`),
deck writing and bad input (`bench.test`), milestone 1 on the real block
(`milestone1.test`: band selection, hand analysis against simulation), the
planted-fault suite (`faults.test`, list in `tests/cases/faults.tcl`) and
the short sign-off (`signoff.test`).  Inside one `make test` run, a deck that is byte for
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

## Status (2026-12-16, session 3)

The figures come from `blocks/downconverter/datasheet.md`: the short-form datasheet that
this session's 2-core CI run wrote.

- Kit foundation, benches, hand analysis, runner and datasheet writer work and are tested.
  Milestone 1's hand model agrees with simulation within 1.22 dB over 40 points
  (`reports/milestone1.md`); the CI check (6 points, low band) agrees within 0.53 dB.
- Schematic, typ/slow/fast: every row passes, two of them with almost no margin.

  | row | typ | slow | fast | verdict |
  |---|---|---|---|---|
  | current (mA) | 6.97 | 5.93 | 7.75 | pass |
  | gain (dB, worst of both bands, 15-45 MHz) | 7.02 | 5.09 | 8.42 | pass (0.09 dB margin at slow) |
  | IRR1 (dB) | 59.6 | 43.4 | 45.4 | pass |
  | IRR2 (dB) | 60.5 | 42.1 | 45.4 | pass |
  | band selection (dB) | 65.1 | 50.3 | 65.8 | pass |
  | NF (dB, high band) | 16.9 | 19.1 | 14.7 | pass |
  | IIP3 (dBm) | -4.94 | -2.69 | -4.34 | pass (0.06 dB margin at typical) |
  | MC yield (20 samples, worst IRR >= 30 dB) | 100 % (mean 41.9, sigma 4.1, worst 31.7 dB) | | | pass |

  The full 200-sample Monte Carlo (`reports/montecarlo_200.md`): 200 of 200 samples at or
  above 30 dB, 95 % lower bound 98.5 %, mean 42.5 dB, sigma 4.05 dB, worst 31.7 dB.
  The other four corners, run once with the short form's settings on the schematic
  (`holif signoff --form short --corners sf,fs,typ_hot,typ_cold --layout no`), sf / fs /
  typ_hot / typ_cold: gain 7.25 / 6.89 / 5.50 / 8.17 dB, NF 16.7 / 17.1 / 19.0 / 14.9 dB (high band),
  IRR only as floor-limited lower bounds (>= 50 dB: that run had no floor run of its own)
  and band selection >= 57 dB pass, but **IIP3 fails at fs (-5.31 dBm) and typ_cold (-5.74 dBm)**
  (-4.76 at sf, -4.55 at typ_hot). The full form itself has not been run.

  IIP3 comes from the switches' headroom and trades about 1:1 against the slow-corner gain
  (DESIGN.md, "Third pass"); the LO1 replica resistor sets the split (15u -> 12u this session).
- Layout: DRC clean in both decks, LVS clean in netgen and KLayout with pins and sizes,
  0.61 mm2 (was 0.97). This session's layout library changes (flow/README.md): edge pins
  above their terminals, packed channel tracks, matched I/Q groups, one pin per LO1 pass
  device. They removed the LO1 I/Q phase error that the extraction showed (3.6 deg -> 0.0 /
  1.0 deg low / high band) and 3-4 dB of the gain loss.
- After extraction (C only), typ/slow/fast:
  - IRR1 40.1 / 40.4 / 41.2 dB, IRR2 43.5 / 39.1 / 40.8 dB, band selection 41.7 / 42.6 /
    42.5 dB: pass (IRR1 was 25-28 dB).
  - gain -3.0 / -5.7 / -1.0 dB and NF 25.5 / 28.4 / 22.6 dB: **FAIL**. All wiring
    capacitance together is worth about 6.5 dB (DESIGN.md, "Session 3"), so the schematic
    needs a new IF1 interface (a fourth design pass), not more layout work.
- The planted-fault suite catches all nine listed faults and passes its clean control in the
  same run.

## Run times

Measured this session (2026-12-16); one ngspice tone run (280 ns) took 60-80 s at a 10 ps step (57 s at 12.5 ps) on this
machine's cores, whether 2 or 8 were busy.

| what | this machine (8 cores) | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| `flow/signoff_layout.tcl` (draw, 2 DRC, 2 LVS, PEX) | 70-90 s | inside the CI run |
| `make test` (CI, `.ci/run`, clean clones) | - | **58.2 min** (3493 s, commit d9a123e) and **55.5 min** (3328 s, commit f10fc00); both 87 passed, 0 failed, 1 skipped: under the 60 min target |
| short sign-off alone (77 simulations, 8 taken from earlier tests of the same run) | 12 min (in a 21 min test run with milestone1 and bench tests, commit 0d394b2) | 41 min of the CI run |
| Monte Carlo, 200 samples (400 runs, `reports/montecarlo_200.md`) | 73 min on 6 cores | not run (about 3.5 h by the same per-run time) |
| `make signoff FORM=full` (all corners) | not run | not run |

Cuts made this session for the 2-core target, each checked against the slower setting
(numbers in the code comments): NF transient 200 ns after 80 ns (NF within 0.11 dB); short-form
NF in the high band only (the worse band at every corner so far); P1dB sweep in the low band
only; Monte Carlo at a 12.5 ps maximum step (IRR within 0.5 dB; not used for IIP3, which moved
0.1-0.2 dB); longest runs first; the fault suite's Monte Carlo control and its gain-only fault in
the low band; milestone 1's LO error points in the low band in CI (the report keeps both).

## References

The reference papers are in `../shared/reference/` (see its `INDEX.md`);
the datasheet prints the journal paper's Table 1 figures for comparison
only.
