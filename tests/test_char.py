import os
import re
import shutil
import subprocess
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from dimpl.char import command, main, runs
from dimpl.char import latch as latches
from dimpl.char.decks import CharError, Corner, Stimulus, kit_corner, kit_root, transients
from dimpl.char.runs import Run, Waves, execute, read_waves, run_jobs
from dimpl.char.search import Search, least_passing

ROOT = Path(__file__).resolve().parents[1]
CELL = "dimpl_latdice_1"
NETLIST = ROOT / "build/extracted" / f"{CELL}.spice"
DECK = ROOT / "tests/cases/char_d_q_rise_typ.sp"
TYP = {"name": "typ", "process": "tt", "vdd": 1.2, "temp": 25}
CORNER = Corner("typ", "tt", 1.2, 25, Path("models"), "mos_tt")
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


@pytest.mark.parametrize("margins", [[0.0, 2.0, 1.0], [0.0, 1.0, 1.0], [1.0]])
def test_search_refuses_a_train_that_does_not_rise(margins):
    with pytest.raises(CharError, match="the train needs two or more rising margins"):
        Search("stand-in", margins)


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


@pytest.mark.parametrize("level", [1, 0])
def test_a_hold_reference_may_move_q_by_glitch_and_no_more(level):
    waves = SimpleNamespace(folder="stand-in")
    kept = latches.Outcome(level * VDD, None, latches.GLITCH, {"p1": 0.8})
    assert latches.hold_reference(waves, VDD, kept, level, "hold").levels["p1"] == [0.8]
    kept.moved = latches.GLITCH + 1e-6
    with pytest.raises(CharError, match=f"stand-in: a hold does not keep {level}"):
        latches.hold_reference(waves, VDD, kept, level, "hold")


@pytest.mark.parametrize("level", [1, 0])
def test_a_hold_reference_must_end_within_1_percent_of_its_level(level):
    waves = SimpleNamespace(folder="stand-in")
    side = -1 if level else 1
    for past, keeps in ((-1e-6, True), (1e-6, False)):
        final = level * VDD + side * (latches.SETTLED * VDD + past)
        kept = latches.Outcome(final, None, 0.0, {"p1": 0.8})
        if keeps:
            latches.hold_reference(waves, VDD, kept, level, "hold")
        else:
            with pytest.raises(CharError, match=f"does not keep {level}"):
                latches.hold_reference(waves, VDD, kept, level, "hold")


@pytest.mark.parametrize("level", [1, 0])
def test_a_long_margin_reference_short_of_its_level_fails(level):
    waves = SimpleNamespace(folder="stand-in")
    cycle = latches.Cycle(latches.Trial(True, level, -2e-9, 50e-12, 50e-12), 0.0, 0.5e-9,
                          3e-9, 1e-9)
    near, far = (0.995, 0.98) if level else (0.005, 0.02)
    reference = latches.reference_cycle(waves, VDD, cycle, latches.Outcome(near * VDD, 2e-10, 1.0),
                                        level, "long setup")
    assert reference.delay == 2e-10
    for result in (latches.Outcome(far * VDD, 2e-10, 1.0), latches.Outcome(near * VDD, None, 1.0)):
        with pytest.raises(CharError, match=f"stand-in: a long setup does not store {level}"):
            latches.reference_cycle(waves, VDD, cycle, result, level, "long setup")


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


@pytest.mark.parametrize("first", [1, 0])
def test_a_pulse_trial_holds_d_at_the_level_it_writes(first):
    slew = latches.CONSTRAINT_SLEWS[0]
    trials = [latches.Trial(False, level, 0.3e-9, latches.QUICK_SLEW, slew)
              for level in (first, 1 - first)]
    stimulus, cycles, end = latches.search_stimulus(stand_in_latch(), VDD, trials)
    d, gate = (list(zip(*stimulus.points(pin))) for pin in ("D", "GATE"))
    before = 0.0
    for cycle in cycles:
        level = cycle.trial.rising
        # the old level is stored with a long pulse before the cycle
        times = np.linspace(before, cycle.start, 2000)
        stored = (np.interp(times, *gate) > 0.99 * VDD) & \
                 (np.abs(np.interp(times, *d) - (1 - level) * VDD) < 0.01 * VDD)
        assert stored.any()
        # D stays at the new level through the cycle, and GATE is high in the pulse only
        times = np.linspace(cycle.start, cycle.judge, 2000)
        assert np.interp(times, *d) == pytest.approx(np.full(times.shape, level * VDD), abs=1e-5)
        assert np.interp((cycle.at + cycle.close) / 2, *gate) == pytest.approx(VDD)
        assert np.interp([cycle.start, cycle.judge], *gate) == pytest.approx([0, 0], abs=1e-5)
        before = cycle.judge


def q_waves(folder, rising, final):
    """Q turning over in a straight line from 1 to 2 ns, then moving to `final` at 3 ns; the
    currents are zero."""
    times = np.array([0.0, 1e-9, 2e-9, 3e-9])
    q = np.array([0.0, 0.0, VDD, final]) if rising else np.array([VDD, VDD, 0.0, final])
    zero = np.zeros(times.shape)
    return Waves(folder, ["time", "v(q)", "i(vvdd)", "i(vd)"], [times, q, zero, zero])


def q_event(rising):
    return latches.Event("D", rising, 1e-9, 0.5e-9, "data_q", int(rising), True, 3e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_delay_runs_to_50_percent_and_slew_from_20_to_80_percent(tmp_path, rising):
    waves = q_waves(tmp_path, rising, VDD if rising else 0.0)
    event, = latches.measure_events(waves, stand_in_latch(), VDD, 1e-15, [q_event(rising)])
    assert event.values["delay"] == pytest.approx(0.5e-9, rel=1e-9, abs=0)
    assert event.values["slew"] == pytest.approx(0.6e-9, rel=1e-9, abs=0)
    cycle = latches.Cycle(latches.Trial(True, int(rising), -2e-9, 50e-12, 50e-12), 0.5e-9, 1e-9,
                          3e-9, 1e-9)
    delay = latches.outcome(waves, stand_in_latch(), VDD, cycle).delay
    assert delay == pytest.approx(0.5e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_q_short_of_its_rail_at_an_events_end_fails(tmp_path, rising):
    near, far = (0.995, 0.98) if rising else (0.005, 0.02)
    latches.measure_events(q_waves(tmp_path, rising, near * VDD), stand_in_latch(), VDD, 1e-15,
                           [q_event(rising)])
    with pytest.raises(CharError, match=f"{tmp_path}: Q is at {far * VDD:.4f} V at 3.0000 ns, "
                                        "not within 1 % of"):
        latches.measure_events(q_waves(tmp_path, rising, far * VDD), stand_in_latch(), VDD,
                               1e-15, [q_event(rising)])


def leakage_values():
    """What the leakage run prints: a different current in each state, and Q at its rail."""
    values = {}
    for k, (_, _, q) in enumerate(latches.leakage_states(stand_in_latch())):
        values[f"i(vvdd{k})"] = -(k + 1) * 1e-10
        values[f"v(q{k})"] = q * VDD
    return values


def test_leakage_is_each_states_supply_current_times_vdd(tmp_path):
    work = latches.Characterisation(stand_in_latch(), CORNER, "cell.spice", tmp_path)
    run = Run(tmp_path / "leakage", "", outputs=())
    run.values = leakage_values()
    work.read_leakage(run)
    wanted = {when: (k + 1) * 1e-10 * VDD
              for k, (_, when, _) in enumerate(latches.leakage_states(stand_in_latch()))}
    assert work.leakage == pytest.approx(wanted, rel=1e-9, abs=0)


@pytest.mark.parametrize("name, value, says", [
    ("i(vvdd3)", None, "ngspice printed no supply current or output for state !D&!GATE&Q"),
    ("v(q5)", None, "ngspice printed no supply current or output for state D&!GATE&!Q"),
    ("v(q1)", (1 - latches.GLITCH) * VDD - 1e-6, "in state D&GATE&Q the operating point has Q"),
    ("v(q4)", latches.GLITCH * VDD + 1e-6, "in state !D&!GATE&!Q the operating point has Q"),
])
def test_the_leakage_reader_refuses_a_missing_value_or_a_wrong_q(tmp_path, name, value, says):
    work = latches.Characterisation(stand_in_latch(), CORNER, "cell.spice", tmp_path)
    run = Run(tmp_path / "leakage", "", outputs=())
    run.values = leakage_values()
    if value is None:
        del run.values[name]
    else:
        run.values[name] = value
    with pytest.raises(CharError, match=re.escape(f"{tmp_path / 'leakage'}: {says}")):
        work.read_leakage(run)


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
    (lambda lines: lines[:20], f".SUBCKT {CELL} of line 2 has no .ENDS"),
    (lambda lines: [line.replace(" VDD VDD sg13_lv_pmos", " VDD") for line in lines],
     "is a VDD, not a kit transistor"),
    (lambda lines: [line.replace("e-16", "e-16x?") for line in lines], "cannot read"),
    (lambda lines: [line.replace(".subckt dimpl_latdice_1 D GATE Q VDD VSS",
                                 ".subckt dimpl_latdice_1 D GATE VDD VSS") for line in lines],
     "has ports D GATE VDD VSS"),
    (lambda lines: [line.replace(".subckt dimpl_latdice_1", ".subckt dimpl_other")
                    for line in lines], "it does not end .SUBCKT dimpl_other"),
    (lambda lines: [line.replace(".subckt dimpl_latdice_1", ".subckt dimpl_other")
                    .replace(".ends dimpl_latdice_1", ".ends dimpl_other") for line in lines],
     f"has no .SUBCKT {CELL}"),
    (lambda lines: lines + [".subckt spare A", "X1 A sg13_lv_nmos w=1u", ".ends spare"],
     "line 104: cannot read 'X1 A sg13_lv_nmos w=1u'"),
    (lambda lines: [line for line in lines if not line.startswith("X")], "holds no transistor"),
])
def test_a_garbled_netlist_fails(tmp_path, capsys, monkeypatch, cut, says):
    monkeypatch.chdir(ROOT)
    folder = tmp_path / "extracted"
    folder.mkdir()
    lines = extracted().read_text().splitlines()
    (folder / f"{CELL}.spice").write_text("\n".join(cut(lines)) + "\n")
    assert says in fails_writing_nothing(tmp_path, capsys, "--extracted", str(folder))


def configuration(tmp_path, kit="ihp-sg13g2", process="tt", corner=None,
                  lef="views/lef/{cell}.lef"):
    if corner is None:
        corner = f'name = "typ"\nprocess = "{process}"\nvdd = 1.2\ntemp = 25\n'
    limits = tmp_path / "limits.toml"
    limits.write_text(f'kind = "cells"\nkit = "{kit}"\n' +
                      (f"[[corner]]\n{corner}" if corner else ""))
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\nname = "dimpl"\n[library]\n'
                      f'cells = ["{CELL}"]\nlef = ["{lef}"]\n')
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


@pytest.mark.parametrize("corner, says", [
    ('name = "typ"\nprocess = "tt"\ntemp = 25\n', "a [[corner]] has no vdd"),
    ('process = "tt"\n', "a [[corner]] has no name, vdd, temp"),
    ("", "no [[corner]]"),
])
def test_a_missing_or_incomplete_corner_fails(tmp_path, capsys, monkeypatch, corner, says):
    monkeypatch.chdir(ROOT)
    config = configuration(tmp_path, corner=corner)
    assert says in fails_writing_nothing(tmp_path, capsys, "--config", config)


def test_a_kit_without_its_corner_models_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    spice = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    spice.mkdir(parents=True)
    (spice / ".spiceinit").write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    said = fails_writing_nothing(tmp_path, capsys)
    assert f"no {spice}/models/cornerMOSlv.lib" in said


def test_an_unset_or_empty_pdk_root_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("PDK_ROOT")
    assert "PDK_ROOT is not set" in fails_writing_nothing(tmp_path, capsys)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    said = fails_writing_nothing(tmp_path, capsys)
    assert f"no kit .spiceinit in {tmp_path}/ihp-sg13g2/libs.tech/ngspice" in said


def test_a_cell_not_in_the_library_list_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    said = fails_writing_nothing(tmp_path, capsys, "dimpl_other_1")
    assert "dimpl_other_1 not in [library] cells of signoff/dimpl.toml" in said


def test_a_missing_lef_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    config = configuration(tmp_path, lef=f"{tmp_path}/lef/{{cell}}.lef")
    said = fails_writing_nothing(tmp_path, capsys, "--config", config)
    assert f"no LEF at {tmp_path}/lef/{CELL}.lef" in said


@pytest.mark.parametrize("spoil", [
    lambda text: re.sub(r"(?m)^\s*SIZE .*\n", "", text),
    lambda text: text.replace(f"MACRO {CELL}", "MACRO dimpl_other_1")
                     .replace(f"END {CELL}", "END dimpl_other_1"),
])
def test_a_lef_without_the_cells_size_fails(tmp_path, capsys, monkeypatch, spoil):
    monkeypatch.chdir(ROOT)
    (tmp_path / "lef").mkdir()
    lef = (ROOT / "views" / "lef" / f"{CELL}.lef").read_text()
    (tmp_path / "lef" / f"{CELL}.lef").write_text(spoil(lef))
    config = configuration(tmp_path, lef=f"{tmp_path}/lef/{{cell}}.lef")
    said = fails_writing_nothing(tmp_path, capsys, "--config", config)
    assert f"no SIZE of MACRO {CELL}" in said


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
    assert f"cells/{CELL}/{CELL}.toml: family 'flipflop' is none of latch" in said


def settings_fail(tmp_path, capsys, monkeypatch, change):
    """The messages of a run on a copy of the cell's settings, changed."""
    settings = tmp_path / "cells" / CELL / f"{CELL}.toml"
    settings.parent.mkdir(parents=True)
    text = (ROOT / "cells" / CELL / f"{CELL}.toml").read_text()
    changed = change(text)
    assert changed != text
    settings.write_text(changed)
    config = configuration(tmp_path)
    monkeypatch.chdir(tmp_path)
    return fails_writing_nothing(tmp_path, capsys, "--config", config,
                                 "--extracted", str(NETLIST.parent))


def settle_nodes_fail(tmp_path, capsys, monkeypatch, line):
    return settings_fail(tmp_path, capsys, monkeypatch,
                         lambda text: text.replace("\n[layout]", f"{line}\n\n[layout]"))


@pytest.mark.parametrize("old, new", [
    ('Q = "output"', 'Q = "input"'),
    ('D = "input"', 'D = "output"'),
    ('function = "D"', 'function = "Q"'),
    ('enable = "GATE"', 'enable = "VDD"'),
    ('enable = "GATE"', 'enable = "D"'),
])
def test_a_latch_without_one_output_and_two_named_inputs_fails(tmp_path, capsys, monkeypatch,
                                                               old, new):
    said = settings_fail(tmp_path, capsys, monkeypatch, lambda text: text.replace(old, new))
    assert "a latch needs one output, and function and enable naming its two inputs" in said


@pytest.mark.parametrize("old, new", [
    ('VDD = "power", VSS = "ground"', 'VDD = "ground", VSS = "power"'),
    ('VDD = "power"', 'VDD = "input"'),
    ('VSS = "ground"', 'VSS = "power"'),
])
def test_supplies_other_than_vdd_and_vss_fail(tmp_path, capsys, monkeypatch, old, new):
    said = settings_fail(tmp_path, capsys, monkeypatch, lambda text: text.replace(old, new))
    assert "the supplies must be VDD (power) and VSS (ground)" in said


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


@pytest.mark.parametrize("text, says", [
    ("", "waves.txt holds no data"),
    (" time v(q)\n", "waves.txt holds no data"),
    (" time v(q)\n 0 0\n", "waves.txt holds no data"),
    (" time v(q)\n 0 0\n 1e-9\n 2e-9 0.5\n", "line 3 of waves.txt holds 1 values for its 2 names"),
    (" time v(q)\n 0 0\n 1e-9 0.5 0.7\n", "line 3 of waves.txt holds 3 values for its 2 names"),
    (" time v(q)\n 0 0\n 1e-9 nan\n", "waves.txt holds a value that is not a finite number"),
    (" time v(q)\n 0 0\n 1e-9 inf\n", "waves.txt holds a value that is not a finite number"),
])
def test_garbled_waves_fail_naming_their_folder(tmp_path, text, says):
    (tmp_path / "waves.txt").write_text(text)
    with pytest.raises(CharError, match=re.escape(f"{tmp_path}: {says}")):
        read_waves(tmp_path)


def test_a_missing_crossing_names_its_folder(tmp_path):
    (tmp_path / "waves.txt").write_text(" time v(q)\n 0 0\n 1e-9 0.5\n 2e-9 0.55\n")
    waves = read_waves(tmp_path)
    assert waves.crossing("v(q)", 0.5, True, 0.0, 2e-9, "test") == pytest.approx(1e-9, abs=1e-18)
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


def stand_in_ngspice(tmp_path, monkeypatch, script):
    """An ngspice first on PATH that runs the shell script in the run's folder."""
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text(f"#!/bin/sh\n{script}\n")
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_a_run_that_never_ends_fails_at_its_time_out_naming_its_deck(tmp_path, monkeypatch):
    # the stand-in writes its pid, then becomes a sleep that outlasts the test
    stand_in_ngspice(tmp_path, monkeypatch, "echo $$ > pid\nexec sleep 60")
    monkeypatch.setattr(runs, "workers", lambda: 1)
    hung = latches.Job(Run(tmp_path / "hung", "* hung\n.end\n", (), timeout=0.5), print)
    after = latches.Job(Run(tmp_path / "after", "* after\n.end\n", ()), print)
    start = time.monotonic()
    with pytest.raises(CharError, match=f"{tmp_path / 'hung'}: ngspice ran past its time-out "
                                        "of 0.5 s and was stopped"):
        run_jobs([("hung", hung), ("after", after)], {})
    assert time.monotonic() - start < 10
    pid = int((tmp_path / "hung" / "pid").read_text())
    with pytest.raises(ProcessLookupError):
        os.kill(pid, 0)
    assert not (tmp_path / "after").exists()


@pytest.mark.parametrize("line, name, value", [
    ("x = 2.5e-09", "x", 2.5e-9),
    ("i(vvdd0) = -3.25E-10", "i(vvdd0)", -3.25e-10),
    ("V(Q0) = 1.2", "v(q0)", 1.2),
])
def test_a_printed_value_is_read_back(tmp_path, monkeypatch, line, name, value):
    stand_in_ngspice(tmp_path, monkeypatch, f"echo '{line}'")
    run = execute(Run(tmp_path / "run", "* print\n.end\n", ()))
    assert run.values == {name: value}


def test_cpu_seconds_are_user_and_system_time(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path, monkeypatch, "exit 0")
    wait4 = os.wait4

    def usage_of(pid, options):
        found, status, _ = wait4(pid, options)
        return found, status, SimpleNamespace(ru_utime=2.0, ru_stime=0.5)

    monkeypatch.setattr(runs.os, "wait4", usage_of)
    assert execute(Run(tmp_path / "run", "* nothing\n.end\n", ())).cpu == 2.5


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
                assert ramp == pytest.approx(wanted / 0.6, rel=1e-9, abs=0)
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


@pytest.mark.parametrize("end, step", [(200e-9, 1e-9), (10e-9, 0.2e-9)])
def test_a_deck_steps_at_most_1_ns_and_a_fiftieth_of_its_length(end, step):
    parts = [("waves.txt", Stimulus(VDD, {"D": 0, "GATE": 1}, 1e-15), end)]
    deck = transients("t", CORNER, "cell.spice", "cell", ["D", "GATE", "Q", "VDD", "VSS"], parts,
                      ["v(q)"])
    tran, = (line.split() for line in deck.splitlines() if line.startswith("tran "))
    assert float(tran[2]) == pytest.approx(end, rel=1e-9, abs=0)
    assert float(tran[4]) == pytest.approx(step, rel=1e-9, abs=0)


def test_a_run_that_writes_one_of_two_outputs_fails(tmp_path):
    deck = ("* one of two\nv1 a 0 1\nr1 a 0 1k\n.control\nset wr_singlescale\n"
            "set wr_vecnames\ntran 1n 10n\nwrdata first.txt v(a)\nquit 0\n.endc\n.end\n")
    with pytest.raises(CharError, match=f"{tmp_path / 'run'}: ngspice wrote no second.txt"):
        execute(Run(tmp_path / "run", deck, ("first.txt", "second.txt")))


def stand_in_latch():
    return latches.Latch(CELL, ["D", "GATE", "Q", "VDD", "VSS"], "D", "GATE", "Q")
