"""Routing inside a cell on a grid, in GatPoly, Metal1 and Metal2.

Every laid item is a rectangle centred on a grid point: a wire square on one layer, a gate
contact (GatPoly pad, Cont, Metal1 landing) or a Via1 with its two landings. Whether an item
of one net may stand near another net's item follows from the kit's spacing rules (rules.py)
as a table of grid offsets, worked out once, so that a search step reads arrays and never
measures shapes. Fixed shapes (Activ, gate lines, contacts and straps, rails and pins) are
hard obstacles. Other nets' items may be crowded at a price that grows each round, as in
PathFinder's negotiated congestion, until no two nets come too close and the finish can
tidy the result.

Metal2 is dear, above all along the row, so it is laid only where Metal1 and GatPoly cannot
pass, mostly as a short vertical piece over a Metal1 line.
"""
import heapq
import math
from dataclasses import dataclass, field

import numpy as np

from dimpl.pcells import rules as r

# Grid steps: x halves the contact-to-gate distance (rules.HALF), so every column lies on
# the grid; y is a quarter of the Metal1 pitch (M1.a + M1.b), so that lines of two nets run
# at that pitch along the row.
STEP = 130
STEP_Y = (r.M1_W + r.M1_SPACE) // 4
LAYERS = ("GatPoly", "Metal1", "Metal2")
SPACE = {"GatPoly": r.GAT_SPACE, "Metal1": r.M1_SPACE, "Metal2": r.M2_SPACE, "Cont": r.CNT_SPACE,
         "Via1": r.V1_SPACE}

# item shapes: (layer, half width, half height) around the grid point
_C, _V = r.CNT // 2, r.V1 // 2
SHAPES = {
    "poly": ("GatPoly", r.GAT_W // 2, r.GAT_W // 2),
    "pad": ("GatPoly", r.POLY_PAD // 2, r.POLY_PAD // 2),
    "cont": ("Cont", _C, _C),
    "m1": ("Metal1", r.M1_W // 2, r.M1_W // 2),
    "m1_cont_v": ("Metal1", _C, _C + r.M1_ENDCAP),
    "m1_cont_h": ("Metal1", _C + r.M1_ENDCAP, _C),
    "m1_via_v": ("Metal1", _V + r.M1_ENC_V1, _V + r.M1_ENDCAP_V1),
    "m1_via_h": ("Metal1", _V + r.M1_ENDCAP_V1, _V + r.M1_ENC_V1),
    "via": ("Via1", _V, _V),
    "m2": ("Metal2", r.M2_W // 2, r.M2_W // 2),
    "m2_via_v": ("Metal2", _V + r.M2_ENC_V1, _V + r.M2_ENDCAP_V1),
    "m2_via_h": ("Metal2", _V + r.M2_ENDCAP_V1, _V + r.M2_ENC_V1),
}
WIRE = {"GatPoly": "poly", "Metal1": "m1", "Metal2": "m2"}
CONTACTS = [("pad", "cont", "m1_cont_v"), ("pad", "cont", "m1_cont_h")]
VIAS = [("m1_via_v", "via", "m2_via_v"), ("m1_via_h", "via", "m2_via_h"),
        ("m1_via_v", "via", "m2_via_h"), ("m1_via_h", "via", "m2_via_v")]
CUTS = ("Cont", "Via1")        # cut layers keep their space within a net too

# Fixed shapes that an item on each layer keeps clear of: (fixed layer, space). Activ is no
# net's, so it counts for every net; so does a Cont, since Cnt.b holds within a net too.
FIXED_RULES = {
    "GatPoly": [("GatPoly", r.GAT_SPACE), ("Activ", r.GAT_TO_ACT)],
    "Cont": [("Cont", r.CNT_SPACE), ("Activ", r.CNT_POLY_TO_ACT)],
    "Metal1": [("Metal1", r.M1_SPACE)],
    "Metal2": [("Metal2", r.M2_SPACE)],
    "Via1": [],
}

# Price of 130 nm of wire along x (1) and along y (2), of a change of layer and of a bend.
# A step along y is STEP_Y long and priced in proportion.
COST = {("GatPoly", 1): 2.0, ("GatPoly", 2): 2.0, ("Metal1", 1): 1.0, ("Metal1", 2): 1.0,
        ("Metal2", 1): 12.0, ("Metal2", 2): 3.0, "contact": 4.0, "via": 12.0, "bend": 1.0}
ROUNDS = 120               # negotiation rounds before giving up (a count)
PRESENT = (0.5, 1.2)       # price of crowding another net: first round, growth per round
HISTORY = 2.0              # history added where an item crowded another net, each round
NEAR = 260                 # reach around a place that the finish cannot tidy


class RouteError(Exception):
    pass


def gap(a, b):
    """Euclidean distance between two rectangles, 0 where they touch or overlap."""
    dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    return math.hypot(dx, dy)


def rect(kind, x, y):
    _, hx, hy = SHAPES[kind]
    return (x - hx, y - hy, x + hx, y + hy)


def kernel(first, second):
    """Grid offsets at which an item `second` comes too close to an item `first` at 0, 0."""
    layer = SHAPES[first][0]
    space = SPACE[layer]
    a = rect(first, 0, 0)
    reach_x = int(math.ceil((SHAPES[first][1] + SHAPES[second][1] + space) / STEP)) + 1
    reach_y = int(math.ceil((SHAPES[first][2] + SHAPES[second][2] + space) / STEP_Y)) + 1
    found = []
    for i in range(-reach_x, reach_x + 1):
        for j in range(-reach_y, reach_y + 1):
            if gap(a, rect(second, i * STEP, j * STEP_Y)) < space:
                found.append((i, j))
    return found


def stamp(offsets):
    """((lowest i, lowest j), int array) of a kernel's offsets, for adding it by slices."""
    i0 = min(i for i, _ in offsets)
    j0 = min(j for _, j in offsets)
    block = np.zeros((max(i for i, _ in offsets) - i0 + 1, max(j for _, j in offsets) - j0 + 1), dtype=np.int32)
    for i, j in offsets:
        block[i - i0, j - j0] = 1
    return (i0, j0), block


@dataclass
class Net:
    name: str
    terminals: list                           # [set of state ids]
    boxes: list                               # [(layer, rect)] of each terminal, for messages
    items: list = field(default_factory=list)  # [(kind, i, j)]


class Grid:
    """The grid points, fixed obstacles and laid items of one cell."""

    def __init__(self, width, y_range, fixed, nets):
        self.xs = list(range(2 * STEP, width - 2 * STEP + 1, STEP))
        self.ys = list(range(y_range[0], y_range[1] + 1, STEP_Y))
        self.nx, self.ny = len(self.xs), len(self.ys)
        self.size = self.nx * self.ny
        self.nets = list(nets)
        self.index = {name: k for k, name in enumerate(self.nets)}
        self.by_layer = {}
        for kind, (layer, _, _) in SHAPES.items():
            self.by_layer.setdefault(layer, []).append(kind)
        self.kernels = {(a, b): kernel(a, b) for a in SHAPES for b in SHAPES if SHAPES[a][0] == SHAPES[b][0]}
        self.stamps = {key: stamp(offsets) for key, offsets in self.kernels.items()}
        self.blocked = self.fixed_blocks(fixed)
        self.press = {kind: np.zeros((self.nx, self.ny), dtype=np.int32) for kind in SHAPES}
        self.own = {name: {kind: np.zeros((self.nx, self.ny), dtype=np.int32) for kind in SHAPES}
                    for name in self.nets}
        self.history = {layer: np.zeros((self.nx, self.ny)) for layer in self.by_layer}

    def state(self, layer, i, j):
        return (LAYERS.index(layer) * self.nx + i) * self.ny + j

    def unpack(self, state):
        layer, rest = divmod(state, self.size)
        i, j = divmod(rest, self.ny)
        return layer, i, j

    def point(self, i, j):
        return self.xs[i], self.ys[j]

    def fixed_blocks(self, fixed):
        """{kind: bool array [net, i, j]}: where an item of that kind would crowd a fixed shape
        of another net, or of no net, or (cut layers) of any net."""
        X = np.array(self.xs)[:, None]
        Y = np.array(self.ys)[None, :]
        by_layer = {}
        for layer, box, net in fixed:
            by_layer.setdefault(layer, []).append((box, net))
        out = {}
        for kind, (layer, hx, hy) in SHAPES.items():
            total = np.zeros((self.nx, self.ny), dtype=np.int32)
            own = np.zeros((len(self.nets), self.nx, self.ny), dtype=np.int32)
            for other, space in FIXED_RULES[layer]:
                for box, net in by_layer.get(other, []):
                    dx = np.maximum(0, np.maximum(box[0] - (X + hx), (X - hx) - box[2]))
                    dy = np.maximum(0, np.maximum(box[1] - (Y + hy), (Y - hy) - box[3]))
                    close = np.hypot(dx, dy) < space
                    total += close
                    if other == layer and layer not in CUTS and net in self.index:
                        own[self.index[net]] += close
            blocked = (total[None, :, :] - own) > 0
            out[kind] = blocked
        # GatPoly squares on a net's own gate line add nothing to it, so they stay open
        h = r.GAT_W // 2
        for box, net in by_layer.get("GatPoly", []):
            if net not in self.index:
                continue
            inside = (X - h >= box[0]) & (X + h <= box[2]) & (Y - h >= box[1]) & (Y + h <= box[3])
            out["poly"][self.index[net]] &= ~inside
            # A square across the line's end only lengthens the line, so only the part
            # beyond the end is judged. Judged whole, the square would be too near the
            # gate's own Activ, and a line that ends between two grid rows could not be left.
            columns = np.nonzero((X[:, 0] - h >= box[0]) & (X[:, 0] + h <= box[2]))[0]
            rows = np.nonzero((Y[0] - h < box[3]) & (Y[0] + h > box[3]))[0]
            rows_below = np.nonzero((Y[0] + h > box[1]) & (Y[0] - h < box[1]))[0]
            for i in columns:
                x = self.xs[i]
                for j, beyond in [(j, (x - h, box[3], x + h, self.ys[j] + h)) for j in rows] + \
                                 [(j, (x - h, self.ys[j] - h, x + h, box[1])) for j in rows_below]:
                    clear = all(gap(beyond, other) >= r.GAT_TO_ACT for other, _ in by_layer.get("Activ", [])) and \
                        all(gap(beyond, other) >= r.GAT_SPACE for other, owner in by_layer.get("GatPoly", [])
                            if owner != net)
                    if clear:
                        out["poly"][self.index[net]][i, j] = False
        return out

    def points_in(self, box):
        return [(i, j) for i, x in enumerate(self.xs) if box[0] <= x <= box[2]
                for j, y in enumerate(self.ys) if box[1] <= y <= box[3]]

    def lay(self, net, kind, i, j, sign=1):
        """Add (sign 1) or take away (-1) an item's crowding of every kind on its layer."""
        for other in self.by_layer[SHAPES[kind][0]]:
            (i0, j0), block = self.stamps[(kind, other)]
            a0, b0 = i + i0, j + j0
            a1, b1 = a0 + block.shape[0], b0 + block.shape[1]
            ca0, cb0 = max(a0, 0), max(b0, 0)
            ca1, cb1 = min(a1, self.nx), min(b1, self.ny)
            if ca0 >= ca1 or cb0 >= cb1:
                continue
            part = block[ca0 - a0:ca1 - a0, cb0 - b0:cb1 - b0] * sign
            self.press[other][ca0:ca1, cb0:cb1] += part
            self.own[net][other][ca0:ca1, cb0:cb1] += part

    def conflicts(self, net, kind, i, j):
        """The number of other nets' items too close to an item of net."""
        return int(self.press[kind][i, j] - self.own[net][kind][i, j])


class Router:
    """Routes each net's terminals together, nearest first, on a Grid."""

    def __init__(self, grid, nets, check=None, prices=None):
        self.grid = grid
        self.nets = nets
        self.check = check
        self.present = 0.5
        self.prices = {**COST, **(prices or {})}

    def costs(self, name):
        """Flat per-kind price factors for one net, as in PathFinder: (1 + history) times
        (1 + present x the other nets' items too close), inf where blocked."""
        g = self.grid
        k = g.index[name]
        out = {}
        for kind, (layer, _, _) in SHAPES.items():
            other = g.press[kind] - g.own[name][kind]
            cost = (1.0 + g.history[layer]) * (1.0 + self.present * other)
            if layer in CUTS:
                # a cut of this net near another of its own cuts is no legal place
                near = g.own[name][kind] > 0
                cost = np.where(near, np.inf, cost)
            cost = np.where(g.blocked[kind][k], np.inf, cost)
            out[kind] = cost
        # each place's cheapest gate contact and Via1: its price and its kinds
        cuts = []
        for options, base in ((CONTACTS, self.prices["contact"]), (VIAS, self.prices["via"])):
            prices = np.stack([np.maximum.reduce([out[kind] for kind in parts]) for parts in options])
            best = prices.argmin(axis=0).ravel().tolist()
            cuts.append(((base * prices.min(axis=0)).ravel().tolist(), [options[b] for b in best]))
        flat = {kind: cost.ravel().tolist() for kind, cost in out.items()}
        return flat, cuts

    def search(self, sources, targets, cost):
        """Cheapest path (A*) from any source state to any target state. A bend costs
        the bend price, judged on the direction of the cheapest path found to each state (a
        state is not split by direction), so that straight runs win ties.
        Returns ([(move, state)], end) or None."""
        g = self.grid
        nx, ny, size = g.nx, g.ny, g.size
        prices, cuts = cost
        ti0 = min((s % size) // ny for s in targets)
        ti1 = max((s % size) // ny for s in targets)
        tj0 = min(s % ny for s in targets)
        tj1 = max(s % ny for s in targets)
        price = self.prices
        hx = min(price[(layer, 1)] for layer in LAYERS)
        hy = min(price[(layer, 2)] for layer in LAYERS) * STEP_Y / STEP
        wire = [prices[WIRE[layer]] for layer in LAYERS]
        kinds = [WIRE[layer] for layer in LAYERS]
        step = [(0.0, price[(layer, 1)], price[(layer, 2)] * STEP_Y / STEP) for layer in LAYERS]
        bend = price["bend"]
        top = len(LAYERS) - 1
        inf = math.inf
        push, pop = heapq.heappush, heapq.heappop
        frontier, best, came, heading = [], {}, {}, {}
        for s in sources:
            best[s] = 0.0
            came[s] = None
            heading[s] = 0
            i, j = divmod(s % size, ny)
            h = max(0, ti0 - i, i - ti1) * hx + max(0, tj0 - j, j - tj1) * hy
            push(frontier, (h, 0.0, s))
        while frontier:
            _, gcost, s = pop(frontier)
            if gcost > best[s]:
                continue
            if s in targets:
                path, key = [], s
                while came[key] is not None:
                    key, move = came[key]
                    path.append(move)
                return path, s
            layer, rest = divmod(s, size)
            i, j = divmod(rest, ny)
            base = layer * size
            costs = wire[layer]
            steps = step[layer]
            here = heading[s]
            for a, b, way in ((i + 1, j, 1), (i - 1, j, 1), (i, j + 1, 2), (i, j - 1, 2)):
                if 0 <= a < nx and 0 <= b < ny:
                    p = a * ny + b
                    c = costs[p]
                    if c == inf:
                        continue
                    total = gcost + steps[way] * c + (bend if here and here != way else 0.0)
                    nxt = base + p
                    if total < best.get(nxt, inf):
                        best[nxt] = total
                        came[nxt] = (s, ((kinds[layer], a, b), nxt))
                        heading[nxt] = way
                        h = max(0, ti0 - a, a - ti1) * hx + max(0, tj0 - b, b - tj1) * hy
                        push(frontier, (total + h, total, nxt))
            # GatPoly to Metal1 by a gate contact, Metal1 to Metal2 by Via1
            for other in (layer - 1, layer + 1):
                if other < 0 or other > top:
                    continue
                price, parts = cuts[min(layer, other)]
                c = price[rest]
                if c == inf:
                    continue
                total = gcost + c
                nxt = other * size + rest
                if total < best.get(nxt, inf):
                    best[nxt] = total
                    came[nxt] = (s, ((parts[rest], i, j), nxt))
                    heading[nxt] = 0
                    h = max(0, ti0 - i, i - ti1) * hx + max(0, tj0 - j, j - tj1) * hy
                    push(frontier, (total + h, total, nxt))
        return None

    def route_net(self, net):
        """Join the net's terminals: from the first, each search reaches the nearest of the
        others, whose points then join the tree."""
        g = self.grid
        cost = self.costs(net.name)
        pending = [set(t) for t in net.terminals]
        tree = set(pending.pop(0))
        while pending:
            found = self.search(tree, set().union(*pending), cost)
            if found is None:
                left = [box for t, box in zip(net.terminals, net.boxes) if set(t) & set().union(*pending)]
                raise RouteError(f"{net.name}: no way from {describe(net.boxes[0])} to "
                                 + ", ".join(describe(b) for b in left))
            path, end = found
            cut = False
            for (kinds, i, j), state in path:
                for kind in (kinds if isinstance(kinds, tuple) else (kinds,)):
                    net.items.append((kind, i, j))
                    g.lay(net.name, kind, i, j)
                    cut = cut or SHAPES[kind][0] in CUTS
                tree.add(state)
            tree |= pending.pop(next(k for k, t in enumerate(pending) if end in t))
            if cut:
                cost = self.costs(net.name)

    def rip(self, net):
        for kind, i, j in net.items:
            self.grid.lay(net.name, kind, i, j, -1)
        net.items = []

    def around(self, net, layer, box):
        """(net, layer, i, j) of the items of every net near a place that the finish cannot
        tidy, and of the net itself, so that they are priced there and routed again."""
        g = self.grid
        near = (box[0] - NEAR, box[1] - NEAR, box[2] + NEAR, box[3] + NEAR)
        found = []
        for other in self.nets:
            for kind, i, j in other.items:
                x, y = g.point(i, j)
                if SHAPES[kind][0] == layer and near[0] <= x <= near[2] and near[1] <= y <= near[3]:
                    found.append((other.name, layer, i, j))
        if not any(name == net for name, _, _, _ in found):
            found += [(net, layer, i, j) for i, j in g.points_in(near)]
        return found

    def crossings(self):
        """(net, layer, i, j) of every item that crowds another net's."""
        found = []
        for net in self.nets:
            for kind, i, j in net.items:
                if self.grid.conflicts(net.name, kind, i, j) > 0:
                    found.append((net.name, SHAPES[kind][0], i, j))
        return found

    def run(self):
        """Negotiation rounds, shortest nets first; returns the number of rounds taken."""
        order = sorted(self.nets, key=lambda n: (span(self.grid, n), n.name))
        todo = {n.name for n in order}
        for round_ in range(ROUNDS):
            self.present = PRESENT[0] * PRESENT[1] ** round_
            for net in order:
                if net.name in todo:
                    self.rip(net)
                    self.route_net(net)
            crossed = self.crossings()
            untidy = None
            if not crossed:
                untidy = self.check(laid(self.grid, self.nets)) if self.check else None
                if untidy is None:
                    return round_ + 1
                crossed = self.around(*untidy)
            for name, layer, i, j in crossed:
                self.grid.history[layer][i, j] += HISTORY
            todo = {name for name, _, _, _ in crossed}
        if untidy:
            net, layer, box = untidy
            raise RouteError(f"after {ROUNDS} rounds the finish still cannot tidy {net}'s {layer} near "
                             f"{describe((layer, box))}")
        raise RouteError(f"wires still cross after {ROUNDS} rounds: {', '.join(sorted(todo))}")


def describe(terminal):
    layer, (x0, y0, x1, y1) = terminal
    return f"{layer} x {x0 / 1000:.3f}..{x1 / 1000:.3f} y {y0 / 1000:.3f}..{y1 / 1000:.3f} um"


def span(grid, net):
    points = [grid.unpack(s)[1] for t in net.terminals for s in t]
    return max(points) - min(points)


def route(width, y_range, fixed, terminals, check=None, prices=None):
    """Route every net. fixed: [(layer, rect, net)]; terminals: {net: [(layer, rect)]}, each
    rect one terminal (a strap, a pin, a gate line). check, if given, judges a result that no
    longer crowds: None, or (net, layer, rect) of a place that must change. prices, if given,
    replaces entries of COST for this cell. Returns ({net: [(layer, rect)]}, rounds)."""
    names = sorted(terminals)
    grid = Grid(width, y_range, fixed, names)
    nets = []
    for name in names:
        states = []
        for layer, box in terminals[name]:
            points = grid.points_in(box)
            kind = WIRE[layer]
            k = grid.index[name]
            open_points = [grid.state(layer, i, j) for i, j in points if not grid.blocked[kind][k][i, j]]
            if not open_points:
                raise RouteError(f"{name}: a {layer} terminal at {box} has no open grid point")
            states.append(open_points)
        nets.append(Net(name, states, terminals[name]))
    router = Router(grid, nets, check, prices)
    try:
        rounds = router.run()
    except RouteError as error:
        error.partial = laid(grid, nets)
        raise
    return laid(grid, nets), rounds


def laid(grid, nets):
    """{net: [(layer, rect)]} of every item laid."""
    shapes = {}
    for net in nets:
        for kind, i, j in net.items:
            x, y = grid.point(i, j)
            shapes.setdefault(net.name, []).append((SHAPES[kind][0], rect(kind, x, y)))
    return shapes
