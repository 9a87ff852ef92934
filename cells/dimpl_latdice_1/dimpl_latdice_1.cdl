* dimpl_latdice_1: D latch, transparent while GATE=1, DICE storage x0..x3.
* Schematic not generated from the layout. Sizes and roles: NOTES.md beside this file.
* Q = D while GATE=1; x0 = x2 = !D, x1 = x3 = D; Q = !x0.
.SUBCKT dimpl_latdice_1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
* input inverter: db = !D, two fingers each side of one db drain
MNI0 db D VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MNI1 db D VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPI0 db D VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MPI1 db D VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
* clock driver a, for TG1 and MC0 only: gn0 = !GATE, gp0 = GATE
MNA1 gn0 GATE VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPA1 gn0 GATE VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNA2 gp0 gn0 VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPA2 gp0 gn0 VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* clock driver b, for TG2 and MC2 only: gn2 = !GATE, gp2 = GATE
MNB1 gn2 GATE VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPB1 gn2 GATE VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MNB2 gp2 gn2 VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPB2 gp2 gn2 VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* TG1 writes db into x0, TG2 writes db into x2 (two same-polarity nodes)
MTN1 x0 gp0 db VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MTP1 x0 gn0 db VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MTN2 x2 gp2 db VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MTP2 x2 gn2 db VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
* DICE core: xi pulled up by a PMOS gated by x(i-1), pulled down by an NMOS gated by x(i+1)
MP0 x0 x3 VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP1 x1 x0 VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP2 x2 x1 VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP3 x3 x2 VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN0 m0 x1 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN1 x1 x2 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN2 m2 x3 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN3 x3 x0 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
* N1 and N2 of the plan: cut the pull-down of the written nodes while they are written
MC0 x0 gn0 m0 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MC2 x2 gn2 m2 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
* output inverter: Q = !x0
MNQ Q x0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPQ Q x0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
