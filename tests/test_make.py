"""CELLS on each per-cell step of the Makefile, and each `dimpl` subcommand on one named cell."""
import os
import subprocess
import tomllib
from pathlib import Path

import pytest

from dimpl import cli

ROOT = Path(__file__).resolve().parents[1]
CELL = "dimpl_latdice_1"
OTHER = "dimpl_lattdice_1"
KIT_REFERENCE = "sg13g2_dlhq_1"
LIBERTY = ROOT / "tests/cases/verilog_typ.lib"

# a step's command line, found by these words, and the step that runs it
COMMANDS = {
    "-m dimpl build": "gds",
    "-m dimpl lef": "lef",
    "-m dimpl check template": "checks",
    "-m dimpl check widths": "checks",
    "-m dimpl spacing": "spacing",
    "signoff extract": "extract",
    "-m dimpl char": "lib",
    "-m dimpl verilog": "verilog",
}
STEPS = list(dict.fromkeys(COMMANDS.values()))


def dry_run(*words):
    """(exit code, output) of `make -n WORDS` in the project root, free of an outer make's flags."""
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    done = subprocess.run(["make", "-n", *words], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=60)
    return done.returncode, done.stdout + done.stderr


def command_line(output, words):
    found = [line for line in output.splitlines() if words in line]
    assert len(found) == 1, f"{len(found)} lines hold {words!r}:\n{output}"
    return found[0]


def cell_names(line):
    return [word for word in line.split() if word.startswith(("dimpl_", "sg13g2_"))]


def library_cells():
    with open(ROOT / "signoff/dimpl.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def test_cells_reaches_the_command_line_of_every_per_cell_step():
    code, output = dry_run(*STEPS, f"CELLS={CELL}")
    assert code == 0, output
    for words in COMMANDS:
        assert cell_names(command_line(output, words)) == [CELL], words


def test_without_cells_each_step_takes_every_cell_and_extract_its_kit_reference():
    code, output = dry_run(*STEPS)
    assert code == 0, output
    for words in COMMANDS:
        names = cell_names(command_line(output, words))
        if words == "signoff extract":
            assert sorted(names) == sorted(library_cells() + [KIT_REFERENCE])
        else:
            assert names == [], words


@pytest.mark.parametrize("goals", [[], ["all"], ["block"], ["views"], ["test"], ["gds", "block"]])
def test_a_whole_library_target_refuses_cells_before_any_step(goals):
    code, output = dry_run(*goals, f"CELLS={CELL}")
    assert code != 0
    assert f"CELLS={CELL} is for gds lef checks spacing extract lib verilog only" in output
    assert "-m dimpl" not in output


def test_a_newer_pyproject_remakes_the_venv_before_the_first_step():
    code, output = dry_run("-W", "pyproject.toml", "gds", f"CELLS={CELL}")
    assert code == 0, output
    lines = output.splitlines()
    install = lines.index(command_line(output, "-m pip install -q -r build/venv/requirements.txt.new"))
    assert "PIP_CACHE_DIR=build/cache/pip" in lines[install - 1] + lines[install]
    assert lines.index(command_line(output, "python3 -m venv build/venv")) < install
    assert install < lines.index(command_line(output, "-m dimpl build"))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A configuration of both library cells whose layouts lie in a folder of their own, and
    `dimpl build` of CELL alone into it: (configuration, its folder, exit code of the build)."""
    folder = tmp_path_factory.mktemp("library")
    config = folder / "dimpl.toml"
    config.write_text(f'include = "signoff/dimpl.limits.toml"\n\n[library]\n'
                      f'cells = ["{CELL}", "{OTHER}"]\nlayout = "{folder}/gds/{{cell}}.gds"\n'
                      f'schematic = "cells/{{cell}}/{{cell}}.cdl"\nlef = ["views/lef/{{cell}}.lef"]\n')
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        code = cli.main(["build", "--config", str(config), CELL])
    return config, folder, code


def subcommand(name, config, out, cells):
    words = {
        "build": ["build", "--config", config],
        "lef": ["lef", "--config", config, "--out", out],
        "check template": ["check", "template", "--config", config],
        "check widths": ["check", "widths", "--config", config],
        "spacing": ["spacing", "--config", config, "--out", out],
        "char": ["char", "--config", config, "--extracted", out, "--out", out],
        "verilog": ["verilog", "--config", config, "--lib", LIBERTY, "--out", out],
    }[name]
    return [str(word) for word in words] + list(cells)


def run(name, config, out, cells, capsys):
    code = cli.main(subcommand(name, config, out, cells))
    captured = capsys.readouterr()
    return code, captured.out + captured.err


def test_build_of_one_cell_writes_only_that_cell(built):
    _, folder, code = built
    assert code == 0
    assert sorted(path.name for path in (folder / "gds").iterdir()) == [f"{CELL}.gds"]


@pytest.mark.parametrize("name", ["lef", "spacing", "verilog"])
def test_one_named_cell_writes_only_that_cells_file(name, built, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    config, _, _ = built
    code, output = run(name, config, tmp_path / "out", [CELL], capsys)
    assert code == 0, output
    assert sorted(path.stem for path in (tmp_path / "out").iterdir()) == [CELL]
    assert OTHER not in output


@pytest.mark.parametrize("name", ["lef", "check template", "check widths", "spacing", "verilog"])
def test_without_a_name_the_cell_not_built_fails(name, built, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    config, _, _ = built
    code, output = run(name, config, tmp_path / "out", [], capsys)
    assert code == 1
    assert OTHER in output


@pytest.mark.parametrize("name", ["check template", "check widths"])
def test_a_check_of_one_named_cell_reads_only_that_cell(name, built, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    config, _, _ = built
    code, output = run(name, config, tmp_path / "out", [CELL], capsys)
    assert code == 0, output
    assert f"{name}: PASS" in output
    assert CELL in output and OTHER not in output


def test_char_of_one_named_cell_reads_only_that_cells_netlist(built, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    config, _, _ = built
    (tmp_path / "out").mkdir()
    code, output = run("char", config, tmp_path / "out", [OTHER], capsys)
    assert code == 1
    assert f"no extracted netlist at {tmp_path / 'out' / OTHER}.spice" in output
    assert f"{CELL}.spice" not in output
    assert not (tmp_path / "out" / "views").exists()


@pytest.mark.parametrize("name", ["build", "lef", "check template", "check widths", "spacing", "char",
                                  "verilog"])
def test_a_name_not_in_the_library_is_refused(name, built, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    config, folder, _ = built
    before = sorted((folder / "gds").iterdir())
    code, output = run(name, config, tmp_path / "out", [CELL, "dimpl_other_1"], capsys)
    assert code == 1
    assert f"dimpl_other_1 not in [library] cells of {config}" in output
    assert not (tmp_path / "out").exists()
    assert sorted((folder / "gds").iterdir()) == before


@pytest.mark.parametrize("name", ["build", "lef", "check template", "check widths", "spacing", "char",
                                  "verilog"])
def test_a_configuration_without_library_fails(name, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    config = tmp_path / "dimpl.toml"
    config.write_text('include = "signoff/dimpl.limits.toml"\n')
    code, output = run(name, config, tmp_path / "out", [CELL], capsys)
    assert code == 1
    assert "[library] lists no cells" in output
    assert not (tmp_path / "out").exists()
