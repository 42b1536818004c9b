* Runner test: a deck that stops before its end line prints no HOLIF_DONE.
.lib cornerRES.lib res_typ
Vr a 0 1
XR1 a 0 0 rppd w=1u l=10u
.control
op
let r = -1/i(vr)
echo HOLIF r $&r
quit
echo HOLIF_DONE
.endc
.end
