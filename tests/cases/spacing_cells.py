"""Small cells of two to four transistors for the tests of `python -m dimpl spacing`.

A case is written into a folder as the project lays it out: gds/CELL.gds, cdl/CELL.cdl,
cells/CELL/CELL.toml and dimpl.toml, whose [library] points at the first two. Each device
stands in a column of its own: an Activ box with the source on the left and the drain on the
right of a vertical GatPoly gate. Each terminal has one contact and a Metal1 strip up (NMOS)
or down (PMOS) to its net's Metal2 track between the rows. Coordinates are in um.
"""
import json
from dataclasses import dataclass, field

import klayout.db as db

from dimpl import tech

SIDE_UM = 0.365                # source or drain piece, along x
GATE_L_UM = 0.13
ACTIV_UM = 2 * SIDE_UM + GATE_L_UM
NMOS_Y_UM = 0.40               # bottom of the NMOS Activ
PMOS_Y_UM = 6.00               # bottom of the PMOS Activ
TRACK_Y_UM = 2.20              # bottom of the first Metal2 track
TRACK_PITCH_UM = 0.40
TRACK_UM = 0.20
STRIP_UM = 0.20                # Metal1 strip from a contact to its track
CONT_UM = 0.16
VIA_UM = 0.19
ENDCAP_UM = 0.18
PAD_UM = 0.36                  # GatPoly pad of the gate contact
PAD_GAP_UM = 0.25              # from the Activ to the pad
PSD_OVER_UM = 0.10
NWELL_Y_UM = (5.70, 7.60)
COLUMN_UM = 1.00               # least distance between the left edges of two columns
MODELS = {"NMOS": ("sg13_lv_nmos", "VSS"), "PMOS": ("sg13_lv_pmos", "VDD")}


@dataclass
class Device:
    name: str                  # as in the CDL, M first
    kind: str                  # "NMOS" or "PMOS"
    drain: str
    gate: str
    source: str
    x_um: float                # left edge of the Activ
    w_um: float = 0.50

    def bottom_um(self):
        return NMOS_Y_UM if self.kind == "NMOS" else PMOS_Y_UM

    def drain_box(self):
        y = self.bottom_um()
        return (self.x_um + SIDE_UM + GATE_L_UM, y, self.x_um + ACTIV_UM, y + self.w_um)


@dataclass
class Case:
    name: str
    devices: list
    ports: list                          # CDL ports; each is labelled in the layout
    storage: list                        # storage_nodes of the cell description
    levels: dict = None                  # {stored bit: {node: level}}; None writes no table
    taps: tuple = (0.0, 0.0)             # x of the substrate tie and of the well tie
    missing_contact: tuple = None        # (device name, "drain" | "gate" | "source")
    labels: list = field(default_factory=list)  # inner nets labelled in the layout
    label_layer: str = "Metal1.text"     # of the inner nets' labels; Metal2.text is placed on the track
    schematic: list = None               # the CDL's devices where they differ from the drawn ones
    extra: list = field(default_factory=list)   # more CDL lines


def box(coords):
    return db.DBox(*coords)


def centre(coords):
    return ((coords[0] + coords[2]) / 2, (coords[1] + coords[3]) / 2)


def terminals(device):
    """(terminal, net, contact centre) of a device."""
    y = device.bottom_um()
    middle = y + device.w_um / 2
    if device.kind == "NMOS":
        pad_y = y + device.w_um + PAD_GAP_UM + PAD_UM / 2
    else:
        pad_y = y - PAD_GAP_UM - PAD_UM / 2
    return [("source", device.source, (device.x_um + SIDE_UM / 2, middle)),
            ("gate", device.gate, (device.x_um + ACTIV_UM / 2, pad_y)),
            ("drain", device.drain, (device.x_um + ACTIV_UM - SIDE_UM / 2, middle))]


def check_columns(case):
    """Each device and tie stands in a column of its own, so no two Metal1 strips meet."""
    edges = sorted([d.x_um for d in case.devices] + list(case.taps))
    for left, right in zip(edges, edges[1:]):
        if right - left < COLUMN_UM:
            raise ValueError(f"the columns at {left} and {right} um overlap")


def shapes(case):
    """[(layer name, DBox or DText)] of the case."""
    check_columns(case)
    nets = sorted({net for d in case.devices for _, net, _ in terminals(d)} | {"VDD", "VSS"})
    track = {net: TRACK_Y_UM + TRACK_PITCH_UM * k for k, net in enumerate(nets)}
    drawn, reach = [], {net: [] for net in nets}

    def strip(net, x, y, up):
        top = track[net] + TRACK_UM
        low, high = (y, top) if up else (track[net], y)
        drawn.append(("Metal1.drawing", box((x - STRIP_UM / 2, low, x + STRIP_UM / 2, high))))
        half = VIA_UM / 2
        middle = track[net] + TRACK_UM / 2
        drawn.append(("Via1.drawing", box((x - half, middle - half, x + half, middle + half))))
        reach[net].append((x, (y + track[net]) / 2))

    def contact(x, y):
        half = CONT_UM / 2
        drawn.append(("Cont.drawing", box((x - half, y - half, x + half, y + half))))

    for device in case.devices:
        y = device.bottom_um()
        activ = (device.x_um, y, device.x_um + ACTIV_UM, y + device.w_um)
        drawn.append(("Activ.drawing", box(activ)))
        gate_x = device.x_um + SIDE_UM
        pad_y = terminals(device)[1][2][1]
        pad = (gate_x + GATE_L_UM / 2 - PAD_UM / 2, pad_y - PAD_UM / 2,
               gate_x + GATE_L_UM / 2 + PAD_UM / 2, pad_y + PAD_UM / 2)
        low = min(y - ENDCAP_UM, pad[1])
        high = max(y + device.w_um + ENDCAP_UM, pad[3])
        drawn.append(("GatPoly.drawing", box((gate_x, low, gate_x + GATE_L_UM, high))))
        drawn.append(("GatPoly.drawing", box(pad)))
        if device.kind == "PMOS":
            drawn.append(("pSD.drawing", box((activ[0] - PSD_OVER_UM, activ[1] - PSD_OVER_UM,
                                              activ[2] + PSD_OVER_UM, activ[3] + PSD_OVER_UM))))
        for terminal, net, (x, cy) in terminals(device):
            if case.missing_contact != (device.name, terminal):
                contact(x, cy)
            strip(net, x, cy, device.kind == "NMOS")

    # substrate tie to VSS, well tie to VDD
    substrate_x, well_x = case.taps
    for x, y, net, up in ((substrate_x, NMOS_Y_UM, "VSS", True), (well_x, PMOS_Y_UM, "VDD", False)):
        tie = (x, y, x + PAD_UM, y + PAD_UM)
        drawn.append(("Activ.drawing", box(tie)))
        if net == "VSS":
            drawn.append(("pSD.drawing", box((tie[0] - PSD_OVER_UM, tie[1] - PSD_OVER_UM,
                                              tie[2] + PSD_OVER_UM, tie[3] + PSD_OVER_UM))))
        contact(*centre(tie))
        strip(net, centre(tie)[0], centre(tie)[1], up)

    xs = [x for places in reach.values() for x, _ in places]
    left, right = min(xs) - 0.5, max(xs) + 0.5
    drawn.append(("NWell.drawing", box((left, NWELL_Y_UM[0], right, NWELL_Y_UM[1]))))
    for net, places in reach.items():
        if places:
            low, high = min(x for x, _ in places), max(x for x, _ in places)
            drawn.append(("Metal2.drawing", box((low - STRIP_UM, track[net], high + STRIP_UM,
                                                 track[net] + TRACK_UM))))
    for port in case.ports:
        x, y = reach[port][0]
        drawn.append(("Metal1.text", db.DText(port, db.DTrans(x, y))))
    for net in case.labels:
        x, y = reach[net][0]
        if case.label_layer == "Metal2.text":
            y = track[net] + TRACK_UM / 2
        drawn.append((case.label_layer, db.DText(net, db.DTrans(x, y))))
    return drawn


def write_gds(path, case):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case.name)
    for layer, shape in shapes(case):
        top.shapes(tech.make(layout, layer)).insert(shape)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def cdl_text(case):
    lines = [f"* {case.name}: a test case of tests/test_spacing.py",
             f".SUBCKT {case.name} {' '.join(case.ports)}"]
    for d in case.devices if case.schematic is None else case.schematic:
        model, bulk = MODELS[d.kind]
        lines.append(f"{d.name} {d.drain} {d.gate} {d.source} {bulk} {model} "
                     f"m=1 w={d.w_um:.2f}u l={GATE_L_UM:.2f}u ng=1")
    lines += case.extra + [".ENDS"]
    return "\n".join(lines) + "\n"


def extracted_text(case, swap=()):
    """The case as signoff's extraction writes a cell: X lines, schematic net names; swap
    exchanges two net names."""
    rename = dict(zip(swap, reversed(swap)))
    lines = [f"* {case.name}, extracted", f".subckt {case.name} {' '.join(case.ports)}"]
    for number, d in enumerate(case.devices):
        model, bulk = MODELS[d.kind]
        nets = [rename.get(n, n) for n in (d.drain, d.gate, d.source)]
        lines.append(f"X{number} {' '.join(nets)} {bulk} {model} "
                     f"w={d.w_um:.2f}u l={GATE_L_UM:.2f}u")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def description_text(case):
    """A latch description as dimpl/project.py checks it; the spacing reads its storage nodes
    and levels only."""
    kinds = {"VDD": "power", "VSS": "ground"}
    pins = ", ".join(f'{port} = "{kinds.get(port, "input")}"' for port in case.ports)
    lines = ['family = "latch"', 'function = "D"', 'enable = "GATE"', f"pins = {{ {pins} }}",
             f"storage_nodes = {json.dumps(case.storage)}",
             "", "[layout]", 'storage = "DICE"',
             "", "[reference]", 'cell = "sg13g2_dlhq_1"', "area_um2 = 30.8448"]
    if case.levels is not None:
        lines += ["", "[storage_levels]"]
        for bit, levels in case.levels.items():
            inner = ", ".join(f"{node} = {level}" for node, level in levels.items())
            lines.append(f"{bit} = {{ {inner} }}")
    return "\n".join(lines) + "\n"


def write_case(root, *cases):
    """The cases' views under root; returns the configuration's path. Run the command from root."""
    for case in cases:
        write_gds(root / "gds" / f"{case.name}.gds", case)
        (root / "cdl").mkdir(parents=True, exist_ok=True)
        (root / "cdl" / f"{case.name}.cdl").write_text(cdl_text(case))
        description = root / "cells" / case.name / f"{case.name}.toml"
        description.parent.mkdir(parents=True, exist_ok=True)
        description.write_text(description_text(case))
    config = root / "dimpl.toml"
    config.write_text("[library]\n"
                      f"cells = {json.dumps([case.name for case in cases])}\n"
                      f"layout = {json.dumps(str(root / 'gds' / '{cell}.gds'))}\n"
                      f"schematic = {json.dumps(str(root / 'cdl' / '{cell}.cdl'))}\n")
    return config


def inverter_pair(name="spacing_pair", label_x=True, missing_contact=None, levels=True,
                  mp1_w_um=0.80):
    """Two inverters in a loop, x = !y. MP1 is wider than the others, so its drain's centre is
    not where its corner would put it. With MP1 as wide as MP2 and no label on x, the two nodes
    are equivalent."""
    devices = [Device("MN1", "NMOS", "y", "x", "VSS", 1.0),
               Device("MP1", "PMOS", "y", "x", "VDD", 3.0, mp1_w_um),
               Device("MN2", "NMOS", "x", "y", "VSS", 5.0),
               Device("MP2", "PMOS", "x", "y", "VDD", 7.0)]
    return Case(name, devices, ["VDD", "VSS"], ["x", "y"],
                {0: {"x": 1, "y": 0}, 1: {"x": 0, "y": 1}} if levels else None,
                taps=(9.0, 11.0), missing_contact=missing_contact, labels=["x"] if label_x else [])


def three_nodes(name="spacing_three", b_x_um=3.0, c_x_um=10.0):
    """Nodes a and b on NMOS drains at 1 and node c on a PMOS drain at 0. All three are ports."""
    devices = [Device("MNA", "NMOS", "a", "g", "VSS", 1.0),
               Device("MNB", "NMOS", "b", "g", "VSS", b_x_um),
               Device("MPC", "PMOS", "c", "g", "VDD", c_x_um)]
    right = max(b_x_um, c_x_um)
    return Case(name, devices, ["a", "b", "c", "g", "VDD", "VSS"], ["a", "b", "c"],
                {0: {"a": 1, "b": 1, "c": 0}}, taps=(right + 2.0, right + 4.0))


def two_drains(name="spacing_drains", b_x_um=3.0):
    """Node a on two NMOS drains, node b on one and node c on a PMOS drain. All three are ports."""
    devices = [Device("MNA1", "NMOS", "a", "g", "VSS", 1.0),
               Device("MNA2", "NMOS", "a", "g", "VSS", 9.0),
               Device("MNB", "NMOS", "b", "g", "VSS", b_x_um),
               Device("MPC", "PMOS", "c", "g", "VDD", 12.0)]
    return Case(name, devices, ["a", "b", "c", "g", "VDD", "VSS"], ["a", "b", "c"],
                {0: {"a": 1, "b": 1, "c": 0}}, taps=(14.0, 16.0))


def joined_pair(name="spacing_joined", storage=("x", "p", "y")):
    """MT's channel joins x and p. MN drives y from x, MP drives x from y."""
    devices = [Device("MT", "NMOS", "p", "g", "x", 1.0),
               Device("MN", "NMOS", "y", "x", "VSS", 4.0),
               Device("MP", "PMOS", "x", "y", "VDD", 6.0)]
    levels = {0: {"x": 1, "p": 1, "y": 0}, 1: {"x": 0, "p": 1, "y": 1}}
    return Case(name, devices, ["g", "VDD", "VSS"], list(storage),
                {bit: {node: row[node] for node in storage} for bit, row in levels.items()},
                taps=(8.0, 10.0))
