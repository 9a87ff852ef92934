# dimpl_latdice_1: device sizes

D latch, transparent while GATE=1, DICE storage x0..x3 (the schematic beside this note).
Every figure below comes from a schematic-level ngspice run (no layout parasitics) with the
kit's cornerMOSlv.lib, and names its run. A run is
`sh benches/sim.sh DECK CORNER [DEVICE=W_UM ...]` from the project root; its folder and its
name are `build/sim/DECK_CORNER[_device_wW]`. Inputs are straight ramps (20..80 % in 50 ps),
Q drives 10 fF, delays are read at 50 %, edges at 20..80 % unless marked 10..90 %.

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
| MNI | input inverter NMOS, db = !D | 0.64/0.13 | sinks the current of MP0 and MP2 through both transmission gates while a 1 is written; sets the write contest (section 3). Too weak at sf: see section 4 |
| MPI | input inverter PMOS | 0.84/0.13 | drives db high for a 0 write, which nothing fights (MC0, MC2 are off); write settles in 303 ps (`latdice_write_slow`, W2) |
| MNA1, MNB1 | clock driver stage 1 NMOS, gn = !GATE | 0.50/0.13 | floor; gn fall 29 ps (`latdice_write_slow`) |
| MPA1, MPB1 | clock driver stage 1 PMOS | 0.64/0.13 | gn carries the most gate (TP1, MC0, stage 2: 2.06 um); gn rise 45 ps, 83 ps at 10..90 % (`latdice_write_slow`), the slowest inner edge, under 100 ps |
| MNA2, MNB2 | clock driver stage 2 NMOS, gp = GATE | 0.50/0.13 | floor; gp fall 26 ps (`latdice_write_slow`) |
| MPA2, MPB2 | clock driver stage 2 PMOS | 0.64/0.13 | gp drives TN1 (TN2) only; gp rise 25 ps (`latdice_write_slow`) |
| MTN1, MTN2 | transmission-gate NMOS, db into x0 (x2) | 0.64/0.13 | passes db = 0 against MP0 (MP2); 1.33 times the least pair width that writes at slow (0.48 um, section 3) |
| MTP1, MTP2 | transmission-gate PMOS | 0.42/0.13 | floor; passes db = 1 at full level, no contest |
| MP0..MP3 | DICE pull-ups, gate x(i-1) | 0.42/0.13 | floor: MP0 and MP2 are what a 1 write fights, so they stay the weakest device |
| MN0..MN3 | DICE pull-downs, gate x(i+1) | 0.50/0.13 | floor |
| MC0, MC2 | cut devices in series with MN0 (MN2), gate gn | 0.50/0.13 | floor; off while GATE=1, so a 0 write into x0 (x2) meets no pull-down |
| MNQ, MPQ | output inverter, Q = !x0 | 0.74/0.13, 1.12/0.13 | the kit's sg13g2_inv_1 sizes; Q slew 114 ps rise, 90 ps fall into 10 fF (`latdice_write_slow`) |

## 2. Function and timing (deck `latdice_write`)

One transient: D edges while GATE=1 (W1 writes D=1 over a stored 0, W2 D=0 over a stored 1),
GATE edges with D set (W3 D=1, W4 D=0), and a hold after each close with D toggling 2 to 4
times. Every check passed at both corners (`fails = 0`).

| figure | typ (`latdice_write_typ`) | slow (`latdice_write_slow`) |
|---|---|---|
| D->Q rise / fall | 310 / 197 ps | 593 / 305 ps |
| GATE->Q rise / fall | 330 / 212 ps | 624 / 330 ps |
| Q slew rise / fall | 72 / 56 ps | 114 / 90 ps |
| write settles, all x within 10 % of rail, W1 / W2 / W3 / W4 | 323 / 200 / 346 / 215 ps | 612 / 303 / 648 / 327 ps |
| worst x distance from its rail, 1.9 ns after any write or at the end of any hold | < 0.01 % of vdd | < 0.01 % of vdd |
| Q in the holds, worst distance from its rail | 0.013 % of vdd | 0.016 % of vdd |
| slowest inner clock edge, 20..80 % / 10..90 % | 34 / 61 ps (gn rise) | 45 / 83 ps (gn rise) |

The rise of Q (a 1 written, x0 falling) is twice its fall at slow: x0 and x2 stall near
vdd/2 while MNI and the transmission gates pull against MP0 and MP2, until x1 and x3 flip.

## 3. Write margin (deck `latdice_wmargin`, slow)

The hard write is a 1: x0 and x2 fall through TN1, TN2 (with TP1, TP2) and MNI against MP0,
MP2. GATE stays open 10 ns; a write counts when every x node is within 10 % of its rail after
the close.

| TN1 (um) | TN2 (um) | writes | W1 settles | run |
|---|---|---|---|---|
| 0.64 | 0.64 | yes | 612 ps | `latdice_wmargin_slow_mtn1_w0p64` |
| 0.50 | 0.64 | yes | 717 ps | `latdice_wmargin_slow_mtn1_w0p50` |
| 0.15 | 0.64 | yes | 1970 ps | `latdice_wmargin_slow_mtn1_w0p15` |
| 0.50 | 0.50 | yes | 1115 ps | `latdice_wmargin_slow_mtn1_w0p50_mtn2_w0p50` |
| 0.48 | 0.48 | yes | 1642 ps | `latdice_wmargin_slow_mtn1_w0p48_mtn2_w0p48` |
| 0.46 | 0.46 | no, x0 stalls at 0.62 V | | `latdice_wmargin_slow_mtn1_w0p46_mtn2_w0p46` |

1. TN1 alone writes down to 0.15 um, the model's least width: TN2 pulls x2 down, x1 rises
   and turns MP2 off, and x3 then turns MP0 off. No TN1 width within the model fails.
2. TN1 and TN2 together, as they will be drawn: least width that writes is 0.48 um; 0.64 um
   is 1.33 times that. At 0.50 um (the floor) the write takes 1.1 ns.

## 4. Proposed change: MNI 0.64 -> 1.00 um

At sf the 1 write fails with the present sizes: x0 stalls at 0.71 V (125 C) and 0.74 V
(-40 C), and Q never rises (`latdice_wmargin_sf`, `latdice_wmargin_sfc`,
`latdice_write_sf`, `latdice_write_sfc`: fails = 5). MNI carries both written nodes' current,
so it is the lever: wider TN1 and TN2 (0.84 or 1.00 um) or MP1 and MP3 (0.64 or 0.84 um)
still fail at sfc (`latdice_wmargin_sfc_mtn1_w1p00_mtn2_w1p00`,
`latdice_wmargin_sfc_mp1_w0p84_mp3_w0p84` and the 0.84 um, 0.64 um runs).

| MNI (um) | sf 125 C, W1 settles | sf -40 C, W1 settles | runs |
|---|---|---|---|
| 0.64 | fails | fails | `latdice_wmargin_sf`, `latdice_wmargin_sfc` |
| 0.72 | 849 ps | fails | `latdice_wmargin_sf{,c}_mni_w0p72` |
| 0.76 | 561 ps | fails | `latdice_wmargin_sf{,c}_mni_w0p76` |
| 0.80 | 458 ps | 847 ps | `latdice_wmargin_sf{,c}_mni_w0p80` |
| 1.00 | 296 ps | 360 ps | `latdice_wmargin_sf{,c}_mni_w1p00` |

Proposed line, one finger, no extra layout width (a taller NMOS Activ):

    MNI db D VSS VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=1

1.00 um is 1.25 times the least width found that writes at sf -40 C (0.80 um; 0.76 um
fails). With it every check of `latdice_write` passes at all four corners
(`latdice_write_{typ,slow,sf,sfc}_mni_w1p00`), D->Q rise falls to 183 ps (typ) and 296 ps
(slow), GATE->Q rise to 213 ps and 344 ps, the falls move by under 2 %, and the TN1, TN2
pair writes at slow down to 0.30 um, where 0.24 um fails
(`latdice_wmargin_slow_mni_w1p00_mtn1_w0p30_mtn2_w0p30`, `..._w0p24_mtn2_w0p24`). Cost: D's
gate width rises from 1.48 to 1.84 um. If the input slice is drawn as two fingers anyway,
`w=1.28u ng=2` also works (sf 248 ps, sf -40 C 288 ps: `latdice_wmargin_sf{,c}_mni_w1p28_ng2`).

## 5. Not covered

1. Layout parasitics: the figures are schematic-level; the extracted netlist will be slower.
2. Local mismatch (the kit's mismatch libraries) and the ff and fs corners.
3. Setup, hold, pulse width and input capacitance: the characteriser's job.
