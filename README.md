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
the short sign-off (`signoff.test`).

## The command line

    tclsh bin/holif check                       # tools and kit
    tclsh bin/holif hand                        # hand analysis of the block's IRR
    tclsh bin/holif bench tone --corner slow band=high meas=30e6 tones={{5.7e9 0.002 0}}
    tclsh bin/holif signoff --form short --corners typ,slow --mc 20

Every ngspice run goes to `build/<block>/<bench>/<corner>/<run>/` with its
deck (runnable alone with `ngspice -b`) and log; runs go in parallel up to
`nproc`, one thread each.  A run that fails or does not converge is
reported with its deck's path and never turns into a number.

## Status (2026-12-16, session 2)

The figures come from `blocks/downconverter/datasheet.md`: the short-form datasheet that
this session's CI run wrote (09:32 UTC).

- Kit foundation, benches, hand analysis, runner and datasheet writer work and are tested.
  - The tone bench takes its phasors from a least-squares fit: the tones plus a drift
    polynomial. The fit removes the start-up offset that made the Monte Carlo IRR read as
    low as 15-25 dB.
  - Milestone 1's hand model now agrees with simulation within 1.22 dB over 40 points
    (`reports/milestone1.md`), and that check gates.
- Schematic, typ/slow/fast (third pass, `blocks/downconverter/DESIGN.md`):

  | row | typ | slow | fast | verdict |
  |---|---|---|---|---|
  | current (mA) | 7.05 | 5.99 | 7.85 | pass |
  | gain (dB) | 7.49 | 5.47 | 8.91 | pass |
  | IRR1 (dB, floor-limited bounds) | 59.6 | 45.0 | 46.2 | pass |
  | IRR2 (dB) | 60.2 | 43.4 | 46.1 | pass |
  | band selection (dB) | 65.1 | 51.8 | 65.7 | pass |
  | NF (dB) | 16.5 | 18.8 | 14.3 | pass |
  | IIP3 (dBm) | -5.15 | -2.94 | -4.61 | **FAIL** (0.15 dB short at typical) |
  | MC yield (20 samples, worst IRR >= 30 dB) | 100 % | | | pass |

  The IIP3 comes from the switches' headroom. It went from -7.8/-9.6 dBm (typ/fast) to
  these values, and the remaining trade against slow-corner gain is about 1:1.
- Layout: DRC clean in both decks, LVS clean in netgen and KLayout, 0.97 mm2.
  - The HF chain now sits in one row in signal order, MOS fingers are strapped on Metal4,
    and internal nets carry their netlist names.
  - After extraction the short form reads, typ/slow/fast:
    - gain -5.9 / -8.7 / -3.8 dB;
    - IRR1 26.9 / 25.1 / 27.7 dB;
    - band selection about 26 dB;
    - NF 27.9 / 31.2 / 24.9 dB.
  - That fails: the layout parasitics on the RF, LO1 and IF1 nets cost 9-13 dB (breakdown in
    DESIGN.md). IRR1 after extraction points to an LO1 I/Q imbalance that is not found yet.
    Closing the gap needs a lower-impedance IF1 interface (a fourth design pass): open.
- The planted-fault suite catches all nine listed faults and passes its clean control in the
  same run.

## Run times

| what | this machine (8 cores) | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| `flow/signoff_layout.tcl` (draw, 2 DRC, 2 LVS, PEX) | 45-70 s | 46 s (inside the CI run) |
| one short tone run (320 ns -> now 280 ns, reltol 3e-4) | 40-50 s | 40-50 s |
| `make test`, bench + faults + milestone1 tests | - | 19.5 min (commit 305dd69) |
| `make test`, short sign-off test (104 simulations at 305dd69) | - | stopped after 42 of 104 in 31 min: the whole CI was on course for about 90 min |
| `make test` after this session's cuts (76 tests) | 39 min (2348 s, with other jobs on the machine) | not measured (estimate 60-65 min: still over the 60 min target) |
| `make signoff FORM=full` | not run (about 600 simulations) | not run |

Cuts made after the 2-core measurement, each checked against the slower setting (numbers in
the code comments):
- tone-bench reltol 1e-4 -> 3e-4 (half the run time);
- short settle 160 -> 80 ns with the least-squares phasor;
- P1dB swept at the first corner only (no limit; -12 runs);
- NF source noise sampled every 20 ps instead of 10 ps (-30 %).

What is left for the 2-core target: the 12 NF transients (560 ns each, the longest runs).

## References

The reference papers are in `../shared/reference/` (see its `INDEX.md`);
the datasheet prints the journal paper's Table 1 figures for comparison
only.
