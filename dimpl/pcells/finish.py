"""Finishing a routed cell: notches and necks filled, small pieces grown, pins marked, shapes
drawn.

Within a net, a gap narrower than the layer's space (M1.b, M2.b and Gat.b count a notch as a
fault) is filled, a neck where two pieces meet at a corner is widened to the layer's width,
and a Metal1 or Metal2 piece under the least area (M1.d, M2.d) is grown along whichever side
is clear. Each added shape keeps the layer's space to every other net's shapes (GatPoly also
Gat.d to Activ), or tidy raises FinishError with the shape's place.
"""
import klayout.db as db

from dimpl import tech
from dimpl.pcells import primitives as prim
from dimpl.pcells import rules as r
from dimpl.pcells.place import RAILS, rail_box

SPACE = {"GatPoly": r.GAT_SPACE, "Metal1": r.M1_SPACE, "Metal2": r.M2_SPACE}
WIDTH = {"GatPoly": r.GAT_W, "Metal1": r.M1_W, "Metal2": r.M2_W}
MIN_AREA = {"Metal1": r.M1_AREA, "Metal2": r.M2_AREA}
GRID = 5   # the kit's drawing grid (nm)


class FinishError(Exception):
    """A filler or growth that would crowd another net; net, layer and box (nm) say where."""

    def __init__(self, message, net, layer, box):
        super().__init__(message)
        self.net, self.layer, self.box = net, layer, box


def region(rects):
    """Merged Region of rects (nm)."""
    out = db.Region()
    for box in rects:
        out.insert(db.Box(*box))
    return out.merged()


def tidy(routed, fixed, width):
    """routed: {net: [(layer, rect)]}; fixed: [(layer, rect, net)]. Returns {(layer, net):
    Region}, every net's Metal1, Metal2 and GatPoly with its fillers and growths."""
    owned = {}
    for layer, box, net in fixed:
        if layer in SPACE and net is not None and net not in RAILS:
            owned.setdefault((layer, net), []).append(box)
    for net, items in routed.items():
        for layer, box in items:
            if layer in SPACE:
                owned.setdefault((layer, net), []).append(box)
    others = {}
    for layer, box, net in fixed:
        if layer in SPACE and (net is None or net in RAILS):
            others.setdefault(layer, []).append((box, net))
    for name in RAILS:
        others.setdefault("Metal1", []).append((rail_box(name, width), name))
    activ = region([box for layer, box, _ in fixed if layer == "Activ"])
    merged = {key: region(rects) for key, rects in owned.items()}

    def crowds(layer, net, shape):
        """Whether a shape of net comes closer than the layer's space to another net."""
        space = SPACE[layer]
        near = db.Region()
        for (other_layer, other_net), found in merged.items():
            if other_layer == layer and other_net != net:
                near += found
        for box, other_net in others.get(layer, []):
            if other_net != net:
                near.insert(db.Box(*box))
        shape = db.Region(shape)
        if not (shape & near).is_empty() or not shape.separation_check(near, space).is_empty():
            return True
        if layer == "GatPoly":
            return not (shape & activ).is_empty() or not shape.separation_check(activ, r.GAT_TO_ACT).is_empty()
        return False

    def add(layer, net, shape, what):
        if crowds(layer, net, shape):
            b = shape.bbox()
            raise FinishError(f"{net}: a {layer} {what} at x {b.left / 1000:.3f}..{b.right / 1000:.3f} "
                              f"y {b.bottom / 1000:.3f}..{b.top / 1000:.3f} um would crowd another net",
                              net, layer, (b.left, b.bottom, b.right, b.top))
        merged[(layer, net)] = (merged[(layer, net)] + db.Region(shape)).merged()

    for (layer, net) in sorted(merged):
        half = SPACE[layer] // 2
        for _ in range(2):  # fill, grow, fill again (a growth may leave a notch)
            current = merged[(layer, net)]
            closed = current.sized(half).sized(-half)
            for piece in (closed - current).each():
                add(layer, net, piece, "notch filler")
            # two pieces that meet at a corner leave a neck under the layer's width
            for pair in merged[(layer, net)].width_check(WIDTH[layer]).each():
                add(layer, net, db.Polygon(widened(pair.bbox(), WIDTH[layer])), "neck filler")
            if layer not in MIN_AREA:
                break
            for piece in merged[(layer, net)].each():
                if piece.area() >= MIN_AREA[layer]:
                    continue
                box = next((c for c in growths(piece, MIN_AREA[layer], WIDTH[layer])
                            if joins(piece, c, MIN_AREA[layer]) and not crowds(layer, net, db.Polygon(db.Box(*c)))),
                           None)
                if box is None:
                    b = piece.bbox()
                    raise FinishError(f"{net}: a {layer} piece at x {b.left / 1000:.3f}..{b.right / 1000:.3f} "
                                      f"y {b.bottom / 1000:.3f}..{b.top / 1000:.3f} um is under the least area "
                                      f"and cannot grow", net, layer, (b.left, b.bottom, b.right, b.top))
                add(layer, net, db.Polygon(db.Box(*box)), "growth")
    return merged


def widened(box, width):
    """box grown about its centre to at least `width` each way, on the 5 nm grid."""
    grow = []
    for size in (box.width(), box.height()):
        extra = max(0, width - size)
        grow.append(-(-extra // (2 * GRID)) * GRID)
    return db.Box((box.left - grow[0]) // GRID * GRID, (box.bottom - grow[1]) // GRID * GRID,
                  -(-(box.right + grow[0]) // GRID) * GRID, -(-(box.top + grow[1]) // GRID) * GRID)


def joins(piece, rect, area):
    """Whether rect and piece merge into one polygon of at least `area`."""
    merged = (db.Region(piece) + db.Region(db.Box(*rect))).merged()
    return merged.count() == 1 and merged.area() >= area


def growths(piece, area, width):
    """Rectangles that bring a piece to `area`, shortest first: a strip off each side of its
    bounding box, as wide as that side or as the layer's least width at either end or in
    the middle, on the 5 nm grid."""
    box = piece.bbox()
    need = area - piece.area()
    found = []
    for vertical in (True, False):
        low, high = (box.left, box.right) if vertical else (box.bottom, box.top)
        spans = {(low, high)}
        if high - low > width:
            middle = (low + high) // 2 - width // 2
            spans |= {(low, low + width), (high - width, high), (middle, middle + width)}
        for a, b in sorted(spans):
            depth = -(-need // (b - a))
            depth = -(-depth // GRID) * GRID
            if vertical:
                found += [(depth, (a, box.top, b, box.top + depth)), (depth, (a, box.bottom - depth, b, box.bottom))]
            else:
                found += [(depth, (box.right, a, box.right + depth, b)), (depth, (box.left - depth, a, box.left, b))]
    return [rect for _, rect in sorted(found)]


def draw(cell, fixed, merged, routed, pins, width):
    """Every shape into cell: fixed shapes, each net's tidied metal and GatPoly, the cuts laid
    by routing, the pins (Metal1.pin and a Metal1.text label) and the row frame."""
    layout = cell.layout()
    for layer, box, net in fixed:
        if layer == "Metal2" and net is None:
            continue   # a keep-out over a pin, not a shape
        if (layer, net) in merged:
            continue
        prim.rect(cell, f"{layer}.drawing", *box)
    for (layer, net), shapes in sorted(merged.items()):
        target = cell.shapes(tech.make(layout, f"{layer}.drawing"))
        target.insert(shapes)
    for net, items in sorted(routed.items()):
        for layer, box in items:
            if layer not in SPACE:
                prim.rect(cell, f"{layer}.drawing", *box)
    for name, box in sorted(pins.items()):
        prim.rect(cell, "Metal1.pin", *box)
        prim.label(cell, name, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    prim.frame(cell, width)
