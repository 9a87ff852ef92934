"""block/chains.py and block/check_clocks.py on the netlists in tests/cases/block_*.v."""
import re
from pathlib import Path

import pytest

from block import chains, check_clocks

CASES = Path(__file__).parent / "cases"
PHASE1_LATCHES = ["latdice_cell0", "latdice_cell2", "latdice_cell4", "latdice_cell6"]
PHASE2_LATCHES = ["latdice_cell1", "latdice_cell3", "latdice_cell5", "latdice_cell7"]
TDICE_PHASE1_LATCHES = [name.replace("latdice", "lattdice") for name in PHASE1_LATCHES]
TDICE_PHASE2_LATCHES = [name.replace("latdice", "lattdice") for name in PHASE2_LATCHES]


def run(capsys, *argv):
    """(exit code, printed lines) of check_clocks on argv."""
    code = check_clocks.main([str(a) for a in argv])
    return code, capsys.readouterr().out.splitlines()


def changed_case(tmp_path, *changes):
    """block_good.v with each old text replaced by its new one, written into tmp_path."""
    text = (CASES / "block_good.v").read_text()
    for old, new in zip(changes[::2], changes[1::2]):
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / "6_final.v"
    path.write_text(text)
    return path


def instances(text):
    """{instance: (cell, {pin: net})} of a netlist written by block/chains.py."""
    found = {}
    for cell, name, pins in re.findall(r"^  (\S+) (\S+) \((.*)\);$", text, re.M):
        found[name] = (cell, dict(re.findall(r"\.(\w+)\((\w+)\)", pins)))
    return found


@pytest.mark.parametrize("chain, cell", [("latdice", "dimpl_latdice_1"), ("lattdice", "dimpl_lattdice_1")])
def test_chain_phases_and_data(chain, cell):
    found = instances(chains.netlist())
    latches = {name: pins for name, (kind, pins) in found.items() if kind == cell}
    first = [name.replace("latdice", chain) for name in PHASE1_LATCHES]
    second = [name.replace("latdice", chain) for name in PHASE2_LATCHES]
    assert sorted(latches) == sorted(first + second)
    assert [latches[n]["GATE"] for n in first] == [f"{chain}_phase1_clock"] * 4
    assert [latches[n]["GATE"] for n in second] == [f"{chain}_phase2_clock"] * 4
    assert latches[f"{chain}_cell0"]["D"] == f"{chain}_data_in"
    for index in range(1, 8):
        assert latches[f"{chain}_cell{index}"]["D"] == latches[f"{chain}_cell{index - 1}"]["Q"]
    assert latches[f"{chain}_cell7"]["Q"] == f"{chain}_data_out"


def test_chain_drivers():
    found = instances(chains.netlist())
    for chain, ports in (("latdice", ("PHI1", "PHI2")), ("lattdice", ("PHI3", "PHI4"))):
        for number, port in enumerate(ports, start=1):
            prefix = f"{chain}_phase{number}_driver"
            assert found[f"{prefix}_stage1"] == (
                "sg13g2_inv_1", {"A": port, "Y": f"{prefix}_middle"})
            assert found[f"{prefix}_stage2"] == (
                "sg13g2_inv_4", {"A": f"{prefix}_middle", "Y": f"{chain}_phase{number}_clock"})
    assert len(found) == 24


def test_chain_table_takes_a_flip_flop_chain():
    reference = chains.Chain("dfrbp", "sg13g2_dfrbp_1", data="D", clock="CLK", output="Q",
                             phases=("CLK_DFRBP",), inputs={"RESET_B": "RESET_B"})
    table = (*chains.CHAINS, reference)
    text = chains.netlist(table)
    found = instances(text)
    flops = [pins for cell, pins in found.values() if cell == "sg13g2_dfrbp_1"]
    assert len(flops) == 8
    assert {pins["CLK"] for pins in flops} == {"dfrbp_phase1_clock"}
    assert {pins["RESET_B"] for pins in flops} == {"RESET_B"}
    assert "  input RESET_B;" in text.splitlines()


@pytest.mark.parametrize("change, says", [
    (dict(name="latdice"), "chain latdice appears twice"),
    (dict(name="other", phases=("PHI1", "PHI3")), "ports PHI1 belong to more than one chain"),
    (dict(name="other", phases=("PHI3", "PHI3")), "names a phase port twice"),
    (dict(name="other", phases=()), "has no phase port"),
    (dict(name="other", phases=("PHI3",), length=1), "has 1 cells, at least 2"),
    (dict(name="other", phases=("PHI3",), clock="D"), "uses a pin of dimpl_latdice_1 twice"),
    (dict(name="other", phases=("PHI3",), inputs={"RESET_B": "PHI1"}),
     "ports PHI1 are both a common input and a chain's own"),
])
def test_chain_table_refused(change, says):
    base = chains.CHAINS[0]
    other = chains.Chain(**{**base.__dict__, **change})
    with pytest.raises(ValueError, match=says):
        chains.netlist((base, other))


def test_generated_netlist_passes(tmp_path, capsys):
    path = tmp_path / "dimpl_chains.v"
    assert chains.main(["--out", str(path)]) == 0
    code, lines = run(capsys, path)
    assert code == 0, lines
    assert lines[-1].startswith("check_clocks: PASS: 16 clock pins of 4 phases")


@pytest.mark.parametrize("case", ["block_good", "block_diode", "block_cts_with_hook"])
def test_case_passes(capsys, case):
    code, lines = run(capsys, CASES / f"{case}.v")
    assert code == 0, lines
    assert len(lines) == 1 and lines[0].startswith("check_clocks: PASS")


# case: a part of each line that must be printed, one entry for each problem
FAILS = {
    "block_cts_buffer": [
        *[f"latdice phase 1: {name}.GATE is on clknet_0_latdice_phase1_clock (driven by "
          "clkbuf_0_latdice_phase1_clock.X), not on latdice_phase1_clock from "
          "latdice_phase1_driver_stage2.Y" for name in PHASE1_LATCHES],
        "sg13g2_buf_8 clkbuf_0_latdice_phase1_clock.A also sits on the driver output net",
    ],
    "block_other_phase": [
        "latdice phase 1: latdice_cell2.GATE is on latdice_phase2_clock (driven by "
        "latdice_phase2_driver_stage2.Y), not on latdice_phase1_clock",
        "latdice phase 2: dimpl_latdice_1 latdice_cell2.GATE also sits on the driver output net",
    ],
    "block_missing_latch": ["latdice phase 2: latdice_cell5 (dimpl_latdice_1) is missing"],
    "block_resized_driver": [
        "latdice_phase1_driver_stage2 is a sg13g2_inv_8, not the sg13g2_inv_4 of the driver"],
    "block_second_driver": [
        "the driver output net is latdice_phase1_clock (driven by latdice_phase1_driver_stage2.Y, "
        "latdice_phase1_driver_stage2_clone.Y), not driven by latdice_phase1_driver_stage2.Y alone",
        "sg13g2_inv_4 latdice_phase1_driver_stage2_clone.Y also sits on the driver output net"],
    "block_middle_buffer": [
        "latdice_phase1_driver_stage2.A is on clknet_0_latdice_phase1_driver_middle (driven by "
        "clkbuf_0_latdice_phase1_driver_middle.X), not on the output of "
        "latdice_phase1_driver_stage1"],
    "block_port_buffer": [
        "latdice_phase1_driver_stage1.A is on net_phi1 (driven by input_phi1.X), not on port PHI1"],
    "block_unknown_cell": ["cells nokit_inv_1 have no LEF macro, so their drivers are unknown"],
    "block_cts_without_hook": [
        "latdice phase 1: driver instances latdice_phase1_driver_stage1, "
        "latdice_phase1_driver_stage2 are missing",
        "latdice phase 2: driver instances latdice_phase2_driver_stage1, "
        "latdice_phase2_driver_stage2 are missing",
        "lattdice phase 1: driver instances lattdice_phase1_driver_stage1, "
        "lattdice_phase1_driver_stage2 are missing",
        "lattdice phase 2: driver instances lattdice_phase2_driver_stage1, "
        "lattdice_phase2_driver_stage2 are missing",
        *[f"{name}.GATE is on net" for name in PHASE1_LATCHES + PHASE2_LATCHES
          + TDICE_PHASE1_LATCHES + TDICE_PHASE2_LATCHES],
    ],
}


@pytest.mark.parametrize("case", sorted(FAILS))
def test_case_fails(capsys, case):
    code, lines = run(capsys, CASES / f"{case}.v")
    assert code == 1
    assert lines[-1].startswith("check_clocks: FAIL")
    for says in FAILS[case]:
        assert any(says in line for line in lines), (says, lines)
    assert len(lines) == len(FAILS[case]) + 1, lines


def test_garbled_netlist_fails(capsys):
    code, lines = run(capsys, CASES / "block_garbled.v")
    assert code == 1
    assert lines == [f"check_clocks: FAIL: {CASES / 'block_garbled.v'}: expected a named "
                     "connection .PIN(net), found 'end of file' at token 206"]


def test_missing_netlist_fails(tmp_path, capsys):
    code, lines = run(capsys, tmp_path / "6_final.v")
    assert code == 1
    assert lines == [f"check_clocks: FAIL: netlist {tmp_path / '6_final.v'} is missing"]


def test_empty_netlist_fails(tmp_path, capsys):
    path = tmp_path / "6_final.v"
    path.write_text("")
    code, lines = run(capsys, path)
    assert code == 1
    assert lines == [f"check_clocks: FAIL: {path}: no module dimpl_chains (modules found: none)"]


def test_other_module_fails(tmp_path, capsys):
    path = changed_case(tmp_path, "endmodule\n", "endmodule\nmodule extra (); endmodule\n")
    code, lines = run(capsys, path)
    assert code == 1
    assert "modules extra beside dimpl_chains" in lines[0]


def test_missing_lef_fails(tmp_path, capsys):
    code, lines = run(capsys, CASES / "block_good.v", "--lef", tmp_path / "none.lef")
    assert code == 1
    assert lines == [f"check_clocks: FAIL: LEF {tmp_path / 'none.lef'} is missing"]


def test_lef_without_direction_fails(tmp_path, capsys):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO nokit_inv_1\n  PIN A\n    USE SIGNAL ;\n  END A\nEND nokit_inv_1\n")
    code, lines = run(capsys, CASES / "block_good.v", "--lef", lef)
    assert code == 1
    assert lines == [f"check_clocks: FAIL: LEF {lef}: pins without DIRECTION in nokit_inv_1"]


def test_missing_pdk_root_fails(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT")
    code, lines = run(capsys, CASES / "block_good.v")
    assert code == 1
    assert lines == ["check_clocks: FAIL: PDK_ROOT is not set, so the kit's LEF is not found"]


def test_supply_pins_drive_nothing():
    directions = check_clocks.read_lef_directions(check_clocks.default_lefs())
    assert directions["sg13g2_antennanp"] == {"VDD": "power", "VSS": "power", "A": "input"}
    assert directions["dimpl_latdice_1"] == {
        "D": "input", "GATE": "input", "Q": "output", "VDD": "power", "VSS": "power"}


def test_escaped_names_buses_and_assign(tmp_path, capsys):
    path = changed_case(
        tmp_path,
        "  wire latdice_phase1_clock;",
        "  wire latdice_phase1_clock;\n  wire [1:0] \\gate_bus ;\n"
        "  assign \\gate_bus [0] = latdice_phase1_clock;",
        ".GATE(latdice_phase1_clock), .Q(latdice_q2)", ".GATE(\\gate_bus [0]), .Q(latdice_q2)")
    code, lines = run(capsys, path)
    assert code == 0, lines


def test_assign_loop_fails(tmp_path, capsys):
    path = changed_case(
        tmp_path,
        "  wire latdice_q0;",
        "  wire latdice_q0;\n  assign net_a = net_b;\n  assign net_b = net_a;",
        ".D(latdice_q0)", ".D(net_a)")
    code, lines = run(capsys, path)
    assert code == 1
    assert lines == [f"check_clocks: FAIL: {path}: assign statements join net_a to itself"]


def test_unknown_pin_fails(tmp_path, capsys):
    path = changed_case(tmp_path, ".Q(latdice_q2)", ".QN(latdice_q2)")
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[0] == ("check_clocks: latdice_cell2 connects pin QN, which dimpl_latdice_1 "
                        "does not have")


def test_concatenation_fails(tmp_path, capsys):
    path = changed_case(tmp_path, ".D(latdice_q1)", ".D({latdice_q1})")
    code, lines = run(capsys, path)
    assert code == 1
    assert "expected a net name, found '{'" in lines[0]


def test_no_phase_fails():
    netlist = check_clocks.read_netlist(CASES / "block_good.v")
    directions = check_clocks.read_lef_directions(check_clocks.default_lefs())
    assert check_clocks.check(netlist, directions, []) == [
        "the chain table gives no phase to check"]


def test_second_driver_between_stages_fails(tmp_path, capsys):
    stage1 = ("  sg13g2_inv_1 latdice_phase2_driver_stage1 "
              "(.A(PHI2), .Y(latdice_phase2_driver_middle));")
    clone = stage1.replace("stage1 ", "stage1_clone ")
    path = changed_case(tmp_path, stage1, f"{stage1}\n{clone}")
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[0] == (
        "check_clocks: latdice phase 2: the net between the driver stages is "
        "latdice_phase2_driver_middle (driven by latdice_phase2_driver_stage1.Y, "
        "latdice_phase2_driver_stage1_clone.Y)")


def test_missing_phase_port_fails(tmp_path, capsys):
    path = changed_case(tmp_path, "(PHI1, PHI2,", "(PHI1,", "  input PHI2;", "  wire PHI2;")
    code, lines = run(capsys, path)
    assert code == 1
    assert "latdice phase 2: the netlist has no input port PHI2" in lines[0]


def test_unconnected_driver_output_fails(tmp_path, capsys):
    path = changed_case(tmp_path, ".A(latdice_phase2_driver_middle), .Y(latdice_phase2_clock)",
                        ".A(latdice_phase2_driver_middle), .Y()")
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[0] == ("check_clocks: latdice phase 2: latdice_phase2_driver_stage2.Y is on "
                        "no net")
    assert len(lines) == 6


def test_other_latch_cell_fails(tmp_path, capsys):
    path = changed_case(tmp_path, "dimpl_latdice_1 latdice_cell3", "sg13g2_dlhq_1 latdice_cell3")
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[:-1] == ["check_clocks: latdice phase 2: latdice_cell3 is a sg13g2_dlhq_1, "
                          "not a dimpl_latdice_1"]


def test_latch_on_phase_port_fails(tmp_path, capsys):
    path = changed_case(tmp_path, ".GATE(latdice_phase1_clock), .Q(latdice_q4)",
                        ".GATE(PHI1), .Q(latdice_q4)")
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[:-1] == ["check_clocks: latdice phase 1: latdice_cell4.GATE is on PHI1 (driven "
                          "by port PHI1), not on latdice_phase1_clock from "
                          "latdice_phase1_driver_stage2.Y"]
