# dimpl_lattdice_1: device sizes

D latch, transparent while GATE=1, TDICE storage x0..x3 with p0..p3 (the schematic beside this
note). Node xi is pulled up by two PMOS in series whose gates are pi and pulled down by an NMOS
whose gate is x(i+1). While GATE=1 the block transistor MBi and its PMOS partner MBPi pass
x(i-1) to pi. While GATE=0 both are open, pi floats, and a strike on two x nodes cannot reach
the PMOS gates. The rest of the cell follows dimpl_latdice_1: the input inverter, two clock
drivers (one per transmission gate), TG1 and TG2 writing db into x0 and x2, the cut devices MC0
and MC2 (N1 and N2 of the plan) and the output inverter. The cell has 44 devices, 16 more than
dimpl_latdice_1.

The devices were chosen for the floating p nodes, the cell's main risk. A p node at 1 must keep
its PMOS pair off for as long as the latch holds, and a p node at 0 must keep its pair on. The
PMOS partner writes a p node at 1 to VDD, and in hold the off current of MBPi holds a p node at
1 near VDD as that of MBi holds a p node at 0 near VSS. Without the partners a p node at 1 was
written to about VDD - Vtn and leaked towards VSS in a long hold at slow, and a single hit then
upset the latch (section 7). The goal for the hold current is at most 1 uA per latch at typ.
The write must work at typ, slow, sf and sfc, and every inner clock edge must stay under
100 ps at slow with room for the layout's wiring.

Every figure below comes from one ngspice run with the kit's cornerMOSlv.lib and names it.
A run is `sh benches/sim.sh --cell dimpl_lattdice_1 [--schematic FILE] DECK CORNER
[DEVICE=W_UM ...]` from the project root. Its folder and name are
`build/sim/DECK_CORNER[_schematic][_device_wW ...]`. All runs simulate the schematic except
those whose names end in `_ext`, which are run with `--extracted` on the extracted netlist of
the drawn layout. The `_ext` figures are of the layout that dimpl/pcells draws at the same
commit as this note, with driver a placed at the cell's left end, and section 1 names the
earlier layouts where it compares with them. The study variants of section 5 are in study/
beside this note.

| corner | models | vdd | temp | use |
|---|---|---|---|---|
| typ | mos_tt | 1.20 V | 25 C | Liberty corner |
| slow | mos_ss | 1.08 V | 125 C | Liberty corner |
| sf | mos_sf | 1.08 V | 125 C | write-ratio check (slow NMOS, fast PMOS) |
| sfc | mos_sf | 1.08 V | -40 C | the same, cold |
| slow_cold | mos_ss | 1.08 V | -40 C | hits after a long hold (benches/strike_hold.py) |
| slow_0c | mos_ss | 1.08 V | 0 C | the same |

## 1. Devices

All L = 0.13 um. Total-dose floor: NMOS W >= 0.50 um, PMOS W >= 0.42 um. MPA1 and MPB1 are
drawn as two fingers (ng = 2), since 1.30 um is wider than the PMOS row. Every other device
has one.

| device | role | W/L (um) | reason |
|---|---|---|---|
| MNI0, MNI1 | input inverter NMOS, db = !D; two fingers on one db drain | 0.64/0.13 each, 1.28 total | as in dimpl_latdice_1. The hard write fights a stack of two PMOS and works down to the kit's least width (section 4), so the width is kept for the write's speed |
| MPI0, MPI1 | input inverter PMOS | 0.42/0.13 each | floor; drives db high for a 0 write, which nothing fights |
| MNA1, MNB1 | clock driver stage 1 NMOS, gn = !GATE | 0.64/0.13 | gn carries MTP 0.42, MC 0.64, stage 2 1.30, two dummies 1.00 and two PMOS partners 0.84, 4.20 um of gate. At the floor gn's fall becomes the slowest inner clock edge at slow, 74.9 ps on the schematic with MPA1 = MPB1 = 1.20 um in one finger (`lattdice_write_slow_mna1_w0p5_mnb1_w0p5_mpa1_w1p2_ng1_mpb1_w1p2_ng1`) |
| MPA1, MPB1 | clock driver stage 1 PMOS, gn = !GATE | 1.30/0.13, two fingers | with the first-stage widths that the cell had before the partners (MNA1 = MNB1 = 0.50, MPA1 1.00 and MPB1 1.04 um) gn0 rises in 82.2 ps at slow on the schematic (`lattdice_write_slow_mna1_w0p5_mnb1_w0p5_mpa1_w1p0_ng1_mpb1_w1p04_ng1`), and the layout of those widths added 26 ps to that edge. At 1.30 um the schematic's slowest edge at slow is 63.6 ps (section 3) |
| MNA2, MNB2 | clock driver stage 2 NMOS, gp = GATE | 0.50/0.13 | floor |
| MPA2, MPB2 | clock driver stage 2 PMOS | 0.80/0.13 | gp0 (gp2) drives MTN1 and two block transistors, 1.64 um. At 0.64 um gp0 rose in 117 ps at slow, 10..90 %, on the extracted netlist of the first layout. 1.00 um gives a faster gp but slows gn's rise, which stage 2 loads (section 5, item 7) |
| MTN1, MTN2 | transmission-gate NMOS, db into x0 (x2) | 0.64/0.13 | as in dimpl_latdice_1; the pair writes down to the kit's least width (section 4) |
| MTP1, MTP2 | transmission-gate PMOS | 0.42/0.13 | floor |
| MP0A..MP3A, MP0B..MP3B | pull-up of xi, two in series, gates pi | 0.42/0.13 each | kept from the cell before the partners, where it cut the settled current (section 5, item 2). A single PMOS with the partners was not run |
| MN0..MN3 | pull-downs, gate x(i+1) | 0.64/0.13 | as in dimpl_latdice_1, one NMOS width along the shared diffusion |
| MC0, MC2 | N1, N2: cut devices between x0 (x2) and MN0 (MN2), gate gn0 (gn2) | 0.64/0.13 | as in dimpl_latdice_1: off while GATE=1, so a 0 write meets no pull-down. On the VSS side of MN0 they hold the same but write a 0 more slowly (section 5) |
| MB0..MB3 | block transistors, x(i-1) to pi, gate gp | 0.50/0.13 | floor. A wider block transistor pushes more charge onto pi at the close (section 5). MB0 and MB1 are on driver a, MB2 and MB3 on driver b |
| MBP0..MBP3 | PMOS partners of the block transistors, x(i-1) to pi, gate gn of the same driver | 0.42/0.13 | floor. A p node at 1 is written to VDD, and in hold MBPi's off current, with its gate and source at VDD, holds it there against the leakage of the p node's n+ diffusions, while MBi's holds a p node at 0 |
| MD0..MD3 | dummies, source and drain on pi, gate gn of the block transistor's driver | 0.50/0.13 | floor. When GATE falls, the dummy's channel and overlaps take up the charge that MBi's turn-off pushes onto pi. Without the dummies a p node at 0 is pushed 0.159 V below VSS at the close at typ, outside the write deck's 10 % of VDD (`lattdice_write_typ_partners_no_dummy`, fails 3, study variant partners_no_dummy). With them a p node at 1 rises above VDD at the close (section 2) |
| MNQ, MPQ | output inverter, Q = !x0 | 0.74/0.13, 1.12/0.13 | the kit's sg13g2_inv_1 sizes |

## 2. Hold (deck `lattdice_hold`)

The deck writes each stored bit by a real write (D, then GATE falls after it has been high
for 2 ns) and holds it with D opposite, once for 1 us and once for 10 ms. A further close right
after the operating point (GATE high for ever) gives the highest p level. The deck's header
states every instant. Supply currents are into the cell. Each cell of the table gives the
stored 1 first and the stored 0 second, and for two nodes the less favourable of the two.

| figure | typ | slow | sf | sfc |
|---|---|---|---|---|
| run | `lattdice_hold_typ` | `lattdice_hold_slow` | `lattdice_hold_sf` | `lattdice_hold_sfc` |
| p at 1, just before the close | 1.200 / 1.200 V | 1.080 / 1.080 V | 1.080 / 1.080 V | 1.080 / 1.080 V |
| p at 1, 10 ns after the close | 1.381 / 1.383 V | 1.237 / 1.240 V | 1.160 / 1.161 V | 1.261 / 1.264 V |
| p at 1, end of the 1 us hold | 1.271 / 1.271 V | 1.105 / 1.106 V | 1.080 / 1.080 V | 1.194 / 1.195 V |
| p at 0, end of the 1 us hold | -0.020 / -0.035 V | -0.008 / -0.020 V | 0.006 / -0.004 V | -0.032 / -0.056 V |
| x at 0, highest in the 1 us hold | 1.8 / 1.6 mV | 2.4 / 1.8 mV | 2.4 / 1.7 mV | 2.3 / 1.8 mV |
| supply current 10 ns after the close | 0.21 / 4.5 nA | 1.1 / 6.8 nA | 14.9 / 30.3 nA | 0.51 / 4.2 nA |
| supply current, end of the 1 us hold | 0.40 / 0.43 nA | 2.07 / 2.47 nA | 19.2 / 29.5 nA | 0.084 / 0.104 nA |
| p at 1 after 10 ms | 1.196 / 1.196 V | 1.079 / 1.079 V | 1.080 / 1.080 V | 1.051 / 1.022 V |
| p at 0 after 10 ms | 0.363 / 0.363 V | 0.272 / 0.272 V | 0.073 / 0.073 V | 0.956 / 0.955 V |
| x at 0, highest in the 10 ms hold | 0.45 / 0.25 uV | 1.6 / 0.46 uV | 13.2 / 1.7 uV | 0.32 / 0.16 uV |
| supply current after 5 ms | 0.416 / 0.413 nA | 2.17 / 2.57 nA | 19.3 / 29.6 nA | 0.087 / 0.070 nA |
| supply current after 10 ms | 0.416 / 0.413 nA | 2.17 / 2.57 nA | 19.3 / 29.6 nA | 0.087 / 0.074 nA |
| retention | over 10 ms | over 10 ms | over 10 ms | 682 / 690 us, a p node at 0 rising |
| p after the close that follows the operating point | 1.387 V | 1.243 V | 1.165 V | 1.267 V |
| Q while GATE opens on the stored 0, highest | 0.34 % of vdd | 0.32 % | 0.31 % | 0.34 % |
| fails | 0 | 0 | 0 | 0 |

dimpl_latdice_1 has no floating node, so its hold current is its leakage. The comparison below
takes the Liberty's leakage power in the two hold states with D opposite to Q, divided by vdd
(views/lib/dimpl_typ_1p20V_25C.lib and dimpl_slow_1p08V_125C.lib, written from the extracted
netlist), and gives the schematic's hold currents of the table above as multiples of it.

| hold current, stored 1 / stored 0 | typ | slow |
|---|---|---|
| dimpl_latdice_1, Liberty leakage (extracted) | 0.394 / 0.396 nA | 1.975 / 2.380 nA |
| dimpl_lattdice_1 at the end of the 1 us hold, times that leakage | 1.01 / 1.08 | 1.05 / 1.04 |
| dimpl_lattdice_1 after 10 ms, times that leakage | 1.06 / 1.04 | 1.10 / 1.08 |

1. The goal of 1 uA at typ is met after both holds, by more than three orders of magnitude.
   With each p node on its side of VDD/2 no PMOS pair conducts against an x node, and the
   latch draws about the leakage of dimpl_latdice_1.
2. At the close a p node at 1 rises above VDD, by 0.18 V at typ, because its dummy takes up
   more charge than MBi pushes onto it. MBPi then conducts weakly from the p node to x(i-1),
   and the node falls back to 1.271 V after 1 us and to within 5 mV of VDD after 10 ms at typ.
   A p node at 0 ends the close a few tens of millivolts below VSS.
3. In a long hold the p nodes settle where the off currents of MBi and MBPi balance the
   leakage of the node's junctions and gates. A p node at 1 stays within 5 mV of VDD at typ,
   slow and sf, and a p node at 0 settles at 0.36 V at typ, 0.27 V at slow and 0.07 V at sf.
4. At sfc the p nodes at 0 rise instead and set the retention time, because the gate current
   of the conducting PMOS pair outweighs MBi's off current at -40 C. The x node at 1 is then
   held by a pull-up near its threshold, and one hit can upset the latch (section 7). The
   cell before the partners did the same. Neither removing the dummies nor widening MBi
   brings a p node at 0 below VDD/2 after 10 ms at sfc. It ends at 0.957 V without dummies
   (`lattdice_hold_sfc_partners_no_dummy`), and at 0.907 V and 0.815 V with MB0..MB3 at 1.00
   and 2.00 um (`lattdice_hold_sfc_mb0_w1p0_mb1_w1p0_mb2_w1p0_mb3_w1p0` and the like). This
   is the floating p node's property that dimpl_dftdicerf_1 answers with a refresh.

## 3. Function and timing (deck `lattdice_write`)

The deck is latdice_write's (dimpl_latdice_1's note, section 2) for this cell. At each
instant where it checks the x nodes it also requires each p node at 1 above vdd/2 and each p
node at 0 within 10 % of vdd of 0. The two extracted columns simulate the extracted netlist of
the drawn layout, with its devices and wiring capacitance.

| figure | typ | slow | sf | sfc | typ, extracted | slow, extracted |
|---|---|---|---|---|---|---|
| run | `lattdice_write_typ` | `lattdice_write_slow` | `lattdice_write_sf` | `lattdice_write_sfc` | `lattdice_write_typ_ext` | `lattdice_write_slow_ext` |
| D->Q rise / fall | 179 / 263 ps | 286 / 414 ps | 240 / 311 ps | 256 / 333 ps | 223 / 335 ps | 364 / 534 ps |
| GATE->Q rise / fall | 225 / 291 ps | 358 / 459 ps | 295 / 356 ps | 314 / 381 ps | 299 / 377 ps | 487 / 605 ps |
| Q slew rise / fall | 78 / 94 ps | 127 / 153 ps | 108 / 119 ps | 106 / 118 ps | 103 / 132 ps | 170 / 217 ps |
| write settles, W1 / W2 / W3 / W4 | 431 / 335 / 476 / 363 ps | 685 / 519 / 758 / 565 ps | 545 / 382 / 604 / 428 ps | 561 / 388 / 615 / 437 ps | 667 / 486 / 736 / 523 ps | 1088 / 775 / 1201 / 836 ps |
| slowest inner clock edge, 10..90 % | 49.7 ps | 63.6 ps | 57.9 ps | 48.7 ps | 63.0 ps | 95.7 ps |
| fails | 0 | 0 | 0 | 0 | 0 | 0 |

1. On the schematic every inner clock edge at slow takes under 64 ps. The room under the
   limit is for the layout's wiring (section 1, MPA1 and MPB1).
2. The extracted write at slow passes the deck's limit of 100 ps on the inner clock edges,
   and `lattdice_write_slow_ext` prints fails = 0. Its slowest edge is gp0's rise at 95.7 ps,
   4.3 ps under the limit, and gp2's rise takes 92.7 ps. The other six edges take 76.8 to
   85.6 ps. Both first clock stages stand in the middle of the cell, and each driver's loads
   lie on its own side.
3. In the holds of `lattdice_write_slow` the p nodes at 1 stay at or above 1.244 V and the p
   nodes at 0 within 0.041 V of VSS. In those of `lattdice_write_slow_ext` they stay at or
   above 1.151 V and within 0.075 V of VSS.
4. The extracted netlist settles 1.5 to 1.6 times as slowly as the schematic at slow. A p
   node follows its x node through MBi and MBPi, and the partners, the wider drivers and the
   longer wires of the 36-site layout load the x nodes.
5. The write-margin deck writes on the extracted netlist at slow at the CDL sizes
   (`lattdice_wmargin_slow_ext`, fails = 0). Its W1 is the write deck's W1, and its W2 and W3
   settle in 837 and 1201 ps.

## 4. Write margin (deck `lattdice_wmargin`)

The deck is latdice_wmargin's (dimpl_latdice_1's note, section 3) for this cell. The hard write
is a 1 (W1): x0 and x2 fall through MTN1, MTN2 and MNI0, MNI1 against the pull-up stacks of x0
and x2. Each sweep sets one pair of widths and keeps the others at their CDL sizes, at 0.15
and 0.18 um. The cell before the partners was swept at 0.15, 0.18, 0.20, 0.22, 0.24, 0.26,
0.28, 0.30, 0.35, 0.40 and 0.50 um and wrote at every width.

| swept | corners | least that writes | W1 settles at 0.15 um |
|---|---|---|---|
| MTN1 = MTN2 | slow, sf, sfc | 0.15 um, the kit's least width, at every corner | 1041 / 886 / 1082 ps |
| MNI0 = MNI1 | sf, sfc | 0.15 um each at both corners | 1082 / 1226 ps |

Runs: `lattdice_wmargin_CORNER_mtn1_wW_mtn2_wW` and `lattdice_wmargin_CORNER_mni0_wW_mni1_wW`,
and `lattdice_wmargin_{slow,sf,sfc}` at the CDL sizes. The pull-up stack is about half as
strong as dimpl_latdice_1's single PMOS, so no width of the writing devices fails, and their
present widths set the write's speed, not whether it happens.

W1 settles sooner with MTN1 = MTN2 at 0.15 um (1041 ps at slow) than at 0.18 um (1092 ps),
and the same order shows in every sweep. The kit's sg13_lv_nmos card has no width bins, and its current per
micrometre rises steeply below about 0.3 um, so a whole device drives least between 0.16 and
0.17 um. At slow, with 1.08 V on the gate and 0.1 V on the drain, one device drives 18.1 uA at
0.15 um and 16.5 uA at 0.18 um (a single-device deck, not kept). While x0 falls, its pull-up
stack returns nearly the same current at either width, so the small gain in MTN1 gives a
larger gain in the net current out of x0.

## 5. Study of the hold current

Each idea was run with the hold deck at typ, slow and sf, either as a variant schematic in
study/ (the run's suffix names it) or as width overrides on the cell's CDL. The table gives the
higher of the two stored bits. The p node at 1 10 ns after the close is given at typ. Except
for the last row, these runs and the items below were made on the cell before the PMOS
partners, whose schematic is tests/cases/lattdice_floating_p.cdl, and most of them with the
clock driver's stage 2 PMOS MPA2 and MPB2 at 0.64 um and MPB1 at 1.00 um, before they were
widened. The variants in study/ but partners_no_dummy are variants of that schematic, and a
run with width overrides repeats on it with `--schematic tests/cases/lattdice_floating_p.cdl`.

| variant | run suffix | p at 1, 10 ns, typ | typ, 1 us / 10 ms | slow, 1 us / 10 ms | sf, 10 ms | fails (typ, slow) |
|---|---|---|---|---|---|---|
| the plan's probe: no dummies, one PMOS | `_probe` | 0.456 V | 34384 / 5209 nA | 17636 / 18435 nA | 11771 nA | 4, 4 |
| one PMOS, dummies 0.50 | `_single` | 0.980 V | 9.6 / 4028 nA | 27.8 / 27130 nA | 20045 nA | 0, 0 |
| one PMOS, dummies 1.00 | `_single_md0_w1p00_md1_w1p00_md2_w1p00_md3_w1p00` | 1.164 V | 0.5 / 3119 nA | 3.2 / 25076 nA | 22916 nA | 0, 0 |
| two PMOS, no dummies | `_stack2` | 0.552 V | 7276 / 318 nA | 3917 / 2930 nA | 1348 nA | 4, 4 |
| three PMOS, no dummies | `_stack3` | 0.598 V | 2900 / 46.0 nA | 1681 / 772 nA | 324 nA | 2, 4 |
| the cell before the partners: two PMOS, dummies 0.50 | `_lattdice_floating_p` | 0.934 V | 8.3 / 275 nA | 21.0 / 7798 nA | 3221 nA | 0, 0 |
| dummies 0.64 | `_md0_w0p64_md1_w0p64_md2_w0p64_md3_w0p64` | 0.999 V | 2.2 / 265 nA | 8.6 / 8051 nA | 3620 nA | 0, 0 |
| block transistors 0.64 | `_mb0_w0p64_mb1_w0p64_mb2_w0p64_mb3_w0p64` | 0.894 V | 21.5 / 361 nA | 37.8 / 8277 nA | 3505 nA | 0, 0 |
| three PMOS, dummies 0.50 | `_stack3_dummy` | 0.899 V | 11.4 / 42.3 nA | 24.8 / 3202 nA | 873 nA | 0, 0 |
| PMOS dummies 0.42 in the n-well | `_pmos_dummy` | 0.869 V | 39.5 / 101 nA | 59.6 / 2.3 nA | 28.2 nA | 0, 0 |
| MB0, MB2 on driver a, MB1, MB3 on driver b | `_pairing` | 0.935 V | 8.2 / 275 nA | 20.8 / 7798 nA | | 0, 0 |
| MC0, MC2 on the VSS side of MN0, MN2 | `_cut_vss` | 0.934 V | 8.3 / 276 nA | 21.1 / 7798 nA | | 0, 0 |
| the cell: PMOS partners 0.42 beside the block transistors | (none) | 1.381 V | 0.43 / 0.42 nA | 2.47 / 2.57 nA | 29.6 nA | 0, 0 |

1. Dummies. Without them a p node at 1 falls at the close and the PMOS it drives conducts, as
   the plan's probe found. With them it rises, and the current 1 us after the close falls by
   more than three orders of magnitude. Wider dummies lower it further but lift the p node
   higher above VDD after a long write (1.327 V at typ with 0.64 um) and load gn more.
2. Stacked PMOS. In a long hold the p nodes settle at the same level with or without
   dummies, so only a weaker pull-up lowers the settled current. Two PMOS in series meet the
   goal at typ after 10 ms, and three lower the settled current at slow by 2.4 times. Three
   cost 4 more devices and slow the write: W1 settles in 744 ps at slow
   (`lattdice_write_slow_stack3_dummy`). The cell has two.
3. Block transistor width. 0.64 um raises every current; the floor is kept.
4. PMOS dummies. Their p+ junctions in the n-well pull a floating p node towards VDD, which
   holds the p nodes at 1 high at 125 C. They were rejected for two reasons. A p node at 0
   then has a p+ drain, so a strike can raise it, and nothing restores a p node in hold, so
   the pull-up of an x node at 1 could stay off until the next write. And a p node at 0 rises
   to 0.108 V in the third hold of `lattdice_write_slow_pmos_dummy`, just past the deck's
   10 % (fails 1).
5. Pairing of block transistors to drivers. It changes no hold figure and no write figure by
   more than 6 ps (`lattdice_write_slow_pairing`). A 500 fC hit on gn0, gp0, gn2 or gp2 upsets
   neither pairing at typ or slow in either stored bit (32 runs of `python3 benches/strike.py
   CDL dimpl_lattdice_1 --corner C --state S --strike NODE --out
   build/strike/lattdice_clock/VARIANT/C/dS_NODE`, VARIANT main or pairing). The cell keeps
   MB0 and MB1 with TG1 on driver a: p0 gates x0's pull-up and p1 is fed from x0.
6. Cut devices. On the VSS side they hold the same, with x0's low level 0.4 mV lower at typ,
   but D->Q fall at slow grows to 422 ps (`lattdice_write_slow_cut_vss`). They stay between
   x0 (x2) and the pull-down, as in dimpl_latdice_1.
7. Clock driver. MPA1 = MPB1 at 0.64, 0.80 and 0.90 um gives gn rises of 106.6, 85.4 and
   76.5 ps at slow (`lattdice_write_slow_mpa1_w0p64_mpb1_w0p64` and the like).
8. PMOS partners. A p node at 1 written through the NMOS alone starts its hold near
   VDD - Vtn, and in a long hold its n+ diffusions pull it towards VSS, to 0.396 V after 10 ms
   at slow (`lattdice_hold_slow_lattdice_floating_p`). With the partners it is written to
   VDD and held there by MBPi's off current. The current after 10 ms falls from 275 to
   0.42 nA at typ and from 7798 to 2.57 nA at slow (section 2), and no single hit upsets the
   latch after a long hold at typ or slow (section 7).

## 6. Liberty beside dimpl_latdice_1

The figures below are read from views/lib/dimpl_typ_1p20V_25C.lib and
dimpl_slow_1p08V_125C.lib, written by `make lib` (`python -m dimpl char` on the extracted
netlist). Delays and constraints are at the first index, 18.6 ps input slew and 1 fF load.
dimpl_latdice_1's note, section 5, gives its figures beside sg13g2_dlhq_1 from the same files.

| figure | typ, dimpl_lattdice_1 | typ, dimpl_latdice_1 | slow, dimpl_lattdice_1 | slow, dimpl_latdice_1 |
|---|---|---|---|---|
| D->Q rise / fall | 155 / 256 ps | 133 / 170 ps | 259 / 415 ps | 230 / 274 ps |
| GATE->Q rise / fall | 233 / 298 ps | 175 / 183 ps | 385 / 484 ps | 301 / 296 ps |
| setup, D rise / fall | 638 / 484 ps | 85 / 123 ps | 1051 / 787 ps | 157 / 200 ps |
| hold, D rise / fall | -17 / 26 ps | -32 / -65 ps | -37 / 36 ps | -70 / -113 ps |
| least GATE pulse | 706 ps | 135 ps | 1153 ps | 239 ps |
| D capacitance | 4.17 fF | 4.29 fF | 4.02 fF | 4.14 fF |
| GATE capacitance | 6.62 fF | 4.61 fF | 6.38 fF | 4.45 fF |
| leakage, mean of the states | 446 pW | 411 pW | 2359 pW | 2050 pW |

1. Setup, hold and the least pulse also require every x and p node within 10 % of VDD of its
   level with a long margin (the characteriser's settle criterion, for the nodes listed in
   settle_nodes of the cell's .toml). A p node follows its x node through MBi and MBPi, so
   the TDICE latch needs 3.9 to 7.5 times the setup and 4.8 to 5.2 times the least pulse of
   dimpl_latdice_1.
2. The leakage of the four states with GATE low is the DC operating point, where the
   floating p nodes sit at their settled level, as after a long hold (section 2). With the
   partners that level leaves every PMOS pair on its side, so the leakage is within 15 % of
   dimpl_latdice_1's and close to the current in hold after any write that the Liberty allows
   (dimpl_lattdice_1: the floating p nodes in hold, extracted, section "Supply current after
   a short write").
3. D reaches both input-inverter fingers at the right end of the cell. GATE reaches both
   first clock stages, which stand side by side in the middle, and their wider devices
   (MPA1 and MPB1 1.30 um, MNA1 and MNB1 0.64 um) make the larger GATE capacitance.
4. Each delay and slew is that of the first write after the operating point with GATE
   high, the latch after a long transparent phase. A p node at 1 then stands at its
   highest (section 2), and the write that turns it is slowest. Delay runs that started a
   few nanoseconds after a write gave Q's slew after GATE rises 5 to 7 % under signoff's
   simulation at three table points (design review, row T5), on the cell before the
   partners.

## 7. Hits after a long hold (bench `held_strike`)

benches/strike_hold.py writes each stored bit by a 2 ns GATE pulse, holds it with GATE low
and D opposite, and then strikes one node of the held latch. Each storage node is struck with
500 and 1000 fC in the sense its diffusion allows, and each inner clock with 500 fC. The
upset is judged 20 ns after the pulse start. signoff runs the bench as held_strike, on the
extracted netlist at typ and slow after a 10 ms hold, behind the rows held_strike_upsets,
held_strike_charge_error and held_strike_wrong_sense. A run by hand is `python3
benches/strike_hold.py [--cell dimpl_lattdice_1 --netlist NETLIST] [--hold-ms MS]
[--corner C] --out DIR`, and each row names its DIR under build/strike.

| netlist | hold | corner | runs | upsets |
|---|---|---|---|---|
| extracted (hold_extracted) | 10 ms | typ and slow | 80 | 0 |
| this CDL (hold_cell) | 10 ms | typ and slow | 80 | 0 |
| this CDL (hold_cell_1s) | 1 s | typ and slow | 80 | 0 |
| this CDL (hold_cell_cold) | 100 ms | slow_cold and slow_0c | 80 | 12 |
| the cell before the partners, tests/cases/lattdice_floating_p.cdl | 10 ms | typ and slow | 56 | 8 |

1. Before the partners, the p nodes at 1 leaked to 0.31 to 0.34 V within 10 ms at slow. The
   PMOS pair that such a node gates then conducts into an x node at 0, which only its NMOS
   holds, and a hit on the x node that gates that NMOS, or on gn0, gn2 or gp2, let the latch
   flip. On the extracted netlist of that layout 12 of 24 hits at slow upset it (signoff's
   held_strike at commit d8b9e70).
2. At slow_cold and slow_0c the p nodes at 0 rise past VDD/2 in the hold (section 2, item 4),
   to 0.859 to 0.866 V at slow_cold, above the p nodes at 1, and to 0.735 V at slow_0c. With a stored 0, 500 and 1000 fC on x0, x1 or p1 then upset the latch, and the
   stored 1 held in every run.
3. The largest charge error of these runs is 0.0144 % and no run has the wrong sense.

## 8. Not covered

1. Two-node strikes and the critical charge of each node: the injection study.
2. The p node above VDD at each close (section 2, item 2), up to 1.386 V at typ, against the
   kit's voltage limits for the thin oxide.
3. The cold drift of the p nodes at 0 (section 2, item 4) at mos_tt, mos_ff and mos_fs.
4. Local mismatch and the ff and fs corners.
5. The p nodes' settling is judged against a long-margin cycle whose own p nodes still creep
   up while GATE is open, so the setup and pulse found depend on how long that cycle keeps
   GATE high.
