"""`python -m dimpl build`: writes build/gds/CELL.gds for each cell of the configuration.

Each cell's family and PCell parameters come from cells/CELL/CELL.toml; the layout is drawn
by the library's PCell and written flat, as one cell named CELL, with no PCell context.
"""
import sys

import klayout.db as db

from dimpl import project
from dimpl.pcells import library

FAMILIES = {"latch": "Latch"}


def build(cell, config):
    settings = project.cell_settings(cell)
    family = settings.get("family")
    if family not in FAMILIES:
        raise ValueError(f"{cell}: unknown family {family!r}")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    # The library's PCell draws through the same function; it is called directly here so
    # that a drawing fault stops the build (KLayout only logs a fault inside a PCell).
    library.draw(FAMILIES[family], top, settings.get("layout", {}))
    if top.bbox().empty():
        raise RuntimeError(f"{cell}: the drawing is empty")
    out = project.layout_path(cell, config)
    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(str(out), options)
    return out


def main(config, cells=()):
    failed = 0
    for cell in cells or project.cells(config):
        try:
            print(f"dimpl build: {cell} -> {build(cell, config)}")
        except Exception as error:
            print(f"dimpl build: FAIL: {cell}: {type(error).__name__}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0
