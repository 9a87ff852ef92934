# dimpl_latdice_1: device sizes

D latch, transparent while GATE=1, DICE storage x0..x3 (the schematic beside this note).
Every figure below comes from one ngspice run with the kit's cornerMOSlv.lib and names it.
A run is `sh benches/sim.sh [--extracted] DECK CORNER [DEVICE=W_UM ...]` from the project
root; its folder and name are `build/sim/DECK_CORNER[_ext][_device_wW ...]`.

1. Schematic runs simulate the CDL beside this note (no layout parasitics).
2. `_ext` runs simulate the netlist written by `signoff extract signoff/dimpl.toml
   dimpl_latdice_1` from the built layout: the layout's devices with their diffusion areas,
   and 75 wiring capacitances (no wire resistance).
3. Inputs are straight ramps (20..80 % in 50 ps), Q drives 10 fF, delays are read at 50 %,
   edges at 20..80 % unless marked 10..90 %.

| corner | models | vdd | temp | use |
|---|---|---|---|---|
| typ | mos_tt | 1.20 V | 25 C | Liberty corner |
| slow | mos_ss | 1.08 V | 125 C | Liberty corner |
| sf | mos_sf | 1.08 V | 125 C | write-ratio check (slow NMOS, fast PMOS) |
| sfc | mos_sf | 1.08 V | -40 C | the same, cold |

## 1. Devices

All L = 0.13 um, ng = 1. Total-dose floor: NMOS W >= 0.50 um, PMOS W >= 0.42 um. Each layout
slice has one NMOS width, so the NMOS of the input and DICE slices are all 0.64 um.

| device | role | W/L (um) | reason |
|---|---|---|---|
| MNI0, MNI1 | input inverter NMOS, db = !D; two fingers on one db drain | 0.64/0.13 each, 1.28 total | sinks the current of MP0 and MP2 through both transmission gates in a 1 write. One 0.64 um finger failed that write at sf (section 3, item 2). 1.28 um is 1.52 times the least total that writes at sf -40 C (0.84 um, section 3) |
| MPI0, MPI1 | input inverter PMOS, two fingers | 0.42/0.13 each, 0.84 total | floor per finger; drives db high for a 0 write, which nothing fights (MC0, MC2 are off); W2 settles in 319 ps (`latdice_write_slow`) |
| MNA1, MNB1 | clock driver stage 1 NMOS, gn = !GATE | 0.50/0.13 | floor; gn fall 30 ps (`latdice_write_slow`) |
| MPA1, MPB1 | clock driver stage 1 PMOS | 0.64/0.13 | gn carries the most gate (MTP1 0.42, MC0 0.64, stage 2 1.14: 2.20 um); gn rise 47 ps, 86 ps at 10..90 % (`latdice_write_slow`). Too weak with the layout's wiring: section 4 |
| MNA2, MNB2 | clock driver stage 2 NMOS, gp = GATE | 0.50/0.13 | floor; gp fall 26 ps (`latdice_write_slow`) |
| MPA2, MPB2 | clock driver stage 2 PMOS | 0.64/0.13 | gp drives MTN1 (MTN2) only; gp rise 26 ps (`latdice_write_slow`) |
| MTN1, MTN2 | transmission-gate NMOS, db into x0 (x2) | 0.64/0.13 | passes db = 0 against MP0 (MP2); 1.60 times the least pair width that writes at sf -40 C (0.40 um, section 3) |
| MTP1, MTP2 | transmission-gate PMOS | 0.42/0.13 | floor; passes db = 1 at full level, no contest |
| MP0..MP3 | DICE pull-ups, gate x(i-1) | 0.42/0.13 | floor: MP0 and MP2 are what a 1 write fights, so they stay the weakest device |
| MN0..MN3 | DICE pull-downs, gate x(i+1) | 0.64/0.13 | the slice's NMOS width (floor 0.50) |
| MC0, MC2 | cut devices in series with MN0 (MN2), gate gn0 (gn2) | 0.64/0.13 | the slice's NMOS width. Off while GATE=1, so a 0 write into x0 (x2) meets no pull-down: the cut devices remove the write fight on the pull-down side, and the only contest left is the 1 write against MP0, MP2 |
| MNQ, MPQ | output inverter, Q = !x0 | 0.74/0.13, 1.12/0.13 | the kit's sg13g2_inv_1 sizes; Q slew 94 ps rise, 89 ps fall into 10 fF (`latdice_write_slow`) |

## 2. Function and timing (deck `latdice_write`)

One transient: D edges while GATE=1 (W1 writes D=1 over a stored 0, W2 D=0 over a stored 1),
GATE edges with D set (W3 D=1, W4 D=0), and a hold after each close with D toggling 2 to 4
times. `fails` counts missed checks, one of them any inner clock edge over 100 ps.

| figure | typ schematic | typ extracted | slow schematic | slow extracted |
|---|---|---|---|---|
| run | `latdice_write_typ` | `latdice_write_typ_ext` | `latdice_write_slow` | `latdice_write_slow_ext` |
| D->Q rise / fall | 170 / 207 ps | 224 / 283 ps | 273 / 323 ps | 372 / 453 ps |
| GATE->Q rise / fall | 202 / 219 ps | 290 / 308 ps | 325 / 342 ps | 481 / 495 ps |
| Q slew rise / fall | 60 / 55 ps | 72 / 76 ps | 94 / 89 ps | 113 / 125 ps |
| write settles, W1 / W2 / W3 / W4 | 188 / 210 / 224 / 221 ps | 260 / 312 / 328 / 336 ps | 299 / 319 / 357 / 337 ps | 428 / 490 / 540 / 532 ps |
| Q in the holds, worst distance from its rail | 0.015 % of vdd | 0.22 % | 0.019 % | 0.24 % |
| slowest inner clock edge (gn rise), 20..80 / 10..90 % | 36 / 63 ps | 55 / 99 ps | 47 / 86 ps | 81 / 146 ps |
| fails | 0 | 0 | 0 | 1 (the gn rise) |

1. Every x node is within 0.01 % of vdd of its rail 1.9 ns after each write and at the end
   of each hold, in all eight `latdice_write` runs (four corners, schematic and extracted).
2. The extracted netlist is 32 to 48 % slower than the schematic at typ and slow.
3. sf and sfc: schematic D->Q rise 250 ps (sf) and 291 ps (sfc), fails = 0
   (`latdice_write_sf`, `latdice_write_sfc`); extracted 339 ps and 396 ps, fails = 1 at sf
   (gn2 rise 103 ps at 10..90 %) and 0 at sfc (`latdice_write_sf_ext`, `latdice_write_sfc_ext`).

## 3. Write margin (deck `latdice_wmargin`)

The hard write is a 1 (W1): x0 and x2 fall through MTN1, MTN2 (with MTP1, MTP2) and MNI0,
MNI1 against MP0, MP2. GATE stays open 10 ns; a write counts when every x node is within
10 % of its rail after the close. One pair of widths is swept at a time; the other devices keep their
CDL sizes.

| swept | corner | least that writes (W1 settles) | widest that fails (x0 at 5 ns) | present / least |
|---|---|---|---|---|
| MNI0 = MNI1 | sf | 0.38 um each, 0.76 total (3013 ps) | 0.37 um each (0.65 V) | 1.68 |
| MNI0 = MNI1 | sfc | 0.42 um each, 0.84 total (3558 ps) | 0.41 um each (0.65 V) | 1.52 |
| MTN1 = MTN2 | slow | 0.28 um (2096 ps) | 0.26 um (0.63 V) | 2.29 |
| MTN1 = MTN2 | sf | 0.36 um (848 ps) | 0.34 um (0.63 V) | 1.78 |
| MTN1 = MTN2 | sfc | 0.40 um (3094 ps) | 0.39 um (0.64 V) | 1.60 |

Runs: `latdice_wmargin_CORNER_mni0_wW_mni1_wW` and `latdice_wmargin_CORNER_mtn1_wW_mtn2_wW`
(the lists are at the top of the deck).

| netlist | W1 settles, slow / sf / sfc | runs |
|---|---|---|
| schematic, present sizes | 299 / 272 / 311 ps | `latdice_wmargin_{slow,sf,sfc}` |
| extracted | 428 / 382 / 435 ps | `latdice_wmargin_{slow,sf,sfc}_ext` |

1. The write margin at the present sizes is 1.52: the total MNI width is 1.52 times the least
   that writes at sf -40 C, the worst corner. The transmission-gate pair has 1.60 there.
2. The earlier CDL, one MNI finger of 0.64 um and MN0..MN3, MC0, MC2 at 0.50 um, failed the
   1 write at sf and sfc; there the least single-finger width that wrote at sfc was 0.80 um
   (section 4 of the previous revision of this note: `latdice_wmargin_sf`, `latdice_wmargin_sfc`,
   `latdice_wmargin_sfc_mni_w0p80`, runs of that CDL).

## 4. Open: gn rise with the layout's wiring

With the extracted netlist, gn2 rises in 146 ps (10..90 %, 81 ps 20..80 %) at slow and
103 ps at sf, over the deck's 100 ps budget (`latdice_write_slow_ext`,
`latdice_write_sf_ext`). The extracted netlist puts 3.3 fF of wiring on gn0 and 3.9 fF on
gn2 (0.80 fF and 0.60 fF of it to GATE, which falls while gn rises), on top of the 2.20 um
of gate each drives. Wider MPA1 and MPB1 would speed the edge. They change the CDL and the
layout, so they are left for the compact layout, where the wiring on gn0 and gn2 changes too.

## 5. Liberty beside sg13g2_dlhq_1

The figures below are read from views/lib/dimpl_typ_1p20V_25C.lib and
dimpl_slow_1p08V_125C.lib, written by `make lib` (`python -m dimpl char` on the extracted
netlist), and from the kit's Liberty of the same corners. Delays and constraints are at the
first index, 18.6 ps input slew and 1 fF load.

| figure | typ, dimpl_latdice_1 | typ, sg13g2_dlhq_1 | slow, dimpl_latdice_1 | slow, sg13g2_dlhq_1 |
|---|---|---|---|---|
| D->Q rise / fall | 162 / 211 ps | 176 / 156 ps | 282 / 344 ps | 273 / 241 ps |
| GATE->Q rise / fall | 228 / 237 ps | 151 / 161 ps | 388 / 388 ps | 233 / 250 ps |
| setup, D rise / fall | 80 / 200 ps | 103 / 46 ps | 152 / 315 ps | 159 / 76 ps |
| hold, D rise / fall | -27 / -118 ps | -95 / -37 ps | -56 / -200 ps | -147 / -61 ps |
| D capacitance | 4.51 fF | 2.28 fF | 4.36 fF | 2.13 fF |
| GATE capacitance | 9.81 fF | 2.28 fF | 9.66 fF | 2.13 fF |
| leakage, mean of the states | 407 pW | 369 pW | 2026 pW | 1701 pW |

1. GATE carries the two clock drivers and their wiring, 4.3 times the kit latch's input.
2. The internal energy of Q's arc from D, rising, is 0.0473 pJ at typ, 3.3 times the kit
   latch's 0.0144 pJ. An edge of D moves db, all four DICE nodes and Q.

## 6. Not covered

1. Wire resistance: the extracted netlist holds capacitance only.
2. Local mismatch (the kit's mismatch libraries) and the ff and fs corners.
