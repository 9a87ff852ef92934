import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from dimpl.char import command, library, main
from dimpl.char import latch as latches
from dimpl.char.decks import CharError, Corner, Stimulus, kit_corner, kit_root, transients
from dimpl.char.runs import Run, Waves, execute, read_waves
from dimpl.char.search import Search, least_passing

ROOT = Path(__file__).resolve().parents[1]
CELL = "dimpl_latdice_1"
NETLIST = ROOT / "build/extracted" / f"{CELL}.spice"
DECK = ROOT / "tests/cases/char_d_q_rise_typ.sp"
TYP = {"name": "typ", "process": "tt", "vdd": 1.2, "temp": 25}
VDD = 1.2


def extracted():
    assert NETLIST.is_file(), f"no {NETLIST}: `make extract` writes it"
    return NETLIST


@pytest.fixture(scope="module")
def light_run(tmp_path_factory):
    """The characteriser's delay run at 96.6 ps input slew and 1 fF load, at typ."""
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        latch = command.cell_latch(CELL, extracted())
        corner = kit_corner("ihp-sg13g2", TYP)
        work = latches.Characterisation(latch, corner, extracted(),
                                        tmp_path_factory.mktemp("char"))
        job = next(job for job in work.first_jobs() if job.run.folder.name == "delay_slew1")
        job.read(execute(job.run))
    finally:
        os.chdir(cwd)
    return work.events[1, 0]


def plain_deck(folder):
    """The deck under tests/cases, run in its own folder; its printed measures."""
    folder.mkdir()
    shutil.copy(DECK, folder / DECK.name)
    shutil.copy(extracted(), folder / NETLIST.name)
    shutil.copy(kit_root("ihp-sg13g2") / ".spiceinit", folder / ".spiceinit")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert done.returncode == 0, done.stdout[-2000:]
    return {name: float(value) for name, value in
            re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M)}


def test_delay_and_slew_agree_with_a_plain_fine_step_deck(light_run, tmp_path):
    # A swapped edge is 24 % off here (D to Q fall 248 ps, slew 59 ps), a factor of 2 more.
    plain = plain_deck(tmp_path / "plain")
    rise = next(event for event in light_run if event.name == "data_q" and event.rising)
    for ours, theirs in ((rise.values["delay"], plain["d_q_rise"]),
                         (rise.values["slew"], plain["q_rise_slew"])):
        assert abs(ours - theirs) <= max(0.02 * theirs, 2e-12), (ours, theirs)


def gate_estimate(netlist, net):
    """Wiring capacitance on the net plus W L Cox and both overlaps of each gate on it."""
    # toxo (equal to toxovo) and lov at pre_layout=0, from the kit's sg13g2_moslv_parm.lib
    eps = 3.9 * 8.854e-12
    kit = {"sg13_lv_nmos": (2.2404e-9, 2.9423e-8 - 9e-9),
           "sg13_lv_pmos": (1.9704e-9, 2.5254e-8 - 8.85e-9)}
    wiring = gates = 0.0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("C") and net in words[1:3]:
            wiring += float(words[3])
        elif words[0].startswith("X") and words[2] == net:
            tox, lov = kit[words[5]]
            size = dict(word.split("=") for word in words[6:])
            w, l = (float(size[key].rstrip("u")) * 1e-6 for key in ("w", "l"))
            gates += eps / tox * w * (l + 2 * lov)
    return wiring, gates


def test_kit_still_holds_the_estimates_parameters():
    text = (kit_root("ihp-sg13g2") / "models/sg13g2_moslv_parm.lib").read_text()
    for found in ("'2.2404e-09*sg13g2_lv_nmos_toxo'", "'1.9704e-09*sg13g2_lv_pmos_toxo'",
                  "'2.9423e-08 -((1-pre_layout)*9e-09 )'",
                  "'2.5254e-08 -((1-pre_layout)*8.85e-09 ) '"):
        assert found in text


def test_input_capacitance_against_the_netlist_estimate(light_run):
    # The estimate holds each channel in full inversion across the whole swing, so it bounds
    # the charge from above, and wiring and overlaps alone are a third of it. The measure
    # must lie between half the estimate and the estimate, a band that a factor of 2 leaves.
    wiring, gates = gate_estimate(extracted(), "D")
    # D's wiring follows the layout, its gates (MNI0, MNI1, MPI0, MPI1) only the schematic
    assert 0 < wiring < gates and 5.5e-15 < gates < 6.0e-15
    for rising in (True, False):
        measured = latches.input_capacitance([light_run], "D", rising, VDD)
        assert 0.5 <= measured / (wiring + gates) <= 1.0, (measured, wiring + gates)


@pytest.mark.parametrize("boundary", [0.26, 0.49, 0.74, 0.5])
def test_search_finds_the_least_passing_margin(boundary):
    # a train step of 0.25, with boundaries near each end of a bracket and on a margin
    margins = np.linspace(0.0, 1.0, 5)
    value = least_passing("stand-in", margins, lambda margin: margin >= boundary,
                          latches.BISECTIONS)
    assert boundary <= value <= boundary + 0.25 / 2 ** latches.BISECTIONS


def test_search_takes_the_last_failing_margin_of_the_train():
    search = Search("stand-in", [0.0, 1.0, 2.0, 3.0])
    search.train([False, True, False, True], "here")
    assert (search.low, search.high) == (2.0, 3.0)


@pytest.mark.parametrize("passed, says", [([True] * 4, "passes even at the train's least"),
                                          ([False] * 4, "fails even at the train's largest")])
def test_search_refuses_a_train_that_does_not_bracket(passed, says):
    with pytest.raises(CharError, match=says):
        Search("stand-in", [0.0, 1.0, 2.0, 3.0]).train(passed, "here")


class Flat:
    """Stand-in waves in which each cycle's settle nodes hold their judged levels."""
    folder = "stand-in"

    def __init__(self):
        self.levels = {}

    def window(self, name, start, end):
        level = self.levels[start][name]
        return np.array([start, end]), np.array([level, level])


def fake_outcome(stored, rising, reference=200e-12):
    if stored:
        return latches.Outcome(rising * VDD, reference, 1.0)
    return latches.Outcome((1 - rising) * VDD, None, 0.0)


def play(point, outcome_of):
    """Train and bisect a point on stand-in outcomes of its trials, each cycle judged 2 ns
    after its close."""
    waves = Flat()

    def results(trials):
        found = []
        for trial in trials:
            close = float(len(waves.levels))
            result = outcome_of(trial)
            result.after = 2e-9
            waves.levels[close] = {latches.node_probe(node): level
                                   for node, level in result.nodes.items()}
            found.append((latches.Cycle(trial, close, close, close + 2e-9, close), result))
        return found

    point.read_train(waves, VDD, results(point.train()))
    for _ in range(latches.BISECTIONS):
        point.read_probes(waves, VDD, results(point.probes()))


@pytest.mark.parametrize("one, zero", [(0.3e-9, 0.5e-9), (0.5e-9, 0.3e-9),
                                       (0.40e-9, 0.42e-9), (0.42e-9, 0.40e-9)])
def test_pulse_width_is_the_greater_of_the_two_levels(one, zero):
    point = latches.PulsePoint(latches.CONSTRAINT_SLEWS[0])
    least = {1: one, 0: zero}
    play(point, lambda trial: fake_outcome(trial.margin >= least[trial.rising], trial.rising))
    step = point.widths[1] - point.widths[0]
    assert max(one, zero) <= point.value <= max(one, zero) + step / 2 ** latches.BISECTIONS


def test_races_give_setup_as_minus_offset_and_hold_as_offset():
    # Q takes the new D when D leads GATE by 120 ps (rise) or 250 ps (fall). It keeps the old
    # value when D comes 40 ps (rise) or 90 ps (fall) before GATE, or any time later.
    point = latches.RacePoint(*latches.CONSTRAINT_SLEWS[:2])
    setup, hold = {1: 120e-12, 0: 250e-12}, {1: -40e-12, 0: -90e-12}

    def stored(trial):
        return -trial.margin >= setup[trial.rising]

    def outcome_of(trial):
        if stored(trial):
            return fake_outcome(True, trial.rising)
        moved = 0.0 if trial.margin >= hold[trial.rising] else 0.5
        return latches.Outcome((1 - trial.rising) * VDD, None, moved)

    play(point, outcome_of)
    step = point.offsets[1] - point.offsets[0]
    for rising in (1, 0):
        for kind, wanted in (("setup", setup[rising]), ("hold", hold[rising])):
            value = point.searches[kind, rising].value
            assert wanted <= value <= wanted + step / 2 ** latches.BISECTIONS, (kind, rising)


def test_criteria_just_past_their_limits():
    reference = latches.Reference(200e-12)
    late = reference.delay * (1 + latches.PUSH_OUT)
    assert latches.stores_new(latches.Outcome(VDD, late, 1.0), VDD, 1, reference)
    assert not latches.stores_new(latches.Outcome(VDD, late * 1.0001, 1.0), VDD, 1, reference)
    near = VDD * (1 - latches.GLITCH)
    assert latches.stores_new(latches.Outcome(near + 1e-6, 200e-12, 1.0), VDD, 1, reference)
    assert not latches.stores_new(latches.Outcome(near - 1e-6, 200e-12, 1.0), VDD, 1, reference)
    assert latches.keeps_old(latches.Outcome(0.0, None, latches.GLITCH), VDD, reference)
    assert not latches.keeps_old(latches.Outcome(0.0, None, latches.GLITCH + 1e-6), VDD,
                                 reference)


@pytest.mark.parametrize("side", [1, -1])
def test_settle_criterion_just_past_its_tolerance(side):
    reference = latches.Reference(200e-12, np.array([0.0, 2e-9]),
                                  {"x1": np.array([1.0, 1.2]), "p0": np.array([0.8, 0.9])})
    for past, passes in ((-0.005, True), (0.005, False)):
        nodes = {"x1": 1.1, "p0": 0.85 + side * (latches.SETTLE_TOLERANCE + past) * VDD}
        stored = latches.Outcome(VDD, 200e-12, 1.0, nodes, 1e-9)
        kept = latches.Outcome(0.0, None, 0.0, nodes, 1e-9)
        assert latches.stores_new(stored, VDD, 1, reference) == passes
        assert latches.keeps_old(kept, VDD, reference) == passes
    # past the trace's end a node is held to the trace's last level
    late = latches.Outcome(VDD, 200e-12, 1.0, {"x1": 1.2, "p0": 0.9}, 5e-9)
    assert latches.stores_new(late, VDD, 1, reference)


def test_a_p_node_left_at_the_old_level_fails_setup_while_q_is_right():
    # Q takes the new D from 120 ps of setup on, but p0 and p2 reach their new levels only
    # from 300 ps on and stay at the old ones before
    point = latches.RacePoint(*latches.CONSTRAINT_SLEWS[:2])
    levels = {1: {"p0": 0.93, "p2": 0.93, "p1": 0.0}, 0: {"p0": 0.0, "p2": 0.0, "p1": 0.93}}

    def outcome_of(trial):
        setup = -trial.margin
        if setup < 120e-12:
            return latches.Outcome((1 - trial.rising) * VDD, None, 0.0,
                                   dict(levels[1 - trial.rising]))
        nodes = dict(levels[trial.rising])
        if setup < 300e-12:
            nodes.update(p0=levels[1 - trial.rising]["p0"], p2=levels[1 - trial.rising]["p2"])
        return latches.Outcome(trial.rising * VDD, 200e-12, 1.0, nodes)

    play(point, outcome_of)
    step = point.offsets[1] - point.offsets[0]
    for rising in (1, 0):
        value = point.searches["setup", rising].value
        assert 300e-12 <= value <= 300e-12 + step / 2 ** latches.BISECTIONS, rising


@pytest.mark.parametrize("kick", [0.30, -0.30])
def test_hold_is_held_to_the_levels_that_a_late_d_edge_leaves(kick):
    # Any D edge in hold moves p1 by `kick` V through its coupling, however late. A D edge
    # earlier than 150 ps after the close also leaves p3 moved by 0.2 V.
    point = latches.RacePoint(*latches.CONSTRAINT_SLEWS[:2], settling=True)
    assert len(point.train()) == 2 * len(point.offsets) + 4

    def outcome_of(trial):
        if trial.margin < 0:
            nodes = {"p1": 0.9 if trial.rising else 0.0, "p3": 0.9 if trial.rising else 0.0}
            return latches.Outcome(trial.rising * VDD, 200e-12, 1.0, nodes)
        nodes = {"p1": 0.8 + kick, "p3": 0.8 + (0.2 if trial.margin < 150e-12 else 0.0)}
        return latches.Outcome((1 - trial.rising) * VDD, None, 0.0, nodes)

    play(point, outcome_of)
    step = point.offsets[1] - point.offsets[0]
    for rising in (1, 0):
        value = point.searches["hold", rising].value
        assert 150e-12 <= value <= 150e-12 + step / 2 ** latches.BISECTIONS, rising


def test_a_long_hold_reference_that_loses_the_level_fails():
    point = latches.RacePoint(*latches.CONSTRAINT_SLEWS[:2], settling=True)

    def outcome_of(trial):
        if trial.margin < 0:
            return latches.Outcome(trial.rising * VDD, 200e-12, 1.0, {"p1": 0.9})
        return latches.Outcome((1 - trial.rising) * VDD, None, 0.5, {"p1": 0.8})

    with pytest.raises(CharError, match="D edge with a long hold margin does not keep"):
        play(point, outcome_of)


def test_a_latch_without_settle_nodes_keeps_the_q_only_criteria(tmp_path):
    names = ["time", "v(d)", "v(gate)", "v(q)"]
    times = np.linspace(0.0, 3e-9, 31)
    waves = Waves(tmp_path, names, [times, 0 * times, 0 * times, np.where(times > 1e-9, VDD, 0)])
    cycle = latches.Cycle(latches.Trial(True, 1, -1e-9, 50e-12, 50e-12), 0.0, 0.5e-9, 3e-9, 1e-9)
    plain = stand_in_latch()
    assert plain.search_probes == plain.probes
    result = latches.outcome(waves, plain, VDD, cycle)
    assert result.nodes == {}
    assert latches.stores_new(result, VDD, 1, latches.Reference(result.delay))
    settling = latches.Latch(CELL, plain.ports, "D", "GATE", "Q", ["p0"], ["p0"])
    assert settling.search_probes == plain.probes + ["v(xdut.p0)"]
    with pytest.raises(CharError, match=r"ngspice wrote no vector v\(xdut.p0\)"):
        latches.outcome(waves, settling, VDD, cycle)


def test_edges_cross_50_percent_when_placed_and_short_pulses_stay_low():
    # 60 ps from 20 to 80 % is a 100 ps ramp, and a 40 ps pulse of such edges peaks at 40 %
    stimulus = Stimulus(VDD, {"D": 0, "GATE": 0}, 1e-15)
    stimulus.edge("D", 60e-12, 1e-9)
    times, volts = zip(*stimulus.points("D"))
    assert np.interp([0.95e-9, 1e-9, 1.05e-9], times, volts) == pytest.approx([0, VDD / 2, VDD])
    stimulus.edge("GATE", 60e-12, 1e-9)
    stimulus.edge("GATE", 60e-12, 1e-9 + 40e-12)
    times, volts = zip(*stimulus.points("GATE"))
    assert max(volts) == pytest.approx(0.4 * VDD)
    assert volts[-1] == pytest.approx(0.0, abs=1e-12)


def fails_writing_nothing(tmp_path, capsys, *argv):
    out = tmp_path / "out"
    assert main([*argv, "--out", str(out)]) != 0
    assert not list(out.glob("views/lib/*.lib"))
    return capsys.readouterr().err


def test_a_missing_netlist_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    said = fails_writing_nothing(tmp_path, capsys, "--extracted", str(tmp_path))
    assert f"no extracted netlist at {tmp_path}/{CELL}.spice" in said


@pytest.mark.parametrize("cut, says", [
    (lambda lines: lines[:20], "has no .ends"),
    (lambda lines: [line.replace(" VDD VDD sg13_lv_pmos", " VDD") for line in lines],
     "cannot read"),
    (lambda lines: [line.replace("e-16", "e-16x?") for line in lines], "cannot read"),
    (lambda lines: [line.replace(".subckt dimpl_latdice_1 D GATE Q VDD VSS",
                                 ".subckt dimpl_latdice_1 D GATE VDD VSS") for line in lines],
     "has ports D GATE VDD VSS"),
])
def test_a_garbled_netlist_fails(tmp_path, capsys, monkeypatch, cut, says):
    monkeypatch.chdir(ROOT)
    folder = tmp_path / "extracted"
    folder.mkdir()
    lines = extracted().read_text().splitlines()
    (folder / f"{CELL}.spice").write_text("\n".join(cut(lines)) + "\n")
    assert says in fails_writing_nothing(tmp_path, capsys, "--extracted", str(folder))


def configuration(tmp_path, kit="ihp-sg13g2", process="tt"):
    limits = tmp_path / "limits.toml"
    limits.write_text(f'kind = "cells"\nkit = "{kit}"\n[[corner]]\nname = "typ"\n'
                      f'process = "{process}"\nvdd = 1.2\ntemp = 25\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\nname = "dimpl"\n[library]\n'
                      f'cells = ["{CELL}"]\nlef = ["views/lef/{{cell}}.lef"]\n')
    return str(config)


def test_a_corner_the_kit_does_not_have_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    config = configuration(tmp_path, process="xx")
    said = fails_writing_nothing(tmp_path, capsys, "--config", config)
    assert "corner typ: the kit has no process xx (no section mos_xx" in said


def test_a_kit_other_than_sg13g2_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    config = configuration(tmp_path, kit="nokit")
    said = fails_writing_nothing(tmp_path, capsys, "--config", config)
    assert "kit nokit: the characteriser knows the models of ihp-sg13g2 only" in said


def test_a_corner_not_in_the_configuration_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    said = fails_writing_nothing(tmp_path, capsys, "--corner", "fast")
    assert "corner fast is not a [[corner]]" in said


def test_an_unknown_family_fails(tmp_path, capsys, monkeypatch):
    settings = tmp_path / "cells" / CELL / f"{CELL}.toml"
    settings.parent.mkdir(parents=True)
    settings.write_text((ROOT / "cells" / CELL / f"{CELL}.toml").read_text()
                        .replace('family = "latch"', 'family = "flipflop"'))
    config = configuration(tmp_path)
    monkeypatch.chdir(tmp_path)
    said = fails_writing_nothing(tmp_path, capsys, "--config", config)
    assert "family 'flipflop' has no characteriser" in said


def settle_nodes_fail(tmp_path, capsys, monkeypatch, line):
    settings = tmp_path / "cells" / CELL / f"{CELL}.toml"
    settings.parent.mkdir(parents=True)
    text = (ROOT / "cells" / CELL / f"{CELL}.toml").read_text()
    settings.write_text(text.replace("\n[layout]", f"{line}\n\n[layout]"))
    config = configuration(tmp_path)
    monkeypatch.chdir(tmp_path)
    return fails_writing_nothing(tmp_path, capsys, "--config", config,
                                 "--extracted", str(NETLIST.parent))


def test_a_settle_node_missing_from_the_netlist_fails(tmp_path, capsys, monkeypatch):
    said = settle_nodes_fail(tmp_path, capsys, monkeypatch, 'settle_nodes = ["x0", "p0"]')
    assert f".subckt {CELL} has no inner net p0 of settle_nodes" in said


@pytest.mark.parametrize("value", ['"x0"', '[1, 2]', '["x0", ""]', '[["x0"]]'])
def test_garbled_settle_nodes_fail(tmp_path, capsys, monkeypatch, value):
    said = settle_nodes_fail(tmp_path, capsys, monkeypatch, f"settle_nodes = {value}")
    assert "settle_nodes must be a list of node names" in said


def test_an_unparsed_value_names_its_folder(tmp_path):
    (tmp_path / "waves.txt").write_text(" time v(q)\n 0 0\n 1e-9 0.6x\n")
    with pytest.raises(CharError, match=f"{tmp_path}: cannot read waves.txt"):
        read_waves(tmp_path)


def test_a_missing_crossing_names_its_folder(tmp_path):
    (tmp_path / "waves.txt").write_text(" time v(q)\n 0 0\n 1e-9 0.5\n 2e-9 0.55\n")
    waves = read_waves(tmp_path)
    assert waves.crossing("v(q)", 0.5, True, 0.0, 2e-9, "test") == pytest.approx(1e-9)
    with pytest.raises(CharError, match=f"{tmp_path}: no Q delay: v\\(q\\) does not rise"):
        waves.crossing("v(q)", 0.6, True, 0.0, 2e-9, "Q delay")


def test_a_failed_ngspice_run_names_its_folder(tmp_path):
    run = Run(tmp_path / "broken", "* broken\n.include nothere.spice\n.end\n")
    with pytest.raises(CharError, match=str(tmp_path / "broken")):
        execute(run)


def test_a_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharError, match="ngspice is not on PATH"):
        execute(Run(tmp_path / "run", "* nothing\n.end\n"))


def test_each_output_arc_is_the_first_write_of_its_own_transient():
    latch = latches.Latch("cell", ["D", "GATE", "Q", "VDD", "VSS"], "D", "GATE", "Q")
    slew = latches.SLEWS[2]
    for full in (True, False):
        arcs = []
        for stimulus, events, end in latches.delay_stimulus(latch, VDD, slew, 1e-15, full):
            assert stimulus.start["GATE"] == 1 and events[-1].end < end
            first = next(event for event in events if event.switches)
            assert first.name in ("data_q", "enable_q")
            # GATE never opens again before the arc, which would move the p nodes
            before = events[:events.index(first)]
            assert not any(event.pin == "GATE" and event.rising for event in before)
            arcs += [(event.name, event.q) for event in events if event.name.endswith("_q")]
            for event in events:
                ramp = next(ramp for at, ramp, _ in stimulus.edges[event.pin] if at == event.at)
                wanted = slew if event.name else latches.QUICK_SLEW
                assert ramp == pytest.approx(wanted / 0.6)
        assert sorted(arcs) == [("data_q", 0), ("data_q", 1), ("enable_q", 0), ("enable_q", 1)]


def test_a_deck_of_several_transients_sets_each_one_up():
    corner = kit_corner("ihp-sg13g2", TYP)
    ports = ["D", "GATE", "Q", "VDD", "VSS"]
    parts = [(f"part{k}.txt", Stimulus(VDD, {"D": k, "GATE": 1}, load), 1e-9)
             for k, load in enumerate((1e-15, 2e-15))]
    deck = transients("t", corner, "cell.spice", "cell", ports, parts, ["v(q)"])
    lines = deck.splitlines()
    assert "vd d 0 pwl(0.000000e+00 0)" in lines
    assert lines.index("alter @vd[pwl] = [ 0.000000e+00 1.2 ]") < lines.index("wrdata part1.txt v(q)")
    assert "alter cload = 2.000000e-15" in lines
    assert sum(line.startswith("tran ") for line in lines) == 2
    other = [parts[0], ("part2.txt", Stimulus(VDD, {"D": 0}, 1e-15), 1e-9)]
    with pytest.raises(CharError, match="part2.txt drives other pins"):
        transients("t", corner, "cell.spice", "cell", ports, other, ["v(q)"])


def test_a_run_that_writes_one_of_two_outputs_fails(tmp_path):
    deck = ("* one of two\nv1 a 0 1\nr1 a 0 1k\n.control\nset wr_singlescale\n"
            "set wr_vecnames\ntran 1n 10n\nwrdata first.txt v(a)\nquit 0\n.endc\n.end\n")
    with pytest.raises(CharError, match=f"{tmp_path / 'run'}: ngspice wrote no second.txt"):
        execute(Run(tmp_path / "run", deck, ("first.txt", "second.txt")))


def stand_in_result():
    """A Result of made-up numbers of the right shapes: the writer's test needs no run."""
    result = latches.Result()
    shape = (len(latches.SLEWS), len(latches.LOADS))
    for pin in ("D", "GATE"):
        for edge in ("rise", "fall"):
            result.delay[pin, edge] = np.full(shape, 200e-12)
            result.slew[pin, edge] = np.full(shape, 50e-12)
            result.energy[pin, edge] = np.full(shape, 40e-15)
            result.capacitance[pin, edge] = 4e-15
    series = {"rise": [10e-15] * len(latches.SLEWS), "fall": [20e-15] * len(latches.SLEWS)}
    result.input_energy = {"D": {"!GATE": series}, "GATE": {"!D&!Q": series, "D&Q": series}}
    size = len(latches.CONSTRAINT_SLEWS)
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            result.constraint[kind, edge] = np.full((size, size), 100e-12)
    result.pulse = [240e-12] * size
    result.leakage = {when: 400e-12 for _, when, _ in latches.leakage_states(stand_in_latch())}
    return result


def stand_in_latch():
    return latches.Latch(CELL, ["D", "GATE", "Q", "VDD", "VSS"], "D", "GATE", "Q")


def test_written_liberty_reads_back_whole(tmp_path):
    corner = Corner("typ", "tt", 1.2, 25, Path("models"), "mos_tt")
    whole = library.header(corner.library, corner, "criteria", latches.SLEWS, latches.LOADS,
                           latches.CONSTRAINT_SLEWS)
    whole.groups.append(library.latch_cell(stand_in_latch(), 99.792, stand_in_result()))
    path = library.write(tmp_path / "dimpl_typ_1p20V_25C.lib", whole, "stand-in")
    text = path.read_text()
    assert text.startswith("/* Generated by dimpl/char from stand-in")

    read = parse_liberty(text)
    assert read.args[0] == "dimpl_typ_1p20V_25C"
    cell = read.get_group("cell", CELL)
    assert cell["area"] == pytest.approx(99.792)
    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    assert set(pins) == {"D", "GATE", "Q"}
    for related in ("D", "GATE"):
        timing = next(group for group in pins["Q"].get_groups("timing")
                      if group["related_pin"].value == related)
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert timing.get_group(table).get_array("values").shape == (5, 5)
    kinds = {group["timing_type"]: group for group in pins["D"].get_groups("timing")}
    assert set(kinds) == {"setup_falling", "hold_falling"}
    for group in kinds.values():
        for table in ("rise_constraint", "fall_constraint"):
            assert group.get_group(table).get_array("values").shape == (3, 3)
    pulse = pins["GATE"].get_group("timing")
    assert pulse["timing_type"] == "min_pulse_width"
    assert pulse.get_group("rise_constraint").get_array("values").shape == (1, 3)
    assert len(cell.get_groups("leakage_power")) == 6
    assert cell.get_group("latch").args == ["IQ", "IQN"]


def test_a_table_of_the_wrong_size_is_refused(tmp_path):
    corner = Corner("typ", "tt", 1.2, 25, Path("models"), "mos_tt")
    whole = library.header(corner.library, corner, "criteria", latches.SLEWS, latches.LOADS,
                           latches.CONSTRAINT_SLEWS)
    result = stand_in_result()
    result.pulse = result.pulse[:2]
    whole.groups.append(library.latch_cell(stand_in_latch(), 99.792, result))
    path = tmp_path / "short.lib"
    with pytest.raises(CharError, match="holds 2 values for a 3 table"):
        library.write(path, whole, "stand-in")
    assert not path.exists()
