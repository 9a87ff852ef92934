* Stand-in cell for tests/test_strike.py. Sources, not devices, set Q and the inner nodes n1 and n2.
* Q and n1 hold q_start until t_move, then ramp to q_end by t_moved. n2 follows VDD.
* The testbench header sets the four parameters.
.SUBCKT strike_standin D GATE Q VDD VSS
VQ Q VSS pwl(0 {q_start} {t_move} {q_start} {t_moved} {q_end})
VN1 n1 VSS pwl(0 {q_start} {t_move} {q_start} {t_moved} {q_end})
VN2 n2 VDD 0
.ENDS
