# Parameters of the "noise_static" bench.  lo_phase: the frozen instant.
alo 0.4
rlo 50
lo_phase 45
band low
rsrc 100
cload 0.5e-12
iref 100e-6
f_lo 15e6
f_hi 45e6
nf_points 7
mismatch 0
seed 0
title {}
