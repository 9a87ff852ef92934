"""The cells: each family's devices and column order, and the build of a cell through the
placer, the router and the finish, each once."""
from dataclasses import dataclass

from dimpl.pcells import finish, place, route
from dimpl.pcells import rules as r
from dimpl.pcells.place import Column, Device

STORAGES = ("DICE", "TDICE")


@dataclass
class Cell:
    columns: list         # [Column], left to right
    pins: tuple           # signal pin nets, placed in this order
    prices: dict = None   # router prices that differ from route.COST


def latch_devices(storage):
    """{name: Device} of the D latch with the given storage, as its CDL lists them.

    Both storages share the input inverter, two clock drivers (one per transmission gate, so
    that one hit on an inner clock node opens one gate only), the transmission gates writing
    db into x0 and x2, the pull-downs of x0..x3 with the cut devices MC0 and MC2 that open
    them while x0 and x2 are written, and the output inverter (Q = !x0). DICE pulls xi up by
    one PMOS gated by x(i-1). TDICE pulls xi up by two PMOS in series gated by pi, which the
    block transistor MBi and its PMOS partner MBPi join to x(i-1) while GATE=1, with a dummy
    MDi on pi."""
    if storage not in STORAGES:
        raise ValueError(f"latch storage {storage!r} is none of {', '.join(STORAGES)}")
    # The TDICE clock drivers also carry the block transistors, their PMOS partners, the
    # dummies and longer wires. Widths (NMOS, PMOS) of stage 1 and stage 2 of driver a, then
    # of driver b.
    a1, a2, b1, b2 = {"DICE": ((500, 640), (500, 640), (500, 800), (500, 640)),
                      "TDICE": ((640, 1300), (500, 800), (640, 1300), (500, 800))}[storage]
    d = {
        "MNI0": ("db", "D", "VSS", 640), "MNI1": ("db", "D", "VSS", 640),
        "MPI0": ("db", "D", "VDD", 420), "MPI1": ("db", "D", "VDD", 420),
        "MNA1": ("gn0", "GATE", "VSS", a1[0]), "MPA1": ("gn0", "GATE", "VDD", a1[1]),
        "MNA2": ("gp0", "gn0", "VSS", a2[0]), "MPA2": ("gp0", "gn0", "VDD", a2[1]),
        "MNB1": ("gn2", "GATE", "VSS", b1[0]), "MPB1": ("gn2", "GATE", "VDD", b1[1]),
        "MNB2": ("gp2", "gn2", "VSS", b2[0]), "MPB2": ("gp2", "gn2", "VDD", b2[1]),
        "MTN1": ("x0", "gp0", "db", 640), "MTP1": ("x0", "gn0", "db", 420),
        "MTN2": ("x2", "gp2", "db", 640), "MTP2": ("x2", "gn2", "db", 420),
        "MN0": ("m0", "x1", "VSS", 640), "MN1": ("x1", "x2", "VSS", 640),
        "MN2": ("m2", "x3", "VSS", 640), "MN3": ("x3", "x0", "VSS", 640),
        "MC0": ("x0", "gn0", "m0", 640), "MC2": ("x2", "gn2", "m2", 640),
        "MNQ": ("Q", "x0", "VSS", 740), "MPQ": ("Q", "x0", "VDD", 1120),
    }
    for i in range(4):
        before = f"x{(i - 1) % 4}"
        if storage == "DICE":
            d[f"MP{i}"] = (f"x{i}", before, "VDD", 420)
            continue
        gn, gp = ("gn0", "gp0") if i < 2 else ("gn2", "gp2")
        d[f"MP{i}A"] = (f"u{i}", f"p{i}", "VDD", 420)
        d[f"MP{i}B"] = (f"x{i}", f"p{i}", f"u{i}", 420)
        d[f"MB{i}"] = (before, gp, f"p{i}", 500)
        d[f"MBP{i}"] = (before, gn, f"p{i}", 420)
        d[f"MD{i}"] = (f"p{i}", gn, f"p{i}", 500)
    for name, count in FINGERS[storage].items():
        drain, gate, source, width = d.pop(name)
        for finger in range(1, count + 1):
            d[f"{name}.{finger}"] = (drain, gate, source, width // count)
    return {name: Device(name, *nets) for name, nets in d.items()}


# Devices drawn in more than one finger, as the CDL's ng gives them; finger k of MPA1 is
# placed as MPA1.k. The TDICE stage-1 PMOS (1.30 um) is wider than the PMOS row (1.24 um).
FINGERS = {"DICE": {}, "TDICE": {"MPA1": 2, "MPB1": 2}}


# (PMOS, NMOS) columns, left to right. The empty end columns leave the channel free for the Q
# and D pins.
ORDERS = {
    # The closest storage pair is x0's p+ drain at MTP1 and x2's at MP2, 1.56 um apart; x0's
    # and x2's n+ drains lie 2.58 um apart (pair_spacing asks 1.5 um).
    "DICE": [
        (None, None), ("MPQ", "MNQ"), (None, "MN3"), ("MP3", None), (None, "MC2"), ("MP0", "MN2"),
        ("MPB2", "MNB2"), ("MTP2", "MTN2"), ("MP2", "MN1"), ("MP1", "MN0"), (None, "MC0"), ("MTP1", "MTN1"),
        ("MPA2", "MNA2"), ("MPA1", "MNA1"), ("MPB1", "MNB1"), ("MPI0", "MNI1"), ("MPI1", "MNI0"), (None, None),
    ],
    # Few orders of this cell route, and this one was found by a search that scored orders on
    # width, the length of the clock nets, the nets crossing each column and the length that
    # a p node runs beside D, db or GATE, which kick a floating p node in hold. Both first
    # clock stages stand in the middle beside the output inverter, so GATE is short, and each
    # driver's loads lie on its own side: MB0, MB1, MBP0, MBP1, MC0 and TG1 on the left, MB2,
    # MB3, MBP2, MBP3, MC2 and TG2 on the right. MBP1, MBP2 and MBP3 stand over their dummies
    # on one gn line and share x(i-1) with MTP1, MP1B and MTP2; MBP0's diffusion stands alone.
    # The input inverter is at the right end, beside the D pin.
    "TDICE": [
        (None, None), ("MP0A", "MD0"), ("MP0B", "MB0"), (None, "MN3"), ("MPA2", "MN0"), (None, "MC0"),
        ("MBP0", "MTN1"), ("MTP1", "MB1"), ("MBP1", "MD1"), ("MPQ", "MNA2"), ("MPA1.1", "MNQ"),
        ("MPA1.2", None), ("MPB1.2", "MNA1"), ("MPB1.1", "MNB1"), ("MP1A", None), ("MP1B", "MB2"),
        ("MBP2", "MD2"), ("MP2B", "MN1"), ("MP2A", "MN2"), ("MP3A", "MC2"), ("MP3B", "MTN2"), ("MBP3", "MD3"),
        ("MTP2", "MB3"), ("MPB2", "MNB2"), ("MPI0", "MNI1"), ("MPI1", "MNI0"), (None, None),
    ],
}

# TDICE has thirteen split gate columns, whose two gate contacts fill the channel. Dearer
# GatPoly keeps poly wires out of it, and cheaper Metal2 along the row and Via1 let the long
# nets (x1 and x3 across the middle, db from TG1 to the input inverter) pass over it. At
# route.COST the negotiation does not settle, and neither does it at GatPoly 6, at Metal2 1.5
# or 2.5 along the row or at Via1 12 with the other prices as here.
PRICES = {"DICE": None, "TDICE": {("GatPoly", 1): 7.0, ("GatPoly", 2): 7.0, ("Metal2", 1): 2.0, "via": 8.0}}


def latch(storage):
    """The D latch, transparent while GATE=1, with storage "DICE" or "TDICE"."""
    devices = latch_devices(storage)
    columns = [Column(devices[p] if p else None, devices[n] if n else None) for p, n in ORDERS[storage]]
    return Cell(columns, ("Q", "D", "GATE"), PRICES[storage])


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

    routed, _ = route.route(placed.width, route_rows(), fixed + rails, terminals, check, design.prices)
    merged = finish.tidy(routed, fixed, placed.width)
    finish.draw(cell, fixed, merged, routed, pins, placed.width)
    return placed


def route_rows():
    """(lowest, highest) y of a routing grid row: a Metal1 square keeps M1.e from the rails."""
    low = place.rail_edge("VSS") + r.M1_WIDE_SPACE + r.M1_W // 2
    high = place.rail_edge("VDD") - r.M1_WIDE_SPACE - r.M1_W // 2
    step = route.STEP_Y
    return -(-low // step) * step, high // step * step
