"""A small maze router for the wires inside a cell: Metal1 and Metal2 on a grid, Via1
between them, from terminal points (drain straps, gate contacts, pins) that the caller lays.

Every step keeps the kit's spacing rules (rules.py) to the fixed shapes; other nets' wires
may be crossed at a price, in negotiated-congestion rounds (A*, fixed tie-breaks), until
none are. The kit's DRC deck still judges the result.
"""
import heapq
import math
from dataclasses import dataclass, field

import numpy as np

from dimpl.pcells import rules as r

STEP = 130                      # grid step (nm), half a contact-to-gate distance
SPACE = {"Metal1": r.M1_SPACE, "Metal2": r.M2_SPACE, "Via1": r.V1_SPACE, "GatPoly": r.GAT_SPACE, "Cont": r.CNT_SPACE}
WIDTH = {"Metal1": r.M1_W, "Metal2": r.M2_W}
# Metal1 runs across (joining PMOS to NMOS), Metal2 along the row, as the kit's routing
# directions have them; a Via1 costs as much as a few steps.
COST = {("Metal1", "v"): 1.0, ("Metal1", "h"): 1.6, ("Metal2", "h"): 1.2, ("Metal2", "v"): 2.5,
        "via": 4.0, "turn": 0.3}
TRACE = False                   # print each round's crossings (for a look while drawing)
ROUNDS = 40                     # negotiation rounds before giving up (a count)


class RouteError(Exception):
    pass


class SmallPiece(RouteError):
    """A piece of metal under the least area that cannot grow; points: its grid points."""

    def __init__(self, message, points, net):
        super().__init__(message)
        self.points = points
        self.net = net


def box(x0, y0, x1, y1):
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


BUCKET = 1000     # x bucket of the shape index (nm)
REACH_X = 400     # a shape is filed in every bucket within this of it: more than any spacing


class Board:
    """Shapes by layer, each owned by a net (None for shapes that belong to no net)."""

    def __init__(self):
        self.shapes = {}
        self._arrays = {}

    def add(self, layer, rect, net):
        self.shapes.setdefault(layer, []).append((rect, net))
        self._arrays.pop(layer, None)

    def array(self, layer, near=None):
        """(rects, nets) of a layer; with near (a rect), only shapes in its x buckets."""
        if layer not in self._arrays:
            items = self.shapes.get(layer, [])
            buckets = {}
            for rect, net in items:
                for k in range((rect[0] - REACH_X) // BUCKET, (rect[2] + REACH_X) // BUCKET + 1):
                    buckets.setdefault(k, []).append((rect, net))
            self._arrays[layer] = {k: (np.array([s[0] for s in v], dtype=float).reshape(-1, 4), [s[1] for s in v])
                                   for k, v in buckets.items()}
        table = self._arrays[layer]
        keys = range(near[0] // BUCKET, near[2] // BUCKET + 1)
        found = [table[k] for k in keys if k in table]
        if not found:
            return np.zeros((0, 4)), []
        if len(found) == 1:
            return found[0]
        return np.vstack([f[0] for f in found]), [n for f in found for n in f[1]]

    def clear(self, layer, rect, net, space=None, against=None, same_net=False):
        """True if rect keeps `space` from every shape of another net on `against` (default: layer);
        with same_net, from every shape but an identical one."""
        rects, nets = self.array(against or layer, rect)
        if not len(rects):
            return True
        space = SPACE[layer] if space is None else space
        dx = np.maximum(0, np.maximum(rects[:, 0] - rect[2], rect[0] - rects[:, 2]))
        dy = np.maximum(0, np.maximum(rects[:, 1] - rect[3], rect[1] - rects[:, 3]))
        close = np.hypot(dx, dy) < space
        # Two Via1 of one net are one cut or V1.b apart: a near one would merge or crowd.
        same_net_counts = same_net or (layer == "Via1" and against is None)
        return not any(close[i] and (nets[i] != net or net is None or (same_net_counts and tuple(rects[i]) != tuple(rect)))
                       for i in np.flatnonzero(close))

    def conflicts(self, layer, rect, net):
        """Nets (other than net) whose shapes on layer come closer than the layer's spacing."""
        rects, nets = self.array(layer, rect)
        if not len(rects):
            return set()
        dx = np.maximum(0, np.maximum(rects[:, 0] - rect[2], rect[0] - rects[:, 2]))
        dy = np.maximum(0, np.maximum(rects[:, 1] - rect[3], rect[1] - rects[:, 3]))
        close = np.flatnonzero(np.hypot(dx, dy) < SPACE[layer])
        return {nets[i] for i in close if nets[i] != net}

    def remove_net(self, net):
        for layer in self.shapes:
            self.shapes[layer] = [item for item in self.shapes[layer] if item[1] != net]
        self._arrays = {}


@dataclass
class Pad:
    """One legal place for a gate contact: the shapes it adds, and its Metal1 point."""
    point: tuple
    shapes: list          # [(layer, rect)]
    shifted: bool = False  # jogged off its gate line


@dataclass
class Terminal:
    points: set = field(default_factory=set)   # Metal1 grid points of the net to reach


def wire(layer, a, b):
    """The rectangle of a straight wire between two grid points, with square ends."""
    h = WIDTH[layer] // 2
    return box(min(a[0], b[0]) - h, min(a[1], b[1]) - h, max(a[0], b[0]) + h, max(a[1], b[1]) + h)


def via_shapes(point):
    """Via1 with its Metal1 and Metal2 landings (V1.c/V1.c1, M2.c/M2.c1), vertical first."""
    x, y = point
    h = r.V1 // 2
    m1 = (h + r.M1_ENC_V1, h + r.M1_ENDCAP_V1)
    m2 = (h + r.M2_ENC_V1, h + r.M2_ENDCAP_V1)
    options = []
    for flip in (False, True):
        a1 = (m1[1], m1[0]) if flip else m1
        a2 = (m2[1], m2[0]) if flip else m2
        options.append([("Via1", box(x - h, y - h, x + h, y + h)),
                        ("Metal1", box(x - a1[0], y - a1[1], x + a1[0], y + a1[1])),
                        ("Metal2", box(x - a2[0], y - a2[1], x + a2[0], y + a2[1]))])
    return options


class Router:
    """Routes on a fixed board (hard obstacles) plus other nets' wires (soft: crossing one
    costs `present` now and the place's history later), as in negotiated-congestion routing."""

    def __init__(self, board, xs, ys):
        self.board = board
        self.xs, self.ys = list(xs), list(ys)
        self.laid = {}     # net -> list of (layer, rect) laid by routing
        self.wires = Board()
        self.present = 0.0
        self.history = {}
        self._moves = {}
        self.no_via = set()
        self._xi = {x: i for i, x in enumerate(self.xs)}
        self._yi = {y: j for j, y in enumerate(self.ys)}

    def legal(self, net, shapes):
        return all(self.board.clear(layer, rect, net) for layer, rect in shapes)

    def lay(self, net, shapes):
        """Wires are soft (others may cross them, at a price) until the routing settles."""
        for layer, rect in shapes:
            self.wires.add(layer, rect, net)
            self.laid.setdefault(net, []).append((layer, rect))

    def penalty(self, net, shapes, state):
        crossed = set()
        for layer, rect in shapes:
            if layer in ("Metal1", "Metal2", "Via1"):
                crossed |= self.wires.conflicts(layer, rect, net)
        return self.present * len(crossed) + self.history.get(state, 0.0)

    def moves(self, net, state):
        """The steps from state that the fixed shapes allow (the board is fixed while wires
        are routed, so this is worked out once per net and state)."""
        key = (net, state)
        if key not in self._moves:
            x, y, layer = state
            i, j = self._xi[x], self._yi[y]
            found = []
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                if 0 <= i + di < len(self.xs) and 0 <= j + dj < len(self.ys):
                    nxt = (self.xs[i + di], self.ys[j + dj])
                    shape = wire(layer, (x, y), nxt)
                    if self.board.clear(layer, shape, net):
                        found.append(((nxt[0], nxt[1], layer), COST[(layer, "h" if di else "v")], [(layer, shape)]))
            other = "Metal2" if layer == "Metal1" else "Metal1"
            for option in via_shapes((x, y)) if (x, y) not in self.no_via else ():
                if self.legal(net, option):
                    found.append(((x, y, other), COST["via"], option))
                    break
            self._moves[key] = found
        return self._moves[key]

    def neighbours(self, net, state):
        for state2, cost, shapes in self.moves(net, state):
            if shapes[0][0] == "Via1" and not self.wires.clear("Via1", shapes[0][1], net, same_net=True):
                continue
            yield state2, cost + self.penalty(net, shapes, state2), shapes

    def search(self, net, sources, targets):
        """A* from Metal1 points `sources` to any target point (Metal1). Returns (shapes, end)."""
        goal = set(targets)

        cheapest = min(c for k, c in COST.items() if isinstance(k, tuple))

        def h(state):
            return cheapest * min(abs(state[0] - t[0]) + abs(state[1] - t[1]) for t in goal) / STEP

        frontier, seen, count = [], {}, 0
        for p in sorted(sources):
            state = (p[0], p[1], "Metal1")
            heapq.heappush(frontier, (h(state), count, 0.0, state, None, None))
            count += 1
        came = {}
        while frontier:
            _, _, g, state, parent, shapes = heapq.heappop(frontier)
            if state in seen:
                continue
            seen[state] = g
            came[state] = (parent, shapes)
            if state[2] == "Metal1" and (state[0], state[1]) in goal:
                path, cur = [], state
                while came[cur][0] is not None:
                    path.extend(came[cur][1])
                    cur = came[cur][0]
                return path, (state[0], state[1])
            for nxt, cost, shapes in self.neighbours(net, state):
                if nxt not in seen:
                    turn = COST["turn"] if parent and (parent[0] != state[0]) != (state[0] != nxt[0]) else 0.0
                    heapq.heappush(frontier, (g + cost + turn + h(nxt), count, g + cost + turn, nxt, state, shapes))
                    count += 1
        return None, None

    def route_net(self, net, terminals):
        """Join the terminals of one net, nearest first, from the tree built so far."""
        tree = set(terminals[0].points)
        pending = list(terminals[1:])
        while pending:
            best = None
            for k, term in enumerate(pending):
                if not term.points:
                    raise RouteError(f"{net}: a terminal has no grid point")
                d = min(abs(a[0] - b[0]) + abs(a[1] - b[1]) for a in tree for b in term.points)
                if best is None or d < best[0]:
                    best = (d, k)
            term = pending.pop(best[1])
            path, end = self.search(net, tree, term.points)
            if path is None:
                raise RouteError(f"{net}: no way to a terminal")
            self.lay(net, path)
            tree |= self.points_of(path) | {end}
        return tree

    def points_of(self, shapes):
        """Metal1 grid points covered by laid Metal1 wires (to branch from)."""
        pts = set()
        for layer, (x0, y0, x1, y1) in shapes:
            if layer != "Metal1":
                continue
            for x in self.xs:
                if x0 <= x <= x1:
                    for y in self.ys:
                        if y0 <= y <= y1:
                            pts.add((x, y))
        return pts


def route(board, xs, ys, nets, no_via=(), warm=None, redo=None):
    """nets: {name: [Terminal]}. Returns {net: shapes}. Negotiated congestion: each round
    routes again the nets whose wires cross another's, at a growing price for crossing and
    a history on the places crossed, until none cross. `warm` starts from an earlier result,
    routing again only the nets in `redo` first."""
    router = Router(board, xs, ys)
    router.no_via = set(no_via)
    todo = list(nets)
    if warm:
        for name, shapes in warm.items():
            if name not in redo:
                router.lay(name, shapes)
        todo = [name for name in nets if name in redo]
    for round_ in range(ROUNDS):
        router.present = 0.5 * (1.6 ** round_)
        for name in todo:
            router.wires.remove_net(name)
            router.laid.pop(name, None)
            router.route_net(name, nets[name])
        crossed = crossings(router)
        # The crossing nets again; every fourth round all of them, so that a net that
        # boxes the others in moves too.
        todo = list(nets) if round_ % 4 == 3 else [name for name in nets if name in {n for n, _ in crossed}]
        if TRACE:
            print(f'round {round_}: {len(crossed)} crossings', sorted({n for n, _ in crossed}))
        if not crossed:
            return router.laid
        for name, state in crossed:
            router.history[state] = router.history.get(state, 0.0) + 1.0
    error = RouteError(f"wires still cross after {ROUNDS} rounds: " + ", ".join(sorted({n for n, _ in crossed})))
    error.partial = router.laid
    raise error


def crossings(router):
    """(net, grid state) of every wire shape that comes too close to another net's wire."""
    found = []
    for net, shapes in router.laid.items():
        for layer, rect in shapes:
            if layer in ("Metal1", "Metal2", "Via1") and router.wires.conflicts(layer, rect, net):
                cx, cy = (rect[0] + rect[2]) // 2, (rect[1] + rect[3]) // 2
                gx = min(router.xs, key=lambda x: abs(x - cx))
                gy = min(router.ys, key=lambda y: abs(y - cy))
                found.append((net, (gx, gy, layer if layer != "Via1" else "Metal1")))
    return found


def grid(lo, hi):
    return range(int(math.ceil(lo / STEP)) * STEP, hi + 1, STEP)
