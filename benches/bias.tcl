# Parameters of the "bias" bench.  iref_mode: source (the reference current
# drawn from vdd into iref, as every bench does), open (no source: the pin
# left floating) for the suite's planted faults; band low|high sets s1, s2.
band low
iref 100e-6
iref_mode source
mismatch 0
seed 0
title {}
