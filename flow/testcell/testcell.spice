* Flow test cell: a matched nmos pair, a poly resistor, a MIM cap.
.subckt testcell vss a b g1 g2 s r c
XM1 a g1 s vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM2 b g2 s vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XR1 s r vss rppd w=0.5u l=5u
XC1 c a cap_cmim w=5u l=5u
.ends testcell
