# dimpl_latdice_1: device sizes

D latch, transparent while GATE=1, DICE storage x0..x3 (the schematic beside this note).
Every figure below comes from one ngspice run with the kit's cornerMOSlv.lib and names it.
A run is `sh benches/sim.sh [--extracted] DECK CORNER [DEVICE=W_UM ...]` from the project
root; its folder and name are `build/sim/DECK_CORNER[_ext][_device_wW ...]`.

1. Schematic runs simulate the CDL beside this note (no layout parasitics).
2. `_ext` runs simulate the netlist written by `signoff extract signoff/dimpl.toml
   dimpl_latdice_1` from the built layout: the layout's devices with their diffusion areas,
   and 71 wiring capacitances (no wire resistance).
3. Inputs are straight ramps (20..80 % in 50 ps), Q drives 10 fF, delays are read at 50 %,
   edges at 20..80 % unless marked 10..90 %.

| corner | models | vdd | temp | use |
|---|---|---|---|---|
| typ | mos_tt | 1.20 V | 25 C | Liberty corner |
| slow | mos_ss | 1.08 V | 125 C | Liberty corner |
| sf | mos_sf | 1.08 V | 125 C | write-ratio check (slow NMOS, fast PMOS) |
| sfc | mos_sf | 1.08 V | -40 C | the same, cold |

## 1. Devices

All L = 0.13 um, ng = 1. Total-dose floor: NMOS W >= 0.50 um, PMOS W >= 0.42 um. The NMOS of
the input inverter and of the DICE core are all 0.64 um.

| device | role | W/L (um) | reason |
|---|---|---|---|
| MNI0, MNI1 | input inverter NMOS, db = !D; two fingers on one db drain | 0.64/0.13 each, 1.28 total | sinks the current of MP0 and MP2 through both transmission gates in a 1 write. One 0.64 um finger is too narrow for that write at sf (section 3, item 2). 1.28 um is 1.52 times the least total that writes at sf -40 C (0.84 um, section 3) |
| MPI0, MPI1 | input inverter PMOS, two fingers | 0.42/0.13 each, 0.84 total | floor per finger; drives db high for a 0 write, which nothing fights (MC0, MC2 are off); W2 settles in 319 ps (`latdice_write_slow`) |
| MNA1, MNB1 | clock driver stage 1 NMOS, gn = !GATE | 0.50/0.13 | floor; gn fall 30 ps (`latdice_write_slow`) |
| MPA1 | clock driver a stage 1 PMOS | 0.64/0.13 | gn0 carries the most gate (MTP1 0.42, MC0 0.64, stage 2 1.14: 2.20 um); gn0 rise 47 ps, 86 ps at 10..90 % (`latdice_write_slow`), 95 ps at 10..90 % with the layout's wiring (`latdice_write_slow_ext`) |
| MPB1 | clock driver b stage 1 PMOS | 0.80/0.13 | the same gate load as MPA1 with longer wiring: section 4. gn2 rise 88 ps at 10..90 % (`latdice_write_slow_ext`) |
| MNA2, MNB2 | clock driver stage 2 NMOS, gp = GATE | 0.50/0.13 | floor; gp fall 26 ps (`latdice_write_slow`) |
| MPA2, MPB2 | clock driver stage 2 PMOS | 0.64/0.13 | gp drives MTN1 (MTN2) only; gp rise 26 ps (`latdice_write_slow`) |
| MTN1, MTN2 | transmission-gate NMOS, db into x0 (x2) | 0.64/0.13 | passes db = 0 against MP0 (MP2); 1.60 times the least pair width that writes at sf -40 C (0.40 um, section 3) |
| MTP1, MTP2 | transmission-gate PMOS | 0.42/0.13 | floor; passes db = 1 at full level, no contest |
| MP0..MP3 | DICE pull-ups, gate x(i-1) | 0.42/0.13 | floor: MP0 and MP2 are what a 1 write fights, so they stay the weakest device |
| MN0..MN3 | DICE pull-downs, gate x(i+1) | 0.64/0.13 | one NMOS width along the diffusion they share with the cut devices and the transmission gates, where a step in width costs Act.c space (floor 0.50) |
| MC0, MC2 | cut devices in series with MN0 (MN2), gate gn0 (gn2) | 0.64/0.13 | the width of MN0..MN3. Off while GATE=1, so a 0 write into x0 (x2) meets no pull-down: the cut devices remove the write fight on the pull-down side, and the only contest left is the 1 write against MP0, MP2 |
| MNQ, MPQ | output inverter, Q = !x0 | 0.74/0.13, 1.12/0.13 | the kit's sg13g2_inv_1 sizes; Q slew 94 ps rise, 89 ps fall into 10 fF (`latdice_write_slow`) |

## 2. Function and timing (deck `latdice_write`)

One transient: D edges while GATE=1 (W1 writes D=1 over a stored 0, W2 D=0 over a stored 1),
GATE edges with D set (W3 D=1, W4 D=0), and a hold after each close with D toggling 2 to 4
times. `fails` counts missed checks, one of them any inner clock edge over 100 ps.

| figure | typ schematic | typ extracted | slow schematic | slow extracted |
|---|---|---|---|---|
| run | `latdice_write_typ` | `latdice_write_typ_ext` | `latdice_write_slow` | `latdice_write_slow_ext` |
| D->Q rise / fall | 170 / 207 ps | 194 / 236 ps | 273 / 323 ps | 320 / 375 ps |
| GATE->Q rise / fall | 203 / 219 ps | 238 / 250 ps | 326 / 342 ps | 394 / 397 ps |
| Q slew rise / fall | 60 / 55 ps | 72 / 68 ps | 94 / 89 ps | 114 / 112 ps |
| write settles, W1 / W2 / W3 / W4 | 188 / 210 / 224 / 221 ps | 242 / 249 / 289 / 262 ps | 299 / 319 / 358 / 338 ps | 397 / 388 / 474 / 409 ps |
| Q in the holds, worst distance from its rail | 0.015 % of vdd | 0.16 % | 0.019 % | 0.20 % |
| slowest inner clock edge (gn0 rise), 20..80 / 10..90 % | 35 / 63 ps | 38 / 70 ps | 47 / 86 ps | 53 / 95 ps |
| fails | 0 | 0 | 0 | 0 |

1. Every x node is within 0.01 % of vdd of its rail 1.9 ns after each write and at the end
   of each hold, in all eight `latdice_write` runs (four corners, schematic and extracted).
2. The extracted netlist is 14 to 21 % slower than the schematic in the delays at typ and
   slow.
3. sf and sfc: schematic D->Q rise 250 ps (sf) and 291 ps (sfc), extracted 292 ps and
   348 ps, fails = 0 in all four (`latdice_write_sf`, `latdice_write_sfc`,
   `latdice_write_sf_ext`, `latdice_write_sfc_ext`).
4. The extracted runs simulate the compact layout (section 4).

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
| extracted | 397 / 353 / 403 ps | `latdice_wmargin_{slow,sf,sfc}_ext` |

1. The write margin at the present sizes is 1.52: the total MNI width is 1.52 times the least
   that writes at sf -40 C, the worst corner. The transmission-gate pair has 1.60 there.
2. One MNI finger of 0.64 um, as an earlier schematic had, is less than the 0.76 um total
   that the sweep above finds to write at sf, and less than the 0.84 um at sfc.

## 4. gn rise with the layout's wiring

The deck asks every inner clock edge for under 100 ps (10..90 %). On the extracted netlist of
the first layout, gn2 rose in 146 ps at slow and 103 ps at sf. On the compact layout, with
MPA1 and MPB1 both at 0.64 um, gn0 rose in 94 ps and gn2 in 109 ps at slow, so the run
`latdice_write_slow_ext` failed on gn2 alone. gn2's wiring is the longer of the two: MPB1 and
MNB1 stand beside the input inverter at one end of the row, and gn2's loads (MC2, MTP2 and
the gate of MPB2) near the other end. MPB1 is therefore 0.80 um. gn2 now rises in 88 ps at
slow and every edge of the four `latdice_write_*_ext` runs is under 100 ps (section 2). MPA1
stays at 0.64 um, with gn0's 95 ps at slow.

## 5. Liberty beside sg13g2_dlhq_1

The figures below are read from views/lib/dimpl_typ_1p20V_25C.lib and
dimpl_slow_1p08V_125C.lib, written by `make lib` (`python -m dimpl char` on the extracted
netlist), and from the kit's Liberty of the same corners. Delays and constraints are at the
first index, 18.6 ps input slew and 1 fF load.

| figure | typ, dimpl_latdice_1 | typ, sg13g2_dlhq_1 | slow, dimpl_latdice_1 | slow, sg13g2_dlhq_1 |
|---|---|---|---|---|
| D->Q rise / fall | 133 / 170 ps | 176 / 156 ps | 230 / 274 ps | 273 / 241 ps |
| GATE->Q rise / fall | 175 / 183 ps | 151 / 161 ps | 301 / 296 ps | 233 / 250 ps |
| setup, D rise / fall | 85 / 123 ps | 103 / 46 ps | 157 / 200 ps | 159 / 76 ps |
| hold, D rise / fall | -32 / -65 ps | -95 / -37 ps | -70 / -113 ps | -147 / -61 ps |
| D capacitance | 4.29 fF | 2.28 fF | 4.14 fF | 2.13 fF |
| GATE capacitance | 4.61 fF | 2.28 fF | 4.45 fF | 2.13 fF |
| leakage, mean of the states | 411 pW | 369 pW | 2050 pW | 1701 pW |

1. D drives 2.12 um of gate (the input inverter's two fingers each side) against 1.39 um in
   the kit latch's schematic, and GATE 2.44 um (both clock drivers' first stages) against
   1.58 um.
2. The internal energy of Q's arc from D, rising, is 0.0430 pJ at typ, 3.0 times the kit
   latch's 0.0144 pJ. An edge of D moves db, all four DICE nodes and Q.

## 6. Not covered

1. Wire resistance: the extracted netlist holds capacitance only.
2. Local mismatch (the kit's mismatch libraries) and the ff and fs corners.
