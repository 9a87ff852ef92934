"""LEF abstract of each built cell: size, site, Metal1 pins and obstructions, from the GDS.

Pins are the Metal1.pin shapes under a Metal1.text label; their order and directions come
from the cell's CDL (.SUBCKT port order, *.PININFO directions). OBS is the Metal1.drawing
outside every pin shape plus all Metal2.drawing. Merged regions are cut into horizontal
slabs and sorted, and coordinates are exact decimals of the layout's database unit, so the
same GDS always gives the same bytes.
"""
import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from dimpl.checks.layout import ReadError, read_cell
from dimpl import cdl, project, tech, template

GENERATOR = "dimpl/lef.py"
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}  # the rail nets of the row template


class LefError(Exception):
    """A cell's GDS or CDL cannot give a complete abstract."""


def cdl_ports(cdl_path, cell):
    """[(port, LEF direction)] in .SUBCKT order, directions from *.PININFO."""
    path = Path(cdl_path)
    try:
        found = cdl.schematic(path, cell)
    except cdl.CdlError as error:
        raise LefError(str(error)) from None
    ports, pininfo = found.ports, {name: DIRECTIONS[code] for name, code in found.pininfo.items()}
    if not ports:
        raise LefError(f"{path}: .SUBCKT {cell} has no ports")
    if not pininfo:
        raise LefError(f"{path}: .SUBCKT {cell} has no *.PININFO line")
    missing = [port for port in ports if port not in pininfo]
    if missing:
        raise LefError(f"{path}: *.PININFO gives no direction for {' '.join(missing)}")
    extra = sorted(set(pininfo) - set(ports))
    if extra:
        raise LefError(f"{path}: *.PININFO names {' '.join(extra)}, not ports of .SUBCKT {cell}")
    return [(port, pininfo[port]) for port in ports]


def shapes(layout, top, name, optional=False):
    """Merged region of a kit layer, flattened; an absent optional layer is empty."""
    try:
        index = tech.find(layout, name)
    except tech.KitError:
        if optional:
            return db.Region()
        raise
    return db.Region(top.begin_shapes_rec(index)).merged()


def slabs(region, dbu):
    """Rectangles covering a Manhattan region, cut the same way every time, sorted."""
    boxes = []
    for polygon in region.merged().each():
        if not polygon.is_rectilinear():
            raise LefError(f"shape {at(polygon, dbu)} is not Manhattan; LEF RECT cannot hold it")
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            box = piece.bbox()
            if db.Polygon(box) != piece:
                raise LefError(f"shape {at(polygon, dbu)} does not cut into rectangles")
            boxes.append(box)
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def um(value_dbu, dbu):
    """Exact decimal of a database-unit value: 3560 at 0.001 gives "3.56", 4000 gives "4"."""
    value = (Decimal(value_dbu) * Decimal(str(dbu))).normalize()
    return format(value, "f")


def at(shape, dbu):
    """A shape's bounding box in um, for messages: (1.5,2;1.7,2.6)."""
    return str(shape.bbox().to_dtype(dbu))


def rect(box, dbu):
    return "RECT " + " ".join(um(v, dbu) for v in (box.left, box.bottom, box.right, box.top)) + " ;"


def boundary(layout, top):
    region = shapes(layout, top, "prBoundary.boundary")
    if region.is_empty():
        raise LefError("no prBoundary.boundary box")
    if region.count() != 1 or not region.is_box():
        raise LefError("prBoundary.boundary is not one box")
    box = region.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"prBoundary.boundary starts at {box.p1.to_dtype(layout.dbu)}, not at the origin")
    return box


def pin_shapes(layout, top, ports):
    """{net: Region} of Metal1.pin shapes, each labelled by one Metal1.text of a CDL port."""
    dbu = layout.dbu
    drawing = shapes(layout, top, "Metal1.drawing")
    pins = shapes(layout, top, "Metal1.pin")
    labels = list(db.Texts(top.begin_shapes_rec(tech.find(layout, "Metal1.text"))).each())
    by_net = {}
    for polygon in pins.each():
        nets = sorted({label.string.strip() for label in labels if polygon.inside(label.position())})
        if not nets:
            raise LefError(f"Metal1.pin shape at {at(polygon, dbu)} has no Metal1.text label")
        if len(nets) > 1:
            raise LefError(f"Metal1.pin shape at {at(polygon, dbu)} carries labels {' '.join(nets)}")
        net = nets[0]
        if net not in ports:
            raise LefError(f"Metal1.pin shape at {at(polygon, dbu)} is labelled {net}, which is not a port of the CDL")
        by_net.setdefault(net, db.Region()).insert(polygon)
    unlabelled_ports = [port for port in ports if port not in by_net]
    if unlabelled_ports:
        labelled = {label.string.strip() for label in labels}
        reasons = [f"{p} ({'label on no Metal1.pin shape' if p in labelled else 'no Metal1.text label'})"
                   for p in unlabelled_ports]
        raise LefError(f"CDL ports without a Metal1 pin shape: {', '.join(reasons)}")
    uncovered = pins - drawing
    if not uncovered.is_empty():
        raise LefError(f"Metal1.pin at {at(uncovered, dbu)} lies on no Metal1.drawing")
    return by_net, pins, drawing


def abstract(cell, gds_path, cdl_path, site):
    """The LEF text of one cell."""
    ports = cdl_ports(cdl_path, cell)
    layout, top = read_cell(gds_path, cell)
    dbu = layout.dbu
    box = boundary(layout, top)
    by_net, pins, metal1 = pin_shapes(layout, top, [port for port, _ in ports])
    obstructions = [
        ("Metal1", slabs(metal1 - pins, dbu)),
        ("Metal2", slabs(shapes(layout, top, "Metal2.drawing", optional=True), dbu)),
    ]

    lines = [
        f"# Generated by {GENERATOR} from {gds_path}; do not edit.",
        "",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {um(box.width(), dbu)} BY {um(box.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]
    for port, direction in ports:
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;"]
        if port in SUPPLIES:
            lines += [f"    USE {SUPPLIES[port]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines.append("    USE SIGNAL ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        {rect(b, dbu)}" for b in slabs(by_net[port], dbu)]
        lines += ["    END", f"  END {port}"]
    if any(boxes for _, boxes in obstructions):
        lines.append("  OBS")
        for layer, boxes in obstructions:
            if boxes:
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      {rect(b, dbu)}" for b in boxes]
        lines.append("  END")
    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(config, out_dir, cells=()):
    """Write OUT_DIR/CELL.lef for each named cell, by default each cell of the configuration;
    1 if any cell fails or a name is not in [library] cells."""
    try:
        cells = project.chosen(cells, config)
        site = template.load()["site"]["name"]
    except (project.ConfigError, template.TemplateError) as error:
        print(f"dimpl lef: FAIL: {error}", file=sys.stderr)
        return 1
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for cell in cells:
        target = out / f"{cell}.lef"
        gds = project.layout_path(cell, config)
        try:
            text = abstract(cell, gds, project.schematic_path(cell, config), site)
        except (LefError, ReadError, tech.KitError, template.TemplateError) as error:
            # a stale abstract must not outlive the layout that failed
            target.unlink(missing_ok=True)
            print(f"dimpl lef: FAIL: {cell} ({gds}): {error}", file=sys.stderr)
            failed += 1
            continue
        with open(target, "w", newline="\n") as handle:
            handle.write(text)
        print(f"dimpl lef: {target}")
    return 1 if failed else 0
