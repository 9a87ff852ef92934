"""`python -m dimpl spacing` on small drawn cells (tests/cases/spacing_cells.py), and the level
table of dimpl_latdice_1 against the strike bench."""
import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

from dimpl import cli, spacing, tech
from tests.cases import spacing_cells as cases

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import strike  # noqa: E402

LATCH = "dimpl_latdice_1"


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    """Write the cases under tmp_path, apply `change` to that folder and run the command there:
    (exit code, stdout, stderr)."""
    monkeypatch.chdir(tmp_path)

    def go(*drawn, options=(), change=None):
        config = cases.write_case(tmp_path, *drawn)
        if change:
            change(tmp_path)
        code = cli.main(["spacing", "--config", str(config), "--out", str(tmp_path / "out"), *options])
        captured = capsys.readouterr()
        return code, captured.out, captured.err
    return go


def table_rows(path):
    """{(pair, stored bit): [levels, sensitive drains, centre, edge, joined by]} of a written table."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 7 and cells[1] in ("0", "1"):
            rows[(cells[0], int(cells[1]))] = cells[2:]
    return rows


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def device(case, name):
    return next(d for d in case.devices if d.name == name)


def test_distances_are_those_of_the_drawn_drains(run, tmp_path):
    # Stored bit 0: x at 1 and y at 0, so x's n+ drain (MN2) and y's p+ drain (MP1) count.
    # MN2's drain is x 5.495..5.860 y 0.400..0.900, centre (5.6775, 0.65).
    # MP1's drain is x 3.495..3.860 y 6.000..6.800, centre (3.6775, 6.40).
    # Centre to centre: hypot(5.6775 - 3.6775, 6.40 - 0.65) = hypot(2.0, 5.75) = 6.088 um.
    # Edge to edge: the x gap 5.495 - 3.860 = 1.635 and the y gap 6.000 - 0.900 = 5.100,
    # corner to corner hypot(1.635, 5.1) = 5.356 um.
    case = cases.inverter_pair()
    assert device(case, "MN2").drain_box() == pytest.approx((5.495, 0.40, 5.86, 0.90))
    assert device(case, "MP1").drain_box() == pytest.approx((3.495, 6.00, 3.86, 6.80))
    code, out, err = run(case)
    assert code == 0, err
    measured = spacing.measure(case.name, tmp_path / "gds" / f"{case.name}.gds",
                               tmp_path / "cdl" / f"{case.name}.cdl")
    row = next(r for r in measured.rows if r.bit == 0)
    assert row.centre_um == pytest.approx(math.hypot(2.0, 5.75), abs=1e-9)
    assert row.edge_um == pytest.approx(math.hypot(1.635, 5.1), abs=1e-9)
    assert out.splitlines()[0] == "least_pair_um = 6.088"
    assert table_rows(tmp_path / "out" / f"{case.name}.md")[("x y", 0)] == \
        ["1 0", "1 n+, 1 p+", "6.088", "5.356", "none"]


def test_node_at_1_counts_its_n_drains_and_node_at_0_its_p_drains(run, tmp_path):
    # Either node has one n+ and one p+ drain. Like drains lie about 4.0 um apart (MN1 and
    # MN2 4.000, MP1 and MP2 hypot(4.0, 0.15) = 4.003), so counting a drain of the wrong kind
    # would give one of those. Stored bit 1: x at 0 (MP2's drain, centre (7.6775, 6.25)) and
    # y at 1 (MN1's drain, centre (1.6775, 0.65)), hypot(6.0, 5.6) = 8.207 um.
    case = cases.inverter_pair()
    code, _, err = run(case)
    assert code == 0, err
    rows = table_rows(tmp_path / "out" / f"{case.name}.md")
    assert rows[("x y", 0)][:3] == ["1 0", "1 n+, 1 p+", "6.088"]
    assert rows[("x y", 1)][:3] == ["0 1", "1 p+, 1 n+", f"{math.hypot(6.0, 5.6):.3f}"]
    assert centre(device(case, "MP2").drain_box()) == pytest.approx((7.6775, 6.25))
    assert centre(device(case, "MN1").drain_box()) == pytest.approx((1.6775, 0.65))


@pytest.mark.parametrize("b_x_um", [3.0, 7.0])
def test_nearer_of_two_drains_is_taken(run, tmp_path, b_x_um):
    # a's drains are centred at x 1.6775 and 9.6775, b's at b_x_um + 0.6775, all at y 0.65.
    # With b at 3.0 the first drain of a is 2.0 um away and the second 6.0, with b at 7.0
    # the reverse. The edges are 2.0 - 0.365 = 1.635 um apart.
    case = cases.two_drains(b_x_um=b_x_um)
    code, _, err = run(case)
    assert code == 0, err
    assert table_rows(tmp_path / "out" / f"{case.name}.md")[("a b", 0)] == \
        ["1 1", "2 n+, 1 n+", "2.000", "1.635", "none"]


@pytest.mark.parametrize("b_x_um, pair, least, edge", [
    (3.0, "a b", 2.0, 1.635),
    (9.0, "b c", math.hypot(1.0, 5.6), math.hypot(0.635, 5.1)),
])
def test_lesser_of_two_pairs_is_reported(run, b_x_um, pair, least, edge):
    # a's n+ drain is x 1.495..1.860 and b's x b_x_um + 0.495..0.860, both y 0.40..0.90; c's p+
    # drain is x 10.495..10.860 y 6.00..6.50. With b at 3.0, a b is 2.0 um apart centre to
    # centre and b c 8.964. With b at 9.0, a b is 8.0 and b c hypot(1.0, 5.6) = 5.689.
    code, out, err = run(cases.three_nodes(b_x_um=b_x_um))
    assert code == 0, err
    assert out.splitlines() == [
        f"least_pair_um = {least:.3f}",
        f"# least pair: spacing_three {pair}, stored bit 0, {edge:.3f} um edge to edge"]


@pytest.mark.parametrize("near_first", [True, False])
def test_least_is_taken_over_every_cell(run, near_first):
    near = cases.three_nodes("spacing_near", b_x_um=3.0)
    far = cases.three_nodes("spacing_far", b_x_um=5.0)
    code, out, err = run(*((near, far) if near_first else (far, near)))
    assert code == 0, err
    assert out.splitlines()[0] == "least_pair_um = 2.000"
    assert out.splitlines()[1].startswith("# least pair: spacing_near a b, stored bit 0")


def test_joined_pair_is_reported_and_not_bounded(run, tmp_path):
    # MT's source (x) and drain (p) are centred at x 1.1825 and 1.6775, 0.495 um apart, with
    # the 0.13 um gate between them. The least bounded pair is p y at stored bit 1, MT's drain
    # and MN's drain centred at x 1.6775 and 4.6775: 3.000 um.
    case = cases.joined_pair()
    code, out, err = run(case)
    assert code == 0, err
    rows = table_rows(tmp_path / "out" / f"{case.name}.md")
    assert rows[("x p", 0)] == ["1 1", "1 n+, 1 n+", "0.495", "0.130", "MT"]
    assert rows[("x p", 1)][4] == "MT"
    assert rows[("p y", 1)] == ["1 1", "1 n+, 1 n+", "3.000", "2.635", "none"]
    assert out.splitlines()[0] == "least_pair_um = 3.000"


def test_node_without_a_sensitive_drain_gives_no_distance(run, tmp_path):
    # y is driven by MN alone, so at 0 it has no p+ drain.
    case = cases.joined_pair()
    code, _, err = run(case)
    assert code == 0, err
    rows = table_rows(tmp_path / "out" / f"{case.name}.md")
    assert rows[("x y", 0)] == ["1 0", "1 n+, 0 p+", "none", "none", "none"]
    assert rows[("p y", 0)] == ["1 0", "1 n+, 0 p+", "none", "none", "none"]


def test_no_bounded_pair_fails(run):
    code, out, err = run(cases.joined_pair(storage=("x", "p")))
    assert code == 1
    assert "no bounded pair in spacing_joined" in err
    assert "least_pair_um" not in out


def test_layout_unlike_the_cdl_fails_and_names_lvs(run):
    code, out, err = run(cases.inverter_pair(missing_contact=("MN1", "drain")))
    assert code == 1
    assert "spacing_pair: the layout's nets do not match the CDL" in err
    assert "see signoff's lvs" in err
    assert out == ""


def test_equivalent_nodes_matched_by_guess_fail(run):
    """x and y of a symmetric loop can be swapped, and a swap would exchange their levels."""
    code, out, err = run(cases.inverter_pair(label_x=False, mp1_w_um=0.50))
    assert code == 1
    assert "NetlistComparer matched storage nodes x y by guess" in err
    assert out == ""


def test_node_labelled_on_metal2_is_matched(run):
    case = cases.inverter_pair(mp1_w_um=0.50)
    case.label_layer = "Metal2.text"
    code, out, err = run(case)
    assert code == 0, err
    assert out.splitlines()[0] == f"least_pair_um = {math.hypot(2.0, 5.6):.3f}"


def test_parallel_fingers_match_one_device_of_their_width(run, tmp_path):
    # MNA1 and MNA2 (0.50 um each) on node a are drawn; the CDL holds one 1.00 um device.
    case = cases.two_drains()
    case.schematic = [cases.Device("MNA", "NMOS", "a", "g", "VSS", 1.0, 1.00)] + case.devices[2:]
    code, _, err = run(case)
    assert code == 0, err
    assert table_rows(tmp_path / "out" / f"{case.name}.md")[("a b", 0)][1] == "2 n+, 1 n+"


def test_storage_node_absent_from_the_layout_fails(run):
    case = cases.three_nodes()
    case.storage.append("d")
    case.levels[0]["d"] = 1
    case.extra.append("MND d g VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1")
    code, out, err = run(case)
    assert code == 1
    assert "storage node d without a net in the layout" in err
    assert "see signoff's lvs" in err
    assert out == ""


def test_storage_node_absent_from_the_cdl_fails(run):
    case = cases.three_nodes()
    case.storage.append("q")
    case.levels[0]["q"] = 0
    code, out, err = run(case)
    assert code == 1
    assert "storage node q of cells/spacing_three/spacing_three.toml not among the nets of the CDL" in err
    assert out == ""


def test_storage_node_listed_twice_fails(run):
    case = cases.three_nodes()
    case.storage.append("a")
    code, out, err = run(case)
    assert code == 1
    assert "lists a storage node twice: a b c a" in err


def test_level_table_key_other_than_a_bit_fails(run):
    case = cases.inverter_pair()
    case.levels[2] = dict(case.levels[1])
    code, out, err = run(case)
    assert code == 1
    assert "[storage_levels] key '2' is not a stored bit 0 or 1" in err


def test_missing_level_table_fails(run):
    code, out, err = run(cases.inverter_pair(levels=False))
    assert code == 1
    assert "cells/spacing_pair/spacing_pair.toml has no [storage_levels] table" in err
    assert out == ""


@pytest.mark.parametrize("level", ["2", "true", "0.5"])
def test_level_other_than_0_or_1_fails(run, level):
    case = cases.inverter_pair()

    def change(root):
        description = root / "cells" / case.name / f"{case.name}.toml"
        description.write_text(description.read_text().replace("x = 0", f"x = {level}"))

    code, out, err = run(case, change=change)
    assert code == 1
    assert "stored bit 1: the level of x is not 0 or 1" in err
    assert out == ""


def test_level_table_without_a_node_fails(run):
    case = cases.inverter_pair()
    case.levels[1].pop("y")
    code, _, err = run(case)
    assert code == 1
    assert "stored bit 1 gives levels for x, not for the storage nodes x y" in err


def test_missing_gds_fails(run, tmp_path):
    gds = tmp_path / "gds" / "spacing_pair.gds"
    code, out, err = run(cases.inverter_pair(), change=lambda root: gds.unlink())
    assert code == 1
    assert f"no GDS at {gds}" in err
    assert out == ""
    assert not (tmp_path / "out").exists()


def test_garbled_gds_fails(run, tmp_path):
    gds = tmp_path / "gds" / "spacing_pair.gds"
    code, out, err = run(cases.inverter_pair(), change=lambda root: gds.write_bytes(gds.read_bytes()[:200]))
    assert code == 1
    assert f"unreadable GDS {gds}" in err
    assert out == ""


def test_table_names_the_command_and_the_layout(run, tmp_path):
    case = cases.inverter_pair()
    code, _, err = run(case)
    assert code == 0, err
    gds = tmp_path / "gds" / f"{case.name}.gds"
    lines = (tmp_path / "out" / f"{case.name}.md").read_text().splitlines()
    assert lines[0] == (f"Generated by `python -m dimpl spacing --config {tmp_path / 'dimpl.toml'} "
                        f"--out {tmp_path / 'out'}`; rerun it to change this file.")
    assert f"Layout {gds} (sha256 {spacing.sha256(gds)})" in "\n".join(lines)


def test_extracted_netlist_that_agrees_passes(run, tmp_path):
    case = cases.three_nodes()
    netlist = tmp_path / "extracted.spice"
    # a parasitic capacitor and a call of a block that is no kit device are not read as MOS
    text = cases.extracted_text(case).replace(".ends", "C1 a VSS 0.5f\nX9 a c g VSS VDD other_block\n.ends")
    netlist.write_text(text)
    code, out, err = run(case, options=["--netlist", str(netlist)])
    assert code == 0, err
    assert out.splitlines()[0] == "least_pair_um = 2.000"


def test_extracted_netlist_with_other_names_fails(run, tmp_path):
    case = cases.three_nodes()
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(cases.extracted_text(case, swap=("a", "c")))
    code, out, err = run(case, options=["--netlist", str(netlist)])
    assert code == 1
    assert f"spacing_three: the devices on storage node a differ from {netlist}" in err
    assert "see signoff's lvs" in err
    assert out == ""


def test_extracted_netlist_without_the_cell_fails(run, tmp_path):
    case = cases.three_nodes()
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(cases.extracted_text(case).replace("spacing_three", "other_cell"))
    code, out, err = run(case, options=["--netlist", str(netlist)])
    assert code == 1
    assert f"none of the netlists {netlist} holds a subcircuit spacing_three" in err


@pytest.mark.parametrize("first", [True, False])
def test_each_cell_is_checked_in_the_netlist_that_defines_it(run, tmp_path, first):
    case = cases.three_nodes()
    other = tmp_path / "other.spice"
    other.write_text(cases.extracted_text(case).replace("spacing_three", "other_cell"))
    own = tmp_path / "extracted.spice"
    own.write_text(cases.extracted_text(case))
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(cases.extracted_text(case, swap=("a", "c")))
    netlists = [other, own, wrong] if first else [other, wrong, own]
    code, out, err = run(case, options=[word for path in netlists for word in ("--netlist", str(path))])
    if first:
        assert code == 0, err
    else:
        assert code == 1
        assert f"differ from {wrong}" in err


def test_a_missing_netlist_fails(run, tmp_path):
    case = cases.three_nodes()
    code, out, err = run(case, options=["--netlist", str(tmp_path / "absent.spice")])
    assert code == 1
    assert f"no extracted netlist at {tmp_path / 'absent.spice'}" in err


def edit(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new))


def test_missing_cdl_fails(run, tmp_path):
    cdl = tmp_path / "cdl" / "spacing_pair.cdl"
    code, out, err = run(cases.inverter_pair(), change=lambda root: cdl.unlink())
    assert code == 1
    assert f"no CDL at {cdl}" in err
    assert out == ""


@pytest.mark.parametrize("line", [".garbage here", ".option scale=1", "junk line", "V1 x VSS 1.2",
                                  "MN9 x y VSS sg13_lv_nmos w=0.50u l=0.13u"])
def test_cdl_with_a_line_it_cannot_read_fails(run, tmp_path, line):
    """KLayout's reader only warns of a control statement that it ignores (the first two lines)
    and reads on, so dimpl's reader goes first."""
    cdl = tmp_path / "cdl" / "spacing_pair.cdl"
    code, out, err = run(cases.inverter_pair(), change=lambda root: edit(cdl, ".ENDS", f"{line}\n.ENDS"))
    assert code == 1
    assert f"{cdl}, line 7: cannot read {line!r}" in err
    assert out == ""
    assert not (tmp_path / "out").exists()


def test_cdl_device_of_another_model_fails(run, tmp_path):
    cdl = tmp_path / "cdl" / "spacing_pair.cdl"
    code, out, err = run(cases.inverter_pair(),
                         change=lambda root: edit(cdl, "VSS sg13_lv_nmos", "VSS sg13_hv_nmos"))
    assert code == 1
    assert f"{cdl}, line 3: MN1 has model sg13_hv_nmos, not sg13_lv_nmos or sg13_lv_pmos" in err
    assert out == ""


def test_cdl_without_the_cell_fails(run, tmp_path):
    cdl = tmp_path / "cdl" / "spacing_pair.cdl"
    code, out, err = run(cases.inverter_pair(),
                         change=lambda root: edit(cdl, ".SUBCKT spacing_pair", ".SUBCKT other_cell"))
    assert code == 1
    assert f"{cdl} has no .SUBCKT spacing_pair" in err


@pytest.mark.parametrize("old, new, said", [
    ('storage_nodes = ["x", "y"]\n', "", "cells/spacing_pair/spacing_pair.toml: storage_nodes is missing"),
    ('storage_nodes = ["x", "y"]', 'storage_nodes = "x y"',
     "cells/spacing_pair/spacing_pair.toml: storage_nodes must be a list of node names, "
     "not the string 'x y'"),
    ('storage_nodes = ["x", "y"]', 'storage_nodes = ["x", "y"', "cells/spacing_pair/spacing_pair.toml: "),
])
def test_description_without_readable_storage_nodes_fails(run, old, new, said):
    def change(root):
        edit(root / "cells" / "spacing_pair" / "spacing_pair.toml", old, new)

    code, out, err = run(cases.inverter_pair(), change=change)
    assert code == 1
    assert f"dimpl spacing: FAIL: {said}" in err
    assert "Traceback" not in err
    assert out == ""


@pytest.mark.parametrize("layer", ["Activ.drawing", "GatPoly.drawing", "pSD.drawing", "Cont.drawing",
                                   "Metal1.drawing", "Metal1.text"])
def test_layout_without_a_kit_layer_fails(run, tmp_path, layer):
    gds = tmp_path / "gds" / "spacing_pair.gds"

    def change(root):
        layout = db.Layout()
        layout.read(str(gds))
        layout.delete_layer(tech.find(layout, layer))
        layout.write(str(gds))

    code, out, err = run(cases.inverter_pair(), change=change)
    assert code == 1
    info = tech.layer_table()[layer]
    assert f"layer {layer} ({info[0]}/{info[1]}) is not in the layout" in err
    assert out == ""


def test_extracted_netlist_with_a_garbled_line_for_its_ends_fails(run, tmp_path):
    """Before, the devices read before the garbled line were compared and least_pair_um = 2.000
    was printed."""
    case = cases.three_nodes()
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(cases.extracted_text(case).replace(".ends", "X9 a"))
    code, out, err = run(case, options=["--netlist", str(netlist)])
    assert code == 1
    assert f"{netlist}, line 6: cannot read 'X9 a': no nets and model" in err
    assert out == ""


def test_extracted_netlist_without_ends_fails(run, tmp_path):
    case = cases.three_nodes()
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(cases.extracted_text(case).replace(".ends\n", ""))
    code, out, err = run(case, options=["--netlist", str(netlist)])
    assert code == 1
    assert f"{netlist}: .SUBCKT spacing_three of line 2 has no .ENDS" in err
    assert out == ""


@pytest.mark.parametrize("line", ["V1 a VSS 1.2", "X9 a g VSS sg13_lv_nmos w=0.50u l=0.13u", "C1 a VSS",
                                  "garbled"])
def test_extracted_netlist_with_a_line_it_cannot_read_fails(run, tmp_path, line):
    case = cases.three_nodes()
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(cases.extracted_text(case).replace(".ends", f"{line}\n.ends"))
    code, out, err = run(case, options=["--netlist", str(netlist)])
    assert code == 1
    assert f"{netlist}, line 6: cannot read {line!r}" in err
    assert out == ""


def test_unreadable_line_in_another_subcircuit_of_the_netlist_fails(run, tmp_path):
    case = cases.three_nodes()
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(cases.extracted_text(case) + ".subckt other A\njunk\n.ends\n")
    code, out, err = run(case, options=["--netlist", str(netlist)])
    assert code == 1
    assert f"{netlist}, line 8: cannot read 'junk'" in err


@pytest.mark.parametrize("apart", [(0, 0), (300, 0), (0, 300), (300, 400), (-300, -400)])
def test_edge_distance_in_both_orders(apart):
    first = db.Polygon(db.Box(0, 0, 1000, 500))
    dx, dy = apart
    # the second box placed dx past the first's right edge (or its left) and dy above (or below)
    left = 1000 + dx if dx >= 0 else -400 + dx
    bottom = 500 + dy if dy >= 0 else -200 + dy
    second = db.Polygon(db.Box(left, bottom, left + 400, bottom + 200))
    expected = math.hypot(abs(dx), abs(dy))
    assert spacing.edge_distance(first, second) == pytest.approx(expected)
    assert spacing.edge_distance(second, first) == pytest.approx(expected)


def test_edge_distance_to_the_middle_of_an_edge_in_both_orders():
    # The small box stands 300 dbu above the middle of the large one's top edge. Only its
    # corners against the large box's edge find 300; the large box's corners are 500 away.
    large = db.Polygon(db.Box(0, 0, 1000, 500))
    small = db.Polygon(db.Box(400, 800, 600, 900))
    assert spacing.edge_distance(large, small) == pytest.approx(300)
    assert spacing.edge_distance(small, large) == pytest.approx(300)


def test_edge_distance_of_overlapping_drains_is_0():
    first = db.Polygon(db.Box(0, 0, 1000, 500))
    second = db.Polygon(db.Box(900, 400, 1400, 900))
    assert spacing.edge_distance(first, second) == 0.0


def test_latch_levels_agree_with_the_strike_bench(tmp_path, monkeypatch):
    """The level table of cells/dimpl_latdice_1/dimpl_latdice_1.toml against the strike bench's
    levels run on the CDL at typ, both stored bits (two ngspice runs)."""
    monkeypatch.chdir(ROOT)
    nodes, levels = spacing.storage_levels(LATCH)
    corner = strike.kit_corner("typ")
    netlist = f"cells/{LATCH}/{LATCH}.cdl"
    for bit in (0, 1):
        found = strike.levels(tmp_path / f"d{bit}", netlist, LATCH, corner, bit, nodes)
        assert found == levels[bit], f"stored bit {bit}"
