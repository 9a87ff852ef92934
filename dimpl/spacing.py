"""`python -m dimpl spacing`: how far apart the sensitive drains of each pair of storage nodes lie.

A drain is a source or drain diffusion of a device, the device's Activ outside its gate, on a
storage node's net. It is n+ outside pSD (NMOS) and p+ inside pSD and NWell (PMOS). A drain is
sensitive when a particle can flip its node: n+ on a node at 1, p+ on a node at 0. The
levels come from [storage_levels] of cells/CELL/CELL.toml, where a node that holds about
VDD - Vtn, such as a p node of F-DICE, is at 1. The layout's nets get their schematic names
from klayout.db's NetlistComparer. The comparison is only a lookup here, and signoff's lvs is
the check of the layout against the CDL.
"""
import argparse
import hashlib
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from dimpl import cdl, project, tech
from dimpl.checks.layout import ReadError, read_cell

COMMAND = "python -m dimpl spacing"
LVS_HINT = "see signoff's lvs (signoff run signoff/dimpl.toml --only lvs)"
LEVELS_TABLE = "storage_levels"
TABLE_HEADER = ("| pair | stored bit | levels | sensitive drains | centre to centre um | edge to edge um "
                "| joined by |")


class SpacingError(Exception):
    """A cell that cannot be measured; the message names the cause."""


@dataclass
class Drain:
    node: str
    polarity: str            # "n+" or "p+"
    polygon: db.Polygon      # dbu
    centre: db.DPoint        # um, centre of the bounding box


@dataclass
class Row:
    pair: tuple
    bit: int
    levels: tuple
    sensitive: tuple         # sensitive drains of each node
    centre_um: float = None  # None when a node has no sensitive drain
    edge_um: float = None
    joined: str = None       # the device whose channel joins the two nodes


@dataclass
class Measured:
    cell: str
    gds: Path
    gds_sha256: str
    cdl: Path
    dbu: float
    nodes: list
    rows: list
    drains: list
    devices: list            # [(model, drain, gate, source)], schematic net names in lower case


def named(nodes):
    return ("storage node " if len(nodes) == 1 else "storage nodes ") + " ".join(nodes)


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def storage_levels(cell):
    """(nodes, {stored bit: {node: level}}) from cells/CELL/CELL.toml."""
    where = Path("cells") / cell / f"{cell}.toml"
    try:
        settings = project.cell_settings(cell)
    except project.ConfigError as error:
        raise SpacingError(str(error)) from None
    nodes = settings.get("storage_nodes")
    if not nodes or not all(isinstance(node, str) for node in nodes):
        raise SpacingError(f"{where} lists no storage_nodes")
    if len({node.lower() for node in nodes}) != len(nodes):
        raise SpacingError(f"{where} lists a storage node twice: {' '.join(nodes)}")
    table = settings.get(LEVELS_TABLE)
    if not table:
        raise SpacingError(f"{where} has no [{LEVELS_TABLE}] table (the level of each storage node "
                           f"in each stored bit)")
    levels = {}
    for bit, row in table.items():
        if bit not in ("0", "1") or not isinstance(row, dict):
            raise SpacingError(f"{where}: [{LEVELS_TABLE}] key {bit!r} is not a stored bit 0 or 1 "
                               f"holding a table")
        if set(row) != set(nodes):
            raise SpacingError(f"{where}: stored bit {bit} gives levels for {' '.join(sorted(row))}, "
                               f"not for the storage nodes {' '.join(nodes)}")
        bad = [node for node, level in row.items() if level not in (0, 1) or isinstance(level, bool)]
        if bad:
            raise SpacingError(f"{where}: stored bit {bit}: the level of {' '.join(bad)} is not 0 or 1")
        levels[int(bit)] = {node: row[node] for node in nodes}
    return list(nodes), dict(sorted(levels.items()))


def read_schematic(path, cell):
    # dimpl's reader goes first, since KLayout's only warns of a control statement that it ignores
    path = Path(path)
    try:
        cdl.schematic(path, cell)
    except cdl.CdlError as error:
        raise SpacingError(str(error)) from None
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader())
    except RuntimeError as error:
        raise SpacingError(f"unreadable CDL {path}: {error}") from None
    circuit = netlist.circuit_by_name(cell)
    if circuit is None:
        raise SpacingError(f"{path} has no .SUBCKT {cell}")
    return netlist, circuit


def optional_layer(l2n, layout, name, text=False):
    """An empty layer where the layout does not hold a layer that a cell may lack."""
    info = tech.layer_info(name)
    index = layout.find_layer(info.layer, info.datatype)
    if index is None:
        return l2n.make_text_layer(name) if text else l2n.make_layer(name)
    return l2n.make_text_layer(index, name) if text else l2n.make_layer(index, name)


def extract(layout, cell):
    """(LayoutToNetlist, n+ drains, p+ drains), after the kit's LVS derivations for MOS4."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    drawn = {name: l2n.make_layer(tech.find(layout, name), name) for name in
             ("Activ.drawing", "GatPoly.drawing", "pSD.drawing", "NWell.drawing", "Cont.drawing",
              "Metal1.drawing")}
    activ, poly, psd, nwell, cont, metal1 = drawn.values()
    metal1_text = l2n.make_text_layer(tech.find(layout, "Metal1.text"), "Metal1.text")
    via1 = optional_layer(l2n, layout, "Via1.drawing")
    metal2 = optional_layer(l2n, layout, "Metal2.drawing")
    metal2_text = optional_layer(l2n, layout, "Metal2.text", text=True)

    # diffusions, gates and ties
    pwell = db.Region(cell.bbox().enlarged(1000, 1000)) - nwell
    nactiv = activ - psd
    pactiv = activ & psd
    gate = activ & poly
    ngate = (gate & nactiv) - nwell
    pgate = gate & pactiv & nwell
    ndrain = (nactiv - nwell).interacting(ngate) - ngate
    pdrain = (pactiv & nwell).interacting(pgate) - pgate
    ntie = (nactiv & nwell) - poly
    ptie = (pactiv & pwell) - poly
    for region, name in ((pwell, "pwell"), (ngate, "ngate"), (pgate, "pgate"), (ndrain, "ndrain"),
                         (pdrain, "pdrain"), (ntie, "ntie"), (ptie, "ptie")):
        l2n.register(region, name)

    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_lv_nmos"),
                        {"SD": ndrain, "G": ngate, "P": poly, "W": pwell})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_lv_pmos"),
                        {"SD": pdrain, "G": pgate, "P": poly, "W": nwell})

    # connectivity
    for region in (ndrain, pdrain, ntie, ptie, poly, cont, metal1, via1, metal2, nwell, pwell):
        l2n.connect(region)
    for lower, upper in ((ndrain, cont), (pdrain, cont), (ntie, cont), (ptie, cont), (poly, cont),
                         (cont, metal1), (metal1, via1), (via1, metal2), (ntie, nwell), (ptie, pwell)):
        l2n.connect(lower, upper)
    l2n.connect(metal1, metal1_text)
    l2n.connect(metal2, metal2_text)
    l2n.extract_netlist()
    return l2n, ndrain, pdrain


def map_nets(layout_netlist, schematic, cell, nodes):
    """({storage node: layout net}, NetlistCrossReference, layout circuit), from NetlistComparer."""
    def schematic_nets():
        circuit = schematic.circuit_by_name(cell)
        return {net.name.lower(): net for net in circuit.each_net() if net.name}

    absent = [node for node in nodes if node.lower() not in schematic_nets()]
    if absent:
        raise SpacingError(f"{cell}: {named(absent)} of cells/{cell}/{cell}.toml not among the nets "
                           f"of the CDL")

    # parallel fingers combined on both sides, as the kit's LVS does
    for netlist in (layout_netlist, schematic):
        netlist.make_top_level_pins()
        netlist.combine_devices()
        netlist.purge()
    xref = db.NetlistCrossReference()
    db.NetlistComparer().compare(layout_netlist, schematic, xref)
    matched = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    pair = next((p for p in xref.each_circuit_pair()
                 if p.second() is not None and p.second().name.lower() == cell.lower()), None)
    if pair is None or pair.first() is None or pair.status() not in matched:
        status = "no layout circuit" if pair is None or pair.first() is None else pair.status()
        names = schematic_nets()
        unmatched = [node for node in nodes if node.lower() not in names
                     or xref.other_net_for(names[node.lower()]) is None]
        also = f"; {named(unmatched)} without a net in the layout" if unmatched else ""
        raise SpacingError(f"{cell}: the layout's nets do not match the CDL ({status}){also}; {LVS_HINT}")

    # The cross-reference hands out const objects, on which a circuit lists no device nets, so
    # the layout's own circuit and nets are looked up again by cluster id.
    circuit = layout_netlist.circuit_by_name(pair.first().name)
    found, guessed = {}, []
    statuses = {p.second().name.lower(): p for p in xref.each_net_pair(pair) if p.second() is not None}
    for node in nodes:
        net_pair = statuses.get(node.lower())
        if net_pair is None or net_pair.first() is None:
            raise SpacingError(f"{cell}: {named([node])} without a net in the layout; {LVS_HINT}")
        if net_pair.status() != db.NetlistCrossReference.Match:
            guessed.append(node)
        found[node] = circuit.net_by_cluster_id(net_pair.first().cluster_id)
    if guessed:
        # A symmetric circuit lets NetlistComparer pair nets by guess, and a guess can swap two
        # nodes of opposite levels.
        raise SpacingError(f"{cell}: NetlistComparer matched {named(guessed)} by guess among "
                           f"equivalent nets; label one of them in the layout on Metal1.text")
    return found, xref, circuit


def drains_of(l2n, net, node, ndrain, pdrain, dbu):
    found = []
    for polarity, layer in (("n+", ndrain), ("p+", pdrain)):
        for polygon in l2n.shapes_of_net(net, layer, True).merged().each():
            found.append(Drain(node, polarity, polygon, polygon.bbox().center().to_dtype(dbu)))
    return sorted(found, key=lambda d: (d.polarity, d.centre.x, d.centre.y))


def sensitive(drains, level):
    return [d for d in drains if d.polarity == ("n+" if level else "p+")]


def segment_distance(point, edge):
    """Distance in dbu from a point to a segment."""
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - ax) * dx + (point.y - ay) * dy) / length))
    return math.hypot(point.x - (ax + t * dx), point.y - (ay + t * dy))


def edge_distance(first, second):
    """Least distance in dbu between two polygons, 0 where they touch or overlap."""
    if not db.Region(first).interacting(db.Region(second)).is_empty():
        return 0.0
    return min(segment_distance(point, edge)
               for one, other in ((first, second), (second, first))
               for edge in one.each_edge() for point in (e.p1 for e in other.each_edge()))


def terminal_nets(device):
    kind = device.device_class()
    return [device.net_for_terminal(kind.terminal_id(name)) for name in ("D", "G", "S")]


def joining_device(circuit, xref, first, second):
    """The schematic name of a device whose source and drain are the two nets, or None."""
    for device in circuit.each_device():
        drain, _, source = terminal_nets(device)
        if drain is not None and source is not None and \
                {drain.cluster_id, source.cluster_id} == {first.cluster_id, second.cluster_id}:
            other = xref.other_device_for(device)
            # the SPICE reader drops the element letter from a device's name
            return f"M{other.name}" if other is not None else device.expanded_name()
    return None


def schematic_names(circuit, xref):
    """[(model, drain, gate, source)] of the layout's devices, nets by their schematic names."""
    def name(net):
        other = xref.other_net_for(net)
        return other.name.lower() if other is not None else f"layout net {net.expanded_name()}"

    return [(device.device_class().name.lower(), *(name(net) for net in terminal_nets(device)))
            for device in circuit.each_device()]


def measure(cell, gds, cdl_path):
    nodes, levels = storage_levels(cell)
    try:
        layout, top = read_cell(gds, cell)
        digest = sha256(gds)
        schematic, _ = read_schematic(cdl_path, cell)
        l2n, ndrain, pdrain = extract(layout, top)
    except (ReadError, tech.KitError) as error:
        raise SpacingError(str(error)) from None
    nets, xref, circuit = map_nets(l2n.netlist(), schematic, cell, nodes)
    drains = {node: drains_of(l2n, nets[node], node, ndrain, pdrain, layout.dbu) for node in nodes}

    rows = []
    for a, b in itertools.combinations(nodes, 2):
        joined = joining_device(circuit, xref, nets[a], nets[b])
        for bit, level in levels.items():
            first, second = sensitive(drains[a], level[a]), sensitive(drains[b], level[b])
            row = Row((a, b), bit, (level[a], level[b]), (len(first), len(second)), joined=joined)
            if first and second:
                row.centre_um = min(p.centre.distance(q.centre) for p in first for q in second)
                edge = min(edge_distance(p.polygon, q.polygon) for p in first for q in second)
                row.edge_um = edge * layout.dbu
            rows.append(row)
    return Measured(cell, Path(gds), digest, Path(cdl_path), layout.dbu, nodes, rows,
                    [d for node in nodes for d in drains[node]], schematic_names(circuit, xref))


def subcircuits(path):
    """{subcircuit name in lower case: [(model, drain, gate, source)]} of the kit MOS devices
    in a SPICE file, nets in lower case."""
    try:
        found = cdl.read(path, "extracted netlist")
    except cdl.CdlError as error:
        raise SpacingError(str(error)) from None
    return {name: [(element.model.lower(), *(net.lower() for net in element.nets[:3]))
                   for element in subcircuit.elements
                   if element.kind in "MX" and cdl.ANY_MOS.match(element.model)]
            for name, subcircuit in found.items()}


def neighbours(devices, node):
    """{(model, gate, far end)} of the devices with a source or drain on the node."""
    found = set()
    for model, drain, gate, source in devices:
        for near, far in ((drain, source), (source, drain)):
            if near == node:
                found.add((model, gate, far))
    return found


def check_extracted(netlists, measured):
    """The devices around each storage node agree with the netlist that signoff extracted and
    named through its own lvs, so both name the same nets."""
    path, theirs = extracted_devices(netlists, measured.cell)
    for node in measured.nodes:
        own, other = neighbours(measured.devices, node.lower()), neighbours(theirs, node.lower())
        if own != other:
            def listed(found):
                return "; ".join(" ".join(item) for item in sorted(found)) or "none"
            raise SpacingError(f"{measured.cell}: the devices on storage node {node} differ from {path}: "
                               f"here {listed(own)}, there {listed(other)}; {LVS_HINT}")


def bounded(rows):
    return [row for row in rows if row.joined is None and row.centre_um is not None]


def least(rows):
    return min(bounded(rows), key=lambda row: row.centre_um, default=None)


def um(value):
    return "none" if value is None else f"{value:.3f}"


def table_text(measured, command):
    cell = measured.cell
    lines = [
        f"Generated by `{command}`; rerun it to change this file.",
        "",
        f"# {cell}: spacing of the storage pairs",
        "",
        f"Layout {measured.gds} (sha256 {measured.gds_sha256}), schematic {measured.cdl}, levels "
        f"from cells/{cell}/{cell}.toml [{LEVELS_TABLE}].",
        "",
        "A sensitive drain is an n+ drain of a node at 1 or a p+ drain of a node at 0. The centre "
        "to centre distance is taken between the centres of the drains' bounding boxes, and the edge "
        "to edge distance between their polygons. Each is the least over the sensitive drains of "
        "the two nodes. A pair joined by one device's channel cannot be moved apart and is not "
        "bounded.",
        "",
        TABLE_HEADER,
        "|---|---|---|---|---|---|---|",
    ]
    for row in measured.rows:
        counts = ", ".join(f"{n} {'n+' if level else 'p+'}" for n, level in zip(row.sensitive, row.levels))
        lines.append(f"| {' '.join(row.pair)} | {row.bit} | {' '.join(map(str, row.levels))} | {counts} "
                     f"| {um(row.centre_um)} | {um(row.edge_um)} | {row.joined or 'none'} |")
    lines.append("")
    found = least(measured.rows)
    if found:
        lines.append(f"The least bounded pair is {' '.join(found.pair)} at stored bit {found.bit}, "
                     f"{found.centre_um:.3f} um centre to centre.")
    else:
        lines.append("No pair is bounded.")
    lines += ["", "## Drains", "",
              "| node | drain | centre x um | centre y um | box um |",
              "|---|---|---|---|---|"]
    for drain in measured.drains:
        box = drain.polygon.bbox().to_dtype(measured.dbu)
        lines.append(f"| {drain.node} | {drain.polarity} | {drain.centre.x:.3f} | {drain.centre.y:.3f} "
                     f"| x {box.left:.3f}..{box.right:.3f} y {box.bottom:.3f}..{box.top:.3f} |")
    return "\n".join(lines) + "\n"


def extracted_devices(netlists, cell):
    """(path, devices) of the cell in the first of the netlists that defines it."""
    for path in netlists:
        found = subcircuits(path)
        if cell.lower() in found:
            return path, found[cell.lower()]
    raise SpacingError(f"none of the netlists {' '.join(map(str, netlists))} holds a subcircuit {cell}")


def run(config, out, cells, netlists, command):
    results = []
    for cell in project.chosen(cells, config):
        measured = measure(cell, project.layout_path(cell, config), project.schematic_path(cell, config))
        if netlists:
            check_extracted(netlists, measured)
        results.append(measured)
    for measured in results:
        path = Path(out) / f"{measured.cell}.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(table_text(measured, command))
    found = [(row, measured.cell) for measured in results if (row := least(measured.rows))]
    if not found:
        raise SpacingError(f"no bounded pair in {' '.join(m.cell for m in results)}: every pair is "
                           f"joined by a device or lacks a sensitive drain")
    row, cell = min(found, key=lambda item: item[0].centre_um)
    print(f"least_pair_um = {row.centre_um:.3f}")
    print(f"# least pair: {cell} {' '.join(row.pair)}, stored bit {row.bit}, "
          f"{row.edge_um:.3f} um edge to edge")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="dimpl spacing", description=__doc__.split("\n")[0])
    parser.add_argument("--config", default=str(project.CONFIG))
    parser.add_argument("--out", default="build/spacing")
    parser.add_argument("--netlist", action="append",
                        help="an extracted netlist ($SIGNOFF_NETLIST, build/extracted/CELL.spice); "
                        "each cell's storage nodes must have the same devices around them in the "
                        "first given netlist that defines the cell, and a cell that none defines fails")
    parser.add_argument("cells", nargs="*", help="default: every cell of the configuration")
    args = parser.parse_args(argv)
    try:
        run(args.config, args.out, args.cells, args.netlist, " ".join([COMMAND, *argv]))
    except (SpacingError, project.ConfigError) as error:
        print(f"dimpl spacing: FAIL: {error}", file=sys.stderr)
        return 1
    return 0
