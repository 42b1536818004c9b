# Downconverter design notes (downconverter.spice)

Status: first full design, typical corner only (tt, 27 C, 1.2 V). No corner or Monte Carlo runs yet.

## Topology
- `bias`: iref = **100 uA** (the bench sources it from vdd into `iref`). An NMOS diode feeds a PMOS master (`vpb`, plus a second
  low-density PMOS reference `vpb2`). Transconductor gate biases come from scaled replicas: `vg1` is a 1/8 replica
  (2 um finger with 8x degeneration) at 150 uA; `vg2` is a 1/4 replica at 100 uA. Each LO common-mode level (`vlo1`, `vlo2`)
  is a switch-replica diode sitting on an rppd resistor, so it follows the switch Vth.
- Couplers: RF uses 1 pF cmim with a 5 k rppd to vg1. LO uses 0.5 pF with 5 k to vlo. IF1 into stage 2 uses 0.3 pF with 10 k to vg2.
  The RF input impedance is high, so the gate sees about Voc (+5.5 dB relative to the available voltage Voc/2).
- `mixer_rf` (x2, I and Q): a tail-less pseudo-differential Gilbert cell. Gm = 16u/0.13u (ng=8) with 100 ohm rppd degeneration,
  about 0.95 mA per side. Switches are 16u/0.13u. PMOS bleeders (32u/0.5u) take about 0.4 mA per side, and the load is 900 ohm rppd.
  The IF1 pole limits the load: at 1000-1100 ohm there was no more gain.
- `lo1_polarity_switch`: 4 transmission gates (NMOS 4u, PMOS 8u) on the Q path. (S1,S2)=(H,L) passes Q straight (2.4 GHz band).
  (L,H) swaps Q p/n (5.7 GHz band). The I path has the same TG pair, one tied on and one tied off, so delay and loading match.
- `mixer_if` (x4): degenerated Gm of 8u with 200 ohm (about 0.33 mA per side), switches 6u. It has no load of its own.
  Double quadrature: I2 = I1*LO2I + Q1*LO2Q, Q2 = Q1*LO2I - I1*LO2Q. The cores sum in current mode on the shared loads.
- `if2_load`: 2.5 k rppd plus a PMOS source (120u/0.5u, biased from the low-density `vpb2`) on each IF2 node.
  The sources carry most of the DC. Because of this, the switches are not starved, which matters: bleeding at the stage-2
  switch sources starved them and clipped (IM3). The low Vdsat keeps the sources saturated under the IF2 swing.
- `ppf`: 4 sections, phase order ip, qp, in, qn. Each output takes R from its own phase and C from the next phase.
  - R, with impedance rising along the chain: 4.5 k, 5.25 k, 6.0 k, 6.75 k (rppd, w=2u).
  - C: 2.53, 1.44, 0.86, 0.51 pF (cmim).
  - Poles: 14, 21, 31 and 46 MHz.
  - Ideal-element IRR is at least 57 dB over 15-45 MHz.
  - Transimpedance: scaling the sections up from 3 k to 4.5 k, and the load from 2 k to 2.5 k, gained about 4 dB.

Hand numbers:
- rppd is about 258.6 ohm/sq + 68 ohm*um/w.
- cmim is about 1.50 fF/um^2 + 0.04 fF/um of perimeter. Both were calibrated in `build/design/cal.sp`.

## Bench
- Bench conventions are as in the brief. ALO = **0.4 V peak** for both LOs.
- `tran 0.1n 350n 150n 10p`, then `linearize`, then a DFT of a 2000-point (200 ns) window at each tone.
- Scripts are in `build/design/`:
  - `bench.py`: the deck generator.
  - `verify.py`: gives the table below, `verify_tt.txt`.
  - `ip3.py`: two-tone test at 30 and 35 MHz IF, -25 dBm per tone; IIP3 = Pin + (Pfund - Pim3)/2.
- Small-signal tests use Voc = 20 mV.

## Measured, typical (tt, 27 C, 1.2 V)
- Supply current is 7.0 mA from vdd plus 0.1 mA iref, **7.1 mA** in total (DC operating point, `opfinal.sp`).
  Under LO drive the average current was not measured.

| band | fIF | gain | IRR1 | IRR2 | Q/I gain | Q-I phase |
|---|---|---|---|---|---|---|
| 2.4 GHz (S1,S2)=(H,L) | 15 MHz | 9.90 dB | 79 dB | 46.8 dB | 0.05 dB | -90.17 deg |
|  | 30 MHz | 7.54 dB | 90 dB | 54.5 dB | 0.00 dB | -90.11 deg |
|  | 45 MHz | 6.27 dB | 106 dB | 63.7 dB | -0.01 dB | -90.03 deg |
| 5.7 GHz (S1,S2)=(L,H) | 15 MHz | 9.06 dB | 73 dB | 45.1 dB | 0.02 dB | -90.32 deg |
|  | 30 MHz | 6.69 dB | 77 dB | 53.6 dB | -0.01 dB | -90.10 deg |
|  | 45 MHz | 5.40 dB | 80 dB | 63.6 dB | -0.01 dB | -90.00 deg |

- Band selection works: with S1/S2 flipped, the desired tone falls by 78 dB (2.4 GHz) and 89 dB (5.7 GHz).
- IIP3 (two tones at -25 dBm): -3.1 dBm in the 2.4 GHz band and -2.3 dBm in the 5.7 GHz band.
  Stage 2 and the IF2 output side set most of the IM3. In the 2.4 GHz band the first stage also adds IM3 at IF1 (about -48 dBc at -25 dBm).
- IRR1 is this high because the LOs are ideal and there is no mismatch. Expect mismatch to set it.

## Open issues / risks
- Gain at 45 MHz in the 5.7 GHz band has only 0.4 dB margin over the 5 dB spec. The aim of 9 dB is met only at 15 MHz.
  The PPF and the 0.5 pF load set the 15 to 45 MHz slope of about 3.7 dB. Changing the PPF pole placement did not help
  (ideal-element study, `ppf_explore.py`).
- IIP3 is about -3 dBm, short of the 0 dBm aim. The gain-versus-IIP3 trade was about 1:1 in every variant tried
  (more degeneration, more current, bigger load).
- The IF2 output common mode (0.80 V) is set by the difference between the Gm2 current and the PMOS source current.
  Both are mirrored from iref, but the difference is sensitive, so check it at ss/ff corners first. A weaker PMOS source
  would trade gain for robustness.
- DC-only corner check (`build/design/run/op_mos_*.sp`):

  | corner | vdd current | IF1 CM | IF2 CM | stage-2 Gm drain |
  |---|---|---|---|---|
  | ss / wcs / 85 C / 1.08 V | 5.6 mA | 0.70 V | 0.83 V | 0.29 V |
  | ff / bcs / -40 C / 1.32 V | 8.0 mA | 0.78 V | 0.85 V | 0.43 V |

  The common mode holds, but at ss with 1.08 V the IF2 PMOS sources have only about 0.25 V of Vsd (near triode), and the
  stage-2 Gm drain is low. Expect lower gain there. A possible fix is a higher vlo2 or a slightly smaller PMOS source ratio.
- Not yet simulated: AC/transient corners, Monte Carlo mismatch, NF.
