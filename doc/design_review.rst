Design review table
===================

This table holds every finding of the design review of the plan (round 1, ids O, L and B,
rounds 2 and 3, ids R) and the four cases of the plan's second review (ids C1 to C4). Each
row gives the case that fails, its severity, the fix or the reason there is none, and the test
or run that covers it. A finding whose part is not built yet names its row in signoff/pending.
Ids T hold what building dimpl_lattdice_1 found. Ids E hold what the third review measured on
the project at commit 5011c06 and what the tests written for it found. Ids F hold faults found
in the cells after that review.

Severity is high where the finding lets a wrong cell, figure or view pass sign-off, medium
where it breaks a budget or a later step, and low where it only delays a part. Round 2 and
the second review gave their own severities, which are kept.

Tests are named as FILE::TEST under tests/. "signoff run" is
``signoff run signoff/dimpl.toml``, which ``make test`` calls, and the check or row after it
is the item of its report that judges the finding.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - O1
     - [[rebuilt]] compared each view with itself, so a stale LEF, Liberty or Verilog passed.
     - high
     - ``make lef``, ``make lib`` and ``make verilog`` write build/views, and only
       ``make views`` copies it to views. [[rebuilt]] pairs each views folder with its
       build/views folder.
     - signoff run, check rebuilt: views/lef, views/lib and views/verilog against
       build/views. ``make lib`` and ``make verilog`` write only under build/views.
   * - O2
     - Characterisation with 4 x 4 constraint tables and 12 halvings took about 80 minutes
       per flip-flop and corner on 2 cores.
     - high
     - 5 x 5 delay and 3 x 3 constraint grids, one edge-train run per point and a short fixed
       bisection. Seconds per run are measured before the grids are fixed.
     - Open. Each cell is characterised in 31 runs per corner, 5 of them for the 5 x 5
       tables. The CPU seconds are under B1.
   * - O3
     - A fault build imported the installed dimpl, so the patched copy built an unchanged GDS.
     - high
     - dimpl is never installed. pyproject.toml lists dependencies only, and every Makefile
       recipe runs ``PYTHONPATH=. python -m dimpl`` with relative paths.
     - signoff run, check faults: narrow_nmos and nwell_edge are patched into a copy whose
       ``make gds`` rebuilds the GDS with the copy's code, and ``make checks`` then fails.
   * - O4
     - A floating p node or a redundant copy that flips while the bit holds counted as an
       upset.
     - high
     - An upset is a change of the stored bit. p-node and single-copy flips are logged as
       latent. The direction of a strike comes from the node's diffusion.
     - Not built yet (brief:study:injection).
   * - O5
     - CTS rebuilt each chain's clock net, so the test chip's ripple drivers lost their
       meaning.
     - medium
     - A pre-CTS hook sets dont_touch on the drivers and skips their nets in CTS. A block test
       reads 6_final.v and checks each latch's clock pin against its driver's net.
     - ``make test`` runs ``python -m block.check_clocks`` on the routed 6_final.v of the
       latch chain. test_block.py::test_case_fails holds its failing cases, among them
       block_cts_without_hook, the netlist of a real CTS run without the hook, and
       ::test_case_passes the same run with the hook.
       The chains of the other cells are not built yet (brief:study:block).
   * - L1
     - A p node's flip was judged as lost data.
     - high
     - The state is set by a real write with no .ic, and the upset is judged on the stored bit.
     - The strike bench writes the state with D and the closing GATE edge and no .ic:
       test_strike.py::test_deck_input_edges and ::test_write_failed_guard_at_half_vdd. The
       injection bench is not built yet (brief:study:injection).
   * - L2
     - The kit-latch proof could not catch a reversed strike, because "min 1" passed when
       only the node-at-1 targets upset.
     - high
     - The kit latch must upset on all 4 single targets. Each struck node's level is checked
       before the pulse. Wrong-sense runs are counted and bounded at 0.
     - In the strike bench: test_strike.py::test_kit_latch_upsets_from_one_strike_on_qint,
       ::test_wrong_direction_voids_the_run, ::test_source_charge_is_i0_times_ta_minus_tb,
       ::test_strike_without_positive_charge_fails and
       ::test_strike_command_without_positive_charge_fails. The rows kit_latch_upsets and
       charge_sense and the fault reversed_strike are not built yet
       (brief:spec:kit_latch_upsets, brief:spec:charge_sense, brief:fault:reversed_strike).
   * - L3
     - The width and template checks passed on nothing: a missing layer, a missing GDS or a
       cell with no gate gave a pass.
     - high
     - Layers are looked up by kit name with find_layer, the cell list comes from
       signoff/dimpl.toml, and the gate count must equal the CDL's sum of ng x m.
     - test_check_template.py::test_missing_layer_fails, ::test_missing_gds_fails,
       ::test_garbled_gds_fails. test_check_widths.py::test_cell_without_activ_fails,
       ::test_missing_gds_fails, ::test_garbled_gds_fails,
       ::test_gate_count_unequal_to_cdl_fails, ::test_cell_without_gate_fails,
       ::test_missing_cdl_fails, ::test_cdl_count, ::test_cdl_without_the_cell_fails,
       ::test_cdl_count_stops_at_ends.
   * - L4
     - rename_injected_node made the bench exit non-zero, which signoff does not count as a
       catch, and layout faults had no build step.
     - medium
     - rename_injected_node is an own test with ``command`` and ``says``. Layout faults build
       with ``make gds``.
     - The layout faults narrow_nmos and nwell_edge build in their copy (signoff run, check
       faults). In the strike bench, test_strike.py::test_unknown_node_fails_and_prints_no_figure.
       rename_injected_node is not built yet (brief:fault:rename_injected_node).
   * - L5
     - Pairs across master and slave, and the C-element's node, had no hold mode.
     - medium
     - Cross pairs are struck at both clock levels and the lesser charge is kept. cy is struck
       with A and B unequal.
     - Not built yet (brief:study:injection).
   * - B1
     - The characterisation row of the CI budget was about ten times too small.
     - high
     - As O2. The budget is a run count times measured seconds.
     - Open. Each cell takes 31 ngspice runs per corner: a deck of 20 transients for each
       input slew of the delay tables (row T5), the walk through the leakage states and its
       operating point, a train for each of the 12 constraint points, and 6 bisection rounds
       of two decks each. In three runs of ``.ci/run`` under ``taskset -c 0,1`` (commits
       b61dd56, cd14df7 and 8fbfef1) dimpl_latdice_1 took 104.4 to 129.5 CPU s at typ and
       100.0 to 108.7 CPU s at slow, and dimpl_lattdice_1 166.2 to 213.4 and 155.6 to 172.3
       CPU s. The same runs took 623.1 to 671.8 s for ``make all`` and 148.9 to 220.5 s for
       ``make test``. The plan now allows 100 CPU s per corner for a DICE latch and 150 for a
       TDICE latch. Two later runs on clean clones (commits c528fa1 and a84c65e) gave 87.3 to
       110.1 CPU s for dimpl_latdice_1 and 139.8 to 176.0 for dimpl_lattdice_1
       (brief:char:cpu_budget).
   * - B2
     - The injection study needed 8 to 15 core-hours, more than an issue or a session.
     - medium
     - Three time-constant pairs on the central cells only, one cell family an issue, runs
       resumable from finished folders.
     - Not built yet (brief:study:injection).
   * - B3
     - The characterisation issue did not fit three hours.
     - medium
     - The characteriser comes first on dimpl_latdice_1 alone, the constraint searches with
       dimpl_dfdice_1.
     - The plan's order of work. No test applies.
   * - B4
     - The first issues routed a block that needed the cells' Liberty, which did not exist yet.
     - medium
     - The first issue stops at the drawn checks, with routed, logic, liberty and arcs pending,
       and the block comes with the first Liberty.
     - signoff run, checks liberty, arcs, logic and routed, pass on dimpl_latdice_1 and the
       routed latch chain.
   * - B5
     - The fault swap_d_clk_logic and the datasheets came before the parts they need.
     - low
     - swap_d_clk_logic comes with dimpl_dftdice_1's Liberty and Verilog, and the
       critical-charge column of the datasheets comes after the study.
     - Not built yet (brief:fault:swap_d_clk_logic, brief:view:datasheets).
   * - R1
     - pi and x(i-1) are the two sides of one block transistor, so no F-DICE cell could meet
       pair_spacing and near_pair could never count.
     - high
     - A pair joined by one transistor's channel is reported with its distances and critical
       charge and is not bounded.
     - test_spacing.py::test_joined_pair_is_reported_and_not_bounded and
       ::test_no_bounded_pair_fails. In dimpl_lattdice_1 the four pairs x(i-1) pi, joined by
       MB0 to MB3, stand 0.589 um apart centre to centre where both are n+ at 1, and the
       bench spacing of signoff run reports them with "joined by" and leaves them out of
       pair_spacing.
   * - R2
     - CI ran over 60 minutes once the library existed: slow characterisation, 60 s cell
       builds and faults that rebuild the whole library.
     - high
     - 100 CPU seconds per cell and corner, 30 s per cell build, and each fault builds only
       its cell.
     - ``make gds`` prints each cell's build seconds: dimpl_latdice_1 builds in 4.9 CPU s with
       the compact generator. The faults narrow_nmos, nwell_edge and near_pair build with
       ``make gds CELLS=dimpl_latdice_1`` (signoff run, check faults). Characterisation is
       under B1.
   * - R3
     - s0a and s1a of DMR_SL always hold the same value about 1.02 um apart, and the pair was
       never struck or measured.
     - medium
     - Every pair of the storage nodes in CELL.toml is struck and measured, across latches too.
     - Measured: ``python -m dimpl spacing`` takes every pair of the storage nodes in CELL.toml
       (test_spacing.py::test_least_is_taken_over_every_cell and
       ::test_lesser_of_two_pairs_is_reported). Striking waits on the injection bench
       (brief:study:injection).
   * - R4
     - near_pair written against the first generator would stop applying once the compact
       generator replaced it.
     - medium
     - near_pair comes with the compact generator.
     - signoff run, check faults: near_pair, tests/faults/near_pair.patch, exchanges two columns
       of the compact generator's order so that x0's and x2's p+ drains stand 0.565 um apart,
       and the row pair_spacing fails.
   * - R5
     - A hit on an inner clock node of dimpl_lattdice_1 can leave a p node on the wrong side
       of VDD/2 while the bit holds. On the schematic, stored 0, 500 fC on gn0 closes MB1
       while TG1 still holds x0, and p1 ends at 0.10 V instead of 1.26 V. The latch then
       draws 32 to 36 uA for as long as it holds, and inner_clock_upsets counts 0.
     - high
     - Not built yet. The plan puts the block transistors and dummies of TDICE storage on a
       third driver c, and the locked row clock_strike_latent counts such runs. The clock
       strike bench does not judge the storage nodes yet.
     - Open (dimpl:spec:clock_strike_latent in signoff/pending).
   * - R6
     - The clock-strike row covered one cell. The bench strikes dimpl_latdice_1 only, and
       dimpl_lattdice_1, which lists inner clocks, is never struck.
     - high
     - Not built yet. The bench is to strike every cell whose description lists inner_clocks
       and fail when a listed cell has no run.
     - Open (brief:spec:inner_clock_upsets_cells in signoff/pending).
   * - R7
     - The characterisation allowance did not hold. Two TDICE latches as master and slave cost
       2.15 times one latch, so an F-DICE flip-flop would take about 390 CPU s a corner at the
       present decks, and CI about 69 minutes.
     - medium
     - Allowances per storage kind in the plan (section 9), each lever measured on a
       flip-flop-sized netlist first.
     - Open under B1 (brief:char:cpu_budget).
   * - R8
     - The block's kit twin had other pins. sg13g2_dfrbpq_1 has RESET_B, and the kit has no
       C-element or refresh flip-flop, so a twin of the whole block could not be generated.
     - medium
     - A table of twins with the wiring of each differing pin in the plan (section 12), and
       both blocks' instance, net and pin counts printed beside the ratio.
     - Not built yet (brief:study:block_twin).
   * - R9
     - The Liberty's own timing breaks the hold-current goal of 1 uA at typ. A write that the
       typical Liberty allows leaves dimpl_lattdice_1 drawing more than 1 uA at the end of a
       1 us hold, and the Liberty's leakage, the settled DC state, does not show it.
     - medium
     - The PMOS partners of F1 write a p node at 1 to VDD. After the shortest writes that the
       typical Liberty allows the cell draws 0.39 to 0.44 nA at typ.
     - The runs lattdice_hold_write_typ_ext_* and lattdice_hold_write_slow_ext_* of the deck
       benches/lattdice_hold_write.sp on the extracted netlist, in "dimpl_lattdice_1: the
       floating p nodes in hold, extracted", section "Supply current after a short write".
       test_sim_hold_write.py::test_cell_meets_goal_after_a_half_nanosecond_write_at_typ.
   * - C1
     - One clock driver feeding both transmission gates: one hit on gn or gp opens both,
       writes x0 and x2 together, and the latch flips.
     - high
     - Each transmission gate of dimpl_latdice_1 has its own clock driver (gn0 and gp0 for TG1,
       gn2 and gp2 for TG2), so a hit writes one node and the DICE core restores it.
     - signoff run, rows inner_clock_upsets, clock_strike_charge_error and
       clock_strike_wrong_sense at typ and slow. test_strike.py::
       test_one_clock_hit_flips_the_shared_driver_latch_only, on
       tests/cases/latdice_shared_driver.cdl, which
       ::test_shared_driver_case_is_made_from_the_current_cell keeps equal to the current CDL.
   * - C2
     - A setup, hold or pulse-width search that looks only at Q can accept a margin at which
       an x or p node of an F-DICE cell has not settled.
     - medium
     - The latch characterisation holds every node that cells/CELL/CELL.toml lists in
       settle_nodes within 10 % of VDD (SETTLE_TOLERANCE) of its long-margin level: a setup
       or pulse trial against the long setup margin at the same time after the close, a hold
       trial against the same D edge with a long hold margin, since a D edge in hold moves the
       floating p nodes through their wiring however late it comes. dimpl_lattdice_1 lists
       x0..x3 and p0..p3, dimpl_latdice_1 none, and its Liberty is unchanged. The flip-flop
       characterisation is not built yet (brief:criteria:fdice_settle).
     - test_char.py::test_settle_criterion_just_past_its_tolerance,
       ::test_a_p_node_left_at_the_old_level_fails_setup_while_q_is_right,
       ::test_hold_is_held_to_the_levels_that_a_late_d_edge_leaves,
       ::test_a_long_hold_reference_that_loses_the_level_fails and
       ::test_a_latch_without_settle_nodes_keeps_the_q_only_criteria.
   * - C3
     - One self-refresh mux feeding TG1 and TG2 from one slave node is a single node whose hit
       across the master's closing edge writes a wrong value into both copies.
     - high
     - TG1 and TG2 are fed through separate muxes from separate slave nodes.
     - Not built yet (brief:cell:dimpl_dftdicerf_1:split_refresh).
   * - C4
     - A pair of storage nodes that upsets together is safe only if one particle cannot reach
       both drains.
     - high
     - A least drain spacing for storage pairs, measured on every layout and bounded by the
       specification row pair_spacing.
     - signoff run, row pair_spacing, on the bench spacing (``python -m dimpl spacing``).
       The pair study, doc/study/pairs_schematic.md, gives each pair's distances beside its
       critical charge. test_pairs.py::test_committed_report_is_made_from_the_current_schematic
       and ::test_committed_report_is_made_from_the_current_layout fail when either changes.
   * - T1
     - An NMOS-only gate line of a 0.50 um device (TDICE's block transistors and dummies) ends
       between two routing-grid rows. A GatPoly square across its end was judged whole,
       against the gate's own Activ, so the router could not leave the line.
     - medium
     - Only the part of such a square beyond the line's end is judged, against Gat.d and
       Gat.b. The GDS of dimpl_latdice_1 built before and after the change is byte-equal.
     - test_generator.py::test_a_square_across_a_gate_line_end_keeps_its_space_beyond_the_end
       (just inside and just past each rule, at both ends of a line) and
       ::test_a_short_nmos_only_gate_line_is_left_across_its_end.
   * - T2
     - The generator's router settles for dimpl_lattdice_1 at few column orders and a narrow
       range of clock-driver widths. With driver a at the cell's left end it ends with
       crossing wires with MPB1 at 1.08, 1.12, 1.16 or 1.20 um, with MPA1 = MPB1 at 1.10 um
       (also under six other sets of router prices) or 1.20 um, and with stage 1 at
       0.74/1.20 um and stage 2 at 0.64/1.00 um. Of five column orders tried at the present
       widths, two routed (T4).
     - medium
     - None yet. TDICE routes with its own prices (PRICES in dimpl/pcells/cells.py), and its
       clock drivers are as wide as the layout could take (T3).
     - ``make gds`` fails when a cell does not route.
   * - T3
     - On the extracted netlist of the first drawn layout at slow, gp0 rose in 117 ps (10 to
       90 %), over the 100 ps that benches/lattdice_write.sp allows an inner clock edge. On
       the present layout each inner clock edge at slow is 26 to 39 ps slower on the
       extracted netlist than on the schematic.
     - medium
     - MPA2 and MPB2 went from 0.64 to 0.80 um and MPB1 from 1.00 to 1.04 um. The slowest
       extracted edge at slow is now gn0's rise, 97.7 ps.
     - The run lattdice_write_slow_ext ("dimpl_lattdice_1: device sizes", section 3) prints
       fails = 0.
   * - T4
     - A cell that routes can still be hard to reach in the block. With driver a between the
       output inverter and TG1, dimpl_lattdice_1 routed inside, but the block's detailed
       router took 2697 CPU s and left one Metal2 short between a D pin's wire and the cell's
       own Metal2. A Metal2-free lane above or below the pins made the cell itself unroutable.
     - medium
     - That order is dropped. The present order's block takes the flow's usual time
       (``make block``).
     - signoff run, check routed, on the block that ``make block`` routes in CI.
   * - T5
     - A p node of dimpl_lattdice_1 that holds a 1 keeps rising through its block transistor
       while GATE is high, from 0.763 V just before a close that follows a write by a few
       nanoseconds to 1.102 V at the operating point, at typ (doc/study/lattdice_risk.md). The
       higher it stands, the later the next write turns its PMOS on. The delay runs started
       each GATE->Q arc a few nanoseconds after a write, and signoff's arcs check found Q's
       slew after GATE rises 5.2 % (typ) and 6.7 % (slow) under its own simulation at
       329.4 ps and 1 fF, and the falling slew 6.0 % under at slow, 18.6 ps and 23.4 fF.
     - medium
     - Each output arc is the first write of its own transient, which starts from the
       operating point with GATE high, as after a long transparent phase. The Liberty
       header says so. The five loads of one input slew share a deck of 20 transients. The
       figures of dimpl_latdice_1 moved by at most 0.4 %.
     - signoff run, check arcs, items slew/GATE-Q of dimpl_lattdice_1 at both corners.
       test_char.py::test_each_output_arc_is_the_first_write_of_its_own_transient,
       ::test_a_deck_of_several_transients_sets_each_one_up and
       ::test_a_run_that_writes_one_of_two_outputs_fails.
   * - E1
     - ``make``, the README's first command, failed in a fresh clone, because only .ci/run
       made build/venv.
     - medium
     - The venv is a Makefile prerequisite. build/venv/requirements.txt is made from
       pyproject.toml, and every target that runs Python depends on it. .ci/run calls
       ``make venv``.
     - test_make.py::test_a_newer_pyproject_remakes_the_venv_before_the_first_step. The clean
       clone runs of ``.ci/run``.
   * - E2
     - CELLS reached only ``make gds``, so ``make gds lef checks spacing CELLS=dimpl_latdice_1``
       in a fresh tree failed at lef, which wanted every cell's GDS.
     - medium
     - CELLS reaches gds, lef, checks, spacing, extract, lib and verilog. Each dimpl subcommand
       refuses a name that is not in [library] cells (project.chosen). ``make``, block, views
       and test take every cell and refuse CELLS before any step runs.
     - test_make.py::test_cells_reaches_the_command_line_of_every_per_cell_step,
       ::test_one_named_cell_writes_only_that_cells_file,
       ::test_a_whole_library_target_refuses_cells_before_any_step and
       ::test_a_name_not_in_the_library_is_refused.
   * - E3
     - A misspelt ``storage`` key in [layout] of dimpl_lattdice_1.toml, or no [layout] at all,
       drew a DICE latch for the TDICE cell and the build exited 0. Unknown keys of a cell
       description were ignored everywhere.
     - medium
     - A cell description is read against its family's schema (dimpl/project.py). Unknown
       keys, missing keys and wrong types are refused with the file and the key named.
       storage is required, and the drawing takes no default.
     - test_project.py::test_misspelt_storage_key_is_refused,
       ::test_description_without_layout_is_refused, ::test_unknown_key_is_refused,
       ::test_build_of_a_misspelt_storage_fails and
       ::test_latch_is_not_drawn_without_its_storage.
   * - E4
     - ``pins`` or ``storage_nodes`` given as a string was spelled out letter by letter in the
       error, and a TOML syntax error gave a traceback without the file's name in
       ``dimpl spacing`` and ``dimpl char``.
     - low
     - The schema names a string where a list or table is wanted, and every reader of a cell
       description names the file of a syntax error.
     - test_project.py::test_pins_as_a_string_are_named_as_a_string,
       ::test_storage_nodes_as_a_string_are_named_as_a_string,
       ::test_toml_syntax_error_names_the_file and
       ::test_char_names_the_file_of_a_toml_syntax_error.
   * - E5
     - A junk line in a CDL passed ``dimpl spacing``, where KLayout's reader printed "Line
       ignored" and the command exited 0. lef and check widths passed a CDL whose device model
       was unknown.
     - medium
     - One reader of SPICE subcircuits, dimpl/cdl.py, serves lef, check widths, spacing and
       char. A line it cannot read fails with the file and the line, and a CDL device other
       than a sized sg13_lv_nmos or sg13_lv_pmos is refused.
     - test_cdl.py::test_unreadable_line_is_named_with_file_and_line,
       ::test_lef_refuses_a_junk_line, ::test_lef_refuses_a_device_of_another_model,
       ::test_width_count_refuses_a_junk_line and
       ::test_width_count_refuses_a_device_of_another_model.
       test_spacing.py::test_cdl_with_a_line_it_cannot_read_fails and
       ::test_cdl_device_of_another_model_fails.
   * - E6
     - dimpl/template.toml was read without its rules. A rail at plus or minus 0.223 um, off
       the 5 nm grid, reached the LEF, 0.2204 was rounded quietly, ``nmos_min_w_um = -0.50``
       switched the width check off and it passed, an NWell overhang of -0.24 passed the
       template check, and a missing key or a string gave a bare KeyError or TypeError.
     - high
     - The template loader checks each value against the rule it follows and names it: the
       grid without rounding, signs, ascending spans, rails at the row's edges, ties under
       their rails, and NW.e, NW.f and pSD.c1 read from the kit's rule-value table. A
       missing, unknown or mistyped key is named with its table.
     - test_template.py::test_value_off_the_grid_is_refused_not_rounded,
       ::test_zero_or_negative_size_is_refused, ::test_nwell_overhang_below_nw_e_is_refused,
       ::test_missing_key_is_named_with_its_table, ::test_wrong_type_is_named_with_its_table
       and ::test_each_reader_of_a_refused_template_fails_and_names_it.
   * - E7
     - The spacing bench, behind the row pair_spacing, read an extracted netlist with no
       ``.ends`` and a line it could not read, and printed ``least_pair_um = 2.000`` with exit 0.
     - high
     - The extracted netlist is read by dimpl/cdl.py, which refuses a subcircuit without
       ``.ends`` and any line it cannot read, anywhere in the file.
     - test_spacing.py::test_extracted_netlist_without_ends_fails,
       ::test_extracted_netlist_with_a_garbled_line_for_its_ends_fails,
       ::test_extracted_netlist_with_a_line_it_cannot_read_fails and
       ::test_unreadable_line_in_another_subcircuit_of_the_netlist_fails.
   * - E8
     - tests/test_verilog.py skipped its five tests of the built Liberty when the Liberty was
       missing, so pytest passed after ``make gds extract`` alone.
     - medium
     - The tests fail and name the file and ``make lib``.
     - test_verilog.py::test_missing_built_liberty_fails_naming_file_and_make_lib.
   * - E9
     - The ngspice runs of the characteriser and of the strike bench had no time-out, so a
       hung run never ended and never failed.
     - medium
     - Each run has a time-out that stops it and fails naming its deck, 600 s in
       dimpl/char/runs.py and 300 s in benches/strike.py, many times the slowest run measured.
       It is a guard and shapes no result. After a failure the characteriser starts no queued
       run.
     - test_char.py::test_a_run_that_never_ends_fails_at_its_time_out_naming_its_deck.
       test_strike.py::test_hung_run_is_stopped_and_fails_naming_its_deck and
       ::test_time_out_passed_to_a_run_is_kept.
   * - E10
     - A mutation draw over dimpl/char, dimpl/spacing.py, dimpl/checks and the strike benches
       (seed 20261221, 40 mutants) left 13 gaps, among them the number pattern of a printed
       value, the CPU seconds of a run, the leakage unit of the written Liberty, the 1 %
       settle of an event, the GLITCH bound of a hold reference, the maximum step of a long
       deck, the sense of a strike's charge and the rows that the pair study reads.
     - medium
     - A test for each gap. Each test failed under a scratch edit of the code it guards.
     - test_char.py::test_a_printed_value_is_read_back, ::test_cpu_seconds_are_user_and_system_time,
       ::test_a_pulse_trial_holds_d_at_the_level_it_writes,
       ::test_q_short_of_its_rail_at_an_events_end_fails,
       ::test_a_hold_reference_may_move_q_by_glitch_and_no_more,
       ::test_search_refuses_a_train_that_does_not_rise,
       ::test_a_deck_steps_at_most_1_ns_and_a_fiftieth_of_its_length and
       ::test_a_long_margin_reference_short_of_its_level_fails.
       test_library.py::test_leakage_delay_and_capacitance_read_back_in_their_units and
       ::test_the_header_states_the_thresholds_and_criteria_that_the_measurement_uses.
       test_strike.py::test_charge_against_the_level_counts_a_wrong_sense.
       test_pairs.py::test_spacing_row_this_bench_does_not_read_fails.
   * - E11
     - Limits and refusals had no case at all: the width check's L, m and ng, a GDS without
       the cell, most items of the template check, the spacing's missing CDL, storage nodes
       and kit layer, the characteriser's netlist, pin, LEF, corner and PDK_ROOT refusals,
       garbled waves, the Liberty writer's refusals, the worst and least that the clock-strike
       bench and the pair study pick, and benches/kit_row.py.
     - medium
     - A test for each, the picks with unequal values in both orders.
     - test_check_widths.py::test_short_length_fails, ::test_gds_without_the_cell_fails and the
       finger cases. test_check_template.py::test_nwell_each_edge_5nm_off_fails,
       ::test_short_psd_band_fails and the other template cases added with this row.
       test_spacing.py::test_missing_cdl_fails, ::test_description_without_readable_storage_nodes_fails
       and ::test_layout_without_a_kit_layer_fails. test_char.py::test_a_missing_or_incomplete_corner_fails,
       ::test_an_unset_or_empty_pdk_root_fails, ::test_garbled_waves_fail_naming_their_folder and
       the other refusals added with this row. test_library.py. test_strike.py::test_clock_bench_reports_the_greatest_charge_error
       and ::test_clock_bench_counts_every_upset. test_pairs.py::test_report_gives_the_least_charge_of_a_pair
       and the report tests beside it. test_kit_row.py.
   * - E12
     - The tests of E9 to E11 found faults in the characteriser. After a failed run a worker
       started the next queued run. A nan in a Liberty attribute passed, since liberty-parser
       reads it as a word. A nan in the waves or a short row gave a misleading message. A
       latch whose function and enable named the same pin was accepted. The 50, 20 and 80 %
       thresholds were literals in four places, the Liberty header among them.
     - medium
     - A stop flag keeps a run from starting after a failure. nan is refused in attributes,
       tables and waves with its own message. function and enable must differ. The thresholds
       are constants in dimpl/char/decks.py, which the measurement and the header share. No
       figure changed, and the written Liberty text is byte-equal to before.
     - test_char.py::test_a_run_that_never_ends_fails_at_its_time_out_naming_its_deck (the
       second run never starts), ::test_garbled_waves_fail_naming_their_folder and
       ::test_a_latch_without_one_output_and_two_named_inputs_fails.
       test_library.py::test_a_value_that_is_not_a_number_is_refused and
       ::test_the_header_states_the_thresholds_and_criteria_that_the_measurement_uses.
   * - E13
     - The tests of E11 found faults in the own checks and benches. The template check passed
       a rail or a signal pin with a second, different label. benches/kit_row.py could pair a
       macro with the next macro's SIZE and crashed with a traceback on a missing file. The
       pair study let a second spacing row for a pair overwrite the first.
     - medium
     - A rail carries one label, naming its net, and a signal pin one label. kit_row.py reads
       each MACRO block alone and fails with a message on a missing or garbled file. The pair
       study refuses a second row for a pair and bit.
     - test_check_template.py::test_rail_with_a_second_label_fails and
       ::test_pin_with_two_labels_fails. test_kit_row.py::test_width_comes_from_the_macro_size
       and ::test_garbled_kit_lef_fails. test_pairs.py::test_spacing_table_with_a_second_row_for_a_pair_fails.
   * - E14
     - At slow a write that the slow Liberty allows, D's fall 0.486 ns before GATE falls,
       leaves p1 of a stored 0 below VDD/2 at the end of a 1 us hold, so that node's
       protection is gone though the bit holds. The settle criterion holds each p node within
       10 % of VDD of its long-margin level, not on its side of VDD/2.
     - high
     - The PMOS partners of F1. After the shortest writes that the slow Liberty allows every p
       node at 1 ends the 1 us hold at 1.049 V or above.
     - The runs lattdice_hold_write_slow_ext_write_one_1p059n_write_zero_0p794n and the two
       other shortest legal writes print fails = 0 ("dimpl_lattdice_1: the floating p nodes in
       hold, extracted", section "Supply current after a short write").
   * - F1
     - After a 10 ms hold at slow, dimpl_lattdice_1's p nodes at 1 leak to 0.31 V, and 12 of
       24 single hits upset it.
     - high
     - PMOS partners MBP0 to MBP3 beside the block transistors hold the p nodes.
     - signoff run, row held_strike_upsets.
       test_strike_hold.py::test_floating_p_nodes_give_way_after_a_long_hold.
   * - F2
     - A hit that drives an x node at 1 below VSS empties a p node of dimpl_lattdice_1 until
       leakage or the next write restores it, and a second hit then can flip the latch.
     - medium
     - None. The block transistors cause it. The README's row states it.
     - README, section Cells.

Figures
-------

Case C1 was run on the schematic with ``python3 benches/strike_clock.py``: 40 ngspice-45
runs at 500 fC, (tb, ta) = (20 ps, 150 ps), both stored bits, typ and slow, on
cells/dimpl_latdice_1/dimpl_latdice_1.cdl and tests/cases/latdice_shared_driver.cdl. The
largest charge error was 0.0166 % and no run had the wrong sense.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Targets
     - Upsets at typ
     - Upsets at slow
   * - shared driver (gn, gp)
     - 2 nodes x 2 bits
     - 3 of 4
     - 3 of 4
   * - dimpl_latdice_1, clock nodes gn0 gp0 gn2 gp2
     - 4 nodes x 2 bits
     - 0 of 8
     - 0 of 8
   * - dimpl_latdice_1, storage nodes x0 to x3
     - 4 nodes x 2 bits
     - 0 of 8
     - 0 of 8

In the shared-driver netlist the hit on gp with a stored 1 flips x2 alone and the latch
holds. In dimpl_latdice_1 each clock hit flips the one node its gate writes, and the bit
holds.

For case C4, the study "dimpl_latdice_1: two-node strikes on the schematic"
(``python3 benches/pairs.py``, 110 ngspice-45 runs at typ) finds that all six x-node pairs
upset within 1000 fC, at 10.7 to 54.4 fC over both stored bits. The least charge per pair
runs from 10.7 fC (x2 x3) to 21.7 fC (x0 x2), and x0 x2 and x1 x3 upset in both stored bits.
In the present layout the closest pair is x0 x2 with a stored 1, both nodes at 0, whose p+ drains are 1.560 um
apart centre to centre (critical charge 31.0 fC). The pair with the least critical charge, x2 x3
with a stored 1 (10.7 fC), stands 3.598 um apart.

Known misses of the tests
-------------------------

A mutation draw on the own checks and the strike bench (one token changed per mutant, pytest
on a copy, seed 20261220) left survivors. Tests now kill each of them except the first below.
A second draw (seed 20261221, 40 mutants, row E10) left 13 gaps, each now with a test, and 4
survivors that the review judged equivalent. Those four are not named in the review's
findings and were not drawn again here. The test of the half-nanosecond write is a listed
miss. The others in this list are weaknesses found by reasoning, not by a failing case.

.. list-table::
   :header-rows: 1

   * - Where
     - What stays open
     - Why
   * - dimpl/checks/layout.py, ``read_cell``
     - ``cell.flatten(True)`` changed to ``cell.flatten(False)`` survives.
     - The flag only prunes child cells left unreferenced by the flattening. The checks and the
       LEF writer read the named cell alone and never list other cells, so no output changes.
   * - benches/strike.py, the upset line
     - The tests move Q 3 mV past and short of VDD/2, so ``gt`` and ``ge`` are not told apart.
     - A Q that ends exactly VDD/2 from its start is not a state a latch holds.
   * - benches/strike.py, ``charge_error_pct``
     - The magnitude of the closed form in the divisor is reached only by a direct test.
     - The bench refuses a charge of 0 fC or less before any run, so no run can reach it.
   * - tests/test_verilog.py, ``test_icarus_setup_violation_gives_x``
     - A $setuphold violation does not reach the notifier in Icarus Verilog. The test stays
       as a listed miss.
     - Icarus Verilog 13 parses timing checks and warns "Timing checks are not supported".
       ``test_icarus_notifier_drives_x`` shows that a notifier toggle drives Q to x.
   * - dimpl/verilog.py, the table point
     - The model's delays are the Liberty's at 18.6 ps and 1 fF, nearly unloaded.
     - The load index nearest four sg13g2_inv_1 inputs (11.5 fF) on the kit's grid is 1 fF.
   * - tests/faults/
     - No planted fault builds a wrong dimpl_lattdice_1.
     - A fault in its column order or sizes makes the router fail before any check runs (T2),
       so such a fault would be caught by the build and not by the check it is meant for.
   * - dimpl_lattdice_1, Metal2
     - Metal2 covers 20.3 % of the cell (``make gds``), 2.1 times dimpl_latdice_1's share,
       and much of it runs along the row.
     - The block routes over it (``make block``), but the Metal2 left for the block above the
       cell is smaller than over the kit's cells.
   * - dimpl/char/latch.py, the trains of dimpl_lattdice_1
     - The constraints of dimpl_lattdice_1 depend on what ran before them in the same
       transient. With the trains of six points in one deck instead of one each (a
       characterisation at typ and slow, not kept), its hold of D fall at slow moved by 3.0 %
       at one point, its setup of D rise by up to 1.7 % and its least pulse by up to 1.0 %.
       dimpl_latdice_1's tables did not change.
     - A p node keeps the level that the last writes and closes left it, and the settle
       criterion compares it with a long-margin cycle of the same train. Each train runs in
       its own deck from the operating point, so the figures repeat from run to run.
   * - tests/test_sim_hold_write.py, ``test_cell_meets_goal_after_a_half_nanosecond_write_at_typ``
     - A strict xfail. dimpl_lattdice_1 draws 875 / 1715 nA at the end of a 1 us hold after a
       0.5 ns write at typ, against the goal of 1 uA.
     - Row R9. The cell does not meet the goal yet (brief:study:lattdice_hold_current).
   * - benches/sim.sh
     - Its ngspice runs have no time-out, unlike those of the characteriser and the strike
       bench (row E9).
     - The study decks run from the command line and gate nothing in CI. A hung run there is
       seen and stopped at the terminal.
   * - dimpl/project.py, the cell schema
     - The schema checks keys and types, not what they refer to. That function and enable name
       input pins is judged by ``dimpl char`` only, and the levels of [storage_levels] by the
       spacing only.
     - Each of those readers refuses a wrong reference with the file named, so no wrong value
       passes. The schema only gives the earlier error.
   * - dimpl/template.py, the [psd] overhang and [tid]
     - The pSD overhang must be at least 0, and the [tid] limits only positive.
     - The first follows from abutment, where the pSD bands of two cells must meet, and is not
       a kit rule value. The kit gives no floor for the [tid] policy, whose limits are the
       plan's (section 3).
   * - dimpl/checks/template.py, labels
     - A stray Metal1 label that stands on no pin is not looked for.
     - The LEF writer takes its pins from labelled Metal1.pin shapes, so such a label makes no
       pin.
   * - dimpl/char/runs.py, a failed run
     - Runs that are already running when another fails still run to their end, up to the
       time-out. Only queued runs are stopped.
     - Not changed. At most as many runs as the pool has workers are running, and each ends
       within its time-out.
   * - dimpl/cdl.py, statements it refuses
     - ``.param``, ``.include``, ``.global``, ``$`` comments and V and D lines are refused. The
       stand-in netlists tests/cases/strike_standin.cdl and lattdice_hold_standin.cdl use some
       of them.
     - dimpl reads only the cells' CDL and signoff's extracted netlists, which hold none of
       them. The stand-ins are read by the benches and ngspice alone.
   * - Makefile, ``make lib CELLS=...``
     - With CELLS the Liberty files in build/views/lib hold only the named cells, and a later
       ``make views`` would copy them.
     - The Makefile says so beside the target, and ``make views`` is never run by CI. Whether
       signoff's liberty check refuses a Liberty that lacks a cell of [library] was not tried.
   * - benches/strike_hold.py, the strike direction
     - A node is struck in the sense that its side of VDD/2 sets, however close to VDD/2 it
       sits, and a node held within a few millivolts of VDD/2 can void its run when it drifts
       across before the pulse. In the cell before the partners, p1 and p3 sat at 0.40 V at
       slow and, with n+ diffusion only, were never struck.
     - Not changed. A void run fails the bench, and a node that has drifted towards the other
       side is what the bench exists to find through the hits on its neighbours.
   * - benches/strike_hold.py, diffusions
     - The diffusion kinds are read from the cell's own MOS lines. A node whose diffusion sits
       in a called subcircuit counts as having none and is never struck.
     - The CDL and the extracted netlists of both latches are flat.
   * - benches/strike.py, ``spice_line``
     - " / " is dropped from every line that is not a MOS line, a division in a B source
       included.
     - The project's netlists hold MOS lines only. The held-strike stand-in works round it.
