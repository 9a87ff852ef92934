"""The strike bench (benches/strike.py): its refusals, its source, and its proof on the kit latch.

These run ngspice (a run is about 1.5 s); PDK_ROOT must point at the kit. A missing kit or
tool fails the test, it is never skipped.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import strike  # noqa: E402

LATDICE = ROOT / "cells/dimpl_latdice_1/dimpl_latdice_1.cdl"
SHARED = ROOT / "tests/cases/latdice_shared_driver.cdl"
FIGURE_LINE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+0-9.eE]+")


def kit_latch_netlist():
    """sg13g2_dlhq_1 in the kit's CDL, read where the kit keeps it."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    assert path.is_file(), f"no {path}"
    return path


def test_unknown_node_fails_and_prints_no_figure(tmp_path):
    run = subprocess.run(
        [sys.executable, str(ROOT / "benches/strike.py"), str(LATDICE), "dimpl_latdice_1",
         "--state", "0", "--strike", "x0", "--strike", "x9", "--out", str(tmp_path)],
        capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert "node x9 is not a node of dimpl_latdice_1" in run.stderr
    assert not [l for l in run.stdout.splitlines() if FIGURE_LINE.match(l)]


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
