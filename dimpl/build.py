"""`python -m dimpl build [CELL ...]`: writes build/gds/CELL.gds for each cell, in parallel.

Each cell's family and PCell parameters come from cells/CELL/CELL.toml; the layout is drawn
by the library's PCell and written flat, as one cell named CELL, with no PCell context. Each
built cell is then measured on its GDS: build seconds, area and its ratio to the kit cell
named in [reference] of CELL.toml, the Metal2 share of the area, Metal2 over signal pins, and
the least centre distance of a bounded storage pair (dimpl/spacing.py).

A cell that cannot be drawn or written fails the command. A cell whose figures cannot be
measured (a layout that does not match its schematic cannot give the pair distances) is
built all the same, and its row says "unmeasured" with the reason on stderr: the build is not
the check, and `dimpl spacing` and signoff judge such a cell.
"""
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import klayout.db as db

from dimpl import project, spacing, tech
from dimpl.checks.layout import ReadError, read_cell
from dimpl.pcells import library

FAMILIES = {"latch": "Latch"}
PIN_LAYER = "Metal1.pin"


class MeasureError(Exception):
    pass


@dataclass
class Figures:
    cell: str
    seconds: float
    width_um: float
    height_um: float
    area_um2: float
    kit_cell: str
    ratio: float
    metal2_pct: float
    metal2_on_pins_um2: float
    least_pair: object    # spacing.Row, None where the cell stores nothing, or why it is unmeasured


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


def reference(cell):
    """(kit cell, area um2) from [reference] of cells/CELL/CELL.toml, which the schema checks."""
    found = project.cell_settings(cell)["reference"]
    return found["cell"], float(found["area_um2"])


def metal_figures(gds, cell):
    """(width um, height um, Metal2 share of the area in %, Metal2 area over signal pins um2)."""
    try:
        layout, top = read_cell(gds, cell)
    except ReadError as error:
        raise MeasureError(str(error)) from None
    boundary = db.Region(top.begin_shapes_rec(tech.find(layout, "prBoundary.boundary"))).merged()
    if boundary.count() != 1:
        raise MeasureError(f"{gds}: {boundary.count()} boundary shapes, not one")
    box = boundary.bbox()
    area = box.width() * box.height()

    def region(name):
        info = tech.layer_info(name)
        index = layout.find_layer(info.layer, info.datatype)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    metal2 = region("Metal2.drawing") & db.Region(box)
    rails = region("Metal1.pin").interacting(db.Region(db.Box(box.left, box.bottom - 1, box.right, box.bottom + 1)))
    rails += region("Metal1.pin").interacting(db.Region(db.Box(box.left, box.top - 1, box.right, box.top + 1)))
    pins = region("Metal1.pin") - rails
    dbu2 = layout.dbu ** 2
    return (box.width() * layout.dbu, box.height() * layout.dbu, 100.0 * metal2.area() / area,
            (metal2 & pins).area() * dbu2)


def measure(cell, config, seconds):
    gds = project.layout_path(cell, config)
    width, height, metal2_pct, on_pins = metal_figures(gds, cell)
    kit_cell, kit_area = reference(cell)
    area = width * height
    pair = None
    if project.cell_settings(cell).get("storage_nodes"):
        try:
            pair = spacing.least(spacing.measure(cell, gds, project.schematic_path(cell, config)).rows)
        except spacing.SpacingError as error:
            pair = f"spacing: {error}"
        if pair is None:
            pair = "spacing: no bounded storage pair"
    return Figures(cell, seconds, width, height, area, kit_cell, area / kit_area, metal2_pct, on_pins, pair)


def job(cell, config):
    """Build and measure one cell in a worker: (Figures, None), (None, why it was not built)
    or (seconds, why it was not measured)."""
    try:
        start = time.process_time()
        build(cell, config)
        seconds = time.process_time() - start
    except Exception as error:
        return None, f"{type(error).__name__}: {error}"
    try:
        return measure(cell, config, seconds), None
    except Exception as error:
        return seconds, f"{type(error).__name__}: {error}"


def row(figures):
    pair = figures.least_pair
    if pair is None:
        least = "none"
    elif isinstance(pair, str):
        least = "unmeasured"
    else:
        least = f"{pair.centre_um:.3f} ({' '.join(pair.pair)}, bit {pair.bit})"
    return (f"| {figures.cell} | {figures.seconds:.1f} | {figures.width_um:.2f} x {figures.height_um:.2f} "
            f"| {figures.area_um2:.2f} | {figures.kit_cell} | {figures.ratio:.3f} | {figures.metal2_pct:.1f} "
            f"| {figures.metal2_on_pins_um2:.3f} | {least} |")


HEADER = ("| cell | build CPU s | size um | area um2 | kit cell | area ratio | Metal2 % of area "
          "| Metal2 on pins um2 | least pair um |")


def main(config, cells=()):
    try:
        cells = project.chosen(cells, config)
    except project.ConfigError as error:
        print(f"dimpl build: FAIL: {error}", file=sys.stderr)
        return 1
    workers = max(1, min(len(cells), len(os.sched_getaffinity(0))))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(job, cells, [config] * len(cells)))
    failed = 0
    print(HEADER)
    print("|---|---|---|---|---|---|---|---|---|")
    for cell, (figures, error) in zip(cells, results):
        if figures is None:
            print(f"dimpl build: FAIL: {cell}: {error}", file=sys.stderr)
            failed += 1
        elif error:
            print(f"| {cell} | {figures:.1f} | unmeasured | | | | | | |")
            print(f"dimpl build: {cell} is built, its figures unmeasured: {error}", file=sys.stderr)
        else:
            print(row(figures))
            if isinstance(figures.least_pair, str):
                print(f"dimpl build: {cell} is built, its least pair unmeasured: {figures.least_pair}",
                      file=sys.stderr)
    return 1 if failed else 0
