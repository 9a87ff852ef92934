"""Synthetic cells drawn to the row template, for the tests of dimpl's own checks.

Every number of the frame comes from dimpl/template.toml. A cell is a dict of items, each a
list of shapes: (layer name, (x0, y0, x1, y1)) for a box and (layer name, (text, x, y)) for a
label, in um. A test replaces or drops one item and writes the GDS under its tmp_path.
"""
import json

import klayout.db as db

from dimpl import tech, template

NMOS_ACTIV_Y_UM = 0.50    # bottom of an NMOS channel: above the substrate tie
PMOS_ACTIV_Y_UM = 2.00    # bottom of a PMOS channel: inside pSD and NWell
POLY_ENDCAP_UM = 0.18     # GatPoly past Activ (Gat.c)
ACTIV_PAST_POLY_UM = 0.23  # Activ each side of the gate


def site_centres(width_um, t):
    site = t["site"]["width_um"]
    return [site / 2 + site * k for k in range(int(round(width_um / site, 6)))]


def row_items(sites=4, width_um=None):
    t = template.load()
    w = sites * t["site"]["width_um"] if width_um is None else width_um
    h = t["site"]["height_um"]
    rails, sub, well, nw, psd = t["rails"], t["substrate_tie"], t["well_tie"], t["nwell"], t["psd"]
    metal = rails["layer"]
    items = {"boundary": [(t["boundary"]["layer"], (0, 0, w, h))]}
    for net, (y0, y1) in (("VSS", rails["vss_y_um"]), ("VDD", rails["vdd_y_um"])):
        items[f"{net} rail"] = [(metal, (0, y0, w, y1)), ("Metal1.pin", (0, y0, w, y1)),
                                ("Metal1.text", (net, w / 2, (y0 + y1) / 2))]
    for item, section in (("substrate tie", sub), ("well tie", well)):
        y0, y1 = section["activ_y_um"]
        half = section["cont_um"] / 2
        items[item] = [("Activ.drawing", (0, y0, w, y1))] + [
            ("Cont.drawing", (x - half, (y0 + y1) / 2 - half, x + half, (y0 + y1) / 2 + half))
            for x in site_centres(w, t)]
    over = sub["psd_x_overhang_um"]
    items["substrate tie pSD"] = [("pSD.drawing", (-over, sub["psd_y_um"][0], w + over, sub["psd_y_um"][1]))]
    items["NWell"] = [("NWell.drawing", (-nw["x_overhang_um"], nw["y_um"][0], w + nw["x_overhang_um"], nw["y_um"][1]))]
    items["pSD"] = [("pSD.drawing", (-psd["x_overhang_um"], psd["y_um"][0], w + psd["x_overhang_um"], psd["y_um"][1]))]
    items["pin A"] = pin("A", 0.24, 1.00)
    return items


def pin(name, x_um, y_um, width_um=None, height_um=None):
    """A signal pin of the template's least size (or the size given), lower left at x_um, y_um."""
    width_um = template.pin_min_width_um() if width_um is None else width_um
    height_um = template.pin_min_height_um() if height_um is None else height_um
    box = (x_um, y_um, x_um + width_um, y_um + height_um)
    label = (name, x_um + width_um / 2, y_um + height_um / 2)
    return [("Metal1.drawing", box), ("Metal1.pin", box), ("Metal1.text", label)]


def gate(kind, x_um, w_um, l_um=None):
    """One transistor: an Activ box crossed by a vertical GatPoly strip whose left edge is x_um."""
    l_um = template.load()["tid"]["l_um"] if l_um is None else l_um
    y = NMOS_ACTIV_Y_UM if kind == "NMOS" else PMOS_ACTIV_Y_UM
    return [("Activ.drawing", (x_um - ACTIV_PAST_POLY_UM, y, x_um + l_um + ACTIV_PAST_POLY_UM, y + w_um)),
            ("GatPoly.drawing", (x_um, y - POLY_ENDCAP_UM, x_um + l_um, y + w_um + POLY_ENDCAP_UM))]


def write_gds(path, name, items):
    """Write cell `name` holding one child cell with every shape, so a check must flatten."""
    layout = db.Layout()
    layout.dbu = 0.001
    top, frame = layout.create_cell(name), layout.create_cell(f"{name}_frame")
    for shapes in items.values():
        for layer, shape in shapes:
            target = frame.shapes(tech.make(layout, layer))
            if isinstance(shape[0], str):
                target.insert(db.DText(shape[0], db.DTrans(shape[1], shape[2])))
            else:
                target.insert(db.DBox(*shape))
    top.insert(db.CellInstArray(frame.cell_index(), db.Trans()))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def write_cdl(path, name, devices):
    """A flat subcircuit with one M-line per (kind, w_um) of `devices`."""
    model = {"NMOS": ("sg13_lv_nmos", "VSS"), "PMOS": ("sg13_lv_pmos", "VDD")}
    lines = [f".SUBCKT {name} A Y VDD VSS"]
    for number, (kind, w_um) in enumerate(devices):
        device, bulk = model[kind]
        lines.append(f"M{number} Y A {bulk} {bulk} {device} m=1 w={w_um:.2f}u l=0.13u ng=1")
    lines.append(".ENDS")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def write_config(tmp_path, cells):
    """A configuration with [library] cells, and layout and schematic patterns under tmp_path."""
    path = tmp_path / "dimpl.toml"
    path.write_text(
        "[library]\n"
        f"cells = {json.dumps(list(cells))}\n"
        f"layout = {json.dumps(str(tmp_path / 'gds' / '{cell}.gds'))}\n"
        f"schematic = {json.dumps(str(tmp_path / 'cdl' / '{cell}.cdl'))}\n")
    return path


def write_cell(tmp_path, name, items, devices=None):
    """GDS of `items` and, if devices are given, the CDL, where write_config points."""
    write_gds(tmp_path / "gds" / f"{name}.gds", name, items)
    if devices is not None:
        write_cdl(tmp_path / "cdl" / f"{name}.cdl", name, devices)
