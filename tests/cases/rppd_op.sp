* Runner test: one rppd of the kit across 1 V; prints its resistance.
.lib cornerRES.lib res_typ
Vr a 0 1
XR1 a 0 0 rppd w=1u l=10u
.control
set num_threads=1
op
let r = -1/i(vr)
echo HOLIF r $&r
echo HOLIF_DONE
.endc
.end
