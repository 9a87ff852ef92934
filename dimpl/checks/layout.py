"""What dimpl's own checks share: a built cell read from its GDS, its layers by kit name.

Coordinates stay in integer database units; um appear only in messages.
"""
from pathlib import Path

import klayout.db as db

from dimpl import tech


class ReadError(Exception):
    """The GDS is missing or unreadable, or does not hold the cell."""


def read_cell(path, name):
    """(layout, cell) for cell `name` of the GDS at `path`, flattened in place."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ReadError(f"unreadable GDS {path}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise ReadError(f"{path} holds no cell {name}")
    cell.flatten(True)
    return layout, cell


def region(layout, cell, name):
    """Merged polygons of kit layer `name`; tech.KitError if the layout lacks the layer."""
    return db.Region(cell.begin_shapes_rec(tech.find(layout, name))).merged()


def labels(layout, cell, name):
    """[(string, db.Point)] of the texts on kit layer `name`."""
    found = []
    for shape in cell.shapes(tech.find(layout, name)).each(db.Shapes.STexts):
        text = shape.text
        found.append((text.string, db.Point(text.x, text.y)))
    return found


def to_dbu(layout, um):
    return round(um / layout.dbu)


def um(layout, n):
    """A length in database units as um text, to the 1 nm grid."""
    return f"{n * layout.dbu:.3f}"


def box_text(layout, box):
    return f"x {um(layout, box.left)}..{um(layout, box.right)} y {um(layout, box.bottom)}..{um(layout, box.top)}"


def describe(layout, polygons):
    """Each polygon of a region as a box, or as its bounding box and vertex count."""
    parts = []
    for polygon in polygons.each():
        if polygon.is_box():
            parts.append(f"box {box_text(layout, polygon.bbox())}")
        else:
            parts.append(f"polygon of {polygon.num_points()} points in {box_text(layout, polygon.bbox())}")
    return "; ".join(parts) or "none"
