# Datasheet: downconverter

Figures from `tclsh bin/holif signoff --form short --layout no --mc 8 --corners typ,slow,fast` (schematic only, 8 Monte Carlo samples; the run's own datasheet step crashed on a kit bug fixed in the same commit, so this page was written by the kit's datasheet procedures from that run's `figures.tcl`), page written on 2026-12-16 04:09 UTC. Tools: {ngspice 45}.

Form: **short**; corners: typ (mos_tt/res_typ/cap_typ, 1.2 V, 27 C); slow (mos_ss/res_wcs/cap_wcs, 1.08 V, 85 C); fast (mos_ff/res_bcs/cap_bcs, 1.32 V, -40 C).

## Specification and measured values

Each corner column is the worst over both bands and over the IF points of the bench. The paper's figures are printed for comparison only, never as pass marks.

| Requirement | Unit | Limit in force | Brief's limit | typ | slow | fast | Worst | Margin | Verdict | Paper (CKT1 / CKT2), comparison only |
|---|---|---|---|---|---|---|---|---|---|---|
| supply | V | = 1.2 | 1.2 | 1.20 | (1.08) | (1.32) | 1.20 | -0.00 | pass | 3 / 4 |
| current | mA | <= 12 | 12 | 7.46 | 6.24 | 8.43 | 8.43 | 3.57 | pass | - |
| area | mm2 | <= 1.0 | 1.0 | 0.66 | · | · | 0.66 | 0.34 | pass | 2.48 / 2.38 |
| gain | dB | >= 5 | 5 | 6.76 | 5.80 | 7.96 | 5.80 | 0.80 | pass | 5/4 / 11/10 |
| irr1 | dB | >= 35 | 35 | 53.82 | 54.58 | 53.35 | 53.35 | 18.35 | pass | 40/39 / 45/44 |
| irr2 | dB | >= 35 | 35 | 56.49 | 56.49 | 52.33 | 52.33 | 17.33 | pass | 44/46 / 50/48 |
| band_select | dB | >= 35 | 35 | 59.90 | 61.11 | 58.98 | 58.98 | 23.98 | pass | - |
| mc_yield | % | >= 90 | 90 | 50.00 | · | · | 50.00 | -40.00 | FAIL | - |
| iip3 | dBm | >= -5 | -5 | -6.80 | -5.37 | -8.72 | -8.72 | -3.72 | FAIL | 2/6 / -3/-2 |
| p1db | dBm | (none) | (none) | -21.72 | -14.47 | -27.81 | -27.81 | - | info | -12/-9 / -16/-15 |
| nf | dB | <= 20 | 20 | 17.00 | 18.68 | 14.70 | 18.68 | 1.32 | pass | 20/20 / 19/18 |
| iq_gain_err | dB | (none) | (none) | 0.00 | 0.00 | 0.01 | 0.01 | - | info | 0.46 / 0.1 |
| iq_phase_err | deg | (none) | (none) | 0.04 | 0.04 | 0.04 | 0.04 | - | info | 0.62 / 0.7 |

Floor-limited IRR (the image reading sits within 6 dB of the wanted tones' own leakage into the image bin, so the value judged is the lower bound min(IRR, floor) - 6 dB): typ: irr1, irr2; slow: irr1, irr2; fast: irr1, irr2.

**Result: FAIL (2 rows)**
- mc_yield: worst 50.00 % against >= 90
- iip3: worst -8.72 dBm against >= -5

## Layout sign-off

| check | result |
|---|---|
| Magic drc(full) errors | 0 |
| KLayout DRC violations (full deck, deep, extra rules, no density) | 0 |
| netgen LVS (pins and sizes) | pass |
| KLayout LVS (deep) | pass |
| bbox_um | 907.98 725.06 |
| area_mm2 | 0.6583 |
| rppd_expected | 54 |
| rppd_extracted | magic 54 klayout 54 |

## Limit revisions

- none: every limit in force is the brief's.

## Monte Carlo (mismatch, typical)

| samples | seeds | pass (worst IRR >= 30.0 dB) | yield | 95 % lower bound | mean | sigma | worst |
|---|---|---|---|---|---|---|---|
| 8 | 1000-1007 | 4 | 50.0 % | 19.3 % | 29.23 dB | 6.17 dB | 18.16 dB |

## Per-corner detail

### typ

| band | quantity | values |
|---|---|---|
| low | gain (dB) at IF | 15 MHz: 11.24, 30 MHz: 8.87, 45 MHz: 7.61 |
| low | IRR1 (dB) at IF [floor] | 20 MHz: 60.7 [64], 40 MHz: 64.7 [65] |
| low | IRR2 (dB) at IF [floor] | 25 MHz: 68.2 [64], 35 MHz: 57.6 [64] |
| low | I/Q at 30 MHz | Q/I 0.005 dB, -89.97 deg |
| low | IIP3 / IM3 slope / P1dB | -6.8 dBm / - dB/dB / -21.72 dBm |
| low | SSB NF (source-only part) | 16.13 dB (0.10 dB) |
| high | gain (dB) at IF | 15 MHz: 10.42, 30 MHz: 8.04, 45 MHz: 6.76 |
| high | IRR1 (dB) at IF [floor] | 20 MHz: 59.8 [61], 40 MHz: 65.7 [65] |
| high | IRR2 (dB) at IF [floor] | 25 MHz: 68.9 [62], 35 MHz: 57.4 [65] |
| high | I/Q at 30 MHz | Q/I 0.003 dB, -90.04 deg |
| high | IIP3 / IM3 slope / P1dB | -5.0 dBm / - dB/dB / -14.99 dBm |
| high | SSB NF (source-only part) | 17.00 dB (2.30 dB) |

### slow

| band | quantity | values |
|---|---|---|
| low | gain (dB) at IF | 15 MHz: 10.26, 30 MHz: 7.96, 45 MHz: 6.73 |
| low | IRR1 (dB) at IF [floor] | 20 MHz: 62.0 [floor of the first corner], 40 MHz: 66.1 [floor of the first corner] |
| low | IRR2 (dB) at IF [floor] | 25 MHz: 63.9 [floor of the first corner], 35 MHz: 57.3 [floor of the first corner] |
| low | I/Q at 30 MHz | Q/I 0.001 dB, -89.96 deg |
| low | IIP3 / IM3 slope / P1dB | -5.4 dBm / - dB/dB / -14.47 dBm |
| low | SSB NF (source-only part) | 17.78 dB (1.25 dB) |
| high | gain (dB) at IF | 15 MHz: 9.35, 30 MHz: 7.04, 45 MHz: 5.80 |
| high | IRR1 (dB) at IF [floor] | 20 MHz: 60.6 [floor of the first corner], 40 MHz: 64.7 [floor of the first corner] |
| high | IRR2 (dB) at IF [floor] | 25 MHz: 63.6 [floor of the first corner], 35 MHz: 57.3 [floor of the first corner] |
| high | I/Q at 30 MHz | Q/I 0.004 dB, -90.03 deg |
| high | IIP3 / IM3 slope / P1dB | -4.2 dBm / - dB/dB / -13.51 dBm |
| high | SSB NF (source-only part) | 18.68 dB (1.25 dB) |

### fast

| band | quantity | values |
|---|---|---|
| low | gain (dB) at IF | 15 MHz: 12.59, 30 MHz: 10.08, 45 MHz: 8.73 |
| low | IRR1 (dB) at IF [floor] | 20 MHz: 59.7 [floor of the first corner], 40 MHz: 63.9 [floor of the first corner] |
| low | IRR2 (dB) at IF [floor] | 25 MHz: 58.3 [floor of the first corner], 35 MHz: 72.0 [floor of the first corner] |
| low | I/Q at 30 MHz | Q/I 0.006 dB, -89.99 deg |
| low | IIP3 / IM3 slope / P1dB | -8.7 dBm / - dB/dB / -27.81 dBm |
| low | SSB NF (source-only part) | 14.02 dB (1.32 dB) |
| high | gain (dB) at IF | 15 MHz: 11.84, 30 MHz: 9.33, 45 MHz: 7.96 |
| high | IRR1 (dB) at IF [floor] | 20 MHz: 59.4 [floor of the first corner], 40 MHz: 62.7 [floor of the first corner] |
| high | IRR2 (dB) at IF [floor] | 25 MHz: 59.9 [floor of the first corner], 35 MHz: 58.5 [floor of the first corner] |
| high | I/Q at 30 MHz | Q/I 0.001 dB, -90.04 deg |
| high | IIP3 / IM3 slope / P1dB | -7.3 dBm / - dB/dB / -23.65 dBm |
| high | SSB NF (source-only part) | 14.70 dB (0.49 dB) |

## Plots

![downconverter_gain](downconverter_gain.png)

![downconverter_irr](downconverter_irr.png)

![downconverter_mc_irr](downconverter_mc_irr.png)

## Definitions

- **gain**: Conversion gain: differential IF2 I output voltage (ifip-ifin) at the IF tone over the available RF voltage of a 100 ohm differential source (half its open-circuit voltage), each output loaded by 0.5 pF to vss.
- **irr**: IRR: conversion gain of the desired tone over that of the image tone placed at the same IF2 frequency, measured at the same output. IRR1: image at 8.1 GHz - RF. IRR2: image mirrored about LO1 -/+ LO2 (2.43 GHz + IF low band, 5.67 GHz - IF high band).
- **ip**: IIP3 and P1dB in dBm of available source power (P = Voc^2/(8*100 ohm), Voc peak), two tones at IF2 25 and 30 MHz for IIP3, one tone at 30 MHz for P1dB.
- **nf**: SSB noise figure referred to the 100 ohm differential source at 290 K: output noise at IF2 over the output noise due to the source in the desired band alone.
- **lo**: LO drive: each of the 8 LO pins from a sine through 50 ohm, 0 V DC, 0.4 V peak single-ended (p and n in antiphase); I = cos, Q = sin; errors are applied to the Q source (amplitude in dB, phase in degrees).
- **current**: Supply current: everything drawn from vdd plus the reference current into iref.
- **band**: Band selection: with (s1,s2) = (H,L) the 2.4 GHz band is wanted, with (L,H) the 5.7 GHz band; the other band's tone (the first image) must be below the wanted by at least the IRR1 limit.

