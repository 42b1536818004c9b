* Runner test: a transient that needs about 4000 accepted points (400 ns at
* a 0.1 ns maximum step) under a bound of 500: ngspice interrupts it and
* the runner must report a failed run, never the partial numbers.
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
V1 a 0 sin(0 1 1e9)
XR1 a b 0 rppd w=1u l=10u
XC1 b 0 cap_cmim w=10u l=10u
.control
set num_threads=1
stop after 500
tran 0.1n 400n 0 0.1n
let r = vecmax(v(b))
echo HOLIF vmax $&r
echo HOLIF_DONE
.endc
.end
