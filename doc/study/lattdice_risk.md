# dimpl_lattdice_1: the floating p nodes in hold, extracted

## The risk

dimpl_lattdice_1 is a D latch with TDICE storage. Each storage node xi is pulled up by two
PMOS in series whose gates are the node pi. While GATE=1 the block transistor MBi and its
PMOS partner MBPi pass x(i-1) to pi, and while the latch holds pi floats. A p node at 1 that
falls towards VSS lets its PMOS pair conduct against the NMOS that holds its x node at 0, and
a p node at 0 that rises towards VDD turns off the pull-up of an x node at 1. Either leaves
the latch weaker than DICE storage until the next write. This is the cell's known risk. It
shows as the level of the p nodes, the static supply current and the low level of the x nodes
in hold.

The figures below come from the hold deck `lattdice_hold` on the extracted netlist of the
drawn layout, which carries the layout's devices and wiring capacitance. Each run is
`sh benches/sim.sh --cell dimpl_lattdice_1 --extracted lattdice_hold CORNER` from the project
root, and each table's header names its folder under build/sim. The typ corner is mos_tt at
1.20 V and 25 C, the slow corner mos_ss at 1.08 V and 125 C. The deck writes each stored bit
by a real write and holds it with D opposite, once for 1 us and once for 10 ms. A stored 1
leaves p0 and p2 at 1, a stored 0 leaves p1 and p3 at 1. The deck and the schematic's figures
are described in dimpl_lattdice_1: device sizes, section 2, and the hits after a long hold
in its section 7.

## p nodes

| node, instant | typ, `lattdice_hold_typ_ext` | slow, `lattdice_hold_slow_ext` |
|---|---|---|
| stored 1, p0 / p2 at 1, just before the close | 1.200 / 1.200 V | 1.079 / 1.080 V |
| stored 1, p0 / p2 at 1, 10 ns after the close | 1.357 / 1.339 V | 1.218 / 1.201 V |
| stored 1, p0 / p2 at 1, end of the 1 us hold | 1.295 / 1.284 V | 1.130 / 1.121 V |
| stored 1, p0 / p2 at 1, after 10 ms | 1.197 / 1.197 V | 1.079 / 1.079 V |
| stored 0, p1 / p3 at 1, 10 ns after the close | 1.278 / 1.292 V | 1.150 / 1.162 V |
| stored 0, p1 / p3 at 1, end of the 1 us hold | 1.262 / 1.265 V | 1.118 / 1.113 V |
| stored 0, p1 / p3 at 1, after 10 ms | 1.197 / 1.197 V | 1.078 / 1.078 V |
| stored 1, p1 / p3 at 0, end of the 1 us hold | -0.019 / -0.018 V | -0.012 / -0.008 V |
| stored 1, p1 / p3 at 0, after 10 ms | 0.338 / 0.338 V | 0.262 / 0.264 V |
| stored 0, p0 / p2 at 0, end of the 1 us hold | -0.074 / -0.041 V | -0.051 / -0.026 V |
| stored 0, p0 / p2 at 0, after 10 ms | 0.338 / 0.338 V | 0.264 / 0.264 V |
| retention, stored 1 / stored 0 | over 10 ms | over 10 ms |
| after the operating point, p1 / p3, 10 ns after the close | 1.304 / 1.329 V | 1.172 / 1.193 V |

Retention is the time from the close until the first p node crosses VDD/2 in the 10 ms hold.
The last row is the close that follows the operating point, where GATE has been high for
ever.

## Supply current and x nodes at 0

The current flows into the cell. At the end of the 1 us hold it is the mean over the last
10 ns.

| figure, stored 1 / stored 0 | typ, `lattdice_hold_typ_ext` | slow, `lattdice_hold_slow_ext` |
|---|---|---|
| supply current 10 ns after the close | 0.66 / 4.43 nA | 1.71 / 6.98 nA |
| supply current, end of the 1 us hold | 0.326 / 0.386 nA | 1.98 / 2.39 nA |
| supply current after 5 ms and after 10 ms | 0.400 / 0.402 nA | 2.17 / 2.57 nA |
| x at 0, highest in the 1 us hold | 23.4 / 4.0 mV | 20.9 / 3.6 mV |
| x at 0, highest in the 10 ms hold | 0.29 / 0.16 uV | 1.4 / 0.35 uV |

The deck reads the 1 us hold from 1 ns after the close, while D is still changing, so the
1 us figures of the x nodes include D's edge coupled onto them. The 10 ms figures are static
levels.

dimpl_latdice_1 has no floating node, and its Liberty leakage in the two hold states with D
opposite to Q, divided by vdd, is 0.394 / 0.396 nA at typ and 1.975 / 2.380 nA at slow
(views/lib). dimpl_lattdice_1 draws 0.83 / 0.97 times that at the end of the 1 us hold at typ
and 1.02 / 1.02 times after 10 ms, and 1.00 / 1.00 and 1.10 / 1.08 times at slow.

## Supply current after a short write

A p node at 1 charges through MBi and MBPi for as long as the latch is open with the new D.
A shorter write therefore leaves a p node at 1 lower at the close. The deck
`lattdice_hold_write` writes each bit with a given write length and holds it for 1 us. Each
stored bit starts from the operating point with GATE high and D at the opposite bit, so the
latch has held the opposite bit for long. D turns the write length before GATE falls and turns
back 1 ns after the close. The write length runs from D's 50 % to GATE's falling 50 %, and the
edges are those of the hold deck. The current is the mean over the last 10 ns of the hold.
The deck counts as a fail each x node or Q outside 10 % of VDD of its rail 10 ns after the
close or at the end of the hold, each p node on the wrong side of VDD/2 at the end of the
hold, a supply current that does not flow into the cell, and each figure that was not
measured. Each run is
`sh benches/sim.sh --cell dimpl_lattdice_1 --extracted --param write=LENGTH lattdice_hold_write CORNER`.

| write length | typ, stored 1 / stored 0 | fails | slow, stored 1 / stored 0 | fails |
|---|---|---|---|---|
| 0.5 ns | 15.2 / 0.43 nA | 0 | 6680 / 314 nA | 3 |
| 2 ns | 0.33 / 0.39 nA | 0 | 1.98 / 2.39 nA | 0 |
| 10 ns | 0.32 / 0.38 nA | 0 | 1.98 / 2.38 nA | 0 |
| 200 ns | 0.31 / 0.37 nA | 1 | 1.97 / 2.37 nA | 0 |

The runs are `lattdice_hold_write_CORNER_ext_write_LENGTH`, with LENGTH 0p5n, 2n, 10n and
200n. The fail of the 200 ns write at typ is the stored 1's supply current 10 ns after the
close, -0.20 nA. After a long write a p node at 1 starts its hold at VDD, the close lifts it
above VDD, and the p+ junction of MBPi, which then stands above the n-well, returns more
current to VDD than the cell draws. The three fails of the 0.5 ns write at slow are p nodes on
the wrong side of VDD/2 at the end of the hold. That write is shorter than the slow Liberty's
setup (below), and Q did not reach the new bit before the close.

The Liberty allows a write when D's edge comes at least the setup of D against GATE's fall
before the close and GATE stays high for at least the least GATE pulse. The limits below are
read from views/lib/dimpl_typ_1p20V_25C.lib and dimpl_slow_1p08V_125C.lib, cell
dimpl_lattdice_1, interpolated linearly at the deck's 50 ps on both pins between the tables'
first two index points (18.6 and 516 ps) and rounded up to the next picosecond.

| Liberty limit at the deck's edges | typ | slow |
|---|---|---|
| setup of D's rise against GATE's fall, stored 1 | 0.645 ns | 1.059 ns |
| setup of D's fall against GATE's fall, stored 0 | 0.492 ns | 0.794 ns |
| least GATE pulse | 0.712 ns | 1.160 ns |

The shortest legal writes were run in three forms at each corner. In the first, D's edge
comes the setup before the close with GATE high from the operating point. In the second, GATE
also stays high for only the least pulse. In the third, D turns 20 ns before the close and
GATE is high for the least pulse. Each command carries the parameters that its folder's name
shows, for example `--param write_one=0.645n --param write_zero=0.492n --param pulse=0.712n`
for the second form at typ.

| corner, shortest legal write | run | stored 1 | stored 0 | lowest p node at 1, end of the hold | fails |
|---|---|---|---|---|---|
| typ, D at the setup, GATE high from the operating point | `lattdice_hold_write_typ_ext_write_one_0p645n_write_zero_0p492n` | 0.41 nA | 0.44 nA | 1.165 V | 0 |
| typ, D at the setup, the least GATE pulse | `lattdice_hold_write_typ_ext_write_one_0p645n_write_zero_0p492n_pulse_0p712n` | 0.41 nA | 0.44 nA | 1.163 V | 0 |
| typ, D 20 ns before the close, the least GATE pulse | `lattdice_hold_write_typ_ext_write_20n_pulse_0p712n` | 0.41 nA | 0.39 nA | 1.226 V | 0 |
| slow, D at the setup, GATE high from the operating point | `lattdice_hold_write_slow_ext_write_one_1p059n_write_zero_0p794n` | 2.10 nA | 2.53 nA | 1.050 V | 0 |
| slow, D at the setup, the least GATE pulse | `lattdice_hold_write_slow_ext_write_one_1p059n_write_zero_0p794n_pulse_1p16n` | 2.14 nA | 2.53 nA | 1.049 V | 0 |
| slow, D 20 ns before the close, the least GATE pulse | `lattdice_hold_write_slow_ext_write_20n_pulse_1p16n` | 2.12 nA | 2.39 nA | 1.086 V | 0 |

After every shortest legal write the current at typ stays under the goal of 1 uA by more than
two thousand times, and every p node ends the hold on its side of VDD/2 at both corners.

## Findings

1. The goal of at most 1 uA per latch at typ is met after both holds of the hold deck, after
   every write length run at typ, by more than 60 times, and after the shortest writes that
   the typical Liberty allows. After 2 ns and longer writes
   the current at typ and slow is within 10 % of dimpl_latdice_1's leakage after 10 ms.
2. In a long hold the p nodes at 1 settle within 3 mV of VDD at both corners, and the p nodes
   at 0 at 0.338 V at typ and 0.262 to 0.264 V at slow, below VDD/2. Both hold deck runs print
   fails = 0 and the latch keeps its bit.
3. A p node at 1 rises above VDD at the close, to 1.357 V at typ on the extracted netlist,
   because its dummy takes up more charge than the block transistor pushes onto it. It falls
   back towards VDD within milliseconds. The kit's voltage limits for the thin oxide were not
   checked against it.
4. After a 0.5 ns write at typ the stored 1's p nodes start the hold at 0.52 and 0.57 V, and
   MBPi's off current lifts them to 0.89 and 0.94 V within the 1 us hold. The current then is
   15.2 nA.
5. At -40 C the p nodes at 0 rise past VDD/2 in a long hold, and a single hit can then upset
   the latch (dimpl_lattdice_1: device sizes, sections 2 and 7).
