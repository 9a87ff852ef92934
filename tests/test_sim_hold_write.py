"""benches/sim.sh --param and the deck benches/lattdice_hold_write.sp.

The deck's checks run on tests/cases/lattdice_hold_standin.cdl through the helpers of
tests/test_sim.py; two tests run the cell's extracted netlist. Every run needs ngspice and
PDK_ROOT; a missing kit or tool fails the test, it is never skipped.
"""
import pytest

from tests.test_sim import CELL, STANDIN, figures, sim, standin

DECK = "lattdice_hold_write"


def hold_write(tmp_path, name, *params, **values):
    args = [arg for param in params for arg in ("--param", param)]
    run = sim("--cell", CELL, "--schematic", str(standin(tmp_path, name, **values)), *args,
              DECK, "typ", out=tmp_path / "sim")
    assert run.returncode == 0, run.stdout + run.stderr
    return figures(run)


# refusals: each stops before ngspice, with exit 2 and no figure

@pytest.mark.parametrize("args, message", [
    (["--param", "write=0.5ns", DECK, "typ"], "parameter 'write=0.5ns' is not NAME=VALUE"),
    (["--param", "Write=0.5n", DECK, "typ"], "parameter 'Write=0.5n' is not NAME=VALUE"),
    (["--param", "nokit=1n", DECK, "typ"],
     "deck benches/lattdice_hold_write.sp does not set .param nokit before its .include run.inc"),
    (["--param", "vdd=1.0", DECK, "typ"],
     "deck benches/lattdice_hold_write.sp does not set .param vdd before its .include run.inc"),
    (["--param", "tr=50p", "lattdice_hold", "typ"],
     "deck benches/lattdice_hold.sp does not set .param tr before its .include run.inc"),
    (["--param", "write=1n", "--param", "write=2n", DECK, "typ"], "parameter write is given twice"),
    (["--param"], "--param needs a value"),
])
def test_parameter_refused(tmp_path, args, message):
    run = sim("--cell", CELL, "--schematic", str(STANDIN), *args, out=tmp_path)
    assert run.returncode == 2
    assert message in run.stderr
    assert not figures(run)
    assert not list(tmp_path.iterdir())


def test_parameter_names_the_run_and_follows_the_corner(tmp_path):
    found = hold_write(tmp_path, "named", "write=0.7n")
    run_inc = tmp_path / "sim" / f"{DECK}_typ_named_write_0p7n" / "run.inc"
    assert run_inc.read_text().splitlines()[-2:] == [".temp 25", ".param write=0.7n"]
    assert found["one_write_ns"] == pytest.approx(0.7, abs=1e-3)
    assert found["zero_write_ns"] == pytest.approx(0.7, abs=1e-3)
    assert found["fails"] == 0


def test_default_write_is_two_nanoseconds_with_gate_high_from_the_operating_point(tmp_path):
    found = hold_write(tmp_path, "default")
    assert found["one_write_ns"] == pytest.approx(2, abs=1e-3)
    assert found["zero_write_ns"] == pytest.approx(2, abs=1e-3)
    assert "one_pulse_ns" not in found and "zero_pulse_ns" not in found
    assert found["one_current_end_na"] == pytest.approx(120, rel=1e-3)
    assert found["zero_current_end_na"] == pytest.approx(120, rel=1e-3)
    assert found["fails"] == 0


@pytest.mark.parametrize("one, zero", [(0.9, 0.4), (0.4, 0.9)])
def test_each_bit_takes_its_own_write_length(tmp_path, one, zero):
    found = hold_write(tmp_path, "bits", f"write_one={one}n", f"write_zero={zero}n")
    assert found["one_write_ns"] == pytest.approx(one, abs=1e-3)
    assert found["zero_write_ns"] == pytest.approx(zero, abs=1e-3)
    assert found["fails"] == 0


@pytest.mark.parametrize("write, pulse", [(0.4, 0.6), (20, 0.6)])
def test_gate_pulse_is_measured_when_gate_rises(tmp_path, write, pulse):
    found = hold_write(tmp_path, "pulse", f"write={write}n", f"pulse={pulse}n")
    for bit in ("one", "zero"):
        assert found[f"{bit}_write_ns"] == pytest.approx(write, abs=1e-3)
        assert found[f"{bit}_pulse_ns"] == pytest.approx(pulse, abs=1e-3)
    assert found["fails"] == 0


@pytest.mark.parametrize("x_low, fails", [(0.115, False), (0.125, True)])
def test_x_low_limit(tmp_path, x_low, fails):
    assert (hold_write(tmp_path, "x_low", x_low=x_low)["fails"] > 0) == fails


@pytest.mark.parametrize("drop, fails", [(0.115, False), (0.125, True)])
def test_x_high_limit(tmp_path, drop, fails):
    assert (hold_write(tmp_path, "x_high", x_high_drop=drop)["fails"] > 0) == fails


@pytest.mark.parametrize("level, fails", [(0.58, False), (0.62, True)])
def test_p_low_limit(tmp_path, level, fails):
    # 10 fF through 1e7 ohm: the p nodes reach their levels within the 1 us hold; vdd/2 is 0.60 V
    found = hold_write(tmp_path, "p_low", p_low_level=level, r_settle=1e7)
    assert found["one_p1_end_v"] == pytest.approx(level, abs=1e-3)
    assert found["zero_p0_end_v"] == pytest.approx(level, abs=1e-3)
    assert (found["fails"] > 0) == fails


@pytest.mark.parametrize("level, fails", [(0.62, False), (0.58, True)])
def test_p_high_limit(tmp_path, level, fails):
    found = hold_write(tmp_path, "p_high", p_high_level=level, r_settle=1e7)
    assert found["one_p0_end_v"] == pytest.approx(level, abs=1e-3)
    assert found["zero_p1_end_v"] == pytest.approx(level, abs=1e-3)
    assert (found["fails"] > 0) == fails


def test_no_latch_fails(tmp_path):
    assert hold_write(tmp_path, "no_latch", latch=0)["fails"] > 0


def test_no_supply_current_fails(tmp_path):
    # without its supply resistor the stand-in draws exactly 0 A, which must not pass
    quiet = tmp_path / "quiet.cdl"
    text = STANDIN.read_text()
    assert "RSUPPLY VDD VSS 10Meg\n" in text
    quiet.write_text(text.replace("RSUPPLY VDD VSS 10Meg\n", ""))
    run = sim("--cell", CELL, "--schematic", str(quiet), DECK, "typ", out=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    found = figures(run)
    assert found["one_current_end_na"] == 0
    assert found["fails"] == 2


def test_garbled_schematic_fails(tmp_path):
    garbled = tmp_path / "garbled.cdl"
    text = STANDIN.read_text()
    assert "BQ Q VSS V = V(VDD, VSS) - V(x0, VSS)" in text
    garbled.write_text(text.replace("BQ Q VSS V = V(VDD, VSS) - V(x0, VSS)",
                                    "BQ Q VSS V = V(VDD, VSS) - V(x0, VSS"))
    run = sim("--cell", CELL, "--schematic", str(garbled), DECK, "typ", out=tmp_path)
    assert run.returncode == 1
    assert "fails = 0" not in run.stdout


def test_pulse_shorter_than_the_gate_edge_fails(tmp_path):
    # GATE's edges take 83 ps, so a 50 ps pulse puts its PWL points out of order
    assert hold_write(tmp_path, "short_pulse", "pulse=0.05n")["fails"] > 0


# the cell's extracted netlist

def cell_currents(tmp_path, write):
    run = sim("--cell", CELL, "--extracted", "--param", f"write={write}", DECK, "typ", out=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    found = figures(run)
    assert found["fails"] == 0
    return [found[f"{bit}_current_end_na"] for bit in ("one", "zero")]


@pytest.mark.xfail(strict=True, reason="after a 200 ns write a p node at 1 stands above VDD, "
                   "and 10 ns after the close the cell returns 0.20 nA to VDD through MBPi's "
                   "junction, which the deck counts as a fail (cell's NOTES.md, section 2)")
def test_cell_meets_goal_after_a_long_write_at_typ(tmp_path):
    assert all(0 < current <= 1000 for current in cell_currents(tmp_path, "200n"))


def test_cell_meets_goal_after_a_half_nanosecond_write_at_typ(tmp_path):
    assert all(0 < current <= 1000 for current in cell_currents(tmp_path, "0.5n"))
