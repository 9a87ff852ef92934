"""The pair study (benches/pairs.py), its bisection, its report path, the spacing table it reads
and its committed report."""
import hashlib
import itertools
import os
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from dimpl import spacing

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pairs  # noqa: E402
import strike  # noqa: E402

REPORT = ROOT / "doc/study/pairs_schematic.md"
LAST_HALVING_FC = pairs.Q_MAX_FC / 2 ** pairs.HALVINGS
LEVELS = {0: {"x0": 1, "x1": 0, "x2": 1, "x3": 0}, 1: {"x0": 0, "x1": 1, "x2": 0, "x3": 1}}


def upsets_from(threshold_fc, asked):
    def run(q_fc):
        asked.append(q_fc)
        return SimpleNamespace(upset=int(q_fc >= threshold_fc))
    return run


@pytest.mark.parametrize("threshold_fc", [123.4, 876.5])
def test_critical_charge_is_found_within_the_last_halving(threshold_fc):
    """One threshold below the first midpoint, one above it."""
    asked = []
    found = pairs.critical_fc(upsets_from(threshold_fc, asked))
    assert threshold_fc <= found <= threshold_fc + LAST_HALVING_FC
    assert len(asked) == 1 + pairs.HALVINGS


def test_target_that_never_upsets_is_reported_above_the_range():
    asked = []
    found = pairs.critical_fc(upsets_from(float("inf"), asked))
    assert (found, pairs.fc(found), asked) == (None, "> 1000", [pairs.Q_MAX_FC])


def fake_report(rows, runs, checks, digest, found):
    return f"{digest}\n"


def test_report_is_written_under_doc_study(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(pairs, "netlist_digest", lambda: "0123456789ab")
    monkeypatch.setattr(pairs, "read_spacing", lambda: pairs.Spacing("", "0" * 64, {}))
    monkeypatch.setattr(pairs, "layout_digest", lambda: "0" * 64)
    monkeypatch.setattr(pairs, "study", lambda: ([], 2, []))
    monkeypatch.setattr(pairs, "report", fake_report)
    assert pairs.main([]) == 0
    assert (tmp_path / "doc/study/pairs_schematic.md").read_text() == "0123456789ab\n"


def test_schematic_changed_during_the_study_fails(tmp_path, monkeypatch, capsys):
    digests = iter(["0123456789ab", "ba9876543210"])
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(pairs, "netlist_digest", lambda: next(digests))
    monkeypatch.setattr(pairs, "read_spacing", lambda: pairs.Spacing("", "0" * 64, {}))
    monkeypatch.setattr(pairs, "layout_digest", lambda: "0" * 64)
    monkeypatch.setattr(pairs, "study", lambda: ([], 2, []))
    monkeypatch.setattr(pairs, "report", fake_report)
    assert pairs.main([]) == 1
    assert f"{pairs.NETLIST} changed during the study" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_layout_changed_during_the_study_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(pairs, "netlist_digest", lambda: "0123456789ab")
    monkeypatch.setattr(pairs, "read_spacing", lambda: pairs.Spacing("", "0" * 64, {}))
    monkeypatch.setattr(pairs, "layout_digest", lambda: "1" * 64)
    monkeypatch.setattr(pairs, "study", lambda: ([], 2, []))
    monkeypatch.setattr(pairs, "report", fake_report)
    assert pairs.main([]) == 1
    assert f"{pairs.LAYOUT} changed during the study" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def write_spacing_table(root, layout_bytes=b"a layout", table_digest=None, levels=LEVELS, leave_out=()):
    """build/gds/dimpl_latdice_1.gds and its table under root, written by dimpl.spacing's own
    writer. Pair x0 x1 is 1.0 um apart and joined by MA, every other pair 2.0 um."""
    gds = root / pairs.LAYOUT
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.write_bytes(layout_bytes)
    rows = []
    for pair in itertools.combinations(pairs.NODES, 2):
        for bit in pairs.STATES:
            if (pair, bit) in leave_out:
                continue
            near = pair == ("x0", "x1")
            rows.append(spacing.Row(pair, bit, tuple(levels[bit][n] for n in pair), (1, 1),
                                    1.0 if near else 2.0, 0.5 if near else 1.5, "MA" if near else None))
    measured = spacing.Measured(pairs.CELL, Path(pairs.LAYOUT), table_digest or spacing.sha256(gds),
                                Path(pairs.NETLIST), 0.001, list(pairs.NODES), rows, [], [])
    table = root / pairs.SPACING
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text(spacing.table_text(measured, "python -m dimpl spacing"))


def study_rows(charges_fc=None):
    """A row per pair and stored bit; charges_fc {(pair, bit): fC or None} or 12.5 fC for all."""
    return [(pair, bit, [LEVELS[bit][n] for n in pair], 12.5 if charges_fc is None else charges_fc.get((pair, bit)))
            for pair in itertools.combinations(pairs.NODES, 2) for bit in pairs.STATES]


def study_report(tmp_path, monkeypatch, rows, checks=None):
    monkeypatch.chdir(tmp_path)
    write_spacing_table(tmp_path)
    monkeypatch.setattr(pairs, "ngspice_version", lambda: "45")
    checks = checks or [SimpleNamespace(error_pct=0.01, wrong_sense=0)]
    return pairs.report(rows, 3, checks, "0123456789ab", pairs.read_spacing()).splitlines()


def test_spacing_table_of_the_current_layout_is_read(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_spacing_table(tmp_path)
    found = pairs.read_spacing()
    assert (found.command, found.digest) == ("python -m dimpl spacing",
                                             hashlib.sha256(b"a layout").hexdigest())
    assert found.rows[(("x0", "x1"), 1)] == pairs.Distance([0, 1], "1.000", "0.500", "MA")
    assert found.rows[(("x2", "x3"), 0)] == pairs.Distance([1, 0], "2.000", "1.500", "none")


def test_missing_spacing_table_fails_before_any_run(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(pairs, "netlist_digest", lambda: "0123456789ab")
    monkeypatch.setattr(pairs, "study", lambda: pytest.fail("the study ran"))
    assert pairs.main([]) == 1
    assert f"no spacing table at {pairs.SPACING}" in capsys.readouterr().err


def test_spacing_table_of_another_layout_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(pairs, "netlist_digest", lambda: "0123456789ab")
    write_spacing_table(tmp_path, table_digest=hashlib.sha256(b"another layout").hexdigest())
    monkeypatch.setattr(pairs, "study", lambda: pytest.fail("the study ran"))
    assert pairs.main([]) == 1
    assert f"{pairs.SPACING} is of another layout" in capsys.readouterr().err


def test_spacing_table_without_the_layout_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_spacing_table(tmp_path)
    (tmp_path / pairs.LAYOUT).unlink()
    with pytest.raises(strike.StrikeError, match=f"no layout at {pairs.LAYOUT}"):
        pairs.read_spacing()


def test_spacing_table_without_a_pair_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_spacing_table(tmp_path, leave_out=[(("x1", "x3"), 0)])
    with pytest.raises(strike.StrikeError, match="lacks the pairs x1 x3 at 0"):
        pairs.read_spacing()


def test_distances_stand_beside_the_critical_charges(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_spacing_table(tmp_path)
    monkeypatch.setattr(pairs, "ngspice_version", lambda: "45")
    checks = [SimpleNamespace(error_pct=0.01, wrong_sense=0)]
    text = pairs.report(study_rows(), 3, checks, "0123456789ab", pairs.read_spacing())
    assert "| x0 x1 | 1 | 0 1 | 12.5 | 1.000 | 0.500 | MA |" in text
    assert "| x1 x3 | 0 | 0 0 | 12.5 | 2.000 | 1.500 | none |" in text
    digest = hashlib.sha256(b"a layout").hexdigest()[:12]
    assert (f"Distances: `python -m dimpl spacing`, table {pairs.SPACING}, layout {pairs.LAYOUT} "
            f"(sha256 {digest}).") in text


@pytest.mark.parametrize("charges_fc", [(20.0, 12.5), (12.5, 20.0)])
def test_report_gives_the_least_charge_of_a_pair(tmp_path, monkeypatch, charges_fc):
    rows = study_rows({(("x0", "x1"), bit): q_fc for bit, q_fc in zip(pairs.STATES, charges_fc)})
    lines = study_report(tmp_path, monkeypatch, rows)
    start = lines.index("Pairs that upset within 1000 fC (either stored bit):")
    assert lines[start + 2:start + 4] == ["1. x0 x1: from 12.5 fC", ""]


@pytest.mark.parametrize("errors_pct", [(0.01, 0.03), (0.03, 0.01)])
def test_report_gives_the_greatest_charge_error_and_every_wrong_sense(tmp_path, monkeypatch, errors_pct):
    checks = [SimpleNamespace(error_pct=e, wrong_sense=w) for e, w in zip(errors_pct, (2, 1))]
    lines = study_report(tmp_path, monkeypatch, study_rows(), checks)
    assert ("6. Source check over all runs: charge integrated by ngspice against the closed form, "
            "largest error 0.030 %; runs with the wrong sense: 3.") in lines


@pytest.mark.parametrize("one_bit", [0, 1])
def test_report_lists_the_pairs_that_upset_in_both_bits(tmp_path, monkeypatch, one_bit):
    """x0 x1 and x2 x3 upset in both stored bits, x0 x2 in one bit only, the others in none."""
    charges = {(("x0", "x1"), 0): 30.0, (("x0", "x1"), 1): 40.0, (("x0", "x2"), one_bit): 25.0,
               (("x2", "x3"), 0): 50.0, (("x2", "x3"), 1): 35.0}
    lines = study_report(tmp_path, monkeypatch, study_rows(charges))
    assert "Pairs that upset in both stored bits: x0 x1, x2 x3." in lines
    assert "1. x0 x2: from 25.0 fC" in lines


@pytest.mark.parametrize("one_bit", [0, 1])
def test_report_without_a_pair_that_upsets_in_both_bits_says_none(tmp_path, monkeypatch, one_bit):
    lines = study_report(tmp_path, monkeypatch, study_rows({(("x0", "x2"), one_bit): 25.0}))
    assert "Pairs that upset in both stored bits: none." in lines


def test_report_without_an_upset_says_none(tmp_path, monkeypatch):
    lines = study_report(tmp_path, monkeypatch, study_rows({}))
    start = lines.index("Pairs that upset within 1000 fC (either stored bit):")
    assert lines[start + 2] == "1. none"
    assert "| x0 x1 | 0 | 1 0 | > 1000 | 1.000 | 0.500 | MA |" in lines


SPACING_ROW = "| x2 x3 | 1 | 0 1 | 1 p+, 1 n+ | 2.000 | 1.500 | none |"


@pytest.mark.parametrize("row", [
    "| x2 x3 | 1 | 0 1 | 2.000 | 1.500 | none |",
    "| x2 x3 | 1 | 0 1 | 1 p+, 1 n+ | 2.000 | 1.500 | none | none |",
    "| x2 x3 | 2 | 0 1 | 1 p+, 1 n+ | 2.000 | 1.500 | none |",
    "| x2 x3 | 1.0 | 0 1 | 1 p+, 1 n+ | 2.000 | 1.500 | none |",
    "| x2 | 1 | 0 1 | 1 p+, 1 n+ | 2.000 | 1.500 | none |",
    "| x2 x3 | 1 | 0 a | 1 p+, 1 n+ | 2.000 | 1.500 | none |",
    "| x2 x3 | 1 | 0 1 0 | 1 p+, 1 n+ | 2.000 | 1.500 | none |",
])
def test_spacing_row_this_bench_does_not_read_fails(tmp_path, monkeypatch, row):
    """Each row follows the whole table, so only the refusal of the row itself can fail."""
    monkeypatch.chdir(tmp_path)
    write_spacing_table(tmp_path)
    table = tmp_path / pairs.SPACING
    text = table.read_text()
    assert text.count(SPACING_ROW + "\n") == 1
    table.write_text(text.replace(SPACING_ROW + "\n", f"{SPACING_ROW}\n{row}\n"))
    with pytest.raises(strike.StrikeError) as error:
        pairs.read_spacing()
    assert str(error.value) == f"{pairs.SPACING}: a row this bench does not read: {row}"


def test_spacing_table_with_a_second_row_for_a_pair_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_spacing_table(tmp_path)
    table = tmp_path / pairs.SPACING
    row = SPACING_ROW.replace("2.000", "0.900")
    table.write_text(table.read_text().replace(SPACING_ROW + "\n", f"{SPACING_ROW}\n{row}\n"))
    with pytest.raises(strike.StrikeError) as error:
        pairs.read_spacing()
    assert str(error.value) == f"{pairs.SPACING}: a second row for x2 x3 at 1: {row}"


@pytest.mark.parametrize("tool, says", [
    ("#!/bin/sh\nexec sleep 30\n", "ngspice -v: Command '['ngspice', '-v']' timed out after 0.5 seconds"),
    ("#!/bin/sh\necho ngspice\n", "ngspice -v names no version"),
    (None, "ngspice -v: [Errno 2] No such file or directory: 'ngspice'"),
])
def test_ngspice_version_that_cannot_be_read_fails(tmp_path, monkeypatch, tool, says):
    folder = tmp_path / "bin"
    folder.mkdir()
    if tool:
        (folder / "ngspice").write_text(tool)
        (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}" if tool else str(folder))
    monkeypatch.setattr(strike, "RUN_TIMEOUT_S", 0.5)
    with pytest.raises(strike.StrikeError) as error:
        pairs.ngspice_version()
    assert str(error.value) == says


def test_spacing_levels_unlike_the_strike_bench_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    swapped = {bit: {node: 1 - level for node, level in row.items()} for bit, row in LEVELS.items()}
    write_spacing_table(tmp_path, levels=swapped)
    with pytest.raises(strike.StrikeError, match="gives x0 x1 the levels 0 1 at stored bit 0, "
                                                 "the strike bench 1 0"):
        pairs.distances(study_rows(), pairs.read_spacing())


def test_committed_report_is_made_from_the_current_layout():
    """A change of the built layout without a rerun of `python -m dimpl spacing` and the study
    fails. The layout is build/gds/dimpl_latdice_1.gds, which `make gds` writes."""
    found = re.search(r"table (\S+), layout (\S+) \(sha256 ([0-9a-f]{12})\)", REPORT.read_text())
    assert found, f"{REPORT} names no layout digest"
    layout = ROOT / pairs.LAYOUT
    assert layout.is_file(), f"no {pairs.LAYOUT}: `make gds` builds it"
    digest = hashlib.sha256(layout.read_bytes()).hexdigest()[:12]
    assert found.groups() == (pairs.SPACING, pairs.LAYOUT, digest)


def test_committed_report_is_made_from_the_current_schematic():
    """A change of the schematic without a rerun of the study fails."""
    assert REPORT.read_text().splitlines()[0].startswith(f"Generated by `{pairs.COMMAND}`")
    found = re.search(r"schematic (\S+) \(sha256 ([0-9a-f]{12})\)", REPORT.read_text())
    assert found, f"{REPORT} names no schematic digest"
    digest = hashlib.sha256((ROOT / pairs.NETLIST).read_bytes()).hexdigest()[:12]
    assert found.groups() == (pairs.NETLIST, digest)
