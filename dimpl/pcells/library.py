"""The KLayout library "dimpl": one PCell per cell family, variants as parameters.

The PCells draw through dimpl.pcells.cells, so a layout made in KLayout from the library and
one made by `python -m dimpl build` are the same.
"""
import klayout.db as db

from dimpl import template
from dimpl.pcells import cells, primitives as prim

LIBRARY = "dimpl"


class Latch(db.PCellDeclarationHelper):
    """A D latch, transparent while GATE=1: storage "DICE" or "TDICE"."""

    def __init__(self):
        super().__init__()
        self.param("storage", self.TypeString, "Storage", default="DICE", choices=[[name, name] for name in cells.STORAGES])

    def display_text_impl(self):
        return f"Latch({self.storage})"

    def produce_impl(self):
        draw("Latch", self.cell, {"storage": self.storage})


def draw(family, cell, parameters):
    """Draw a family's variant into cell (the PCell and `dimpl build` both call this)."""
    if family != "Latch":
        raise ValueError(f"no family {family}")
    if "storage" not in parameters:
        raise ValueError("a Latch is drawn with its storage given, one of " + ", ".join(cells.STORAGES))
    design = cells.latch(parameters["storage"])
    pin_size = (prim.nm(template.pin_min_width_um()), prim.nm(template.pin_min_height_um()))
    return cells.build(cell, design, pin_size)


def register():
    """Register (once) and return the library."""
    found = db.Library.library_by_name(LIBRARY)
    if found is not None:
        return found
    library = db.Library()
    library.description = "dimpl: upset-hardened latches and flip-flops for IHP SG13G2"
    library.layout().register_pcell("Latch", Latch())
    library.register(LIBRARY)
    return library
