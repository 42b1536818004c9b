# Monte Carlo, 200 samples (mismatch, typical) — 2026-12-16, fourth-pass netlist

Netlist: `blocks/downconverter/downconverter.spice` as of commit a527eed (the fourth pass,
folded IF2 output stage; unchanged through commit 104cfb0, which ran it).
Command: `tclsh bin/holif signoff --form full --benches mc --corners typ --mc 200 --layout no`
on 6 cores of this machine (`taskset -c 2-7`, the other two busy with a CI run for the first
50 min): 400 tone runs, 3996 s (67 min). Seeds 1000-1199, one per sample (`setseed N` then
`reset`); the kit's `*_mismatch` sections for MOS, rppd and cap_cmim; both bands, plan A (IRR1
at 20/40 MHz, IRR2 at 25/35 MHz); 80 ns settle with the least-squares phasor; maximum step
12.5 ps (see `tone_tmax` in lib/holif/measure.tcl).

| samples | seeds | pass (worst IRR >= 30 dB) | yield | 95 % lower bound | mean | sigma | worst |
|---|---|---|---|---|---|---|---|
| 200 | 1000-1199 | 200 | 100.0 % | 98.5 % | 42.91 dB | 4.10 dB | 32.89 dB |

Since this run (commit 67cd630) each LO1 pass device of 16u is two devices of 8u in parallel
(the polarity switch's twin cells, DESIGN.md session 4): the same nominal circuit, but the
mismatch of the pass devices is now drawn per half, so a rerun would not repeat these samples
exactly. The pass switches' own mismatch held IRR at 49-50 dB in the second pass's breakdown.

A sample's figure is its worst IRR1 or IRR2 over both bands and the four IF points.
The yield requirement (>= 90 % at 30 dB) holds on the full 200-sample run. The third-pass
netlist gave 200/200, mean 42.47 dB, sigma 4.05 dB, worst 31.68 dB (same seeds and settings):
the folded output stage moved the distribution by less than its own spread.

![worst IRR per sample](montecarlo_200_irr.png)
