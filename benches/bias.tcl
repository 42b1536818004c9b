# Parameters of the "bias" bench: the reference current iref is drawn from
# vdd into the iref pin, as every bench does; band low|high sets s1, s2.
band low
iref 100e-6
mismatch 0
seed 0
title {}
