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
    block transistor MBi joins to x(i-1) while GATE=1, with a dummy MDi on pi."""
    if storage not in STORAGES:
        raise ValueError(f"latch storage {storage!r} is none of {', '.join(STORAGES)}")
    # The TDICE clock drivers also carry the block transistors, the dummies and longer wires.
    # Widths (NMOS, PMOS) of stage 1 and stage 2 of driver a, then of driver b.
    a1, a2, b1, b2 = {"DICE": ((500, 640), (500, 640), (500, 800), (500, 640)),
                      "TDICE": ((500, 1000), (500, 800), (500, 1040), (500, 800))}[storage]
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
        d[f"MD{i}"] = (f"p{i}", gn, f"p{i}", 500)
    return {name: Device(name, *nets) for name, nets in d.items()}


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
    # Each dummy's p node ends a diffusion, so the NMOS row breaks after MD0..MD3. Units of
    # one pull-down and the next block transistor (x3 and p0, x0 and p1, x1 and p2, x2 and p3)
    # alternate between the two stored bits' sensitive sets, and the stack over each unit
    # pulls up the next unit's x node. TG1 and TG2 each sit with one input-inverter finger
    # beside the unit they write.
    "TDICE": [
        (None, None), ("MPA1", "MNA1"), ("MPA2", "MNA2"),
        ("MPQ", "MNQ"), ("MP0A", "MN3"), ("MP0B", "MB0"), (None, "MD0"),
        ("MTP1", "MTN1"), ("MPI0", "MNI0"), (None, "MN0"), (None, "MC0"), ("MP1A", "MB1"), ("MP1B", "MD1"),
        (None, "MN1"), ("MP2A", "MB2"), ("MP2B", "MD2"),
        ("MTP2", "MTN2"), ("MPI1", "MNI1"), (None, "MN2"), (None, "MC2"), ("MP3A", "MB3"), ("MP3B", "MD3"),
        ("MPB1", "MNB1"), ("MPB2", "MNB2"), (None, None),
    ],
}

# TDICE has eight split gate columns, whose two gate contacts fill the channel. Dearer
# GatPoly keeps poly wires out of it, and cheaper Metal2 along the row lets the long nets
# (x3 from MB0 to MP3B, GATE from driver a to driver b) pass over it. At route.COST the
# negotiation does not settle.
PRICES = {"DICE": None, "TDICE": {("GatPoly", 1): 6.0, ("GatPoly", 2): 6.0, ("Metal2", 1): 4.0}}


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
