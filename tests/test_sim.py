"""benches/sim.sh with --cell and --schematic, and the deck benches/lattdice_hold.sp.

The deck's checks run on tests/cases/lattdice_hold_standin.cdl, a stand-in of ideal switches
and sources whose levels and leaks the tests set; two tests run the cell itself. Every run
needs ngspice and PDK_ROOT; a missing kit or tool fails the test, it is never skipped.
"""
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = "dimpl_lattdice_1"
STANDIN = ROOT / "tests/cases/lattdice_hold_standin.cdl"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)$")
DEFAULTS = dict(x_low=0.05, x_high_drop=0.05, latch=1, r_leak0=1e15, r_leak2=1e15, r_settle=1e15,
                p_high_level=1.15, p_low_level=0.05)


def sim(*args, out):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    # A garbled deck can make ngspice print bytes that are not UTF-8 (its log tail).
    return subprocess.run(["sh", "benches/sim.sh", "--out", str(out), *args], cwd=ROOT,
                          capture_output=True, text=True, encoding="utf-8", errors="replace",
                          timeout=600)


def figures(run):
    found = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def standin(tmp_path, name, **values):
    """A copy of the stand-in with other parameter defaults on its .SUBCKT line."""
    unknown = set(values) - set(DEFAULTS)
    assert not unknown, f"no stand-in parameter {unknown}"
    lines = STANDIN.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(".SUBCKT"))
    header = "\n".join(lines[start:start + 2])
    assert lines[start + 1].startswith("+")
    for key, value in {**DEFAULTS, **values}.items():
        header, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", header)
        assert count == 1, key
    path = tmp_path / f"{name}.cdl"
    path.write_text("\n".join(lines[:start] + [header] + lines[start + 2:]) + "\n")
    return path


def hold(tmp_path, name, **values):
    run = sim("--cell", CELL, "--schematic", str(standin(tmp_path, name, **values)),
              "lattdice_hold", "typ", out=tmp_path / "sim")
    assert run.returncode == 0, run.stdout + run.stderr
    return figures(run)


# refusals: each stops before ngspice, with exit 2 and no figure

@pytest.mark.parametrize("args, message", [
    (["--cell", "nokit_latch_1", "lattdice_hold", "typ"],
     "no schematic cells/nokit_latch_1/nokit_latch_1.cdl"),
    (["--cell", CELL, "latdice_write", "typ"],
     "deck benches/latdice_write.sp does not simulate dimpl_lattdice_1"),
    (["latdice_write", "typ", "--cell", CELL], "width override '--cell' is not DEVICE=W_UM"),
    (["latdice_write", "typ", "MTN1=0.3u"], "width override 'MTN1=0.3u' is not DEVICE=W_UM"),
    (["latdice_write", "typ", "NOKIT1=0.30"], "no single device NOKIT1"),
    (["lattdice_hold", "typ"], "deck benches/lattdice_hold.sp does not simulate dimpl_latdice_1"),
    (["--cell", CELL, "--schematic", "cells/dimpl_latdice_1/dimpl_latdice_1.cdl",
      "lattdice_hold", "typ"], "does not define dimpl_lattdice_1"),
    (["--cell", CELL, "--schematic", "tests/cases/nokit.cdl", "lattdice_hold", "typ"],
     "no schematic tests/cases/nokit.cdl"),
    (["--cell", CELL, "--schematic", str(STANDIN), "--extracted", "lattdice_hold", "typ"],
     "--extracted and --schematic exclude each other"),
    (["--cell", "Dimpl_lattdice_1", "lattdice_hold", "typ"], "is not a cell name"),
    (["--cells", CELL, "lattdice_hold", "typ"], "unknown option --cells"),
    (["--cell"], "--cell needs a value"),
    (["--cell", CELL, "lattdice_hold"], "usage"),
])
def test_refused(tmp_path, args, message):
    run = sim(*args, out=tmp_path)
    assert run.returncode == 2
    assert message in run.stderr
    assert not figures(run)


def test_garbled_schematic_fails(tmp_path):
    garbled = tmp_path / "garbled.cdl"
    text = STANDIN.read_text()
    assert "BQ Q VSS V = V(VDD, VSS) - V(x0, VSS)" in text
    garbled.write_text(text.replace("BQ Q VSS V = V(VDD, VSS) - V(x0, VSS)",
                                    "BQ Q VSS V = V(VDD, VSS) - V(x0, VSS"))
    run = sim("--cell", CELL, "--schematic", str(garbled), "lattdice_hold", "typ", out=tmp_path)
    assert run.returncode == 1
    assert "fails = 0" not in run.stdout


def test_default_cell_call_unchanged(tmp_path):
    run = sim("latdice_wmargin", "typ", out=tmp_path)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "latdice_wmargin_typ" / "dimpl_latdice_1.sp").is_file()
    found = figures(run)
    assert found["writes"] == 1 and found["fails"] == 0


def test_schematic_names_the_run(tmp_path):
    run = sim("--cell", CELL, "--schematic", str(STANDIN), "lattdice_hold", "typ", out=tmp_path)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "lattdice_hold_typ_lattdice_hold_standin" / f"{CELL}.sp").is_file()


# the hold deck on the stand-in

def test_standin_holds(tmp_path):
    found = hold(tmp_path, "nominal")
    assert found["fails"] == 0
    assert found["one_x0_low_v"] == pytest.approx(0.05, abs=1e-4)
    assert found["zero_x3_long_low_v"] == pytest.approx(0.05, abs=1e-4)
    assert found["one_current_end_na"] == pytest.approx(120, rel=1e-3)
    assert found["zero_current_long_end_na"] == pytest.approx(120, rel=1e-3)
    assert found["one_retention_over_us"] == 10000
    assert "one_retention_us" not in found


@pytest.mark.parametrize("x_low, fails", [(0.115, False), (0.125, True)])
def test_x_low_limit(tmp_path, x_low, fails):
    found = hold(tmp_path, "x_low", x_low=x_low)
    assert found["one_x0_low_v"] == pytest.approx(x_low, abs=1e-4)
    assert (found["fails"] > 0) == fails


@pytest.mark.parametrize("drop, fails", [(0.115, False), (0.125, True)])
def test_x_high_limit(tmp_path, drop, fails):
    assert (hold(tmp_path, "x_high", x_high_drop=drop)["fails"] > 0) == fails


@pytest.mark.parametrize("level, fails", [(0.58, False), (0.62, True)])
def test_p_low_limit(tmp_path, level, fails):
    # 10 fF through 1e7 ohm: the p nodes at 0 reach the level within the 1 us hold; vdd/2 is 0.60 V
    found = hold(tmp_path, "p_low", p_low_level=level, r_settle=1e7)
    assert found["one_p1_end_v"] == pytest.approx(level, abs=1e-3)
    assert (found["fails"] > 0) == fails


@pytest.mark.parametrize("level, fails", [(0.62, False), (0.58, True)])
def test_p_high_limit(tmp_path, level, fails):
    found = hold(tmp_path, "p_high", p_high_level=level, r_settle=1e7)
    assert found["one_p0_end_v"] == pytest.approx(level, abs=1e-3)
    assert (found["fails"] > 0) == fails


@pytest.mark.parametrize("fast, slow", [("p0", "p2"), ("p2", "p0")])
def test_retention_is_the_first_p_node(tmp_path, fast, slow):
    # 10 fF from 1.15 V through 1e10 ohm crosses 0.60 V 65 us after the close, through 1e11 ohm
    # 651 us
    found = hold(tmp_path, f"leak_{fast}", **{f"r_leak{fast[1]}": 1e10, f"r_leak{slow[1]}": 1e11})
    assert found[f"one_{fast}_retention_us"] < found[f"one_{slow}_retention_us"]
    assert found["one_retention_us"] == found[f"one_{fast}_retention_us"]
    tau_us = 1e10 * 10e-15 * 1e6
    assert found["one_retention_us"] == pytest.approx(tau_us * math.log(1.15 / 0.60), rel=0.02)
    assert found["zero_retention_over_us"] == 10000
    assert found["fails"] == 0


@pytest.mark.parametrize("r_leak, r_settle, p_high_level, first",
                         [(1e10, 1e11, 1.15, "p0"), (1e15, 1e10, 0.59, "p1")])
def test_retention_takes_either_direction(tmp_path, r_leak, r_settle, p_high_level, first):
    # p1 and p3 at 0 rise through r_settle to 1.15 V: they cross 0.60 V 693 us after the close
    # through 1e11 ohm and 69 us through 1e10 ohm. p0 at 1 crosses 68 us after the close through
    # 1e10 ohm to VSS (beside 1e11 ohm to 1.15 V), or 403 us after it falling through 1e10 ohm
    # towards 0.59 V.
    found = hold(tmp_path, f"direction_{first}", r_leak0=r_leak, r_settle=r_settle,
                 p_high_level=p_high_level, p_low_level=1.15)
    assert found["one_retention_us"] == found[f"one_{first}_retention_us"]
    other = {"p0": "p1", "p1": "p0"}[first]
    assert found[f"one_{first}_retention_us"] < found[f"one_{other}_retention_us"]
    assert found["fails"] == 0


def test_no_latch_fails(tmp_path):
    assert hold(tmp_path, "no_latch", latch=0)["fails"] > 0


# the cell itself

def test_cell_hold_meets_goal_at_typ(tmp_path):
    run = sim("--cell", CELL, "lattdice_hold", "typ", out=tmp_path)
    assert run.returncode == 0, run.stderr
    found = figures(run)
    assert found["fails"] == 0
    for bit in ("one", "zero"):
        for figure in ("current_10ns_na", "current_end_na", "current_long_end_na"):
            assert 0 < found[f"{bit}_{figure}"] <= 1000


def test_cell_writes_at_slow(tmp_path):
    run = sim("--cell", CELL, "lattdice_write", "slow", out=tmp_path)
    assert run.returncode == 0, run.stderr
    found = figures(run)
    assert found["fails"] == 0
    assert found["clk_edge_max_ps"] < 100
