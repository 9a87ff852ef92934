"""Placement: a cell's columns laid as the kit lays its cells.

A cell is a list of columns, left to right. A column holds a PMOS device, an NMOS device, or
both, on one gate column: the PMOS row hangs from the top of the pSD band, the NMOS row stands
on the bottom of the n+ band. Where both devices have one gate net, one GatPoly line crosses
both rows; otherwise each row has its own line, ending in the channel between the rows.
Neighbouring devices of a row share their diffusion wherever the nets on the shared side
agree; each device is turned (source and drain exchanged) to share as often as it can, and
where a row cannot share, an empty gate column is placed between the two columns so that
both diffusions end with Act.b between them.

A contact column between two gates holds one Cont at the rail side of its diffusion and a
Metal1 strap over it, unless the column's net has no other terminal in the cell (the node
between two series devices). A strap of VDD or VSS runs to its rail.
"""
from dataclasses import dataclass, field

from dimpl import template as row
from dimpl.pcells import primitives as prim
from dimpl.pcells import rules as r

RAILS = ("VDD", "VSS")
FIRST_GATE = 2 * r.HALF   # the first contact column keeps half Act.b from the cell side
EDGE = r.HALF             # last contact column to the cell side, as on the left
# Extra distance between two gates whose shared diffusion changes width: the step stands
# midway, Act.c from each gate (2 x (L/2 + Act.c) = 590 nm against the 520 nm of 2 HALF),
# rounded up to the 130 nm routing grid.
WIDE_STEP = 130
assert 2 * r.HALF + WIDE_STEP >= 2 * (r.L // 2 + r.ACT_EXT)


def n_bottom():
    """Lower edge of every NMOS Activ: pSD.j above the substrate tie's pSD."""
    return prim.nm(row.load()["substrate_tie"]["psd_y_um"][1]) + r.PSD_TO_NGATE


def p_top():
    """Upper edge of every PMOS Activ: pSD.i inside the PMOS band's pSD."""
    return prim.nm(row.load()["psd"]["y_um"][1]) - r.PSD_ENC_PGATE


def n_top_limit():
    """Highest NMOS Activ edge: pSD.j below the PMOS band's pSD and NW.d below NWell."""
    t = row.load()
    return min(prim.nm(t["psd"]["y_um"][0]) - r.PSD_TO_NGATE, prim.nm(t["nwell"]["y_um"][0]) - r.NW_TO_NACT)


def p_bottom_limit():
    """Lowest PMOS Activ edge: pSD.i and NW.c above the lower edges of pSD and NWell."""
    t = row.load()
    return max(prim.nm(t["psd"]["y_um"][0]) + r.PSD_ENC_PGATE, prim.nm(t["nwell"]["y_um"][0]) + r.NW_ENC_PACT)


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    w_nm: int


@dataclass(frozen=True)
class Column:
    p: Device = None
    n: Device = None


@dataclass
class Placed:
    """One device as drawn: its gate column x, its nets left and right, its row ("p" or "n"),
    and the x of its two contact columns."""
    device: Device
    side: str
    x: int
    left: str
    right: str
    left_x: int = None
    right_x: int = None

    def __post_init__(self):
        self.left_x = self.x - r.HALF if self.left_x is None else self.left_x
        self.right_x = self.x + r.HALF if self.right_x is None else self.right_x

    def band(self):
        if self.side == "p":
            return p_top() - self.device.w_nm, p_top()
        return n_bottom(), n_bottom() + self.device.w_nm


@dataclass
class Placement:
    width: int
    devices: list                                  # [Placed]
    activ: list = field(default_factory=list)      # [(x0, y0, x1, y1)]
    shapes: list = field(default_factory=list)     # [(layer, rect, net)]; net None for Activ
    straps: dict = field(default_factory=dict)     # {net: [rect]} Metal1 over contacts
    gates: dict = field(default_factory=dict)      # {net: [rect]} GatPoly lines

    def gate_xs(self, net):
        return sorted({(g[0] + g[2]) // 2 for g in self.gates.get(net, [])})


class PlaceError(Exception):
    pass


def ends(device, turned):
    """(left net, right net) of a device, turned or not."""
    return (device.source, device.drain) if turned else (device.drain, device.source)


def orientations(columns):
    """Turns of every device and the empty gate columns placed before each column.

    A row needs an empty column before column k where its devices in k-1 and k do not meet
    on one net. Both rows share the gate columns, so the turns are chosen together, by
    dynamic programming over the four turn states of a column: fewest empty columns, then
    most contact columns where the PMOS and NMOS diffusion are one signal net (one strap
    line joins them), then fewest turned devices; ties go to the state with fewer turns."""
    states = [(False, False), (False, True), (True, False), (True, True)]

    def net(column, turn, right):
        found = []
        for i, side in enumerate(("p", "n")):
            device = getattr(column, side)
            found.append(ends(device, turn[i])[right] if device else None)
        return found

    def aligned(pair):
        return int(pair[0] is not None and pair[0] == pair[1] and pair[0] not in RAILS)

    def step(k, t, s):
        """(empty column, aligned contact columns) between column k-1 in turn t and k in s."""
        left, right = net(columns[k - 1], t, 1), net(columns[k], s, 0)
        gap = any(a is not None and b is not None and a != b for a, b in zip(left, right))
        if gap:
            return True, aligned(left) + aligned(right)
        return False, aligned([a if a is not None else b for a, b in zip(left, right)])

    def score(breaks, joined, turned):
        return (breaks, -joined, turned)

    best = [{s: ((0, aligned(net(columns[0], s, 0)), sum(s)), None) for s in states}]
    for k in range(1, len(columns)):
        layer = {}
        for s in states:
            options = []
            for t in states:
                (breaks, joined, turned), _ = best[-1][t]
                gap, more = step(k, t, s)
                options.append((score(breaks + gap, joined + more, turned + sum(s)), t,
                                (breaks + gap, joined + more, turned + sum(s))))
            _, t, totals = min(options)
            layer[s] = (totals, t)
        best.append(layer)
    last = len(columns) - 1
    final = min(states, key=lambda s: (score(best[last][s][0][0],
                                              best[last][s][0][1] + aligned(net(columns[last], s, 1)),
                                              best[last][s][0][2]), s))
    path = [final]
    for k in range(last, 0, -1):
        path.append(best[k][path[-1]][1])
    path.reverse()
    gaps = [False] + [step(k, path[k - 1], path[k])[0] for k in range(1, len(columns))]
    return path, gaps


def check_columns(columns):
    names = set()
    for column in columns:
        for device in (column.p, column.n):
            if device is None:
                continue
            if device.name in names:
                raise PlaceError(f"device {device.name} is placed twice")
            names.add(device.name)
        if column.p is not None and not p_bottom_limit() <= p_top() - column.p.w_nm:
            raise PlaceError(f"{column.p.name}: {column.p.w_nm} nm is wider than the PMOS row")
        if column.n is not None and not n_bottom() + column.n.w_nm <= n_top_limit():
            raise PlaceError(f"{column.n.name}: {column.n.w_nm} nm is wider than the NMOS row")


def place(columns):
    """The Placement of a list of Columns: devices, Activ, gate lines, contacts and straps.

    Neighbouring gate columns stand 2 HALF apart with one contact column between them, 4 HALF
    apart where a row needs an empty column, and WIDE_STEP further where a row's shared
    diffusion changes width, so that the step keeps Act.c from both gates."""
    check_columns(columns)
    turns, gaps = orientations(columns)
    placed, x, previous = [], FIRST_GATE, {}
    for k, (column, turn, gap) in enumerate(zip(columns, turns, gaps)):
        if k:
            x += 2 * r.HALF
            if gap:
                x += 2 * r.HALF
            elif any(previous.get(side) and getattr(column, side)
                     and previous[side].device.w_nm != getattr(column, side).w_nm for side in "pn"):
                x += WIDE_STEP
        here = {}
        for side, device, turned in (("p", column.p, turn[0]), ("n", column.n, turn[1])):
            if device is not None:
                here[side] = Placed(device, side, x, *ends(device, turned))
                placed.append(here[side])
        # a shared contact column lies midway between its two gates
        for side, device in here.items():
            left = previous.get(side)
            if left is not None and not gap and left.right == device.left:
                middle = (left.x + device.x) // 2
                left.right_x = device.left_x = middle
        previous = {side: here.get(side) for side in "pn"}
    right = max(p.right_x for p in placed) if placed else x
    width = prim.cell_width_nm(right + EDGE)
    result = Placement(width, placed)
    diffusion(result)
    gate_lines(result, columns)
    return result


def terminals_by_net(placed):
    """{net: number of device terminals} over sources, drains and gates."""
    count = {}
    for p in placed:
        for net in (p.left, p.right, p.device.gate):
            count[net] = count.get(net, 0) + 1
    return count


def diffusion(result):
    """Activ per device (contact column to contact column, Cnt.c beyond), and each contact
    column's Cont and strap. Where two devices of one diffusion differ in width, the shared
    contact column holds Cont over the narrower band, and the wider band starts at the
    column's centre, Act.c from both gates (WIDE_STEP)."""
    half = r.CNT // 2 + r.ACT_ENC_CNT
    columns = {}    # (side, x) -> [net, y0, y1, devices]
    widths = {}
    for p in result.devices:
        y0, y1 = p.band()
        for net, cx in ((p.left, p.left_x), (p.right, p.right_x)):
            entry = columns.setdefault((p.side, cx), [net, y0, y1, []])
            if entry[0] != net:
                raise PlaceError(f"contact column at x {cx} nm holds {entry[0]} and {net}")
            # the contact band is the narrower device's (both rows align on their outer edge)
            entry[1], entry[2] = max(entry[1], y0), min(entry[2], y1)
            entry[3].append(p.device.name)
            widths.setdefault((p.side, cx), []).append(p.device.w_nm)
    for p in result.devices:
        y0, y1 = p.band()
        ends = []
        for cx, sign in ((p.left_x, -1), (p.right_x, 1)):
            narrower = min(widths[(p.side, cx)]) < p.device.w_nm
            ends.append(cx if narrower else cx + sign * half)
        result.activ.append((ends[0], y0, ends[1], y1))
    for box in result.activ:
        result.shapes.append(("Activ", box, None))
    count = terminals_by_net(result.devices)
    for (side, cx), (net, y0, y1, devices) in sorted(columns.items()):
        # a node between two series devices and nothing else needs no contact
        if net not in RAILS and len(devices) == 2 and count[net] == 2:
            continue
        y = contact_y(side, y0, y1)
        h = r.CNT // 2
        result.shapes.append(("Cont", (cx - h, y - h, cx + h, y + h), net))
        lo, hi = y - h - r.M1_ENDCAP, y + h + r.M1_ENDCAP
        half = r.M1_W // 2
        if net in RAILS:
            edge = rail_edge(net)
            lo, hi = min(lo, edge), max(hi, edge)
        else:
            # A signal strap runs on towards its row's rail, M1.b short of it, and widens to
            # the least area (M1.d), so that it is never a small piece however it is joined.
            if side == "n":
                lo = min(lo, rail_edge("VSS") + r.M1_SPACE)
            else:
                hi = max(hi, rail_edge("VDD") - r.M1_SPACE)
            need = -(-r.M1_AREA // (hi - lo))
            half = max(half, -(-need // 10) * 5)
        strap = (cx - half, lo, cx + half, hi)
        result.shapes.append(("Metal1", strap, net))
        result.straps.setdefault(net, []).append(strap)


def contact_y(side, y0, y1):
    """The one Cont of a contact column, Cnt.c inside the band's rail side, so that the rest
    of the diffusion is free for Metal1 running along the row."""
    h = r.CNT // 2 + r.ACT_ENC_CNT
    return y0 + h if side == "n" else y1 - h


def gate_lines(result, columns):
    """One GatPoly line per gate column where both gates are one net, else one per device."""
    h = r.L // 2
    by_x = {}
    for p in result.devices:
        by_x.setdefault(p.x, {})[p.side] = p
    for x, sides in sorted(by_x.items()):
        pmos, nmos = sides.get("p"), sides.get("n")
        if pmos and nmos and pmos.device.gate == nmos.device.gate:
            lines = [(pmos.device.gate, nmos.band()[0] - r.GAT_EXT, pmos.band()[1] + r.GAT_EXT)]
        else:
            lines = [(d.device.gate, d.band()[0] - r.GAT_EXT, d.band()[1] + r.GAT_EXT) for d in (pmos, nmos) if d]
        for net, y0, y1 in lines:
            line = (x - h, y0, x + h, y1)
            result.shapes.append(("GatPoly", line, net))
            result.gates.setdefault(net, []).append(line)


def rail_box(name, width):
    """The rail's full-width Metal1 box, from dimpl/template.toml."""
    t = row.load()["rails"]
    y0, y1 = (prim.nm(v) for v in t["vdd_y_um" if name == "VDD" else "vss_y_um"])
    return (0, y0, width, y1)


def rail_edge(name):
    """The rail's inner edge: the VSS rail's top, the VDD rail's bottom."""
    box = rail_box(name, 0)
    return box[1] if name == "VDD" else box[3]


def pin_boxes(result, names, size):
    """{net: rect} of each signal pin, in the channel.

    A pin keeps M1.b from every other net's Metal1, so across its height it shuts the channel
    to them over its width and M1.b and a strap's half width beside it. Each pin is placed,
    in the order given, where it shuts off the fewest other nets' contact columns and gate
    lines and lies nearest to its own net's columns; it is centred in height between the
    straps above and below it."""
    width, height = size
    margin = r.M1_SPACE // 2    # half M1.b from the cell side, for any neighbour
    reach = width // 2 + r.M1_SPACE + r.M1_W // 2
    own = {}
    for net, straps in result.straps.items():
        own.setdefault(net, []).extend((s[0] + s[2]) // 2 for s in straps)
    for net, lines in result.gates.items():
        own.setdefault(net, []).extend((g[0] + g[2]) // 2 for g in lines)
    columns = [(x, net, 2) for net, xs in own.items() if net not in RAILS for x in xs]
    boxes = {}
    for net in names:
        if net not in own:
            raise PlaceError(f"pin {net}: the net has no strap or gate line")
        centre = (min(own[net]) + max(own[net])) // 2
        candidates = []
        for x in range(margin + width // 2, result.width - margin - width // 2 + 1, r.HALF // 2):
            box = pin_box(result, net, x, size, boxes)
            if box is None:
                continue
            shut = sum(weight for cx, other, weight in columns if other != net and abs(cx - x) < reach)
            near = min(abs(x - cx) for cx in own[net])
            candidates.append((shut, near, abs(x - centre), x, box))
        if not candidates:
            raise PlaceError(f"pin {net}: no room for {width} x {height} nm in the channel")
        boxes[net] = min(candidates)[-1]
    return boxes


def pin_box(result, net, centre, size, placed):
    """The pin rect centred on x = centre between the straps of other nets above and below,
    or None where it does not fit or crowds a pin already placed."""
    width, height = size
    x0 = centre - width // 2
    x0 -= x0 % 5
    x1 = x0 + width
    lo, hi = n_bottom(), p_top()
    middle = (lo + hi) // 2
    for other, straps in result.straps.items():
        for s in straps:
            if other == net or s[2] + r.M1_SPACE <= x0 or s[0] - r.M1_SPACE >= x1:
                continue
            if s[3] < middle:
                lo = max(lo, s[3] + r.M1_SPACE)
            else:
                hi = min(hi, s[1] - r.M1_SPACE)
    if hi - lo < height:
        return None
    y0 = (lo + hi - height) // 2
    y0 -= y0 % 5
    for box in placed.values():
        if x0 < box[2] + r.M1_SPACE and box[0] < x1 + r.M1_SPACE:
            return None
    return (x0, y0, x1, y0 + height)
