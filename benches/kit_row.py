"""Count the macros of sg13g2_stdcell whose NWell and pSD are exactly those of dimpl's row.

usage, from the project root: PYTHONPATH=. python benches/kit_row.py
prints "name = number" lines and the macros that differ.
"""
import re
import sys

import klayout.db as db

from dimpl import tech
from dimpl import template as row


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


def main():
    library = tech.kit_root() / "libs.ref" / "sg13g2_stdcell"
    lef = (library / "lef" / "sg13g2_stdcell.lef").read_text()
    sizes = dict(re.findall(r"(?ms)^MACRO (\S+)\s.*?^\s*SIZE ([\d.]+) BY", lef))
    if not sizes:
        print("error: no MACRO with a SIZE in the kit's LEF", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.read(str(library / "gds" / "sg13g2_stdcell.gds"))
    template = row.load()
    same = []
    for name, width_um in sizes.items():
        cell = layout.cell(name)
        if cell is None:
            print(f"error: {name} is in the kit's LEF, not in its GDS", file=sys.stderr)
            return 1
        want = expected_boxes(template, round(float(width_um) * 1000))
        differ = [layer for layer, boxes in want.items()
                  if drawn_boxes(layout, cell, layer) != boxes]
        if differ:
            print(f"{name}: differs in {' and '.join(differ)}")
        else:
            same.append(name)
    print(f"kit_macros = {len(sizes)}")
    print(f"same_nwell_and_psd = {len(same)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
