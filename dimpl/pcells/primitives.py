"""Primitives drawn with klayout.db on kit layers, in nm: rectangles, contacts, vias, the row frame.

Every shape goes through `rect`, which takes the kit's layer name (Activ.drawing, ...).
"""
import klayout.db as db

from dimpl import tech
from dimpl import template as row
from dimpl.pcells import rules as r


def nm(um):
    return int(round(um * 1000))


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on a kit layer; corners in nm, in any order."""
    box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(tech.make(cell.layout(), layer)).insert(box)
    return box


def label(cell, text, x, y):
    cell.shapes(tech.make(cell.layout(), "Metal1.text")).insert(db.Text(text, db.Trans(db.Point(x, y))))


def contact(cell, x, y):
    """A Cont centred at (x, y); the caller draws the Activ or GatPoly and Metal1 around it."""
    h = r.CNT // 2
    return rect(cell, "Cont.drawing", x - h, y - h, x + h, y + h)


def poly_contact(cell, x, y):
    """Cont on a square GatPoly pad (Cnt.d), for a gate; Metal1 is the caller's track."""
    h = r.POLY_PAD // 2
    rect(cell, "GatPoly.drawing", x - h, y - h, x + h, y + h)
    contact(cell, x, y)


def via1(cell, x, y, m1_vertical=True, m2=True):
    """Via1 at (x, y) with its Metal1 landing (V1.c sides, V1.c1 ends) and, if m2, Metal2 (M2.c, M2.c1).

    The landing's long side follows m1_vertical; the Metal2 piece is vertical (Metal2's direction)."""
    h = r.V1 // 2
    rect(cell, "Via1.drawing", x - h, y - h, x + h, y + h)
    side, end = h + r.M1_ENC_V1, h + r.M1_ENDCAP_V1
    if m1_vertical:
        rect(cell, "Metal1.drawing", x - side, y - end, x + side, y + end)
    else:
        rect(cell, "Metal1.drawing", x - end, y - side, x + end, y + side)
    if m2:
        m2_side, m2_end = h + r.M2_ENC_V1, h + r.M2_ENDCAP_V1
        rect(cell, "Metal2.drawing", x - m2_side, y - m2_end, x + m2_side, y + m2_end)


def frame(cell, width_nm):
    """The row of dimpl/template.toml: boundary, rails with pins and labels, ties, NWell, pSD."""
    t = row.load()
    height = nm(t["site"]["height_um"])
    rect(cell, t["boundary"]["layer"], 0, 0, width_nm, height)
    for name, key in (("VSS", "vss_y_um"), ("VDD", "vdd_y_um")):
        y0, y1 = (nm(v) for v in t["rails"][key])
        rect(cell, t["rails"]["layer"], 0, y0, width_nm, y1)
        rect(cell, "Metal1.pin", 0, y0, width_nm, y1)
        label(cell, name, width_nm // 2, (y0 + y1) // 2)
    sites = range(nm(t["site"]["width_um"]) // 2, width_nm, nm(t["site"]["width_um"]))
    for tie, implant in (("substrate_tie", True), ("well_tie", False)):
        y0, y1 = (nm(v) for v in t[tie]["activ_y_um"])
        rect(cell, "Activ.drawing", 0, y0, width_nm, y1)
        for x in sites:
            contact(cell, x, (y0 + y1) // 2)
        if implant:
            over = nm(t[tie]["psd_x_overhang_um"])
            py0, py1 = (nm(v) for v in t[tie]["psd_y_um"])
            rect(cell, "pSD.drawing", -over, py0, width_nm + over, py1)
    over = nm(t["nwell"]["x_overhang_um"])
    y0, y1 = (nm(v) for v in t["nwell"]["y_um"])
    rect(cell, "NWell.drawing", -over, y0, width_nm + over, y1)
    over = nm(t["psd"]["x_overhang_um"])
    y0, y1 = (nm(v) for v in t["psd"]["y_um"])
    rect(cell, "pSD.drawing", -over, y0, width_nm + over, y1)


def cell_width_nm(right_edge_nm):
    """The least whole number of sites that holds right_edge_nm."""
    site = nm(row.load()["site"]["width_um"])
    return -(-right_edge_nm // site) * site
