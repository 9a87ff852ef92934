"""The held-strike bench (benches/strike_hold.py).

Runs need ngspice and PDK_ROOT; a missing kit or tool fails the test, it is never skipped. The
tests of sums and refusals answer the bench's decks with fake_run_deck instead of ngspice.
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import strike  # noqa: E402
import strike_hold  # noqa: E402

CELL = "strike_hold_standin"
TWIN = "strike_hold_twin"
STANDIN = ROOT / "tests/cases/strike_hold_standin.cdl"
LATDICE = ROOT / "cells/dimpl_latdice_1/dimpl_latdice_1.cdl"
LATTDICE = ROOT / "cells/dimpl_lattdice_1/dimpl_lattdice_1.cdl"
FLOATING_P = ROOT / "tests/cases/lattdice_floating_p.cdl"
FIGURE_LINE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+0-9.eE]+")
DECK_FOLDER = re.compile(r"^d([01])_(?:hold|(\w+)_([0-9.]+)fc)$")
VDD = 1.2                         # typ
MARGIN_V = 0.003                  # past or short of a VDD/2 line
SHORT_HOLD = "0.001"              # ms
DEFAULTS = {"q_offset": 0, "q_move": 0, "t_move": "1.1n", "t_moved": "1.2n", "nn_v": 1.2,
            "np_v": 0, "nb_v": 1.2, "nz_v": 0, "ck_v": 1.2}
LEVELS = {"nb": VDD, "ck": VDD}
RUNS = [(CELL, state, node, q_fc) for state in (0, 1)
        for node, q_fc in (("nb", 500.0), ("nb", 1000.0), ("ck", 500.0))]


def standin(tmp_path, devices=True, **values):
    """A copy of the stand-in with other parameter defaults on its .SUBCKT line. Without its MOS
    devices a strike deck runs in less than half the time; hit() does not read the diffusions."""
    unknown = set(values) - set(DEFAULTS)
    assert not unknown, f"no stand-in parameter {unknown}"
    lines = STANDIN.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(".SUBCKT"))
    header = "\n".join(lines[start:start + 2])
    for key, value in {**DEFAULTS, **values}.items():
        header, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", header)
        assert count == 1, key
    body = [line for line in lines[start + 2:] if devices or not line.startswith("M")]
    path = tmp_path / f"{CELL}.cdl"
    path.write_text("\n".join(lines[:start] + [header] + body) + "\n")
    return path


def typ():
    return strike_hold.corner_of("typ")


def job(netlist, storage=("nn", "np", "nb", "nz"), clocks=("ck",)):
    return strike_hold.Target(CELL, str(netlist), tuple(storage), tuple(clocks))


def held_levels(**volts):
    """What a hold run of the stand-in's defaults gives."""
    levels = {"nn": VDD, "np": 0.0, "nb": VDD, "nz": 0.0, "ck": VDD, **volts}
    return {f"{node}_held_v": v for node, v in levels.items()}


def describe(folder, storage, clocks=(), cell=CELL):
    """The cell description that the bench reads from its working folder."""
    path = folder / "cells" / cell / f"{cell}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"storage_nodes = {json.dumps(list(storage))}\n"
                    f"inner_clocks = {json.dumps(list(clocks))}\n")
    return path


def figure_lines(text):
    return [line for line in text.splitlines() if FIGURE_LINE.match(line)]


def fake_run_deck(levels, answers=None, drop=()):
    """A run_deck in place of ngspice, for typ. A hold deck gets Q at the stored bit and each node
    at its level in `levels`. A strike deck gets (upset, charge error in %, wrong sense) from
    answers[(cell, state, node, q_fc)], by default none of them; a charge of the right sense
    leaves a node at 1 and enters a node at 0. The keys in `drop` are left out."""
    def run_deck(deck):
        cell = deck.parent.parent.parent.name
        match = DECK_FOLDER.match(deck.parent.name)
        assert match, deck
        state = int(match.group(1))
        written = VDD if state else 0.0
        if match.group(2) is None:
            values = {"q_held_v": written, "supply_held_a": -1e-9}
            values.update({f"{node}_held_v": v for node, v in levels.items()})
        else:
            node, q_fc = match.group(2), float(match.group(3))
            upset, error_pct, wrong = (answers or {}).get((cell, state, node, q_fc), (0, 0.0, 0))
            sense = (1 if levels[node] > VDD / 2 else -1) * (-1 if wrong else 1)
            charge_fc = sense * strike.window_charge_fc(q_fc, strike_hold.JUDGE_AFTER_PS) \
                * (1 + error_pct / 100)
            values = {"upset": float(upset), "q_before_v": written, "node_before_v": levels[node],
                      "q_after_v": VDD - written if upset else written,
                      "supply_after_a": -1e-9, "out_c": charge_fc * 1e-15}
        for key in drop:
            values.pop(key, None)
        values["seconds"] = 0.0
        return values
    return run_deck


def no_run(deck):
    raise AssertionError(f"{deck} was run")


def bench(monkeypatch, folder, *args):
    """The bench's main() in `folder`, with its runs below it."""
    monkeypatch.chdir(folder)
    return strike_hold.main([*args, "--out", str(folder / "out")])


def standin_bench(monkeypatch, folder, *args):
    return bench(monkeypatch, folder, "--cell", CELL, "--netlist", str(STANDIN), "--corner", "typ",
                 "--hold-ms", SHORT_HOLD, *args)


def refused(capsys, code, cause):
    """A refusal: exit 1, the cause on stderr's last line and no figure on stdout."""
    out = capsys.readouterr()
    assert code == 1, out.out + out.err
    assert cause in out.err.strip().splitlines()[-1], out.err
    assert not figure_lines(out.out), out.out


def signoff_library(monkeypatch, folder, cells):
    """[library] of `cells` in the working folder. The bench's cell, the stand-in, comes from
    SIGNOFF_NETLIST, the others from build/extracted as copies of it under their own names."""
    config = folder / "signoff" / "dimpl.toml"
    config.parent.mkdir(parents=True)
    config.write_text(f"[library]\ncells = {json.dumps(list(cells))}\n")
    extracted = folder / "build" / "extracted"
    extracted.mkdir(parents=True)
    for cell in set(cells) - {CELL}:
        text = STANDIN.read_text().replace(f".SUBCKT {CELL} ", f".SUBCKT {cell} ")
        (extracted / f"{cell}.spice").write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(STANDIN))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder / "runs"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")


# limits at VDD/2

@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("past, upset", [(MARGIN_V, 1), (-MARGIN_V, 0)])
def test_upset_needs_q_to_move_past_half_vdd(tmp_path, state, past, upset):
    netlist = standin(tmp_path, devices=False, q_move=VDD / 2 + past)
    run = strike_hold.hit(tmp_path / "run", job(netlist), typ(), state, held_levels(), "nb", 1,
                          500.0)
    assert run.upset == upset


@pytest.mark.parametrize("moved_ps, upset", [(-10.0, 1), (10.0, 0)])
def test_upset_is_judged_20_ns_after_the_pulse_start(tmp_path, moved_ps, upset):
    """Q moves the whole way to the other level and is there 10 ps before the judgement, or
    starts to move 10 ps after it."""
    t_judge = strike_hold.T_PULSE_PS + 20000.0
    t_move, t_moved = (t_judge - 60, t_judge - 10) if moved_ps < 0 else (t_judge + 10, t_judge + 40)
    netlist = standin(tmp_path, devices=False, q_move=VDD, t_move=f"{t_move:.3f}p",
                      t_moved=f"{t_moved:.3f}p")
    run = strike_hold.hit(tmp_path / "run", job(netlist), typ(), 1, held_levels(), "nb", 1, 500.0)
    assert run.upset == upset


@pytest.mark.parametrize("past, level, source", [(MARGIN_V, 1, "is i_node 0 exp("),
                                                 (-MARGIN_V, 0, "is vdd i_node exp(")])
def test_strike_direction_follows_the_held_level_at_half_vdd(tmp_path, past, level, source):
    """nb has both diffusions, so its level after the hold alone sets the sense of the hit:
    down from just above VDD/2, up from just below."""
    netlist = standin(tmp_path, nb_v=VDD / 2 + past)
    target = job(netlist, storage=("nb",), clocks=())
    held = strike_hold.held_state(tmp_path / "hold", target, typ(), 0, float(SHORT_HOLD))
    assert held["nb_held_v"] == pytest.approx(VDD / 2 + past, abs=1e-5)
    kinds = strike_hold.diffusions(netlist, CELL)
    assert strike_hold.plan(target, typ(), 0, held, kinds) == [("nb", level, 500.0),
                                                               ("nb", level, 1000.0)]
    run = strike_hold.hit(tmp_path / "run", target, typ(), 0, held, "nb", level, 500.0)
    deck = (tmp_path / "run" / "strike.sp").read_text().splitlines()
    assert [line for line in deck if line.startswith("is ")][0].startswith(source)
    assert (run.level, run.wrong_sense) == (level, 0)
    assert math.copysign(1, run.charge_fc) == (1 if level else -1)


@pytest.mark.parametrize("held_past, level", [(MARGIN_V, 1), (-MARGIN_V, 0)])
def test_struck_node_across_half_vdd_from_its_held_level_voids_the_run(tmp_path, held_past, level):
    """The hold left nb just on one side of VDD/2; in the strike deck it sits just on the other."""
    netlist = standin(tmp_path, devices=False, nb_v=VDD / 2 - held_past)
    held = held_levels(nb=VDD / 2 + held_past)
    with pytest.raises(strike.StrikeError, match=rf"struck node nb is at {VDD / 2 - held_past:.3f}"
                       rf" V before the pulse, not at {level} as its direction assumes"):
        strike_hold.hit(tmp_path / "run", job(netlist), typ(), 0, held, "nb", level, 500.0)


@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("past", [MARGIN_V, -MARGIN_V])
def test_write_or_hold_guard_on_q_at_the_end_of_the_hold(tmp_path, state, past):
    """Q at the end of the hold is VDD/2 plus or minus a few mV from the stored bit."""
    netlist = standin(tmp_path, devices=False, q_offset=VDD / 2 + past)
    q = VDD - (VDD / 2 + past) if state else VDD / 2 + past
    args = (tmp_path / "hold", job(netlist), typ(), state, float(SHORT_HOLD))
    if past > 0:
        with pytest.raises(strike.StrikeError, match=rf"the write or the hold failed: Q is at "
                           rf"{q:.3f} V at the end of the hold"):
            strike_hold.held_state(*args)
    else:
        assert strike_hold.held_state(*args)["q_held_v"] == pytest.approx(q, abs=1e-5)


@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("past", [MARGIN_V, -MARGIN_V])
def test_guard_on_q_before_the_pulse(tmp_path, state, past):
    """The hold left Q at the stored bit, but in the strike deck it sits VDD/2 plus or minus a
    few mV from it."""
    netlist = standin(tmp_path, devices=False, q_offset=VDD / 2 + past)
    q = VDD - (VDD / 2 + past) if state else VDD / 2 + past
    args = (tmp_path / "run", job(netlist), typ(), state, held_levels(), "nb", 1, 500.0)
    if past > 0:
        with pytest.raises(strike.StrikeError, match=rf"Q is at {q:.3f} V before the pulse, not "
                           rf"at the stored {state}"):
            strike_hold.hit(*args)
    else:
        assert strike_hold.hit(*args).upset == 0


# worst and sums

@pytest.mark.parametrize("first, last", [(1.5, -0.25), (-0.25, 1.5), (-1.5, 0.25), (0.25, -1.5)])
def test_charge_error_is_the_largest_over_runs(tmp_path, monkeypatch, capsys, first, last):
    """Errors in % of the closed form, on the first and the last of the six runs; a negative
    one is a charge short of it."""
    answers = {key: (0, 0.5, 0) for key in RUNS}
    answers[RUNS[0]] = (0, first, 0)
    answers[RUNS[-1]] = (0, last, 0)
    describe(tmp_path, ["nb"], ["ck"])
    monkeypatch.setattr(strike, "run_deck", fake_run_deck(LEVELS, answers))
    assert standin_bench(monkeypatch, tmp_path) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "runs = 6" in lines
    assert "charge_error_pct = 1.5000" in lines


@pytest.mark.parametrize("upsets, wrong", [((1, 0, 1, 0, 0, 1), (1, 0, 0, 1, 0, 1)),
                                           ((0, 1, 1, 1, 1, 0), (0, 1, 0, 0, 0, 0))])
def test_upsets_and_wrong_senses_are_counted_over_runs(tmp_path, monkeypatch, capsys, upsets,
                                                       wrong):
    answers = {key: (u, 0.0, w) for key, u, w in zip(RUNS, upsets, wrong)}
    describe(tmp_path, ["nb"], ["ck"])
    monkeypatch.setattr(strike, "run_deck", fake_run_deck(LEVELS, answers))
    assert standin_bench(monkeypatch, tmp_path) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [f"{CELL}_typ_d{state}_{node}_{q_fc:g}fc_upset = {u}"
            for (_, state, node, q_fc), u in zip(RUNS, upsets)] == [
        line for line in lines if line.split(" = ")[0].endswith("_upset")]
    assert f"{CELL}_upsets = {sum(upsets)}" in lines
    names = ("runs", "upsets", "wrong_sense_runs")
    assert [line for line in lines if line.split(" = ")[0] in names] == [
        f"runs = {len(RUNS)}", f"upsets = {sum(upsets)}", f"wrong_sense_runs = {sum(wrong)}"]


@pytest.mark.parametrize("upsets", [(2, 1), (1, 2)])
def test_signoff_counts_upsets_per_cell_and_over_the_library(tmp_path, monkeypatch, capsys,
                                                             upsets):
    describe(tmp_path, ["nb"], ["ck"])
    describe(tmp_path, ["nb"], ["ck"], cell=TWIN)
    signoff_library(monkeypatch, tmp_path, [CELL, TWIN])
    answers = {}
    for cell, count in zip((CELL, TWIN), upsets):
        answers.update({(cell, state, node, q_fc): (1, 0.0, 0)
                        for _, state, node, q_fc in RUNS[:count]})
    monkeypatch.setattr(strike, "run_deck", fake_run_deck(LEVELS, answers))
    assert bench(monkeypatch, tmp_path, "--signoff", CELL) == 0
    lines = capsys.readouterr().out.splitlines()
    assert f"{CELL}_upsets = {upsets[0]}" in lines
    assert f"{TWIN}_upsets = {upsets[1]}" in lines
    assert "runs = 12" in lines
    assert "upsets = 3" in lines


# diffusion kinds

def test_diffusion_kinds_of_the_standin():
    kinds = strike_hold.diffusions(STANDIN, CELL)
    assert {node: kinds.get(node, set()) for node in ("nn", "np", "nb", "nz", "ck")} == {
        "nn": {"n"}, "np": {"p"}, "nb": {"n", "p"}, "nz": set(), "ck": {"n"}}


@pytest.mark.parametrize("node, past, hits", [
    ("nn", MARGIN_V, [("nn", 1, 500.0), ("nn", 1, 1000.0)]),
    ("nn", -MARGIN_V, []),
    ("np", MARGIN_V, []),
    ("np", -MARGIN_V, [("np", 0, 500.0), ("np", 0, 1000.0)]),
    ("nb", MARGIN_V, [("nb", 1, 500.0), ("nb", 1, 1000.0)]),
    ("nb", -MARGIN_V, [("nb", 0, 500.0), ("nb", 0, 1000.0)]),
    ("nz", MARGIN_V, []),
    ("nz", -MARGIN_V, []),
    ("ck", MARGIN_V, [("ck", 1, 500.0)]),
    ("ck", -MARGIN_V, []),
])
def test_a_node_is_struck_only_where_its_diffusion_allows(node, past, hits):
    """NMOS diffusion takes a node at 1 down and PMOS diffusion a node at 0 up; the node is held
    just above or just below VDD/2. ck is an inner clock, struck with 500 fC alone."""
    target = job(STANDIN, storage=() if node == "ck" else (node,),
                 clocks=("ck",) if node == "ck" else ())
    corner = strike.Corner("typ", VDD, "")
    held = {f"{node}_held_v": VDD / 2 + past}
    assert strike_hold.plan(target, corner, 0, held, strike_hold.diffusions(STANDIN, CELL)) == hits


def test_bench_command_strikes_the_nodes_its_diffusions_allow(tmp_path):
    """The command on the stand-in with real runs. ck at 1 is struck down with 500 fC after
    each stored bit; np at 1 has PMOS diffusion alone and nz none, so neither is struck."""
    describe(tmp_path, ["np", "nz"], ["ck"])
    netlist = standin(tmp_path, np_v=VDD)
    run = subprocess.run(
        [sys.executable, str(ROOT / "benches/strike_hold.py"), "--cell", CELL, "--netlist",
         str(netlist), "--corner", "typ", "--hold-ms", SHORT_HOLD, "--out", str(tmp_path / "out")],
        capture_output=True, text=True, cwd=tmp_path, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = dict(line.split(" = ") for line in figure_lines(run.stdout))
    assert [name for name in figures if name.endswith("_upset")] == [
        f"{CELL}_typ_d0_ck_500fc_upset", f"{CELL}_typ_d1_ck_500fc_upset"]
    assert [figures[name] for name in ("runs", "upsets", "wrong_sense_runs")] == ["2", "0", "0"]
    assert float(figures["charge_error_pct"]) < 1


# refusals

def test_cell_without_a_description_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(strike, "run_deck", no_run)
    refused(capsys, standin_bench(monkeypatch, tmp_path), f"no cell description at cells/{CELL}/{CELL}.toml")


def test_garbled_description_is_refused(tmp_path, monkeypatch, capsys):
    describe(tmp_path, ["nb"]).write_text('storage_nodes = ["nb"\n')
    monkeypatch.setattr(strike, "run_deck", no_run)
    refused(capsys, standin_bench(monkeypatch, tmp_path), f"cells/{CELL}/{CELL}.toml: ")


@pytest.mark.parametrize("text", ['inner_clocks = ["ck"]\n', 'storage_nodes = []\n'])
def test_description_without_storage_nodes_is_refused(tmp_path, monkeypatch, capsys, text):
    describe(tmp_path, []).write_text(text)
    monkeypatch.setattr(strike, "run_deck", no_run)
    refused(capsys, standin_bench(monkeypatch, tmp_path), f"{CELL} lists no storage nodes")


@pytest.mark.parametrize("netlist, message", [
    ("none.cdl", "no netlist {netlist} for {cell}"),
    (str(ROOT / "tests/cases/strike_standin.cdl"), "{netlist}: no subcircuit {cell}"),
], ids=["missing", "without the cell"])
def test_netlist_missing_or_without_the_cell_is_refused(tmp_path, monkeypatch, capsys, netlist,
                                                         message):
    describe(tmp_path, ["nb"])
    monkeypatch.setattr(strike, "run_deck", no_run)
    netlist = tmp_path / netlist
    code = bench(monkeypatch, tmp_path, "--cell", CELL, "--netlist", str(netlist), "--hold-ms",
                 SHORT_HOLD)
    refused(capsys, code, message.format(netlist=netlist, cell=CELL))


@pytest.mark.parametrize("storage, clocks, node", [(["nb", "x9"], [], "x9"),
                                                   (["nb"], ["gx"], "gx")])
def test_node_not_in_the_netlist_is_refused(tmp_path, monkeypatch, capsys, storage, clocks, node):
    describe(tmp_path, storage, clocks)
    monkeypatch.setattr(strike, "run_deck", no_run)
    refused(capsys, standin_bench(monkeypatch, tmp_path),
            f"node {node} is not a node of {CELL} in {STANDIN}")


@pytest.mark.parametrize("storage, clocks", [(["nb", "nb"], []), (["nb"], ["nb"]),
                                             (["nb"], ["NB"])])
def test_node_listed_twice_is_refused(tmp_path, monkeypatch, capsys, storage, clocks):
    """Its runs would share their folders and count twice."""
    describe(tmp_path, storage, clocks)
    monkeypatch.setattr(strike, "run_deck", no_run)
    refused(capsys, standin_bench(monkeypatch, tmp_path), f"{CELL} lists node nb twice")


def test_corner_given_twice_is_refused(tmp_path, monkeypatch, capsys):
    describe(tmp_path, ["nb"])
    monkeypatch.setattr(strike, "run_deck", no_run)
    refused(capsys, standin_bench(monkeypatch, tmp_path, "--corner", "typ"),
            f"{CELL} at typ is asked for twice")


def test_library_cell_listed_twice_is_refused(tmp_path, monkeypatch, capsys):
    describe(tmp_path, ["nb"])
    signoff_library(monkeypatch, tmp_path, [CELL, CELL])
    monkeypatch.setattr(strike, "run_deck", no_run)
    refused(capsys, bench(monkeypatch, tmp_path, "--signoff", CELL),
            f"{CELL} at typ is asked for twice")


HOLD_KEYS = ["q_held_v", "supply_held_a", "nb_held_v", "ck_held_v"]
STRIKE_KEYS = ["upset", "q_before_v", "node_before_v", "q_after_v", "supply_after_a", "out_c"]


@pytest.mark.parametrize("key", HOLD_KEYS + STRIKE_KEYS)
def test_missing_measured_value_is_refused(tmp_path, monkeypatch, capsys, key):
    describe(tmp_path, ["nb"], ["ck"])
    monkeypatch.setattr(strike, "run_deck", fake_run_deck(LEVELS, drop=[key]))
    refused(capsys, standin_bench(monkeypatch, tmp_path), f": no value for {key}")


def test_ngspice_error_in_a_hold_run_is_refused(tmp_path, monkeypatch, capsys):
    """A stand-in whose Q expression ngspice cannot parse."""
    describe(tmp_path, ["nb"])
    netlist = standin(tmp_path, devices=False)
    netlist.write_text(netlist.read_text().replace("V = V(VDD, VSS)", "V = V(VDD, VSS) * ("))
    code = bench(monkeypatch, tmp_path, "--cell", CELL, "--netlist", str(netlist), "--corner",
                 "typ", "--hold-ms", SHORT_HOLD)
    refused(capsys, code, "hold.sp: ")


def test_ngspice_error_line_in_a_strike_run_is_refused(tmp_path, monkeypatch, capsys):
    """An ngspice on PATH that runs the hold decks and answers each strike deck with an error
    line and exit 0."""
    real = shutil.which("ngspice")
    assert real, "ngspice is not on PATH"
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f'#!/bin/sh\nif [ "$2" = strike.sp ]; then\n'
                    f'  echo "Error: no strike deck is run here"\n  exit 0\nfi\n'
                    f'exec {real} "$@"\n')
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    describe(tmp_path, ["nb"])
    code = standin_bench(monkeypatch, tmp_path)
    refused(capsys, code, "strike.sp: Error: no strike deck is run here")
    assert (tmp_path / "out" / CELL / "typ" / "d1_hold" / "hold.log").is_file()


@pytest.mark.parametrize("hold_ms", ["0", "-0.001", "nan"])
def test_hold_not_above_zero_is_refused(tmp_path, monkeypatch, capsys, hold_ms):
    describe(tmp_path, ["nb"])
    monkeypatch.setattr(strike, "run_deck", no_run)
    refused(capsys, standin_bench(monkeypatch, tmp_path, "--hold-ms", hold_ms),
            "the hold must be above 0 ms")


def test_garbled_hold_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(strike, "run_deck", no_run)
    with pytest.raises(SystemExit) as stop:
        standin_bench(monkeypatch, tmp_path, "--hold-ms", "10ms")
    assert stop.value.code == 2
    out = capsys.readouterr()
    assert "--hold-ms: invalid float value: '10ms'" in out.err
    assert not figure_lines(out.out)


@pytest.mark.parametrize("given", [["--cell", CELL], ["--netlist", str(STANDIN)]])
def test_cell_and_netlist_only_together(tmp_path, monkeypatch, capsys, given):
    describe(tmp_path, ["nb"])
    monkeypatch.setattr(strike, "run_deck", no_run)
    refused(capsys, bench(monkeypatch, tmp_path, *given, "--hold-ms", SHORT_HOLD),
            "--cell and --netlist go together")


SIGNOFF_NAMES = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_CORNER")


@pytest.mark.parametrize("unset", SIGNOFF_NAMES)
def test_signoff_entry_without_each_variable_is_refused(tmp_path, monkeypatch, capsys, unset):
    describe(tmp_path, ["nb"], ["ck"])
    signoff_library(monkeypatch, tmp_path, [CELL])
    monkeypatch.delenv(unset)
    monkeypatch.setattr(strike, "run_deck", no_run)
    code = bench(monkeypatch, tmp_path, "--signoff", CELL)
    refused(capsys, code, f"not run by signoff: {unset} unset")


def test_signoff_entry_with_a_garbled_vdd_is_refused(tmp_path, monkeypatch, capsys):
    describe(tmp_path, ["nb"], ["ck"])
    signoff_library(monkeypatch, tmp_path, [CELL])
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    monkeypatch.setattr(strike, "run_deck", no_run)
    refused(capsys, bench(monkeypatch, tmp_path, "--signoff", CELL),
            "SIGNOFF_VDD is not a number: 1.2V")


@pytest.mark.parametrize("given", [("--cell", CELL), ("--netlist", "x.cdl"), ("--corner", "typ")])
def test_signoff_entry_with_its_own_cell_netlist_or_corner_is_refused(tmp_path, monkeypatch,
                                                                       capsys, given):
    describe(tmp_path, ["nb"], ["ck"])
    signoff_library(monkeypatch, tmp_path, [CELL])
    monkeypatch.setattr(strike, "run_deck", no_run)
    refused(capsys, bench(monkeypatch, tmp_path, "--signoff", CELL, *given),
            "--signoff takes its cell, netlist and corner from signoff")


def test_signoff_cell_outside_the_library_is_refused(tmp_path, monkeypatch, capsys):
    describe(tmp_path, ["nb"], ["ck"])
    describe(tmp_path, ["nb"], ["ck"], cell=TWIN)
    signoff_library(monkeypatch, tmp_path, [TWIN])
    monkeypatch.setattr(strike, "run_deck", no_run)
    refused(capsys, bench(monkeypatch, tmp_path, "--signoff", CELL),
            f"{CELL} is not a cell of [library] with storage nodes")


def test_cell_with_no_run_is_refused(tmp_path, monkeypatch, capsys):
    """nz has no diffusion, so the only cell of the run is never struck."""
    describe(tmp_path, ["nz"])
    monkeypatch.setattr(strike, "run_deck", fake_run_deck({"nz": 0.0}))
    refused(capsys, standin_bench(monkeypatch, tmp_path), "no hit was run")


def test_library_cell_with_no_run_is_refused(tmp_path, monkeypatch, capsys):
    """The bench's cell is struck, the other cell of [library] lists nz alone."""
    describe(tmp_path, ["nb"], ["ck"])
    describe(tmp_path, ["nz"], cell=TWIN)
    signoff_library(monkeypatch, tmp_path, [CELL, TWIN])
    monkeypatch.setattr(strike, "run_deck", fake_run_deck({**LEVELS, "nz": 0.0}))
    refused(capsys, bench(monkeypatch, tmp_path, "--signoff", CELL), f"{TWIN} has no run")


# the kit's models on the project's cells

@pytest.mark.parametrize("state", [0, 1])
def test_held_strike_charge_is_i0_times_ta_minus_tb(tmp_path, monkeypatch, state):
    """x0 of dimpl_latdice_1 holds the inverse of the stored bit: at 1 it loses the charge, at 0
    it gains it. The source is I0 (exp(-t/ta) - exp(-t/tb)) with ta = 150 ps and tb = 20 ps,
    whose integral is I0 (ta - tb)."""
    q_fc = 1000.0
    i0 = q_fc * 1e-15 / (150e-12 - 20e-12)
    monkeypatch.chdir(ROOT)
    target = strike_hold.target("dimpl_latdice_1", str(LATDICE))
    corner = typ()
    held = strike_hold.held_state(tmp_path / "hold", target, corner, state, float(SHORT_HOLD))
    level = int(held["x0_held_v"] > VDD / 2)
    assert level == 1 - state
    kinds = strike_hold.diffusions(LATDICE, "dimpl_latdice_1")
    assert ("x0", level, q_fc) in strike_hold.plan(target, corner, state, held, kinds)
    run = strike_hold.hit(tmp_path / "run", target, corner, state, held, "x0", level, q_fc)
    deck = (tmp_path / "run" / "strike.sp").read_text()
    source = re.search(r"^is .* exp\(0 (\S+) 1000\.000p 20\.000p 1000\.000p 150\.000p\)$", deck,
                       re.MULTILINE)
    assert source and float(source.group(1)) == pytest.approx(i0, rel=1e-6)
    expect_fc = i0 * (150e-12 - 20e-12) * 1e15 * (1 if level else -1)
    assert abs(run.charge_fc - expect_fc) <= 0.01 * abs(expect_fc), (run.charge_fc, expect_fc)
    assert run.wrong_sense == 0


REPAIRED = LATTDICE.read_text() != FLOATING_P.read_text().split("\n", 1)[1]


@pytest.mark.parametrize("netlist, upset", [
    pytest.param(FLOATING_P, 1, id="a881df8"),
    pytest.param(LATTDICE, 0, id="cell", marks=pytest.mark.xfail(
        not REPAIRED, strict=True, reason="the cell's schematic is still that of a881df8")),
])
def test_floating_p_nodes_give_way_after_a_long_hold(tmp_path, monkeypatch, netlist, upset):
    """Stored 0, 10 ms with GATE low at slow, then one 1000 fC hit on x2, which sits at 1."""
    monkeypatch.chdir(ROOT)
    target = strike_hold.target("dimpl_lattdice_1", str(netlist))
    corner = strike_hold.corner_of("slow")
    held = strike_hold.held_state(tmp_path / "hold", target, corner, 0, 10.0)
    kinds = strike_hold.diffusions(netlist, "dimpl_lattdice_1")
    assert ("x2", 1, 1000.0) in strike_hold.plan(target, corner, 0, held, kinds)
    run = strike_hold.hit(tmp_path / "run", target, corner, 0, held, "x2", 1, 1000.0)
    assert (run.upset, run.wrong_sense) == (upset, 0)
