"""The cells: each family's devices and column order, and the build of a cell through the
placer, the router and the finish, each once."""
from dataclasses import dataclass

from dimpl.pcells import finish, place, route
from dimpl.pcells import rules as r
from dimpl.pcells.place import Column, Device


@dataclass
class Cell:
    columns: list     # [Column], left to right
    pins: tuple       # signal pin nets, placed in this order


def latch(storage):
    """The D latch, transparent while GATE=1. Storage "DICE": two transmission gates, each
    with its own clock driver (one hit on an inner clock node opens one gate only), a DICE
    core whose written nodes x0 and x2 are cut from their pull-downs while written, an input
    inverter and an output inverter (Q = !x0)."""
    if storage != "DICE":
        raise ValueError(f"latch storage {storage!r} is not drawn yet")
    d = {
        "MNI0": ("db", "D", "VSS", 640), "MNI1": ("db", "D", "VSS", 640),
        "MPI0": ("db", "D", "VDD", 420), "MPI1": ("db", "D", "VDD", 420),
        "MNA1": ("gn0", "GATE", "VSS", 500), "MPA1": ("gn0", "GATE", "VDD", 640),
        "MNA2": ("gp0", "gn0", "VSS", 500), "MPA2": ("gp0", "gn0", "VDD", 640),
        "MNB1": ("gn2", "GATE", "VSS", 500), "MPB1": ("gn2", "GATE", "VDD", 800),
        "MNB2": ("gp2", "gn2", "VSS", 500), "MPB2": ("gp2", "gn2", "VDD", 640),
        "MTN1": ("x0", "gp0", "db", 640), "MTP1": ("x0", "gn0", "db", 420),
        "MTN2": ("x2", "gp2", "db", 640), "MTP2": ("x2", "gn2", "db", 420),
        "MP0": ("x0", "x3", "VDD", 420), "MP1": ("x1", "x0", "VDD", 420),
        "MP2": ("x2", "x1", "VDD", 420), "MP3": ("x3", "x2", "VDD", 420),
        "MN0": ("m0", "x1", "VSS", 640), "MN1": ("x1", "x2", "VSS", 640),
        "MN2": ("m2", "x3", "VSS", 640), "MN3": ("x3", "x0", "VSS", 640),
        "MC0": ("x0", "gn0", "m0", 640), "MC2": ("x2", "gn2", "m2", 640),
        "MNQ": ("Q", "x0", "VSS", 740), "MPQ": ("Q", "x0", "VDD", 1120),
    }
    devices = {name: Device(name, *nets) for name, nets in d.items()}
    # (PMOS, NMOS) columns, left to right. The empty end columns leave the channel free for
    # the Q and D pins. The closest storage pair is x0's p+ drain at MTP1 and x2's at MP2,
    # 1.56 um apart; x0's and x2's n+ drains lie 2.58 um apart (pair_spacing asks 1.5 um).
    order = [
        (None, None), ("MPQ", "MNQ"), (None, "MN3"), ("MP3", None), (None, "MC2"), ("MP0", "MN2"),
        ("MPB2", "MNB2"), ("MTP2", "MTN2"), ("MP2", "MN1"), ("MP1", "MN0"), (None, "MC0"), ("MTP1", "MTN1"),
        ("MPA2", "MNA2"), ("MPA1", "MNA1"), ("MPB1", "MNB1"), ("MPI0", "MNI1"), ("MPI1", "MNI0"), (None, None),
    ]
    columns = [Column(devices[p] if p else None, devices[n] if n else None) for p, n in order]
    return Cell(columns, ("Q", "D", "GATE"))


def build(cell, design, pin_size):
    """Draw a Cell into a klayout cell and return its Placement. The pins are placed with
    the devices; routing ends when no two nets crowd each other and the finish can tidy
    every net (its check); the finish then tidies and draws."""
    placed = place.place(design.columns)
    pins = place.pin_boxes(placed, design.pins, pin_size)
    fixed = list(placed.shapes)
    terminals = {}
    for net, straps in placed.straps.items():
        if net not in place.RAILS:
            terminals.setdefault(net, []).extend(("Metal1", s) for s in straps)
    for net, lines in placed.gates.items():
        terminals.setdefault(net, []).extend(("GatPoly", line) for line in lines)
    for net, box in pins.items():
        fixed.append(("Metal1", box, net))
        fixed.append(("Metal2", box, None))
        terminals.setdefault(net, []).append(("Metal1", box))
    terminals = {net: t for net, t in terminals.items() if len(t) > 1}
    rails = [("Metal1", place.rail_box(name, placed.width), name) for name in place.RAILS]

    def check(laid):
        try:
            finish.tidy(laid, fixed, placed.width)
        except finish.FinishError as error:
            return error.net, error.layer, error.box
        return None

    routed, _ = route.route(placed.width, route_rows(), fixed + rails, terminals, check)
    merged = finish.tidy(routed, fixed, placed.width)
    finish.draw(cell, fixed, merged, routed, pins, placed.width)
    return placed


def route_rows():
    """(lowest, highest) y of a routing grid row: a Metal1 square keeps M1.e from the rails."""
    low = place.rail_edge("VSS") + r.M1_WIDE_SPACE + r.M1_W // 2
    high = place.rail_edge("VDD") - r.M1_WIDE_SPACE - r.M1_W // 2
    step = route.STEP_Y
    return -(-low // step) * step, high // step * step
