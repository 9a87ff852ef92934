"""Count the macros of sg13g2_stdcell whose NWell and pSD are exactly those of dimpl's row.

usage, from the project root: PYTHONPATH=. python benches/kit_row.py
prints "name = number" lines and the macros that differ.
"""
import re
import sys

import klayout.db as db

from dimpl import tech
from dimpl import template as row


class KitRowError(Exception):
    """The kit's LEF or GDS is missing, or holds something this bench does not read."""


def nm(um):
    return round(um * 1000)


def expected_boxes(template, width):
    """{layer: sorted boxes} that the template draws in a cell `width` nm wide."""
    well, implant, tie = template["nwell"], template["psd"], template["substrate_tie"]
    nwell = [(-nm(well["x_overhang_um"]), nm(well["y_um"][0]),
              width + nm(well["x_overhang_um"]), nm(well["y_um"][1]))]
    psd = [(-nm(tie["psd_x_overhang_um"]), nm(tie["psd_y_um"][0]),
            width + nm(tie["psd_x_overhang_um"]), nm(tie["psd_y_um"][1])),
           (-nm(implant["x_overhang_um"]), nm(implant["y_um"][0]),
            width + nm(implant["x_overhang_um"]), nm(implant["y_um"][1]))]
    return {"NWell.drawing": nwell, "pSD.drawing": sorted(psd)}


def drawn_boxes(layout, cell, name):
    """Merged shapes of a kit layer as boxes in nm; a shape that is no box keeps its vertex count."""
    shapes = db.Region(cell.begin_shapes_rec(tech.find(layout, name))).merged()
    found = []
    for polygon in shapes.each():
        box = polygon.bbox()
        found.append((box.left, box.bottom, box.right, box.top)
                     + (() if polygon.is_box() else (polygon.num_points(),)))
    return sorted(found)


def macro_widths(path):
    """{macro: width in um} of every MACRO of the LEF at path, each from its one SIZE line."""
    if not path.is_file():
        raise KitRowError(f"no LEF at {path}")
    text = path.read_text()
    names = re.findall(r"(?m)^MACRO[ \t]+(\S+)[ \t]*$", text)
    # Only MACRO lines at column 0 are read. PROPERTYDEFINITIONS holds indented ones that name properties.
    unread = [line.strip() for line in re.findall(r"(?m)^MACRO\b.*$", text)
              if not re.fullmatch(r"MACRO[ \t]+\S+[ \t]*", line)]
    if unread:
        raise KitRowError(f"{path}: a MACRO line this bench does not read: {unread[0]}")
    if not names:
        raise KitRowError(f"no MACRO in {path}")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise KitRowError(f"{path}: MACRO {', '.join(twice)} more than once")
    widths = {}
    for name in names:
        block = re.search(rf"(?ms)^MACRO[ \t]+{re.escape(name)}[ \t]*$(.*?)^END[ \t]+{re.escape(name)}[ \t]*$", text)
        if block is None:
            raise KitRowError(f"{path}: MACRO {name} has no END {name}")
        sizes = re.findall(r"(?m)^[ \t]*(SIZE\b.*?)\s*$", block[1])
        if len(sizes) != 1:
            raise KitRowError(f"{path}: MACRO {name} has {len(sizes)} SIZE lines, not one")
        size = re.fullmatch(r"SIZE\s+(\d+(?:\.\d+)?)\s+BY\s+\d+(?:\.\d+)?\s*;", sizes[0])
        if size is None:
            raise KitRowError(f"{path}: MACRO {name}: a SIZE line this bench does not read: {sizes[0]}")
        widths[name] = float(size[1])
    return widths


def read_gds(path):
    if not path.is_file():
        raise KitRowError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitRowError(f"unreadable GDS {path}: {error}") from None
    return layout


def compare(library, template):
    """(macro count, macros drawn as the row, lines naming the ones that differ)."""
    widths = macro_widths(library / "lef" / "sg13g2_stdcell.lef")
    gds = library / "gds" / "sg13g2_stdcell.gds"
    layout = read_gds(gds)
    same, differ_lines = [], []
    for name, width_um in widths.items():
        cell = layout.cell(name)
        if cell is None:
            raise KitRowError(f"{name} is in the kit's LEF, not in its GDS {gds}")
        want = expected_boxes(template, nm(width_um))
        differ = [layer for layer, boxes in want.items()
                  if drawn_boxes(layout, cell, layer) != boxes]
        if differ:
            differ_lines.append(f"{name}: differs in {' and '.join(differ)}")
        else:
            same.append(name)
    return len(widths), same, differ_lines


def main():
    try:
        count, same, differ_lines = compare(tech.kit_root() / "libs.ref" / "sg13g2_stdcell", row.load())
    except (KitRowError, tech.KitError, row.TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in differ_lines:
        print(line)
    print(f"kit_macros = {count}")
    print(f"same_nwell_and_psd = {len(same)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
