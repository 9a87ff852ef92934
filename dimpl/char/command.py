import argparse
import re
import sys
import time
from pathlib import Path

from dimpl import cdl, project
from dimpl.char import latch as latches
from dimpl.char import library
from dimpl.char.decks import MOS_MODELS, SLEW_HIGH, SLEW_LOW, THRESHOLD, CharError, kit_corner
from dimpl.char.runs import run_jobs, workers

FAMILIES = ("latch",)


def configuration(path):
    """The sign-off configuration with the files it includes (the locked limits: kit and
    corners), lists joined."""
    whole = project.load(path)
    included = whole.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in project.load(name).items():
            if isinstance(value, list) and isinstance(whole.get(key), list):
                whole[key] = whole[key] + value
            else:
                whole.setdefault(key, value)
    return whole


def subcircuit(path, cell):
    """(ports, inner nets) of the cell in an extracted netlist, read by dimpl/cdl.py, which
    refuses a line it cannot read anywhere in the file."""
    if not Path(path).is_file():
        raise CharError(f"no extracted netlist at {path} (`make extract` writes it)")
    try:
        found = cdl.cell(path, cell, "extracted netlist")
    except cdl.CdlError as error:
        raise CharError(str(error)) from None
    nets = []
    for element in found.elements:
        if element.kind in "XM" and element.model not in MOS_MODELS:
            raise CharError(f"{path}, line {element.line}: {element.name} is a {element.model}, "
                            f"not a kit transistor ({' or '.join(MOS_MODELS)})")
        nets += element.nets
    if not any(element.kind in "XM" for element in found.elements):
        raise CharError(f"{path}: .subckt {cell} holds no transistor")
    return found.ports, [net for net in dict.fromkeys(nets) if net not in found.ports]


def cell_latch(cell, netlist):
    settings_path = Path("cells") / cell / f"{cell}.toml"
    settings = project.cell_settings(cell)
    family = settings.get("family")
    if family not in FAMILIES:
        raise CharError(f"{settings_path}: family {family!r} has no characteriser "
                        f"(known: {', '.join(FAMILIES)})")
    pins = settings.get("pins", {})
    ports, nets = subcircuit(netlist, cell)
    if sorted(ports) != sorted(pins):
        raise CharError(f"{netlist}: .subckt {cell} has ports {' '.join(ports)}, and "
                        f"{settings_path} names {' '.join(pins)}")
    outputs = [pin for pin, kind in pins.items() if kind == "output"]
    data, enable = settings.get("function"), settings.get("enable")
    if (len(outputs) != 1 or data == enable or pins.get(data) != "input"
            or pins.get(enable) != "input"):
        raise CharError(f"{settings_path}: a latch needs one output, and function and enable "
                        "naming its two inputs")
    supplies = {kind: pin for pin, kind in pins.items() if kind in ("power", "ground")}
    if supplies != {"power": "VDD", "ground": "VSS"}:
        raise CharError(f"{settings_path}: the supplies must be VDD (power) and VSS (ground)")
    return latches.Latch(cell, ports, data, enable, outputs[0], nets,
                         settle_nodes(settings, settings_path, netlist, cell, nets))


def settle_nodes(settings, settings_path, netlist, cell, nets):
    """The cell's settle_nodes, each an inner net of the extracted netlist."""
    names = settings.get("settle_nodes", [])
    if not isinstance(names, list) or not all(isinstance(name, str) and name.strip()
                                              for name in names):
        raise CharError(f"{settings_path}: settle_nodes must be a list of node names, "
                        f"not {names!r}")
    known = {net.lower() for net in nets}
    missing = [name for name in names if name.lower() not in known]
    if missing:
        raise CharError(f"{netlist}: .subckt {cell} has no inner net {', '.join(missing)} "
                        f"of settle_nodes in {settings_path}")
    return list(names)


def lef_area(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CharError(f"no LEF at {path}")
    text = path.read_text(errors="replace")
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      text, re.M | re.S)
    size = macro and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro[1], re.M)
    if not size:
        raise CharError(f"{path}: no SIZE of MACRO {cell}")
    return float(size[1]) * float(size[2])


def criteria(settling=()):
    """The library's comment. settling names the cells with settle nodes."""
    push, glitch, tolerance, middle, high = (
        f"{share * 100:g} %" for share in
        (latches.PUSH_OUT, latches.GLITCH, latches.SETTLE_TOLERANCE, THRESHOLD, SLEW_HIGH))
    settle = ""
    if settling:
        settle = (f" For the cells with settle nodes ({', '.join(settling)}), setup and the "
                  f"pulse width also require each settle node within {tolerance} of VDD of its "
                  "level at the same time after GATE falls in a long-margin cycle that stores "
                  "the same level, and hold requires each within that of its level after the "
                  "same D edge at a long hold margin.")
    return ("From the extracted netlist, driven by straight ramps. Delays run from the input's "
            f"{middle} to the output's {middle}, slews from {SLEW_LOW * 100:g} to {high}. Each "
            "delay and slew is that of the first write after the operating point with GATE "
            "high, the state after a long transparent phase. Setup is the least margin of D "
            "before GATE falls at which Q takes the new D and the D-to-Q delay is at most "
            f"{push} over its value at a long margin. Hold is the least margin of D after GATE "
            "falls, negative if before it, at which Q keeps the stored value and moves by at "
            f"most {glitch} of VDD. The pulse width is the least GATE high pulse that stores "
            f"either level by the setup criterion.{settle} Energy is the supply charge times "
            "VDD, less leakage and less the load's C V2 where Q rises. Leakage is the supply "
            "current times VDD.")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dimpl char",
                                     description="Liberty of each cell at each corner")
    parser.add_argument("cells", nargs="*", help="default: every cell of the configuration")
    parser.add_argument("--corner", action="append", help="default: every [[corner]]")
    parser.add_argument("--config", default="signoff/dimpl.toml")
    parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice")
    parser.add_argument("--out", default="build", help="char/ and views/lib/ go here")
    args = parser.parse_args(argv)
    try:
        return characterise(args)
    except (CharError, project.ConfigError) as error:
        print(f"dimpl char: FAIL: {error}", file=sys.stderr)
        return 1


def characterise(args):
    config = configuration(args.config)
    kit = config.get("kit", "")
    entries = config.get("corner", [])
    if not entries:
        raise CharError(f"{args.config}: no [[corner]]")
    corners = [kit_corner(kit, entry) for entry in entries]
    if args.corner:
        unknown = sorted(set(args.corner) - {corner.name for corner in corners})
        if unknown:
            raise CharError(f"corner {', '.join(unknown)} is not a [[corner]] of {args.config} "
                            f"({', '.join(corner.name for corner in corners)})")
        corners = [corner for corner in corners if corner.name in args.corner]
    cells = project.chosen(args.cells, args.config)
    lef = project.library(args.config).get("lef", ["views/lef/{cell}.lef"])[0]

    found = {}
    for cell in cells:
        netlist = Path(args.extracted) / f"{cell}.spice"
        found[cell] = (cell_latch(cell, netlist), netlist, lef_area(lef.format(cell=cell), cell))
    work = {}
    for corner in corners:
        for cell in cells:
            folder = Path(args.out) / "char" / corner.name / cell
            work[cell, corner.name] = latches.Characterisation(found[cell][0], corner,
                                                               found[cell][1], folder)

    start, spent = time.monotonic(), {}
    run_jobs([(key, job) for key, item in work.items() for job in item.first_jobs()], spent)
    for stage in range(latches.BISECTIONS):
        run_jobs([(key, job) for key, item in work.items() for job in item.later_jobs(stage)],
                 spent)

    settling = [cell for cell in cells if found[cell][0].settle_nodes]
    for corner in corners:
        whole = library.header(corner.library, corner, criteria(settling), latches.SLEWS,
                               latches.LOADS, latches.CONSTRAINT_SLEWS)
        whole.groups += [library.latch_cell(found[cell][0], found[cell][2],
                                            work[cell, corner.name].result()) for cell in cells]
        sources = ", ".join(str(found[cell][1]) for cell in cells)
        path = library.write(Path(args.out) / "views" / "lib" / f"{corner.library}.lib", whole,
                             sources)
        print(f"{corner.name}: {path}")
        for cell in cells:
            runs = spent[cell, corner.name]
            wall, cpu = (sum(pair[k] for pair in runs) for k in (0, 1))
            print(f"{corner.name} {cell}: {len(runs)} runs, {wall / len(runs):.2f} s per run, "
                  f"{cpu:.1f} CPU s")
    print(f"{time.monotonic() - start:.1f} s on {workers()} workers")
    return 0
