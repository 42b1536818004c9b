# Written by reports/settle/settle.tcl: the largest difference per class (figure, im3, slope) against a 500.0 ns settle.
ref_settle 500e-9
date 2026-12-17
full {settle 250e-9 ip_settle 300e-9 window 2e-7 slow {figure 0.014581190699034963 slope 0.00014256587399774645 im3 0.005951156606883501}}
short {settle 120e-9 ip_settle 300e-9 window 2e-7 slow {figure 0.006081503183187564 slope 0.00014256587399774645 im3 0.005951156606883501} fast {figure 0.003699162576136672 slope 0.0005040896889179081 im3 0.007400819262159075}}
