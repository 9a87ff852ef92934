* Study variant of dimpl_lattdice_1 (NOTES.md, section 5), not a cell of the library.
* It is the cell's CDL without the dummies MD0..MD3.
.SUBCKT dimpl_lattdice_1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
* input inverter: db = !D, two fingers each side of one db drain
MNI0 db D VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MNI1 db D VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPI0 db D VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MPI1 db D VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
* clock driver a, for TG1, MC0, MB0, MB1, MBP0 and MBP1 only: gn0 = !GATE, gp0 = GATE
MNA1 gn0 GATE VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPA1 gn0 GATE VDD VDD sg13_lv_pmos m=1 w=1.30u l=0.13u ng=2
MNA2 gp0 gn0 VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPA2 gp0 gn0 VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
* clock driver b, for TG2, MC2, MB2, MB3, MBP2 and MBP3 only: gn2 = !GATE, gp2 = GATE
MNB1 gn2 GATE VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPB1 gn2 GATE VDD VDD sg13_lv_pmos m=1 w=1.30u l=0.13u ng=2
MNB2 gp2 gn2 VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPB2 gp2 gn2 VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
* TG1 writes db into x0, TG2 writes db into x2 (two same-polarity nodes)
MTN1 x0 gp0 db VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MTP1 x0 gn0 db VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MTN2 x2 gp2 db VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MTP2 x2 gn2 db VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
* TDICE core: xi pulled up by two PMOS in series gated by pi (ui between them), pulled down
* by an NMOS gated by x(i+1)
MP0A u0 p0 VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP0B x0 p0 u0 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP1A u1 p1 VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP1B x1 p1 u1 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP2A u2 p2 VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP2B x2 p2 u2 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP3A u3 p3 VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP3B x3 p3 u3 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN0 m0 x1 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN1 x1 x2 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN2 m2 x3 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN3 x3 x0 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
* N1 and N2 of the plan: cut the pull-down of the written nodes while they are written
MC0 x0 gn0 m0 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MC2 x2 gn2 m2 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
* block transistors: x(i-1) to pi while GATE=1, open while the latch holds
MB0 x3 gp0 p0 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MB1 x0 gp0 p1 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MB2 x1 gp2 p2 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MB3 x2 gp2 p3 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* PMOS partners of the block transistors: a p node at 1 is written to VDD, and in hold the
* off current of MBPi holds it there as that of MBi holds a p node at 0
MBP0 x3 gn0 p0 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MBP1 x0 gn0 p1 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MBP2 x1 gn2 p2 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MBP3 x2 gn2 p3 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
* output inverter: Q = !x0
MNQ Q x0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPQ Q x0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
