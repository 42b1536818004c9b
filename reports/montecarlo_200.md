# Monte Carlo, 200 samples (mismatch, typical) — 2026-12-16, the fourth-pass netlist of commit 67cd630

Netlist: `blocks/downconverter/downconverter.spice` as of commit 67cd630 (fourth pass, folded IF2
output stage; polarity switch as two parallel cells per LO1 phase pair).
Command: `tclsh bin/holif signoff --form full --benches mc --corners typ --mc 200 --layout no`
on 6 cores of this machine (`taskset -c 2-7`, the other two running the 2-core CI meanwhile):
400 tone runs, 3421 s (57 min). Seeds 1000-1199, one per sample (`setseed N` then `reset`); the
kit's `*_mismatch` sections for MOS, rppd and cap_cmim; both bands, plan A (IRR1 at 20/40 MHz,
IRR2 at 25/35 MHz); 80 ns settle with the least-squares phasor; maximum step 12.5 ps (see
`tone_tmax` in lib/holif/measure.tcl).

| samples | seeds | pass (worst IRR >= 30 dB) | yield | 95 % lower bound | mean | sigma | worst |
|---|---|---|---|---|---|---|---|
| 200 | 1000-1199 | 200 | 100.0 % | 98.5 % | 43.75 dB | 3.84 dB | 34.15 dB |

A sample's figure is its worst IRR1 or IRR2 over both bands and the four IF points.
The yield requirement (>= 90 % at 30 dB) holds on the full 200-sample run. With the same seeds
and settings the netlist before the pass-device split (104cfb0) gave 200/200, mean 42.91 dB,
sigma 4.10 dB, worst 32.89 dB, and the third pass 200/200, mean 42.47 dB, sigma 4.05 dB, worst
31.68 dB.

![worst IRR per sample](montecarlo_200_irr.png)
