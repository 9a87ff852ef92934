"""A cell is slices placed left to right on the template frame, plus the routes between them.

`draw(cell, slices, pins, pin_size)` lays the slices on the column grid (rules.HALF):
Activ, gate GatPoly, Cont and Metal1 straps; fixes the I/O pins; routes every signal net
with dimpl.pcells.maze; and sizes the frame (dimpl/template.toml) to whole sites.
"""
import klayout.db as db

from dimpl import template as row
from dimpl.pcells import maze
from dimpl.pcells import primitives as prim
from dimpl.pcells import rules as r
from dimpl.pcells import slices as S
from dimpl.pcells.slices import RAILS

N_BOTTOM = prim.nm(row.load()["substrate_tie"]["psd_y_um"][1]) + r.PSD_TO_NGATE   # NMOS Activ bottom
P_TOP = prim.nm(row.load()["psd"]["y_um"][1]) - r.PSD_ENC_PGATE                    # PMOS Activ top
FIRST_X = 260     # first contact column: its Activ keeps half Act.b from the cell side
EDGE = r.CNT // 2 + r.ACT_ENC_CNT + r.ACT_SPACE // 2   # last contact column to the cell side
REROUTES = 4      # routings again with a via forbidden where it left too small a piece


def place(slices):
    """Columns [(x, kind, p, n, slice)] and Activ boxes."""
    columns, activ, x = [], [], FIRST_X
    for piece in slices:
        start = x
        for i, (p, n) in enumerate(zip(piece.p, piece.n)):
            columns.append((x, "c" if i % 2 == 0 else "g", p, n, piece))
            x += r.HALF
        half = r.CNT // 2 + r.ACT_ENC_CNT
        for tokens, y0, y1 in ((piece.p, P_TOP - piece.wp_nm, P_TOP), (piece.n, N_BOTTOM, N_BOTTOM + piece.wn_nm)):
            for a, b in runs(tokens):
                activ.append((start + a * r.HALF - half, y0, start + b * r.HALF + half, y1))
        x += r.HALF  # a break: the next run starts two HALF steps on (Act.b between runs)
    return columns, activ


def runs(tokens):
    """Index ranges of continuous diffusion, contact column to contact column. Diffusion
    continues under a gate column only if it holds a gate."""
    found, start = [], None
    for i in range(0, len(tokens), 2):
        if tokens[i] == "_":
            continue
        if start is None:
            start = i
        if i + 2 >= len(tokens) or tokens[i + 1] == "_" or tokens[i + 2] == "_":
            found.append((start, i))
            start = None
    return found


def contact_ys(y0, y1):
    """Cont centres filling an Activ row (Cnt.b pitch, Cnt.c from its edges), centred."""
    pitch = r.CNT + r.CNT_SPACE
    n = max(1, (y1 - y0 - 2 * r.ACT_ENC_CNT + r.CNT_SPACE) // pitch)
    first = (y0 + y1) // 2 - (n - 1) * pitch // 2
    return [first + k * pitch for k in range(n)]


def rail_box(name, width):
    """The rail's full-width Metal1 box, from dimpl/template.toml."""
    t = row.load()["rails"]
    y0, y1 = (prim.nm(v) for v in t["vdd_y_um" if name == "VDD" else "vss_y_um"])
    return (0, y0, width, y1)


def rail_edge(name):
    """The rail's inner edge: the VSS rail's top, the VDD rail's bottom."""
    box = rail_box(name, 0)
    return box[1] if name == "VDD" else box[3]


def fixed_shapes(columns, activ):
    """Shapes that routing must keep clear of: [(layer, rect, net)] and each net's terminals."""
    shapes, terminals = [], {}
    for box in activ:
        shapes.append(("Activ", box, None))
    for x, kind, p, n, piece in columns:
        ys = {"p": (P_TOP - piece.wp_nm, P_TOP), "n": (N_BOTTOM, N_BOTTOM + piece.wn_nm)}
        if kind == "c":
            for token, side in ((p, "p"), (n, "n")):
                if token in (".", "_"):
                    continue
                centres = contact_ys(*ys[side])
                for y in centres:
                    shapes.append(("Cont", maze.box(x - 80, y - 80, x + 80, y + 80), token))
                lo = min(centres) - r.CNT // 2 - r.M1_ENDCAP
                hi = max(centres) + r.CNT // 2 + r.M1_ENDCAP
                if token in RAILS:
                    edge = rail_edge(token)
                    lo, hi = min(lo, edge), max(hi, edge)
                strap = maze.box(x - r.M1_W // 2, lo, x + r.M1_W // 2, hi)
                shapes.append(("Metal1", strap, token))
                if token not in RAILS:
                    terminals.setdefault(token, []).append(("strap", strap))
        else:
            h = r.L // 2
            if p != "_" and p == n:
                shapes.append(("GatPoly", maze.box(x - h, ys["n"][0] - r.GAT_EXT, x + h, ys["p"][1] + r.GAT_EXT), p))
                terminals.setdefault(p, []).append(("gate", (x, "pn", None)))
                continue
            if p != "_":
                line = maze.box(x - h, ys["p"][0] - r.GAT_EXT, x + h, ys["p"][1] + r.GAT_EXT)
                shapes.append(("GatPoly", line, p))
                terminals.setdefault(p, []).append(("gate", (x, "p", line)))
            if n != "_":
                line = maze.box(x - h, ys["n"][0] - r.GAT_EXT, x + h, ys["n"][1] + r.GAT_EXT)
                shapes.append(("GatPoly", line, n))
                terminals.setdefault(n, []).append(("gate", (x, "n", line)))
    return shapes, terminals


def pad_candidates(x, side, line, ys):
    """Places for a gate contact of the gate line at column x: on the line or jogged one
    HALF step to either side, at each grid height; the poly runs from the line's end."""
    h, pad, m1 = r.L // 2, r.POLY_PAD // 2, (r.CNT // 2, r.CNT // 2 + r.M1_ENDCAP)
    out = []
    for y in ys:
        for dx in (0, -r.HALF, r.HALF):
            px = x + dx
            metal = maze.box(px - m1[0], y - m1[1], px + m1[0], y + m1[1])
            shapes = [("GatPoly", maze.box(px - pad, y - pad, px + pad, y + pad)),
                      ("Cont", maze.box(px - 80, y - 80, px + 80, y + 80)),
                      ("Metal1", metal)]
            if dx:
                shapes.append(("GatPoly", maze.box(x - h, y - h, px, y + h)))
            if side == "p" and y < line[1]:
                shapes.append(("GatPoly", maze.box(x - h, y, x + h, line[1])))
            elif side == "n" and y > line[3]:
                shapes.append(("GatPoly", maze.box(x - h, line[3], x + h, y)))
            elif side != "pn":
                continue  # the pad would sit on the gate's own Activ side
            out.append(maze.Pad((px, y), shapes, dx != 0))
    return out


class PadBoard(maze.Board):
    """The Board with the kit's cross-layer rules for a gate contact: Cont on GatPoly keeps
    Cnt.e from Activ and Cnt.b from other Cont; GatPoly keeps Gat.d from Activ."""

    def clear(self, layer, rect, net, space=None, against=None, same_net=False):
        if same_net:
            return super().clear(layer, rect, net, space, against, same_net)
        if against is None and layer == "Cont":
            if not super().clear("Cont", rect, net, r.CNT_POLY_TO_ACT, against="Activ"):
                return False
        if against is None and layer == "GatPoly" and not super().clear("GatPoly", rect, net, r.GAT_TO_ACT, against="Activ"):
            return False
        return super().clear(layer, rect, net, space, against)


def latch(storage):
    """The D latch family: slices and pin places. Storage "DICE": two transmission gates,
    each with its own clock driver (one hit on an inner clock node opens one gate only), a
    DICE core whose written nodes x0 and x2 are cut from their pull-downs while written,
    an input inverter and an output inverter (Q = !x0). Each slice is drawn PMOS row first,
    NMOS row beside it, so every PMOS-to-NMOS join runs through the open channel."""
    if storage != "DICE":
        raise ValueError(f"latch storage {storage!r} is not drawn yet")
    wp, wn = 420, 640
    pieces = [
        S.clock_driver("drva", "GATE", "gn0", "gp0", 640, 500),
        S.transmission_gate("tg1", "db", "x0", "gn0", "gp0", wp, wn),
        S.dice_core("core0", "x3", "x0", "x1", "x2", "gn0", wp, wn),
        S.dice_core("core2", "x1", "x2", "x3", "x0", "gn2", wp, wn),
        S.transmission_gate("tg2", "x2", "db", "gn2", "gp2", wp, wn),
        S.clock_driver("drvb", "GATE", "gn2", "gp2", 640, 500),
        S.Slice("in", S.row("VDD D db D VDD"), S.row("VSS D db D VSS"), wp, wn),
        S.inverter("out", "x0", "Q", 1120, 740),
    ]
    slices = [half for piece in pieces for half in S.split(piece)]
    # Each pin sits over the channel at a gate column of its net: (slice, token index).
    pins = {"GATE": ("drva_p", 1), "D": ("in_p", 1), "Q": ("out_p", 2)}
    return slices, pins


def pin_places(columns, pins, pin_size):
    """{net: (x0, y0)}: each pin centred on its column, in the middle of the channel."""
    out = {}
    middle = (N_BOTTOM + P_TOP) // 2
    for net, (name, index) in pins.items():
        xs = [c[0] for c in columns if c[4].name == name]
        if not xs:
            raise ValueError(f"pin {net}: no slice {name}")
        out[net] = (xs[index] - pin_size[0] // 2, middle - pin_size[1] // 2)
    return out


def draw(cell, slices, pins, pin_size):
    """pins: {net: (slice name, token index)}, where each I/O pin sits; pin_size: (w, h) nm."""
    columns, activ = place(slices)
    pins = pin_places(columns, pins, pin_size)
    width = prim.cell_width_nm(columns[-1][0] + EDGE)
    shapes, terminals = fixed_shapes(columns, activ)
    board = PadBoard()
    for layer, rect, net in shapes:
        # A gate line's own extension may touch its Activ: Gat.d is checked on pads only.
        board.add(layer, rect, net)
    for name in RAILS:
        board.add("Metal1", rail_box(name, width), name)
    xs = maze.grid(r.M1_W, width - r.M1_W)
    ys = maze.grid(rail_edge("VSS") + r.M1_SPACE + r.M1_W // 2, rail_edge("VDD") - r.M1_SPACE - r.M1_W // 2)
    pin_boxes = {}
    for name, (x0, y0) in pins.items():
        pin_boxes[name] = maze.box(x0, y0, x0 + pin_size[0], y0 + pin_size[1])
        board.add("Metal1", pin_boxes[name], name)
        # no Metal2 over a pin, so that a block's router can land a Via1 anywhere on it
        board.add("Metal2", pin_boxes[name], None)
        terminals.setdefault(name, []).append(("strap", pin_boxes[name]))
    pads = place_pads(board, terminals, ys)
    nets = {}
    for name, terms in sorted(terminals.items(), key=lambda kv: (spread(kv[1]), kv[0])):
        nets[name] = [terminal(name, t, ys, xs, pads) for t in terms]
    no_via, routed, redo = set(), None, None
    for attempt in range(REROUTES + 1):
        try:
            routed = maze.route(board, xs, ys, nets, no_via, routed, redo)
        except maze.RouteError as error:  # draw what there is, for a look, then fail
            draw_shapes(cell, shapes, activ, error.partial, pads, pin_boxes, width)
            raise
        laid = {name: list(items) for name, items in routed.items()}
        for (name, _), pad in pads.items():
            laid.setdefault(name, []).extend(pad.shapes)
        try:
            tidy(laid, shapes, pin_boxes, width)
            break
        except maze.SmallPiece as piece:
            # A via onto a boxed-in spot leaves metal under the least area: route again
            # with no via there.
            no_via |= {p for p in piece.points}
            redo = {piece.net}
            if attempt == REROUTES:
                draw_shapes(cell, shapes, activ, laid, {}, pin_boxes, width)
                raise
    draw_shapes(cell, shapes, activ, laid, {}, pin_boxes, width)
    return width


def draw_shapes(cell, shapes, activ, laid, pads, pin_boxes, width):
    for layer, rect, net in shapes:
        if layer != "Activ":
            prim.rect(cell, f"{layer}.drawing", *rect)
    for box in activ:
        prim.rect(cell, "Activ.drawing", *box)
    for items in [*laid.values(), *(pad.shapes for pad in pads.values())]:
        for layer, rect in items:
            prim.rect(cell, f"{layer}.drawing", *rect)
    for name, b in pin_boxes.items():
        prim.rect(cell, "Metal1.drawing", *b)
        prim.rect(cell, "Metal1.pin", *b)
        prim.label(cell, name, (b[0] + b[2]) // 2, (b[1] + b[3]) // 2)
    prim.frame(cell, width)


MIN_AREA = {"Metal1": r.M1_AREA, "Metal2": r.M2_AREA}


def tidy(laid, shapes, pin_boxes, width):
    """Within each net, fill gaps and notches narrower than the layer's spacing (M1.b, M2.b,
    Gat.b count them as faults), and grow any metal piece under the least area (M1.d, M2.d).
    Each added shape keeps the rules to other nets' shapes (and GatPoly keeps Gat.d from
    Activ), or the cell fails to build."""
    owned = {}
    for layer, rect, net in shapes:
        if layer in ("Metal1", "GatPoly") and net not in RAILS:
            owned.setdefault((layer, net), []).append(rect)
    for net, b in pin_boxes.items():
        owned.setdefault(("Metal1", net), []).append(b)
    for net, items in laid.items():
        for layer, rect in items:
            if layer in ("Metal1", "Metal2", "GatPoly"):
                owned.setdefault((layer, net), []).append(rect)
    check = PadBoard()
    for layer, rect, net in shapes:
        if layer == "Activ" or net in RAILS:
            check.add(layer, rect, net)
    for (layer, net), rects in owned.items():
        for rect in rects:
            check.add(layer, rect, net)
    for name in RAILS:
        check.add("Metal1", rail_box(name, width), name)

    def add(layer, net, rect, what):
        if not check.clear(layer, rect, net):
            raise maze.RouteError(f"{net}: {layer} {what} at {rect} would crowd another shape")
        check.add(layer, rect, net)
        laid.setdefault(net, []).append((layer, rect))

    for (layer, net), rects in sorted(owned.items()):
        half = maze.SPACE[layer] // 2
        region = db.Region([db.Box(*rect) for rect in rects]).merged()
        for _ in range(2):  # close, grow, close again (a growth may leave a notch)
            closed = region.sized(half).sized(-half)
            for poly in (closed - region).each():
                b = poly.bbox()
                add(layer, net, (b.left, b.bottom, b.right, b.top), "notch filler")
            region = closed
            if layer not in MIN_AREA:
                break
            grown = []
            for poly in region.each():
                if poly.area() < MIN_AREA[layer]:
                    rect = next((c for c in growths(poly.bbox(), MIN_AREA[layer]) if check.clear(layer, c, net)), None)
                    if rect is None:
                        b = poly.bbox()
                        raise maze.SmallPiece(f"{net}: a {layer} piece at {b} is under the least area and cannot grow",
                                              [(x, y) for x in range(b.left, b.right + 1) for y in range(b.bottom, b.top + 1)
                                               if x % maze.STEP == 0 and y % maze.STEP == 0], net)
                    add(layer, net, rect, "growth")
                    grown.append(db.Box(*rect))
            region = (region + db.Region(grown)).merged()


def growths(box, area):
    """Rectangles over box that reach `area`: grown both ways, one way, along y then x (5 nm grid)."""
    out = []
    for length, other in ((box.height(), box.width()), (box.width(), box.height())):
        need = -(-area // other) - length
        both, one = -(-need // 10) * 5, -(-need // 5) * 5
        if length == box.height():
            out += [(box.left, box.bottom - both, box.right, box.top + both),
                    (box.left, box.bottom, box.right, box.top + one), (box.left, box.bottom - one, box.right, box.top)]
        else:
            out += [(box.left - both, box.bottom, box.right + both, box.top),
                    (box.left, box.bottom, box.right + one, box.top), (box.left - one, box.bottom, box.right, box.top)]
    return out


def spread(terms):
    xs = [t[1][0] for t in terms]
    return max(xs) - min(xs)


def terminal(name, t, ys, xs, pads):
    """The grid points of one terminal of net name: in its strap or pin, or its gate contact."""
    kind, data = t
    if kind == "strap":
        x0, y0, x1, y1 = data
        return maze.Terminal(points={(x, y) for x in xs for y in ys if x0 <= x <= x1 and y0 <= y <= y1})
    return maze.Terminal(points={pads[(name, data[0])].point})


def place_pads(board, terminals, ys):
    """Lay one gate contact per gate before any wire: a PMOS gate's as high as it may go, an
    NMOS gate's or a shared gate's as low, on its line where it can."""
    order = {"p": lambda pad: (-pad.point[1], pad.shifted), "n": lambda pad: (pad.point[1], pad.shifted),
             "pn": lambda pad: (pad.point[1], pad.shifted)}
    gates = [(name, data) for name, terms in sorted(terminals.items()) for kind, data in terms if kind == "gate"]
    # Split gates first: they have the fewest places.
    gates.sort(key=lambda g: (g[1][1] == "pn", g[1][0], g[0]))
    pads = {}
    for name, (x, side, line) in gates:
        candidates = sorted(pad_candidates(x, side, line, ys), key=order[side])
        pad = next((c for c in candidates if all(board.clear(l, rect, name) for l, rect in c.shapes)), None)
        if pad is None:
            raise maze.RouteError(f"{name}: no legal gate contact at x {x / 1000:.2f} um")
        for layer, rect in pad.shapes:
            board.add(layer, rect, name)
        pads[(name, x)] = pad
    return pads
