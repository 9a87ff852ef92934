* Stand-in cell for tests/test_strike_hold.py. Sources, not devices, set Q and the inner nodes.
* Q is VDD - V(D), the stored bit while D is opposite to it, moved toward D by q_offset and by
* q_move more from t_move to t_moved. Each inner node is held at its own level by a source, so
* that neither .ic nor a strike moves it. The MOS devices are off. They give the inner nodes
* their source and drain diffusions: nn NMOS only, np PMOS only, nb both, nz none (a gate only)
* and the inner clock ck NMOS only. The levels suit typ (VDD = 1.2 V).
* tests/test_strike_hold.py writes copies with other values on the .SUBCKT line.
.SUBCKT strike_hold_standin D GATE Q VDD VSS q_offset=0 q_move=0 t_move=1.1n t_moved=1.2n
+ nn_v=1.2 np_v=0 nb_v=1.2 nz_v=0 ck_v=1.2
VSHIFT shift VSS pwl(0 {q_offset} {t_move} {q_offset} {t_moved} {q_offset + q_move})
* the division has no spaces because the bench drops " / ", CDL's port separator, from a line
BQ Q VSS V = V(VDD, VSS) - V(D, VSS)
+ + (2 * V(D, VSS) - V(VDD, VSS))/V(VDD, VSS) * V(shift, VSS)
VNN nn VSS {nn_v}
VNP np VSS {np_v}
VNB nb VSS {nb_v}
VNZ nz VSS {nz_v}
VCK ck VSS {ck_v}
MNN nn VSS nb VSS sg13_lv_nmos w=0.50u l=0.13u
MPP np VDD nb VDD sg13_lv_pmos w=0.42u l=0.13u
MNC ck nz VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ENDS
