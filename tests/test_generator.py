"""The layout generator's parts (dimpl/pcells: place, route, finish), the latch's layout source
against its schematic, and the figures that `dimpl build` prints."""
import re
from pathlib import Path

import klayout.db as db
import pytest

from dimpl import build, cdl, project, spacing
from dimpl import template as row
from dimpl.pcells import cells, finish, library, place, route
from dimpl.pcells import rules as r
from dimpl.pcells.place import Column, Device

ROOT = Path(__file__).resolve().parents[1]
LATCH = "dimpl_latdice_1"
SITE = round(row.load()["site"]["width_um"] * 1000)
PIN = (630, 500)      # a pin of the template's size, without the flow's track file


def nmos(name, drain, gate, source, w=640):
    return Device(name, drain, gate, source, w)


def pmos(name, drain, gate, source, w=420):
    return Device(name, drain, gate, source, w)


def activ(placement):
    return db.Region([db.Box(*box) for box in placement.activ]).merged()


def contacts(placement, net):
    return sorted((box[0] + box[2]) // 2 for layer, box, name in placement.shapes
                  if layer == "Cont" and name == net)


def test_one_column_width_from_the_rules():
    # A contact column stands HALF from its gate: Cnt.a / 2 + Cnt.f + Gat.a1 / 2
    # = 80 + 110 + 65 = 255 nm, rounded up to 260 (twice the 130 nm routing grid).
    half = -(-(r.CNT // 2 + r.CNT_ACT_TO_POLY + r.L // 2) // 130) * 130
    assert half == r.HALF == 260
    # The device's Activ runs from one contact column to the other with Cnt.a / 2 + Cnt.c
    # beyond each: 2 x 260 + 2 x (80 + 70) = 820 nm.
    length = 2 * half + 2 * (r.CNT // 2 + r.ACT_ENC_CNT)
    assert length == 820
    # The first contact column is HALF from the cell side (its Activ keeps 110 nm, half of
    # Act.b 210 rounded up, from the side), the gate HALF further, the last contact column
    # HALF on and the side HALF beyond: 4 x 260 = 1040 nm, three whole sites of 480 nm.
    width = -(-(4 * half) // SITE) * SITE
    assert width == 1440
    placed = place.place([Column(pmos("MP", "y", "a", "VDD"), nmos("MN", "y", "a", "VSS"))])
    assert placed.width == width
    for box in placed.activ:
        assert (box[0], box[2]) == (half - r.CNT // 2 - r.ACT_ENC_CNT, half - r.CNT // 2 - r.ACT_ENC_CNT + length)


def test_diffusion_is_shared_where_the_nets_agree():
    # MN2 is turned so that its VSS meets MN1's: one contact column between the gates.
    placed = place.place([Column(None, nmos("MN1", "y", "a", "VSS")), Column(None, nmos("MN2", "VSS", "b", "z"))])
    first, second = sorted(placed.devices, key=lambda p: p.x)
    assert second.x - first.x == 2 * r.HALF
    assert (first.right, second.left) == ("VSS", "VSS")
    assert first.right_x == second.left_x
    assert contacts(placed, "VSS") == [first.right_x]
    assert activ(placed).count() == 1


def test_diffusion_is_broken_where_the_nets_differ():
    placed = place.place([Column(None, nmos("MN1", "y", "a", "VSS")), Column(None, nmos("MN2", "z", "b", "w"))])
    first, second = sorted(placed.devices, key=lambda p: p.x)
    # an empty gate column stands between the two: Act.b and more between the diffusions
    assert second.x - first.x == 4 * r.HALF
    pieces = sorted(activ(placed).each(), key=lambda p: p.bbox().left)
    assert len(pieces) == 2
    assert pieces[1].bbox().left - pieces[0].bbox().right == 2 * r.HALF - r.CNT - 2 * r.ACT_ENC_CNT
    assert pieces[1].bbox().left - pieces[0].bbox().right >= r.ACT_SPACE


@pytest.mark.parametrize("widths", [(640, 500), (500, 640)])
def test_a_width_change_keeps_act_c_from_both_gates(widths):
    columns = [Column(None, nmos("MN1", "y", "a", "VSS", widths[0])),
               Column(None, nmos("MN2", "VSS", "b", "z", widths[1]))]
    placed = place.place(columns)
    first, second = sorted(placed.devices, key=lambda p: p.x)
    assert second.x - first.x == 2 * r.HALF + place.WIDE_STEP
    region = activ(placed)
    assert region.count() == 1
    step = next(edge for edge in region.edges().each() if edge.is_parallel(db.Edge(0, 0, 0, 1))
                and first.x < edge.p1.x < second.x)
    for gate in (first.x, second.x):
        assert abs(step.p1.x - gate) - r.L // 2 >= r.ACT_EXT


def test_diffusion_width_change_of_equal_devices_adds_nothing():
    placed = place.place([Column(None, nmos("MN1", "y", "a", "VSS")), Column(None, nmos("MN2", "VSS", "b", "z"))])
    first, second = sorted(placed.devices, key=lambda p: p.x)
    assert second.x - first.x == 2 * r.HALF


def test_gate_column_is_one_line_where_the_gates_agree():
    placed = place.place([Column(pmos("MP", "y", "a", "VDD"), nmos("MN", "y", "a", "VSS"))])
    (line,) = placed.gates["a"]
    pmos_top, nmos_bottom = place.p_top(), place.n_bottom()
    assert (line[1], line[3]) == (nmos_bottom - r.GAT_EXT, pmos_top + r.GAT_EXT)
    assert line[2] - line[0] == r.L


def test_gate_column_is_split_where_the_gates_differ():
    placed = place.place([Column(pmos("MP", "y", "a", "VDD"), nmos("MN", "y", "b", "VSS"))])
    (upper,), (lower,) = placed.gates["a"], placed.gates["b"]
    assert upper[0] == lower[0]
    # each line ends Gat.c beyond its own Activ, and the two keep Gat.b
    assert upper[1] == place.p_top() - 420 - r.GAT_EXT
    assert lower[3] == place.n_bottom() + 640 + r.GAT_EXT
    assert upper[1] - lower[3] >= r.GAT_SPACE


def test_a_node_between_series_devices_has_no_contact():
    placed = place.place([Column(None, nmos("MC", "x", "g", "m")), Column(None, nmos("MN", "m", "h", "VSS"))])
    assert contacts(placed, "m") == []
    assert contacts(placed, "x") and contacts(placed, "VSS")


def test_a_node_with_another_terminal_keeps_its_contact():
    columns = [Column(None, nmos("MC", "x", "g", "m")), Column(None, nmos("MN", "m", "h", "VSS")),
               Column(pmos("MP", "y", "m", "VDD"), None)]
    assert contacts(place.place(columns), "m")


def test_a_device_placed_twice_fails():
    device = nmos("MN", "y", "a", "VSS")
    with pytest.raises(place.PlaceError, match="device MN is placed twice"):
        place.place([Column(None, device), Column(None, device)])


@pytest.mark.parametrize("extra, fails", [(0, False), (5, True)])
def test_nmos_just_past_the_row_fails(extra, fails):
    widest = place.n_top_limit() - place.n_bottom()
    column = [Column(None, nmos("MN", "y", "a", "VSS", widest + extra))]
    if fails:
        with pytest.raises(place.PlaceError, match="wider than the NMOS row"):
            place.place(column)
    else:
        place.place(column)


@pytest.mark.parametrize("extra, fails", [(0, False), (5, True)])
def test_pmos_just_past_the_row_fails(extra, fails):
    widest = place.p_top() - place.p_bottom_limit()
    column = [Column(pmos("MP", "y", "a", "VDD", widest + extra), None)]
    if fails:
        with pytest.raises(place.PlaceError, match="wider than the PMOS row"):
            place.place(column)
    else:
        place.place(column)


def buffer_cell():
    """Two inverters, a to y to z, with an empty column between them for the pins."""
    return cells.Cell([Column(pmos("MP1", "y", "a", "VDD"), nmos("MN1", "y", "a", "VSS")),
                       Column(None, None), Column(None, None),
                       Column(pmos("MP2", "z", "y", "VDD"), nmos("MN2", "z", "y", "VSS"))], ("a", "z"))


BUFFER_SPICE = """.SUBCKT buf a z VDD VSS
MN1 y a VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP1 y a VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN2 z y VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP2 z y VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ENDS
"""


@pytest.fixture(scope="module")
def routed_buffer(tmp_path_factory):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("buf")
    placed = cells.build(top, buffer_cell(), PIN)
    path = tmp_path_factory.mktemp("buf") / "buf.gds"
    layout.write(str(path))
    return path, placed


def test_routed_cell_matches_its_netlist(routed_buffer, tmp_path):
    path, _ = routed_buffer
    layout = db.Layout()
    layout.read(str(path))
    l2n, _, _ = spacing.extract(layout, layout.cell("buf"))
    schematic = tmp_path / "buf.cdl"
    schematic.write_text(BUFFER_SPICE)
    reference = db.Netlist()
    reference.read(str(schematic), db.NetlistSpiceReader())
    extracted = l2n.netlist()
    for netlist in (extracted, reference):
        netlist.make_top_level_pins()
        netlist.combine_devices()
        netlist.purge()
    assert db.NetlistComparer().compare(extracted, reference)


@pytest.mark.parametrize("layer, space", [("8/0", r.M1_SPACE), ("10/0", r.M2_SPACE), ("5/0", r.GAT_SPACE)])
def test_routed_cell_keeps_the_layer_space(routed_buffer, layer, space):
    path, _ = routed_buffer
    layout = db.Layout()
    layout.read(str(path))
    number, datatype = (int(n) for n in layer.split("/"))
    index = layout.find_layer(number, datatype)
    shapes = db.Region(layout.cell("buf").begin_shapes_rec(index)).merged() if index is not None else db.Region()
    assert shapes.space_check(space).is_empty()


def test_pins_are_labelled_and_keep_clear_of_each_other(routed_buffer):
    path, _ = routed_buffer
    layout = db.Layout()
    layout.read(str(path))
    labels = {shape.text.string: shape.bbox() for shape in layout.cell("buf").shapes(layout.find_layer(8, 25)).each()}
    pins = db.Region(layout.cell("buf").begin_shapes_rec(layout.find_layer(8, 2))).merged()
    signal = [p.bbox() for p in pins.each() if p.bbox().height() == PIN[1]]
    assert len(signal) == 2
    assert {name for name in labels if name in ("a", "z")} == {"a", "z"}
    first, second = sorted(signal, key=lambda b: b.left)
    assert second.left - first.right >= r.M1_SPACE


@pytest.mark.parametrize("mirrored", [False, True])
def test_a_pin_goes_where_it_shuts_off_no_other_net(mirrored):
    # a's gate column has y's straps beside it; two empty columns on one side are free
    inverter = Column(pmos("MP", "y", "a", "VDD"), nmos("MN", "y", "a", "VSS"))
    columns = [inverter, Column(None, None), Column(None, None), Column(None, None)]
    placed = place.place(columns[::-1] if mirrored else columns)
    (gate,) = placed.gate_xs("a")
    (box,) = place.pin_boxes(placed, ("a",), PIN).values()
    reach = PIN[0] // 2 + r.M1_SPACE + r.M1_W // 2
    centre = (box[0] + box[2]) // 2
    for strap in placed.straps["y"]:
        assert abs((strap[0] + strap[2]) // 2 - centre) >= reach
    assert (centre < gate) == mirrored


def test_no_room_for_a_pin_fails():
    placed = place.place([Column(pmos("MP", "y", "a", "VDD"), nmos("MN", "y", "a", "VSS"))])
    with pytest.raises(place.PlaceError, match="pin z: the net has no strap or gate line"):
        place.pin_boxes(placed, ("z",), PIN)
    with pytest.raises(place.PlaceError, match="pin y: no room"):
        place.pin_boxes(placed, ("a", "y"), PIN)


def test_a_terminal_without_an_open_grid_point_fails():
    boxed = (1000, 1500, 1160, 1660)
    fixed = [("Metal1", (800, 1300, 1360, 1860), "other")]
    with pytest.raises(route.RouteError, match="terminal at .* has no open grid point"):
        route.route(2880, (520, 3230), fixed, {"n": [("Metal1", boxed), ("Metal1", (2000, 1500, 2160, 1660))]})


def test_kernel_keeps_m1_space_and_no_more():
    # two Metal1 squares of 160 nm: too close below M1.b (180 nm) edge to edge, not at it
    offsets = set(route.kernel("m1", "m1"))
    rows = (r.M1_W + r.M1_SPACE) // route.STEP_Y
    assert (0, rows - 1) in offsets and (0, rows) not in offsets
    columns = -(-(r.M1_W + r.M1_SPACE) // route.STEP)
    assert (columns - 1, 0) in offsets and (columns, 0) not in offsets


# A 0.50 um NMOS gate line of net g on the grid column at x 1040, Gat.c above its Activ. The
# first grid row across its end lies at y 1105. Its square runs from y 1040 to 1170, 60 nm
# from the Activ, so only the 10 nm beyond the line's end are judged.
LINE_X = 1040
LINE_ACTIV = (LINE_X - 410, 480, LINE_X + 410, 980)
LINE = (LINE_X - r.L // 2, 480 - r.GAT_EXT, LINE_X + r.L // 2, 980 + r.GAT_EXT)
ACROSS_END = 1105


def flip(box, mirrored):
    """The box turned upside down within the routing rows, which maps grid rows onto rows."""
    if not mirrored:
        return box
    low, high = cells.route_rows()
    return (box[0], low + high - box[3], box[2], low + high - box[1])


@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("layer, space", [("Activ", r.GAT_TO_ACT), ("GatPoly", r.GAT_SPACE)])
@pytest.mark.parametrize("inside, opened", [(0, True), (5, False)])
def test_a_square_across_a_gate_line_end_keeps_its_space_beyond_the_end(mirrored, layer, space, inside, opened):
    beyond_top = ACROSS_END + r.GAT_W // 2
    other = (LINE_X - 205, beyond_top + space - inside, LINE_X + 205, beyond_top + space - inside + 300)
    fixed = [("Activ", flip(LINE_ACTIV, mirrored), None), ("GatPoly", flip(LINE, mirrored), "g"),
             (layer, flip(other, mirrored), None if layer == "Activ" else "h")]
    grid = route.Grid(2880, cells.route_rows(), fixed, ["g"])
    row = flip((0, ACROSS_END, 0, ACROSS_END), mirrored)[1]
    point = (grid.xs.index(LINE_X), grid.ys.index(row))
    assert grid.blocked["poly"][grid.index["g"]][point] == (not opened)


def test_a_short_nmos_only_gate_line_is_left_across_its_end():
    # the only way off the line is the square across its end, too near the Activ as a whole
    placed = place.place([Column(None, nmos("MN", "y", "a", "VSS", 500))])
    (line,) = placed.gates["a"]
    pin = (610, 1870, 610 + PIN[0], 1870 + PIN[1])
    rails = [("Metal1", place.rail_box(name, placed.width), name) for name in place.RAILS]
    fixed = placed.shapes + [("Metal1", pin, "a")] + rails
    laid, _ = route.route(placed.width, cells.route_rows(), fixed, {"a": [("GatPoly", line), ("Metal1", pin)]})
    poly = [box for layer, box in laid["a"] if layer == "GatPoly"]
    assert any(box[1] < line[3] < box[3] for box in poly)

    # only the line itself may come closer than Gat.d to the gate's Activ
    beyond = db.Region([db.Box(*box) for box in poly]) - db.Region(db.Box(*line))
    (activ,) = placed.activ
    for piece in beyond.each():
        box = piece.bbox()
        assert route.gap((box.left, box.bottom, box.right, box.top), activ) >= r.GAT_TO_ACT


# two Metal1 terminals of net n, one above the other across the routing rows
RUN = [("Metal1", (900, 600, 1060, 760), "n"), ("Metal1", (900, 3000, 1060, 3160), "n")]


@pytest.mark.parametrize("prices, layers", [
    (None, {"Metal1"}),
    ({("Metal1", 2): 20.0, ("GatPoly", 2): 20.0}, {"Metal1", "Via1", "Metal2"}),
])
def test_route_prices_apply_to_the_cell_only(prices, layers):
    before = dict(route.COST)
    laid, _ = route.route(2880, cells.route_rows(), RUN, {"n": [(layer, box) for layer, box, _ in RUN]}, prices=prices)
    assert {layer for layer, _ in laid["n"]} == layers
    assert route.COST == before


@pytest.mark.parametrize("prices", [
    {("GatPoly", 1): 1.0, ("Metal2", 1): 20.0},
    {("Metal2", 1): 4.0, ("GatPoly", 1): 6.0},
])
def test_router_prices_override_only_the_keys_given(prices):
    before = dict(route.COST)
    router = route.Router(route.Grid(1440, cells.route_rows(), [], []), [], prices=prices)
    assert set(router.prices) == set(route.COST)
    for key, value in route.COST.items():
        assert router.prices[key] == prices.get(key, value), key
    assert route.COST == before


def finish_case(items, others=()):
    """Metal1 of net n (routed) and of other nets m0, m1, ... (fixed), each a rect in nm."""
    routed = {"n": [("Metal1", box) for box in items]}
    fixed = [("Metal1", box, f"m{k}") for k, box in enumerate(others)]
    return routed, fixed


def test_a_notch_within_a_net_is_filled():
    # two pieces of net n 100 nm apart, under M1.b: the gap is filled
    routed, fixed = finish_case([(1000, 1000, 1160, 1600), (1260, 1000, 1420, 1600)])
    merged = finish.tidy(routed, fixed, 4800)
    assert merged[("Metal1", "n")].count() == 1
    assert merged[("Metal1", "n")].space_check(r.M1_SPACE).is_empty()


def test_a_filler_over_another_net_fails():
    # net z (tidied after n) stands in the gap that n's filler would close
    routed, _ = finish_case([(1000, 1000, 1160, 1600), (1260, 1000, 1420, 1600)])
    fixed = [("Metal1", (1180, 1200, 1240, 1400), "z")]
    with pytest.raises(finish.FinishError, match="n: a Metal1 notch filler at x 1.160..1.260"):
        finish.tidy(routed, fixed, 4800)


# a 160 x 260 nm piece (41600 nm2 of M1.d's 90000) between two wide shapes of other nets,
# M1.b to its left and right, so that it can grow only along y
PIECE = (2000, 1500, 2160, 1760)
SIDES = [(1000, 1000, 2000 - r.M1_SPACE, 2600), (2160 + r.M1_SPACE, 1000, 3200, 2600)]


@pytest.mark.parametrize("blocked_above", [True, False])
def test_a_small_piece_grows_on_its_free_side(blocked_above):
    # growing 160 nm wide needs (90000 - 41600) / 160 = 302.5, 305 nm on the 5 nm grid
    blocker = (2000, 1760 + 200, 2160, 2600) if blocked_above else (2000, 700, 2160, 1500 - 200)
    merged = finish.tidy(*finish_case([PIECE], SIDES + [blocker]), 4800)
    grown = merged[("Metal1", "n")].bbox()
    assert merged[("Metal1", "n")].area() >= r.M1_AREA
    if blocked_above:
        assert (grown.bottom, grown.top) == (PIECE[1] - 305, PIECE[3])
    else:
        assert (grown.bottom, grown.top) == (PIECE[1], PIECE[3] + 305)


def test_a_piece_boxed_in_fails():
    blockers = [(2000, 1760 + 200, 2160, 2600), (2000, 700, 2160, 1500 - 200)]
    with pytest.raises(finish.FinishError, match="n: a Metal1 piece at .* under the least area and cannot grow"):
        finish.tidy(*finish_case([PIECE], SIDES + blockers), 4800)


def cdl_devices(cell):
    """{name: (drain, gate, source, width nm, model, fingers)} of a latch's CDL."""
    found = cdl.schematic(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    return {d.name: (d.drain, d.gate, d.source, round(d.w_um * 1000), d.model, d.ng)
            for d in found.devices}


@pytest.mark.parametrize("cell, storage", [(LATCH, "DICE"), ("dimpl_lattdice_1", "TDICE")])
def test_latch_source_places_every_schematic_device_once_at_its_size(cell, storage):
    placed, devices = set(), {}
    for column in cells.latch(storage).columns:
        for side, device in (("pmos", column.p), ("nmos", column.n)):
            if device is not None:
                assert device.name not in placed
                placed.add(device.name)
                # finger k of a CDL device of ng fingers is placed as NAME.k
                devices.setdefault(device.name.split(".")[0], []).append((side, device))
    schematic = cdl_devices(cell)
    assert set(devices) == set(schematic)
    for name, fingers in devices.items():
        drain, gate, source, width, model, count = schematic[name]
        assert len(fingers) == count, name
        names = sorted(device.name for _, device in fingers)
        assert names == ([name] if count == 1 else [f"{name}.{k}" for k in range(1, count + 1)]), name
        for side, device in fingers:
            assert model == f"sg13_lv_{side}", name
            assert (device.gate, {device.drain, device.source}) == (gate, {drain, source}), name
        assert sum(device.w_nm for _, device in fingers) == width, name


def test_stage_one_pmos_of_tdice_is_wider_than_its_row():
    # the reason MPA1 and MPB1 are drawn in two fingers
    widest = place.p_top() - place.p_bottom_limit()
    schematic = cdl_devices("dimpl_lattdice_1")
    for name in cells.FINGERS["TDICE"]:
        assert schematic[name][3] > widest
        assert schematic[name][3] // schematic[name][5] <= widest


def test_an_unknown_latch_storage_fails():
    with pytest.raises(ValueError, match="latch storage 'TMR' is none of DICE, TDICE"):
        cells.latch("TMR")


def test_latch_pcell_offers_every_storage():
    (storage,) = [p for p in library.Latch().get_parameters() if p.name == "storage"]
    assert tuple(storage.choice_values()) == cells.STORAGES
    assert storage.default in cells.STORAGES


def test_reference_of_the_latch_is_read():
    assert build.reference(LATCH) == ("sg13g2_dlhq_1", 30.8448)


@pytest.mark.parametrize("text, message", [
    ("", "has no [reference] table"),
    ("[reference]\narea_um2 = 30.8448\n", "[reference] cell is missing"),
    ("[reference]\ncell = \"sg13g2_dlhq_1\"\n", "[reference] area_um2 is missing"),
    ("[reference]\ncell = \"sg13g2_dlhq_1\"\narea_um2 = \"30\"\n",
     "[reference] area_um2 must be a positive number, not '30'"),
    ("[reference]\ncell = \"sg13g2_dlhq_1\"\narea_um2 = 0\n", "[reference] area_um2 must be a positive number, not 0"),
])
def test_missing_or_garbled_reference_fails(tmp_path, monkeypatch, text, message):
    described = (ROOT / "cells" / LATCH / f"{LATCH}.toml").read_text()
    described = re.sub(r"\[reference\]\ncell = .*\narea_um2 = .*\n", "", described)
    folder = tmp_path / "cells" / "x_1"
    folder.mkdir(parents=True)
    (folder / "x_1.toml").write_text(described + text)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(project.ConfigError) as error:
        build.reference("x_1")
    assert str(error.value).endswith(message)


def metal_case(tmp_path, metal2, pins):
    """A 4.80 x 3.78 um cell with boundary, rails and rail pins, signal pins and Metal2 boxes (nm)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("m_1")
    insert = lambda name, box: top.shapes(layout.layer(*name)).insert(db.Box(*box))  # noqa: E731
    insert((189, 4), (0, 0, 4800, 3780))
    for rail in ((0, -220, 4800, 220), (0, 3560, 4800, 4000)):
        insert((8, 0), rail)
        insert((8, 2), rail)
    for box in pins:
        insert((8, 0), box)
        insert((8, 2), box)
    for box in metal2:
        insert((10, 0), box)
    path = tmp_path / "m_1.gds"
    layout.write(str(path))
    return path


def test_metal2_share_and_metal2_on_pins(tmp_path):
    # 1000 x 400 nm of Metal2 in a 4800 x 3780 nm cell: 400000 / 18144000 = 2.205 %; a 200 x
    # 300 nm part of it lies over a pin: 0.06 um2
    path = metal_case(tmp_path, [(1000, 1500, 2000, 1900)], [(1800, 1600, 2430, 2100)])
    width, height, share, on_pins = build.metal_figures(path, "m_1")
    assert (width, height) == pytest.approx((4.8, 3.78))
    assert share == pytest.approx(100 * 400000 / 18144000)
    assert on_pins == pytest.approx(0.2 * 0.3)


@pytest.mark.parametrize("gap, on", [(0, 0.0), (-5, 0.005 * 0.4)])
def test_metal2_just_onto_a_pin_counts(tmp_path, gap, on):
    path = metal_case(tmp_path, [(1000, 1500, 1800 - gap, 1900)], [(1800, 1500, 2430, 2000)])
    assert build.metal_figures(path, "m_1")[3] == pytest.approx(on)


def test_metal2_on_a_rail_pin_is_not_on_a_signal_pin(tmp_path):
    path = metal_case(tmp_path, [(1000, 3500, 1400, 3700)], [])
    assert build.metal_figures(path, "m_1")[3] == 0


def test_a_missing_gds_fails_the_figures(tmp_path):
    with pytest.raises(build.MeasureError, match="no GDS"):
        build.metal_figures(tmp_path / "none.gds", "m_1")


def test_a_garbled_gds_fails_the_figures(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(build.MeasureError, match="unreadable GDS"):
        build.metal_figures(path, "m_1")
