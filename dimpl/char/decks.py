import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# delays run between 50 % points and slews from 20 to 80 %, as in the kit's Liberty
THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# 20..80 % of a straight ramp is 0.6 of its whole length
SLEW_SHARE = 0.6

# Steps of up to MAX_STEP between edges, with gear and a charge tolerance of 1e-16 C near
# them, keep each delay of the tables within 0.3 % and each slew within 0.6 % of a run with
# 1 ps steps, at both corners. The default chgtol of 1e-14 C is too coarse for femtofarad
# nodes, and the trapezoidal rule rings in the supply current and spoils the energies.
OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
MAX_STEP = 1e-9
STEP = 10e-12

# Searches only judge pass or fail. The trapezoidal rule with trtol 1 moved a hold boundary
# by 1 ps and took under half the time. A charge tolerance of 1e-15 C misses the top of Q's
# glitch between steps and moved the same boundary by 10 ps.
SEARCH_OPTIONS = "reltol=1e-3 chgtol=1e-16 trtol=1"


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    models: Path
    section: str

    @property
    def library(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"{self.temp:g}".replace("-", "m")
        return f"dimpl_{self.name}_{volts}V_{temp}C"


def kit_root(kit):
    if kit != KIT:
        raise CharError(f"kit {kit}: the characteriser knows the models of {KIT} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set")
    path = Path(root) / kit / "libs.tech" / "ngspice"
    if not (path / ".spiceinit").is_file():
        raise CharError(f"no kit .spiceinit in {path}")
    return path


def kit_corner(kit, entry):
    """A [[corner]] table of the limits file, checked against the kit's model sections."""
    missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
    if missing:
        raise CharError(f"a [[corner]] has no {', '.join(missing)}")
    models = kit_root(kit) / "models" / "cornerMOSlv.lib"
    if not models.is_file():
        raise CharError(f"no {models}")
    section = f"mos_{entry['process']}"
    sections = re.findall(r"^\s*\.lib\s+(\S+)", models.read_text(errors="replace"), re.I | re.M)
    if section.lower() not in (name.lower() for name in sections):
        raise CharError(f"corner {entry['name']}: the kit has no process {entry['process']} "
                        f"(no section {section} in {models})")
    return Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                  models, section)


class Stimulus:
    """The input edges and the output load of one transient.

    An edge is placed by the time at which it crosses 50 %, and its ramp lasts slew / 0.6.
    Ramps on one pin add up and are clipped to the rails, so a pulse shorter than its own
    edges never reaches the far rail.
    """

    def __init__(self, vdd, levels, load):
        self.vdd = vdd
        self.start = dict(levels)
        self.level = dict(levels)
        self.load = load
        self.edges = {pin: [] for pin in levels}

    def edge(self, pin, slew, at):
        """Turn the pin over with its 50 % point at `at`; a pin's edges come in time order."""
        self.level[pin] = 1 - self.level[pin]
        self.edges[pin].append((at, slew / SLEW_SHARE, self.level[pin]))

    def points(self, pin):
        """(time, volts) of the pin's PWL source."""
        ramps = self.edges[pin]
        times = sorted({0.0} | {round(at + side * ramp / 2, 16) for at, ramp, _ in ramps
                                for side in (-1, 1)})
        points = []
        for time in times:
            share = self.start[pin]
            for at, ramp, level in ramps:
                part = min(max((time - (at - ramp / 2)) / ramp, 0.0), 1.0)
                share += part if level else -part
            points.append((time, min(max(share, 0.0), 1.0) * self.vdd))
        return [point for k, point in enumerate(points) if point[0] >= 0 and
                (k == 0 or point != points[k - 1])]


def output_port(ports, inputs):
    return next(port for port in ports if port not in (*inputs, "VDD", "VSS"))


def pwl_pairs(points):
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)


def pwl(name, node, points):
    return f"{name} {node} 0 pwl({pwl_pairs(points)})"


def header(corner, netlist, options=OPTIONS):
    return [
        f".lib {corner.models} {corner.section}",
        f".temp {corner.temp:g}",
        f".include {Path(netlist).resolve()}",
        f".option {options}",
    ]


def transient(title, corner, netlist, cell, ports, stimulus, end, probes, options=OPTIONS):
    """A deck that runs one transient to `end` and writes the probes to waves.txt."""
    return transients(title, corner, netlist, cell, ports, [("waves.txt", stimulus, end)], probes,
                      options)


def transients(title, corner, netlist, cell, ports, parts, probes, options=OPTIONS):
    """A deck that runs a transient for each (file, stimulus, end) of parts and writes the
    probes to its file. Each transient starts from the operating point at its stimulus's
    start levels. All stimuli drive the same pins.

    The ports come in .subckt order, and each is a stimulus pin, the loaded output, VDD or
    VSS.
    """
    nodes = {port: port.lower() for port in ports}
    nodes["VSS"] = "0"
    first = parts[0][1]
    lines = [f"* {title}", *header(corner, netlist, options),
             f"xdut {' '.join(nodes[port] for port in ports)} {cell}",
             f"vvdd vdd 0 {corner.vdd}"]
    for pin in first.start:
        lines.append(pwl(f"v{pin.lower()}", pin.lower(), first.points(pin)))
    output = output_port(ports, first.start)
    lines.append(f"cload {output.lower()} 0 {first.load:.6e}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=12"]
    for k, (name, stimulus, end) in enumerate(parts):
        if set(stimulus.start) != set(first.start):
            raise CharError(f"{title}: the transient of {name} drives other pins")
        if k:
            # the previous transient's vectors go, so that memory stays flat
            lines.append("destroy all")
            for pin in stimulus.start:
                lines.append(f"alter @v{pin.lower()}[pwl] = [ {pwl_pairs(stimulus.points(pin))} ]")
            lines.append(f"alter cload = {stimulus.load:.6e}")
        lines += [f"tran {STEP:.6e} {end:.6e} 0 {min(MAX_STEP, end / 50):.6e}",
                  f"wrdata {name} {' '.join(probes)}"]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def copies(corner, netlist, cell, ports, inputs, count, options):
    """Header and one instance of the cell per state, each with its own supply; returns the
    lines and the node of each port in each copy."""
    lines = [*header(corner, netlist, options)]
    nodes = []
    for k in range(count):
        named = {port: f"{port.lower()}{k}" for port in ports}
        named["VSS"] = "0"
        lines.append(f"xs{k} {' '.join(named[port] for port in ports)} {cell}")
        lines.append(f"vvdd{k} {named['VDD']} 0 {corner.vdd}")
        output = output_port(ports, inputs)
        lines.append(f"cload{k} {named[output]} 0 1e-15")
        nodes.append(named)
    return lines, nodes


def states_operating_point(title, corner, netlist, cell, ports, levels, nodesets):
    """The operating point of each copy with its inputs at DC, started from nodesets; prints
    each copy's supply current and output."""
    lines, nodes = copies(corner, netlist, cell, ports, levels[0], len(levels), OPTIONS)
    prints = []
    for k, (named, state) in enumerate(zip(nodes, levels)):
        for pin, level in state.items():
            lines.append(f"v{named[pin]} {named[pin]} 0 {level * corner.vdd}")
        output = output_port(ports, state)
        prints.append(f"print i(vvdd{k}) v({named[output]})")
    lines += nodesets
    lines = [f"* {title}", *lines, ".control", "set num_threads=1", "op", *prints, "quit 0",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"
