import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from block import chains

ROOT = Path(__file__).resolve().parents[1]
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
DIMPL_LEFS = "views/lef/*.lef"

TOKEN = re.compile(r"\\(\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+)|(\S)")
DECLARATIONS = {"input", "output", "inout", "wire"}


class ReadError(Exception):
    """A netlist or LEF that the check cannot read."""


@dataclass
class Instance:
    cell: str
    pins: dict[str, str]


@dataclass
class Netlist:
    module: str
    ports: dict[str, str]
    instances: dict[str, Instance]
    aliases: dict[str, str] = field(default_factory=dict)

    def net(self, name):
        """The name that stands for every net joined to name by assign statements."""
        seen = {name}
        while name in self.aliases:
            name = self.aliases[name]
            if name in seen:
                raise ReadError(f"assign statements join {name} to itself")
            seen.add(name)
        return name


def read_lef_directions(paths):
    """{macro: {pin: direction}} from LEF files, with "power" for supply pins."""
    macros = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise ReadError(f"LEF {path} is missing")
        macro, pin = None, None
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            words = line.replace(";", " ").split()
            if not words:
                continue
            if words[0] == "MACRO" and len(words) == 2:
                macro, pin = words[1], None
                macros[macro] = {}
            elif macro and pin is None and words[0] == "PIN" and len(words) == 2:
                pin = words[1]
                macros[macro][pin] = None
            elif macro and pin and words[0] in ("DIRECTION", "USE"):
                if len(words) < 2:
                    raise ReadError(f"{path}:{number}: {words[0]} without a value")
                if words[0] == "USE" and words[1] in ("POWER", "GROUND"):
                    macros[macro][pin] = "power"
                elif words[0] == "DIRECTION" and macros[macro][pin] != "power":
                    macros[macro][pin] = words[1].lower()
            elif words[0] == "END" and len(words) == 2:
                if words[1] == pin:
                    pin = None
                elif words[1] == macro:
                    macro = None
        found = [name for name, pins in macros.items() if None in pins.values()]
        if found:
            raise ReadError(f"LEF {path}: pins without DIRECTION in {', '.join(sorted(found))}")
    if not macros:
        raise ReadError(f"no MACRO in {', '.join(str(p) for p in paths) or 'no LEF'}")
    return macros


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    found = []
    for match in TOKEN.finditer(text):
        escaped, name, number, mark = match.groups()
        if escaped is not None:
            found.append(("name", escaped))
        elif name is not None:
            found.append(("name", name))
        elif number is not None:
            found.append(("number", number))
        else:
            found.append(("mark", mark))
    return found


class Parser:
    def __init__(self, text, path):
        self.items = tokens(text)
        self.index = 0
        self.path = path

    def fail(self, expected):
        got = self.items[self.index][1] if self.index < len(self.items) else "end of file"
        raise ReadError(f"{self.path}: expected {expected}, found {got!r} "
                        f"at token {self.index + 1}")

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else (None, None)

    def take(self, kind=None, value=None, expected=None):
        item_kind, item_value = self.peek()
        if item_kind is None or (kind and item_kind != kind) or (value and item_value != value):
            self.fail(expected or value or kind)
        self.index += 1
        return item_value

    def accept(self, value):
        if self.peek() == ("mark", value) or self.peek() == ("name", value):
            self.index += 1
            return True
        return False

    def net(self):
        """A net name with its bit select, or None for an empty connection."""
        kind, value = self.peek()
        if kind == "number":
            self.index += 1
            return value
        name = self.take("name", expected="a net name")
        if self.accept("["):
            bit = self.take("number", expected="a bit number")
            self.take("mark", "]")
            name = f"{name}[{bit}]"
        return name

    def range_bits(self):
        if not self.accept("["):
            return None
        high = int(self.take("number", expected="a range bound"))
        self.take("mark", ":")
        low = int(self.take("number", expected="a range bound"))
        self.take("mark", "]")
        step = 1 if high >= low else -1
        return list(range(high, low - step, -step))

    def module(self):
        self.take("name", "module")
        name = self.take("name", expected="the module name")
        ports, instances, aliases = {}, {}, {}
        header = []
        if self.accept("("):
            if not self.accept(")"):
                header.append(self.take("name", expected="a port name"))
                while self.accept(","):
                    header.append(self.take("name", expected="a port name"))
                self.take("mark", ")")
        self.take("mark", ";")
        while not self.accept("endmodule"):
            keyword = self.take("name", expected="a declaration, assign, instance or endmodule")
            if keyword in DECLARATIONS:
                bits = self.range_bits()
                names = [self.take("name", expected="a declared name")]
                while self.accept(","):
                    names.append(self.take("name", expected="a declared name"))
                self.take("mark", ";")
                if keyword != "wire":
                    for declared in names:
                        for bit in bits if bits is not None else [None]:
                            ports[declared if bit is None else f"{declared}[{bit}]"] = keyword
            elif keyword == "assign":
                left = self.net()
                self.take("mark", "=")
                right = self.net()
                self.take("mark", ";")
                aliases[left] = right
            else:
                instance = self.take("name", expected=f"an instance name of {keyword}")
                pins = {}
                self.take("mark", "(")
                if not self.accept(")"):
                    while True:
                        self.take("mark", ".", expected="a named connection .PIN(net)")
                        pin = self.take("name", expected="a pin name")
                        self.take("mark", "(")
                        pins[pin] = None if self.accept(")") else self.net()
                        if pins[pin] is not None:
                            self.take("mark", ")")
                        if not self.accept(","):
                            break
                    self.take("mark", ")")
                self.take("mark", ";")
                if instance in instances:
                    raise ReadError(f"{self.path}: instance {instance} appears twice")
                instances[instance] = Instance(keyword, pins)
        missing = [port for port in header if not any(p == port or p.startswith(port + "[")
                                                      for p in ports)]
        if missing:
            raise ReadError(f"{self.path}: ports {', '.join(missing)} have no direction")
        return Netlist(name, ports, instances, aliases)


def read_netlist(path, top=chains.TOP):
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"netlist {path} is missing")
    parser = Parser(path.read_text(errors="replace"), path)
    modules = {}
    while parser.peek()[0] is not None:
        netlist = parser.module()
        modules[netlist.module] = netlist
    if top not in modules:
        found = ", ".join(sorted(modules)) or "none"
        raise ReadError(f"{path}: no module {top} (modules found: {found})")
    if len(modules) > 1:
        others = ", ".join(sorted(set(modules) - {top}))
        raise ReadError(f"{path}: modules {others} beside {top}; the check reads a flat netlist")
    return modules[top]


class Wiring:
    """The pins on each net of a netlist, with the directions that the LEF gives them."""

    def __init__(self, netlist, directions):
        self.netlist = netlist
        self.directions = directions
        self.pins = {}
        for name, instance in netlist.instances.items():
            for pin, net in instance.pins.items():
                if net is not None:
                    self.pins.setdefault(netlist.net(net), []).append((name, pin))

    def net(self, instance, pin):
        """The net on instance.pin, or None where it is unconnected."""
        net = self.netlist.instances[instance].pins.get(pin)
        return self.netlist.net(net) if net else None

    def drivers(self, net):
        found = [f"{name}.{pin}" for name, pin in self.pins.get(net, [])
                 if self.directions[self.netlist.instances[name].cell][pin] in ("output", "inout")]
        if self.netlist.ports.get(net) in ("input", "inout"):
            found.insert(0, f"port {net}")
        return found

    def describe(self, net):
        if net is None:
            return "no net"
        found = self.drivers(net)
        return f"{net} (driven by {', '.join(found) if found else 'nothing'})"

    def has_output(self, instance):
        cell = self.netlist.instances[instance].cell
        return any(d in ("output", "inout") for d in self.directions[cell].values())


def check(netlist, directions, phases):
    """The problems found, one sentence each; an empty list is a pass."""
    if not phases:
        return ["the chain table gives no phase to check"]

    # every cell known, every pin on its macro
    unknown = sorted({i.cell for i in netlist.instances.values() if i.cell not in directions})
    if unknown:
        return [f"cells {', '.join(unknown)} have no LEF macro, so their drivers are unknown"]
    problems = [f"{name} connects pin {pin}, which {instance.cell} does not have"
                for name, instance in netlist.instances.items()
                for pin in instance.pins if pin not in directions[instance.cell]]
    if problems:
        return problems

    wiring = Wiring(netlist, directions)
    for phase in phases:
        problems += driver_problems(wiring, phase)
        problems += sink_problems(wiring, phase)
    return problems


def driver_problems(wiring, phase):
    """Whether the phase's two inverters are there as generated, fed from the phase port."""
    label = f"{phase.chain} phase {phase.number}"
    instances = wiring.netlist.instances
    first, second = phase.stages
    missing = [stage for stage in phase.stages if stage not in instances]
    if missing:
        return [f"{label}: driver instances {', '.join(missing)} are missing"]
    problems = [f"{label}: {stage} is a {instances[stage].cell}, not the {cell} of the driver"
                for stage, cell in zip(phase.stages, phase.cells) if instances[stage].cell != cell]

    # port to first stage
    port = phase.port
    if wiring.netlist.ports.get(port) != "input":
        problems.append(f"{label}: the netlist has no input port {port}")
    first_in = wiring.net(first, chains.DRIVER_INPUT)
    if first_in != wiring.netlist.net(port):
        problems.append(f"{label}: {first}.{chains.DRIVER_INPUT} is on "
                        f"{wiring.describe(first_in)}, not on port {port}")

    # first stage to second
    middle = wiring.net(first, chains.DRIVER_OUTPUT)
    second_in = wiring.net(second, chains.DRIVER_INPUT)
    if middle is None or second_in != middle:
        problems.append(f"{label}: {second}.{chains.DRIVER_INPUT} is on "
                        f"{wiring.describe(second_in)}, not on the output of {first}")
    elif wiring.drivers(middle) != [f"{first}.{chains.DRIVER_OUTPUT}"]:
        problems.append(f"{label}: the net between the driver stages is "
                        f"{wiring.describe(middle)}")

    # second stage to its net alone
    clock = wiring.net(second, chains.DRIVER_OUTPUT)
    own = f"{second}.{chains.DRIVER_OUTPUT}"
    if clock is None:
        problems.append(f"{label}: {own} is on no net")
    elif wiring.drivers(clock) != [own]:
        problems.append(f"{label}: the driver output net is {wiring.describe(clock)}, "
                        f"not driven by {own} alone")
    return problems


def sink_problems(wiring, phase):
    """Whether each clock pin of the phase is on its driver's output net, and nothing else."""
    label = f"{phase.chain} phase {phase.number}"
    instances = wiring.netlist.instances
    second = phase.stages[1]
    own = f"{second}.{chains.DRIVER_OUTPUT}"
    clock = wiring.net(second, chains.DRIVER_OUTPUT) if second in instances else None
    place = f"{clock} from {own}" if clock else f"the output of {own}, which is missing"
    problems = []

    # each clock pin on the driver output net
    for sink in phase.sinks:
        if sink not in instances:
            problems.append(f"{label}: {sink} ({phase.sink_cell}) is missing")
            continue
        if instances[sink].cell != phase.sink_cell:
            problems.append(f"{label}: {sink} is a {instances[sink].cell}, "
                            f"not a {phase.sink_cell}")
        net = wiring.net(sink, phase.sink_pin)
        if clock is None or net != clock:
            problems.append(f"{label}: {sink}.{phase.sink_pin} is on {wiring.describe(net)}, "
                            f"not on {place}")

    # nothing else with an output hangs on it
    if clock is None:
        return problems
    expected = {(sink, phase.sink_pin) for sink in phase.sinks}
    expected.add((second, chains.DRIVER_OUTPUT))
    for name, pin in wiring.pins.get(clock, []):
        if (name, pin) not in expected and wiring.has_output(name):
            problems.append(f"{label}: {instances[name].cell} {name}.{pin} also sits on the "
                            f"driver output net {clock}")
    return problems


def default_lefs():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ReadError("PDK_ROOT is not set, so the kit's LEF is not found")
    dimpl = sorted(ROOT.glob(DIMPL_LEFS))
    if not dimpl:
        raise ReadError(f"no LEF matches {ROOT / DIMPL_LEFS}")
    return [Path(pdk) / KIT_LEF, *dimpl]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m block.check_clocks")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--lef", type=Path, action="append",
                        help=f"LEF with pin directions (default: $PDK_ROOT/{KIT_LEF} and "
                             f"{DIMPL_LEFS})")
    args = parser.parse_args(argv)
    phases = chains.all_phases()
    try:
        directions = read_lef_directions(args.lef or default_lefs())
        netlist = read_netlist(args.netlist)
    except (ReadError, OSError, ValueError) as error:
        print(f"check_clocks: FAIL: {error}")
        return 1

    try:
        problems = check(netlist, directions, phases)
    except ReadError as error:
        print(f"check_clocks: FAIL: {args.netlist}: {error}")
        return 1
    for problem in problems:
        print(f"check_clocks: {problem}")
    if problems:
        count = f"{len(problems)} problem{'s' if len(problems) > 1 else ''}"
        print(f"check_clocks: FAIL: {count} in {args.netlist}")
        return 1
    pins = sum(len(phase.sinks) for phase in phases)
    print(f"check_clocks: PASS: {pins} clock pins of {len(phases)} phases in {args.netlist}, "
          "each on its own driver's output net and no other driver there")
    return 0


if __name__ == "__main__":
    sys.exit(main())
