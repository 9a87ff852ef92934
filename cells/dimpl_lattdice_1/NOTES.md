# dimpl_lattdice_1: device sizes

D latch, transparent while GATE=1, TDICE storage x0..x3 with p0..p3 (the schematic beside this
note). Node xi is pulled up by two PMOS in series whose gates are pi and pulled down by an NMOS
whose gate is x(i+1). While GATE=1 the block transistor MBi passes x(i-1) to pi, a 1 as about
VDD - Vtn. While GATE=0 it is open, pi floats, and a strike on two x nodes cannot reach the
PMOS gates. The rest of the cell follows dimpl_latdice_1: the input inverter, two clock drivers
(one per transmission gate), TG1 and TG2 writing db into x0 and x2, the cut devices MC0 and MC2
(N1 and N2 of the plan) and the output inverter. The cell has 40 devices, 12 more than
dimpl_latdice_1. Once it has held its bit for long at slow, a single hit can upset it
(section 7).

The sizes were chosen for the hold current, the cell's main figure. A floating p node at 1
that sits near VDD - Vtn lets its PMOS conduct against the NMOS that holds the x node at 0.
The goal is at most 1 uA per latch at typ, both soon after the close and after the p nodes
have settled in a long hold. The write must work at typ, slow, sf and sfc, and every inner
clock edge must stay under 100 ps at slow with room for the layout's wiring.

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
| slow_cold | mos_ss | 1.08 V | -40 C | hits after a long hold (section 7) |
| slow_0c | mos_ss | 1.08 V | 0 C | the same |

## 1. Devices

All L = 0.13 um, ng = 1. Total-dose floor: NMOS W >= 0.50 um, PMOS W >= 0.42 um.

| device | role | W/L (um) | reason |
|---|---|---|---|
| MNI0, MNI1 | input inverter NMOS, db = !D; two fingers on one db drain | 0.64/0.13 each, 1.28 total | as in dimpl_latdice_1. The hard write now fights a stack of two PMOS and works down to the kit's least width (section 4), so the width is kept for the write's speed |
| MPI0, MPI1 | input inverter PMOS | 0.42/0.13 each | floor; drives db high for a 0 write, which nothing fights |
| MNA1, MNB1 | clock driver stage 1 NMOS, gn = !GATE | 0.50/0.13 | floor |
| MPA1 | clock driver a stage 1 PMOS, gn0 = !GATE | 1.00/0.13 | gn0 carries MTP1 0.42, MC0 0.64, stage 2 1.30 and two dummies 1.00, 3.36 um of gate. At dimpl_latdice_1's 0.64 um gn rises too slowly at slow (section 5, item 7). This width was chosen to leave about 30 ps for the wiring, which added 8 ps to dimpl_latdice_1's gn0 and 23 ps to its gn2. With the wider stage 2 the schematic leaves 28 ps on gn0's rise, and the drawn layout takes 26 ps of it (section 3, item 2). MPA1 stays at 1.00 um, because the generator did not route the earlier layouts with MPA1 = MPB1 at 1.10 or 1.20 um |
| MPB1 | clock driver b stage 1 PMOS, gn2 = !GATE | 1.04/0.13 | gn2 carries the same gate width as gn0. At 1.00 um gn2 rose over the deck's 100 ps at slow on the extracted netlist of an earlier layout. At 1.04 um its rise on the drawn layout stays under the limit at slow and is the second slowest inner clock edge (section 3, item 2). The generator did not route the present column order with MPB1 at 1.08, 1.12, 1.16 or 1.20 um and MPA1 unchanged |
| MNA2, MNB2 | clock driver stage 2 NMOS, gp = GATE | 0.50/0.13 | floor |
| MPA2, MPB2 | clock driver stage 2 PMOS | 0.80/0.13 | gp0 (gp2) drives MTN1 and two block transistors, 1.64 um. At 0.64 um gp0 rose in 117 ps at slow, 10..90 %, on the extracted netlist of an earlier layout, the first one drawn (`lattdice_write_slow_ext` before the layout was redrawn). At 0.80 um it rises in 55.8 ps (57.0 ps for gp2) on the schematic (`lattdice_write_slow`). 1.00 um gives 50.6 ps but slows gn0's rise to 75.1 ps (`lattdice_write_slow_mpa2_w1p00_mpb2_w1p00`). Wider devices in either stage of the driver, among them MPA2 at 1.00 um and MPA1 at 1.20 um with MNA1 at 0.74 um, made the earlier layouts unroutable by the generator, so 0.80 um was the widest those layouts could take |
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
| x at 0, highest in the 1 us hold | 1.9 / 1.5 mV | 2.6 / 1.8 mV | 2.8 / 1.8 mV | 2.4 / 1.8 mV |
| supply current 10 ns after the close | 8.7 / 13.1 nA | 20.9 / 25.9 nA | 166 / 173 nA | 32.5 / 34.6 nA |
| supply current, end of the 1 us hold | 8.3 / 8.1 nA | 21.0 / 20.3 nA | 167 / 169 nA | 32.4 / 30.8 nA |
| p at 1 after 10 ms | 0.786 / 0.786 V | 0.396 / 0.395 V | 0.623 / 0.623 V | 0.766 / 0.766 V |
| p at 0 after 10 ms | 0.359 / 0.358 V | 0.028 / 0.019 V | 0.024 / 0.020 V | 0.959 / 0.958 V |
| x at 0, highest in the 10 ms hold | 0.31 / 0.16 mV | 13.9 / 6.9 mV | 5.4 / 2.7 mV | 0.04 / 0.01 mV |
| supply current after 5 ms | 265 / 265 nA | 7741 / 7760 nA | 3198 / 3221 nA | 11.7 / 9.8 nA |
| supply current after 10 ms | 275 / 275 nA | 7778 / 7798 nA | 3198 / 3221 nA | 11.0 / 10.9 nA |
| retention | over 10 ms | 980 / 990 us | over 10 ms | 665 / 669 us, a p node at 0 rising |
| p after the close that follows the operating point | 1.265 V | 1.181 V | 1.195 V | 1.035 V |
| Q while GATE opens on the stored 0, highest | 0.36 % of vdd | 0.33 % | 0.34 % | 0.33 % |
| fails | 0 | 0 | 0 | 0 |

dimpl_latdice_1 has no floating node, so its hold current is its leakage. The comparison below
takes the Liberty's leakage power in the two hold states with D opposite to Q, divided by vdd
(views/lib/dimpl_typ_1p20V_25C.lib and dimpl_slow_1p08V_125C.lib, written from the extracted
netlist), and gives the schematic's hold currents of the table above as multiples of it.

| hold current, stored 1 / stored 0 | typ | slow |
|---|---|---|
| dimpl_latdice_1, Liberty leakage (extracted) | 0.394 / 0.396 nA | 1.975 / 2.380 nA |
| dimpl_lattdice_1 at the end of the 1 us hold, times that leakage | 21.0 / 20.4 | 10.6 / 8.5 |
| dimpl_lattdice_1 after 10 ms, times that leakage | 699 / 696 | 3938 / 3276 |

1. The goal of 1 uA at typ is met after both holds. The settled current at typ is 3.6 times
   below it.
2. At the close a p node at 1 rises by 0.157 V at typ: its dummy over-compensates the block
   transistor's turn-off. Between 5 and 10 ms the p nodes at typ move by 2 mV and the current
   by 4 %, so the 10 ms figures are close to the settled state.
3. In a long hold the p nodes leak towards a level set by the block transistor's off current
   and the leakage of the p node's junctions and gates. At slow the p nodes at 1 cross vdd/2
   after about 1 ms and settle near 0.4 V, where both PMOS of the stack conduct. The latch
   keeps its bit, and the current grows to the 10 ms figure.
4. At sfc the p nodes at 0 rise instead and set the retention time, because the gate current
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
node at 0 within 10 % of vdd of 0. The two extracted columns simulate the extracted netlist of
the drawn layout, with its devices and wiring capacitance.

| figure | typ | slow | sf | sfc | typ, extracted | slow, extracted |
|---|---|---|---|---|---|---|
| run | `lattdice_write_typ` | `lattdice_write_slow` | `lattdice_write_sf` | `lattdice_write_sfc` | `lattdice_write_typ_ext` | `lattdice_write_slow_ext` |
| D->Q rise / fall | 169 / 244 ps | 271 / 380 ps | 223 / 281 ps | 236 / 295 ps | 195 / 293 ps | 319 / 465 ps |
| GATE->Q rise / fall | 216 / 274 ps | 342 / 429 ps | 281 / 329 ps | 293 / 345 ps | 270 / 337 ps | 437 / 539 ps |
| Q slew rise / fall | 76 / 77 ps | 122 / 122 ps | 106 / 98 ps | 97 / 89 ps | 85 / 102 ps | 138 / 164 ps |
| write settles, W1 / W2 / W3 / W4 | 356 / 286 / 393 / 316 ps | 568 / 435 / 617 / 483 ps | 478 / 319 / 505 / 368 ps | 466 / 315 / 493 / 365 ps | 523 / 383 / 573 / 425 ps | 853 / 598 / 918 / 670 ps |
| slowest inner clock edge, 10..90 % | 55.9 ps | 71.9 ps | 66.8 ps | 56.4 ps | 72.5 ps | 97.7 ps |
| fails | 0 | 0 | 0 | 0 | 0 | 0 |

1. On the schematic the slowest edge at slow is gn0's rise. The room under the limit was meant
   for the layout's wiring (section 1, MPA1).
2. The extracted write at slow passes the deck's limit of 100 ps on the inner clock edges,
   and `lattdice_write_slow_ext` prints fails = 0. Its slowest edge is gn0's rise, 2.3 ps
   under the limit, and gn2's rise is 3.5 ps under it. The other six edges take 82.5 to
   95.3 ps. The extracted netlist gives gn0 4.2 fF of wiring capacitance, 1.66 fF of it to
   GATE and gp0, and gn2 3.7 fF, 1.26 fF of it to GATE and gp2. GATE and gp fall while gn
   rises, so gn0 rises against more coupling than gn2. The generator did not route wider
   drivers in the present column order (section 1, MPA1 and MPB1).
3. In the holds of `lattdice_write_slow` the p nodes at 1 stay at or above 0.809 V and the p
   nodes at 0 at or below 0.049 V. In those of `lattdice_write_slow_ext` they stay at or above
   0.623 V and at or below 0.053 V.
4. At slow the writes settle 1.4 to 1.9 times as slowly as dimpl_latdice_1's. A p node
   follows its x node through an NMOS that passes a 1 only slowly near VDD - Vtn, and the
   stacked pull-ups are about half as strong. The extracted netlist settles 1.4 to 1.5 times
   as slowly as the schematic at slow.
5. The write-margin deck writes on the extracted netlist at slow at the CDL sizes
   (`lattdice_wmargin_slow_ext`, fails = 0). Its W1 is the write deck's W1, and its W2 and W3
   settle in 676 and 932 ps.

## 4. Write margin (deck `lattdice_wmargin`)

The deck is latdice_wmargin's (dimpl_latdice_1's note, section 3) for this cell. The hard write
is a 1 (W1): x0 and x2 fall through MTN1, MTN2 and MNI0, MNI1 against the pull-up stacks of x0
and x2. Each sweep sets one pair of widths and keeps the others at their CDL sizes, at 0.15,
0.18, 0.20, 0.22, 0.24, 0.26, 0.28, 0.30, 0.35, 0.40 and 0.50 um.

| swept | corners | least that writes | W1 settles at 0.15 um |
|---|---|---|---|
| MTN1 = MTN2 | slow, sf, sfc | 0.15 um, the kit's least width, at every corner | 972 / 995 / 1232 ps |
| MNI0 = MNI1 | sf, sfc | 0.15 um each at both corners | 1222 / 1347 ps |

Runs: `lattdice_wmargin_CORNER_mtn1_wW_mtn2_wW` and `lattdice_wmargin_CORNER_mni0_wW_mni1_wW`,
and `lattdice_wmargin_{slow,sf,sfc}` at the CDL sizes. The pull-up stack is about half as
strong as dimpl_latdice_1's single PMOS, so no width of the writing devices fails, and their
present widths set the write's speed, not whether it happens.

W1 settles sooner with MTN1 = MTN2 at 0.15 um (972 ps) than at 0.18 um (1035 ps), and the same
order shows in every sweep. The kit's sg13_lv_nmos card has no width bins, and its current per
micrometre rises steeply below about 0.3 um, so a whole device drives least between 0.16 and
0.17 um. At slow, with 1.08 V on the gate and 0.1 V on the drain, one device drives 18.1 uA at
0.15 um and 16.5 uA at 0.18 um (a single-device deck, not kept). While x0 falls, its pull-up
stack returns about 16.4 uA at every width, so 2 % more current in MTN1 gives 6 % more net
current out of x0. Every node of W1 then crosses 50 % about 6 % sooner, in the same order.
x0's capacitance is 4.42 fF at all three widths (probes with 0 V sources at x0 in copies of the
runs' netlists, not kept).

## 5. Study of the hold current

Each idea was run with the hold deck at typ, slow and sf, either as a variant schematic in
study/ (the run's suffix names it) or as width overrides on the cell's CDL. The table gives the
higher of the two stored bits. The p node at 1 10 ns after the close is given at typ. These
runs, the items below included, were made with the clock driver's stage 2 PMOS MPA2 and MPB2
at 0.64 um and MPB1 at 1.00 um, before they were widened (section 1), except the two variants
with PMOS partners and item 8.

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
| PMOS partners beside the block transistors, wider first clock stages | `_partners` | 1.380 V | 0.43 / 0.42 nA | 2.47 / 2.57 nA | 29.6 nA | 0, 0 |
| the same without dummies | `_partners_no_dummy` | 1.126 V | 0.47 / 0.42 nA | 2.65 / 2.57 nA | 29.6 nA | 0, 0 |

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
8. PMOS partners (study variant partners). PMOS devices MBP0..MBP3, 0.42 um, from x(i-1) to
   pi with gate gn, beside the block transistors. A p node at 1 is then written to VDD, and in
   hold MBPi's off current holds it there against the leakage of its n+ diffusions, as MBi's
   holds a p node at 0. After 10 ms a p node at 1 stands at 1.196 V at typ and 1.079 V at slow,
   where the cell's falls to 0.396 V at slow. No single hit upsets the variant after a long
   hold at typ or slow (section 7). The partners add 0.84 um of gate to each gn, so the first
   clock stages are wider: with the cell's first stages gn0 rises in 82.2 ps at slow on the
   schematic (`lattdice_write_slow_partners_mna1_w0p5_mnb1_w0p5_mpa1_w1p0_mpb1_w1p04`), and
   with MNA1 = MNB1 = 0.64 um and MPA1 = MPB1 = 1.30 um the slowest edge is 67.1 ps
   (`lattdice_write_slow_partners`). The variant passes the hold and write decks at typ,
   slow, sf and sfc (`lattdice_hold_CORNER_partners`, `lattdice_write_CORNER_partners`,
   fails 0). A p node at 1 rises above VDD at each close, to 1.380 V at typ 10 ns after it,
   because its dummy takes up more charge than MBi pushes onto a node at VDD. After a 0.5 ns
   write it draws 0.40 / 0.43 nA at the end of the 1 us hold at typ
   (`lattdice_hold_write_typ_partners_write_0p5n`). Without the dummies a p node at 0 is
   pushed 0.158 V below VSS at the close at typ, outside the write deck's 10 % of VDD
   (`lattdice_write_typ_partners_no_dummy`, fails 3, and fails 3 at slow, sf and sfc). At
   sfc the variant's p nodes at 0 still rise past VDD/2 in a long hold, after 682 / 689 us
   (`lattdice_hold_sfc_partners`), and neither removing the dummies nor widening MB0..MB3 to
   1.00 or 2.00 um brings them below VDD/2 after 10 ms (0.957, 0.907 and 0.815 V,
   `lattdice_hold_sfc_partners_no_dummy` and `lattdice_hold_sfc_partners_mb0_w1p0_mb1_w1p0_mb2_w1p0_mb3_w1p0`
   and the like). The layout generator has not drawn the variant within the area goal with
   every inner clock edge under 100 ps and every p node at 0 within 10 % of VDD on the
   extracted netlist (signoff/pending, dimpl:spec:held_strike_upsets).

## 6. Liberty beside dimpl_latdice_1

The figures below are read from views/lib/dimpl_typ_1p20V_25C.lib and
dimpl_slow_1p08V_125C.lib, written by `make lib` (`python -m dimpl char` on the extracted
netlist). Delays and constraints are at the first index, 18.6 ps input slew and 1 fF load.
dimpl_latdice_1's note, section 5, gives its figures beside sg13g2_dlhq_1 from the same files.

| figure | typ, dimpl_lattdice_1 | typ, dimpl_latdice_1 | slow, dimpl_lattdice_1 | slow, dimpl_latdice_1 |
|---|---|---|---|---|
| D->Q rise / fall | 123 / 217 ps | 133 / 170 ps | 204 / 351 ps | 230 / 274 ps |
| GATE->Q rise / fall | 207 / 261 ps | 175 / 183 ps | 344 / 425 ps | 301 / 296 ps |
| setup, D rise / fall | 450 / 320 ps | 85 / 123 ps | 700 / 469 ps | 157 / 200 ps |
| hold, D rise / fall | -8 / 31 ps | -32 / -65 ps | -22 / 45 ps | -70 / -113 ps |
| least GATE pulse | 493 ps | 135 ps | 748 ps | 239 ps |
| D capacitance | 6.61 fF | 4.29 fF | 6.47 fF | 4.14 fF |
| GATE capacitance | 10.52 fF | 4.61 fF | 10.33 fF | 4.45 fF |
| leakage, mean of the states | 222 nW | 411 pW | 9.11 uW | 2050 pW |

1. Setup, hold and the least pulse also require every x and p node within 10 % of VDD of its
   level with a long margin (the characteriser's settle criterion, for the nodes listed in
   settle_nodes of the cell's .toml). A p node follows its x node through a block
   transistor that passes a 1 slowly, so the TDICE latch needs 2.3 to 5.3 times the setup
   and 3.1 to 3.7 times the least pulse of dimpl_latdice_1.
2. The leakage of the four states with GATE low is the DC operating point, where the
   floating p nodes sit at their settled level, as after a long hold (section 2). The two
   states with GATE high leak 525 and 540 pW at typ. The leakage is not the current after a
   write. A p node at 1 starts its hold at a level that depends on how long the latch was
   open, and in a 1 us hold the current lies below the leakage after a long write and above
   it after a short one. The study of the extracted netlist (dimpl_lattdice_1: the floating p
   nodes in hold, extracted, section "Supply current after a short write") gives the current
   at the end of a 1 us hold against the write length at typ and slow. After the shortest
   writes that the Liberty allows it exceeds the goal of 1 uA at typ in both bits.
3. D reaches both input-inverter fingers, which stand beside TG1 and TG2 at the two halves of
   the cell, and GATE both clock drivers, at the two ends. Their wiring and the wider
   first stages (MPA1 1.00 um, MPB1 1.04 um) make the larger input capacitances.
4. Each delay and slew is that of the first write after the operating point with GATE
   high, the latch after a long transparent phase. A p node at 1 then stands at its
   highest (section 2), and the write that turns it is slowest. Delay runs that started a
   few nanoseconds after a write gave Q's slew after GATE rises 5 to 7 % under signoff's
   simulation at three table points (design review, row T5).

## 7. Hits after a long hold (bench `held_strike`)

benches/strike_hold.py writes each stored bit by a 2 ns GATE pulse, holds it with GATE low
and D opposite, and then strikes one node of the held latch. Each storage node is struck with
500 and 1000 fC in the sense its diffusion allows, and each inner clock with 500 fC. The
upset is judged 20 ns after the pulse start. signoff runs the bench as held_strike, on the
extracted netlist at typ and slow after a 10 ms hold, behind the rows held_strike_upsets,
held_strike_charge_error and held_strike_wrong_sense. A run by hand is `python3
benches/strike_hold.py --cell dimpl_lattdice_1 --netlist NETLIST [--hold-ms MS] [--corner C]
--out DIR`.

| netlist | hold | corner | runs | upsets |
|---|---|---|---|---|
| extracted, signoff's held_strike at commit d8b9e70 | 10 ms | typ | 32 | 0 |
| extracted, the same run | 10 ms | slow | 24 | 12 |
| this CDL, as its copy tests/cases/lattdice_floating_p.cdl (build/strike/hold_floating_p) | 10 ms | typ and slow | 56 | 8 |
| this CDL (build/strike/hold_cell_cold) | 100 ms | slow_cold and slow_0c | 80 | 12 |
| study variant partners (build/strike/hold_partners) | 10 ms | typ and slow | 80 | 0 |
| study variant partners (build/strike/hold_partners_1s) | 1 s | typ and slow | 80 | 0 |
| study variant partners (build/strike/hold_partners_cold) | 100 ms | slow_cold and slow_0c | 80 | 12 |

1. At slow the p nodes at 1 of the cell leak to 0.31 to 0.34 V within the 10 ms hold
   (section 2, item 3). The PMOS pair that such a node gates then conducts into an x node at
   0, which only its NMOS holds. A hit that pulls the x node gating that NMOS down, or a hit
   on gn0, gn2 or gp2 that opens a transmission gate or a block transistor, lets the latch
   flip. On the extracted netlist the hits on x0, x2 and x3, at 500 and 1000 fC, and on gn0,
   gn2 and gp2 upset it with a stored 0, and the hits on x3 and gn0 with a stored 1. On the
   schematic 8 hits upset it, all with a stored 0.
2. The study variant with PMOS partners holds its p nodes at 1 near VDD, and no hit upsets it
   after 10 ms or 1 s at typ or slow.
3. At slow_cold and slow_0c the p nodes at 0 of the cell and of the variant rise past VDD/2
   in the hold (section 2, item 4), to 0.71 to 0.87 V. With a stored 0, 500 and 1000 fC on
   x0, x1 or p1 then upset either, and the stored 1 held in every run.
4. Each row's largest charge error is 0.0144 % and no run has the wrong sense.

## 8. Not covered

1. Two-node strikes, and single hits on the storage nodes other than after a long hold: the
   injection study.
2. The p node above VDD after a long write (section 2, item 5) against the kit's voltage
   limits for the thin oxide.
3. The cold drift of the p nodes at 0 (section 2, item 4) at corners other than sfc.
4. Local mismatch and the ff and fs corners.
5. The p nodes' settling is judged against a long-margin cycle whose own p nodes still creep
   up while GATE is open, so the setup and pulse found depend on how long that cycle keeps
   GATE high.
