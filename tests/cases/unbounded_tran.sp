* Runner test: a transient without 'stop after' is refused before it runs.
.lib cornerRES.lib res_typ
V1 a 0 sin(0 1 1e9)
XR1 a 0 0 rppd w=1u l=10u
.control
set num_threads=1
tran 0.1n 10n
echo HOLIF_DONE
.endc
.end
