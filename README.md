# HOLIF — sign-off kit for low-IF receiver front ends on IHP SG13G2

HOLIF signs off analog blocks on the open IHP SG13G2 process.  For each
block it runs generic ngspice benches at the process corners and under
mismatch, compares every figure with the block's written specification,
checks the hand analysis against the simulation, draws the layout with a
Magic Tcl script, runs Magic's and KLayout's DRC, netgen's and KLayout's LVS,
extracts the layout (wire R and C) and runs the same benches on the
extracted view, and writes a datasheet with a verdict per figure, per corner
and per view.  It is written in Tcl; the benches are plain ngspice decks.

Its first block is a 2.4/5.7 GHz Weaver-Hartley dual-conversion
downconverter in 1.2 V CMOS (`blocks/downconverter/`): a single-quadrature
first mixer (LO1 4.05 GHz, IF1 1.65 GHz), a double-quadrature second mixer
(LO2 1.62 GHz, IF2 30 MHz), a multi-section RC polyphase filter at IF2 and an
LO1 polarity switch (S1, S2) that selects the band.

## Set-up on a fresh machine

    make signoff     # main job: sign-off of the downconverter, writes blocks/downconverter/datasheet.md
    make test        # the tests (CI runs them through .ci/run)

Both install what the machine lacks (`gnuplot-nox` from Debian, for the
plots) and check the tools first: a missing tool or a missing
`$PDK_ROOT/ihp-sg13g2` stops with a message naming it.  `PDK_ROOT`
defaults to `/opt/pdk`.  `make signoff FORM=short` runs the short form (the
one CI runs) and writes its datasheet under `build/`.

The tools the kit was checked with:

| tool | version |
|---|---|
| ngspice | 45 |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| KLayout | 0.30.8 (its Python module under `$PYTHON_EXE` runs the kit's DRC and LVS decks) |
| tclsh | 8.6.16 (tcltest 2.5) |
| IHP SG13G2 kit | 0.3.0 (its CHANGELOG reads "Unreleased - 2024-10-14") |
| gnuplot | Debian 13's gnuplot-nox (installed by `make deps`) |

`tclsh bin/holif check` prints what it finds and warns on other versions.

## Status

The downconverter does **not** meet its specification yet.  The committed
datasheet, `blocks/downconverter/datasheet.md` (its header names the
command, date and commit that wrote it), prints every figure per corner and
view with its verdict; the unmet list, `tests/cases/unmet.tcl` (printed in
full at the end of every CI run, `tclsh bin/holif unmet` alone), names every
figure not met and everything not built yet, with its best figure, owning
issue and reason.  In short: on the schematic the pin gain and, at slow, NF
and IIP3 fail; after extraction the block has no gain left; DRC and LVS are
clean; CI takes longer than its hour on two cores on this machine.  Run
times and the status history by date are in `reports/runtimes.md`; the
design's reasoning is in `blocks/downconverter/DESIGN.md`.

## The command line

    tclsh bin/holif check                       # tools and kit
    tclsh bin/holif hand                        # hand analysis of the block's IRR
    tclsh bin/holif bench tone --corner slow band=high meas=30e6 tones={{5.7e9 0.002 0}}
    tclsh bin/holif milestone1 --out reports/milestone1.md   # hand analysis against simulation over LO errors
    tclsh bin/holif signoff --form short --corners typ,slow --mc 20
    tclsh bin/holif signoff --form short --post-corners typ,slow,fast   # the committed datasheet
    tclsh bin/holif unmet                       # the unmet list with this run's figures

`holif signoff` takes `--block NAME` (default `downconverter`), `--form
short|full`, `--corners` and `--post-corners` (comma lists of
`lib/holif/corners.tcl`'s corners), `--mc N` (samples), `--benches
tone,ip,noise,mc` and `--post-benches tone,ip,noise` (which benches run on
the schematic and on the extracted view), `--layout yes|no` and `--out
FILE`.  Every ngspice run goes to `build/<block>/<bench>/<corner>/<run>/`
with its deck (runnable alone with `ngspice -b`) and log; runs go in
parallel up to `nproc`, one thread each, and each prints a line as it ends
with how many are left.  A run that fails or does not converge is reported
with its deck's path and never turns into a number.

## Layout of the repository

| folder | holds |
|---|---|
| `lib/holif/` | the kit: one Tcl package per concern (`holif::spec`, `::irr`, `::bench`, `::runner`, `::measure`, `::datasheet`, `::signoff`, `::unmet`, ...) |
| `benches/` | generic ngspice bench templates (`*.sp`, plain SPICE with a `.control` section) and their parameter tables (`*.tcl`) |
| `blocks/<name>/` | a block: netlist, specification (`spec.tcl`), layout scripts, wiring budget, datasheet, design notes (`DESIGN.md`) |
| `blocks/<name>/explore/` | design variants explored and not adopted (netlist + layout script), kept runnable as the record of `DESIGN.md` |
| `flow/` | layout flow steps (DRC, LVS, extraction, RC view, IR drop and EM, soft connections); `flow/py/` their KLayout Python; `flow/tech/` the process's wiring data (sheet and cut resistance, current limits); `flow/README.md` |
| `tests/` | tcltest files; `tests/cases/` inputs the project writes (the specification's copy, the unmet list, planted faults, mutations), `tests/fixtures/` files taken from elsewhere |
| `reports/` | short committed reports, their PNGs and the scripts that write them (`reports/settle/`, `reports/rcx/`, `reports/bias/`, `reports/runtimes.md`) |
| `build/` | everything generated (decks, logs, waveforms, GDS): git-ignored |

## What the sign-off runs

`tclsh bin/holif signoff` (what `make signoff` calls) does, in one invocation:

1. checks the tools and the kit;
2. draws the layout and runs both DRC decks (Magic drc(full) and the kit's
   full KLayout deck with its extra rules; density only on a finished
   tile), both LVS tools with pins and sizes, the soft-connection check, the
   RC extraction that keeps wire resistance, and IR drop and electromigration
   at every corner (`flow/signoff_layout.tcl`, see `flow/README.md`);
3. checks the bias (bench `bias`): an operating point per column reads the
   supply current and every bias branch the block's spec names against its
   band; a dead reference (iref open or floating) stops the sign-off naming
   the pin and the branch, any schematic branch out of band stops it too, and
   after extraction an out-of-band branch is the layout's failure;
4. runs every bench of the form at every corner on the schematic and, as a
   second set of columns (`typ-post`, ...), on the RC view of the layout:
   gain, IRR1/IRR2, I/Q balance and sequence, input impedance, current and
   band selection (`benches/tone.sp`), IIP3 with both slopes and P1dB
   (two-tone and single-tone transients on the same bench), SSB NF
   (`benches/noise_static.sp` plus source noise in a transient), and the
   mismatch Monte Carlo with fixed seeds;
5. writes the datasheet (the specification's limit, the value per corner and
   view, the worst, the margin, the verdict, and the paper's figure for
   comparison only) with plots, and a verdict per view (schematic columns,
   extracted columns, DRC/LVS; also in `build/<block>/signoff/verdicts.tcl`),
   and exits non-zero if any row or layout check fails in any view.

Forms: `short` is what CI runs: typical, slow and fast on the schematic,
slow on the RC view (`--post-corners typ,slow,fast` adds typical and fast);
gain/IRR over the whole band in every simulated column, NF on the schematic,
IIP3 with both slopes at slow, its worst corner; no P1dB and no Monte Carlo.
`full`: all seven corners of `lib/holif/corners.tcl` on the schematic,
typical, slow and fast on the RC view, every bench in every column, 200
Monte Carlo samples each read at every IF point on I and Q.  What the short
form leaves out is listed in the unmet list.

### How each figure is defined

The definitions are also the `definitions` of `blocks/downconverter/spec.tcl`,
which the datasheet prints.  The specification's limits: supply 1.2 V
(every row met from 1.08 to 1.32 V), current <= 12 mA, area <= 1 mm²,
gain >= 5 dB, IRR1 and IRR2 >= 35 dB, Monte Carlo IRR yield >= 90 % at
30 dB, IIP3 >= -5 dBm, NF <= 20 dB; band selection carries the IRR1 limit,
the output sequence a 90 deg limit.  Each corner column is the worst over
both bands, every IF point and both outputs; the row's worst is the least
over the columns for a `>=` row and the greatest for a `<=` row.

- **Gain at the pins**: the differential IF2 output over the differential RF
  voltage at the block's pins (`rfp-rfn`, read by a DFT of the pin voltage at
  each tone), on I and on Q, the worse being the figure, at 15, 20, ..., 45
  MHz in both bands (a 200 ns window), each output loaded by 0.5 pF.  The
  input is not matched (about 852 - j2218 ohm at 2.4 GHz and 400 - j875 ohm
  at 5.7 GHz at typical), so the gain against the source's available voltage
  reads about 5.6-5.9 dB higher; the datasheet prints the input impedance
  per column and the available-voltage gain, which the NF is referred to.
- **IRR1 and IRR2**: the pin gain of the wanted tone over that of the image
  at the same IF2 frequency and output, on I and Q, the worse being the
  figure.  IRR1's image is at 8.1 GHz - RF; IRR2's is mirrored about LO1 -/+
  LO2.  A wanted tone and an image tone of one IF land on the same output
  bin, so each kind (wanted, first image, second image) has a run of its own:
  three runs per band.
- **Floors**: every run also reads two empty bins (10 and 50 MHz); the floor
  of an IRR point is the IRR that run would read if its output held only
  what the empty bins hold there (interpolated in dB between them).  A
  reading within 6 dB of its floor is printed and judged as the bound it
  gives (`> x`).  Before the fit the outputs are low-passed by two moving
  averages over one period of the LOs' common frequency (810 MHz), which
  null every LO harmonic.
- **Band selection**: with (S1, S2) = (H, L) the 2.4 GHz band is wanted,
  with (L, H) the 5.7 GHz band; the other band's tone must sit below the
  wanted by the IRR1 limit.
- **I/Q gain and phase error; output sequence**: a phasor X stands for
  x(t) = re cos(wt) - im sin(wt) = |X| cos(wt + arg X); the wanted sequence
  is arg(Q/I) = -90 deg (Q lags I by 90 deg), what the schematic reads in
  both bands.  `iq_phase_err` is the signed deviation arg(Q/I) + 90 deg
  (wrapped to (-180, 180]) at 30 MHz, its larger magnitude over the bands
  with its sign; `iq_sequence` (limit 90 deg) is the largest |deviation|
  over every IF point of both bands and fails when the wanted tone comes out
  in the other sequence (I and Q swapped read 180 deg).
- **IIP3 and P1dB against the available source power**: each tone's 100 ohm
  source has P = Voc²/(8 · 100 ohm) available.  IIP3 from two tones at -30
  and -20 dBm; the fundamental's slope must be 1 +- 0.1 and IM3's 3 +- 0.3
  dB/dB against the available power, or the IIP3 is rejected; the worse
  output is the figure.  P1dB is the available power where the gain from the
  source (output over Voc/2) falls 1 dB below its small-signal value.  The
  pin-referred readings (the power the pin voltage would deliver to 100 ohm)
  read higher by 20 log10(2 |Vpin|/|Voc|), about 5.6-5.9 dB on today's
  unmatched input; the datasheet prints them beside the judged figures with
  the input impedance and S11 against 100 ohm (the input counts as matched
  where S11 <= -10 dB in both bands).
- **SSB NF** referred to the 100 ohm source at 290 K: output noise at IF2
  over the output noise due to the source in the wanted band alone; `.noise`
  on a frozen-LO operating point sizes the `trnoise` sources of a transient
  (seeded), which gives the figure.
- **Supply current**: everything drawn from the vdd source, the reference
  current into iref counted once.  **Supply range**: a column's supply counts
  only where every other row passes in that column, and the columns must
  reach 1.08 and 1.32 V.  **Area**: the drawn block's bounding box.
- **Monte Carlo yield**: the share of mismatch samples (fixed seeds) whose
  worst IRR1/IRR2 over every IF point, band and output is at least 30 dB.
- **Cells**: n/r means only "not run in this form": the datasheet lists every
  such cell and the unmet list holds each.  A rejected IIP3 prints `REJECTED
  FAIL`; a run that failed or a figure that could not be made prints
  `FAILED (...) FAIL` naming the run and the reason, in that bench's rows of
  that column only.
- **Settling**: the LOs rise from zero over 20 ns; the tones rise under a
  raised cosine of 100 ns and the window opens at 120 ns (two-tone and
  single-tone runs: 300 ns, the tones rising over 280 ns).
  `tclsh reports/settle/settle.tcl` compares every figure with a 500 ns
  settle at slow and fast (`reports/settle/settle.md`).
- **Transient noise** is seeded: ngspice 45 fills `trnoise`'s Gaussian pool
  once at start-up from its process id, so a deck with trnoise sources names
  its seed with `setseed N` and the runner starts it as process N of a pid
  namespace of its own (`unshare --pid --fork --mount-proc`; the runner stops
  with a message where the machine does not allow it).  Every transient sets
  `stop after N` accepted time points, so a run stuck in small steps fails
  with its deck named instead of running on.

### The extracted view

The post-layout view is the RC netlist of `flow/rcx.tcl`: devices from the
kit's KLayout LVS, each net's wire resistance from KLayout's R extractor
with the process specification's sheet and cut resistances, Magic's
capacitance spread over the resistor nodes (`flow/README.md`, "The RC
view").  `flow/testcell/rc_check.tcl` holds the view to hand values on known
structures (R and EM within 5 %, C within 10 %); `reports/rcx/reduction.tcl`
compares the reduced view the benches run with the unreduced one.  IR drop
(limit 12 mV, 1 % of the supply) and electromigration (each wire's and
cut's DC current against the kit's limit) are read per cell and corner from
the R view (`flow/irem.tcl`).

## Tests

`make test` runs `tests/all.tcl`, one tclsh per file (a file that stops
with an error counts as a failure):

| file | what it holds |
|---|---|
| `irr.test` | the hand analysis, against closed forms derived apart |
| `spec.test` | the specification table and its gates, the datasheet |
| `worst.test` | every worst, least and greatest value in both orders; one failing item among passing ones |
| `garbled.test` | each gate fed a missing or garbled input |
| `corners.test` | the corners against the kit's models |
| `runner.test` | the ngspice runner on real SG13G2 decks |
| `bench.test` | deck writing and bad input |
| `flow.test` | the layout flow's gates on small cells |
| `flowgates.test` | the layout flow's judges on synthetic reports (per rule, pin, net, cell and corner; garbled reports) |
| `milestone1.test` | the hand analysis against simulation on the real block |
| `faults.test` | the planted faults: each a patch applied to a copy of the tree (`tests/cases/faults.tcl`, `tests/faults/README.md`) |
| `unmet.test` | the unmet list |
| `signoff.test` | the short sign-off of the block |

Inside one `make test` run, a deck that is byte for byte (with its
netlists) one already simulated in that run takes that run's log
(`HOLIF_SAME_RUN`, emptied by `tests/all.tcl` at start; progress lines say
`same`): the fault suite's control, milestone 1's baseline and the
sign-off's typical runs are the same decks.

`bash tests/mutate.sh [name ...]` (by hand) applies each way of breaking a
gate listed in `tests/cases/mutations/*.txt` to a copy of the tree and
names the tests that turn red; it exits 1 if one stays green.

### The unmet list

`tests/cases/unmet.tcl` is the one list of what is not met or not built:
every cell (row, view, corner) of the short sign-off that fails or is not
measured, the full form until one run of it completes (then its failing
cells, from the committed `blocks/<block>/signoff_full.tcl` that `make
signoff` writes), every figure not yet read as the specification means it,
every layout check and cross-check not yet built, CI's hour on two cores,
and the next release (the LO generator and its cells, the npn13G2 variant).
Each row gives the item, view and corner, the best figure measured (with
the run it comes from), the limit, the owning issue and the reason, and
names its judge (`lib/holif/unmet.tcl`).  `.ci/run` prints it in full at the
end of every run, `UNMET (N rows)` just before the `N passed, N failed`
line, with this run's figure beside each row.  A failing or unmeasured cell
that no row names, and a listed row its judge finds met, each turn CI red;
the datasheet still prints every failure and `holif signoff` still exits
non-zero on it.  No release is cut while the list holds a row.

### Gates and the cases just past them

Every limit, direction and unit is the specification's:
`tests/cases/specification.tcl` is the committed copy of its table and
corner set, and `spec.test` holds `blocks/downconverter/spec.tcl` and
`lib/holif/corners.tcl` to it.  A limit never changes: `holif::spec::load`
refuses a row that carries a revision reason or a second limit column.  The supply row is
the range over which every other row passes: a column's supply counts only
where every other row passes in that column, and the columns must reach
1.08 and 1.32 V.

| gate | judged in | just-past tests |
|---|---|---|
| each row's limit, min and max (every row of the table) | `holif::spec::verdict` | `gate-1` (at the limit passes, 0.01 of the unit past fails, each side; missing fails), `gate-3` (a verdict with a 0.2 tolerance turns `gate-1` red) |
| eq rows | `holif::spec::verdict` | `gate-2` (0.6 passes, 0.59 and 0.61 fail) |
| supply range | `holif::datasheet::cells` | `gate-1` ({1.09 1.32} and {1.08 1.31} fail), `gate-5` (a row failing at 1.08 or 1.32 V fails the supply there), `gate-6` (columns not reaching the ends fail) |
| the datasheet's cells and table | `holif::datasheet::table` | `gate-4`, `datasheet-1..5`, `verdict-1` |
| limits, directions, units against the specification | `tests/cases/specification.tcl` | `table-1`, `table-3` (moved 12 mA, IIP3 as max -10, IRR2 25, supply narrowed, per-sample threshold, a limit on P1dB, a unit), `spec-load-1` (IRR2 25 with a reason refused), `spec-load-2` (a moved limit found; a second limit column refused) |
| corners (MOS, R, C sections, supply, temperature, form) | `tests/cases/specification.tcl` | `table-2`, `table-4` (slow with cap_bcs; fast with res_wcs/cap_wcs at 1.2 V, 85 C; a moved temperature; a full-form corner in the short form; a corner dropped) |
| RC corners move the polyphase poles as named | the kit's models, `corners.test` | `corners-2`, `corners-3` (slow with cap_bcs reads "mixed") |
| Monte Carlo per-sample threshold (30 dB, `sample_min` in spec.tcl) | `holif::measure::yield` | `gate-7` (30.00 counts, 29.99 does not), `gate-9` |
| Monte Carlo yield 90 % | the mc_yield row | `gate-8` (18/20 and 180/200 pass, 17/20 and 179/200 fail) |
| Monte Carlo spread | `holif::measure::mc_check` | fault `mc_nospread`, `signoff-7` |
| IRR floor rule (a reading within 6 dB of its floor is a bound) | `holif::signoff::judged_irr` | `gate-10` (54.00 under a 60 dB floor is a value, 54.01 a bound) |
| hand analysis against simulation (2 dB) | `holif::hand::agrees`; over the milestone-1 report, the unmet row `hand_model` (`holif::unmet::check_hand_model`) | `gate-11` (2.00 agrees, 2.01 does not), `hand-1`, `unmet-13` (2.00 dB met, 2.01 unmet; no line, NaN, none compared, no report: unmet) |
| supply current counts iref once | `holif::measure::irr_figures` | `gate-12` |
| Magic drc(full) count 0 | `flow/magic_build.tcl` | `flow-drc-1` (Metal2 0.21 um apart: 0), `flow-drc-2` (0.20 um: M2.b), `flow-drc-3` (Metal1 sliver: M1.a) |
| KLayout full deck count 0 (lyrdb) | `flow/klayout_drc.tcl` | `flow-drc-1` (0), `flow-drc-2` (exactly 1, M2.b), `flow-drc-3` (1, M1.a) |
| netgen LVS (Final result, pins, properties within 1 %) | `flow/netgen_lvs.tcl` | `flow-lvs-1` (rppd l 0.98 % off passes, 1.03 % fails, both sides), `flow-lvs-2` (pin mismatch), `flow-m-1` (m=3 against 2) |
| KLayout LVS (outcome read from its log) | `flow/klayout_lvs.tcl` | `flow-lvs-3`, `flow-m-1` |
| every rppd in KLayout's extraction | `flow/klayout_lvs.tcl` | `flow-count-1` (0 of 1 without EXTBlock, 1 of 2) |
| one EXTBlock region per rppd | `flow/gds_post.tcl` | `flow-count-2` (1 region, 2 rppd fails) |
| post-layout netlist shape | `holif::pex_netlist_problems` | `flow-pex-3` (ports out of order, an ideal source, an unknown device, two subckts) |
| extracted capacitance against hand values (3 %) | `flow/testcell/pex_check.tcl` | `flow-pex-1`, `flow-pex-2` (3.00 % agrees, 3.01 % does not) |
| extracted netlists' supply current within 5 % | `holif::current_within` | `flow-op-1` (5.00 % passes, 5.01 % fails) |
| a fault is caught only by its signature | `faultsuite::outcome` (`tests/faults/suite.tcl`) | `fault-outcome-1` (another rule, no report, a pass; an expected pass that fails), `fault-outcome-2`, each fault in `faults.test` |
| a fault is a patch applied to a copy; one that no longer applies is an error | `faultsuite::copy_tree` | `fault-patch-1` (every patch says it is a deliberate test bug), `fault-patch-2` (a stale patch) |
| no product file carries a fault switch | `faults.test` | `fault-product-1`, `fault-product-2` (the scan finds the old switch and a fault's name, nothing in a plain line) |
| a fault's failed or missing run is an error, never a catch | `tests/faults/sim.tcl judge` | `fault-judge-1` (a failed run, a missing result) |
| LVS alone fails the block with one device's W just past its tolerance and with two ports swapped in a cell's line | netgen and KLayout LVS (`flow/netgen_lvs.tcl`, `flow/klayout_lvs.tcl`) | `fault-lvs_w_past-*` (1.5 %: both fail, both DRC pass), `fault-lvs_w_inside-*` (0.5 %: netgen passes, KLayout's 1e-6 fails), `fault-port_swap-*` (both fail, the interface check passes), `fault-top_port_swap-interface` (the interface check shown failing on the top subckt's line) |
| the wanted tone in the other sequence fails the sequence row | `holif::signoff::iq_sequence` | `fault-iq_swap-iq_sequence` (I and Q swapped inside the block: 180.0 deg) |
| a fault a check no longer catches is listed | `holif::unmet` judge `fault` | `unmet-6b` (caught or passed: met; slipped or error: unmet; not run: unknown) |
| CI within 60 minutes on 2 cores (a row of the unmet list until met) | `holif::unmet::check_ci_time`, `.ci/run` writes `build/ci_time.tcl` | `unmet-9b` (3600 s on 2 cores met; 3601 s, 3 cores, no file, a garbled file unmet), `unmet-9c` (a met row makes `holif unmet` exit 1) |
| the unmet list (unlisted failure, listed pass) | `holif::unmet` | `unmet-3..8`, `signoff-2`, `signoff-3` |
| output sequence (90 deg) | `holif::signoff::iq_sequence` | `gate-20` (+89 and -89 deg pass, +91 and -91 fail, in either band), `gate-21` (worst over the points in either order; the swapped signature), `gate-19` (the phasor convention) |
| signed I/Q phase error | `holif::signoff::iq_deviation`, `rows_tone` | `gate-22` (sign kept; the larger magnitude in either band order) |
| IIP3 judged on the available power | `holif::measure::ip_figures`, the iip3 row | `gate-17` (-5.00 passes, -5.01 fails, -4.99 passes, whatever the pin reading), `gate-14a` (recomputed by hand from the pin-referred IIP3 and \|Vpin\|/\|Voc\|), `gate-14b` (worse output in either order) |
| P1dB against the available power | `holif::measure::ip_figures` | `gate-16`, `gate-16a` (a pin voltage that moves with level), `gate-16b` (worse output in either order) |
| input matched (S11 <= -10 dB both bands, informational) | `holif::signoff::matched` | `gate-23` (-10.00 dB matched, -9.99 not, either band) |
| n/r only for what the form does not run; REJECTED and failed runs FAIL | `holif::signoff::rows`, `simulate` | `rows-1..4`, `datasheet-6`, `runner-5a` |
| every transient bounded by a count | `holif::runner::check_bound`, `parse` | `runner-10` (past its bound: a failed run naming the deck), `runner-11` (no bound: refused), `bench-19` |
| trnoise seeded | `holif::runner::trnoise_seed` | `runner-12` (same seed repeats, another differs), `runner-13`, `bench-20` |
| runs reported as they end | `holif::runner` | `runner-8` (markers, no timing) |


### Worst values in both orders

Every worst, least or greatest value that is judged or printed has a test on
unequal inputs given in both orders that fails if min and max trade places
(for a `>=` row the worst is the least, for a `<=` row the greatest, for a
signed or |x| figure the largest magnitude, for an eq row with a limit the
value furthest from it).

| worst value | picked in | tests |
|---|---|---|
| over columns, views, bands, IF points and outputs (gain, IRR1/IRR2, band selection, I/Q gain error, sequence, IIP3, P1dB, NF, current) | `holif::datasheet::worst`, `pick`, `worse`, `holif::signoff::rows_*`, `irr_worst` | `worst-1..16`, `worst-1b`, `worst-5b`, `gate-14b`, `gate-16b`, `gate-21`, `gate-22` |
| the supply range's ends | `holif::datasheet::table`, `cells` | `worst-15`, `gate-5`, `gate-6` |
| Monte Carlo worst sample, overall worst and its seed | `holif::measure::sample_worst`, `mc_figures` | `worst-17`, `worst-18` |
| the worst floor after extraction | `holif::unmet::check_post_floors` | `worst-21` |
| hand against simulation, the worst disagreement | `holif::hand::worst_disagreement`, `comparable` | `worst-19`, `worst-20` |
| the bias report's band and supply | `holif::bias::band_holds`, `supply_holds` | `worst-23`, `worst-24` |
| the reports' ranges, least IF, matched spread | `holif::report::least_of`, `holif::signoff::matched_spread` | `worst-22`, `worst-26`, `worst-27` |
| the settle and reduction proofs' worst difference | `holif::proof::settle_compare`, `reduction_compare` | `worst-28`, `worst-29` |
| the worst IR drop (over cells, sides, corners) and EM ratio (over wires, cuts, corners) | `flow/py/irem.py` `pick_worst`, `holif::gate::irem_worst` | `flowgates-irem-1`, `flowgates-irem-2` |

### One failing item among passing ones

For each check over several items, one item just past the limit while the
others pass, on each side of the limit and for each term of the verdict; the
check fails naming the item.

| items | judged in | tests |
|---|---|---|
| corners of a row (min, max and eq rows), views | `holif::datasheet::table`, `cells` | `one-1`, `one-2`, `one-11` |
| the supply row's low and high end | `holif::datasheet::table` | `one-3` |
| IF points, bands, I and Q; a floor-bound IRR; the sequence; band selection | `holif::signoff::rows_tone`, `where_for`, `output_at` | `one-4`, `one-4b`, `one-5`, `one-6` |
| IIP3's value and each slope of each output; FAILED and MISSING cells; NF | `holif::signoff::rows_ip`, `rejected_text`, `rows_noise` | `one-7`, `one-8`, `one-9`, `one-10`, `one-15` |
| bias branches (each edge of the band), the supply current, the reference | `holif::bias::judge`, `stop_message` | `one-12`, `one-13`, `one-13b` |
| the unmet list per row (an unlisted failing cell) | `holif::unmet::compare_cells` | `one-14` |
| Monte Carlo samples under the threshold, by seed | `holif::measure::samples_under` | `one-16`, `one-16b` |
| hand against simulation, one point 2.01 dB off | `holif::hand::agrees` | `one-17` |
| DRC per rule (Magic, KLayout) | `holif::gate::magic_drc`, `lyrdb_counts` | `flowgates-mdrc-1`, `flowgates-kdrc-1` |
| LVS per pin and property (netgen), per net (KLayout) | `holif::gate::netgen_lvs`, `netgen_pins`, `klayout_lvs`, `lvsdb_problems` | `flowgates-netgen-1`, `flowgates-netgen-2`, `flowgates-klvs-1`, `flowgates-klvs-2` |
| soft connections per net | `holif::gate::soft` | `flowgates-soft-1` |
| IR drop per cell, side and corner (11.99 mV passes, 12.01 fails); EM per wire and cut (0.99 passes, 1.01 fails) | `holif::gate::irem_over` | `flowgates-irem-3`, `flowgates-irem-4`, `flowgates-irem-7` |
| the sign-off's reading of every layout report | `holif::gate::layout_reports` | `flowgates-summary-2` |

### A garbled or missing input fails each gate

Each gate fed an empty or truncated report, a log without its final line,
an unparsed line, a missing section or a NaN fails with a message naming
the input; never a pass, a zero or a silent skip.

| gate | judged in | tests |
|---|---|---|
| every row's verdict and every datasheet cell: NaN, infinities, blanks, words, units (rows without a limit too) | `holif::spec::finite`, `verdict`, `holif::datasheet::cells`, `table` | `garbled-verdict-1..4`, `gate-1` |
| a run's log: empty, cut before `HOLIF_DONE`, `HOLIF_ERROR`, an unparsed line, a key twice, a non-finite value | `holif::runner::parse`, `_done` | `garbled-runner-1`, `garbled-runner-2`, `runner-10`, `runner-11` |
| figures read from results (tone, two-tone, NF, Monte Carlo) | `holif::measure::result`, `phasor`, `scalar`, `noise_figures`, `mc_figures` | `garbled-measure-1..5` |
| bias | `holif::bias::judge`, `current`, `holif::signoff::check_bias` | `garbled-bias-1`, `garbled-bias-2` |
| hand against simulation | `holif::hand::agrees` | `garbled-hand-1` |
| the settle proof | `holif::proof::settle_compare`, `holif::unmet::check_iip3_settle` | `garbled-settle-1`, `garbled-settle-2` |
| the reduction proof | `holif::proof::reduction_compare`, `holif::unmet::check_rc_reduction` | `garbled-reduction-1`, `garbled-reduction-2` |
| the unmet list: its rows, and the records it reads (`verdicts.tcl`, fault results, layout summary, IR/EM) | `holif::unmet::load`, `read_record`, `check_views`, `check_fault_results`, `within` | `garbled-unmet-1..5`, `unmet-9b` |
| the fault suite: expectations, signatures, records, a missing patch, a verdict not pass/fail | `faultsuite::load`, `read_judged`, `finish`, `outcome`, `copy_tree`, `tests/faults/sim.tcl` | `garbled-fault-1..5`, `fault-judge-1` |
| Magic DRC: count line, `drc.txt` | `holif::gate::magic_drc`, `magic_drc_read` | `flowgates-mdrc-2`, `flowgates-mdrc-3` |
| KLayout DRC: empty, cut or unclosed lyrdb, no `<items>` | `holif::gate::lyrdb_counts`, `klayout_drc` | `flowgates-kdrc-2`, `flowgates-kdrc-3` |
| netgen LVS: no report, no Final line, truncated, no pin table | `holif::gate::netgen_lvs` | `flowgates-netgen-3` |
| KLayout LVS: log without its verdict, lvsdb missing, empty or without a cross-reference | `holif::gate::klayout_lvs`, `flow/py/lvsdb_summary.py` | `flowgates-klvs-3` |
| EXTBlock count; soft-connection map | `holif::gate::gds_post`, `soft_list` | `flowgates-gdspost-1`, `flowgates-soft-2` |
| the RC view's shape and summary | `holif::pex_netlist_problems`, `holif::gate::rcx_summary` | `flowgates-pex-1`, `flowgates-rcx-1`, `flow-pex-3` |
| IR drop and EM: raws, map, result | `flow/py/irem.py`, `holif::gate::irem_read` | `flowgates-irem-5`, `flowgates-irem-6` |
| the sign-off's layout section: a report that does not read, a step that never ran | `holif::gate::layout_reports` | `flowgates-summary-3` |
| the test harness: a test after a file's `testsDone` | `tests/all.tcl` | `garbled-harness-1` |

Each way of breaking these gates is a line of `tests/cases/mutations/*.txt`
(`gates.txt`, `worst.txt`, `garbled.txt`, `layout.txt`); `bash
tests/mutate.sh` applies each to a copy of the tree and names the tests
that turn red.  `reports/mutations.md` records the last run of all of them,
with its date, commit and command: every one turned a test red.

## References

The reference papers are in `../shared/reference/` (see its `INDEX.md`);
the datasheet prints the journal paper's Table 1 figures for comparison
only.
