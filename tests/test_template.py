"""dimpl/template.py's loader: each value of the row template held to the rule it follows.
Each case writes the project's template with one value changed to tmp_path and loads it."""
import json
import tomllib
from pathlib import Path

import pytest

from dimpl import cli, template

ROOT = Path(__file__).resolve().parents[1]

REAL = tomllib.loads(template.TEMPLATE.read_text())


def toml_text(tables):
    lines = []
    for table, keys in tables.items():
        lines += ["", f"[{table}]"]
        lines += [f"{key} = {json.dumps(value)}" for key, value in keys.items()]
    return "\n".join(lines) + "\n"


def written(tmp_path, changes):
    """The project's template with {"table.key": value} applied (None removes the key)."""
    tables = json.loads(json.dumps(REAL))
    for name, value in changes.items():
        table, key = name.split(".")
        if value is None:
            del tables[table][key]
        else:
            tables.setdefault(table, {})[key] = value
    path = tmp_path / "template.toml"
    path.write_text(toml_text(tables))
    return path


def refused(tmp_path, changes):
    path = written(tmp_path, changes)
    with pytest.raises(template.TemplateError) as error:
        template.load(path)
    message = str(error.value)
    assert message.startswith(f"{path}: "), message
    return message[len(f"{path}: "):]


def passes(tmp_path, changes):
    return template.load(written(tmp_path, changes))


def test_project_template_passes():
    assert template.load() == REAL


def test_written_copy_of_the_project_template_passes(tmp_path):
    assert passes(tmp_path, {}) == REAL


@pytest.mark.parametrize("key, value, bad", [
    ("rails.vss_y_um", [-0.223, 0.22], "-0.223"),
    ("rails.vss_y_um", [-0.22, 0.223], "0.223"),
    ("rails.vdd_y_um", [3.56, 4.003], "4.003"),
    ("rails.vss_y_um", [-0.2204, 0.22], "-0.2204"),
    ("nwell.x_overhang_um", 0.2404, "0.2404"),
    ("site.width_um", 0.481, "0.481"),
    ("tid.nmos_min_w_um", 0.501, "0.501"),
    ("pins.via1_landing_um", [0.21, 0.291], "0.291"),
])
def test_value_off_the_grid_is_refused_not_rounded(tmp_path, key, value, bad):
    table, name = key.split(".")
    assert refused(tmp_path, {key: value}) == f"[{table}] {name}: {bad} is off the kit's 5 nm grid"


def test_neighbouring_grid_values_pass(tmp_path):
    found = passes(tmp_path, {"rails.vss_y_um": [-0.225, 0.225]})
    assert found["rails"]["vss_y_um"] == [-0.225, 0.225]


@pytest.mark.parametrize("key, value", [
    ("tid.nmos_min_w_um", -0.50), ("tid.nmos_min_w_um", 0.0), ("tid.pmos_min_w_um", 0.0),
    ("tid.l_um", 0.0), ("site.width_um", 0.0), ("site.height_um", -3.78), ("pins.min_height_um", 0.0),
])
def test_zero_or_negative_size_is_refused(tmp_path, key, value):
    table, name = key.split(".")
    assert refused(tmp_path, {key: value}) == f"[{table}] {name} = {value!r}: must be positive"


def test_least_positive_width_limit_passes(tmp_path):
    assert passes(tmp_path, {"tid.nmos_min_w_um": 0.005})["tid"]["nmos_min_w_um"] == 0.005


@pytest.mark.parametrize("landing", [[0.0, 0.29], [0.21, -0.29]])
def test_via1_landing_without_size_is_refused(tmp_path, landing):
    assert refused(tmp_path, {"pins.via1_landing_um": landing}).endswith("width and height must be positive")


def test_negative_psd_overhang_is_refused(tmp_path):
    said = refused(tmp_path, {"psd.x_overhang_um": -0.005})
    assert said == ("[psd] x_overhang_um = -0.005: must not be negative, so that the pSD bands of "
                    "abutting cells meet")
    assert passes(tmp_path, {"psd.x_overhang_um": 0.0})["psd"]["x_overhang_um"] == 0.0


@pytest.mark.parametrize("overhang", [-0.24, 0.0, 0.235])
def test_nwell_overhang_below_nw_e_is_refused(tmp_path, overhang):
    assert refused(tmp_path, {"nwell.x_overhang_um": overhang}) == (
        f"[nwell] x_overhang_um = {overhang!r}: below NW.e, the kit's least NWell enclosure of an "
        "NWell tie (0.24 um)")


def test_nwell_overhang_of_nw_e_passes(tmp_path):
    assert passes(tmp_path, {"nwell.x_overhang_um": 0.24})["nwell"]["x_overhang_um"] == 0.24


@pytest.mark.parametrize("overhang", [-0.07, 0.025])
def test_tie_psd_overhang_below_psd_c1_is_refused(tmp_path, overhang):
    assert refused(tmp_path, {"substrate_tie.psd_x_overhang_um": overhang}) == (
        f"[substrate_tie] psd_x_overhang_um = {overhang!r}: below pSD.c1, the kit's least pSD "
        "enclosure of a substrate tie's Activ (0.03 um)")


def test_tie_psd_overhang_of_psd_c1_passes(tmp_path):
    assert passes(tmp_path, {"substrate_tie.psd_x_overhang_um": 0.03})


@pytest.mark.parametrize("key, value", [
    ("rails.vss_y_um", [0.22, -0.22]), ("nwell.y_um", [4.17, 1.75]), ("psd.y_um", [1.76, 1.76]),
    ("substrate_tie.activ_y_um", [0.15, -0.15]),
])
def test_span_not_ascending_is_refused(tmp_path, key, value):
    assert refused(tmp_path, {key: value}).endswith("must be [low, high] with low below high")


@pytest.mark.parametrize("changes, ending", [
    ({"rails.vss_y_um": [0.0, 0.22]}, "the VSS rail must hold the row's lower edge, y 0"),
    ({"rails.vss_y_um": [-0.22, 0.0]}, "the VSS rail must hold the row's lower edge, y 0"),
    ({"rails.vdd_y_um": [3.56, 3.78]}, "the VDD rail must hold the row's upper edge, y 3.78"),
    ({"rails.vdd_y_um": [3.78, 4.00]}, "the VDD rail must hold the row's upper edge, y 3.78"),
    ({"rails.vss_y_um": [-0.22, 3.56]}, "the VDD rail must lie above the VSS rail"),
])
def test_rail_off_its_edge_is_refused(tmp_path, changes, ending):
    assert refused(tmp_path, changes).endswith(ending)


@pytest.mark.parametrize("changes, key, ending", [
    ({"substrate_tie.activ_y_um": [-0.15, 0.225]}, "[substrate_tie] activ_y_um",
     "the tie's Activ must lie inside its rail [-0.22, 0.22]"),
    ({"well_tie.activ_y_um": [3.555, 3.93]}, "[well_tie] activ_y_um",
     "the tie's Activ must lie inside its rail [3.56, 4]"),
    ({"substrate_tie.cont_um": 0.165}, "[substrate_tie] cont_um", "Cnt.a fixes a Cont at 0.16 um"),
    ({"well_tie.cont_um": 0.155}, "[well_tie] cont_um", "Cnt.a fixes a Cont at 0.16 um"),
    ({"substrate_tie.activ_y_um": [-0.145, 0.15]}, "[substrate_tie] activ_y_um",
     "the tie's Activ must enclose its Cont by Cnt.c (0.07 um) above and below"),
    ({"well_tie.activ_y_um": [3.63, 3.925]}, "[well_tie] activ_y_um",
     "the tie's Activ must enclose its Cont by Cnt.c (0.07 um) above and below"),
    ({"substrate_tie.cont_pitch_um": 0.96}, "[substrate_tie] cont_pitch_um",
     "one Cont on each site centre needs the site width, 0.48"),
    ({"well_tie.cont_pitch_um": 0.475}, "[well_tie] cont_pitch_um",
     "one Cont on each site centre needs the site width, 0.48"),
])
def test_tie_that_breaks_its_rule_is_refused(tmp_path, changes, key, ending):
    said = refused(tmp_path, changes)
    assert said.startswith(f"{key} = ") and said.endswith(ending), said


@pytest.mark.parametrize("psd", [[-0.175, 0.18], [-0.18, 0.175]])
def test_tie_psd_enclosing_less_than_psd_c1_is_refused(tmp_path, psd):
    assert refused(tmp_path, {"substrate_tie.psd_y_um": psd}).endswith(
        "pSD.c1 asks pSD to enclose the tie's Activ [-0.15, 0.15] by 0.03 um")


@pytest.mark.parametrize("changes, ending", [
    ({"nwell.y_um": [1.75, 4.165]},
     "NW.e asks NWell to enclose the well tie's Activ [3.63, 3.93] by 0.24 um"),
    ({"nwell.y_um": [3.395, 4.17], "psd.y_um": [3.40, 3.60]},
     "NW.e asks NWell to enclose the well tie's Activ [3.63, 3.93] by 0.24 um"),
    ({"nwell.y_um": [0.385, 4.17]}, "NW.f asks 0.24 um from the NWell to the substrate tie's Activ"),
    ({"nwell.y_um": [0.0, 4.17]}, "the NWell's lower edge must lie inside the row"),
])
def test_nwell_that_breaks_its_rule_is_refused(tmp_path, changes, ending):
    said = refused(tmp_path, changes)
    assert said.startswith("[nwell] y_um = ") and said.endswith(ending), said


def test_nwell_at_its_limits_passes(tmp_path):
    assert passes(tmp_path, {"nwell.y_um": [0.39, 4.17], "psd.y_um": [0.39, 3.60]})
    assert passes(tmp_path, {"nwell.y_um": [1.75, 4.17], "well_tie.activ_y_um": [3.63, 3.93]})


@pytest.mark.parametrize("band, ending", [
    ([1.76, 3.635], "the band must end below the well tie's Activ at y 3.63"),
    ([1.745, 3.60], "the band must lie inside the NWell, from y 1.75"),
    ([-0.005, 3.60], "the band must lie inside the row, y 0 to 3.78"),
])
def test_psd_band_out_of_place_is_refused(tmp_path, band, ending):
    said = refused(tmp_path, {"psd.y_um": band})
    assert said.startswith("[psd] y_um = ") and said.endswith(ending), said


def test_pin_lower_than_a_via1_landing_is_refused(tmp_path):
    assert refused(tmp_path, {"pins.min_height_um": 0.285}) == (
        "[pins] min_height_um = 0.285: a pin must be at least one Via1 landing tall")
    assert passes(tmp_path, {"pins.min_height_um": 0.29})


@pytest.mark.parametrize("key", ["rails.vss_y_um", "tid.nmos_min_w_um", "site.name", "pins.track_file"])
def test_missing_key_is_named_with_its_table(tmp_path, key):
    table, name = key.split(".")
    assert refused(tmp_path, {key: None}) == f"[{table}] {name} is missing"


def test_missing_table_is_named(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text(toml_text({table: keys for table, keys in REAL.items() if table != "tid"}))
    with pytest.raises(template.TemplateError, match=r"template.toml: \[tid\] is missing$"):
        template.load(path)


def test_unknown_key_is_named_with_its_table(tmp_path):
    assert refused(tmp_path, {"rails.width_um": 0.44}) == (
        "[rails] width_um is not a key of the template (keys of [rails]: layer, vss_y_um, vdd_y_um)")


def test_unknown_table_is_named(tmp_path):
    assert refused(tmp_path, {"pwell.y_um": [0.0, 1.75]}).startswith("[pwell] is not a table of the template")


@pytest.mark.parametrize("key, value, ending", [
    ("site.width_um", "0.48", "[site] width_um must be a number (um), not the string '0.48'"),
    ("tid.nmos_min_w_um", "0.50", "[tid] nmos_min_w_um must be a number (um), not the string '0.50'"),
    ("rails.vss_y_um", "-0.22, 0.22",
     "[rails] vss_y_um must be a pair [low, high] of numbers (um), not the string '-0.22, 0.22'"),
    ("rails.vss_y_um", [-0.22, "0.22"],
     "[rails] vss_y_um must be a pair [low, high] of numbers (um), not [-0.22, '0.22']"),
    ("rails.vss_y_um", [-0.22, 0.0, 0.22],
     "[rails] vss_y_um must be a pair [low, high] of numbers (um), not [-0.22, 0.0, 0.22]"),
    ("nwell.x_overhang_um", [0.24], "[nwell] x_overhang_um must be a number (um), not [0.24]"),
    ("nwell.x_overhang_um", True, "[nwell] x_overhang_um must be a number (um), not True"),
    ("site.name", 5, "[site] name must be a name, not 5"),
    ("site.name", " ", "[site] name must be a name, not ' '"),
    ("rails.layer", "Metal9.drawing", "[rails] layer: the kit has no layer named Metal9.drawing"),
])
def test_wrong_type_is_named_with_its_table(tmp_path, key, value, ending):
    assert refused(tmp_path, {key: value}) == ending


def test_toml_syntax_error_names_the_file(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text(template.TEMPLATE.read_text().replace("width_um = 0.48", "width_um = 0.48.0"))
    with pytest.raises(template.TemplateError, match=f"^{path}: "):
        template.load(path)


def test_missing_template_fails(tmp_path):
    with pytest.raises(template.TemplateError, match=f"no row template at {tmp_path / 'absent.toml'}"):
        template.load(tmp_path / "absent.toml")


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A kit folder under tmp_path that PDK_ROOT points at; the rule values are read afresh."""
    root = tmp_path / "pdk" / "ihp-sg13g2"
    root.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    template.kit_rules.cache_clear()
    yield root
    template.kit_rules.cache_clear()


def test_kit_without_rule_values_fails(tmp_path, kit):
    with pytest.raises(template.TemplateError,
                       match="the kit's rule values are missing: .*sg13g2_tech_default.json"):
        template.load(written(tmp_path, {}))


def test_rule_values_without_a_rule_fail(tmp_path, kit):
    rules = {"drc_rules": {"grid": 0.005, "NW_e": 0.24, "NW_f": 0.24, "Cnt_a": 0.16, "Cnt_c": 0.07}}
    path = kit / template.RULE_VALUES
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(rules))
    with pytest.raises(template.TemplateError, match="rule pSD_c1 is not a positive number: None"):
        template.load(written(tmp_path, {}))


def test_unset_pdk_root_fails(tmp_path, kit, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(template.TemplateError,
                       match="the kit's rule values cannot be read: PDK_ROOT is not set"):
        template.load(written(tmp_path, {}))


@pytest.mark.parametrize("command", ["lef", "check widths", "check template"])
def test_each_reader_of_a_refused_template_fails_and_names_it(tmp_path, monkeypatch, capsys, command):
    path = written(tmp_path, {"rails.vss_y_um": [-0.223, 0.22]})
    with pytest.raises(template.TemplateError) as error:
        template.load(path)
    refusal = str(error.value)

    def load(path=None):
        raise template.TemplateError(refusal)

    monkeypatch.setattr(template, "load", load)
    monkeypatch.chdir(ROOT)
    out_folder = ["--out", str(tmp_path / "lef")] if command == "lef" else []
    code = cli.main([*command.split(), "--config", "signoff/dimpl.toml", *out_folder])
    out = capsys.readouterr()
    assert code == 1
    assert refusal in out.out + out.err
