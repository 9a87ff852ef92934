"""Cell descriptions (cells/CELL/CELL.toml) read against their family's schema by
dimpl/project.py. Each case edits a copy of a project cell's description under tmp_path."""
import json
from pathlib import Path

import klayout.db as db
import pytest

from dimpl import cli, project
from dimpl.pcells import library

ROOT = Path(__file__).resolve().parents[1]
LATCH = "dimpl_latdice_1"
TDICE = "dimpl_lattdice_1"
LEVELS = "[storage_levels]\n0 = { x0 = 1, x1 = 0, x2 = 1, x3 = 0 }\n1 = { x0 = 0, x1 = 1, x2 = 0, x3 = 1 }\n"


def description(tmp_path, monkeypatch, cell=LATCH, replace=(), text=None):
    """A copy of the cell's description under tmp_path with each (old, new) replaced, or the
    given text; the working folder is tmp_path. Returns the copy's relative path."""
    original = (ROOT / "cells" / cell / f"{cell}.toml").read_text()
    for old, new in replace:
        assert old in original, old
        original = original.replace(old, new)
    path = tmp_path / "cells" / cell / f"{cell}.toml"
    path.parent.mkdir(parents=True)
    path.write_text(original if text is None else text)
    monkeypatch.chdir(tmp_path)
    return f"cells/{cell}/{cell}.toml"


def refused(tmp_path, monkeypatch, cell=LATCH, replace=(), text=None):
    where = description(tmp_path, monkeypatch, cell, replace, text)
    with pytest.raises(project.ConfigError) as error:
        project.cell_settings(cell)
    message = str(error.value)
    assert message.startswith(where), message
    return message


@pytest.mark.parametrize("cell, storage", [(LATCH, "DICE"), (TDICE, "TDICE")])
def test_project_descriptions_pass(monkeypatch, cell, storage):
    monkeypatch.chdir(ROOT)
    assert project.cell_settings(cell)["layout"] == {"storage": storage}


def test_misspelt_storage_key_is_refused(tmp_path, monkeypatch):
    said = refused(tmp_path, monkeypatch, TDICE, [('storage = "TDICE"', 'storge = "TDICE"')])
    assert "[layout] storge is not a key of a latch description (keys of [layout]: storage)" in said


def test_description_without_layout_is_refused(tmp_path, monkeypatch):
    said = refused(tmp_path, monkeypatch, TDICE, [('[layout]\nstorage = "TDICE"\n', "")])
    assert said == f"cells/{TDICE}/{TDICE}.toml has no [layout] table"


def test_layout_without_storage_is_refused(tmp_path, monkeypatch):
    said = refused(tmp_path, monkeypatch, replace=[('storage = "DICE"', "")])
    assert said.endswith("[layout] storage is missing")


@pytest.mark.parametrize("storage", ["TMR", "dice", "DICE "])
def test_storage_other_than_a_known_one_is_refused(tmp_path, monkeypatch, storage):
    said = refused(tmp_path, monkeypatch, replace=[('storage = "DICE"', f'storage = "{storage}"')])
    assert said.endswith(f"[layout] storage {storage!r} is none of DICE, TDICE")


@pytest.mark.parametrize("key", ["family", "function", "enable", "pins", "storage_nodes"])
def test_missing_key_is_named(tmp_path, monkeypatch, key):
    text = (ROOT / "cells" / LATCH / f"{LATCH}.toml").read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"{key} ="))
    said = refused(tmp_path, monkeypatch, replace=[(line + "\n", "")])
    assert said.endswith(f"{key} is missing")


@pytest.mark.parametrize("table, block", [
    ("reference", '[reference]\ncell = "sg13g2_dlhq_1"\narea_um2 = 30.8448\n'),
    ("storage_levels", LEVELS),
])
def test_missing_table_is_named(tmp_path, monkeypatch, table, block):
    said = refused(tmp_path, monkeypatch, replace=[(block, "")])
    assert said == f"cells/{LATCH}/{LATCH}.toml has no [{table}] table"


def test_unknown_key_is_refused(tmp_path, monkeypatch):
    said = refused(tmp_path, monkeypatch, replace=[("storage_nodes =", "storage_node =")])
    assert "storage_node is not a key of a latch description (keys: family, function" in said


def test_pins_as_a_string_are_named_as_a_string(tmp_path, monkeypatch):
    pins = 'pins = { D = "input", GATE = "input", Q = "output", VDD = "power", VSS = "ground" }'
    said = refused(tmp_path, monkeypatch, replace=[(pins, 'pins = "D GATE Q VDD VSS"')])
    assert said.endswith("pins must be a table of pin kinds (D = \"input\"), not the string 'D GATE Q VDD VSS'")
    assert "'D', 'G'" not in said


def test_storage_nodes_as_a_string_are_named_as_a_string(tmp_path, monkeypatch):
    nodes = 'storage_nodes = ["x0", "x1", "x2", "x3"]'
    said = refused(tmp_path, monkeypatch, replace=[(nodes, 'storage_nodes = "x0 x1 x2 x3"')])
    assert said.endswith("storage_nodes must be a list of node names, not the string 'x0 x1 x2 x3'")


@pytest.mark.parametrize("old, new, ending", [
    ('Q = "output"', 'Q = "out"', "pins Q = 'out' is none of input, output, power, ground"),
    ('pins = { D = "input", GATE = "input", Q = "output", VDD = "power", VSS = "ground" }', "pins = {}",
     'pins must be a table of pin kinds (D = "input"), not {}'),
    ('storage_nodes = ["x0", "x1", "x2", "x3"]', "storage_nodes = []",
     "storage_nodes must be a list of node names, not []"),
    ('storage_nodes = ["x0", "x1", "x2", "x3"]', 'storage_nodes = ["x0", ""]',
     "storage_nodes must be a list of node names, not ['x0', '']"),
    ('inner_clocks = ["gn0", "gp0", "gn2", "gp2"]', 'inner_clocks = "gn0"',
     "inner_clocks must be a list of node names, not the string 'gn0'"),
    ('function = "D"', "function = 1", "function must be a name, not 1"),
    ('enable = "GATE"', 'enable = ""', "enable must be a name, not ''"),
    ('family = "latch"', 'family = "flipflop"', "family 'flipflop' is none of latch"),
    ('family = "latch"', "family = true", "family must be a name, not True"),
    ('storage = "DICE"', "storage = 1", "[layout] storage must be a name, not 1"),
    ("area_um2 = 30.8448", "area_um2 = 0", "[reference] area_um2 must be a positive number, not 0"),
    ("area_um2 = 30.8448", "area_um2 = -0.001", "[reference] area_um2 must be a positive number, not -0.001"),
    ("area_um2 = 30.8448", 'area_um2 = "30.8448"',
     "[reference] area_um2 must be a positive number, not '30.8448'"),
    ('cell = "sg13g2_dlhq_1"', "cell = 2", "[reference] cell must be a name, not 2"),
])
def test_wrong_type_is_named_with_its_key(tmp_path, monkeypatch, old, new, ending):
    said = refused(tmp_path, monkeypatch, replace=[(old, new)])
    assert said.endswith(ending), said


def test_level_table_given_as_a_number_is_refused(tmp_path, monkeypatch):
    said = refused(tmp_path, monkeypatch,
                   replace=[(LEVELS, ""), ('enable = "GATE"', 'enable = "GATE"\nstorage_levels = 1')])
    assert said.endswith("storage_levels must be a table, not 1")


def test_least_positive_area_passes(tmp_path, monkeypatch):
    description(tmp_path, monkeypatch, replace=[("area_um2 = 30.8448", "area_um2 = 0.001")])
    assert project.cell_settings(LATCH)["reference"]["area_um2"] == 0.001


def test_optional_node_lists_may_be_left_out(tmp_path, monkeypatch):
    description(tmp_path, monkeypatch, replace=[('inner_clocks = ["gn0", "gp0", "gn2", "gp2"]\n', "")])
    assert "inner_clocks" not in project.cell_settings(LATCH)


def test_toml_syntax_error_names_the_file(tmp_path, monkeypatch):
    said = refused(tmp_path, monkeypatch, replace=[('enable = "GATE"', 'enable = "GATE')])
    assert said.startswith(f"cells/{LATCH}/{LATCH}.toml: ")


def test_missing_description_is_named(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(project.ConfigError, match=f"no cell description at cells/{LATCH}/{LATCH}.toml"):
        project.cell_settings(LATCH)


def configuration(tmp_path, cell):
    config = tmp_path / "dimpl.toml"
    config.write_text("[library]\n"
                      f"cells = [{json.dumps(cell)}]\n"
                      f"layout = {json.dumps(str(tmp_path / 'gds' / '{cell}.gds'))}\n"
                      f"schematic = {json.dumps(str(ROOT / 'cells' / '{cell}' / '{cell}.cdl'))}\n"
                      'lef = ["views/lef/{cell}.lef"]\n')
    return config


def test_build_of_a_misspelt_storage_fails(tmp_path, monkeypatch, capsys):
    """The TDICE latch with [layout] storge was drawn as a DICE latch before; now nothing is drawn."""
    description(tmp_path, monkeypatch, TDICE, [('storage = "TDICE"', 'storge = "TDICE"')])
    code = cli.main(["build", "--config", str(configuration(tmp_path, TDICE)), TDICE])
    err = capsys.readouterr().err
    assert code == 1
    assert f"cells/{TDICE}/{TDICE}.toml: [layout] storge is not a key" in err
    assert not (tmp_path / "gds" / f"{TDICE}.gds").exists()


def test_build_without_layout_fails(tmp_path, monkeypatch, capsys):
    description(tmp_path, monkeypatch, TDICE, [('[layout]\nstorage = "TDICE"\n', "")])
    code = cli.main(["build", "--config", str(configuration(tmp_path, TDICE)), TDICE])
    assert code == 1
    assert f"cells/{TDICE}/{TDICE}.toml has no [layout] table" in capsys.readouterr().err
    assert not (tmp_path / "gds" / f"{TDICE}.gds").exists()


def test_latch_is_not_drawn_without_its_storage():
    layout = db.Layout()
    top = layout.create_cell("x")
    with pytest.raises(ValueError, match="a Latch is drawn with its storage given, one of DICE, TDICE"):
        library.draw("Latch", top, {})
    assert top.bbox().empty()


def test_pcell_keeps_its_storage_default():
    (storage,) = [p for p in library.Latch().get_parameters() if p.name == "storage"]
    assert storage.default == "DICE"


def test_char_names_the_file_of_a_toml_syntax_error(tmp_path, monkeypatch, capsys):
    description(tmp_path, monkeypatch, replace=[('enable = "GATE"', 'enable = "GATE')])
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "cells"\nkit = "ihp-sg13g2"\n[[corner]]\nname = "typ"\n'
                      'process = "tt"\nvdd = 1.2\ntemp = 25\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\nname = "dimpl"\n[library]\ncells = ["{LATCH}"]\n'
                      'lef = ["views/lef/{cell}.lef"]\n')
    code = cli.main(["char", "--config", str(config), "--extracted", str(ROOT / "build/extracted"),
                     "--out", str(tmp_path / "out")])
    err = capsys.readouterr().err
    assert code == 1
    assert f"dimpl char: FAIL: cells/{LATCH}/{LATCH}.toml: " in err
    assert "Traceback" not in err
