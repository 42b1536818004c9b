* Flow test for m>1 and folded rows: every device kind with m=2, a 30 um MIM.
.subckt mtest vss a b g1 g2 s r c
XM1 a g1 s vss sg13_lv_nmos w=4u l=0.13u ng=2 m=2
XM2 b g2 s vss sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XR1 s r vss rppd w=0.5u l=5u m=2
XC1 c a cap_cmim w=30u l=30u m=2
.ends mtest
