# dimpl

dimpl draws, checks and characterises upset-hardened latches and flip-flops for IHP SG13G2.
It is a Python library on klayout.db. Its cells sit in 3.78 um rows and abut sg13g2_stdcell.

It is for the designer of a detector read-out ASIC whose configuration registers must keep
their value when a particle strikes two storage nodes at once (DICE and F-DICE storage).

## Use

From the project root:

```
make          # makes build/venv, then builds every cell, its views and the routed block into build/
make test     # the tests, the own checks and the block's clock test, then signoff run signoff/dimpl.toml
```

The cells are those of [library] cells in signoff/dimpl.toml. The list is kept there alone, and
dimpl's builds, its own checks and signoff all read it.

`make` runs these steps in order, each also a target of its own:

| target | what it writes |
|---|---|
| venv | build/venv with the dependencies that pyproject.toml lists, made again when pyproject.toml changes |
| gds | build/gds/CELL.gds, drawn by dimpl's PCells |
| lef | build/views/lef/CELL.lef |
| checks | nothing: the row template and total-dose width checks |
| spacing | build/spacing/CELL.md, the distances between the sensitive drains of each pair of storage nodes |
| extract | build/extracted/CELL.spice, by `signoff extract` |
| lib | build/views/lib/dimpl_typ_1p20V_25C.lib and dimpl_slow_1p08V_125C.lib, by `python -m dimpl char` |
| verilog | build/views/verilog/CELL.v, from the typical Liberty |
| block | build/block/, a two-phase chain of each dimpl latch placed and routed by OpenROAD-flow-scripts |

Every target that runs Python makes the venv first. It holds the dependencies only, and pip
keeps its cache in build/cache, so an empty or unwritable HOME changes nothing.

CELLS names the cells of the per-cell steps gds, lef, checks, spacing, extract, lib and verilog.
For example, `make gds lef checks spacing CELLS=dimpl_latdice_1` builds and checks that latch
alone. Each name must be in [library] cells, and a step refuses one that is not. Without CELLS,
extract also extracts the kit latch sg13g2_dlhq_1, for `benches/sim.sh --extracted`. With CELLS,
lib writes Liberty files that hold only the named cells. The block, `make views`, `make test` and
`make` itself take every cell, and make refuses them with CELLS before any step runs.

The last line that `signoff run` prints is the verdict:

| last line | meaning | exit |
|---|---|---|
| SIGNOFF PASS | every check passed; only this is signed off | 0 |
| SIGNOFF OPEN | every failing item is on signoff/pending; not signed off | 0 |
| SIGNOFF PARTIAL | `--only` or `--early` left checks out; not signed off | 0 |
| SIGNOFF FAIL | an item failed that signoff/pending does not hold | 1 |
| SIGNOFF ERROR | the configuration cannot be read | 2 |

`make test` ends SIGNOFF OPEN today, as in the CI run below. The items that fail are the area
goals of the two flip-flops that have no layout yet, the clock-strike row clock_strike_latent,
whose bench prints no latent runs yet, and the setup, hold and pulse-width arcs of
dimpl_lattdice_1 at both corners. These arcs stand in signoff/pending as tool rows, since
signoff judges them on Q alone and dimpl_lattdice_1 also holds its settle nodes (design review
C2). signoff/pending also holds the cells, views, studies and faults of the plan that are not
built yet, and the clock-strike row for dimpl_lattdice_1, which the bench does not strike.

`make views` copies the built views into views/ (the committed ones). CI never runs it.
`bash .ci/run` installs what the build uses, then runs `make` and `make test`, as CI does. On a
clean clone of commit b857679 with an empty HOME, run under `taskset -c 2,3` (2 cores) while
another clean clone's .ci/run used two other cores, it took 1113.1 s of wall time:

| step | wall seconds |
|---|---|
| install | 29.1 |
| `make` | 482.9 |
| `make test` | 601.1 |

signoff's spec check, which runs the held-strike bench at typ and slow, took 432 s of that
run.

## The dimpl command

The recipes run the package as `PYTHONPATH=. build/venv/bin/python -m dimpl` from the project
root. Each subcommand takes `--config` (default signoff/dimpl.toml) and cell names. Without
names it takes every cell of [library] cells. It refuses a name that is not there before it
writes anything.

| subcommand | what it does |
|---|---|
| build | writes build/gds/CELL.gds and prints each cell's size, area, Metal2 share and least storage pair |
| lef | writes build/views/lef/CELL.lef (`--out`) from the built GDS |
| check template | compares each built GDS with the row template in dimpl/template.toml |
| check widths | compares each transistor's width with the total-dose policy, [tid] of the template |
| spacing | writes build/spacing/CELL.md (`--out`), the distances between the sensitive drains of each storage pair, and prints the least. With `--netlist` it also compares the devices around each storage node with an extracted netlist |
| char | characterises each cell from build/extracted/CELL.spice at each [[corner]] (`--corner`) and writes the Liberty files into build/views/lib |
| verilog | writes build/views/verilog/CELL.v (`--out`) from the typical Liberty (`--lib`) |

## Needs

1. `signoff`, the machine's sign-off command: a tool the project needs; it judges, it builds nothing.
2. Python 3.11 or later with the venv module (Debian's python3-venv). `make venv` installs KLayout's
   Python module (`klayout`), numpy, liberty-parser and pytest into build/venv from pyproject.toml.
   dimpl itself is never installed: every recipe runs `python -m dimpl` with PYTHONPATH=.
3. ngspice, Magic and netgen, used by signoff; ngspice also runs the characteriser and the benches.
4. `$PDK_ROOT` holding ihp-sg13g2 and `$FLOW_HOME`, OpenROAD-flow-scripts' flow folder, from
   `make gds` on. gds reads the kit's layer table from PDK_ROOT and the pin size from FLOW_HOME's
   track file. The block also needs openroad, yosys and klayout on PATH.
5. Icarus Verilog (iverilog, vvp), for the tests of the Verilog models. It parses the models'
   $setuphold and $width checks but does not run them, so timing violations are found by the
   Liberty and OpenSTA, not by simulation.
6. GNU make.

## Where things are

| path | what |
|---|---|
| dimpl/ | the package: row template (template.toml), kit layers (tech.py), PCells, LEF writer, characteriser (char/), Verilog writer, own checks, `dimpl` command |
| cells/CELL/ | CELL.cdl, the schematic, not generated from the layout; CELL.toml, pins, function and PCell parameters |
| views/ | committed views (lef/, lib/, verilog/; datasheets/ to come), written only by `make views` |
| benches/ | plain ngspice decks, the strike benches, and benches/kit_row.py, which counts the kit cells that share the row |
| block/ | the chain generator (chains.py), the flow's configuration, the pre-CTS hook and the clock test (check_clocks.py) |
| signoff/ | dimpl.toml (implementation), dimpl.limits.toml (specification, locked), pending (open items) |
| tests/ | pytest; cases/ (inputs the project writes), faults/ (deliberate-bug patches) |
| doc/ | study reports, and the review table doc/design_review.rst |
| build/ | everything built: gds/, views/, extracted/, char/, block/, signoff/; never committed |

## Cells

The cells are meant for the supply and temperature range of the sg13g2_stdcell views that
they abut, 1.08 to 1.32 V and -40 to 125 C. Their Liberty views are characterised at two
points of that range, typ (mos_tt, 1.20 V, 25 C) and slow (mos_ss, 1.08 V, 125 C).
dimpl_lattdice_1 fails in part of the range. Once it has held its bit for long at -40 C, a
single hit upsets it, and at mos_ss and 1.08 V it does so at 0 C too (its NOTES.md,
section 7).

| cell | what it is | state |
|---|---|---|
| dimpl_latdice_1 | D latch, DICE storage | drawn by the compact generator, characterised at typ and slow, and routed in the block: every check of `signoff run signoff/dimpl.toml` passes. 12.00 x 3.78 um, 45.36 um2 (figure dimpl_latdice_1.area_um2), 1.47 times sg13g2_dlhq_1 (30.84 um2 in the kit's Liberty) |
| dimpl_lattdice_1 | D latch, TDICE storage (the latch of F-DICE) | drawn by the same generator with storage TDICE, characterised at typ and slow, and routed in the block. Every check passes but arcs, whose setup, hold and pulse items (another definition, see design review C2) stand open in signoff/pending. 17.28 x 3.78 um, 65.32 um2 (figure dimpl_lattdice_1.area_um2), 2.12 times sg13g2_dlhq_1. PMOS partners beside its block transistors write a p node at 1 to VDD and hold it there, so at typ and slow no single hit upsets it after a long hold, and it draws about the leakage of dimpl_latdice_1 in hold. Its floating p nodes are reported in doc/study/lattdice_risk.md. A hit that drives an x node at 1 below VSS turns on the block transistor beside it, so the p node that it feeds can stay on the wrong side of VDD/2 until leakage or the next write restores it, and a second hit in that time can flip the latch where dimpl_latdice_1 would not |
| dimpl_dfdice_1 | D flip-flop, DICE master and slave | planned |
| dimpl_dftdice_1 | D flip-flop, F-DICE | planned |
| dimpl_dftdice_2 | F-DICE, stronger Q | planned |
| dimpl_dfdicehl_1 | plain master, DICE slave | planned |
| dimpl_dfdmrsl_1 | plain master, two plain slaves, C-element on Q | planned |
| dimpl_celem_1 | Muller C-element | planned |
| dimpl_dftdicerf_1 | F-DICE with a refresh mux on D | planned |

signoff/pending lists every cell, view, study and fault not built yet.
