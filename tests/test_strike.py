"""The strike bench (benches/strike.py): its refusals, its source, and its proof on the kit latch.

Most run ngspice (a run is about 1.5 s); PDK_ROOT must point at the kit. A missing kit or
tool fails the test, it is never skipped.
"""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

from tests.cases import latdice_shared_driver

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import strike  # noqa: E402
import strike_clock  # noqa: E402

LATDICE = ROOT / "cells/dimpl_latdice_1/dimpl_latdice_1.cdl"
SHARED = ROOT / "tests/cases/latdice_shared_driver.cdl"
STANDIN = ROOT / "tests/cases/strike_standin.cdl"
EXTRACTED = ROOT / "tests/cases/strike_extracted.cdl"
FIGURE_LINE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+0-9.eE]+")
VDD = 1.2
MARGIN_V = 0.003                  # past or short of a VDD/2 line
T_PULSE_PS = strike.T_CLOSE_PS + strike.T_PULSE_AFTER_PS


def kit_latch_netlist():
    """sg13g2_dlhq_1 in the kit's CDL, read where the kit keeps it."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    assert path.is_file(), f"no {path}"
    return path


def standin_corner(q_start, q_end):
    """The stand-in cell's testbench header. Q and n1 move from q_start to q_end 100 to 200 ps
    after the pulse start."""
    return strike.Corner("typ", VDD, f".param vdd={VDD} q_start={q_start:.6f} q_end={q_end:.6f} "
                         f"t_move={T_PULSE_PS + 100:.3f}p t_moved={T_PULSE_PS + 200:.3f}p\n")


def figure_lines(text):
    return [line for line in text.splitlines() if FIGURE_LINE.match(line)]


def test_unknown_node_fails_and_prints_no_figure(tmp_path):
    run = subprocess.run(
        [sys.executable, str(ROOT / "benches/strike.py"), str(LATDICE), "dimpl_latdice_1",
         "--state", "0", "--strike", "x0", "--strike", "x9", "--out", str(tmp_path)],
        capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert "node x9 is not a node of dimpl_latdice_1" in run.stderr
    assert not figure_lines(run.stdout)


@pytest.mark.parametrize("state", [0, 1])
def test_source_charge_is_i0_times_ta_minus_tb(tmp_path, state):
    """Charge through the 0 V meter, integrated by ngspice over the 2 ns window, against
    I0 (ta - tb): a factor of 2 or a reversed sense fails. qint sits at the stored bit, so
    state 1 draws charge out of it and state 0 drives charge in."""
    q_fc = 100.0
    netlist = kit_latch_netlist()
    corner = strike.kit_corner("typ")
    level_of = strike.levels(tmp_path / "levels", netlist, "sg13g2_dlhq_1", corner, state,
                             ["qint"])
    assert level_of == {"qint": state}
    result = strike.strike(tmp_path / "run", netlist, "sg13g2_dlhq_1", corner, state,
                           ["qint"], q_fc, level_of)
    i0 = q_fc * 1e-15 / ((150e-12) - (20e-12))          # the pulse as the brief states it
    expect_fc = i0 * (150e-12 - 20e-12) * 1e15 * (1 if state else -1)
    measured_fc = result.charge_fc["qint"]
    assert abs(measured_fc - expect_fc) <= 0.01 * abs(expect_fc), (measured_fc, expect_fc)
    assert result.wrong_sense == 0


@pytest.mark.parametrize("state", [0, 1])
def test_kit_latch_upsets_from_one_strike_on_qint(tmp_path, state):
    netlist = kit_latch_netlist()
    corner = strike.kit_corner("typ")
    level_of = strike.levels(tmp_path / "levels", netlist, "sg13g2_dlhq_1", corner, state,
                             ["qint"])
    result = strike.strike(tmp_path / "run", netlist, "sg13g2_dlhq_1", corner, state,
                           ["qint"], 500.0, level_of)
    assert result.upset == 1


def test_wrong_direction_voids_the_run(tmp_path):
    """A node at 0 struck as if it were at 1: the deck refuses, naming the node."""
    corner = strike.kit_corner("typ")
    with pytest.raises(strike.StrikeError, match="struck node qint .* not at 1"):
        strike.strike(tmp_path / "run", kit_latch_netlist(), "sg13g2_dlhq_1", corner, 0,
                      ["qint"], 500.0, {"qint": 1})


def test_one_clock_hit_flips_the_shared_driver_latch_only(tmp_path):
    """Case 1 at typ, stored 0: gn of the shared-driver variant writes x0 and x2 and the
    latch flips; gn0 of dimpl_latdice_1 writes x0 alone and the latch recovers."""
    corner = strike.kit_corner("typ")
    shared = strike.strike(tmp_path / "shared", SHARED, "latdice_shared_driver", corner, 0,
                           ["gn"], 500.0, {"gn": 1}, watch=("x0", "x2"))
    assert (shared.upset, shared.flipped) == (1, {"gn": 1, "x0": 1, "x2": 1})
    own = strike.strike(tmp_path / "own", LATDICE, "dimpl_latdice_1", corner, 0,
                        ["gn0"], 500.0, {"gn0": 1}, watch=("x0", "x2"))
    assert own.upset == 0
    assert (own.flipped["x0"], own.flipped["x2"]) == (1, 0)


def test_shared_driver_case_is_made_from_the_current_cell():
    """A change of dimpl_latdice_1 that is not carried into the shared-driver case fails."""
    made = latdice_shared_driver.shared_driver_text(LATDICE.read_text())
    assert SHARED.read_text() == made


@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("past, upset", [(MARGIN_V, 1), (-MARGIN_V, 0)])
def test_upset_and_flip_need_a_move_past_half_vdd(tmp_path, state, past, upset):
    """Q and n1 of the stand-in move by VDD/2 plus or minus a few mV after the pulse. The deck
    decides the upset and Python decides n1's flip. n2 holds and never flips."""
    start = VDD if state else 0.0
    toward_other = -1 if state else 1
    corner = standin_corner(start, start + toward_other * (VDD / 2 + past))
    result = strike.strike(tmp_path / "run", STANDIN, "strike_standin", corner, state, ["n2"],
                           10.0, {"n2": 1}, watch=("n1",))
    assert (result.upset, result.flipped["n1"], result.flipped["n2"]) == (upset, upset, 0)


@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("past", [MARGIN_V, -MARGIN_V])
def test_write_failed_guard_at_half_vdd(tmp_path, state, past):
    """Q before the pulse further than VDD/2 from the written level voids the run."""
    written = VDD if state else 0.0
    toward_other = -1 if state else 1
    q = written + toward_other * (VDD / 2 + past)
    args = (tmp_path / "run", STANDIN, "strike_standin", standin_corner(q, q), state, ["n2"],
            10.0, {"n2": 1})
    if past > 0:
        with pytest.raises(strike.StrikeError, match="the write failed: Q is at"):
            strike.strike(*args)
    else:
        assert strike.strike(*args).upset == 0


@pytest.mark.parametrize("fraction, level", [(0.19, 0), (0.21, None), (0.79, None), (0.81, 1)])
def test_level_window_is_a_fifth_of_vdd_from_each_rail(tmp_path, monkeypatch, fraction, level):
    def simulate(folder, netlist, cell, corner, state, strikes, q_fc, probes=()):
        assert (strikes, q_fc) == ({}, 0.0)
        return strike.Result(0, {"n1": fraction * VDD}, {"n1": 0}, {}, 0.0, 0, 0.0)

    monkeypatch.setattr(strike, "simulate", simulate)
    args = (tmp_path, STANDIN, "strike_standin", standin_corner(VDD, VDD), 1, ["n1"])
    if level is None:
        with pytest.raises(strike.StrikeError, match="node n1 sits at .* neither 0 nor 1"):
            strike.levels(*args)
    else:
        assert strike.levels(*args) == {"n1": level}


def fake_run_deck(charge_fc):
    """A run_deck that gives each struck node the charge out of it, in fC, and no upset."""
    def run_deck(deck):
        values = {"upset": 0.0, "q_before_v": VDD, "q_after_v": VDD, "seconds": 0.0}
        for node, c in charge_fc.items():
            values.update({f"{node}_before_v": VDD, f"{node}_min_v": VDD, f"{node}_max_v": VDD,
                           f"{node}_out_c": c * 1e-15})
        return values
    return run_deck


@pytest.mark.parametrize("errors_pct", [(1.0, -2.0), (-2.0, 1.0)])
def test_larger_charge_error_of_two_struck_nodes_is_reported(tmp_path, monkeypatch, errors_pct):
    q_fc = 500.0
    expect_fc = strike.window_charge_fc(q_fc, strike.T_JUDGE_AFTER_PS)
    charge_fc = dict(zip(("n1", "n2"), (expect_fc * (1 + e / 100) for e in errors_pct)))
    monkeypatch.setattr(strike, "run_deck", fake_run_deck(charge_fc))
    result = strike.strike(tmp_path / "run", STANDIN, "strike_standin", standin_corner(VDD, VDD),
                           1, ["n1", "n2"], q_fc, {"n1": 1, "n2": 1})
    assert result.error_pct == pytest.approx(2.0)


@pytest.mark.parametrize("level, charge_fc, wrong", [
    (1, 0.5, 0), (1, -0.5, 1), (0, -0.5, 0), (0, 0.5, 1), (1, 0.0, 1), (0, 0.0, 1),
])
def test_charge_against_the_level_counts_a_wrong_sense(tmp_path, monkeypatch, level, charge_fc, wrong):
    """A node at 1 must lose charge (out of it, +) and a node at 0 gain it (-). No charge at all
    is wrong too."""
    monkeypatch.setattr(strike, "run_deck", fake_run_deck({"n2": charge_fc}))
    result = strike.strike(tmp_path / "run", STANDIN, "strike_standin", standin_corner(VDD, VDD),
                           1, ["n2"], 500.0, {"n2": level})
    assert result.wrong_sense == wrong


@pytest.mark.parametrize("charges_fc, wrong", [((-0.5, -0.5), 2), ((0.5, -0.5), 1), ((-0.5, 0.5), 1)])
def test_wrong_senses_of_two_struck_nodes_are_counted(tmp_path, monkeypatch, charges_fc, wrong):
    monkeypatch.setattr(strike, "run_deck", fake_run_deck(dict(zip(("n1", "n2"), charges_fc))))
    result = strike.strike(tmp_path / "run", STANDIN, "strike_standin", standin_corner(VDD, VDD),
                           1, ["n1", "n2"], 500.0, {"n1": 1, "n2": 1})
    assert result.wrong_sense == wrong


def fake_ngspice(folder):
    """An ngspice on PATH that outlasts any test time-out: a shell that waits on a 30 s sleep,
    whose pid it writes beside the deck. Without a time-out the run ends, fails on its
    missing values, and the test fails."""
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir(parents=True)
    tool.write_text("#!/bin/sh\nsleep 30 &\necho $! > sleep.pid\nwait\n")
    tool.chmod(0o755)
    return tool.parent


def ended(pid):
    """Whether process pid is gone or a zombie, within 5 s."""
    for _ in range(50):
        status = Path(f"/proc/{pid}/status")
        if not status.is_file() or "\nState:\tZ" in status.read_text():
            return True
        time.sleep(0.1)
    return False


def test_hung_run_is_stopped_and_fails_naming_its_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path)}:{os.environ['PATH']}")
    monkeypatch.setattr(strike, "RUN_TIMEOUT_S", 1.0)
    start = time.monotonic()
    with pytest.raises(strike.StrikeError) as error:
        strike.strike(tmp_path / "run", STANDIN, "strike_standin", standin_corner(VDD, VDD), 1,
                      ["n2"], 10.0, {"n2": 1})
    assert time.monotonic() - start < 20
    deck = tmp_path / "run" / "strike.sp"
    assert str(error.value) == f"{deck}: ngspice did not end within the 1 s time-out and was stopped"
    assert ended(int((tmp_path / "run" / "sleep.pid").read_text()))


def test_time_out_passed_to_a_run_is_kept(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path)}:{os.environ['PATH']}")
    deck = tmp_path / "run" / "hung.sp"
    deck.parent.mkdir()
    deck.write_text("* a deck that the fake ngspice never ends\n.end\n")
    with pytest.raises(strike.StrikeError, match=f"^{re.escape(str(deck))}: .* 0.5 s time-out"):
        strike.run_deck(deck, timeout_s=0.5)


def test_charge_error_is_a_magnitude_for_a_negative_request():
    """A negative figure would pass the signoff row's lone max bound."""
    expect_fc = strike.window_charge_fc(-500.0, strike.T_JUDGE_AFTER_PS)
    assert strike.charge_error_pct([expect_fc], -500.0) == pytest.approx(200.0)


def test_missing_cell_fails():
    with pytest.raises(strike.StrikeError, match="no subcircuit nosuchcell"):
        strike.check_nodes(STANDIN, "nosuchcell", [])


GARBLES = {
    "no_ends_at_the_end": (lambda text: text.replace(".ENDS\n", ""),
                           ".SUBCKT strike_standin has no .ENDS"),
    "no_ends_before_the_next": (lambda text: ".SUBCKT spare A Y\nR1 A Y 1k\n" + text,
                                ".SUBCKT spare has no .ENDS before .SUBCKT strike_standin"),
    "ends_with_no_subckt": (lambda text: ".ENDS\n" + text, ".ENDS without .SUBCKT"),
}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_netlist_fails(tmp_path, garble):
    change, cause = GARBLES[garble]
    text = STANDIN.read_text()
    assert change(text) != text
    netlist = tmp_path / "garbled.cdl"
    netlist.write_text(change(text))
    with pytest.raises(strike.StrikeError) as error:
        strike.check_nodes(netlist, "strike_standin", ["n1"])
    assert str(error.value).endswith(cause)


SIGNOFF_NAMES = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_CORNER")


@pytest.mark.parametrize("unset", SIGNOFF_NAMES)
def test_clock_signoff_entry_fails_without_each_variable(tmp_path, unset):
    given = {"SIGNOFF_NETLIST": str(LATDICE), "SIGNOFF_HEADER": str(tmp_path / "header.sp"),
             "SIGNOFF_DIR": str(tmp_path / "runs"), "SIGNOFF_VDD": str(VDD),
             "SIGNOFF_CORNER": "typ"}
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update({k: v for k, v in given.items() if k != unset})
    run = subprocess.run([sys.executable, str(ROOT / "benches/strike_clock.py"),
                          "--signoff", "dimpl_latdice_1"],
                         capture_output=True, text=True, cwd=ROOT, env=env)
    assert run.returncode != 0
    message = run.stderr.strip().splitlines()[-1]
    assert message.startswith("error:") and unset in message, run.stderr
    assert not [k for k in SIGNOFF_NAMES if k != unset and k in message]
    assert not figure_lines(run.stdout)


def test_clock_signoff_entry_fails_on_a_garbled_vdd(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update({"SIGNOFF_NETLIST": str(LATDICE), "SIGNOFF_HEADER": str(tmp_path / "header.sp"),
                "SIGNOFF_DIR": str(tmp_path / "runs"), "SIGNOFF_VDD": "1.2V",
                "SIGNOFF_CORNER": "typ"})
    run = subprocess.run([sys.executable, str(ROOT / "benches/strike_clock.py"),
                          "--signoff", "dimpl_latdice_1"],
                         capture_output=True, text=True, cwd=ROOT, env=env)
    assert run.returncode != 0
    assert run.stderr.strip().splitlines()[-1] == "error: SIGNOFF_VDD is not a number: 1.2V"
    assert not figure_lines(run.stdout)


def clock_result(upset=0, error_pct=0.0, wrong_sense=0):
    return strike.Result(upset, {}, {}, {}, error_pct, wrong_sense, 0.0)


def clock_signoff(monkeypatch, tmp_path, results):
    """Run strike_clock's signoff entry with `results` in place of its sweep."""
    monkeypatch.setenv("SIGNOFF_NETLIST", str(LATDICE))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    nodes = [(node, state) for state in strike_clock.STATES for node in strike_clock.CLOCK_NODES]
    assert len(results) == len(nodes)
    keyed = {("clock", "typ", node, state): result for (node, state), result in zip(nodes, results)}
    monkeypatch.setattr(strike_clock, "sweep", lambda jobs, out, corners: (keyed, {}))
    assert strike_clock.main(["--signoff", "dimpl_latdice_1"]) == 0


@pytest.mark.parametrize("errors_pct", [(1.5, 0.25), (0.25, 1.5)])
def test_clock_bench_reports_the_greatest_charge_error(monkeypatch, tmp_path, capsys, errors_pct):
    results = [clock_result(error_pct=e) for e in errors_pct] + [clock_result(error_pct=0.5)] * 6
    clock_signoff(monkeypatch, tmp_path, results)
    assert "charge_error_pct = 1.5000" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("upsets", [(1, 0, 1, 0, 0, 0, 0, 1), (0, 1, 0, 0, 1, 1, 0, 0)])
def test_clock_bench_counts_every_upset(monkeypatch, tmp_path, capsys, upsets):
    wrong = tuple(reversed(upsets))
    clock_signoff(monkeypatch, tmp_path, [clock_result(upset=u, wrong_sense=w) for u, w in zip(upsets, wrong)])
    lines = capsys.readouterr().out.splitlines()
    assert ("upsets = 3", "runs = 8", "wrong_sense_runs = 3") == tuple(
        line for line in lines if line.split(" = ")[0] in ("upsets", "runs", "wrong_sense_runs"))
    nodes = [f"{node}_d{state}" for state in strike_clock.STATES for node in strike_clock.CLOCK_NODES]
    assert [f"{node}_upset = {u}" for node, u in zip(nodes, upsets)] == [
        line for line in lines if line.split(" = ")[0].endswith("_upset")]


@pytest.mark.parametrize("q_fc", [0.0, -500.0])
def test_strike_without_positive_charge_fails(tmp_path, q_fc):
    with pytest.raises(strike.StrikeError, match="charge must be above 0 fC"):
        strike.strike(tmp_path / "run", STANDIN, "strike_standin", standin_corner(VDD, VDD), 1,
                      ["n2"], q_fc, {"n2": 1})


@pytest.mark.parametrize("q_fc", ["0", "-500"])
def test_strike_command_without_positive_charge_fails(tmp_path, q_fc):
    run = subprocess.run(
        [sys.executable, str(ROOT / "benches/strike.py"), str(kit_latch_netlist()),
         "sg13g2_dlhq_1", "--state", "1", "--strike", "qint", f"--q-fc={q_fc}",
         "--out", str(tmp_path)],
        capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert "charge must be above 0 fC" in run.stderr
    assert not figure_lines(run.stdout)


def test_cell_text_of_an_extracted_netlist():
    """X calls of the kit's MOS subcircuits, not defined in the file, pass through. The
    subcircuit that the cell calls comes first, and the one it does not call is left out."""
    text, ports = strike.cell_text(EXTRACTED, "strike_extracted", ["n1"])
    assert ports == ["D", "GATE", "Q", "VDD", "VSS"]
    assert text.splitlines() == [
        ".subckt strike_inverter A Y VDD VSS",
        "X0 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u",
        "X1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u",
        ".ends strike_inverter",
        ".subckt strike_extracted D GATE Q VDD VSS n1",
        "X0 n1 GATE D VSS sg13_lv_nmos w=0.50u l=0.13u",
        "XI1 n1 Q VDD VSS strike_inverter",
        ".ends strike_extracted",
    ]


@pytest.mark.parametrize("window_ps", [10.0, 2000.0])
def test_window_charge_is_the_integral_of_the_pulse(window_ps):
    """Midpoint sum of I0 (exp(-t/ta) - exp(-t/tb)) from the pulse start over the window."""
    q_fc = 500.0
    ta, tb = strike.TA_PS, strike.TB_PS
    i0 = q_fc / (ta - tb)                 # fC per ps
    steps = 100_000
    dt = window_ps / steps
    total_fc = dt * sum(i0 * (math.exp(-t / ta) - math.exp(-t / tb))
                        for t in ((k + 0.5) * dt for k in range(steps)))
    assert strike.window_charge_fc(q_fc, window_ps) == pytest.approx(total_fc, rel=1e-6)


@pytest.mark.parametrize("state", [0, 1])
def test_deck_input_edges(tmp_path, state):
    """GATE falls centred on T_CLOSE_PS; D turns opposite to the stored bit centred
    T_D_AFTER_PS later. Each edge is RAMP_PS from 0 to 100 %."""
    deck = strike.write_deck(tmp_path / "run", STANDIN, "strike_standin",
                             standin_corner(VDD, VDD), state, {"n2": 1}, 10.0)
    pwl = {}
    for line in deck.read_text().splitlines():
        m = re.match(r"^(vd|vgate) \S+ 0 pwl\((.*)\)$", line)
        if m:
            words = m.group(2).split()
            pwl[m.group(1)] = [(float(t.rstrip("p")), float(v))
                               for t, v in zip(words[::2], words[1::2])]
    half = strike.RAMP_PS / 2
    t_close, t_d = strike.T_CLOSE_PS, strike.T_CLOSE_PS + strike.T_D_AFTER_PS
    d_set = VDD if state else 0.0
    assert pwl["vgate"] == [(0.0, VDD), pytest.approx((t_close - half, VDD), abs=1e-3),
                            pytest.approx((t_close + half, 0.0), abs=1e-3)]
    assert pwl["vd"] == [(0.0, d_set), pytest.approx((t_d - half, d_set), abs=1e-3),
                         pytest.approx((t_d + half, VDD - d_set), abs=1e-3)]
