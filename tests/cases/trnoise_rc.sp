* Runner test: white trnoise into an RC; the mean square at the capacitor
* must repeat exactly for the same seed and differ for another.
V1 a 0 dc 0 trnoise(1m 10p 0 0)
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
setseed 1000
stop after 5000
tran 10p 10n 0 10p
let m = mean(v(b)*v(b))
echo HOLIF ms $&m
echo HOLIF_DONE
.endc
.end
