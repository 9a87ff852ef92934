# dimpl_lattdice_1: device sizes

D latch, transparent while GATE=1, TDICE storage x0..x3 with p0..p3 (the schematic beside this
note). Node xi is pulled up by two PMOS in series whose gates are pi and pulled down by an NMOS
whose gate is x(i+1). While GATE=1 the block transistor MBi passes x(i-1) to pi, a 1 as about
VDD - Vtn. While GATE=0 it is open, pi floats, and a strike on two x nodes cannot reach the
PMOS gates. The rest of the cell follows dimpl_latdice_1: the input inverter, two clock drivers
(one per transmission gate), TG1 and TG2 writing db into x0 and x2, the cut devices MC0 and MC2
(N1 and N2 of the plan) and the output inverter. The cell has 40 devices, 12 more than
dimpl_latdice_1.

The sizes were chosen for the hold current, the cell's main figure. A floating p node at 1
that sits near VDD - Vtn lets its PMOS conduct against the NMOS that holds the x node at 0.
The goal is at most 1 uA per latch at typ, both soon after the close and after the p nodes
have settled in a long hold. The write must work at typ, slow, sf and sfc, and every inner
clock edge must stay under 100 ps at slow with room for the layout's wiring.

Every figure below comes from one ngspice run with the kit's cornerMOSlv.lib and names it.
A run is `sh benches/sim.sh --cell dimpl_lattdice_1 [--schematic FILE] DECK CORNER
[DEVICE=W_UM ...]` from the project root. Its folder and name are
`build/sim/DECK_CORNER[_schematic][_device_wW ...]`. All runs simulate the schematic. The
study variants of section 5 are in study/ beside this note.

| corner | models | vdd | temp | use |
|---|---|---|---|---|
| typ | mos_tt | 1.20 V | 25 C | Liberty corner |
| slow | mos_ss | 1.08 V | 125 C | Liberty corner |
| sf | mos_sf | 1.08 V | 125 C | write-ratio check (slow NMOS, fast PMOS) |
| sfc | mos_sf | 1.08 V | -40 C | the same, cold |

## 1. Devices

All L = 0.13 um, ng = 1. Total-dose floor: NMOS W >= 0.50 um, PMOS W >= 0.42 um.

| device | role | W/L (um) | reason |
|---|---|---|---|
| MNI0, MNI1 | input inverter NMOS, db = !D; two fingers on one db drain | 0.64/0.13 each, 1.28 total | as in dimpl_latdice_1. The hard write now fights a stack of two PMOS and works down to the kit's least width (section 4), so the width is kept for the write's speed |
| MPI0, MPI1 | input inverter PMOS | 0.42/0.13 each | floor; drives db high for a 0 write, which nothing fights |
| MNA1, MNB1 | clock driver stage 1 NMOS, gn = !GATE | 0.50/0.13 | floor |
| MPA1, MPB1 | clock driver stage 1 PMOS | 1.00/0.13 | gn0 (gn2) carries MTP1 0.42, MC0 0.64, stage 2 1.14 and two dummies 1.00, 3.20 um of gate. At dimpl_latdice_1's 0.64 um gn rises too slowly at slow (section 5, item 7). 1.00 um leaves 30 ps for the wiring (section 3), which added 8 ps to dimpl_latdice_1's gn0 and 23 ps to its gn2 |
| MNA2, MNB2 | clock driver stage 2 NMOS, gp = GATE | 0.50/0.13 | floor |
| MPA2, MPB2 | clock driver stage 2 PMOS | 0.64/0.13 | gp0 (gp2) drives MTN1 and two block transistors, 1.64 um; gp rises in 63.0 ps (64.5 ps for gp2) at slow, 10..90 % (`lattdice_write_slow`) |
| MTN1, MTN2 | transmission-gate NMOS, db into x0 (x2) | 0.64/0.13 | as in dimpl_latdice_1; the pair writes down to the kit's least width (section 4) |
| MTP1, MTP2 | transmission-gate PMOS | 0.42/0.13 | floor |
| MP0A..MP3A, MP0B..MP3B | pull-up of xi, two in series, gates pi | 0.42/0.13 each | the stack keeps the current low once the p nodes have settled in a long hold, where the dummies no longer help (section 5). Three in series would cut it further at slow for 4 more devices and a slower write |
| MN0..MN3 | pull-downs, gate x(i+1) | 0.64/0.13 | as in dimpl_latdice_1, one NMOS width along the shared diffusion |
| MC0, MC2 | N1, N2: cut devices between x0 (x2) and MN0 (MN2), gate gn0 (gn2) | 0.64/0.13 | as in dimpl_latdice_1: off while GATE=1, so a 0 write meets no pull-down. On the VSS side of MN0 they hold the same but write a 0 more slowly (section 5) |
| MB0..MB3 | block transistors, x(i-1) to pi, gate gp | 0.50/0.13 | floor. A wider block transistor pushes more charge onto pi at the close (section 5). MB0 and MB1 are on driver a, MB2 and MB3 on driver b |
| MD0..MD3 | dummies, source and drain on pi, gate gn of the block transistor's driver | 0.50/0.13 | floor. When GATE falls, gn rises before gp falls, and the dummy's channel and overlaps take up more charge than the block transistor pushes onto pi, so a p node at 1 rises at the close. The floor width already over-compensates (section 2) |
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
| p at 1, just before the close | 0.777 / 0.778 V | 0.673 / 0.676 V | 0.704 / 0.708 V | 0.591 / 0.593 V |
| p at 1, 10 ns after the close | 0.934 / 0.936 V | 0.810 / 0.813 V | 0.839 / 0.843 V | 0.728 / 0.730 V |
| p at 1, end of the 1 us hold | 0.934 / 0.935 V | 0.810 / 0.813 V | 0.839 / 0.842 V | 0.728 / 0.730 V |
| x at 0, highest in the 1 us hold | 1.9 / 1.6 mV | 2.7 / 1.8 mV | 2.8 / 1.8 mV | 2.5 / 1.8 mV |
| supply current 10 ns after the close | 8.7 / 13.1 nA | 20.8 / 25.8 nA | 164 / 171 nA | 32.5 / 34.6 nA |
| supply current, end of the 1 us hold | 8.3 / 8.1 nA | 20.9 / 20.2 nA | 166 / 167 nA | 32.5 / 30.8 nA |
| p at 1 after 10 ms | 0.786 / 0.786 V | 0.396 / 0.395 V | 0.623 / 0.623 V | 0.766 / 0.766 V |
| p at 0 after 10 ms | 0.359 / 0.358 V | 0.028 / 0.019 V | 0.024 / 0.020 V | 0.959 / 0.958 V |
| x at 0, highest in the 10 ms hold | 0.31 / 0.16 mV | 13.9 / 6.9 mV | 5.4 / 2.7 mV | 0.04 / 0.01 mV |
| supply current after 5 ms | 265 / 265 nA | 7740 / 7760 nA | 3196 / 3219 nA | 11.7 / 9.6 nA |
| supply current after 10 ms | 275 / 275 nA | 7778 / 7798 nA | 3196 / 3219 nA | 11.0 / 10.9 nA |
| retention | over 10 ms | 980 / 990 us | over 10 ms | 664 / 669 us, a p node at 0 rising |
| p after the close that follows the operating point | 1.265 V | 1.181 V | 1.195 V | 1.035 V |
| Q while GATE opens on the stored 0, highest | 0.35 % of vdd | 0.31 % | 0.34 % | 0.32 % |
| fails | 0 | 0 | 0 | 0 |

dimpl_latdice_1 has no floating node, so its hold current is its leakage. The comparison below
takes the Liberty's leakage power in the two hold states with D opposite to Q, divided by vdd
(views/lib/dimpl_typ_1p20V_25C.lib and dimpl_slow_1p08V_125C.lib, written from the extracted
netlist).

| hold current, stored 1 / stored 0 | typ | slow |
|---|---|---|
| dimpl_lattdice_1, end of the 1 us hold (schematic) | 8.3 / 8.1 nA | 20.9 / 20.2 nA |
| dimpl_lattdice_1, after 10 ms (schematic) | 275 / 275 nA | 7778 / 7798 nA |
| dimpl_latdice_1, Liberty leakage (extracted) | 0.394 / 0.396 nA | 1.975 / 2.380 nA |

1. The goal of 1 uA at typ is met after both holds. The settled current at typ is 3.6 times
   below it, and about 700 times dimpl_latdice_1's leakage.
2. At the close a p node at 1 rises by 0.157 V at typ: its dummy over-compensates the block
   transistor's turn-off. Between 5 and 10 ms the p nodes at typ move by 2 mV and the current
   by 4 %, so the 10 ms figures are close to the settled state.
3. In a long hold the p nodes leak towards a level set by the block transistor's off current
   and the leakage of the p node's junctions and gates. At slow the p nodes at 1 cross vdd/2
   after about 1 ms and settle near 0.4 V, where both PMOS of the stack conduct. The latch
   keeps its bit, and the current grows to the 10 ms figure.
4. At sfc the p nodes at 0 rise instead, through vdd/2 after 664 us, because the gate current
   of the conducting PMOS outweighs the block transistor's off current at -40 C. The x node
   at 1 is then held by a pull-up near its threshold. The variants of section 5 without
   dummies and with one PMOS do the same (`lattdice_hold_sfc_probe`,
   `lattdice_hold_sfc_stack2`, `lattdice_hold_sfc_single`). This is the floating p node's
   property that dimpl_dftdicerf_1 answers with a refresh.
5. After a write that held GATE high for long, a p node at 1 starts near its DC level and the
   dummy lifts it above VDD, by 65 mV at typ and 101 mV at slow.

## 3. Function and timing (deck `lattdice_write`)

The deck is latdice_write's (dimpl_latdice_1's note, section 2) for this cell. At each
instant where it checks the x nodes it also requires each p node at 1 above vdd/2 and each p
node at 0 within 10 % of vdd of 0.

| figure | typ | slow | sf | sfc |
|---|---|---|---|---|
| run | `lattdice_write_typ` | `lattdice_write_slow` | `lattdice_write_sf` | `lattdice_write_sfc` |
| D->Q rise / fall | 170 / 244 ps | 272 / 380 ps | 224 / 281 ps | 237 / 294 ps |
| GATE->Q rise / fall | 220 / 275 ps | 348 / 430 ps | 284 / 329 ps | 297 / 345 ps |
| Q slew rise / fall | 76 / 77 ps | 122 / 122 ps | 106 / 97 ps | 97 / 89 ps |
| write settles, W1 / W2 / W3 / W4 | 358 / 286 / 397 / 317 ps | 571 / 434 / 622 / 485 ps | 480 / 319 / 508 / 368 ps | 468 / 314 / 496 / 365 ps |
| slowest inner clock edge, 10..90 % | 54 ps | 70 ps | 60 ps | 52 ps |
| fails | 0 | 0 | 0 | 0 |

1. The slowest edge at slow is gn2's rise. Its 30 ps under the budget are for the layout's
   wiring (section 1, MPA1).
2. In the holds of `lattdice_write_slow` the p nodes at 1 stay at or above 0.808 V and the p
   nodes at 0 at or below 0.048 V.
3. At slow the writes settle 1.4 to 1.9 times as slowly as dimpl_latdice_1's. A p node
   follows its x node through an NMOS that passes a 1 only slowly near VDD - Vtn, and the
   stacked pull-ups are about half as strong.

## 4. Write margin (deck `lattdice_wmargin`)

The deck is latdice_wmargin's (dimpl_latdice_1's note, section 3) for this cell. The hard write
is a 1 (W1): x0 and x2 fall through MTN1, MTN2 and MNI0, MNI1 against the pull-up stacks of x0
and x2. Each sweep sets one pair of widths and keeps the others at their CDL sizes, at 0.15,
0.18, 0.20, 0.22, 0.24, 0.26, 0.28, 0.30, 0.35, 0.40 and 0.50 um.

| swept | corners | least that writes | W1 settles at 0.15 um |
|---|---|---|---|
| MTN1 = MTN2 | slow, sf, sfc | 0.15 um, the kit's least width, at every corner | 975 / 997 / 1233 ps |
| MNI0 = MNI1 | sf, sfc | 0.15 um each at both corners | 1224 / 1348 ps |

Runs: `lattdice_wmargin_CORNER_mtn1_wW_mtn2_wW` and `lattdice_wmargin_CORNER_mni0_wW_mni1_wW`,
and `lattdice_wmargin_{slow,sf,sfc}` at the CDL sizes. The pull-up stack is about half as
strong as dimpl_latdice_1's single PMOS, so no width of the writing devices fails, and their
present widths set the write's speed, not whether it happens.

## 5. Study of the hold current

Each idea was run with the hold deck at typ, slow and sf, either as a variant schematic in
study/ (the run's suffix names it) or as width overrides on the cell's CDL. The table gives the
higher of the two stored bits. The p node at 1 10 ns after the close is given at typ.

| variant | run suffix | p at 1, 10 ns, typ | typ, 1 us / 10 ms | slow, 1 us / 10 ms | sf, 10 ms | fails (typ, slow) |
|---|---|---|---|---|---|---|
| the plan's probe: no dummies, one PMOS | `_probe` | 0.456 V | 34384 / 5209 nA | 17636 / 18435 nA | 11771 nA | 4, 4 |
| one PMOS, dummies 0.50 | `_single` | 0.980 V | 9.6 / 4028 nA | 27.8 / 27130 nA | 20045 nA | 0, 0 |
| one PMOS, dummies 1.00 | `_single_md0_w1p00_md1_w1p00_md2_w1p00_md3_w1p00` | 1.164 V | 0.5 / 3119 nA | 3.2 / 25076 nA | 22916 nA | 0, 0 |
| two PMOS, no dummies | `_stack2` | 0.552 V | 7276 / 318 nA | 3917 / 2930 nA | 1348 nA | 4, 4 |
| three PMOS, no dummies | `_stack3` | 0.598 V | 2900 / 46.0 nA | 1681 / 772 nA | 324 nA | 2, 4 |
| the cell: two PMOS, dummies 0.50 | (none) | section 2 | section 2 | section 2 | section 2 | 0, 0 |
| dummies 0.64 | `_md0_w0p64_md1_w0p64_md2_w0p64_md3_w0p64` | 0.999 V | 2.2 / 265 nA | 8.6 / 8051 nA | 3620 nA | 0, 0 |
| block transistors 0.64 | `_mb0_w0p64_mb1_w0p64_mb2_w0p64_mb3_w0p64` | 0.894 V | 21.5 / 361 nA | 37.8 / 8277 nA | 3505 nA | 0, 0 |
| three PMOS, dummies 0.50 | `_stack3_dummy` | 0.899 V | 11.4 / 42.3 nA | 24.8 / 3202 nA | 873 nA | 0, 0 |
| PMOS dummies 0.42 in the n-well | `_pmos_dummy` | 0.869 V | 39.5 / 101 nA | 59.6 / 2.3 nA | 28.2 nA | 0, 0 |
| MB0, MB2 on driver a, MB1, MB3 on driver b | `_pairing` | 0.935 V | 8.2 / 275 nA | 20.8 / 7798 nA | | 0, 0 |
| MC0, MC2 on the VSS side of MN0, MN2 | `_cut_vss` | 0.934 V | 8.3 / 276 nA | 21.1 / 7798 nA | | 0, 0 |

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

## 6. Not covered

1. The layout, its extracted netlist and the Liberty. Every figure here is of the schematic.
2. Strikes on the storage nodes, p nodes included: the injection study.
3. The p node above VDD after a long write (section 2, item 5) against the kit's voltage
   limits for the thin oxide.
4. The cold drift of the p nodes at 0 (section 2, item 4) at corners other than sfc.
5. Local mismatch and the ff and fs corners.
