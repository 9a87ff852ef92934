"""The one reader of SPICE subcircuits in dimpl: the cells' CDL and the netlists that signoff
extracts.

It reads .SUBCKT and .ENDS, *.PININFO, M-, X-, C- and R-lines with their parameters,
continuation lines and comments, and stops at .END. Any other line fails with the file and
the line number, so that a line is never dropped unread. schematic() holds a cell's CDL to
the plan's rule (section 7) that it is flat, of sg13_lv_nmos and sg13_lv_pmos with w, l, ng
and m.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
ANY_MOS = re.compile(r"^sg13_(lv|hv)_[np]mos$", re.IGNORECASE)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
DIRECTIONS = ("I", "O", "B")
DEVICE_PARAMETERS = ("w", "l", "ng", "m")


class CdlError(Exception):
    """A file that is missing, a line that cannot be read, or a cell the file does not hold."""


@dataclass
class Element:
    name: str
    nets: list
    model: str       # the model or subcircuit of an M- or X-line, the value of a C- or R-line
    parameters: dict  # keys in lower case
    line: int

    @property
    def kind(self):
        return self.name[0].upper()


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w_um: float
    l_um: float
    ng: int
    m: int
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    line: int
    pininfo: dict = field(default_factory=dict)   # {port: "I", "O" or "B"}
    elements: list = field(default_factory=list)
    devices: list = field(default_factory=list)   # of schematic(): [Device]


def spice_number(text):
    """A SPICE number with its scale suffix (0.64u, 81.9f, 1e-9), or None."""
    found = NUMBER.match(text)
    if not found:
        return None
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


def logical_lines(path, what):
    """[(line number, text)] with continuation lines joined and comments dropped; *.PININFO
    lines are kept."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"no {what} at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CdlError(f"unreadable {what} {path}: {error}") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise CdlError(f"{path}, line {number}: a continuation line with no line before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        elif line.upper().startswith("*.PININFO") or not line.startswith("*"):
            lines.append((number, line))
    return lines


def unreadable(path, number, line, reason):
    return CdlError(f"{path}, line {number}: cannot read {line[:80]!r}: {reason}")


def read(path, what="CDL"):
    """{subcircuit name in lower case: Subcircuit} of a SPICE file."""
    found, current = {}, None
    for number, line in logical_lines(path, what):
        words = line.split()
        head = words[0].lower()
        if head == ".end":
            break
        if head == ".subckt":
            if current is not None:
                raise unreadable(path, number, line, f".SUBCKT {current.name} of line {current.line} "
                                 "has no .ENDS before it")
            if len(words) < 2 or "=" in words[1]:
                raise unreadable(path, number, line, "no subcircuit name")
            if words[1].lower() in found:
                raise unreadable(path, number, line, f".SUBCKT {words[1]} is defined twice")
            ports = [word for word in words[2:] if "=" not in word]
            if len({port.lower() for port in ports}) != len(ports):
                raise unreadable(path, number, line, "a port is named twice")
            current = found[words[1].lower()] = Subcircuit(words[1], ports, number)
        elif head == ".ends":
            if current is None:
                raise unreadable(path, number, line, ".ENDS outside a .SUBCKT")
            if len(words) > 2 or (len(words) == 2 and words[1].lower() != current.name.lower()):
                raise unreadable(path, number, line, f"it does not end .SUBCKT {current.name}")
            current = None
        elif head == "*.pininfo":
            if current is None:
                raise unreadable(path, number, line, "*.PININFO outside a .SUBCKT")
            for entry in words[1:]:
                name, _, code = entry.rpartition(":")
                if not name or code.upper() not in DIRECTIONS:
                    raise CdlError(f"{path}, line {number}: cannot read *.PININFO entry {entry!r}")
                if name in current.pininfo:
                    raise unreadable(path, number, line, f"*.PININFO gives {name} twice")
                current.pininfo[name] = code.upper()
        elif head[0] in "mxcr":
            element = element_of(path, number, line)
            if current is not None:
                current.elements.append(element)
        else:
            raise unreadable(path, number, line, "not an M-line, an X-line, a C-line or an R-line, "
                             "nor .SUBCKT, .ENDS, *.PININFO or .END")
    if current is not None:
        raise CdlError(f"{path}: .SUBCKT {current.name} of line {current.line} has no .ENDS")
    return found


def element_of(path, number, line):
    """An Element of an M-, X-, C- or R-line."""
    words = line.split()
    nets, parameters = [], {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise unreadable(path, number, line, f"parameter {word!r} is not key=value")
            parameters[key.lower()] = value
        elif parameters:
            raise unreadable(path, number, line, f"{word!r} stands after the parameters")
        else:
            nets.append(word)
    kind = words[0][0].upper()
    if len(nets) < 2:
        raise unreadable(path, number, line, "no nets and model")
    nets, model = nets[:-1], nets[-1]
    if kind == "M" and len(nets) != 4:
        raise unreadable(path, number, line,
                         "an M-line has four nets (drain, gate, source, bulk) and a model")
    if kind == "X" and ANY_MOS.match(model) and len(nets) != 4:
        raise unreadable(path, number, line, f"a {model} has four nets (drain, gate, source, bulk)")
    if kind in "CR" and (len(nets) != 2 or spice_number(model) is None):
        article = "an" if kind == "R" else "a"
        raise unreadable(path, number, line, f"{article} {kind}-line has two nets and a value")
    return Element(words[0], nets, model, parameters, number)


def cell(path, name, what="CDL"):
    """The Subcircuit of one cell."""
    found = read(path, what).get(name.lower())
    if found is None:
        raise CdlError(f"{path} has no .SUBCKT {name}")
    return found


def schematic(path, name):
    """The cell's Subcircuit from its CDL, with its devices: M-lines of sg13_lv_nmos and
    sg13_lv_pmos with w and l, and ng and m (1 where not given)."""
    found = cell(path, name)
    for element in found.elements:
        where = f"{path}, line {element.line}: {element.name}"
        if element.kind != "M":
            raise CdlError(f"{where} is not an M-line; the cell's CDL is flat, of {' and '.join(KIT_MOS)}")
        if element.model not in KIT_MOS:
            raise CdlError(f"{where} has model {element.model}, not {' or '.join(KIT_MOS)}")
        unknown = sorted(set(element.parameters) - set(DEVICE_PARAMETERS))
        if unknown:
            raise CdlError(f"{where}: parameter {unknown[0]} is none of {', '.join(DEVICE_PARAMETERS)}")
        sizes = []
        for key in ("w", "l"):
            value = spice_number(element.parameters.get(key, ""))
            if value is None or not value > 0:
                raise CdlError(f"{where}: {key} is not a positive length: {element.parameters.get(key)!r}")
            sizes.append(value * 1e6)
        counts = []
        for key in ("ng", "m"):
            text = element.parameters.get(key, "1")
            if not text.isdigit() or int(text) < 1:
                raise CdlError(f"{where}: {key} is not a whole number of at least 1: {text!r}")
            counts.append(int(text))
        found.devices.append(Device(element.name, *element.nets, element.model, *sizes, *counts,
                                    element.line))
    return found
