# The specification table and corner set, copied by hand from the
# specification ("Spec") and from issue 4 ("Corners").  tests/spec.test
# compares blocks/downconverter/spec.tcl and lib/holif/corners.tcl with this
# file, and checks against the kit's models that each corner's resistor and
# capacitor sections move the polyphase poles the way the corner's name says.
# Nothing here is read by the kit itself: it is the reference the kit's own
# tables are held to.  A limit never changes.

# Every row with its direction and limit.  supply: the specification's 1.2 V supply,
# met over the corners' 1.2 V +-10 % (issue 4: 1.08 V slow, 1.32 V fast), so
# the row is the range over which every other row passes (issue 12).
# band_select carries the IRR1 limit: the other band's tone is the first
# image of the selected band.  mc_yield: the share of Monte Carlo samples
# whose worst IRR is at least sample_min.  iq_sequence: the wanted sideband
# must come out in the sequence the specification names (Q lagging I,
# arg(Q/I) = -90 deg, in both bands); a deviation past 90 deg
# either way is the other sequence, so 90 deg is the limit.
rows {
    supply      {dir range limit {1.08 1.32} unit V nominal 1.2}
    current     {dir max   limit 12   unit mA}
    area        {dir max   limit 1.0  unit mm2}
    gain        {dir min   limit 5    unit dB}
    irr1        {dir min   limit 35   unit dB}
    irr2        {dir min   limit 35   unit dB}
    band_select {dir min   limit 35   unit dB}
    mc_yield    {dir min   limit 90   unit %  sample_min 30}
    iip3        {dir min   limit -5   unit dBm}
    nf          {dir max   limit 20   unit dB}
    iq_sequence {dir max   limit 90   unit deg}
}

# Rows the kit reports with no limit in the specification.
unlimited {p1db iq_gain_err iq_phase_err}

# Corners.  poles: where the corner's resistor and capacitor sections put the
# polyphase poles against typical (issue 4: slow takes "the resistor and
# capacitor corners that slow the IF poles", fast "the opposite"); same for
# sections left at typical.  Hot and cold are the kit's 85 and -40 C.
corners {
    typ      {mos mos_tt res res_typ cap cap_typ temp 27  vdd 1.2  form short poles same}
    slow     {mos mos_ss res res_wcs cap cap_wcs temp 85  vdd 1.08 form short poles lower}
    fast     {mos mos_ff res res_bcs cap cap_bcs temp -40 vdd 1.32 form short poles higher}
    sf       {mos mos_sf res res_typ cap cap_typ temp 27  vdd 1.2  form full  poles same}
    fs       {mos mos_fs res res_typ cap cap_typ temp 27  vdd 1.2  form full  poles same}
    typ_hot  {mos mos_tt res res_typ cap cap_typ temp 85  vdd 1.2  form full  poles same}
    typ_cold {mos mos_tt res res_typ cap cap_typ temp -40 vdd 1.2  form full  poles same}
}
