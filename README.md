# dimpl

dimpl draws, checks and characterises upset-hardened latches and flip-flops for IHP SG13G2.
It is a Python library on klayout.db. Its cells sit in 3.78 um rows and abut sg13g2_stdcell.

It is for the designer of a detector read-out ASIC whose configuration registers must keep
their value when a particle strikes two storage nodes at once (DICE and F-DICE storage).

## Use

From the project root:

```
make          # builds every cell, its views and the routed block into build/
make test     # the tests, the own checks and the block's clock test, then signoff run signoff/dimpl.toml
```

`make` runs these steps in order, each also a target of its own:

| target | what it writes |
|---|---|
| gds | build/gds/CELL.gds, drawn by dimpl's PCells |
| lef | build/views/lef/CELL.lef |
| checks | nothing: the row template and total-dose width checks |
| spacing | build/spacing/CELL.md, the distances between the sensitive drains of each pair of storage nodes |
| extract | build/extracted/CELL.spice, by `signoff extract` |
| lib | build/views/lib/dimpl_typ_1p20V_25C.lib and dimpl_slow_1p08V_125C.lib, by `python -m dimpl char` |
| verilog | build/views/verilog/CELL.v, from the typical Liberty |
| block | build/block/, a two-phase chain of each dimpl latch placed and routed by OpenROAD-flow-scripts |

The last line that `signoff run` prints is the verdict:

| last line | meaning | exit |
|---|---|---|
| SIGNOFF PASS | every check passed; only this is signed off | 0 |
| SIGNOFF OPEN | every failing item is on signoff/pending; not signed off | 0 |
| SIGNOFF FAIL | an item failed that signoff/pending does not hold | 1 |

`make views` copies the built views into views/ (the committed ones). CI never runs it.
`bash .ci/run` installs what the build uses, then runs `make` and `make test`, as CI does.

## Needs

1. `signoff`, the machine's sign-off command: a tool the project needs; it judges, it builds nothing.
2. Python 3.11 or later with KLayout's Python module (`klayout`), numpy, liberty-parser and pytest,
   in build/venv (`.ci/run` makes it from pyproject.toml). dimpl itself is never installed:
   every recipe runs `python -m dimpl` with PYTHONPATH=.
3. ngspice, Magic and netgen, used by signoff; ngspice also runs the characteriser and the benches.
4. `$PDK_ROOT` holding ihp-sg13g2, and `$FLOW_HOME` (OpenROAD-flow-scripts' flow folder) with
   openroad, yosys and klayout on PATH, for the block.
5. Icarus Verilog (iverilog, vvp), for the tests of the Verilog models.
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

| cell | what it is | state |
|---|---|---|
| dimpl_latdice_1 | D latch, DICE storage | drawn by the compact generator, characterised at typ and slow, and routed in the block: every check of `signoff run signoff/dimpl.toml` passes. 12.00 x 3.78 um, 45.36 um2 (figure dimpl_latdice_1.area_um2), 1.47 times sg13g2_dlhq_1 (30.84 um2 in the kit's Liberty) |
| dimpl_lattdice_1 | D latch, TDICE storage (the latch of F-DICE) | drawn by the same generator with storage TDICE, characterised at typ and slow, and routed in the block. Every check passes but arcs, whose setup, hold and pulse items (another definition, see design review C2) stand open in signoff/pending. 16.80 x 3.78 um, 63.50 um2 (figure dimpl_lattdice_1.area_um2), 2.06 times sg13g2_dlhq_1. Its floating p nodes and their static current are reported in doc/study/lattdice_risk.md |
| dimpl_dfdice_1 | D flip-flop, DICE master and slave | planned |
| dimpl_dftdice_1 | D flip-flop, F-DICE | planned |
| dimpl_dftdice_2 | F-DICE, stronger Q | planned |
| dimpl_dfdicehl_1 | plain master, DICE slave | planned |
| dimpl_dfdmrsl_1 | plain master, two plain slaves, C-element on Q | planned |
| dimpl_celem_1 | Muller C-element | planned |
| dimpl_dftdicerf_1 | F-DICE with a refresh mux on D | planned |

signoff/pending lists every cell, view, study and fault not built yet.
