# Sizes of the RC extraction bench (um), shared by the drawing
# (rcbench.tcl) and the hand values (rc_check.tcl).
set ::RCBENCH {
    LL 1000.0 LW 0.3
    NV 19 CS 5.0 CW 0.3
    NL 10 SL 20.0 SP 1.3 SW 0.3
    GW 120.0 GH 20.0 OL 100.0 OW 0.5
    PL 100.0 PW 0.3 PS 0.3
}
