# dimpl_lattdice_1: the floating p nodes in hold, extracted

## The risk

dimpl_lattdice_1 is a D latch with TDICE storage. Each storage node xi is pulled up by two
PMOS in series whose gates are the node pi. While GATE=1 the block transistor MBi passes
x(i-1) to pi, and while the latch holds pi floats. A p node that holds a 1 was charged through
an NMOS, so it sits at about VDD - Vtn. The PMOS it gates is then not fully off and conducts
against the NMOS that holds its x node at 0. This is the cell's known risk. It shows as the
level of the p nodes at 1, the static supply current and the low level of the x nodes in hold.

The figures below come from the hold deck `lattdice_hold` on the extracted netlist of the
drawn layout, which carries the layout's devices and wiring capacitance. Each run is
`sh benches/sim.sh --cell dimpl_lattdice_1 --extracted lattdice_hold CORNER` from the project
root, and each table's header names its folder under build/sim. The typ corner is mos_tt at
1.20 V and 25 C, the slow corner mos_ss at 1.08 V and 125 C. The deck writes each stored bit
by a real write and holds it with D opposite, once for 1 us and once for 10 ms. The section on
the current after a short write uses a second deck, which it describes. A stored 1
leaves p0 and p2 at 1, a stored 0 leaves p1 and p3 at 1. The deck and the schematic's figures
are described in dimpl_lattdice_1: device sizes, section 2.

## The sizes

The sizes were chosen for the hold current. The goal is at most 1 uA per latch at typ, both
soon after the close and after the p nodes have settled in a long hold. The dummies MD0..MD3
take up more charge at the close than the block transistor pushes onto its p node, so in the
schematic a p node at 1 rises at the close, which lowers the current soon after it. The two
PMOS in series keep the current low once the p nodes have settled, where the dummies no longer
help. The block transistors stay at the floor width because a wider one pushes more charge onto
the p node at the close and raises every current. The first stage of each clock driver was
widened so that every inner clock edge stays under 100 ps at slow with room for the layout's
wiring. The PMOS of the second stage was widened after gp0 rose too slowly on the extracted
netlist of the first layout. MPB1, the PMOS of driver b's first stage, was widened further
after gn2 rose too slowly on the extracted netlist of the next layout. The generator did not
route wider driver devices in either stage on those layouts (dimpl_lattdice_1: device sizes,
sections 1 and 5). The figures of this study are of the layout that dimpl/pcells draws at the
same commit as this study, in which driver a is placed at the cell's left end. A layout with
driver a between the output inverter and TG1 gave a much lower current at the end of the 1 us
hold, 9.2 / 31.6 nA at typ (`lattdice_hold_typ_ext` on that layout's extracted netlist, since
overwritten), but it was dropped because the block did not route over it (Design review table,
row T4).

## p nodes at 1

| node, instant | typ, `lattdice_hold_typ_ext` | slow, `lattdice_hold_slow_ext` |
|---|---|---|
| stored 1, p0 / p2, just before the close | 0.763 / 0.763 V | 0.653 / 0.654 V |
| stored 1, p0 / p2, 10 ns after the close | 0.847 / 0.794 V | 0.726 / 0.683 V |
| stored 1, p0 / p2, end of the 1 us hold | 0.847 / 0.794 V | 0.726 / 0.682 V |
| stored 1, p0 / p2, after 10 ms | 0.787 / 0.786 V | 0.319 / 0.314 V |
| stored 0, p1 / p3, just before the close | 0.764 / 0.766 V | 0.657 / 0.660 V |
| stored 0, p1 / p3, 10 ns after the close | 0.724 / 0.794 V | 0.623 / 0.684 V |
| stored 0, p1 / p3, end of the 1 us hold | 0.724 / 0.794 V | 0.622 / 0.684 V |
| stored 0, p1 / p3, after 10 ms | 0.785 / 0.786 V | 0.311 / 0.338 V |
| retention, stored 1 / stored 0 | over 10 ms | 540 / 340 us |
| after the operating point, p1 / p3, just before the close | 1.102 / 1.102 V | 1.027 / 1.031 V |
| after the operating point, p1 / p3, 10 ns after the close | 1.160 / 1.242 V | 1.077 / 1.153 V |

Retention is the time from the close until the first p node crosses vdd/2 in the 10 ms hold.
The last two rows are the close that follows the operating point, where GATE has been high
for ever.

## p nodes at 0

| node, instant | typ, `lattdice_hold_typ_ext` | slow, `lattdice_hold_slow_ext` |
|---|---|---|
| stored 1, p1 / p3, end of the 1 us hold | 0.053 / 0.044 V | 0.040 / 0.031 V |
| stored 1, p1 / p3, after 10 ms | 0.335 / 0.335 V | 0.038 / 0.039 V |
| stored 0, p0 / p2, end of the 1 us hold | -0.049 / -0.037 V | -0.038 / -0.031 V |
| stored 0, p0 / p2, after 10 ms | 0.335 / 0.335 V | 0.021 / 0.023 V |

## Supply current

The current flows into the cell. At the end of the 1 us hold it is the mean over the last
10 ns.

| instant, stored 1 / stored 0 | typ, `lattdice_hold_typ_ext` | slow, `lattdice_hold_slow_ext` |
|---|---|---|
| 10 ns after the close | 151 / 574 nA | 175 / 461 nA |
| end of the 1 us hold | 151 / 570 nA | 176 / 459 nA |
| after 5 ms | 254 / 295 nA | 12860 / 12321 nA |
| after 10 ms | 274 / 279 nA | 12915 / 12378 nA |

## x nodes at 0

| node, hold | typ, `lattdice_hold_typ_ext` | slow, `lattdice_hold_slow_ext` |
|---|---|---|
| stored 1, x0 / x2, highest in the 1 us hold | 14.5 / 22.8 mV | 13.3 / 20.7 mV |
| stored 0, x1 / x3, highest in the 1 us hold | 1.1 / 1.8 mV | 2.5 / 3.6 mV |
| stored 1, x0 / x2, highest in the 10 ms hold | 0.31 / 0.31 mV | 22.8 / 23.6 mV |
| stored 0, x1 / x3, highest in the 10 ms hold | 0.51 / 0.16 mV | 11.9 / 10.1 mV |

The deck reads the 1 us hold from 1 ns after the close, while D is still changing, and the
10 ms hold from 100 ns after the close. The 1 us figures therefore include D's edge coupled
onto the x nodes, and the 10 ms figures are static levels.

## Wiring capacitance of the p nodes

The extracted netlist gives each p node 1.2 to 1.3 fF of wiring capacitance. The part of it
to the nets that move at the close is listed below in aF. gn and gp are those of the p node's
own clock driver, gn0 and gp0 for p0 and p1, gn2 and gp2 for p2 and p3.

| p node | gn | gp | GATE | db | D |
|---|---|---|---|---|---|
| p0 | 55.9 | 70.7 | 4.5 | 7.0 | 0 |
| p1 | 13.1 | 3.6 | 77.3 | 320.5 | 26.6 |
| p2 | 20.5 | 32.7 | 161.3 | 25.1 | 17.1 |
| p3 | 310.3 | 80.1 | 105.1 | 299.4 | 6.3 |

## Comparison with dimpl_latdice_1

dimpl_latdice_1 has no floating node, so its hold current is its leakage. Its leakage is
taken from the leakage power of the typical and slow Liberty views in the two hold states
with D opposite to Q, divided by vdd. The Liberty views were characterised on its extracted
netlist. The ratios use the supply currents of `lattdice_hold_typ_ext` and
`lattdice_hold_slow_ext`.

| hold current, stored 1 / stored 0 | typ | slow |
|---|---|---|
| dimpl_latdice_1, Liberty leakage | 0.394 / 0.396 nA | 1.975 / 2.380 nA |
| dimpl_lattdice_1 at the end of the 1 us hold, times that leakage | 384 / 1439 | 89.3 / 193 |
| dimpl_lattdice_1 after 10 ms, times that leakage | 696 / 705 | 6539 / 5201 |

## Supply current after a short write

A p node at 1 charges through its block transistor for as long as the latch is open with the
new D, and the transistor passes the last part of a 1 only slowly. A shorter write therefore
leaves the p nodes at 1 lower at the close, and the latch draws more current in hold. The hold
deck above writes each bit in 2 ns. The deck `lattdice_hold_write` writes each bit with a
given write length and holds it for 1 us.

Each stored bit starts from the operating point with GATE high and D at the opposite bit, so
the latch has held the opposite bit for long. D turns the write length before GATE falls and
turns back 1 ns after the close. The write length runs from D's 50 % to GATE's falling 50 %,
and the edges are those of the hold deck, 20..80 % in 50 ps. The current is the mean over the
last 10 ns of the hold. The deck counts as a fail each x node or Q outside 10 % of VDD of its
rail 10 ns after the close or at the end of the hold, each p node on the wrong side of VDD/2
at the end of the hold, a supply current that does not flow into the cell, and each figure
that was not measured. Each run is
`sh benches/sim.sh --cell dimpl_lattdice_1 --extracted --param write=LENGTH lattdice_hold_write CORNER`
from the project root, and each row of the tables names its folder under build/sim. The
parameters write_one and write_zero set the two bits' write lengths apart. With the parameter
pulse, GATE falls 1 ns after the operating point, so that the latch holds the opposite bit,
and rises again pulse before the close.

The Liberty allows a write when D's edge comes at least the setup of D against GATE's fall
before the close and GATE stays high for at least the least GATE pulse. With GATE high from
the operating point only the setup limits a write. The limits below are read from
views/lib/dimpl_typ_1p20V_25C.lib and dimpl_slow_1p08V_125C.lib, cell dimpl_lattdice_1,
interpolated linearly at the deck's 50 ps on both pins between the tables' first two index
points (18.6 and 516 ps) and rounded up to the next picosecond. dimpl_lattdice_1: device
sizes, section 6, gives the values at the first index.

| Liberty limit at the deck's edges | typ | slow |
|---|---|---|
| setup of D's rise against GATE's fall, stored 1 | 0.462 ns | 0.711 ns |
| setup of D's fall against GATE's fall, stored 0 | 0.334 ns | 0.486 ns |
| least GATE pulse | 0.504 ns | 0.760 ns |

At typ, current at the end of the 1 us hold:

| write length | run | stored 1 | stored 0 | allowed by the typical Liberty | fails |
|---|---|---|---|---|---|
| 0.5 ns | `lattdice_hold_write_typ_ext_write_0p5n` | 875 nA | 1715 nA | yes, both bits | 0 |
| 2 ns | `lattdice_hold_write_typ_ext_write_2n` | 151 nA | 564 nA | yes, both bits | 0 |
| 10 ns | `lattdice_hold_write_typ_ext_write_10n` | 41.8 nA | 194 nA | yes, both bits | 0 |
| 200 ns | `lattdice_hold_write_typ_ext_write_200n` | 4.9 nA | 24.5 nA | yes, both bits | 0 |

At slow, current at the end of the 1 us hold:

| write length | run | stored 1 | stored 0 | allowed by the slow Liberty | fails |
|---|---|---|---|---|---|
| 0.5 ns | `lattdice_hold_write_slow_ext_write_0p5n` | 5988 nA | 1958 nA | the stored 0 only | 3 |
| 2 ns | `lattdice_hold_write_slow_ext_write_2n` | 177 nA | 450 nA | yes, both bits | 0 |
| 10 ns | `lattdice_hold_write_slow_ext_write_10n` | 46.9 nA | 142 nA | yes, both bits | 0 |
| 200 ns | `lattdice_hold_write_slow_ext_write_200n` | 6.9 nA | 19.2 nA | yes, both bits | 0 |

The three fails of the 0.5 ns write at slow are p nodes at 1 below VDD/2 (0.54 V) at the end
of the hold. They are p0 and p2 of the stored 1, at 0.409 and 0.454 V, whose write the slow
Liberty does not allow, and p1 of the stored 0, at 0.519 V, whose write it allows. The latch
keeps both bits.

The shortest legal writes were run in three forms at each corner. In the first, D's edge
comes the setup before the close with GATE high from the operating point, as in the tables
above. In the second, GATE also stays high for only the least pulse. In the third, D turns
20 ns before the close and GATE is high for the least pulse. Each command carries the
parameters that its folder's name shows, for example `--param write_one=0.462n --param
write_zero=0.334n --param pulse=0.504n` for the second form at typ.

| corner, shortest legal write | run | stored 1 | stored 0 | fails |
|---|---|---|---|---|
| typ, D at the setup, GATE high from the operating point | `lattdice_hold_write_typ_ext_write_one_0p462n_write_zero_0p334n` | 1073 nA | 3017 nA | 0 |
| typ, D at the setup, the least GATE pulse | `lattdice_hold_write_typ_ext_write_one_0p462n_write_zero_0p334n_pulse_0p504n` | 1390 nA | 2998 nA | 0 |
| typ, D 20 ns before the close, the least GATE pulse | `lattdice_hold_write_typ_ext_write_20n_pulse_0p504n` | 1384 nA | 1873 nA | 0 |
| slow, D at the setup, GATE high from the operating point | `lattdice_hold_write_slow_ext_write_one_0p711n_write_zero_0p486n` | 876 nA | 2048 nA | 1 |
| slow, D at the setup, the least GATE pulse | `lattdice_hold_write_slow_ext_write_one_0p711n_write_zero_0p486n_pulse_0p760n` | 1364 nA | 2045 nA | 1 |
| slow, D 20 ns before the close, the least GATE pulse | `lattdice_hold_write_slow_ext_write_20n_pulse_0p760n` | 1369 nA | 1198 nA | 0 |

The fail of each run at slow with D at the setup is p1 of the stored 0, which ends the hold at
0.515 V, below VDD/2.

The goal of at most 1 uA per latch at typ is not met after every write that the Liberty
allows. At typ the 0.5 ns write leaves more than 1 uA in a stored 0, and each of the three
shortest legal writes leaves more than 1 uA in both bits. After the 2, 10 and 200 ns writes
the current at typ stays under the goal.

The review's figures for a 0.5 ns write at typ are those of the first row of the typ table.
Its stimulus reproduces them, GATE high from the operating point with D at the opposite bit
and D's edge 0.5 ns before GATE falls. With GATE low until 1.5 ns before the close, after a
20 ns hold of the opposite bit, the stored 1 gives 877.3 nA and the stored 0 the figure of
that row (`lattdice_hold_write_typ_ext_write_0p5n_pulse_1p5n`, with `--param write=0.5n
--param pulse=1.5n`). A first search with decks that were not kept followed the hold deck's
sequence with a 0.5 ns write. With GATE opened 1 ns before D's edge and the stored 0 written
after the stored 1's hold it gave 877 / 1684 nA, and with the stored 0 written by a 0.5 ns
GATE pulse it gave 1837 nA for the stored 0.

The review's 2 ns figures are the hold deck's, which `lattdice_hold_typ_ext` and
`lattdice_hold_slow_ext` repeat at this commit. The 2 ns row of this deck gives the same
stored 1 within 0.2 nA at both corners. Its stored 0 is 1.0 % lower at typ and 2.0 % lower at
slow, because the hold deck writes its stored 0 by a 2 ns GATE pulse with D low since the hold
before, not by D's edge while GATE is high.

Only the typ and slow corners were run. The plan's study also asks for mos_ff, mos_sf and
mos_fs, and for every corner at -40 and 125 C. A slower GATE edge gives a shorter setup in
the Liberty's tables, and such a write was not run.

## Findings

1. After the hold deck's 2 ns write the extracted netlist meets the goal of 1 uA per latch at
   typ in both holds. Its highest current at typ is then the stored 0's 10 ns after the close,
   at 57 % of the goal. After the shortest writes that the Liberty allows it does not meet the
   goal (item 8). Both hold
   runs print fails = 0, and the latch keeps its bit at both corners.
2. The extracted write at slow passes the deck's limit of 100 ps on the inner clock edges,
   and `lattdice_write_slow_ext` prints fails = 0. Its slowest edge is gn0's rise at 97.7 ps,
   and gn2's rise takes 96.5 ps. The write's figures are in dimpl_lattdice_1: device sizes,
   section 3.
3. The p nodes at 1 move unequally at the close. At typ p0 and p2 of the stored 1 rise by
   0.083 and 0.030 V and p3 of the stored 0 by 0.028 V, while p1 of the stored 0 falls by
   0.039 V. The schematic's p nodes at 1 rise by 0.157 V. The wiring capacitance takes up
   part of the charge of the dummy, and the coupling to the moving nets adds its own. GATE
   and gp fall at the close and gn rises. One nanosecond later D changes and db moves the
   other way, rising for the stored 1 and falling for the stored 0. Summed with these signs
   the couplings of the table above give -12 aF on p0, -165 aF on p2, -168 aF on p3 and
   -362 aF on p1, which is the order of the rises. The current at the end of the 1 us hold
   is 18 times the schematic's for the stored 1 and 70 times for the stored 0, whose p1 is
   the lowest p node at 1 of both.
4. At typ the current after 10 ms is 0.3 % below the schematic's for the stored 1 and 1.3 %
   above it for the stored 0. The p nodes at 1 of both bits approach the same level
   whatever their level after the close. Node p1 of the stored 0 therefore rises in the long
   hold, and the stored 0's current after 10 ms is half that at the end of the 1 us hold.
   Between 5 and 10 ms the current grows by 8 % for the stored 1 and falls by 5 % for the
   stored 0, and the p nodes at 1 move by up to 6 mV, so 10 ms is close to the settled state
   but not at it. The goal is shown met for a 10 ms hold.
5. At slow every p node at 1 starts lower after the close than in the schematic, and the p
   nodes at 1 fall through vdd/2 sooner. After 10 ms the lowest p node at 1 is 0.082 V below
   the schematic's for the stored 1 and 0.085 V below it for the stored 0, and the current is
   1.7 and 1.6 times the schematic's. In the extracted netlist each p node has 0.64 to
   0.82 um² of n+ diffusion with 7.1 to 9.4 um of edge, where the kit's model gives the
   schematic's devices 0.51 um² and 5.0 um per p node. The larger junctions leak more towards
   VSS at 125 C, which is consistent with the lower level. The p nodes settle in the order of
   their diffusion. Node p1 has the most and settles lowest, p2 and p0 follow, and p3 has the
   least and settles highest.
6. After a write that held GATE high for long, p3 rises above vdd by 42 mV at typ and 73 mV
   at slow, less than in the schematic.
7. The static low level of an x node stays under 0.6 mV at typ. At slow after 10 ms it rises
   with the settled current but stays well inside the deck's band of 10 % of vdd.
8. The current in hold depends on how long the latch was open with the new D, and the goal of
   1 uA at typ is not met after every legal write. After a 0.5 ns write, which the typical
   Liberty allows, the stored 0 draws more than 1 uA, and the shortest legal writes leave more
   than 1 uA in both bits (section "Supply current after a short write"). The Liberty's
   leakage is the settled DC state and does not show this current.
9. At slow a write that the slow Liberty allows leaves p1 of the stored 0 below VDD/2 at the
   end of the 1 us hold. The Liberty's settle criterion holds each p node within 10 % of VDD
   of its level in a long-margin cycle, not above VDD/2, so its setup of D's fall admits such a
   write.
