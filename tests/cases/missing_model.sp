* Runner test: a device whose model section is never loaded must be an error.
Vr a 0 1
XR1 a 0 0 rppd w=1u l=10u
.control
op
let r = -1/i(vr)
echo HOLIF r $&r
echo HOLIF_DONE
.endc
.end
