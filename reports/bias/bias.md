# Bias branches over the corners (schematic)

Written by `tclsh reports/bias/bias.tcl` (2026-12-17; committed in b61312e). Drain currents in uA from the bench bias (operating point, LO and RF pins at 0 V); the band each branch must hold at every corner is the spec's.

| branch | typ | slow | fast | sf | fs | typ_hot | typ_cold | min | max | 0.7 min - 1.3 max | band in the spec | holds |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ref (reference mirror, fed by iref) | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 70.0-130.0 | 70-130 | yes |
| vpb (PMOS bias diode (vpb)) | 96.8 | 89.4 | 103.5 | 96.9 | 96.7 | 96.9 | 96.8 | 89.4 | 103.5 | 62.6-134.5 | 60-135 | yes |
| vpb2 (IF2 source bias diode (vpb2)) | 101.5 | 96.0 | 107.5 | 101.4 | 101.6 | 101.8 | 101.3 | 96.0 | 107.5 | 67.2-139.8 | 65-140 | yes |
| vg1 (RF transconductor replica (vg1)) | 137.3 | 114.2 | 152.0 | 136.4 | 138.1 | 137.7 | 136.7 | 114.2 | 152.0 | 79.9-197.5 | 79-200 | yes |
| vg2 (IF transconductor replica (vg2)) | 94.0 | 83.2 | 102.7 | 93.9 | 94.1 | 94.5 | 93.6 | 83.2 | 102.7 | 58.3-133.5 | 55-135 | yes |
| vlo1 (LO1 level replica (vlo1)) | 46.7 | 40.9 | 51.2 | 46.6 | 46.8 | 47.0 | 46.5 | 40.9 | 51.2 | 28.6-66.5 | 28-67 | yes |
| vlo2 (LO2 level replica (vlo2)) | 44.4 | 35.7 | 50.0 | 43.9 | 44.9 | 44.7 | 44.1 | 35.7 | 50.0 | 25.0-65.1 | 24-66 | yes |
| vcg (IF2 common-gate replica (vcg)) | 43.3 | 34.2 | 47.7 | 43.9 | 42.5 | 43.7 | 42.9 | 34.2 | 47.7 | 23.9-62.0 | 23-63 | yes |
| rf_i (RF stage I, source of the + side) | 393.8 | 360.2 | 426.0 | 395.3 | 392.6 | 393.8 | 395.0 | 360.2 | 426.0 | 252.2-553.8 | 250-555 | yes |
| rf_q (RF stage Q, source of the + side) | 393.8 | 360.2 | 426.0 | 395.3 | 392.6 | 393.8 | 395.0 | 360.2 | 426.0 | 252.2-553.8 | 250-555 | yes |
| if_a (IF stage A, transconductor + side) | 310.6 | 262.2 | 348.6 | 308.5 | 314.2 | 310.5 | 311.7 | 262.2 | 348.6 | 183.5-453.2 | 180-455 | yes |
| if_d (IF stage D, transconductor + side) | 310.6 | 262.2 | 348.6 | 308.5 | 314.2 | 310.5 | 311.7 | 262.2 | 348.6 | 183.5-453.2 | 180-455 | yes |
| load_i (IF2 folding source, I +) | 1045.9 | 947.6 | 1115.6 | 1050.0 | 1041.9 | 1052.8 | 1038.1 | 947.6 | 1115.6 | 663.3-1450.2 | 660-1460 | yes |
| load_q (IF2 folding source, Q +) | 1045.9 | 947.6 | 1115.6 | 1050.0 | 1041.9 | 1052.8 | 1038.1 | 947.6 | 1115.6 | 663.3-1450.2 | 660-1460 | yes |
| supply current (mA) | 7.919 | 6.963 | 8.595 | 7.918 | 7.926 | 7.938 | 7.890 | 6.963 | 8.595 | > 4.87 | > 4.8 | yes |
