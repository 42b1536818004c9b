# The one list of what is not met or not built.  .ci/run prints it in full
# at the end of every run ("UNMET (N rows)").  Each row names the judge that
# decides it (lib/holif/unmet.tcl); a listed row its judge finds met turns CI
# red (take the row off), and so does a failing or unmeasured cell of the
# short sign-off that no row lists (tests/signoff.test, tests/unmet.test).
# The list is empty only when everything the project asks for is built and met.
# Fields: item, view and corner ("-" where none), best measured figure (with
# the run it comes from), limit, owning issue, reason, judge; cell rows also
# their form (short: this CI run; full: the committed full-form record).

# ------------------------------------------------ short form, schematic view
gain/schematic/typ {
    item "conversion gain from the pins (worst of both bands, 15-45 MHz, I and Q)" view schematic corner typ form short
    best "3.09 dB (holif signoff --form short, the datasheet of commit b29e51d, run 2026-12-17; 8.70 dB when read against the source's available voltage)" limit ">= 5 dB"
    issue 28 reason "read at the pins (issue 13) the gain lost the 5.6-5.9 dB the unterminated input had added: the block was sized against the available-voltage reading"
    judge {cell schematic gain typ}
}
gain/schematic/slow {
    item "conversion gain from the pins (worst of both bands, 15-45 MHz, I and Q)" view schematic corner slow form short
    best "0.06 dB (holif signoff --form short, the datasheet of commit b29e51d, run 2026-12-17)" limit ">= 5 dB"
    issue 28 reason "as at typical"
    judge {cell schematic gain slow}
}
gain/schematic/fast {
    item "conversion gain from the pins (worst of both bands, 15-45 MHz, I and Q)" view schematic corner fast form short
    best "4.47 dB (holif signoff --form short, the datasheet of commit b29e51d, run 2026-12-17)" limit ">= 5 dB"
    issue 28 reason "as at typical"
    judge {cell schematic gain fast}
}
nf/schematic/slow {
    item "SSB NF, high band (the worse)" view schematic corner slow form short
    best "21.27 dB (holif signoff --form short, the datasheet of commit b29e51d, run 2026-12-17)" limit "<= 20 dB"
    issue 28 reason "the folded IF2 stage (fold sources, sinks) and the last polyphase section set the output noise; every fourth-pass variant that cut it lost IIP3 at fast/cold or gain at slow (DESIGN.md, NF of the fourth pass)"
    judge {cell schematic nf slow}
}
supply/schematic/typ {
    item "supply range: every other row at 1.2 V" view schematic corner typ form short
    best "gain fails at 1.2 V (typ; holif signoff --form short, the datasheet of commit b29e51d, run 2026-12-17)" limit "every row passes at 1.08, 1.2 and 1.32 V"
    issue 28 reason "follows the pin gain"
    judge {cell schematic supply typ}
}
supply/schematic/slow {
    item "supply range: every other row at 1.08 V" view schematic corner slow form short
    best "gain and nf fail at 1.08 V (slow); iip3 too since it is judged against the available power (holif signoff --form short --corners slow --benches tone,ip --layout no, 2026-12-17, commit 68f2a24)" limit "every row passes at 1.08, 1.2 and 1.32 V"
    issue 28 reason "follows the pin gain, the NF and the available-power IIP3 at slow"
    judge {cell schematic supply slow}
}
supply/schematic/fast {
    item "supply range: every other row at 1.32 V" view schematic corner fast form short
    best "gain fails at 1.32 V (fast; holif signoff --form short, the datasheet of commit b29e51d, run 2026-12-17)" limit "every row passes at 1.08, 1.2 and 1.32 V"
    issue 28 reason "follows the pin gain"
    judge {cell schematic supply fast}
}
iip3/schematic/slow {
    item "IIP3 against the available source power (two levels, both slopes, both bands)" view schematic corner slow form short
    best "-5.17 dBm against the available power (low band; high band -4.18), 0.73 dBm at the pins, slopes 0.93 and 2.89 dB/dB (holif signoff --form short --corners slow --benches tone,ip --layout no, 2026-12-17, commit 68f2a24)" limit ">= -5 dBm"
    issue 28 reason "the input is not matched (813 - j2359 ohm at 2.4 GHz at slow, S11 -0.2 dB): against the available power, the specification's definition, IIP3 reads 5.9 dB below the pin-referred figure the block was sized against"
    judge {cell schematic iip3 slow}
}
iip3/schematic/typ {
    item "IIP3 against the available source power (two levels, both slopes, both bands)" view schematic corner typ form short
    best "not measured against the available power; 2.38 dBm at the pins, slopes in range (holif signoff --form short, the datasheet of commit b29e51d, run 2026-12-17, two-tone settle 120 ns; at slow and fast 120 ns read within 0.03 dB of 500 ns, reports/settle/settle.md); the input impedance at typical puts the available-power figure 5.6-5.9 dB lower" limit ">= -5 dBm"
    issue 26 reason "CI time: a two-tone run (500 ns at 10 ps) takes about 150 s of one core, four per column; the short form runs them at slow, IIP3's worst corner, and leaves typical and fast to the full form"
    judge {cell schematic iip3 typ}
}
iip3/schematic/fast {
    item "IIP3 against the available source power (two levels, both slopes, both bands)" view schematic corner fast form short
    best "not measured against the available power; 2.71 dBm at the pins, slopes in range (reports/settle/settle.md, short form at fast)" limit ">= -5 dBm"
    issue 26 reason "CI time, as at typical"
    judge {cell schematic iip3 fast}
}
p1db/schematic/typ {
    item "P1dB against the available source power" view schematic corner typ form short
    best "-7.62 dBm at the pins (holif signoff --form short, the datasheet of commit b29e51d, run 2026-12-17); not in the short form" limit "reported in every column (the specification sets no limit)"
    issue 26 reason "CI time: the short form's two-core hour holds the IIP3 runs (500 ns at 10 ps, about 120 s of one core each) but not the single-tone sweep; the full form sweeps every column"
    judge {cell schematic p1db typ}
}
p1db/schematic/slow {
    item "P1dB against the available source power" view schematic corner slow form short
    best "-8.13 dBm at the pins (holif signoff --form short --mc 4 with every bench in every column, a run of 2026-12-17 before commit b29e51d whose datasheet was not committed); not in the short form" limit "reported in every column (the specification sets no limit)"
    issue 26 reason "CI time, as at typical"
    judge {cell schematic p1db slow}
}
p1db/schematic/fast {
    item "P1dB against the available source power" view schematic corner fast form short
    best "-7.84 dBm at the pins (the same run); not in the short form" limit "reported in every column (the specification sets no limit)"
    issue 26 reason "CI time, as at slow"
    judge {cell schematic p1db fast}
}
mc_yield/schematic/typ {
    item "Monte Carlo IRR yield (mismatch, worst IRR1/IRR2 of both bands over 15-45 MHz on I and Q >= 30 dB)" view schematic corner typ form short
    best "4/4 samples >= 30 dB, worst 39.42 dB, every sample read at every IF point (holif signoff --form short --mc 4, a run of 2026-12-17 before commit b29e51d whose datasheet was not committed); reports/montecarlo_200.md: 200/200 on the earlier interleaved plan" limit ">= 90 % of at least 20 samples"
    issue 26 reason "CI time: a sample now takes six runs (three kinds, two bands) of 58 s of one core; 20 samples are 1.9 h of one core, more than the CI hour on two cores holds beside the columns; the full form runs 200"
    judge {cell schematic mc_yield typ}
}

# ------------------------------------------------ short form, extracted view
extracted/typ {
    item "every row after extraction at typical (RC view)" view extracted corner typ form short
    best "not simulated in the short form; see the committed datasheet (holif signoff --form short --post-corners typ,slow,fast)" limit "every row of the table"
    issue 32 reason "CI time: an RC-view run takes about twice a schematic one on today's layout (reports/rcx/reduction.md); the short form runs slow only after extraction, the full form all three"
    judge {column extracted typ}
}
extracted/fast {
    item "every row after extraction at fast (RC view)" view extracted corner fast form short
    best "not simulated in the short form; see the committed datasheet (holif signoff --form short --post-corners typ,slow,fast)" limit "every row of the table"
    issue 32 reason "CI time: as at typical"
    judge {column extracted fast}
}
gain/extracted/typ {
    item "conversion gain after extraction" view extracted corner typ form short
    best "-116.74 dB from the pins on the RC view (holif signoff --form short --post-corners typ,slow,fast, the datasheet of commit b61312e, run 2026-12-17: the block starved by the supply wiring's IR drop); -6.47 dB on the capacitance-only view (the datasheet of commit b29e51d, run 2026-12-17)" limit ">= 5 dB"
    issue 32 reason "wiring capacitance of the one-row floorplan on the RF, LO1 and IF1 nets costs 8-10 dB (DESIGN.md, 'layout symmetry and the IF1 interface' and 'Fifth pass')"
    judge {cell extracted gain typ}
}
gain/extracted/slow {
    item "conversion gain after extraction" view extracted corner slow form short
    best "-121.84 dB from the pins on the RC view (the datasheet of commit b61312e, run 2026-12-17); -10.17 dB on the capacitance-only view (the datasheet of commit b29e51d, run 2026-12-17)" limit ">= 5 dB"
    issue 32 reason "as at typical"
    judge {cell extracted gain slow}
}
gain/extracted/fast {
    item "conversion gain after extraction" view extracted corner fast form short
    best "-122.91 dB from the pins on the RC view (the datasheet of commit b61312e, run 2026-12-17); -4.37 dB on the capacitance-only view (the datasheet of commit b29e51d, run 2026-12-17)" limit ">= 5 dB"
    issue 32 reason "as at typical"
    judge {cell extracted gain fast}
}
irr1/extracted/slow {
    item "IRR1 after extraction (RC view)" view extracted corner slow form short
    best "no figure: at slow the RC view has no gain left (about -120 dB from the pins), so every IRR point sits on its run's floor (about 0 dB) and reads as a bound near -19 dB (holif signoff --form short --post-corners typ,slow,fast, the datasheet of commit b61312e, run 2026-12-17)" limit ">= 35 dB"
    issue 32 reason "the supply wiring drops 300-500 mV (IR drop row): every bias branch falls out of band"
    judge {cell extracted irr1 slow}
}
irr2/extracted/slow {
    item "IRR2 after extraction (RC view)" view extracted corner slow form short
    best "no figure: as IRR1 (bound near -18 dB, the datasheet of commit b61312e, run 2026-12-17)" limit ">= 35 dB"
    issue 32 reason "as IRR1"
    judge {cell extracted irr2 slow}
}
band_select/extracted/slow {
    item "band selection after extraction (RC view)" view extracted corner slow form short
    best "no figure: rests on IRR1 (bound near -19 dB, the datasheet of commit b61312e, run 2026-12-17)" limit ">= 35 dB"
    issue 32 reason "as IRR1"
    judge {cell extracted band_select slow}
}
bias/extracted/slow {
    item "bias branches after extraction (RC view), each within its band" view extracted corner slow form short
    best "every branch but the reference out of band (13 of 13; replicas at 12-40 % of the schematic's currents) and the supply current 1.26 mA against >= 4.8 mA (holif signoff --form short --post-corners typ,slow,fast, the datasheet of commit b61312e, run 2026-12-17)" limit "every branch within its band (spec.tcl, bias)"
    issue 32 reason "the supply wiring's IR drop"
    judge {cell extracted bias slow}
}
post_floors {
    item "the bench resolves IRR after extraction (every point's floor 20 dB past the limit)" view - corner -
    best "floors near 0 dB at slow after extraction: the block has no gain to read an image against (the datasheet of commit b61312e, run 2026-12-17)" limit "floor 20 dB past the limit at every IRR point"
    issue 32 reason "follows the post-layout gain"
    judge {check post_floors}
}
iq_sequence/extracted/slow {
    item "output sequence after extraction (RC view): the wanted tone with Q lagging I, worst over every IF point of both bands" view extracted corner slow form short
    best "125.54 deg from the wanted sequence (low band, 15 MHz; -106.92 deg at 30 MHz; high band up to 122.49 deg) (holif signoff --form short --corners slow --benches tone --layout yes, 2026-12-17, commit 68f2a24)" limit "<= 90 deg"
    issue 32 reason "after extraction at slow the block has no gain left (about -120 dB from the pins, the supply wiring's IR drop): what its outputs hold is no wanted tone in either sequence"
    judge {cell extracted iq_sequence slow}
}
nf/extracted/typ {
    item "SSB NF after extraction" view extracted corner typ form short
    best "27.05 dB (holif signoff --form short with NF after extraction, the datasheet of commit b29e51d, run 2026-12-17, capacitance-only view); not in the short form" limit "<= 20 dB"
    issue 32 reason "fails by 4-10 dB in every run that measured it (the same output noise over 8-10 dB less gain, issues 17, 18); CI time: the short form leaves the three extracted NF transients (150 s of one core each) to the full form"
    judge {cell extracted nf typ}
}
nf/extracted/slow {
    item "SSB NF after extraction" view extracted corner slow form short
    best "30.46 dB (holif signoff --form short with NF after extraction, the datasheet of commit b29e51d, run 2026-12-17, capacitance-only view); not in the short form" limit "<= 20 dB"
    issue 32 reason "fails by 4-10 dB in every run that measured it (the same output noise over 8-10 dB less gain, issues 17, 18); CI time: the short form leaves the three extracted NF transients (150 s of one core each) to the full form"
    judge {cell extracted nf slow}
}
nf/extracted/fast {
    item "SSB NF after extraction" view extracted corner fast form short
    best "24.32 dB (holif signoff --form short with NF after extraction, the datasheet of commit b29e51d, run 2026-12-17, capacitance-only view); not in the short form" limit "<= 20 dB"
    issue 32 reason "fails by 4-10 dB in every run that measured it (the same output noise over 8-10 dB less gain, issues 17, 18); CI time: the short form leaves the three extracted NF transients (150 s of one core each) to the full form"
    judge {cell extracted nf fast}
}
supply/extracted/typ {
    item "supply range after extraction: every other row at 1.2 V" view extracted corner typ form short
    best "gain fails at 1.2 V (the datasheet of commit b61312e, run 2026-12-17); nf not measured in the short form" limit "every row passes at 1.08, 1.2 and 1.32 V"
    issue 32 reason "follows the post-layout gain and NF"
    judge {cell extracted supply typ}
}
supply/extracted/slow {
    item "supply range after extraction: every other row at 1.08 V" view extracted corner slow form short
    best "gain, irr1, irr2, band_select and iq_sequence fail at 1.08 V (holif signoff --form short --corners slow --benches tone --layout yes, 2026-12-17, commit 68f2a24); nf not measured in the short form" limit "every row passes at 1.08, 1.2 and 1.32 V"
    issue 32 reason "follows the post-layout gain and NF"
    judge {cell extracted supply slow}
}
supply/extracted/fast {
    item "supply range after extraction: every other row at 1.32 V" view extracted corner fast form short
    best "gain fails at 1.32 V (the datasheet of commit b61312e, run 2026-12-17); nf not measured in the short form" limit "every row passes at 1.08, 1.2 and 1.32 V"
    issue 32 reason "follows the post-layout gain and NF"
    judge {cell extracted supply fast}
}
iip3/extracted/typ {
    item "IIP3 against the available source power after extraction" view extracted corner typ form short
    best "not measured on the RC view; on the capacitance-only view 5.37 dBm at the pins, slopes in range (holif signoff --form short --mc 4 with every bench in every column, a run of 2026-12-17 before commit b29e51d whose datasheet was not committed); not in the short form" limit ">= -5 dBm"
    issue 26 reason "CI time: two two-tone levels in two bands are four runs of about 120 s of one core per column; the extracted columns' twelve do not fit the CI hour on two cores beside the rest (the full form runs them)"
    judge {cell extracted iip3 typ}
}
iip3/extracted/slow {
    item "IIP3 against the available source power after extraction" view extracted corner slow form short
    best "not measured on the RC view; on the capacitance-only view 4.88 dBm at the pins, slopes in range (holif signoff --form short --mc 4 with every bench in every column, a run of 2026-12-17 before commit b29e51d whose datasheet was not committed); not in the short form" limit ">= -5 dBm"
    issue 26 reason "CI time: two two-tone levels in two bands are four runs of about 120 s of one core per column; the extracted columns' twelve do not fit the CI hour on two cores beside the rest (the full form runs them)"
    judge {cell extracted iip3 slow}
}
iip3/extracted/fast {
    item "IIP3 against the available source power after extraction" view extracted corner fast form short
    best "not measured on the RC view; on the capacitance-only view 5.18 dBm at the pins, slopes in range (holif signoff --form short --mc 4 with every bench in every column, a run of 2026-12-17 before commit b29e51d whose datasheet was not committed); not in the short form" limit ">= -5 dBm"
    issue 26 reason "CI time: two two-tone levels in two bands are four runs of about 120 s of one core per column; the extracted columns' twelve do not fit the CI hour on two cores beside the rest (the full form runs them)"
    judge {cell extracted iip3 fast}
}
p1db/extracted/typ {
    item "P1dB after extraction" view extracted corner typ form short
    best "above -4.2 dBm at the pins (compression 0.75 dB at the top level; holif signoff --form short --mc 4 with every bench in every column, a run of 2026-12-17 before commit b29e51d whose datasheet was not committed); not in the short form" limit "reported in every column (the specification sets no limit)"
    issue 26 reason "CI time, as IIP3 after extraction"
    judge {cell extracted p1db typ}
}
p1db/extracted/slow {
    item "P1dB after extraction" view extracted corner slow form short
    best "above -4.2 dBm at the pins (compression 0.75 dB at the top level; holif signoff --form short --mc 4 with every bench in every column, a run of 2026-12-17 before commit b29e51d whose datasheet was not committed); not in the short form" limit "reported in every column (the specification sets no limit)"
    issue 26 reason "CI time, as IIP3 after extraction"
    judge {cell extracted p1db slow}
}
p1db/extracted/fast {
    item "P1dB after extraction" view extracted corner fast form short
    best "above -4.2 dBm at the pins (compression 0.75 dB at the top level; holif signoff --form short --mc 4 with every bench in every column, a run of 2026-12-17 before commit b29e51d whose datasheet was not committed); not in the short form" limit "reported in every column (the specification sets no limit)"
    issue 26 reason "CI time, as IIP3 after extraction"
    judge {cell extracted p1db fast}
}

# ------------------------------------------------ CI time
ci_time {
    item "CI (.ci/run on a clean clone, empty HOME) within 60 minutes on 2 cores" view - corner -
    best "77.9 min (4674 s, 204 passed) on commit d2b2333, taskset -c 0,1 with a datasheet run on the other six cores for its first 23 min; the same machine ran commit 5210a7b (before this change) in 76.9 min (4615 s, 168 passed, taskset -c 2,3), both 2026-12-17" limit "<= 60 min on 2 cores"
    issue 26 reason "this machine runs a tone run in about 100 s of one core where 58-65 s were measured when 51.8 min was timed (commit c0a5ffd): the short sign-off's RC-view runs, NF transients and two-tone runs, milestone 1 and the fault suite need about 150 core-minutes; issue 26 asks for faster benches"
    judge {check ci_time}
}

# ------------------------------------------------ the full form
fullform {
    item "full-form sign-off (make signoff: 7 corners on the schematic, typ/slow/fast extracted, 200-sample Monte Carlo)" view - corner -
    best "never completed end to end; its 200-sample Monte Carlo ran alone (reports/montecarlo_200.md: 200/200 at >= 30 dB); the four extra corners ran with short-form settings on 104cfb0, a run of 2026-12-16 whose command was not recorded (NF 20.45 dB at typ_hot; blocks/downconverter/DESIGN.md, NF of the fourth pass)" limit "one complete run, its failing cells listed here"
    issue 35 reason "748 simulations, about 4 h on 8 cores at today's run lengths"
    judge {fullform}
}

# ------------------------------------------------ figures not yet read as the specification means them
whole_band {
    item "gain, IRR1 and IRR2 over the whole IF band (15 and 45 MHz included, >= 5 points) on I and Q in every column and every Monte Carlo sample" view - corner -
    best "every column of the short form reads 15, 20, ..., 45 MHz on I and Q (the datasheet of commit b29e51d, run 2026-12-17); the short form runs no Monte Carlo" limit "every column and every sample"
    issue 26 reason "CI time: the Monte Carlo is left to the full form (see mc_yield)"
    judge {check whole_band}
}

# ------------------------------------------------ post-layout view and checks
rc_reduction {
    item "the reduced RC view moves no figure by more than 0.1 dB against the unreduced one (typical)" view - corner -
    best "not shown: after extraction the block has no gain (best pin gain -77.5 dB at typical), its readings sit near the bench's floor and move by up to 17 dB with the kit's reduction, 3.9 dB with resistors merged only below 1 ohm everywhere (2.4 times the run time); reports/rcx/reduction.md" limit "<= 0.1 dB at every IF point, both bands, I and Q"
    issue 32 reason "a proof needs a block that works after layout; the reduction stays the cheaper one so the short form keeps its slow column after extraction within the CI hour"
    judge {check rc_reduction}
}
ir_drop {
    item "supply drop to every device (IR drop)" view - corner -
    best "511 mV at fast from the vdd pin to the IF2 folding source xload.xmb1; 415 mV at typ; vss 254 mV at typ (R view of today's layout, flow/irem.tcl; the datasheet of commit 71d5249, run 2026-12-17; the block then draws 1.54 mA against 7.92 mA in the schematic)" limit "<= 12 mV at every corner"
    issue 31 reason "no power grid: 0.3 um Metal2 tracks, 0.2 um Metal3 spines and single Via2s carry the supply over 1.5 mm"
    judge {check ir_drop}
}
em {
    item "electromigration on supply and bias wires and vias" view - corner -
    best "3.85 at fast: a single vss Via2 carrying 1.54 mA against 0.4 mA (R view of today's starved layout, flow/irem.tcl, the datasheet of commit 71d5249, run 2026-12-17; at the schematic's 7.9 mA it would be about 5 times worse)" limit "every DC current within the kit's limit (process spec table 2.15, at 105 C, above every corner's temperature)"
    issue 31 reason "no power grid"
    judge {check em}
}
matched_layout {
    item "matched layout structures (interdigitated or common-centroid pairs, dummies)" view - corner -
    best "none drawn: no pair is interdigitated, no dummies (flow/README.md)" limit "reported by the layout flow"
    issue "29, 31" reason "the one-row layout library cannot draw them"
    judge {check matched_layout}
}
wiring_budget {
    item "short, symmetric HF nets held to a written wiring budget" view - corner -
    best "RF gate 134 fF over ~1 mm, LO2 gates 99-114 fF, I/Q copies 577-629 um apart (the figures quoted in issue 17; no committed script repeats them)" limit "every named net within its budget (the budget file of issue 27)"
    issue "27, 30" reason "no budget file, one-row floorplan"
    judge {check wiring_budget}
}
power_grid {
    item "a power grid (straps on the upper metals with via arrays, decoupling)" view - corner -
    best "0.3 um Metal2 tracks, a 0.2 um Metal3 spine, single Via2s" limit "grid checked by IR drop and EM"
    issue 31 reason "the one-row layout library has no grid"
    judge {check power_grid}
}

# ------------------------------------------------ figures checked by a second method
xcheck/gain {
    item "conversion gain checked by a second method" view - corner -
    best "transient bench only (issue 15: HB gain within 0.01 dB of a 2.5 ps transient, not in the kit; no committed script repeats it)" limit "within 0.5 dB of the other method"
    issue 33 reason "not built"
    judge {check xcheck_gain}
}
hand_model {
    item "the hand model of IRR against simulation over LO errors (typical, both bands)" view schematic corner typ
    best "2.13 dB worst disagreement, 7 of 140 compared points past 2 dB, all at LO1 2 dB / 5 deg (low band IRR1 at 15-45 MHz: simulated 20.6-20.7 dB, hand 22.7 dB); reports/milestone1.md, tclsh bin/holif milestone1 on commit 0f60ddd, 2026-12-17" limit "within 2 dB at every compared point"
    issue 33 reason "known limit of the model at an LO1 amplitude error (reports/milestone1.md: a drive run sees only the sum of what Q's drive does to the Q and I mixers, not their difference, which sets the image); the CI check (tests/milestone1.test) compares only 6 low-band LO1 phase points"
    judge {check hand_model}
}
xcheck/irr1 {
    item "IRR1 checked by a second method" view - corner -
    best "hand model at 6 low-band LO1 phase points (tests/milestone1.test), none at the corners" limit "within 2 dB where below 60 dB"
    issue 33 reason "the hand model covers LO errors at typical only"
    judge {check xcheck_irr1}
}
xcheck/irr2 {
    item "IRR2 checked by a second method" view - corner -
    best "transient bench only" limit "within 2 dB where below 60 dB"
    issue 33 reason "not built"
    judge {check xcheck_irr2}
}
xcheck/band_select {
    item "band selection checked by a second method" view - corner -
    best "transient bench only" limit "same sign, within 2 dB"
    issue 33 reason "not built"
    judge {check xcheck_band_select}
}
xcheck/iq {
    item "I/Q gain and phase error checked by a second method (signed: an I/Q swap must show)" view - corner -
    best "transient bench only; the bench's phase error is signed and the sequence judged (iq_sequence, issue 24), no second method" limit "same sign"
    issue 33 reason "not built"
    judge {check xcheck_iq}
}
xcheck/iip3 {
    item "IIP3 checked by a second method" view - corner -
    best "transient bench only" limit "within 1 dB"
    issue 34 reason "not built"
    judge {check xcheck_iip3}
}
xcheck/p1db {
    item "P1dB checked by a second method" view - corner -
    best "transient bench only" limit "within 1 dB"
    issue 34 reason "not built"
    judge {check xcheck_p1db}
}
xcheck/nf {
    item "SSB NF checked by a second method" view - corner -
    best "frozen-LO .noise plus transient source noise only (issue 15: HBNOISE 0.1-0.3 dB above; no committed script repeats it)" limit "within 1 dB"
    issue 34 reason "not built"
    judge {check xcheck_nf}
}
xcheck/current {
    item "supply current checked by a second method" view - corner -
    best "transient bench only (issue 15: HB within 0.06 %; no committed script repeats it)" limit "within 2 %"
    issue 33 reason "not built"
    judge {check xcheck_current}
}
xcheck/ir_em {
    item "IR drop and EM ratio checked by a second method" view - corner -
    best "the extraction and the EM arithmetic are held to hand values on known structures (flow/testcell/rc_check.tcl); the block's own figures have no second calculation" limit "within a factor of 1.2 of the other method"
    issue 34 reason "not built"
    judge {check xcheck_ir_em}
}
xcheck/zin {
    item "input impedance checked by a second method (a small-signal analysis of the input with the LOs held)" view - corner -
    best "read from the pin voltage of the tone runs only (typ: 852 - j2218 ohm at 2.4 GHz, 400 - j875 ohm at 5.7 GHz; holif signoff --form short, the datasheet of commit b29e51d, run 2026-12-17)" limit "within 10 %"
    issue 34 reason "not built"
    judge {check xcheck_zin}
}
xcheck/area {
    item "area checked by a second method (GDS read by KLayout against Magic's box)" view - corner -
    best "Magic's bounding box only" limit "equal"
    issue 34 reason "not built"
    judge {check xcheck_area}
}
xcheck/mc_yield {
    item "Monte Carlo yield, mean, sigma, worst and bound recomputed by a separate routine" view - corner -
    best "one routine" limit "equal"
    issue 34 reason "not built"
    judge {check xcheck_mc_yield}
}

# ------------------------------------------------ the project's next release
lo_generator {
    item "correlated LO generator, its own specification and sign-off" view - corner -
    best "not built" limit "its own spec, benches and sign-off"
    issue "none filed (the project's next release)" reason "the downconverter is not signed off yet"
    judge {block lo_generator}
}
lo_generator/div2 {
    item "LO generator cell: static divide-by-2" view - corner -
    best "not built" limit "signed off with the generator"
    issue "none filed (the project's next release)" reason "not started"
    judge {subckt lo_generator div2}
}
lo_generator/doubler {
    item "LO generator cell: x2 frequency doubler" view - corner -
    best "not built" limit "signed off with the generator"
    issue "none filed (the project's next release)" reason "not started"
    judge {subckt lo_generator doubler}
}
lo_generator/ssb_upconverter {
    item "LO generator cell: SSB upconverter" view - corner -
    best "not built" limit "signed off with the generator"
    issue "none filed (the project's next release)" reason "not started"
    judge {subckt lo_generator ssb_upconverter}
}
lo_generator/quadrature {
    item "LO generator cell: LO1 and LO2 quadrature generation" view - corner -
    best "not built (the benches drive ideal quadrature sources)" limit "signed off with the generator"
    issue "none filed (the project's next release)" reason "not started"
    judge {subckt lo_generator quadrature}
}
npn_variant {
    item "npn13G2 variant of the mixer core on the same benches" view - corner -
    best "not built" limit "its own block folder, same benches and sign-off"
    issue "none filed (the project's next release)" reason "not started"
    judge {block downconverter_npn}
}
