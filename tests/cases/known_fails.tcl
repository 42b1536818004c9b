# Rows known to fail in the short sign-off, per view, each with the issue
# that owns it and the measured reason.  tests/signoff.test fails on a
# failure that is not listed here (unexpected fail) and on a listed row that
# passes (unexpected pass: take it off this list).  The layout checks (DRC,
# LVS) have no entry: any failure there fails the test.
schematic {
    nf   {issue 4 reason "21.2 dB at slow (85 C, lowest gain): the fourth pass's folded IF2 stage (fold sources, sinks) and the last polyphase section set the output noise; every variant that cut it lost IIP3 at fast/-40 C or gain at slow (DESIGN.md, Fourth pass, NF)"}
}
extracted {
    gain {issue 5 reason "post-layout gain 8-10 dB below the schematic: wiring capacitance of the one-row floorplan on the RF, LO1 and IF1 nets (DESIGN.md, Session 3 and Fifth pass)"}
    nf   {issue 5 reason "follows the post-layout gain: the same output noise over 8-10 dB less gain"}
}
