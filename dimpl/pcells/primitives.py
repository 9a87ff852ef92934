"""Primitives drawn with klayout.db on kit layers, in nm: rectangles, labels, the row frame.

Every shape goes through `rect`, which takes the kit's layer name (Activ.drawing, ...).
"""
import klayout.db as db

from dimpl import tech
from dimpl import template as row


def nm(um):
    return int(round(um * 1000))


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on a kit layer; corners in nm, in any order."""
    box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(tech.make(cell.layout(), layer)).insert(box)
    return box


def label(cell, text, x, y):
    cell.shapes(tech.make(cell.layout(), "Metal1.text")).insert(db.Text(text, db.Trans(db.Point(x, y))))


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
    for tie, implant in (("substrate_tie", True), ("well_tie", False)):
        y0, y1 = (nm(v) for v in t[tie]["activ_y_um"])
        rect(cell, "Activ.drawing", 0, y0, width_nm, y1)
        # one Cont on each site centre, half a pitch from the cell side
        pitch, h, middle = nm(t[tie]["cont_pitch_um"]), nm(t[tie]["cont_um"]) // 2, (y0 + y1) // 2
        for x in range(pitch // 2, width_nm, pitch):
            rect(cell, "Cont.drawing", x - h, middle - h, x + h, middle + h)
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
