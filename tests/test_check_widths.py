"""`dimpl check widths` on synthetic cells: template frame plus gates (tests/cases/row_cell.py)."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from cases import row_cell
from dimpl import cli
from dimpl.checks import widths
from dimpl.checks.layout import read_cell

ROOT = Path(__file__).resolve().parents[1]
CELL = "dimpl_row_1"


def with_gates(gates, items=None):
    """The template frame (or `items`) plus one transistor per (kind, x_um, w_um[, l_um])."""
    items = items or row_cell.row_items()
    items["gates"] = [shape for gate in gates for shape in row_cell.gate(*gate)]
    return items


@pytest.fixture
def check(tmp_path, monkeypatch, capsys):
    """Write `items` as CELL (nothing if None) and a CDL of `devices` (none if None); run the check."""
    monkeypatch.chdir(ROOT)

    def run(items, devices):
        if items is not None:
            row_cell.write_cell(tmp_path, CELL, items, devices)
        config = row_cell.write_config(tmp_path, [CELL])
        code = cli.main(["check", "widths", "--config", str(config)])
        captured = capsys.readouterr()
        return code, captured.out + captured.err
    return run


@pytest.mark.parametrize("w_um, code", [(0.49, 1), (0.50, 0)])
def test_nmos_limit(check, w_um, code):
    found, out = check(with_gates([("NMOS", 0.60, w_um), ("PMOS", 0.60, 0.42)]), [("NMOS", w_um), ("PMOS", 0.42)])
    assert found == code, out
    if code:
        assert f"{CELL}: NMOS at (0.665, 0.745): W 0.490 um below 0.500 um" in out
        assert out.splitlines()[-1] == "check widths: FAIL (1 item)"
    else:
        assert out.splitlines()[-1] == "check widths: PASS"


def test_pmos_041_fails(check):
    code, out = check(with_gates([("NMOS", 0.60, 0.50), ("PMOS", 0.60, 0.41)]), [("NMOS", 0.50), ("PMOS", 0.41)])
    assert code == 1
    assert f"{CELL}: PMOS at (0.665, 2.205): W 0.410 um below 0.420 um" in out


@pytest.mark.parametrize("narrow_x_um", [0.60, 1.40])
@pytest.mark.parametrize("narrow_first", [True, False])
def test_narrower_of_two_is_reported(check, narrow_x_um, narrow_first):
    wide_x_um = 2.00 - narrow_x_um
    pair = [("NMOS", narrow_x_um, 0.50), ("NMOS", wide_x_um, 0.64)]
    code, out = check(with_gates(pair if narrow_first else pair[::-1]), [("NMOS", 0.50), ("NMOS", 0.64)])
    assert code == 0, out
    assert f"narrowest NMOS W 0.500 um at ({narrow_x_um + 0.065:.3f}, 0.750) of 2" in out


def test_gate_measured_as_drawn(tmp_path):
    # NMOS drawn with GatPoly x 0.60..0.73 across Activ y 0.50..1.14 (row_cell.gate):
    # the gate is the box x 0.60..0.73, y 0.50..1.14.
    # Edges on the GatPoly outline: x = 0.60 and x = 0.73, each 1.14 - 0.50 = 0.64 um,
    #   sum 1.28 um = 1280 dbu, so W = 1280 / 2 = 640 dbu = 0.64 um.
    # Edges on the Activ outline: y = 0.50 and y = 1.14, each 0.73 - 0.60 = 0.13 um,
    #   sum 0.26 um = 260 dbu, so L = 130 dbu = 0.13 um.
    # Centre: ((0.60 + 0.73) / 2, (0.50 + 1.14) / 2) = (0.665, 0.82) um.
    items = row_cell.row_items()
    items["gates"] = row_cell.gate("NMOS", 0.60, 0.64)
    row_cell.write_gds(tmp_path / "cell.gds", CELL, items)
    (gate,) = widths.gates(*read_cell(tmp_path / "cell.gds", CELL))
    assert (gate.kind, gate.twice_w, gate.twice_l) == ("NMOS", 1280, 260)
    assert (gate.centre.x, gate.centre.y) == (665, 820)


def test_wrong_length_fails(check):
    code, out = check(with_gates([("NMOS", 0.60, 0.50, 0.14)]), [("NMOS", 0.50)])
    assert code == 1
    assert "NMOS at (0.670, 0.750): L 0.140 um, not 0.130 um" in out


@pytest.mark.parametrize("l_um", [0.12, 0.125])
def test_short_length_fails(check, l_um):
    code, out = check(with_gates([("NMOS", 0.60, 0.50, l_um)]), [("NMOS", 0.50)])
    assert code == 1
    assert f"L {l_um:.3f} um, not 0.130 um" in out
    assert out.splitlines()[-1] == "check widths: FAIL (1 item)"


def test_gate_of_neither_kind_fails(check):
    # a PMOS channel inside NWell with no pSD over it
    items = row_cell.row_items()
    del items["pSD"]
    code, out = check(with_gates([("PMOS", 0.60, 0.42)], items), [("PMOS", 0.42)])
    assert code == 1
    assert "gate at (0.665, 2.210) is neither NMOS (outside pSD and NWell) nor PMOS (inside both)" in out


def test_missing_gds_fails(check, tmp_path):
    code, out = check(None, None)
    assert code == 1
    assert f"{CELL}: cannot measure: no GDS at {tmp_path / 'gds' / CELL}.gds" in out


def test_gds_without_the_cell_fails(check, tmp_path):
    row_cell.write_gds(tmp_path / "gds" / f"{CELL}.gds", "dimpl_other_1", with_gates([("NMOS", 0.60, 0.50)]))
    row_cell.write_cdl(tmp_path / "cdl" / f"{CELL}.cdl", CELL, [("NMOS", 0.50)])
    code, out = check(None, None)
    assert code == 1
    assert f"{CELL}: cannot measure: {tmp_path / 'gds' / CELL}.gds holds no cell {CELL}" in out.splitlines()
    assert out.splitlines()[-1] == "check widths: FAIL (1 item)"


def test_garbled_gds_fails(check, tmp_path):
    check(with_gates([("NMOS", 0.60, 0.50)]), [("NMOS", 0.50)])
    gds = tmp_path / "gds" / f"{CELL}.gds"
    gds.write_bytes(gds.read_bytes()[:700])  # cut inside the stream
    code, out = check(None, None)
    assert code == 1
    assert f"{CELL}: cannot measure: unreadable GDS" in out and "Unexpected end-of-file" in out


def test_cell_without_activ_fails(check):
    items = {item: [s for s in shapes if s[0] != "Activ.drawing"] for item, shapes in row_cell.row_items().items()}
    items["poly"] = [("GatPoly.drawing", (0.60, 0.32, 0.73, 1.18))]
    code, out = check(items, [("NMOS", 0.50)])
    assert code == 1
    assert f"{CELL}: cannot measure: layer Activ.drawing (1/0) is not in the layout" in out


def test_cell_without_gate_fails(check):
    # GatPoly drawn beside the NMOS Activ, not across it
    items = row_cell.row_items()
    items["gates"] = [("Activ.drawing", (0.40, 0.50, 0.90, 1.00)), ("GatPoly.drawing", (1.20, 0.32, 1.33, 1.18))]
    code, out = check(items, [("NMOS", 0.50)])
    assert code == 1
    assert f"{CELL}: no gate: GatPoly.drawing AND Activ.drawing is empty" in out
    assert f"{CELL}: 0 gates in the layout, 1 (sum of ng x m) in the CDL" in out


def test_gate_count_unequal_to_cdl_fails(check):
    code, out = check(with_gates([("NMOS", 0.60, 0.50), ("PMOS", 0.60, 0.42)]),
                      [("NMOS", 0.50), ("PMOS", 0.42), ("PMOS", 0.42)])
    assert code == 1
    assert f"{CELL}: 2 gates in the layout, 3 (sum of ng x m) in the CDL" in out


def test_missing_cdl_fails(check, tmp_path):
    code, out = check(with_gates([("NMOS", 0.60, 0.50)]), None)
    assert code == 1
    assert f"cannot count the CDL's devices: no CDL at {tmp_path / 'cdl' / CELL}.cdl" in out


def test_cdl_count(tmp_path):
    cdl = tmp_path / "c.cdl"
    cdl.write_text(f".SUBCKT {CELL} A Y VDD VSS\n*.PININFO A:I Y:O\n"
                   "MN0 Y A VSS VSS sg13_lv_nmos m=3 w=0.50u l=0.13u\n+ ng=2\n"
                   "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1\n.ENDS\n")
    assert widths.cdl_fingers(cdl, CELL) == 3 * 2 + 1
    cdl.write_text(f".SUBCKT {CELL} A Y VDD VSS\n.ENDS\n")
    with pytest.raises(widths.CdlError, match="has no device"):
        widths.cdl_fingers(cdl, CELL)
    # SPICE reads a T-line as a transmission line: it is refused, not counted as a MOS
    cdl.write_text(f".SUBCKT {CELL} A Y VDD VSS\nTN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1\n.ENDS\n")
    with pytest.raises(widths.CdlError, match="not an M-line"):
        widths.cdl_fingers(cdl, CELL)


def cdl_of(tmp_path, *devices):
    cdl = tmp_path / "c.cdl"
    cdl.write_text(f".SUBCKT {CELL} A Y VDD VSS\n" + "".join(line + "\n" for line in devices) + ".ENDS\n")
    return cdl


@pytest.mark.parametrize("factors, refused", [
    ("m=0 ng=1", "m: '0'"), ("m=1 ng=0", "ng: '0'"), ("m=0 ng=0", "ng: '0'"),
    ("m=1 ng=2.5", "ng: '2.5'"), ("m=1.5 ng=2", "m: '1.5'"), ("m=two ng=1", "m: 'two'"),
])
def test_cdl_device_not_of_whole_fingers_fails(tmp_path, factors, refused):
    # beside a device of one finger, so the sum stays above 0 and only this refusal can fail
    bad = f"MN0 Y A VSS VSS sg13_lv_nmos {factors} w=0.50u l=0.13u"
    cdl = cdl_of(tmp_path, bad, "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1")
    with pytest.raises(widths.CdlError) as error:
        widths.cdl_fingers(cdl, CELL)
    name, value = refused.split(": ")
    assert str(error.value) == f"{cdl}, line 2: MN0: {name} is not a whole number of at least 1: {value}"


def test_cdl_device_of_two_negative_factors_fails(tmp_path):
    cdl = cdl_of(tmp_path, "MN0 Y A VSS VSS sg13_lv_nmos m=-1 ng=-1 w=0.50u l=0.13u")
    with pytest.raises(widths.CdlError) as error:
        widths.cdl_fingers(cdl, CELL)
    assert "is not a whole number of at least 1: '-1'" in str(error.value)


@pytest.mark.parametrize("other", ["sg13g2_inv_1", f"{CELL}0", None])
def test_cdl_without_the_cell_fails(tmp_path, other):
    cdl = tmp_path / "c.cdl"
    cdl.write_text("" if other is None else
                   f".SUBCKT {other} A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1\n.ENDS\n")
    with pytest.raises(widths.CdlError) as error:
        widths.cdl_fingers(cdl, CELL)
    assert str(error.value) == f"{cdl} has no .SUBCKT {CELL}"


def test_cdl_count_stops_at_ends(tmp_path):
    # the top-level device sits between the cell's .ENDS and the next .SUBCKT: only .ENDS
    # keeps it out of the count, since a .SUBCKT line closes the cell by itself
    cdl = tmp_path / "c.cdl"
    cdl.write_text(
        ".SUBCKT sg13g2_inv_1 A Y VDD VSS\n"
        "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1\n"
        ".ENDS\n"
        f".SUBCKT {CELL} A Y VDD VSS\n"
        "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=2\n"
        "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1\n"
        ".ENDS\n"
        "MTOP Y A VSS VSS sg13_lv_nmos m=4 w=0.50u l=0.13u ng=1\n"
        ".SUBCKT sg13g2_buf_1 A X VDD VSS\n"
        "MN0 X A VSS VSS sg13_lv_nmos m=8 w=0.74u l=0.13u ng=1\n"
        ".ENDS\n"
        "XTOP A Y VDD VSS sg13g2_buf_1\n"
        ".END\n")
    assert widths.cdl_fingers(cdl, CELL) == 2 + 1


def test_command_line_takes_the_config(tmp_path):
    row_cell.write_cell(tmp_path, CELL, with_gates([("NMOS", 0.60, 0.50)]), [("NMOS", 0.50)])
    config = row_cell.write_config(tmp_path, [CELL])
    run = subprocess.run([sys.executable, "-m", "dimpl", "check", "widths", "--config", str(config)],
                         cwd=ROOT, env={**os.environ, "PYTHONPATH": "."}, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1] == "check widths: PASS"
