# Specification of the Weaver-Hartley downconverter: the block's contract.
# Read by holif::spec::load. One row per requirement; every row stays.
# Fields: name unit dir (min|max|eq|range; eq with no limit: a signed
#         figure whose worst is its largest magnitude, sign kept) limit (the
#         specification's: it never changes)
#         bench, cond (what measures it and where) paper (CKT1/CKT2 of the
#         journal's Table 1: comparison only, never a pass mark).
# tests/spec.test holds every limit, direction and unit, and the corner set,
# to the committed copy of the specification table, tests/cases/specification.tcl.

block downconverter
netlist downconverter.spice
subckt downconverter
pins {
    vdd   {type power  dir in  desc "1.2 V supply"}
    vss   {type ground dir in  desc "ground and substrate"}
    iref  {type bias   dir in  desc "reference current sunk by the block, from vdd"}
    rfp   {type signal dir in  desc "RF input +, AC-coupled inside"}
    rfn   {type signal dir in  desc "RF input -"}
    lo1ip {type signal dir in  desc "LO1 in-phase +"}
    lo1in {type signal dir in  desc "LO1 in-phase -"}
    lo1qp {type signal dir in  desc "LO1 quadrature +"}
    lo1qn {type signal dir in  desc "LO1 quadrature -"}
    lo2ip {type signal dir in  desc "LO2 in-phase +"}
    lo2in {type signal dir in  desc "LO2 in-phase -"}
    lo2qp {type signal dir in  desc "LO2 quadrature +"}
    lo2qn {type signal dir in  desc "LO2 quadrature -"}
    s1    {type digital dir in desc "band select: H with s2 L selects 2.4 GHz"}
    s2    {type digital dir in desc "band select: H with s1 L selects 5.7 GHz"}
    ifip  {type signal dir out desc "IF2 I output +"}
    ifin  {type signal dir out desc "IF2 I output -"}
    ifqp  {type signal dir out desc "IF2 Q output +"}
    ifqn  {type signal dir out desc "IF2 Q output -"}
}

# Conditions every bench applies unless a corner overrides them.
conditions {
    vdd      1.2
    iref     100e-6
    temp     27
    flo1     4.05e9
    flo2     1.62e9
    alo      0.4
    rsrc     100
    rlo      50
    cload    0.5e-12
    pin_dbm  -50
    band     low
}

definitions {
    gain  "Conversion gain from the pins: the differential IF2 output (ifip-ifin for I, ifqp-ifqn for Q) at the IF tone over the differential RF voltage at the block's input pins (rfp-rfn) at the tone, each output loaded by 0.5 pF to vss; the figure is the worse of I and Q. For a matched input this equals the gain against the available voltage of the 100 ohm source; this block's input is not matched (its impedance is printed per corner), so the datasheet also prints the available-voltage gain, which the NF is referred to."
    irr   "IRR: pin gain of the desired tone over that of the image tone at the same IF2 frequency, at the same output, on I and on Q (the figure is the worse); every image kind in a run of its own. IRR1: image at 8.1 GHz - RF. IRR2: image mirrored about LO1 -/+ LO2 (2.43 GHz + IF low band, 5.67 GHz - IF high band). Each reading is judged against its run's floor (what the run reads on two empty bins beside the band); within 6 dB of it the reading is a bound."
    ip    "IIP3 and P1dB against the source's available power: the power each tone's 100 ohm differential source would deliver to a matched load, P = Voc^2/(8*100 ohm) (Voc the open-circuit voltage, peak). The input is not matched, so the readings referred to the pin voltage (P = Vpin^2/(2*100 ohm), what the pin voltage would deliver to 100 ohm) read higher by 20 log10(2|Vpin|/|Voc|); they are printed beside the judged ones with the input impedance and S11 = 20 log10|(Zin-100)/(Zin+100)|, and the two agree where the input is matched (S11 <= -10 dB in both bands: within 3.3 dB, exactly for S11 = -inf). IIP3: two tones one IF grid step apart ending at 30 MHz, at two levels 10 dB apart; the fundamental's slope must be 1 +- 0.1 and IM3's 3 +- 0.3 dB/dB against the available power or the figure is rejected; the figure is the lower level's, on the worse output. P1dB: one tone at 30 MHz, the available power where the gain from the source (output over Voc/2) falls 1 dB below its small-signal value (from the gain/IRR run of the same column)."
    iq    "I/Q sequence: the benches read a phasor X as x(t) = re cos(wt) - im sin(wt) = |X| cos(wt + arg X) (lib/holif/bench.tcl). The wanted sequence is arg(Q/I) = -90 deg, Q lagging I by a quarter period, for the wanted tone of both bands: what the schematic reads (-90.0 deg at 30 MHz in both bands at typical, slow and fast). iq_phase_err is the signed deviation arg(Q/I) + 90 deg, wrapped to (-180, 180], at 30 MHz: the larger magnitude of both bands, its sign kept. iq_sequence is the largest magnitude of that deviation over every IF point of both bands: past 90 deg either way the wanted tone comes out in the other sequence (I and Q swapped read 180 deg)."
    nf    "SSB noise figure referred to the 100 ohm differential source at 290 K: output noise at IF2 over the output noise due to the source in the desired band alone."
    zin   "Input impedance: differential, Zin = Rsrc * Vpin / (Voc - Vpin) from the pin voltage and the source's open-circuit voltage at each wanted tone."
    lo    "LO drive: each of the 8 LO pins from a sine through 50 ohm, 0 V DC, 0.4 V peak single-ended (p and n in antiphase), raised from 0 over the first 20 ns; I = cos, Q = sin; errors are applied to the Q source (amplitude in dB, phase in degrees)."
    current "Supply current: everything drawn from the vdd source, the reference current into iref included (the bench draws iref from vdd, so it is counted once)."
    band  "Band selection: with (s1,s2) = (H,L) the 2.4 GHz band is wanted, with (L,H) the 5.7 GHz band; the other band's tone (the first image) must be below the wanted by at least the IRR1 limit."
}

rows {
    supply      {unit V   dir range limit {1.08 1.32} bench corners cond "1.2 V +-10 %: the supply range over which every other row passes (the corners' supplies)" paper {3 / 4}}
    current     {unit mA  dir max limit 12   bench tone       cond "typ, LO running, both bands" paper {-}}
    area        {unit mm2 dir max limit 1.0  bench layout     cond "bounding box of the drawn block" at typ paper {2.48 / 2.38}}
    gain        {unit dB  dir min limit 5    bench tone       cond "pin gain, IF 15-45 MHz (every 7.5 MHz), both bands, I and Q" paper {5/4 / 11/10}}
    irr1        {unit dB  dir min limit 35   bench tone       cond "IF 15-45 MHz (every 7.5 MHz), both bands, I and Q"   paper {40/39 / 45/44}}
    irr2        {unit dB  dir min limit 35   bench tone       cond "IF 15-45 MHz (every 7.5 MHz), both bands, I and Q"   paper {44/46 / 50/48}}
    band_select {unit dB  dir min limit 35   bench tone       cond "other band's tone, both switch states" paper {-}}
    mc_yield    {unit %   dir min limit 90   sample_min 30 bench mc     cond "worst IRR1/IRR2 >= sample_min (dB) per sample, mismatch MC at typical" at typ paper {-}}
    iip3        {unit dBm dir min limit -5   bench twotone    cond "against the source's available power per tone (the pin-referred reading printed beside it with Zin and S11), tones at IF 25/30 MHz, two levels, slopes checked, both bands" paper {2/6 / -3/-2}}
    p1db        {unit dBm dir min limit ""   bench twotone    cond "against the source's available power (the pin-referred reading printed beside it), IF 30 MHz, both bands (reported; the specification sets no limit)" paper {-12/-9 / -16/-15}}
    nf          {unit dB  dir max limit 20   bench noise      cond "SSB, IF 30 MHz, both bands" paper {20/20 / 19/18}}
    iq_gain_err {unit dB  dir max limit ""   bench tone       cond "IF 30 MHz (reported; the specification sets no limit)" paper {0.46 / 0.1}}
    iq_phase_err {unit deg dir eq  limit ""   bench tone       cond "signed deviation of arg(Q/I) from the wanted -90 deg, IF 30 MHz, the larger magnitude of both bands with its sign (reported; the specification sets no limit)" paper {0.62 / 0.7}}
    iq_sequence {unit deg dir max limit 90   bench tone       cond "the wanted tone in the wanted sequence (Q lagging I): largest |arg(Q/I) + 90 deg| over every IF point, both bands" paper {-}}
}

# Where the hand analysis finds the polyphase filter and the mixer load
# that drives it (names only; the numbers live in the netlist).
hand {ppf ppf load if2_load}

# Bias sanity, checked by an operating point (bench "bias") at every corner
# of every view before any other bench: each branch's drain current within
# its band (uA, the same band at every corner), the supply current above
# supply_min (mA).  The reference branch carries the current into iref: out
# of band there, the sign-off stops and names the pin.  Bands: the
# schematic's spread over the seven corners (reports/bias/bias.md, written by
# tclsh reports/bias/bias.tcl) widened by 30 % each way.
bias {
    pin iref
    ref ref
    supply_min 4.8
    branches {
        ref    {dev xbias.xmnref type nmos what "reference mirror, fed by iref" band {70 130}}
        vpb    {dev xbias.xmpd   type pmos what "PMOS bias diode (vpb)" band {60 135}}
        vpb2   {dev xbias.xmpd2  type pmos what "IF2 source bias diode (vpb2)" band {65 140}}
        vg1    {dev xbias.xmr1   type nmos what "RF transconductor replica (vg1)" band {79 200}}
        vg2    {dev xbias.xmr2   type nmos what "IF transconductor replica (vg2)" band {55 135}}
        vlo1   {dev xbias.xmr3   type nmos what "LO1 level replica (vlo1)" band {28 67}}
        vlo2   {dev xbias.xmr4   type nmos what "LO2 level replica (vlo2)" band {24 66}}
        vcg    {dev xbias.xmpr   type pmos what "IF2 common-gate replica (vcg)" band {23 63}}
        rf_i   {dev xm1i.xmbp    type pmos what "RF stage I, source of the + side" band {250 555}}
        rf_q   {dev xm1q.xmbp    type pmos what "RF stage Q, source of the + side" band {250 555}}
        if_a   {dev xm2a.xmgp    type nmos what "IF stage A, transconductor + side" band {180 455}}
        if_d   {dev xm2d.xmgp    type nmos what "IF stage D, transconductor + side" band {180 455}}
        load_i {dev xload.xmb1   type pmos what "IF2 folding source, I +" band {660 1460}}
        load_q {dev xload.xmb3   type pmos what "IF2 folding source, Q +" band {660 1460}}
    }
}
