* RC extraction bench (flow/testcell/rcbench.tcl): wires only, no devices.
* Each structure's pins are one net; the KLayout LVS run is used for its
* net geometry, not its verdict.
.subckt rcbench l_a l_b v_a v_b m_a m_b o_a o_b o_g p_a p_b q_a q_b
.ends
