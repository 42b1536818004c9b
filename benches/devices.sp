* HOLIF bench "devices": values of the block's passive devices from the
* kit's models at a corner, for the hand analysis.  Each rppd sits alone
* across 1 V (R = 1 V / I); each cap_cmim alone under a 1 V AC source at
* {{FREQ}} Hz (C = Im(I) / (2 pi f)).
* Corner {{CORNER}}
{{LIBS}}
.temp {{TEMP}}
{{DEVICES}}
.control
set num_threads=1
op
{{OP_PRINT}}
ac lin 1 {{FREQ}} {{FREQ}}
{{AC_PRINT}}
echo HOLIF_DONE
.endc
.end
