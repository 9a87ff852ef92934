"""`dimpl check template` on synthetic cells drawn to the row template (tests/cases/row_cell.py).

Each failing case moves one template item just past its value; the GDS and the configuration
that points at it are written under tmp_path, and the check runs from the project root.
"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from cases import row_cell
from dimpl import cli, template

ROOT = Path(__file__).resolve().parents[1]
CELL = "dimpl_row_1"
W_UM = 1.92  # 4 sites


@pytest.fixture
def check(tmp_path, monkeypatch, capsys):
    """Write `items` as CELL (or nothing, with items None) and run the check; (code, output)."""
    monkeypatch.chdir(ROOT)

    def run(items):
        if items is not None:
            row_cell.write_cell(tmp_path, CELL, items)
        config = row_cell.write_config(tmp_path, [CELL])
        code = cli.main(["check", "template", "--config", str(config)])
        captured = capsys.readouterr()
        return code, captured.out + captured.err
    return run


def test_cell_drawn_to_template_passes(check):
    code, out = check(row_cell.row_items())
    assert code == 0, out
    assert out.splitlines()[-1] == "check template: PASS"


@pytest.mark.parametrize("top_um, found", [(0.21, "-0.220..0.210"), (0.23, "-0.220..0.230")])
def test_rail_10nm_narrow_or_wide_fails(check, top_um, found):
    # VSS rail 0.43 um or 0.45 um wide instead of 0.44 um; its pin and label stay as drawn
    items = row_cell.row_items()
    items["VSS rail"][0] = ("Metal1.drawing", (0, -0.22, W_UM, top_um))
    code, out = check(items)
    assert code == 1
    assert (f"{CELL}: VSS rail (Metal1.drawing): expected full width x 0.000..1.920 over y -0.220..0.220; "
            f"found full width over y {found}") in out
    assert out.splitlines()[-1] == "check template: FAIL (1 item)"


def test_nwell_edge_5nm_off_fails(check):
    items = row_cell.row_items()
    items["NWell"] = [("NWell.drawing", (-0.24, 1.75, W_UM + 0.24, 4.175))]
    code, out = check(items)
    assert code == 1
    assert ("NWell (NWell.drawing): expected one box x -0.240..2.160 y 1.750..4.170; "
            "found box x -0.240..2.160 y 1.750..4.175") in out
    assert out.splitlines()[-1] == "check template: FAIL (1 item)"


def test_width_not_whole_sites_fails(check):
    # 2.00 um is 4.167 sites; every other item is drawn to that width
    code, out = check(row_cell.row_items(width_um=2.00))
    assert code == 1
    assert f"{CELL}: width: expected a multiple of the site width 0.480; found 2.000 (4.167 sites)" in out
    assert out.splitlines()[-1] == "check template: FAIL (1 item)"


def test_pin_5nm_narrow_fails(check):
    width_um, height_um = template.pin_min_width_um(), template.pin_min_height_um()
    items = row_cell.row_items()
    items["pin A"] = row_cell.pin("A", 0.24, 1.00, width_um=width_um - 0.005)
    code, out = check(items)
    assert code == 1
    assert (f"expected at least {width_um:.3f} wide and {height_um:.3f} tall; "
            f"found {width_um - 0.005:.3f} x {height_um:.3f}") in out


def test_pin_without_label_fails(check):
    items = row_cell.row_items()
    items["pin A"] = items["pin A"][:2]
    code, out = check(items)
    assert code == 1
    box = f"x 0.240..{0.24 + template.pin_min_width_um():.3f} y 1.000..{1.0 + template.pin_min_height_um():.3f}"
    assert f"pin at {box}: expected a Metal1.text label on the pin; found none" in out


def test_missing_substrate_cont_fails(check):
    items = row_cell.row_items()
    del items["substrate tie"][2]  # the Cont at x 0.72 (item 0 is the Activ)
    code, out = check(items)
    assert code == 1
    assert "substrate tie (Cont.drawing)" in out and "found missing at x 0.720" in out


def test_extra_psd_fails(check):
    items = row_cell.row_items()
    items["pSD"].append(("pSD.drawing", (0.5, 1.0, 0.9, 1.4)))
    code, out = check(items)
    assert code == 1
    assert "pSD (pSD.drawing): expected exactly box" in out and "box x 0.500..0.900 y 1.000..1.400" in out


def test_missing_layer_fails(check):
    items = row_cell.row_items()
    for item in ("substrate tie", "well tie"):
        items[item] = [shape for shape in items[item] if shape[0] != "Activ.drawing"]
    code, out = check(items)
    assert code == 1
    assert ("substrate tie: expected the layer in the layout; "
            "found layer Activ.drawing (1/0) is not in the layout") in out


def test_missing_gds_fails(check, tmp_path):
    code, out = check(None)
    assert code == 1
    assert f"found no GDS at {tmp_path / 'gds' / CELL}.gds" in out


def test_garbled_gds_fails(check, tmp_path):
    check(row_cell.row_items())
    gds = tmp_path / "gds" / f"{CELL}.gds"
    gds.write_bytes(gds.read_bytes()[:700])  # cut inside the stream
    code, out = check(None)
    assert code == 1
    assert "found unreadable GDS" in out and "Unexpected end-of-file" in out


def test_command_line_takes_the_config(tmp_path):
    row_cell.write_cell(tmp_path, CELL, row_cell.row_items())
    config = row_cell.write_config(tmp_path, [CELL])
    run = subprocess.run([sys.executable, "-m", "dimpl", "check", "template", "--config", str(config)],
                         cwd=ROOT, env={**os.environ, "PYTHONPATH": "."}, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1] == "check template: PASS"
