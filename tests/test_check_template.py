"""`dimpl check template` on synthetic cells drawn to the row template (tests/cases/row_cell.py).

Each failing case moves one template item just past its value; the GDS and the configuration
that points at it are written under tmp_path, and the check runs from the project root.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cases import row_cell
from dimpl import cli, template

ROOT = Path(__file__).resolve().parents[1]
CELL = "dimpl_row_1"
W_UM = 1.92  # 4 sites

# least pin width: one Metal2 track pitch (make_tracks.tcl) plus one Via1 landing,
# Via1 0.19 (V1.a) with 0.01 Metal1 enclosure each side (V1.c)
PIN_WIDTH_UM = 0.42 + 0.21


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


@pytest.fixture
def flow(tmp_path, monkeypatch):
    """The flow's track file copied under tmp_path, with FLOW_HOME pointing there; its path."""
    track_file = template.load()["pins"]["track_file"]
    copy = tmp_path / "flow" / track_file
    copy.parent.mkdir(parents=True)
    shutil.copyfile(Path(os.environ["FLOW_HOME"]) / track_file, copy)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    return copy


def edit_track_file(path, monkeypatch, change):
    metal2 = "make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42"
    lines = path.read_text().splitlines()
    assert metal2 in lines
    edits = {
        "drop Metal2": None,
        "comment Metal2": f"# {metal2}",
        "Metal2 without x pitch": "make_tracks Metal2 -x_offset 0.0 -y_offset 0.0 -y_pitch 0.42",
        "Metal2 pitch 0.84": metal2.replace("-x_pitch 0.42", "-x_pitch 0.84"),
        "Metal2 pitch 0.4.2": metal2.replace("-x_pitch 0.42", "-x_pitch 0.4.2"),
        "Metal2 pitch 0": metal2.replace("-x_pitch 0.42", "-x_pitch 0"),
    }
    if change == "delete":
        path.unlink()
    elif change == "unset FLOW_HOME":
        monkeypatch.delenv("FLOW_HOME")
    else:
        lines = [edits[change] if line == metal2 else line for line in lines]
        path.write_text("".join(line + "\n" for line in lines if line is not None))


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


def test_pin_min_width_from_the_rules():
    # compared in 5 nm grid steps
    assert round(template.pin_min_width_um() / 0.005, 6) == round(PIN_WIDTH_UM / 0.005, 6)


def test_pin_of_least_size_passes(check):
    items = row_cell.row_items()
    items["pin A"] = row_cell.pin("A", 0.24, 1.00, width_um=0.63, height_um=0.50)
    code, out = check(items)
    assert code == 0, out
    assert out.splitlines()[-1] == "check template: PASS"


@pytest.mark.parametrize("width_um, height_um, found", [
    (0.625, 0.50, "0.625 x 0.500"),
    (0.63, 0.495, "0.630 x 0.495"),
])
def test_pin_5nm_narrow_or_short_fails(check, width_um, height_um, found):
    items = row_cell.row_items()
    items["pin A"] = row_cell.pin("A", 0.24, 1.00, width_um=width_um, height_um=height_um)
    code, out = check(items)
    assert code == 1
    box = f"x 0.240..{0.24 + width_um:.3f} y 1.000..{1.00 + height_um:.3f}"
    assert f"{CELL}: pin A at {box}: expected at least 0.630 wide and 0.500 tall; found {found}" in out
    assert out.splitlines()[-1] == "check template: FAIL (1 item)"


def test_pin_without_label_fails(check):
    items = row_cell.row_items()
    items["pin A"] = row_cell.pin("A", 0.24, 1.00, width_um=0.63, height_um=0.50)[:2]
    code, out = check(items)
    assert code == 1
    assert f"{CELL}: pin at x 0.240..0.870 y 1.000..1.500: expected one Metal1.text label on the pin; found none" in out


def test_track_pitch_read_from_the_flow():
    assert template.track_pitch_um() == 0.42


def test_track_pitch_follows_flow_home(flow, monkeypatch):
    edit_track_file(flow, monkeypatch, "Metal2 pitch 0.84")
    assert template.track_pitch_um() == 0.84


@pytest.mark.parametrize("change, message", [
    ("delete", "the flow's track definition is missing: {path}"),
    ("drop Metal2", "no make_tracks line for Metal2 in {path}"),
    ("comment Metal2", "no make_tracks line for Metal2 in {path}"),
    ("Metal2 without x pitch", "no make_tracks line for Metal2 in {path}"),
    ("unset FLOW_HOME", "FLOW_HOME is not set: the pin size comes from the flow's track definition"),
])
def test_track_definition_missing_fails(flow, monkeypatch, change, message):
    edit_track_file(flow, monkeypatch, change)
    with pytest.raises(template.TemplateError) as error:
        template.pin_min_width_um()
    assert str(error.value) == message.format(path=flow)


@pytest.mark.parametrize("change, says", [
    ("delete", r"check template: FAIL \(cannot run: TemplateError: the flow's track definition is missing: "),
    ("drop Metal2", r"check template: FAIL \(cannot run: TemplateError: no make_tracks line for Metal2 in "),
    ("Metal2 pitch 0.4.2", r"check template: FAIL \(cannot run: TemplateError: make_tracks Metal2 in .* gives no positive -x_pitch: 0\.4\.2"),
    ("Metal2 pitch 0", r"check template: FAIL \(cannot run: TemplateError: make_tracks Metal2 in .* gives no positive -x_pitch: 0"),
])
def test_check_without_track_pitch_fails(check, flow, monkeypatch, change, says):
    items = row_cell.row_items()  # drawn while the pitch can still be read
    edit_track_file(flow, monkeypatch, change)
    code, out = check(items)
    assert code == 1, out
    assert re.match(says, out.splitlines()[-1]), out


def test_missing_substrate_cont_fails(check):
    items = row_cell.row_items()
    del items["substrate tie"][2]  # the Cont at x 0.72 (item 0 is the Activ)
    code, out = check(items)
    assert code == 1
    assert "substrate tie (Cont.drawing)" in out and "found missing at x 0.720" in out


@pytest.mark.parametrize("item, y_um", [("substrate tie", 0.0), ("well tie", 3.78)])
@pytest.mark.parametrize("x_um", [0.48, 1.44])
def test_extra_tie_cont_fails(check, item, y_um, x_um):
    # a 0.16 um square between two site centres, inside the tie's Activ band
    items = row_cell.row_items()
    items[item].append(("Cont.drawing", (x_um - 0.08, y_um - 0.08, x_um + 0.08, y_um + 0.08)))
    code, out = check(items)
    assert code == 1
    band = "y -0.150..0.150" if item == "substrate tie" else "y 3.630..3.930"
    assert (f"{CELL}: {item} (Cont.drawing): expected one 0.160 square on each of 4 site centres "
            f"x 0.240 + 0.480 k inside x 0.000..1.920 {band}; found extra at x {x_um:.3f}") in out.splitlines()
    assert out.splitlines()[-1] == "check template: FAIL (1 item)"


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


def one_failure(out, line):
    """The check failed on exactly this one line."""
    assert line in out.splitlines(), out
    assert out.splitlines()[-1] == "check template: FAIL (1 item)", out


def test_gds_without_the_cell_fails(check, tmp_path):
    row_cell.write_gds(tmp_path / "gds" / f"{CELL}.gds", "dimpl_other_1", row_cell.row_items())
    code, out = check(None)
    assert code == 1
    one_failure(out, f"{CELL}: GDS: expected a readable GDS holding cell {CELL}; "
                     f"found {tmp_path / 'gds' / CELL}.gds holds no cell {CELL}")


@pytest.mark.parametrize("boxes, found", [
    ([(0.005, 0, W_UM, 3.78)], "box x 0.005..1.920 y 0.000..3.780"),
    ([(0, 0.005, W_UM, 3.78)], "box x 0.000..1.920 y 0.005..3.780"),
    ([(0, 0, W_UM, 3.775)], "box x 0.000..1.920 y 0.000..3.775"),
    ([(0, 0, W_UM, 3.785)], "box x 0.000..1.920 y 0.000..3.785"),
    ([(0, 0, 0.48, 3.78), (0.96, 0, W_UM, 3.78)],
     "box x 0.000..0.480 y 0.000..3.780; box x 0.960..1.920 y 0.000..3.780"),
    ([(0, 0, 0.48, 3.78), (0.48, 0, 0.96, 1.00)], "polygon of 6 points in x 0.000..0.960 y 0.000..3.780"),
])
def test_boundary_not_one_box_of_the_row_fails(check, boxes, found):
    items = row_cell.row_items()
    items["boundary"] = [("prBoundary.boundary", box) for box in boxes]
    code, out = check(items)
    assert code == 1
    one_failure(out, f"{CELL}: boundary (prBoundary.boundary): expected one box x 0..W y 0..3.780; found {found}")


def test_cell_without_boundary_fails(check):
    items = row_cell.row_items()
    del items["boundary"]
    code, out = check(items)
    assert code == 1
    one_failure(out, f"{CELL}: boundary: expected the layer in the layout; "
                     "found layer prBoundary.boundary (189/4) is not in the layout")


@pytest.mark.parametrize("net, y_um", [("VSS", (-0.22, 0.22)), ("VDD", (3.56, 4.00))])
@pytest.mark.parametrize("pin, found", [
    ((0, 0, W_UM - 0.005, 0), "box x 0.000..1.915 y {y0:.3f}..{y1:.3f}"),
    ((0.005, 0, W_UM, 0), "box x 0.005..1.920 y {y0:.3f}..{y1:.3f}"),
    ((0, 0.005, W_UM, 0), "box x 0.000..1.920 y {y0_in:.3f}..{y1:.3f}"),
    (None, "none"),
])
def test_rail_pin_not_the_rail_fails(check, net, y_um, pin, found):
    """pin: the pin box as offsets from the rail's box, or no pin."""
    y0, y1 = y_um
    items = row_cell.row_items()
    items[f"{net} rail"] = [shape for shape in items[f"{net} rail"] if shape[0] != "Metal1.pin"]
    if pin:
        items[f"{net} rail"].append(("Metal1.pin", (pin[0], y0 + pin[1], pin[2], y1 + pin[3])))
    code, out = check(items)
    assert code == 1
    one_failure(out, f"{CELL}: {net} rail pin (Metal1.pin): expected box x 0.000..1.920 y {y0:.3f}..{y1:.3f}; "
                     f"found {found.format(y0=y0, y1=y1, y0_in=y0 + 0.005)}")


@pytest.mark.parametrize("net, y_um", [("VSS", (-0.22, 0.22)), ("VDD", (3.56, 4.00))])
@pytest.mark.parametrize("label, found", [
    (None, "none"),
    ("other net", "{other}"),
    ("off the rail", "none"),
])
def test_rail_without_its_label_fails(check, net, y_um, label, found):
    y0, y1 = y_um
    other = "VDD" if net == "VSS" else "VSS"
    items = row_cell.row_items()
    items[f"{net} rail"] = [shape for shape in items[f"{net} rail"] if shape[0] != "Metal1.text"]
    if label == "other net":
        items[f"{net} rail"].append(("Metal1.text", (other, W_UM / 2, (y0 + y1) / 2)))
    elif label == "off the rail":
        # 5 nm inside the cell from the rail's inner edge
        items[f"{net} rail"].append(("Metal1.text", (net, W_UM / 2, y1 + 0.005 if net == "VSS" else y0 - 0.005)))
    code, out = check(items)
    assert code == 1
    one_failure(out, f"{CELL}: {net} rail label (Metal1.text): expected one label, {net}, on the rail; "
                     f"found {found.format(other=other)}")


@pytest.mark.parametrize("item, layer, band_um, box", [
    ("VSS rail", "Metal1.drawing", (-0.22, 0.22), (W_UM, -0.10, W_UM + 0.10, 0.10)),
    ("VSS rail", "Metal1.drawing", (-0.22, 0.22), (-0.30, -0.10, -0.20, 0.10)),
    ("VDD rail", "Metal1.drawing", (3.56, 4.00), (W_UM + 0.20, 3.70, W_UM + 0.30, 3.90)),
    ("VDD rail", "Metal1.drawing", (3.56, 4.00), (-0.10, 3.70, 0, 3.90)),
    ("substrate tie", "Activ.drawing", (-0.15, 0.15), (W_UM, -0.05, W_UM + 0.05, 0.05)),
    ("substrate tie", "Activ.drawing", (-0.15, 0.15), (-0.05, -0.05, 0, 0.05)),
    ("well tie", "Activ.drawing", (3.63, 3.93), (W_UM, 3.70, W_UM + 0.05, 3.80)),
    ("well tie", "Activ.drawing", (3.63, 3.93), (-0.05, 3.70, 0, 3.80)),
])
def test_shape_beside_a_band_fails(check, item, layer, band_um, box):
    items = row_cell.row_items()
    items["beside"] = [(layer, box)]
    code, out = check(items)
    assert code == 1
    found = f"box x {box[0]:.3f}..{box[2]:.3f} y {box[1]:.3f}..{box[3]:.3f}"
    one_failure(out, f"{CELL}: {item} ({layer}): expected nothing beside x 0.000..1.920 in the band; found {found}")


@pytest.mark.parametrize("item, y_um, band", [
    ("substrate tie", 0.0, "y -0.150..0.150"), ("well tie", 3.78, "y 3.630..3.930"),
])
@pytest.mark.parametrize("width_um, height_um", [(0.17, 0.17), (0.15, 0.15), (0.17, 0.16), (0.16, 0.17)])
def test_tie_contact_not_of_the_size_fails(check, item, y_um, band, width_um, height_um):
    # the contact on the site centre x 0.72 drawn 5 nm larger or smaller a side, or in one direction
    items = row_cell.row_items()
    half_w, half_h = width_um / 2, height_um / 2
    items[item] = [shape for shape in items[item] if not (shape[0] == "Cont.drawing" and shape[1][0] < 0.72 < shape[1][2])]
    items[item].append(("Cont.drawing", (0.72 - half_w, y_um - half_h, 0.72 + half_w, y_um + half_h)))
    code, out = check(items)
    assert code == 1
    drawn = f"box x {0.72 - half_w:.3f}..{0.72 + half_w:.3f} y {y_um - half_h:.3f}..{y_um + half_h:.3f}"
    one_failure(out, f"{CELL}: {item} (Cont.drawing): expected one 0.160 square on each of 4 site centres "
                     f"x 0.240 + 0.480 k inside x 0.000..1.920 {band}; "
                     f"found missing at x 0.720; not a 0.160 square inside the band: {drawn}")


def test_cell_without_a_signal_pin_fails(check):
    items = row_cell.row_items()
    del items["pin A"]
    code, out = check(items)
    assert code == 1
    one_failure(out, f"{CELL}: signal pins (Metal1.pin): expected at least one labelled pin; found none")


@pytest.mark.parametrize("metal, found", [
    (None, "box x 0.240..0.870 y 1.000..1.500"),
    ((0.24, 1.00, 0.865, 1.50), "box x 0.865..0.870 y 1.000..1.500"),
    ((0.24, 1.005, 0.87, 1.50), "box x 0.240..0.870 y 1.000..1.005"),
])
def test_pin_not_on_metal1_fails(check, metal, found):
    items = row_cell.row_items()
    items["pin A"] = [shape for shape in row_cell.pin("A", 0.24, 1.00, width_um=0.63, height_um=0.50)
                      if shape[0] != "Metal1.drawing"]
    if metal:
        items["pin A"].append(("Metal1.drawing", metal))
    code, out = check(items)
    assert code == 1
    one_failure(out, f"{CELL}: pin A at x 0.240..0.870 y 1.000..1.500: expected on Metal1.drawing; found off it: {found}")


@pytest.mark.parametrize("item, layer, y_um, moved_um", [
    ("VSS rail", "Metal1.drawing", (-0.22, 0.22), (-0.215, 0.22)),
    ("VSS rail", "Metal1.drawing", (-0.22, 0.22), (-0.225, 0.22)),
    ("VDD rail", "Metal1.drawing", (3.56, 4.00), (3.555, 4.00)),
    ("VDD rail", "Metal1.drawing", (3.56, 4.00), (3.565, 4.00)),
    ("VDD rail", "Metal1.drawing", (3.56, 4.00), (3.56, 3.995)),
    ("VDD rail", "Metal1.drawing", (3.56, 4.00), (3.56, 4.005)),
    ("substrate tie", "Activ.drawing", (-0.15, 0.15), (-0.155, 0.15)),
    ("substrate tie", "Activ.drawing", (-0.15, 0.15), (-0.145, 0.15)),
    ("substrate tie", "Activ.drawing", (-0.15, 0.15), (-0.15, 0.155)),
    ("substrate tie", "Activ.drawing", (-0.15, 0.15), (-0.15, 0.145)),
    ("well tie", "Activ.drawing", (3.63, 3.93), (3.625, 3.93)),
    ("well tie", "Activ.drawing", (3.63, 3.93), (3.635, 3.93)),
    ("well tie", "Activ.drawing", (3.63, 3.93), (3.63, 3.935)),
    ("well tie", "Activ.drawing", (3.63, 3.93), (3.63, 3.925)),
])
def test_band_edge_5nm_off_fails(check, item, layer, y_um, moved_um):
    items = row_cell.row_items()
    (index,) = [k for k, shape in enumerate(items[item]) if shape[0] == layer]
    items[item][index] = (layer, (0, moved_um[0], W_UM, moved_um[1]))
    code, out = check(items)
    assert code == 1
    one_failure(out, f"{CELL}: {item} ({layer}): expected full width x 0.000..1.920 over y "
                     f"{y_um[0]:.3f}..{y_um[1]:.3f}; found full width over y {moved_um[0]:.3f}..{moved_um[1]:.3f}")


@pytest.mark.parametrize("edge, box", [
    ("left", (-0.245, 1.75, W_UM + 0.24, 4.17)),
    ("left", (-0.235, 1.75, W_UM + 0.24, 4.17)),
    ("right", (-0.24, 1.75, W_UM + 0.245, 4.17)),
    ("right", (-0.24, 1.75, W_UM + 0.235, 4.17)),
    ("bottom", (-0.24, 1.745, W_UM + 0.24, 4.17)),
    ("bottom", (-0.24, 1.755, W_UM + 0.24, 4.17)),
    ("top", (-0.24, 1.75, W_UM + 0.24, 4.165)),
])
def test_nwell_each_edge_5nm_off_fails(check, edge, box):
    items = row_cell.row_items()
    items["NWell"] = [("NWell.drawing", box)]
    code, out = check(items)
    assert code == 1
    one_failure(out, f"{CELL}: NWell (NWell.drawing): expected one box x -0.240..2.160 y 1.750..4.170; "
                     f"found box x {box[0]:.3f}..{box[2]:.3f} y {box[1]:.3f}..{box[3]:.3f}")


def test_nwell_in_two_boxes_fails(check):
    items = row_cell.row_items()
    items["NWell"] = [("NWell.drawing", (-0.24, 1.75, 0.96, 4.17)), ("NWell.drawing", (1.20, 1.75, W_UM + 0.24, 4.17))]
    code, out = check(items)
    assert code == 1
    one_failure(out, f"{CELL}: NWell (NWell.drawing): expected one box x -0.240..2.160 y 1.750..4.170; "
                     "found box x -0.240..0.960 y 1.750..4.170; box x 1.200..2.160 y 1.750..4.170")


@pytest.mark.parametrize("item, box", [
    ("pSD", (-0.07, 1.76, W_UM + 0.065, 3.60)),
    ("pSD", (-0.065, 1.76, W_UM + 0.07, 3.60)),
    ("pSD", (-0.07, 1.765, W_UM + 0.07, 3.60)),
    ("pSD", (-0.07, 1.76, W_UM + 0.07, 3.595)),
    ("substrate tie pSD", (-0.07, -0.18, W_UM + 0.065, 0.18)),
    ("substrate tie pSD", (-0.065, -0.18, W_UM + 0.07, 0.18)),
    ("substrate tie pSD", (-0.07, -0.175, W_UM + 0.07, 0.18)),
    ("substrate tie pSD", (-0.07, -0.18, W_UM + 0.07, 0.175)),
])
def test_short_psd_band_fails(check, item, box):
    items = row_cell.row_items()
    items[item] = [("pSD.drawing", box)]
    code, out = check(items)
    assert code == 1
    tie = "box x -0.070..1.990 y -0.180..0.180"
    pmos = "box x -0.070..1.990 y 1.760..3.600"
    drawn = f"box x {box[0]:.3f}..{box[2]:.3f} y {box[1]:.3f}..{box[3]:.3f}"
    found = f"{drawn}; {pmos}" if item != "pSD" else f"{tie}; {drawn}"
    one_failure(out, f"{CELL}: pSD (pSD.drawing): expected exactly {tie} and {pmos}; found {found}")


@pytest.mark.parametrize("net, y_um", [("VSS", (-0.22, 0.22)), ("VDD", (3.56, 4.00))])
@pytest.mark.parametrize("first", [True, False])
def test_rail_with_a_second_label_fails(check, net, y_um, first):
    """A second net's label on a rail names the rail twice; either order of the two fails."""
    y0, y1 = y_um
    other = "VDD" if net == "VSS" else "VSS"
    items = row_cell.row_items()
    extra = ("Metal1.text", (other, W_UM / 4, (y0 + y1) / 2))
    items[f"{net} rail"] = [extra] + items[f"{net} rail"] if first else items[f"{net} rail"] + [extra]
    code, out = check(items)
    assert code == 1
    one_failure(out, f"{CELL}: {net} rail label (Metal1.text): expected one label, {net}, on the rail; "
                     f"found {', '.join(sorted((net, other)))}")


def test_pin_with_two_labels_fails(check):
    items = row_cell.row_items()
    items["pin A"] = row_cell.pin("A", 0.24, 1.00, width_um=0.63, height_um=0.50) + [("Metal1.text", ("B", 0.40, 1.10))]
    code, out = check(items)
    assert code == 1
    one_failure(out, f"{CELL}: pin A at x 0.240..0.870 y 1.000..1.500: expected one Metal1.text label on the pin; "
                     "found A, B")
