# dimpl: review table

Each finding of the design review of the plan, with what answers it: a test, a run, or the
step of the plan's order of work (the plan, section 15) that will. States: answered (the test
or run exists and passes), open (built in part, or its proof waits on a part), not built yet.
Open items stand in signoff/pending.

## 1. Design review of the plan

| id | finding, in short | answered by | state |
|---|---|---|---|
| O1 | [[rebuilt]] compared each view with itself | `make lef` writes build/views/lef; only `make views` copies to views/lef (Makefile); [[rebuilt]] in signoff/dimpl.toml pairs views/lef/*.lef with build/views/lef/*.lef; `signoff run`, check rebuilt. Liberty and Verilog join [[rebuilt]] with their views (step 2) | answered for LEF: `signoff run signoff/dimpl.toml --only faults,rebuilt,spec,lvs -v` of 2026-12-19 passed rebuilt (views/lef/dimpl_latdice_1.lef equals build/views/lef/dimpl_latdice_1.lef) |
| O2 | characterisation did not fit 15 min | 5 x 5 delay and 3 x 3 constraint grids; seconds per run measured on dimpl_dfdice_1 and dimpl_dftdice_1 (step 4) | not built yet |
| O3 | fault builds ran the installed dimpl | dimpl is never pip-installed: pyproject.toml lists dependencies only, `.ci/run` installs those into build/venv, every Makefile recipe runs `PYTHONPATH=. python -m dimpl` with relative paths. Shown by the faults narrow_nmos and nwell_edge (tests/faults/), each patched into a copy whose `make gds` rebuilds the GDS with the copy's code; the same run of 2026-12-19 caught both (`make checks` printed 'check widths: FAIL' and 'check template: FAIL'). block_gate_on_clk and swap_d_clk_lvs come with dimpl_dftdice_1 (step 5) | answered |
| O4 | floating p nodes and redundant copies counted as upsets | the injection bench: upset on the stored bit, latent flips logged, direction from the node's diffusion (step 8) | not built yet |
| O5 | CTS would rebuild the chain clocks | pre-CTS hook and the block test on 6_final.v (step 11) | not built yet |
| L1 | a p node's flip judged as lost data | the injection bench: state by a real write, no .ic, judged on the stored bit (step 8). The schematic strike bench (benches/strike.py) already writes the state with no .ic | not built yet |
| L2 | the kit-latch proof could not catch a reversed strike | spec rows kit_latch_upsets (min 4), charge_sense (max 0); fault reversed_strike (step 8). In the schematic strike bench: tests/test_strike.py, test_kit_latch_upsets_from_one_strike_on_qint and test_wrong_direction_voids_the_run | not built yet |
| L3 | the width and template checks passed on nothing | see below | answered |
| L4 | two faults could not be counted | rename_injected_node as an own test (command, says), layout faults built with `make gds lef` (steps 5 and 8). In the schematic strike bench: tests/test_strike.py, test_unknown_node_fails_and_prints_no_figure | not built yet |
| L5 | cross pairs and the C-element's node had no hold mode | the injection bench and study: cross pairs at both clock levels, cy with A and B unequal (steps 8 and 10) | not built yet |
| B1 | the characterisation row was about ten times too small | as O2 (step 4) | not built yet |
| B2 | the injection study did not fit an issue | 3 time-constant pairs on the central cells only, one cell family an issue, resumable (step 10) | not built yet |
| B3 | the characterisation issue did not fit three hours | characteriser first on dimpl_latdice_1 (step 2), constraint searches with dimpl_dfdice_1 (step 4) | not built yet |
| B4 | the first issues routed a block that needed later views | step 1 stops at the drawn checks: routed, logic, liberty and arcs stand in signoff/pending with that reason, and `signoff run signoff/dimpl.toml` reports them OPEN | answered |
| B5 | a logic fault and the datasheets came before their parts | swap_d_clk_logic with dimpl_dftdice_1's Liberty and Verilog (step 5); datasheets' critical-charge column after the study (steps 7 and 10) | not built yet |

L3, the tests that answer it:

1. Layers by kit name from the kit's KLayout layer properties, with find_layer, never layer()
   (dimpl/tech.py, `find`); a layer missing from the layout fails:
   tests/test_check_template.py, test_missing_layer_fails;
   tests/test_check_widths.py, test_cell_without_activ_fails.
2. Cell list from signoff/dimpl.toml; a missing or unreadable GDS fails:
   tests/test_check_template.py, test_missing_gds_fails and test_garbled_gds_fails;
   tests/test_check_widths.py, test_missing_gds_fails and test_garbled_gds_fails.
3. Gate count against the CDL's sum of ng x m; nothing to measure fails:
   tests/test_check_widths.py, test_gate_count_unequal_to_cdl_fails, test_cell_without_gate_fails,
   test_missing_cdl_fails and test_cdl_count.

## 2. Second review of the plan

| case | what can go wrong | answer | state |
|---|---|---|---|
| 1. inner clock strike | one inner clock driver feeds both transmission gates of a DICE latch: one hit on gn or gp opens both, writes x0 and x2 together, and the latch flips from a single node | dimpl_latdice_1's schematic gives each transmission gate its own clock driver (gn0 gp0 for TG1, gn2 gp2 for TG2), so a hit writes one node and the DICE core restores it; shown by benches/strike_clock.py and tests/test_strike.py, test_one_clock_hit_flips_the_shared_driver_latch_only | answered: on the schematic, and on the extracted netlist by the spec row inner_clock_upsets (signoff/dimpl.toml; 0 upsets at typ and slow in the run of 2026-12-19) |
| 2. F-DICE settle criteria | a setup, hold or pulse-width search that looks only at Q can accept a margin at which an x or p node has not yet reached its level, so the cell leaves the edge with its protection weakened | searches for F-DICE cells also require every x and p node within a stated tolerance of its long-margin level after the closing edge | not built yet (signoff/pending, brief:criteria:fdice_settle) |
| 3. self-refresh mux | one mux feeding both TG1 and TG2 from one slave node is a single node whose hit, across the master's closing edge, writes a wrong value into both copies | TG1 and TG2 fed through separate muxes from separate slave nodes; each mux and feedback node struck across the master's closing edge, a wrong value after the next cycle counted | not built yet (signoff/pending, brief:cell:dimpl_dftdicerf_1:split_refresh) |
| 4. node spacing | a pair of storage nodes that upsets together is safe only if one particle cannot reach both drains | a minimum drain spacing for those pairs in dimpl/template.toml, checked on every layout | open (signoff/pending, brief:check:pair_spacing); the schematic pair study exists (below) |

Case 1 figures, from `python3 benches/strike_clock.py` (run folders build/strike/case1/;
40 ngspice-45 runs, 500 fC, (tb, ta) = (20 ps, 150 ps), both stored states, typ and slow, the
schematic cells/dimpl_latdice_1/dimpl_latdice_1.cdl and tests/cases/latdice_shared_driver.cdl):

| netlist | targets | upsets, typ | upsets, slow |
|---|---|---|---|
| shared driver (gn, gp) | 2 nodes x 2 states | 3 of 4 | 3 of 4 |
| dimpl_latdice_1, clock nodes (gn0 gp0 gn2 gp2) | 4 nodes x 2 states | 0 of 8 | 0 of 8 |
| dimpl_latdice_1, storage nodes (x0..x3) | 4 nodes x 2 states | 0 of 8 | 0 of 8 |

In the shared-driver netlist the hit on gp with a stored 1 flips x2 alone and the latch holds.
In dimpl_latdice_1 each clock hit flips the one node its gate writes (gn0, gp0: x0; gn2, gp2:
x2), and the bit holds. Source check over the 40 runs: largest charge error 0.0166 %, runs
with the wrong sense 0.

Case 4 figures, from the study "dimpl_latdice_1: two-node strikes on the schematic"
(`python3 benches/pairs.py`, 110 ngspice-45 runs at typ, (tb, ta) = (20 ps, 150 ps)): all six
x-node pairs upset within 1000 fC, at 9.8 to 42.2 fC over both stored bits; the least charge
per pair runs from 9.8 fC (x2 x3) to 21.0 fC (x0 x2); x0 x2 and x1 x3 upset in both stored bits. The layout
spacing of each pair is not known until the spacing probe (the plan, section 11; step 9).
