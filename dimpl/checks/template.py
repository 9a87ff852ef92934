"""`dimpl check template`: each built cell read back against the row template (plan section 2).

Every item of dimpl/template.toml is compared in integer database units with the flattened
cell; any difference, a missing layer or a width that is not a whole number of sites fails.
"""
from collections import Counter

import klayout.db as db

from dimpl import project, tech
from dimpl import template as row
from dimpl.checks.layout import ReadError, box_text, describe, labels, read_cell, region, to_dbu, um


class Frame:
    """One read cell, its layers by kit name and the template in its database units."""

    def __init__(self, layout, cell, template):
        self.layout, self.cell, self.t = layout, cell, template
        self.regions = {}
        metal = template["rails"]["layer"].split(".")[0]
        self.metal, self.pin, self.text = template["rails"]["layer"], f"{metal}.pin", f"{metal}.text"
        self.height = self.d(template["site"]["height_um"])
        self.site = self.d(template["site"]["width_um"])
        self.reach = self.height  # how far beside a band the check looks

    def d(self, value_um):
        return to_dbu(self.layout, value_um)

    def span(self, pair_um):
        return self.d(pair_um[0]), self.d(pair_um[1])

    def region(self, name):
        if name not in self.regions:
            self.regions[name] = region(self.layout, self.cell, name)
        return self.regions[name]

    def um(self, n):
        return um(self.layout, n)

    def box(self, box):
        return box_text(self.layout, box)

    def describe(self, polygons):
        return describe(self.layout, polygons)


def full_width_span(polygons, x0, x1, y0, y1, reach):
    """(bottom, top) of the part of `polygons` that spans x0..x1 around band y0..y1, or None.

    The gaps (window minus polygons) are connected, so each leaves uncovered exactly the y
    interval of its bounding box; the covered rows are those that no gap reaches.
    """
    window = db.Box(x0, y0 - reach, x1, y1 + reach)
    middle = (y0 + y1) // 2
    bottom, top = window.bottom, window.top
    for gap in (db.Region(window) - polygons).each():
        box = gap.bbox()
        if box.bottom < middle < box.top:
            return None
        if box.top <= middle:
            bottom = max(bottom, box.top)
        else:
            top = min(top, box.bottom)
    return bottom, top


def band(frame, item, layer, x0, x1, y):
    """A full-width band: covered from x0 to x1 over exactly y, nothing of the layer beside it."""
    y0, y1 = y
    polygons = frame.region(layer)
    failures = []
    found = full_width_span(polygons, x0, x1, y0, y1, frame.reach)
    if found != (y0, y1):
        failures.append((
            f"{item} ({layer})",
            f"full width x {frame.um(x0)}..{frame.um(x1)} over y {frame.um(y0)}..{frame.um(y1)}",
            f"full width over y {frame.um(found[0])}..{frame.um(found[1])}" if found
            else f"y {frame.um((y0 + y1) // 2)} not covered from x {frame.um(x0)} to {frame.um(x1)}",
        ))
    rows = db.Region(db.Box(x0 - frame.reach, y0, x1 + frame.reach, y1)) - db.Region(db.Box(x0, y0, x1, y1))
    beside = polygons & rows
    if not beside.is_empty():
        failures.append((f"{item} ({layer})", f"nothing beside x {frame.um(x0)}..{frame.um(x1)} in the band",
                         frame.describe(beside)))
    return failures


def boundary(frame):
    """(W in dbu or None, failures) from prBoundary: one box (0, 0)-(W, height)."""
    layer = frame.t["boundary"]["layer"]
    polygons = list(frame.region(layer).each())
    box = polygons[0].bbox() if len(polygons) == 1 and polygons[0].is_box() else None
    if box is None or box.left != 0 or box.bottom != 0 or box.top != frame.height or box.right <= 0:
        return None, [(f"boundary ({layer})", f"one box x 0..W y 0..{frame.um(frame.height)}",
                       frame.describe(frame.region(layer)))]
    width = box.right
    if width % frame.site:
        return width, [("width", f"a multiple of the site width {frame.um(frame.site)}",
                        f"{frame.um(width)} ({width / frame.site:.3f} sites)")]
    return width, []


def rail(frame, width, net, y_um):
    y0, y1 = frame.span(y_um)
    failures = band(frame, f"{net} rail", frame.metal, 0, width, (y0, y1))
    strip = db.Box(0, y0, width, y1)
    pins = frame.region(frame.pin).overlapping(db.Region(strip))
    shapes = list(pins.each())
    if not (len(shapes) == 1 and shapes[0].is_box() and shapes[0].bbox() == strip):
        failures.append((f"{net} rail pin ({frame.pin})", f"box {frame.box(strip)}", frame.describe(pins)))
    names = sorted(name for name, point in labels(frame.layout, frame.cell, frame.text) if strip.contains(point))
    if names != [net]:
        failures.append((f"{net} rail label ({frame.text})", f"one label, {net}, on the rail", ", ".join(names) or "none"))
    return failures


def contacts(frame, width, item, section):
    """One Cont square of cont_um on each site centre, inside the tie's Activ band."""
    y0, y1 = frame.span(section["activ_y_um"])
    size, pitch = frame.d(section["cont_um"]), frame.d(section["cont_pitch_um"])
    inside = db.Box(0, y0, width, y1)
    found = frame.region("Cont.drawing").overlapping(db.Region(db.Box(-frame.reach, y0, width + frame.reach, y1)))
    expected = Counter(frame.site + 2 * pitch * k for k in range(width // pitch))  # 2 x centre
    centres, misdrawn = Counter(), db.Region()
    for polygon in found.each():
        box = polygon.bbox()
        if polygon.is_box() and box.width() == size and box.height() == size and box.inside(inside):
            centres[box.left + box.right] += 1
        else:
            misdrawn.insert(polygon)
    if centres == expected and misdrawn.is_empty():
        return []
    parts = []
    missing, extra = expected - centres, centres - expected
    if missing:
        parts.append("missing at x " + ", ".join(frame.um(x // 2) for x in sorted(missing.elements())))
    if extra:
        parts.append("extra at x " + ", ".join(frame.um(x // 2) for x in sorted(extra.elements())))
    if not misdrawn.is_empty():
        parts.append(f"not a {frame.um(size)} square inside the band: {frame.describe(misdrawn)}")
    return [(f"{item} (Cont.drawing)",
             f"one {frame.um(size)} square on each of {sum(expected.values())} site centres "
             f"x {frame.um(frame.site // 2)} + {frame.um(pitch)} k inside {frame.box(inside)}",
             "; ".join(parts))]


def substrate_tie(frame, width):
    section = frame.t["substrate_tie"]
    return (band(frame, "substrate tie", "Activ.drawing", 0, width, frame.span(section["activ_y_um"]))
            + contacts(frame, width, "substrate tie", section))


def well_tie(frame, width):
    section = frame.t["well_tie"]
    return (band(frame, "well tie", "Activ.drawing", 0, width, frame.span(section["activ_y_um"]))
            + contacts(frame, width, "well tie", section))


def nwell(frame, width):
    section = frame.t["nwell"]
    over = frame.d(section["x_overhang_um"])
    y0, y1 = frame.span(section["y_um"])
    expected = db.Box(-over, y0, width + over, y1)
    polygons = frame.region("NWell.drawing")
    shapes = list(polygons.each())
    if len(shapes) == 1 and shapes[0].is_box() and shapes[0].bbox() == expected:
        return []
    return [("NWell (NWell.drawing)", f"one box {frame.box(expected)}", frame.describe(polygons))]


def psd(frame, width):
    """pSD is exactly the tie's band plus the PMOS band."""
    tie, pmos = frame.t["substrate_tie"], frame.t["psd"]
    boxes = []
    for over_um, y_um in ((tie["psd_x_overhang_um"], tie["psd_y_um"]), (pmos["x_overhang_um"], pmos["y_um"])):
        over, (y0, y1) = frame.d(over_um), frame.span(y_um)
        boxes.append(db.Box(-over, y0, width + over, y1))
    expected = db.Region()
    for box in boxes:
        expected.insert(box)
    polygons = frame.region("pSD.drawing")
    if (polygons ^ expected.merged()).is_empty():
        return []
    return [("pSD (pSD.drawing)", "exactly " + " and ".join(f"box {frame.box(b)}" for b in boxes),
             frame.describe(polygons))]


def holds_rectangle(polygon, width, height):
    """Whether a w x h rectangle fits inside: erode a 2x copy by w-1, h-1 a side (whole dbu)."""
    doubled = db.Region(polygon).transformed(db.ICplxTrans(2.0))
    return not doubled.sized(-(width - 1), -(height - 1), 2).is_empty()


def signal_pins(frame, width, pin_size_um):
    pin_w, pin_h = frame.d(pin_size_um[0]), frame.d(pin_size_um[1])
    rails = db.Region()
    for y in (frame.t["rails"]["vss_y_um"], frame.t["rails"]["vdd_y_um"]):
        y0, y1 = frame.span(y)
        rails.insert(db.Box(0, y0, width, y1))
    pins = frame.region(frame.pin).not_overlapping(rails)
    if pins.is_empty():
        return [(f"signal pins ({frame.pin})", "at least one labelled pin", "none")]
    metal = frame.region(frame.metal)
    texts = labels(frame.layout, frame.cell, frame.text)
    failures = []
    for polygon in pins.each():
        names = sorted(name for name, point in texts if polygon.inside(point))
        item = " ".join(["pin"] + names[:1] + ["at", frame.box(polygon.bbox())])
        if len(names) != 1:
            failures.append((item, f"one {frame.text} label on the pin", ", ".join(names) or "none"))
        off = db.Region(polygon) - metal
        if not off.is_empty():
            failures.append((item, f"on {frame.metal}", f"off it: {frame.describe(off)}"))
        if not holds_rectangle(polygon, pin_w, pin_h):
            box = polygon.bbox()
            shape = "" if polygon.is_box() else " (bounding box of a polygon)"
            failures.append((item, f"at least {frame.um(pin_w)} wide and {frame.um(pin_h)} tall",
                             f"{frame.um(box.width())} x {frame.um(box.height())}{shape}"))
    return failures


def check_cell(name, path, template, pin_size_um):
    """[(item, expected, found)] for one cell; empty when every item matches."""
    try:
        layout, cell = read_cell(path, name)
    except ReadError as error:
        return [("GDS", f"a readable GDS holding cell {name}", str(error))]
    frame = Frame(layout, cell, template)
    try:
        width, failures = boundary(frame)
    except tech.KitError as error:
        return [("boundary", "the layer in the layout", str(error))]
    if width is None:
        return failures  # nothing else can be placed without W
    rails = template["rails"]
    items = [
        ("VSS rail", lambda: rail(frame, width, "VSS", rails["vss_y_um"])),
        ("VDD rail", lambda: rail(frame, width, "VDD", rails["vdd_y_um"])),
        ("substrate tie", lambda: substrate_tie(frame, width)),
        ("well tie", lambda: well_tie(frame, width)),
        ("NWell", lambda: nwell(frame, width)),
        ("pSD", lambda: psd(frame, width)),
        ("signal pins", lambda: signal_pins(frame, width, pin_size_um)),
    ]
    for item, measure in items:
        try:
            failures += measure()
        except tech.KitError as error:
            failures.append((item, "the layer in the layout", str(error)))
    return failures


def main(config=project.CONFIG, cells=()):
    try:
        cells = project.chosen(cells, config)
        template = row.load()
        pin_size_um = (row.pin_min_width_um(template), row.pin_min_height_um(template))
        tech.layer_table()
    except (project.ConfigError, row.TemplateError, tech.KitError, KeyError) as error:
        print(f"check template: FAIL (cannot run: {type(error).__name__}: {error})")
        return 1
    failed = 0
    for name in cells:
        failures = check_cell(name, project.layout_path(name, config), template, pin_size_um)
        for item, expected, found in failures:
            print(f"{name}: {item}: expected {expected}; found {found}")
        if not failures:
            print(f"{name}: every template item matches")
        failed += len(failures)
    print(f"check template: FAIL ({failed} item{'s' * (failed > 1)})" if failed else "check template: PASS")
    return 1 if failed else 0
