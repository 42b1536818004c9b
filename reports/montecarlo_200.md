# Monte Carlo, 200 samples (mismatch, typical) — 2026-12-16

Netlist: `blocks/downconverter/downconverter.spice` at commit 08b90e3 (unchanged since).
Command: `tclsh bin/holif signoff --form full --benches mc --corners typ --mc 200 --layout no`
(6 cores of this machine, 400 tone runs, 73 min). Seeds 1000-1199, one per sample
(`setseed N` then `reset`); the kit's `*_mismatch` sections for MOS, rppd and cap_cmim;
both bands, plan A (IRR1 at 20/40 MHz, IRR2 at 25/35 MHz); 80 ns settle with the
least-squares phasor; maximum step 12.5 ps (see `tone_tmax` in lib/holif/measure.tcl).

| samples | seeds | pass (worst IRR >= 30 dB) | yield | 95 % lower bound | mean | sigma | worst |
|---|---|---|---|---|---|---|---|
| 200 | 1000-1199 | 200 | 100.0 % | 98.5 % | 42.47 dB | 4.05 dB | 31.68 dB |

A sample's figure is its worst IRR1 or IRR2 over both bands and the four IF points.
The yield requirement (>= 90 % at 30 dB) holds on the full 200-sample run.

![worst IRR per sample](montecarlo_200_irr.png)

How the table was made: the first run of the command simulated all 400 decks, then
stopped while drawing the gain plot, which had no data in a Monte Carlo-only run (fixed
in `holif::signoff::plots`). The datasheet assembly was run again with the runner's
same-deck reuse pointed at that run's logs (`build/exp/seed_same.tcl` indexed them by the
hash of deck text and netlist text), so every number above comes from that one
simulation of each deck.
