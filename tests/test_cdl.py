"""dimpl/cdl.py, the one reader of CDL and extracted netlists, and its use by the LEF writer
and the width check. Each case is a small CDL written to tmp_path."""
from pathlib import Path

import pytest

from dimpl import cdl, lef
from dimpl.checks import widths

ROOT = Path(__file__).resolve().parents[1]
CELL = "dimpl_cdlcase_1"
HEAD = f".SUBCKT {CELL} A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
NMOS = "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1\n"
PMOS = "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1\n"
GOOD = HEAD + NMOS + PMOS + ".ENDS\n"


def written(tmp_path, text):
    path = tmp_path / "case.cdl"
    path.write_text(text)
    return path


def refused(tmp_path, text, reader=cdl.schematic):
    path = written(tmp_path, text)
    with pytest.raises(cdl.CdlError) as error:
        reader(path, CELL)
    return str(error.value).replace(str(path), "FILE")


@pytest.mark.parametrize("cell, devices", [("dimpl_latdice_1", 28), ("dimpl_lattdice_1", 44)])
def test_project_cdl_reads(cell, devices):
    found = cdl.schematic(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    assert found.ports == ["D", "GATE", "Q", "VDD", "VSS"]
    assert found.pininfo == {"D": "I", "GATE": "I", "Q": "O", "VDD": "B", "VSS": "B"}
    assert len(found.devices) == devices
    assert {device.model for device in found.devices} == {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_device_reads_with_its_sizes(tmp_path):
    (first, second) = cdl.schematic(written(tmp_path, GOOD), CELL).devices
    assert (first.name, first.drain, first.gate, first.source, first.bulk, first.model) == \
        ("MN0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos")
    assert (first.w_um, first.l_um) == (pytest.approx(0.50), pytest.approx(0.13))
    assert (first.ng, first.m, first.line) == (1, 1, 3)
    assert (second.w_um, second.line) == (pytest.approx(0.42), 4)


def test_continuation_line_joins_its_device(tmp_path):
    text = (HEAD + "MN0 Y A VSS VSS sg13_lv_nmos m=3\n* a comment between\n+ w=0.50u l=0.13u\n"
            "  + ng=2\n.ENDS\n")
    (device,) = cdl.schematic(written(tmp_path, text), CELL).devices
    assert (device.m, device.ng, device.w_um, device.line) == (3, 2, pytest.approx(0.50), 3)


def test_ng_and_m_default_to_1(tmp_path):
    text = HEAD + "MN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=130n\n.ENDS\n"
    (device,) = cdl.schematic(written(tmp_path, text), CELL).devices
    assert (device.ng, device.m, device.l_um) == (1, 1, pytest.approx(0.13))


@pytest.mark.parametrize("line, reason", [
    ("garbage here", "not an M-line, an X-line, a C-line or an R-line"),
    ("V1 A VSS 1.2", "not an M-line, an X-line, a C-line or an R-line"),
    (".include other.cdl", "not an M-line, an X-line, a C-line or an R-line"),
    ("MN1 Y A VSS sg13_lv_nmos w=0.50u l=0.13u", "an M-line has four nets (drain, gate, source, bulk)"),
    ("MN1 Y A VSS VSS VSS sg13_lv_nmos w=0.50u l=0.13u",
     "an M-line has four nets (drain, gate, source, bulk)"),
    ("MN1 Y A VSS VSS sg13_lv_nmos w= l=0.13u", "parameter 'w=' is not key=value"),
    ("MN1 Y A VSS VSS sg13_lv_nmos w=0.50u extra l=0.13u", "'extra' stands after the parameters"),
    ("MN1", "no nets and model"),
    (".ENDS other", f"it does not end .SUBCKT {CELL}"),
    (f".SUBCKT {CELL}_2 A", f".SUBCKT {CELL} of line 1 has no .ENDS before it"),
])
def test_unreadable_line_is_named_with_file_and_line(tmp_path, line, reason):
    said = refused(tmp_path, HEAD + NMOS + line + "\n" + PMOS + ".ENDS\n", cdl.read)
    assert said.startswith(f"FILE, line 4: cannot read {line!r}: {reason}"), said


def test_unreadable_line_outside_the_cell_is_refused(tmp_path):
    said = refused(tmp_path, GOOD + "junk after the cell\n")
    assert said.startswith("FILE, line 6: cannot read 'junk after the cell'")


def test_line_after_end_is_not_read(tmp_path):
    assert len(cdl.schematic(written(tmp_path, GOOD + ".END\njunk after the end\n"), CELL).devices) == 2


@pytest.mark.parametrize("text, said", [
    (HEAD + NMOS, f"FILE: .SUBCKT {CELL} of line 1 has no .ENDS"),
    ("+ w=0.50u\n" + GOOD, "FILE, line 1: a continuation line with no line before it"),
    (GOOD + ".ENDS\n", "FILE, line 6: cannot read '.ENDS': .ENDS outside a .SUBCKT"),
    (GOOD + GOOD, f"FILE, line 6: cannot read '{HEAD.splitlines()[0]}': .SUBCKT {CELL} is defined twice"),
    (f".SUBCKT {CELL} A Y A\n.ENDS\n",
     f"FILE, line 1: cannot read '.SUBCKT {CELL} A Y A': a port is named twice"),
    ("*.PININFO A:I\n" + GOOD, "FILE, line 1: cannot read '*.PININFO A:I': *.PININFO outside a .SUBCKT"),
    (HEAD + "*.PININFO A:O\n.ENDS\n", "FILE, line 3: cannot read '*.PININFO A:O': *.PININFO gives A twice"),
    (HEAD.replace("A:I", "A:X") + ".ENDS\n", "FILE, line 2: cannot read *.PININFO entry 'A:X'"),
    (".SUBCKT\n.ENDS\n", "FILE, line 1: cannot read '.SUBCKT': no subcircuit name"),
])
def test_garbled_structure_is_refused(tmp_path, text, said):
    assert refused(tmp_path, text, cdl.read) == said


def test_missing_file_is_named(tmp_path):
    with pytest.raises(cdl.CdlError, match=f"no CDL at {tmp_path / 'absent.cdl'}"):
        cdl.read(tmp_path / "absent.cdl")
    with pytest.raises(cdl.CdlError, match=f"no extracted netlist at {tmp_path / 'absent.spice'}"):
        cdl.read(tmp_path / "absent.spice", "extracted netlist")


def test_file_that_is_not_text_is_refused(tmp_path):
    path = tmp_path / "case.cdl"
    path.write_bytes(b"\xff\xfe\x00garbled")
    with pytest.raises(cdl.CdlError, match=f"unreadable CDL {path}"):
        cdl.read(path)


def test_cell_the_file_does_not_hold_is_named(tmp_path):
    assert refused(tmp_path, GOOD.replace(CELL, "other_cell")) == f"FILE has no .SUBCKT {CELL}"


@pytest.mark.parametrize("device, said", [
    (NMOS.replace("sg13_lv_nmos", "sg13_hv_nmos"),
     "MN0 has model sg13_hv_nmos, not sg13_lv_nmos or sg13_lv_pmos"),
    (NMOS.replace("sg13_lv_nmos", "nmos"), "MN0 has model nmos, not sg13_lv_nmos or sg13_lv_pmos"),
    ("XN0 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u\n", "XN0 is not an M-line; the cell's CDL is flat"),
    ("X1 A Y VDD VSS sg13g2_inv_1\n", "X1 is not an M-line; the cell's CDL is flat"),
    ("C1 Y VSS 1f\n", "C1 is not an M-line; the cell's CDL is flat"),
    (NMOS.replace("ng=1", "nf=1"), "MN0: parameter nf is none of w, l, ng, m"),
    (NMOS.replace(" w=0.50u", ""), "MN0: w is not a positive length: None"),
    (NMOS.replace("l=0.13u", "l=abc"), "MN0: l is not a positive length: 'abc'"),
    (NMOS.replace("w=0.50u", "w=-0.50u"), "MN0: w is not a positive length: '-0.50u'"),
    (NMOS.replace("ng=1", "ng=0"), "MN0: ng is not a whole number of at least 1: '0'"),
    (NMOS.replace("m=1", "m=1.5"), "MN0: m is not a whole number of at least 1: '1.5'"),
])
def test_device_other_than_a_sized_kit_mos_is_refused(tmp_path, device, said):
    assert refused(tmp_path, HEAD + PMOS + device + ".ENDS\n").startswith(f"FILE, line 4: {said}")


def test_extracted_netlist_reads_devices_calls_and_parasitics(tmp_path):
    path = written(tmp_path, f".subckt {CELL} A Y VDD VSS\n"
                             "X0 Y A VSS VSS sg13_lv_nmos ad=0.12p pd=1.03u as=81.9f ps=0.81u "
                             "w=0.5u l=0.13u\n"
                             "X1 A Y VDD VSS other_block\n"
                             "Cw0 A Y 4.456e-17\n"
                             "R1 A Y 10\n.ends\n")
    found = cdl.read(path, "extracted netlist")[CELL]
    assert [(element.kind, element.model) for element in found.elements] == \
        [("X", "sg13_lv_nmos"), ("X", "other_block"), ("C", "4.456e-17"), ("R", "10")]


@pytest.mark.parametrize("line, reason", [
    ("X0 Y A VSS sg13_lv_nmos w=0.5u l=0.13u", "a sg13_lv_nmos has four nets (drain, gate, source, bulk)"),
    ("X0 Y A VSS VSS VDD sg13_hv_pmos", "a sg13_hv_pmos has four nets (drain, gate, source, bulk)"),
    ("C1 A Y", "a C-line has two nets and a value"),
    ("C1 A Y VSS 1f", "a C-line has two nets and a value"),
    ("R1 A Y ten", "an R-line has two nets and a value"),
])
def test_garbled_extracted_line_is_refused(tmp_path, line, reason):
    path = written(tmp_path, f".subckt {CELL} A Y VDD VSS\n{line}\n.ends\n")
    with pytest.raises(cdl.CdlError) as error:
        cdl.read(path, "extracted netlist")
    assert str(error.value) == f"{path}, line 2: cannot read {line!r}: {reason}"


def test_lef_refuses_a_device_of_another_model(tmp_path):
    path = written(tmp_path, HEAD + NMOS.replace("sg13_lv_nmos", "sg13_hv_nmos") + ".ENDS\n")
    with pytest.raises(lef.LefError, match="MN0 has model sg13_hv_nmos, not sg13_lv_nmos or sg13_lv_pmos"):
        lef.cdl_ports(path, CELL)


def test_lef_refuses_a_junk_line(tmp_path):
    path = written(tmp_path, HEAD + "junk\n" + NMOS + ".ENDS\n")
    with pytest.raises(lef.LefError, match=f"{path}, line 3: cannot read 'junk'"):
        lef.cdl_ports(path, CELL)


def test_lef_reads_ports_and_directions(tmp_path):
    assert lef.cdl_ports(written(tmp_path, GOOD), CELL) == \
        [("A", "INPUT"), ("Y", "OUTPUT"), ("VDD", "INOUT"), ("VSS", "INOUT")]


def test_width_count_refuses_a_device_of_another_model(tmp_path):
    path = written(tmp_path, HEAD + NMOS + PMOS.replace("sg13_lv_pmos", "sg13_hv_pmos") + ".ENDS\n")
    with pytest.raises(widths.CdlError, match="MP0 has model sg13_hv_pmos"):
        widths.cdl_fingers(path, CELL)


def test_width_count_refuses_a_junk_line(tmp_path):
    path = written(tmp_path, HEAD + NMOS + "junk\n.ENDS\n")
    with pytest.raises(widths.CdlError, match=f"{path}, line 4: cannot read 'junk'"):
        widths.cdl_fingers(path, CELL)


def test_width_count_sums_ng_times_m(tmp_path):
    text = HEAD + NMOS.replace("m=1", "m=2").replace("ng=1", "ng=3") + PMOS + ".ENDS\n"
    assert widths.cdl_fingers(written(tmp_path, text), CELL) == 2 * 3 + 1
