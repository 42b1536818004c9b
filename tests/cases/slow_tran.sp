* Runner test: a deck that takes a few seconds (a long transient on an rppd
* RC), so a fast deck started after it must finish first.
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
V1 a 0 sin(0 1 1e9)
XR1 a b 0 rppd w=1u l=10u
XC1 b 0 cap_cmim w=10u l=10u
.control
set num_threads=1
tran 1p 400n
let r = vecmax(v(b))
echo HOLIF vmax $&r
echo HOLIF_DONE
.endc
.end
