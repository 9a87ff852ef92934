* The plan's shared-driver variant of dimpl_latdice_1, kept to show case 1 (one clock hit writes two nodes).
* Test input of benches/strike_clock.py and tests/test_strike.py; not a cell of the library.
* Same as cells/dimpl_latdice_1/dimpl_latdice_1.cdl except: ONE clock driver (gn, gp) feeds
* TG1, TG2, MC0 and MC2, so a hit on gn or gp opens both TGs at once. The driver keeps driver
* a's sizes; the TG devices carry an M prefix (MTN1...), since SPICE reads a T line as a transmission line.
.SUBCKT latdice_shared_driver D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
* input inverter: db = !D
MNI db D VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPI db D VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
* the one clock driver: gn = !GATE, gp = GATE
MNA1 gn GATE VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPA1 gn GATE VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNA2 gp gn VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPA2 gp gn VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* TG1 writes db into x0, TG2 writes db into x2, both clocked by gn and gp
MTN1 x0 gp db VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MTP1 x0 gn db VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MTN2 x2 gp db VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MTP2 x2 gn db VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
* DICE core: xi pulled up by a PMOS gated by x(i-1), pulled down by an NMOS gated by x(i+1)
MP0 x0 x3 VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP1 x1 x0 VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP2 x2 x1 VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP3 x3 x2 VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN0 m0 x1 VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1 x1 x2 VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 m2 x3 VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN3 x3 x0 VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* N1 and N2: cut the pull-down of the written nodes while they are written
MC0 x0 gn m0 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MC2 x2 gn m2 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* output inverter: Q = !x0
MNQ Q x0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPQ Q x0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
