"""`dimpl check widths`: every gate against the total-dose width policy (plan section 3).

A gate is a polygon of GatPoly.drawing AND Activ.drawing. Its edges on the GatPoly outline
run along the channel width, so W is half their length; its edges on the Activ outline run
across the channel, so L is half theirs. Lengths stay in integer database units (2 W, 2 L)
and are compared with twice the [tid] limits.
"""
from dataclasses import dataclass

import klayout.db as db

from dimpl import cdl, project, tech
from dimpl import template as row
from dimpl.cdl import CdlError
from dimpl.checks.layout import ReadError, read_cell, region, um


@dataclass
class Gate:
    kind: str            # "NMOS", "PMOS" or "neither kind"
    twice_w: int         # dbu
    twice_l: int         # dbu
    centre: db.Point     # dbu


def gates(layout, cell):
    """Each gate of a read, flattened cell with its kind, W and L."""
    poly = region(layout, cell, "GatPoly.drawing")
    activ = region(layout, cell, "Activ.drawing")
    psd = region(layout, cell, "pSD.drawing")
    nwell = region(layout, cell, "NWell.drawing")
    poly_edges, activ_edges = poly.edges(), activ.edges()
    found = []
    for polygon in (poly & activ).merged().each():
        gate = db.Region(polygon)
        edges = gate.edges()
        if (gate - psd).is_empty() and (gate - nwell).is_empty():
            kind = "PMOS"
        elif (gate & psd).is_empty() and (gate & nwell).is_empty():
            kind = "NMOS"
        else:
            kind = "neither kind"
        found.append(Gate(kind, (edges & poly_edges).length(), (edges & activ_edges).length(),
                          polygon.bbox().center()))
    return found


def cdl_fingers(path, cell):
    """Sum of ng x m over the devices of subcircuit `cell` in the CDL at `path`."""
    total = sum(device.ng * device.m for device in cdl.schematic(path, cell).devices)
    if not total:
        raise CdlError(f"{path}: .SUBCKT {cell} has no device")
    return total


def check_cell(name, gds_path, cdl_path, tid):
    """(report lines, failure lines) for one cell."""
    try:
        layout, cell = read_cell(gds_path, name)
        found = gates(layout, cell)
    except (ReadError, tech.KitError) as error:
        return [], [f"{name}: cannot measure: {error}"]
    dbu = layout.dbu
    limits = {"NMOS": round(tid["nmos_min_w_um"] / dbu), "PMOS": round(tid["pmos_min_w_um"] / dbu)}
    length = round(tid["l_um"] / dbu)

    def where(gate):
        return f"({um(layout, gate.centre.x)}, {um(layout, gate.centre.y)})"

    def half_um(twice):
        return um(layout, twice // 2) if twice % 2 == 0 else f"{twice * dbu / 2:.4f}"

    failures = []
    if not found:
        failures.append(f"{name}: no gate: GatPoly.drawing AND Activ.drawing is empty")
    for gate in found:
        if gate.kind not in limits:
            failures.append(f"{name}: gate at {where(gate)} is neither NMOS (outside pSD and NWell) "
                            f"nor PMOS (inside both)")
            continue
        if gate.twice_w < 2 * limits[gate.kind]:
            failures.append(f"{name}: {gate.kind} at {where(gate)}: W {half_um(gate.twice_w)} um "
                            f"below {um(layout, limits[gate.kind])} um")
        if gate.twice_l != 2 * length:
            failures.append(f"{name}: {gate.kind} at {where(gate)}: L {half_um(gate.twice_l)} um, "
                            f"not {um(layout, length)} um")
    try:
        expected = cdl_fingers(cdl_path, name)
        if expected != len(found):
            failures.append(f"{name}: {len(found)} gates in the layout, {expected} (sum of ng x m) in the CDL")
    except CdlError as error:
        failures.append(f"{name}: cannot count the CDL's devices: {error}")
    report = [f"{name}: {len(found)} gates"]
    for kind in ("NMOS", "PMOS"):
        of_kind = [gate for gate in found if gate.kind == kind]
        if of_kind:
            narrowest = min(of_kind, key=lambda gate: (gate.twice_w, gate.centre.x, gate.centre.y))
            report.append(f"{name}: narrowest {kind} W {half_um(narrowest.twice_w)} um at {where(narrowest)} "
                          f"of {len(of_kind)}")
        else:
            report.append(f"{name}: no {kind}")
    return report, failures


def main(config=project.CONFIG, cells=()):
    try:
        cells = project.chosen(cells, config)
        tid = row.load()["tid"]
        tech.layer_table()
    except (project.ConfigError, row.TemplateError, tech.KitError, KeyError) as error:
        print(f"check widths: FAIL (cannot run: {type(error).__name__}: {error})")
        return 1
    failed = 0
    for name in cells:
        report, failures = check_cell(name, project.layout_path(name, config),
                                      project.schematic_path(name, config), tid)
        print("\n".join(report + failures))
        failed += len(failures)
    print(f"check widths: FAIL ({failed} item{'s' * (failed > 1)})" if failed else "check widths: PASS")
    return 1 if failed else 0
