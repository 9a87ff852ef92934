"""benches/kit_row.py: the count of kit macros drawn as dimpl's row, on the kit and on small
kits written under tmp_path."""
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases import row_cell
from dimpl import tech
from dimpl import template as row

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import kit_row  # noqa: E402

HEADER = "VERSION 5.8 ;\nPROPERTYDEFINITIONS\n  MACRO CatenaDesignType STRING ;\nEND PROPERTYDEFINITIONS\n\n"
FIGURE_LINE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+0-9.eE]+")


def row_layers(sites=4):
    """The NWell and both pSD boxes of a cell drawn as the row, as row_cell draws them."""
    items = row_cell.row_items(sites)
    return {"NWell": items["NWell"], "pSD": items["pSD"], "substrate tie pSD": items["substrate tie pSD"]}


def macro_lef(name, width_um):
    return f"MACRO {name}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE {width_um:.2f} BY 3.78 ;\n  SITE CoreSite ;\nEND {name}\n\n"


def write_kit(root, macros, lef=None):
    """A kit under root with macros {name: (width_um, items)} in its LEF (or the LEF text given)
    and its GDS; the library folder."""
    library = root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    (library / "lef").mkdir(parents=True)
    (library / "gds").mkdir()
    text = HEADER + "".join(macro_lef(name, width_um) for name, (width_um, _) in macros.items()) + "END LIBRARY\n"
    (library / "lef" / "sg13g2_stdcell.lef").write_text(text if lef is None else lef)
    layout = db.Layout()
    layout.dbu = 0.001
    for name, (_, items) in macros.items():
        cell = layout.create_cell(name)
        for shapes in items.values():
            for layer, box in shapes:
                cell.shapes(tech.make(layout, layer)).insert(db.DBox(*box))
    layout.write(str(library / "gds" / "sg13g2_stdcell.gds"))
    layers = root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    layers.mkdir(parents=True)
    (layers / "sg13g2.lyp").symlink_to(tech.layer_properties_file())
    # the template loader reads the kit's rule values
    rules = root / "ihp-sg13g2" / row.RULE_VALUES
    rules.parent.mkdir(parents=True)
    rules.symlink_to(tech.kit_root() / row.RULE_VALUES)
    return library


def moved(items, item, box):
    return {**items, item: [(items[item][0][0], box)]}


WIDE_NWELL = moved(row_layers(), "NWell", (-0.245, 1.75, 1.92 + 0.24, 4.17))
LOW_TIE_PSD = moved(row_layers(), "substrate tie pSD", (-0.07, -0.185, 1.92 + 0.07, 0.18))
# NWell of two boxes whose outline has the row's bounding box but a 50 nm step in its lower edge
NOTCHED_NWELL = {**row_layers(), "NWell": [("NWell.drawing", (-0.24, 1.75, 1.00, 4.17)),
                                           ("NWell.drawing", (1.00, 1.80, 1.92 + 0.24, 4.17))]}


@pytest.mark.parametrize("other, differs", [
    (WIDE_NWELL, "NWell.drawing"),
    (LOW_TIE_PSD, "pSD.drawing"),
    (NOTCHED_NWELL, "NWell.drawing"),
    (moved(WIDE_NWELL, "pSD", (-0.07, 1.76, 1.92 + 0.065, 3.60)), "NWell.drawing and pSD.drawing"),
])
@pytest.mark.parametrize("row_first", [True, False])
def test_only_a_macro_drawn_as_the_row_is_counted(tmp_path, other, differs, row_first):
    macros = [("kit_row_1", (1.92, row_layers())), ("kit_other_1", (1.92, other))]
    library = write_kit(tmp_path, dict(macros if row_first else macros[::-1]))
    count, same, lines = kit_row.compare(library, row.load())
    assert (count, same, lines) == (2, ["kit_row_1"], [f"kit_other_1: differs in {differs}"])


def test_width_comes_from_the_macro_size(tmp_path):
    """A cell drawn as the row at 5 sites, whose LEF gives it 4, differs in both layers."""
    library = write_kit(tmp_path, {"kit_row_1": (1.92, row_layers(sites=5))})
    assert kit_row.compare(library, row.load()) == (1, [], ["kit_row_1: differs in NWell.drawing and pSD.drawing"])


def refusal(tmp_path, lef):
    library = write_kit(tmp_path, {"kit_row_1": (1.92, row_layers())}, lef=HEADER + lef + "END LIBRARY\n")
    with pytest.raises(kit_row.KitRowError) as error:
        kit_row.compare(library, row.load())
    return str(error.value), library / "lef" / "sg13g2_stdcell.lef"


@pytest.mark.parametrize("lef, says", [
    ("", "no MACRO in {lef}"),
    ("MACRO kit_row_1\n  CLASS CORE ;\nEND kit_row_1\n", "{lef}: MACRO kit_row_1 has 0 SIZE lines, not one"),
    (macro_lef("kit_row_1", 1.92).replace("END kit_row_1", "  SIZE 1.44 BY 3.78 ;\nEND kit_row_1"),
     "{lef}: MACRO kit_row_1 has 2 SIZE lines, not one"),
    (macro_lef("kit_row_1", 1.92).replace("1.92 BY", "1.9x2 BY"),
     "{lef}: MACRO kit_row_1: a SIZE line this bench does not read: SIZE 1.9x2 BY 3.78 ;"),
    (macro_lef("kit_row_1", 1.92).replace("END kit_row_1", "END kit_other_1"), "{lef}: MACRO kit_row_1 has no END kit_row_1"),
    (macro_lef("kit_row_1", 1.92) * 2, "{lef}: MACRO kit_row_1 more than once"),
    ("MACRO kit_row_1 kit_row_2\n" + macro_lef("kit_row_1", 1.92),
     "{lef}: a MACRO line this bench does not read: MACRO kit_row_1 kit_row_2"),
    (macro_lef("kit_row_1", 1.92) + macro_lef("kit_gone_1", 1.92),
     "kit_gone_1 is in the kit's LEF, not in its GDS {gds}"),
])
def test_garbled_kit_lef_fails(tmp_path, lef, says):
    message, path = refusal(tmp_path, lef)
    assert message == says.format(lef=path, gds=path.parents[1] / "gds" / "sg13g2_stdcell.gds")


@pytest.mark.parametrize("change, says", [
    (lambda library: (library / "lef" / "sg13g2_stdcell.lef").unlink(), "no LEF at {library}/lef/sg13g2_stdcell.lef"),
    (lambda library: (library / "gds" / "sg13g2_stdcell.gds").unlink(), "no GDS at {library}/gds/sg13g2_stdcell.gds"),
    (lambda library: (library / "gds" / "sg13g2_stdcell.gds").write_bytes(
        (library / "gds" / "sg13g2_stdcell.gds").read_bytes()[:300]), "unreadable GDS {library}/gds/sg13g2_stdcell.gds"),
])
def test_missing_or_garbled_kit_file_fails(tmp_path, change, says):
    library = write_kit(tmp_path, {"kit_row_1": (1.92, row_layers())})
    change(library)
    with pytest.raises(kit_row.KitRowError) as error:
        kit_row.compare(library, row.load())
    assert str(error.value).startswith(says.format(library=library))


@pytest.mark.parametrize("root", ["nokit", None])
def test_command_without_the_kit_fails_and_prints_no_figure(tmp_path, root):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if root:
        (tmp_path / root).mkdir()
        env["PDK_ROOT"] = str(tmp_path / root)
    run = subprocess.run([sys.executable, str(ROOT / "benches/kit_row.py")], cwd=ROOT,
                         env={**env, "PYTHONPATH": "."}, capture_output=True, text=True)
    assert run.returncode == 1
    says = f"error: no ihp-sg13g2 under PDK_ROOT ({tmp_path / root})" if root else "error: PDK_ROOT is not set"
    assert run.stderr.splitlines() == [says]
    assert not [line for line in run.stdout.splitlines() if FIGURE_LINE.match(line)]


def test_command_on_a_garbled_kit_fails_and_prints_no_figure(tmp_path):
    write_kit(tmp_path, {"kit_row_1": (1.92, row_layers())}, lef=HEADER + "END LIBRARY\n")
    run = subprocess.run([sys.executable, str(ROOT / "benches/kit_row.py")], cwd=ROOT,
                         env={**os.environ, "PYTHONPATH": ".", "PDK_ROOT": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stderr.startswith("error: no MACRO in ")
    assert run.stdout == ""


def test_kit_count_is_the_one_the_template_quotes():
    """dimpl/template.toml quotes the count in its opening comment."""
    quoted = re.search(r"Of the kit's (\d+) macros, (\d+) draw exactly this NWell box and these two pSD\n"
                       r"# boxes; the other (\d+) differ", (ROOT / "dimpl/template.toml").read_text())
    assert quoted, "dimpl/template.toml quotes no count of kit_row.py"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    run = subprocess.run([sys.executable, str(ROOT / "benches/kit_row.py")], cwd=ROOT,
                         env={**os.environ, "PYTHONPATH": "."}, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    figures = dict(line.split(" = ") for line in lines if FIGURE_LINE.match(line))
    differ = [line for line in lines if re.fullmatch(r"sg13g2_\w+: differs in (NWell|pSD)\.drawing( and pSD\.drawing)?", line)]
    assert len(lines) == len(figures) + len(differ), run.stdout
    kit, same, other = (int(n) for n in quoted.groups())
    assert (int(figures["kit_macros"]), int(figures["same_nwell_and_psd"]), len(differ)) == (kit, same, other)
    assert kit == same + other
