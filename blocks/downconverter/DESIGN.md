# Downconverter design notes (downconverter.spice)

Status: fourth pass (folded IF2 output stage, 2026-12-16) with the layout of the pass before it; the earlier text below is kept
as the record. See "Third pass", "Layout symmetry and the IF1 interface", "Fourth pass" and "Fifth pass" at the end for what changed and why, and
for the post-layout gain gap that is still open. The fifth pass (a current-mode cascade) was explored and not adopted;
its netlist and layout script are in `explore/current_mode/`.

Second-pass status (matching, corners, layout-ready caps; netlist of commit 05766ce): measured with the kit's own short sign-off
(typ/slow/fast, 8-sample mismatch MC; the datasheet committed in bb4298a, see "Sign-off figures"). Gain, IRR, band selection, NF and current pass at all three corners;
**IIP3 and the MC yield do not pass** (see "Sign-off figures" and "Open issues" at the end).

## Topology
The first design (netlist of commit 580e36c, 2026-12-16). Its currents and gains below come from the bench
scripts named under "Bench", which were never committed: not repeatable. The polyphase poles and the
ideal-element IRR are repeated by `tclsh bin/holif hand` on a checkout of commit 580e36c (poles 14.0, 21.0,
31.0 and 46.0 MHz; IRR2 at least 57.5 dB at 15, 20, 30, 40 and 45 MHz; run 2026-12-17).

- `bias`: iref = **100 uA** (the bench sources it from vdd into `iref`). An NMOS diode feeds a PMOS master (`vpb`, plus a second
  low-density PMOS reference `vpb2`). Transconductor gate biases come from scaled replicas: `vg1` is a 1/8 replica
  (2 um finger with 8x degeneration) at 150 uA; `vg2` is a 1/4 replica at 100 uA. Each LO common-mode level (`vlo1`, `vlo2`)
  is a switch-replica diode sitting on an rppd resistor, so it follows the switch Vth.
- Couplers: RF uses 1 pF cmim with a 5 k rppd to vg1. LO uses 0.5 pF with 5 k to vlo. IF1 into stage 2 uses 0.3 pF with 10 k to vg2.
  The RF input impedance is high, so the gate sees about Voc (+5.5 dB relative to the available voltage Voc/2).
- `mixer_rf` (x2, I and Q): a tail-less pseudo-differential Gilbert cell. Gm = 16u/0.13u (ng=8) with 70 ohm rppd degeneration (was 100 ohm, see second pass),
  about 0.95 mA per side. Switches are 16u/0.13u. PMOS bleeders (32u/0.5u) take about 0.4 mA per side, and the load is 900 ohm rppd.
  The IF1 pole limits the load: at 1000-1100 ohm there was no more gain.
- `lo1_polarity_switch`: 4 transmission gates (NMOS 4u, PMOS 8u) on the Q path. (S1,S2)=(H,L) passes Q straight (2.4 GHz band).
  (L,H) swaps Q p/n (5.7 GHz band). The I path has the same TG pair, one tied on and one tied off, so delay and loading match.
- `mixer_if` (x4): degenerated Gm of 16u (was 8u) with 200 ohm (about 0.33 mA per side), switches 6u. It has no load of its own.
  Double quadrature: I2 = I1*LO2I + Q1*LO2Q, Q2 = Q1*LO2I - I1*LO2Q. The cores sum in current mode on the shared loads.
- `if2_load`: 3.0 k rppd (was 2.5 k) plus a PMOS source (120u/0.5u, biased from the low-density `vpb2`) on each IF2 node.
  The sources carry most of the DC. Because of this, the switches are not starved, which matters: bleeding at the stage-2
  switch sources starved them and clipped (IM3). The low Vdsat keeps the sources saturated under the IF2 swing.
- `ppf`: 4 sections, phase order ip, qp, in, qn. Each output takes R from its own phase and C from the next phase.
  - R, with impedance rising along the chain: 4.5 k, 5.25 k, 6.0 k, 6.75 k (rppd, w=2u).
  - C: 2.53, 1.44, 0.86, 0.51 pF (cmim; the first two as m=2 instances of <= 30 um).
  - Poles: 14, 21, 31 and 46 MHz.
  - Ideal-element IRR is at least 57 dB over 15-45 MHz.
  - Transimpedance: scaling the sections up from 3 k to 4.5 k, and the load from 2 k to 2.5 k, gained about 4 dB.

Hand numbers:
- rppd is about 258.6 ohm/sq + 68 ohm*um/w.
- cmim is about 1.50 fF/um^2 + 0.04 fF/um of perimeter. Both were calibrated in an uncommitted script, not repeatable here.

## Bench
- Bench conventions are the specification's. ALO = **0.4 V peak** for both LOs.
- `tran 0.1n 350n 150n 10p`, then `linearize`, then a DFT of a 2000-point (200 ns) window at each tone.
- Scripts (not committed, so not repeatable here):
  - `bench.py`: the deck generator.
  - `verify.py`: gives the table below, `verify_tt.txt`.
  - `ip3.py`: two-tone test at 30 and 35 MHz IF, -25 dBm per tone; IIP3 = Pin + (Pfund - Pim3)/2.
- Small-signal tests use Voc = 20 mV.

## Measured, typical (tt, 27 C, 1.2 V) -- first design, own bench (superseded by the sign-off figures at the end)
Everything in this section and in the next comes from the uncommitted scripts under "Bench" on the netlist of
commit 580e36c: not repeatable.

- Supply current is 7.0 mA from vdd plus 0.1 mA iref, **7.1 mA** in total (DC operating point, `opfinal.sp`, an uncommitted deck).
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
  (ideal-element study, `ppf_explore.py`, never committed: not repeatable).
- IIP3 is about -3 dBm, short of the 0 dBm aim. The gain-versus-IIP3 trade was about 1:1 in every variant tried
  (more degeneration, more current, bigger load).
- The IF2 output common mode (0.80 V) is set by the difference between the Gm2 current and the PMOS source current.
  Both are mirrored from iref, but the difference is sensitive, so check it at ss/ff corners first. A weaker PMOS source
  would trade gain for robustness.
- DC-only corner check (an uncommitted script, not repeatable here):

  | corner | vdd current | IF1 CM | IF2 CM | stage-2 Gm drain |
  |---|---|---|---|---|
  | ss / wcs / 85 C / 1.08 V | 5.6 mA | 0.70 V | 0.83 V | 0.29 V |
  | ff / bcs / -40 C / 1.32 V | 8.0 mA | 0.78 V | 0.85 V | 0.43 V |

  The common mode holds, but at ss with 1.08 V the IF2 PMOS sources have only about 0.25 V of Vsd (near triode), and the
  stage-2 Gm drain is low. Expect lower gain there. A possible fix is a higher vlo2 or a slightly smaller PMOS source ratio.
- Not yet simulated: AC/transient corners, Monte Carlo mismatch, NF.


## Second pass: changes and reasons

| where | first design | now | why |
|---|---|---|---|
| `mixer_rf` XRSP/XRSN | rppd 4u x 1.28u (100 ohm) | rppd **8u x 1.90u (70 ohm)** | gain at the slow corner (+~0.9 dB); 4x the area of the old 100 ohm part for matching |
| `bias` XRR1 (vg1 replica) | 1u x 2.83u (800 ohm) | 1u x **1.90u (560 ohm)** | keeps the 8x replica ratio to the 70 ohm degeneration, so the stage-1 current is unchanged |
| `mixer_if` XMGP/XMGN | 8u/0.13u ng=4 | **16u/0.13u ng=8** | same current, higher gm/Id: +~0.5 dB at slow; half the Vth-mismatch variance |
| `bias` XMR2 (vg2 replica) | 2u/0.13u | **4u/0.13u ng=2** | stays a 1/4 replica of the new Gm2 |
| `mixer_if` XRSP/XRSN | rppd 2u x 1.28u | rppd **4u x 2.82u** (200 ohm) | 4x area, same value (matching) |
| `if2_load` XR1-4 | rppd 2u x 19.07u (2.5 k) | rppd 2u x **22.94u (3.0 k)** | gain at slow (+~0.4 dB). Output CM 0.71/0.75/0.74 V at typ/slow/fast (DC op) |
| `ppf_section1` XC1-4 | cmim 40.98u square | **28.95u square, m=2** | cap_cmim w, l <= 30 um for layout (TopMetal1 slot rule); same area within 0.1 % (perimeter corrected) |
| `ppf_section2` XC1-4 | cmim 30.97u square | **21.87u square, m=2** | same reason |

The gains in the "why" column and the output common modes come from runs of uncommitted scripts on the
netlists before and after commit 05766ce (2026-12-16): not repeatable.

Everything else, all subckt names, instance names (ppf_section1 XR1, mixer_rf XMGP) and pins are unchanged.
All cap_cmim instances are now <= 28.95 um; the smallest rppd width is 1 um.

DC operating points with the new netlist (an uncommitted script, not repeatable here, LOs at DC):

| corner | vdd current | stage-1 IF1 CM | stage-1 Gm drain | stage-2 Gm drain | IF2 CM |
|---|---|---|---|---|---|
| typ | 7.09 mA | 0.69 V | 0.37 V | 0.36 V | 0.71 V |
| slow | 5.82 mA | 0.67 V | 0.31 V | 0.28 V | 0.75 V |
| fast | 8.09 mA | 0.77 V | 0.43 V | 0.42 V | 0.74 V |

## Sign-off figures (kit, `tclsh bin/holif signoff --form short --layout no --mc 8 --corners typ,slow,fast`)

Worst over both bands and the bench's IF points. The run's datasheet is committed in bb4298a (2026-12-16,
netlist of commit 05766ce); the command above on a checkout of bb4298a repeats the run.

| row | limit | typ | slow | fast | verdict |
|---|---|---|---|---|---|
| current (mA) | <= 12 | 7.46 | 6.24 | 8.43 | pass |
| gain (dB) | >= 5 | 6.76 | 5.80 | 7.96 | pass (0.8 dB margin at slow, 5.7 GHz band, 45 MHz) |
| IRR1 (dB) | >= 35 | 53.8 | 54.6 | 53.4 | pass |
| IRR2 (dB) | >= 35 | 56.5 | 56.5 | 52.3 | pass |
| band selection (dB) | >= 35 | 59.9 | 61.1 | 59.0 | pass |
| IIP3 (dBm) | >= -5 | -6.8 | -5.4 | -8.7 | **FAIL** (2.4 GHz band worst; 5.7 GHz band -5.0/-4.2/-7.3) |
| P1dB (dBm) | info | -21.7 | -14.5 | -27.8 | |
| SSB NF (dB) | <= 20 | 17.0 | 18.7 | 14.7 | pass |
| MC yield (worst IRR >= 30 dB) | >= 90 % | 50 % (4/8), mean 29.2 dB, sigma 6.2 dB, worst 18.2 dB | | | **FAIL** |

Note: the kit's datasheet writer stopped on this run with `expected floating-point number but got ""`
(lib/holif/signoff.tcl, per-corner detail: IRR entries of slow/fast have no floor, only the first corner
runs the floor). The committed page was written from the run's figures by the kit's own rows/datasheet
procedures, called from an uncommitted script that filled the slow/fast floors with the typical floor (what
irr_figures says the sign-off intends). Commit bb4298a fixed the writer (per-corner detail no longer needs a
floor at every corner), so on that commit the command writes the page itself.

## What limits the Monte Carlo IRR (measured, an uncommitted script, not repeatable here; netlists of commits 580e36c and 05766ce)

Runs with the kit's tone/MC plan, at tmax 20 ps for speed (seeds 1..6, not the sign-off's 1000..1007):

| netlist, mismatch enabled in | worst IRR per seed |
|---|---|
| first design, everything | 22.7, 28.9, 29.1, 26.7, 22.1, 28.9 (mean 26.4 dB) |
| only the LO1 polarity switch TGs | 49.6, 49.1 |
| only `mixer_rf` | 54.4, 41.4 |
| only `mixer_if` | 23.3, 20.6 |
| only PPF, IF2 load, couplers, bias | 42.5, 52.1 |
| only `mixer_if` Gm / switches / degeneration (seed 1) | 47.5 / **25.2** / 52.3 |
| only `mixer_if` switches, seed 1, RF at -62 dBm instead of -50 | 13.6 (12 dB worse: the image-bin content does not scale with the input) |
| only `mixer_if` switches, seed 1, tsettle 560 ns instead of 160 ns | **53.7** |

So the MC "IRR" of this block is set by a start-up transient, not by image rejection: the stage-2 switch
Vth mismatch gives a differential DC offset at the IF2 nodes that is different with the LO at rest (the
operating point the transient starts from) and with the LO running. The step goes into the polyphase,
whose slowest mode is about 90 ns (passive test an uncommitted script, not repeatable here: a 10 uA differential step still has
21 % left at 160 ns and 8 % at 250 ns, independent of the filter's impedance level). The decaying offset
inside the 200 ns window leaks into the 15-45 MHz bins (most at the lowest IF point). With the window moved
to 560 ns the same sample reads 53.7 dB instead of 25.2 dB.

Sizing helps only slowly (the same uncommitted script): stage-2 switches 12u/0.26u gave worst IRR 30.9/35.0 dB (seeds 1/2, vs 22.7/28.9),
16u/0.35u gave 33.6/37.2 dB, but both lost 1-1.5 dB of gain at the slow corner (switch capacitance at the
1.62 GHz IF1), which the gain row cannot afford. Those switch sizes are not in the netlist.

## Open issues

Figures from the sign-off above (the datasheet committed in bb4298a) unless marked otherwise.

1. **MC yield (50 %)**: limited by the start-up transient above. Either the bench settles longer (or subtracts
   a per-sample no-RF run on the image bins, as the typical floor run does), which is a bench/kit decision, or
   the design needs an offset-free IF2 DC path or a faster polyphase DC mode. Not solved by sizing within the gain margin.
2. **IIP3 -8.7 dBm at fast** (-6.8 typ): the second stage's input sets it (P1dB -28 dBm at fast). This pass traded
   IIP3 for slow-corner gain (less stage-1 degeneration, wider Gm2, larger load); the gain spread from slow to fast is
   ~2.2 dB and IIP3 follows it. Needs a Gm2 with more linear range (more degeneration with more current, the current
   budget has 3.5 mA left) or a gain-controlled/constant-gm bias so fast does not run hotter.
3. Slow gain margin 0.8 dB (aim 1 dB).
4. The bias PMOS mirrors feeding the replicas (XMP1-XMP4, 0.5 um L from `vpb`) are near triode at ss/1.08 V.
   Moving them to the low-density `vpb2` reference raised the currents but pushed the stage-1 switches
   towards triode (IF1 CM 0.58 V at slow, an uncommitted operating-point script: not repeatable) and lost gain, so it was not kept.

### Where the IIP3 went (fast corner, 2.4 GHz band, kit two-tone bench, an uncommitted script, not repeatable here)

| netlist | IIP3 | P1dB |
|---|---|---|
| first design | -4.7 dBm | -14.6 dBm |
| this netlist | -8.7 dBm | -27.8 dBm |
| this netlist, IF2 load back to 2.5 k | -6.6 dBm | -21.1 dBm |
| this netlist, stage-1 degeneration back to 100 ohm | -7.6 dBm | -23.9 dBm |
| this netlist, Gm2 back to 8u | -8.2 dBm | -26.4 dBm |

The three gain changes each cost IIP3 at fast, the 3 k load most. Even the first design had only 0.3 dB of IIP3
margin at fast while failing gain at slow: the slow-to-fast gain spread (~2.2 dB here) is the underlying problem.
Next step: a bias that holds the gain flat over corners (e.g. Gm2 current from a gm-constant reference, or a
load/bleeder ratio that tracks), then spend the recovered fast-corner IIP3 on linearity.


## Third pass (2026-12-16): parasitics, headroom, the Monte Carlo bench

### The Monte Carlo "IRR" was a bench transient: fixed in the bench
The tone bench now takes each phasor from a joint least-squares fit over the window: the tones
on every measured bin plus Legendre polynomials up to order 4 (`detrend`, lib/holif/bench.tcl).
The fit removes the start-up offset that decays through the polyphase filter. It returns
on-grid tones exactly: clean-run gains agree with the plain DFT within 0.01 dB. Seed 1000
reads 41.1 dB with the fit at a 120 ns settle and 41.7 dB with the plain DFT at 560 ns; the
plain DFT at 120 ns read about 15 dB. A 20-sample run (seeds 1000-1019, second-pass netlist)
gave a 95 % yield, mean 41.4 dB, sigma 5.6 dB, worst 29.1 dB (seed 1008, IRR2). That sample
reads the same with a long window, so it is real image rejection. Short settle: 160 -> 120 ns.
These figures are the ones commit 1d2ab11 (2026-12-16) records in its message; the command of the
20-sample run was not recorded, so that run is not repeatable as written. The test bench-17
(`tclsh tests/all.tcl -file bench.test -match bench-17`) repeats the seed-1000 comparison of the fit
against a plain DFT on the netlist of the day, with the plain DFT after 1 us.

### Headroom of the switches set the IIP3
Probing the two-tone run stage by stage (fast corner, -30 dBm per tone; an uncommitted probe script on
the netlist before commit 305dd69: not repeatable) put IM3 at -61 dBc at
IF1 but -41 dBc at the IF2 node. The stage-2 switches had only 0.155 V of Vds
(oip 0.67 V, xm2a.xp 0.515 V), and the stage-1 switches 0.18 V. The LO common-mode replicas
set that split. Shorter replica resistors (LO1 44u -> 15u, LO2 46u -> 22u) move 0.1-0.15 V
from the transconductors, which had room, to the switches. Gm2 degeneration went from 200 to
250 ohm.

Two-tone sweep of these knobs (schematic, low band, -30 dBm per tone; gain at -50 dBm; an uncommitted
sweep script, 2026-12-16, whose "this netlist" row commit 305dd69 records in its message: not repeatable):

| netlist | IIP3 typ/fast/slow (dBm) | gain low 30 MHz typ/fast/slow (dB) | gain high 45 MHz slow (dB) |
|---|---|---|---|
| second pass + 2 pF RF / 1 pF IF1 couplers | -7.8 / -9.6 / -5.8 | 9.9 / 11.2 / 8.9 | 6.6 |
| LO2 replica 22u | -5.9 / -5.8 / -5.5 | 10.8 / 12.5 / 8.9 | 6.6 |
| + LO1 replica 15u, Gm2 250 ohm (this netlist) | -5.0 / -4.7 / -4.8 | 9.4 / 10.9 / 7.5 | 5.5 |
| LO1 10u, Gm2 250 ohm | -4.5 / -4.2 / -4.5 | 8.6 / 10.0 / 6.9 | 4.9 |

IIP3 and slow-corner gain trade about 1:1 over every knob tried: degeneration, LO
common modes, Gm1 current (+1 mA gained nothing), and stage-2 switch width (12u was worse).
This netlist sits on both limits with almost no margin. That is the open design problem, not a
settled result.

### Layout parasitics (the post-layout gain)
Extractions of the layouts of commits 0624fcc and 3f5a6ed (2026-12-16) read by uncommitted probe scripts
(the two commits' messages record the gain figures): not repeatable.
- The first layout routed every net that spans rows through a spine column at the far right.
  That put 120-240 fF on the LO1, IF1 and LO2 gate nets and lost about 18 dB after extraction.
  Now the HF chain sits in one row in signal order, in one group per LO1 phase.
  The polarity switch is split into two identical halves, one beside each first mixer.
  MOS fingers are strapped on Metal4 with one riser per net: per-finger risers had put 30-45 fF
  from drain to source in the mixer cells. Internal nets carry their netlist names, so probes
  of the extracted netlist find them.
- The LO1 pass switch is a single PMOS. At the 1.04 V LO1 common mode the NMOS of the old
  transmission gate was off and only added capacitance.
- Couplers were sized against the extracted node capacitance: LO 0.5 -> 1 pF, RF 1 -> 2 pF,
  IF1 0.3 -> 1 pF.
- What the extracted netlist loses (typical, low band 30 MHz, netlist and layout of commit 3f5a6ed, before the IIP3 change; from an uncommitted script, not repeatable here with
  the capacitors split by kind): extracted devices alone cost -1.1 dB, capacitance to
  ground -6.4 dB, coupling capacitance -1.5 dB.
- Stage by stage (probe of both views): RF gate -2.2 dB, LO1 gate swing -3.2 dB (costs
  about 1 dB of gain), IF1 -3.7 dB through stage 1 (the 900 ohm load with ~65 fF of wiring
  per node), IF1 coupler -0.6 dB, stage 2 -0.7 dB.
- HF gate and IF1 nets carry 55-75 fF each. Removing the vss shields, or widening or
  narrowing the track pitch, changed this by less than 10 %. The floor is in the cells: the
  mixer_rf output alone carries 30 fF, and each coupler terminal 10-14 fF.

**Open**: post-layout gain is about 1 dB (low band) and -3 dB (high band) at typical (layout of commit
3f5a6ed, the same probe), against 5 dB required. Closing it takes a lower-impedance IF1 interface, not layout tweaks:
either a lower first-stage load with the gain moved to the 30 MHz side (stage-2 current plus
an IF2 common-mode loop), or a DC-coupled stage 2 with its bias taken from the stage-1
common mode. Both are a fourth pass.

## Layout symmetry and the IF1 interface (2026-12-16; measured, typical)

### What the extraction showed
A probe of every HF node in both views (an uncommitted script, not repeatable here) found three layout errors that
cost image rejection and gain; none of them was in the cells:
- **Pins at the far end.** Every port of the top cell was a spine in the column right of all rows,
  so the RF and LO inputs ran the whole row to it: 140-220 fF per pin on the source side (the
  bench's 50/100 ohm), and LO1 I and Q pins of unequal length (201 against 139 fF). That was the
  3.6 deg LO1 phase error behind the post-layout IRR1 of 27 dB.
- **Pins of one LO1 pass device side by side.** With the pins on the top edge, the ap and gp pins
  of one pass device ran up the channel together (12 fF). In the crossed setting (5.7 GHz band) the
  Q mixer gate then saw its opposite LO phase through that capacitance, and lagged the straight
  I path by 14 deg.
- **I and Q nets on different channel levels.** One track level per net put the Q group's
  nets higher than the I group's: 5-7 fF more per net, 0.35 dB and 1.2 deg of IF1 I/Q error.

Changes in the layout library (flow/README.md): edge pins above a terminal, one signal pin per
LO1 pass device (`pinat`), left-edge track packing, and matched groups whose shared nets reserve
their level over each group whole. Results after extraction (layout of commit 6081a8f, 2026-12-16, read by
the same uncommitted probe, not repeatable; commit 6081a8f records them in its message; the area is that of
`tclsh flow/signoff_layout.tcl blocks/downconverter` and of the datasheet of commit f10fc00):

| | before | after |
|---|---|---|
| LO1 I/Q phase at the mixer gates, low / high band | 3.6 / 14 deg (edge pins, no `pinat`) | 0.0 / 1.0 deg |
| IF1 I/Q amplitude | 0.35 dB | 0.02 dB |
| twin nets (g1ip/g1qp, i1n/q1n, gi1p/gq1p) | up to 7 fF apart | within 0.3 fF |
| gain, typ, low 30 MHz / high 45 MHz | -1.35 / -5.86 dB | +1.23 / -2.12 dB |
| gain, slow, low / high | - | -1.12 / -4.93 dB |
| area | 0.97 mm2 | 0.61 mm2 |

The remaining 1.0 deg in the high band is the crossed path itself: its pass devices sit at other
positions in the switch cell than the straight ones.

### Where the rest of the gain goes
Dropping the extracted capacitance of one net group at a time (an uncommitted script, not repeatable here,
typical, gain recovered low / high band): IF1 stage-1 outputs 1.7 / 1.9 dB, IF1 at the stage-2
gates 1.8 / 1.7 dB, mixer_rf switch-source nodes 0.8 / 1.4 dB, RF gate 0.6 / 0.9 dB, LO1 gates
0.7 / 0.6 dB, IF2 nodes 0.3 / 0.5 dB, LO1 coupler nodes 0.4 / 0.3 dB, LO2 gates 0.2 / 0.2 dB.
All wiring together is about 6.5 dB; the rest of the 8-9.6 dB gap comes with the extracted
devices. The IF1 node (900 ohm against the stage-1 drains, both coupler terminals, the Gm2 gates
and ~100 fF of wiring) is the largest item. Of the cells alone, the if1_coupler's gate-side
terminal carries 13.7 fF and the mixer_if gate 4.5 fF.

Tried and rejected: stage-1 switches 8u instead of 16u (less LO1 load): -1.1 dB before and after
extraction (an uncommitted variant: not repeatable).

**Open (fourth design pass)**: post-layout gain needs about +10 dB at slow. Removing every
extracted wiring capacitance would recover only about 6.5 dB, so the schematic itself needs gain
margin that it cannot take from IIP3 (the trade is 1:1). That points to a new IF1 interface: a
DC-coupled stage 2, with no IF1 coupler and its bias taken from the stage-1 common mode, or a
lower-impedance stage-1 load with the gain moved to 30 MHz behind a stage-2 linearity fix.

### The other corners (schematic, short-form settings, 2026-12-16)
`tclsh bin/holif signoff --form short --corners sf,fs,typ_hot,typ_cold --layout no` on the third-pass netlist
(as of commit 08b90e3; recorded in commit d7c1ab0, 2026-12-16; the run's datasheet was not committed), sf / fs / typ_hot / typ_cold:
gain 7.25 / 6.89 / 5.50 / 8.17 dB, NF 16.7 / 17.1 / 19.0 / 14.9 dB, current 6.9-7.0 mA, IRR1/IRR2 and band
selection pass; IIP3 -4.76 / **-5.31** / -4.55 / **-5.74 dBm**: the headroom trade fails at fast NMOS
and at -40 C, where the switches' Vds shrinks further. The IIP3 margin is the second reason for a
fourth pass.

## Fourth pass (2026-12-16): a folded IF2 output stage

### What limited IIP3, measured
A probe of the fast-corner two-tone run (low band, -30 dBm per tone; an uncommitted script on the
third-pass netlist: not repeatable) read the IM3 of every
stage from the saved waveforms (DFT of each differential node at its own tone frequencies):
IF1 -59.5 dBc, stage-2 transconductor drains -63 dBc, IF2 node -48.5 dBc. The distortion
was made at the stage-2 switches, whose drains were the IF2 node itself: 0.15-0.18 V of Vds,
less at fast NMOS and at -40 C, where IIP3 failed (-5.31 dBm at fs, -5.74 dBm at typ_cold: the run of
"The other corners").

### The change (`if2_load`, `bias`)
Netlist of commit a527eed (2026-12-16). Its operating points below are from the design runs of an
uncommitted script: not repeatable as written; `tclsh reports/bias/bias.tcl` prints today's branch
currents at every corner (reports/bias/bias.md).
- The four mixer_if cores now drive folding nodes (`fip fin fqp fqn`): a PMOS source
  (260u/0.5u from the low-density `vpb2`, ~0.85 mA) and a PMOS common-gate device
  (32u/0.13u) that hands the IF2 current to the output node. The switch drains sit near
  0.9 V (0.86 V at ss/1.08 V) and swing only the common gate's 1/gm.
- The common-gate bias `vcg` is a 1/4 PMOS replica (8u, 50 uA) under 35u of rppd from vdd,
  so the folding nodes track vdd and the sources keep ~0.22 V or more of Vsd at ss/1.08 V.
- Output node: 7.8 k rppd from each phase to a star node `cm` (the average of the four
  phases, quiet for the balanced signal) and a 32u/1u NMOS sink whose gate is that star.
  No DC flows in the resistors; the output common mode is the sink's Vgs (0.48-0.59 V)
  instead of the difference of two mirrored currents, which the third pass depended on.
- 0.5 pF cmim on each folding node: the switches' LO2-rate current no longer passes through
  the common gate (fold IM3 -45 against -43 dBc in the probe).

### Variants tried (schematic, kit short-form benches, an uncommitted script, not repeatable here)

| variant | gain typ/slow/fast (dB) | IIP3 typ/slow/fast (dBm) | note |
|---|---|---|---|
| third pass (the datasheet of commit f10fc00) | 7.02 / 5.09 / 8.42 | -4.94 / -2.69 / -4.34 | fs -5.31, typ_cold -5.74 |
| fold, 16u/0.13 CG, 5.2 k, fold at 0.97 V | 7.11 / 3.59 / 8.85 | -3.08 / -0.23 / -4.80 | sources in triode at ss |
| fold at 0.82 V (replica resistor 55u) | 7.87 / 4.71 / 9.34 | -3.12 / -1.64 / -4.13 | |
| + LO2 common mode up (XRR4 40u) | 8.11 / 5.10 / 9.57 | -3.34 / -1.45 / -5.46 | worse at fast |
| + 7.8 k load | 8.52 / 5.30 / 10.03 | -3.14 / -1.72 / -4.15 | load not the IIP3 limit |
| 12 k load, polyphase at 13 k flat | 8.79 / 4.20 / 10.72 | -5.16 / -5.20 / -5.17 | see below |
| as above, 64u/3u sinks | 9.48 / 4.53 / 11.49 | -6.51 / -7.36 / -5.90 | |
| 7.8 k, 0.37 mA CG (16u), fold caps | 7.63 / 2.73 / 9.49 | -2.45 / -0.03 / -2.95 | CG Vsg too large at ss |
| **this netlist** (32u CG, replica 35u) | **8.72 / 5.71 / 10.13** | **-2.74 / -3.24 / -2.85** | all 7 corners below; the datasheet of commit c0b30b0 reads the same |

This netlist at the four other corners (sf / fs / typ_hot / typ_cold; the same uncommitted script,
summed up in commit a527eed's message: not repeatable as written): gain 8.93 / 8.59 /
7.27 / 9.77 dB, IIP3 -3.30 / -2.25 / -2.16 / -3.89 dBm, IRR1 >= 47.5 dB, IRR2 >= 48.1 dB.

A higher-impedance polyphase (13 k flat, 0.87-0.27 pF) with a 12 k load was worth +5.9 dB
of transimpedance in an ideal-element model (an uncommitted script, not repeatable here), but in the circuit it
gave +0.3 dB: the output node then swings 150 mV per tone, the sinks' and common gates'
output resistance shunts the load, and IIP3 fell to -5.2 dBm with P1dB at -24 dBm. The
passive polyphase needs its input node to swing 3-4x the output, so gain taken at the
output node costs the node's linearity; that is the limit of a buffer-less passive IF2.

### What the pass does not fix
The post-layout gain. The HF-side losses of the extraction (RF gate, LO1 drive, IF1 node:
about 10 dB together, "Layout symmetry and the IF1 interface") are unchanged by an IF2-side stage. Closing them needs a
lower-capacitance IF1 interface or gain after the polyphase (an output buffer, which the
1.08 V supply leaves no headroom for at the output common mode this stage sets).

### NF of the fourth pass (measured 2026-12-16, not fixed)
The fourth pass was adopted (commit a527eed) on its gain and IIP3 alone. The short sign-off of that
pass (`tclsh bin/holif signoff --form short`, a CI run of 2026-12-16 before commit 104cfb0 whose datasheet was
not committed; the datasheet of commit c0b30b0, the same command at 19:11 UTC, reads 18.64 / 21.24 / 16.54 dB)
measures its SSB NF at 18.65 / **21.24** / 16.51 dB (high band): it
fails at slow, where the gain is lowest and the devices hottest (the third pass read 16.9 / 19.1 /
14.7 dB: the datasheet of commit f10fc00). A `.noise` breakdown of the static bench at slow (an uncommitted
script, not repeatable here; contributions to the IF2 I output):
folding sources XMB1-4 ~37 %, the last polyphase section's series resistors (XR1, XR3 of section 4)
~30 %, the output sinks ~10 %, the stage-2 switches ~15 %. Variants tried (schematic, kit benches;
an uncommitted script, not repeatable here):

| variant | gain slow (dB) | NF slow / typ_hot (dB) | IIP3 worst (dBm, corner) |
|---|---|---|---|
| fourth pass | 5.71 | 21.24 / 20.45 | -3.89 (typ_cold, a run of 2026-12-16 on commit 104cfb0 whose command was not recorded) |
| folding sources 68u from vpb (higher density, 0.85 mA) | 6.00 | 20.12 / - | -3.42 (slow only run) |
| + sinks 16u/1u | 6.00 | 19.98 / 19.20 | **-6.36 (fast)**, -5.45 (typ_cold) |
| + last polyphase section 4.5 k / 0.77 pF | 5.61 | 19.96 / - | -3.42 (slow only run) |
| folding sources 68u with 100 ohm degeneration | 5.50-5.94 | 19.5-19.8 / - | **-5.1 to -5.2 (slow)** |
| folding sources 86u from vpb (1.08 mA) | **4.83** | 21.18 / - | -3.86 |
| 68u sources, sinks 16u, common gates 64u | 6.67 | 19.77 / - | **-6.50 (fast)**, -5.36 (typ_cold) |
| common gates 64u alone | 6.59 | 20.96 / 20.46 | -4.23 (slow) |

Every change that lowered the output noise at slow either cost IIP3 at the fast and cold corners
(less common-gate current, or more gain where the output node already swings most) or pushed the
folding sources into triode at 1.08 V. The netlist stays the fourth pass; NF at slow is a known
failure of the schematic (listed in tests/cases/unmet.tcl) until a bias that flattens the gain over
temperature (the fast/cold corners run 4.5 dB above slow) frees the trade.

### Post-layout IRR1 of the fourth pass (measured 2026-12-16)
After extraction IRR1 reads 43.9-46.2 dB in the low band but 33.9-37.0 dB in the high band (slow
worst; the datasheet of commit c0b30b0, `tclsh bin/holif signoff --form short`), flat over IF: a constant I/Q error. LO1 at the first-mixer gates of the extracted netlist,
LOs alone (an uncommitted script, not repeatable here): Q-I phase 89.99 / 90.07 deg (typ / slow) in the low band but
88.92 / 88.69 deg in the high band; amplitudes within 0.03 dB; at the coupler outputs (a1*) the error
is 0.14-0.20 deg in both bands. The crossed path of the polarity switch (XT3/XT4, used by Q in the
high band) adds 1.1-1.3 deg that the straight path (XT1/XT2, used by I in both bands) does not: the
"1.0 deg" that the layout pass left open. 1.3 deg alone limits IRR1 to ~39 dB (by hand: `holif::irr::hartley 0 1.3` gives 38.9 dB); where the rest of the gap (to 33.9 dB) comes from is not
measured yet (the IF1 and stage-2 paths of the high band are the candidates). A fix has to make the crossed path's wiring equal to the straight one's inside the switch
cell (the band can be chosen by crossing I instead of Q, but one path is always crossed).
The extracted coupling shows where (the C extraction of the layout of commit 104cfb0, read by the same
uncommitted probe: not repeatable): each gate node couples ~7 fF to both coupler outputs (the
pass devices' finger and strap wiring), and the opposite-phase coupling that a node sees is
7.10 / 6.68 fF (g1qp / g1qn) when the straight devices drive it but 7.55 / 7.94 fF when the crossed
ones do; the I half, always straight, sees 7.10 / 6.68 fF.
Tried in layout only (an uncommitted script, not repeatable here, C extraction, LOs alone, typ): the device order inside the
switch cell moves the high-band error by at most 0.2 deg (12 orders); the choice of which device
carries each edge pin sets its sign (pins on the straight devices' inputs: -0.9 to -1.1 deg; pins on
the crossed devices' inputs: +0.7 to +1.0 deg); different pin choices for the I and Q halves put
2.2 deg between their straight paths.

**Fix (adopted):** each LO1 phase pair now drives two switch cells in parallel, one of each pinning
(`lo1_polarity_switch` and its twin `lo1_polarity_switch_b`, pass devices 8u instead of 16u, so
each path is 16u as before; commit 67cd630). The two opposite errors cancel: LO1 I/Q phase at the mixer gates
after extraction 90.10 / 90.23 deg (typ / slow, low band) and 89.86 / 89.73 deg (high band);
amplitudes within 0.01 dB (the uncommitted probe above: not repeatable). After extraction IRR1 reads
41.6-45.5 dB at typical and 39.0-41.8 dB at
slow (was 33.9 dB), IRR2 is unchanged (39.1-48.5 dB) (the datasheet of commit eee7900: `tclsh bin/holif
signoff --form short` on commit 67cd630). The cost: the longer LO1 wiring lowers the LO1
swing at the gates by 0.9 dB (the same probe) and the post-layout gain by about 0.5 dB (the datasheets of
c0b30b0 and eee7900); the area grows to 0.547 mm2 (`tclsh flow/signoff_layout.tcl blocks/downconverter`).
The schematic is electrically the same (two 8u devices for one 16u).

## Fifth pass (2026-12-16): a current-mode cascade, explored and not adopted

### The idea
The layout pass and the fourth pass put most of the post-layout loss on the 1.65 GHz IF1 node (a 900 ohm load with the
wiring of the IF1 couplers and the stage-2 gates). A current-mode cascade has no IF1 voltage node:
each first mixer is two identical halves (Gm pair + NMOS LO1 quad) whose IF1 currents go straight
into the sources of a PMOS LO2 quad; a PMOS source on each IF1 node supplies the stage-1 current
plus the quad's bias (I_q), and the quads' drains sum in current on the IF2 nodes (NMOS sinks whose
gate is the star of the load resistors). The LO2 quad is PMOS because an NMOS quad stacked on the
first stage would need its LO2 common mode near 1.15 V, above the 1.08 V slow-corner supply.
Netlist: `explore/current_mode/downconverter.spice` (variant "pb" below); layout:
`explore/current_mode/layout/build.tcl`. To run it: copy `spec.tcl` and that netlist into a folder
under build/ and give that folder as `--block` (and as the block folder of flow/signoff_layout.tcl,
with the layout script in its `layout/`).

### Schematic, kit benches (short-form settings; gain = worst of both bands over 15-45 MHz)

Only variant "pb" is committed (the netlist above); the other rows' netlists were not: not repeatable.
The pb rows here and the layout figures below were recorded on commit 104cfb0 (2026-12-16); the
procedure above repeats them on a checkout of that commit, whose benches read the gain against half the
source's open-circuit voltage (about 5.7 dB above today's gain from the pins, "The figures read as issue
13 asks").

| variant | gain typ / slow / fast (dB) | IIP3 typ / slow / fast (dBm) | current typ (mA) |
|---|---|---|---|
| first sizing (Gm 12u, 0.57 mA per side) | 3.56 / -0.29 / 5.65 | - | 8.19 |
| Gm 24u (gm/Id 5 -> ~9 at 0.72 mA), sink 96u/1u, quad 32u | 5.73 / 2.81 / - | -3.88 / -5.05 / -2.94 | 8.32 |
| + X node 0.12 V higher, LO1 common mode up (quad Vsd 0.17 -> 0.29 V at slow) | 5.62 / 3.45 / 6.43 | - | 9.07 |
| + polyphase 9-12 k, load 2 x 15.6 k ("pb") | 6.80 / - / - | - | 9.07 |
| + load 2 x 31 k | 7.27 / - / - | -5.52 / -8.57 / -8.55 | 9.07 |

Raising the IF2 transimpedance buys gain only with IIP3, as in the fourth pass: the IF2 node then
swings the PMOS quads' drains. A stage-by-stage probe (typical, low band, 30 MHz, phasors per
volt of available source voltage; an uncommitted script, not repeatable here on a copy with 0 V probes) put the
losses at: gate 0.92 Voc, Gm 3.6 mS differential, stage-1 commutation 84 % of 2/pi, and the IF1
node: only 60 % of the IF1 current enters the PMOS quad (437 ohm input against ~150 fF on the node:
quad gates and sources, the PMOS source's drain, the LO1 switch drains). More I_q or a narrower quad
did not help (-0.4 to -1.8 dB): the Gm current is the stronger lever, and the 12 mA budget (fast
corner ~10 % above typical) leaves little of it.

### After layout (variant pb)
The layout library drew it unchanged in style (one HF row, couplers, groups per LO1 phase); two
netlist changes were needed for the flow: mixer_rf lost its unused vdd port (netgen sees a
disconnected port) and mixer_if gained vss (the rppd substrate terminal belongs on vss; a cell
without vss gets vdd shields, which met the parent's vss shields). DRC 0 in both decks, LVS clean in
both tools, 0.511 mm2 (`tclsh flow/signoff_layout.tcl` on the copied folder). After C extraction, typical: gain 5.47 / 1.54 / -0.93 dB (low band, 15 / 30 /
45 MHz) and 3.94 / -0.01 / -2.50 dB (high band), against 12.50 / 9.32 / 7.53 and 11.64 / 8.46 / 6.66
on the schematic; slow -6.0 dB worst; IRR2 34.8 dB (fail). The IF1 node no longer costs much, but
the IF2 nodes do: each of oip/oin/oqp/oqn sums two quads, one in the I group and one in the Q group of
the row, so it spans half the 1.6 mm row and carries 435-544 fF (unequal, hence IRR2). At 45 MHz that
is ~7 k against a 7.8-15.6 k load.

### Conclusion
Both topologies lose 7-10 dB to the wiring of this floorplan: whichever node carries the signal
between the groups of the one-row layout (IF1 in the fourth pass, IF2 here) is hundreds of um long.
The current-mode cascade is no better after layout and worse in IIP3, so the signed-off netlist stays
the fourth pass. Closing the post-layout gap needs a compact 2-D floorplan: HF nets of tens of um,
which the layout library cannot draw yet (nets between rows go through a spine column at the right
edge, so every HF net has to stay inside one row).

## The figures read as issue 13 asks (2026-12-17; no circuit change)

The netlist and the layout did not change; the benches did (README, "How the figures are read").
What moved, on the same circuit (the datasheet of commit b29e51d, from `tclsh bin/holif signoff --form short`
of 2026-12-17 04:55 UTC, against the datasheet of commit ddb4432):

- **Gain from the pins.** The input is not matched: at typical about 852 - j2218 ohm at 2.4 GHz and
  400 - j875 ohm at 5.7 GHz (differential), so the gates see 0.96-0.98 of the source's open-circuit
  voltage and the old reading (against half of it) was 5.6-5.9 dB above the gain from the pins.  The
  worst pin gain is 3.09 / 0.06 / 4.47 dB at typ / slow / fast and -6.47 / -10.17 / -4.37 dB after
  extraction: the gain row fails in every column.  The block was sized to a reading that flattered it
  by the input's mismatch; a design pass that either matches the input (and adds S11 as a row) or
  finds about 5 dB of real gain belongs to issue 16.
- **IIP3**, referred to the pin voltage as power into 100 ohm, settled (LOs raised from zero, tones
  over 280 ns, window at 300 ns) and checked for its slopes: 0.73 / 2.71 dBm at slow / fast
  (`reports/settle/settle.md`: `tclsh reports/settle/settle.tcl` on commit e00cf97), 2.38 dBm at typ
  (120 ns settle; the datasheet of commit b29e51d), fundamental slopes 0.93-0.99,
  IM3 slopes 2.89-3.16.  Against the available power the same
  runs read about 5.7 dB lower (slow: about -5.0 dBm); the settled figure quoted in issue 13 for slow
  (-5.17 dBm against the available power, 300 ns; measured outside the repository, not repeatable here,
  and the same as the kit's own reading in "IIP3 against the available source power") agrees with that
  within 0.2 dB.
- **IRR over the whole band, I and Q**: IRR2 is lowest at the upper edge; at slow it reads 43.5 dB
  at 45 MHz in the low band, and after extraction at slow 36.9 dB on Q at 45 MHz (the figure quoted
  in issue 13, from a bench outside the repository, is the same 36.9 dB).  IRR1 on the schematic sits near the bench's floor (80-100 dB,
  printed as bounds); after extraction 39.7-43 dB.

## After layout with the wire resistance kept (issue 14, 2026-12-17; no circuit change)

The post-layout columns now come from the RC view of `flow/rcx.tcl` (KLayout's R extractor per net
with the process specification's sheet and cut resistances, Magic's capacitance spread over the
resistor nodes), held to hand values on known structures by `flow/testcell/rc_check.tcl`.  Magic's
`extresist` had read 8.5 ohm where the geometry has about 290 ohm (sheet resistance times squares; an
uncommitted run of extresist, not repeatable) and is no longer used; `tclsh flow/testcell/rc_check.tcl`
reads 293.2 ohm on a 1 mm x 0.3 um Metal2 line in the R view.

What the wiring of today's one-row layout does to the block (`tclsh flow/signoff_layout.tcl
blocks/downconverter` on commit b61312e, 2026-12-17, and its `build/downconverter/layout/summary.tcl`; the
same figures stand in the datasheet of commit 71d5249, `tclsh bin/holif signoff --form short --post-corners
typ,slow,fast`: the IR drop and EM rows, "Bias operating point" and the per-cell drops):

- **The supply.**  From the vdd pin to the IF2 folding sources (xload) the R view drops 415 mV at
  typical and 511 mV at fast; to the bias block 374 mV; vss rises by up to 300 mV at the RF
  mixers.  The block draws 1.54 mA at typical instead of the schematic's 7.92 mA, and at slow every
  bias branch but the reference itself falls out of its band (the datasheet's "Bias operating
  point": replica currents at 12-40 % of their schematic values).  The specification's limit is 12 mV.
- **Electromigration.**  Even starved, one vss Via2 carries 1.54 mA at fast against 0.4 mA (ratio
  3.85); at the schematic's current the 0.2 um Metal3 spines and single Via2s would be about five
  times past their limits.
- **The signal.**  The RF track from the coupler plate to the I and Q transconductor gates is
  193 and 362 ohm (the extractor's network, read from the R view by an uncommitted script: not
  repeatable as a command); at slow after extraction the block has no gain left
  (about -120 dB from the pins, the datasheet of commit 71d5249), so IRR1, IRR2 and band selection read negative.

None of this is fixed by sizing: the layout needs a power grid on the upper metals with via arrays
and HF nets of tens of um (issues 17 and 18).  The wiring budget of issue 16 must hold the supply
resistance to a few ohm per cell (12 mV at a few mA).

## IIP3 against the available source power (issue 24; no circuit change)

The specification defines IIP3 and P1dB against the source's available power.  The block was
sized against the pin-referred reading, which the unmatched input (about 850 - j2300 ohm at
2.4 GHz, S11 -0.2 dB at slow) lifts by 20 log10(2|Vpin|/|Voc|) = 5.7-5.9 dB.  Judged as the
specification defines it, IIP3 at slow is -5.17 dBm in the low band (-4.18 dBm high), 0.17 dB
short of the -5 dBm limit; the pin-referred figure is 0.73 dBm (`tclsh bin/holif signoff --form
short --corners slow --benches tone,ip --layout no` on commit 68f2a24, 2026-12-17; the test
gate-14a recomputes the available-power figure from the pin-referred one by hand).  Typical and
fast read about 2.4 and 2.7 dBm at the pins in earlier runs (2.38 and 2.72 dBm, the datasheet of commit
b29e51d), so about -3.5 and -3.1 dBm against
the available power if the same 5.9 dB holds (not measured in the short form).

What a designer takes from it for the next pass (issues 27 and 28): the front end's voltage
swing at the pins is set by an open-circuit source, so either the input is matched to the
100 ohm source (then both readings agree within 3.3 dB for S11 <= -10 dB, and the gain at the
pins no longer borrows the 6 dB), or the linearity is bought back inside the mixer
(degeneration, the switches' headroom) with the NF it costs.
