"""Slices: columns of transistors between the rails, drawn on a grid of rules.HALF.

A slice is two rows of tokens, PMOS on top and NMOS below, read left to right. Even
positions are contact columns: a net name (a contacted source or drain), "." (diffusion
with no contact, such as the node between two series devices) or "_" (no diffusion).
Odd positions are gate columns: the gate's net, or "_" for none. A gate column whose PMOS
and NMOS gates are one net is drawn as one poly line; otherwise the poly is split.
Each slice has one Activ width per row, so slices of other widths stand apart.

The slices of section 6 of the plan are functions here; each returns a Slice.
"""
from dataclasses import dataclass

RAILS = ("VDD", "VSS")


@dataclass(frozen=True)
class Slice:
    name: str
    p: tuple          # PMOS row tokens
    n: tuple          # NMOS row tokens
    wp_nm: int        # sg13_lv_pmos width of every device in the row
    wn_nm: int        # sg13_lv_nmos width

    def __post_init__(self):
        if len(self.p) != len(self.n) or len(self.p) % 2 == 0:
            raise ValueError(f"slice {self.name}: rows must be equal and odd in length")


def row(text):
    return tuple(text.split())


def inverter(name, a, y, wp_nm, wn_nm):
    """y = !a."""
    return Slice(name, row(f"VDD {a} {y}"), row(f"VSS {a} {y}"), wp_nm, wn_nm)


def clock_driver(name, clock, gn, gp, wp_nm, wn_nm):
    """Two inverters sharing their supply contact: gn = !clock, gp = clock."""
    return Slice(name, row(f"{gn} {clock} VDD {gn} {gp}"), row(f"{gn} {clock} VSS {gn} {gp}"), wp_nm, wn_nm)


def dice_core(name, w, x, y, z, gn, wp_nm, wn_nm):
    """Half a DICE core without its transmission gate: nodes x and y of the ring w, x, y, z.

    Each node's PMOS and NMOS drains share a column. x is pulled up by a PMOS gated by w
    and down by an NMOS gated by y in series with the cut device (gated by gn, on while the
    latch holds); y's pull-up lies left of its column and its pull-down right of it, so no
    gate column holds two storage nets (which would fix their tracks' order both ways)."""
    p = row(f"{x} {w} VDD _ VDD {x} {y} _ _")
    n = row(f"{x} {gn} . {y} VSS _ {y} {z} VSS")
    return Slice(name, p, n, wp_nm, wn_nm)


def transmission_gate(name, a, b, gn, gp, wp_nm, wn_nm):
    """a to b through a PMOS gated by gn and an NMOS gated by gp, side by side."""
    return Slice(name, row(f"{a} {gn} {b}"), row(f"{a} {gp} {b}"), wp_nm, wn_nm)


def split(piece):
    """The slice as two: its PMOS row, then its NMOS row beside it, so that no column holds
    a PMOS and an NMOS drain and every join of the two runs through the open channel."""
    none = tuple("_" for _ in piece.p)
    return [Slice(piece.name + "_p", piece.p, none, piece.wp_nm, piece.wn_nm),
            Slice(piece.name + "_n", none, piece.n, piece.wp_nm, piece.wn_nm)]
