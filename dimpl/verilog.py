"""Verilog model of each cell with a specify block, every number read from the typical Liberty.

Each number is one entry of a Liberty table, never an interpolation, so it can be found in the
Liberty. Delays are taken at the first input slew index and at the load index nearest four
sg13g2_inv_1 inputs. Setup, hold and pulse width are taken at the first slew index of both pins.
A simulator switches inputs in zero time, so the sharpest characterised edge is the closest
match, and four inverter inputs are the customary load for quoting a single delay.
"""
import argparse
import re
import sys
import textwrap
from decimal import Decimal
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, LibertyParser
from liberty.types import EscapedString

from dimpl import project

GENERATOR = "dimpl/verilog.py"
LIBERTY = "build/views/lib/dimpl_typ_1p20V_25C.lib"
OUT = "build/views/verilog"

# sg13g2_inv_1 pin A in the kit's typical Liberty, checked against the kit by tests/test_verilog.py
INVERTER_INPUT_PF = 0.00286745
FANOUT_LOAD_PF = 4 * INVERTER_INPUT_PF

SLEW_VARIABLES = ("input_net_transition", "constrained_pin_transition", "related_pin_transition")
LOAD_VARIABLE = "total_output_net_capacitance"

FAMILIES = ("latch",)

# cell-level groups that carry no logic and no timing the model needs
QUIET_GROUPS = ("pg_pin", "leakage_power")

# names the model declares besides the pins
MODEL_NAMES = ("notifier", "stored")

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class VerilogError(Exception):
    """The Liberty or the cell description cannot give a complete model."""


def text(value):
    """A Liberty name or string without its quotes."""
    if isinstance(value, EscapedString):
        return value.value
    return str(value)


def number(value):
    """A Verilog real that reads back as the same float, never in exponent form."""
    return format(Decimal(repr(value + 0.0)), "f")


def nearest(index, target):
    """Position of the index value nearest target. A tie goes to the smaller value."""
    return min(range(len(index)), key=lambda position: (abs(index[position] - target), position))


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f"no Liberty at {path}")
    try:
        groups = LibertyParser().parse_multi_liberty(path.read_text())
    except ExceptionWithLineNum as error:
        raise VerilogError(f"{path}: cannot parse line {error.line_num + 1}: {error.e!r}") from None
    except Exception as error:
        raise VerilogError(f"{path}: cannot parse: {type(error).__name__}: {error}") from None
    if len(groups) != 1 or groups[0].group_name != "library":
        raise VerilogError(f"{path}: not one library group")
    library = groups[0]

    # units
    time_unit = [text(unit).replace(" ", "") for unit in library.get_attributes("time_unit")]
    if time_unit not in (["1ns"], ["1.0ns"]):
        raise VerilogError(f"{path}: time_unit must be 1ns, as the model's `timescale, "
                           f"not {' '.join(time_unit) or 'absent'}")
    load_unit = library.get_attributes("capacitive_load_unit")
    if len(load_unit) != 1 or [str(part).lower() for part in load_unit[0]] not in (["1", "pf"], ["1.0", "pf"]):
        found = " ".join(str(unit) for unit in load_unit) or "absent"
        raise VerilogError(f"{path}: capacitive_load_unit must be (1, pf), not {found}")
    return library


class Tables:
    """Table entries of one library at the stated point, with the index values used."""

    def __init__(self, library, source):
        self.source = source
        self.templates = {}
        for group in library.get_groups("lu_table_template"):
            self.templates[text(group.args[0])] = group
        self.points = {}

    def numbers(self, strings, where):
        values = []
        for string in strings:
            for word in text(string).replace("\\\n", "").split(","):
                try:
                    value = float(word)
                except ValueError:
                    raise VerilogError(f"{self.source}: {where}: {word.strip()!r} is not a number") from None
                if value != value or value in (float("inf"), float("-inf")):
                    raise VerilogError(f"{self.source}: {where}: {word.strip()!r} is not a finite number")
                values.append(value)
        return values

    def entry(self, table, where, kind):
        """The entry at the stated point. The index values used are kept under (kind, variable)."""
        name = text(table.args[0]) if table.args else ""
        values = table.get_attributes("values")
        if len(values) != 1 or not values[0]:
            raise VerilogError(f"{self.source}: {where}: needs one values attribute")
        rows = [self.numbers([row], where) for row in values[0]]
        template = self.templates.get(name)
        if template is None:
            raise VerilogError(f"{self.source}: {where}: no lu_table_template {name!r}")

        # axes from the table, else the template
        axes = []
        for position in (1, 2, 3):
            variable = template.get(f"variable_{position}")
            if variable is None:
                break
            variable = text(variable)
            own = table.get_attributes(f"index_{position}") or template.get_attributes(f"index_{position}")
            if len(own) != 1:
                raise VerilogError(f"{self.source}: {where}: no index_{position} for {variable}")
            index = self.numbers(own[0], f"{where} index_{position}")
            if not index or any(later <= earlier for earlier, later in zip(index, index[1:])):
                raise VerilogError(f"{self.source}: {where}: index_{position} is not increasing")
            axes.append((variable, index))
        if not axes:
            raise VerilogError(f"{self.source}: {where}: template {name!r} names no variable")
        if len(axes) > 2:
            raise VerilogError(f"{self.source}: {where}: template {name!r} has three variables")

        # shape
        if len(axes) == 1:
            shape = (1, len(axes[0][1]))
        else:
            shape = (len(axes[0][1]), len(axes[1][1]))
        if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
            found = ", ".join(str(len(row)) for row in rows)
            raise VerilogError(f"{self.source}: {where}: the values hold rows of {found} entries "
                               f"where the index asks for {shape[0]} row{'s' if shape[0] != 1 else ''} of {shape[1]}")

        # stated point
        chosen = []
        for variable, index in axes:
            if variable in SLEW_VARIABLES:
                position = 0
            elif variable == LOAD_VARIABLE:
                position = nearest(index, FANOUT_LOAD_PF)
            else:
                raise VerilogError(f"{self.source}: {where}: no table point is stated for variable {variable}")
            chosen.append(position)
            self.points.setdefault((kind, variable), set()).add(index[position])
        if len(chosen) == 1:
            return rows[0][chosen[0]]
        return rows[chosen[0]][chosen[1]]


def single(group, name, where, source, optional=False):
    found = group.get_groups(name)
    if len(found) > 1:
        raise VerilogError(f"{source}: {where}: {len(found)} {name} groups")
    if not found:
        if optional:
            return None
        raise VerilogError(f"{source}: {where}: no {name} table")
    return found[0]


def arcs(pin, pin_name, source):
    """{(related pin, timing_type): timing group} of one pin."""
    found = {}
    for timing in pin.get_groups("timing"):
        for condition in ("when", "sdf_cond", "mode"):
            if condition in timing:
                raise VerilogError(f"{source}: pin {pin_name}: conditional arc ({condition}), and "
                                   f"{GENERATOR} writes unconditional paths only")
        kind = text(timing.get("timing_type", "combinational"))
        related = text(timing.get("related_pin", pin_name if kind == "min_pulse_width" else ""))
        if not related or len(related.split()) != 1:
            raise VerilogError(f"{source}: pin {pin_name}: {kind} arc needs one related_pin, not {related!r}")
        if (related, kind) in found:
            raise VerilogError(f"{source}: pin {pin_name}: two {kind} arcs from {related}")
        found[(related, kind)] = timing
    return found


def latch_model(library, cell, source):
    """(ports, declarations, behaviour, specify lines, comment) of a D latch cell."""
    tables = Tables(library, source)
    where = f"cell {cell.args[0]}"

    # cell-level constructs
    for group in cell.groups:
        if group.group_name not in ("pin", "latch") + QUIET_GROUPS:
            raise VerilogError(f"{source}: {where}: {GENERATOR} does not know the "
                               f"{group.group_name} group")
    latches = cell.get_groups("latch")
    if len(latches) != 1:
        raise VerilogError(f"{source}: {where}: a latch cell needs one latch group, found {len(latches)}")
    latch = latches[0]
    extra = sorted({attribute.name for attribute in latch.attributes} - {"enable", "data_in"})
    if extra:
        raise VerilogError(f"{source}: {where}: the latch group's {', '.join(extra)} "
                           f"{'is' if len(extra) == 1 else 'are'} not known to {GENERATOR}")
    enable = text(latch.get("enable", ""))
    data = text(latch.get("data_in", ""))
    states = [text(name) for name in latch.args]
    if len(states) != 2:
        raise VerilogError(f"{source}: {where}: the latch group names {len(states)} states, not 2")

    # pins
    inputs, outputs = [], []
    pins = {}
    for pin in cell.get_groups("pin"):
        name = text(pin.args[0])
        if not IDENTIFIER.match(name) or name in MODEL_NAMES or name.startswith("delayed_"):
            raise VerilogError(f"{source}: {where}: pin name {name!r} cannot be a port of the model")
        direction = text(pin.get("direction", ""))
        if direction == "input":
            inputs.append(name)
        elif direction == "output":
            outputs.append(name)
        else:
            raise VerilogError(f"{source}: {where}: pin {name} has direction {direction or 'none'}, and "
                               f"{GENERATOR} knows input and output only")
        if "three_state" in pin:
            raise VerilogError(f"{source}: {where}: pin {name} is three-state")
        pins[name] = pin
    if enable not in inputs or data not in inputs:
        raise VerilogError(f"{source}: {where}: the latch's enable {enable!r} and data_in {data!r} "
                           "must be input pins (an expression is not known)")
    if sorted(inputs) != sorted({enable, data}):
        other = [name for name in inputs if name not in (enable, data)]
        raise VerilogError(f"{source}: {where}: input {' '.join(other)} is neither the latch's "
                           "enable nor its data_in")
    if not outputs:
        raise VerilogError(f"{source}: {where}: no output pin")

    # outputs from the latch state
    inverted = {}
    for name in outputs:
        function = "".join(text(pins[name].get("function", "")).split())
        if function == states[0]:
            inverted[name] = False
        elif function in (states[1], f"!{states[0]}", f"{states[0]}'"):
            inverted[name] = True
        else:
            raise VerilogError(f"{source}: {where}: output {name} has function {function!r}, "
                               f"not the latch state {states[0]} or {states[1]}")

    # arcs, the expected ones only
    expected = {name: {(data, "combinational"), (enable, "rising_edge")} for name in outputs}
    expected[data] = {(enable, "setup_falling"), (enable, "hold_falling")}
    expected[enable] = {(enable, "min_pulse_width")}
    found = {}
    for name, pin in pins.items():
        found[name] = arcs(pin, name, source)
        for related, kind in sorted(set(found[name]) - expected[name]):
            raise VerilogError(f"{source}: {where}: pin {name} has a {kind} arc from {related}, "
                               f"which {GENERATOR} does not know for a latch")
        for related, kind in sorted(expected[name] - set(found[name])):
            raise VerilogError(f"{source}: {where}: pin {name} has no {kind} arc from {related}")

    def value(pin, related, kind, table, optional=False):
        place = f"{pin}/{related}/{kind}/{table}"
        group = single(found[pin][(related, kind)], table, place, source, optional)
        if group is None:
            return None
        return tables.entry(group, place, kind)

    # paths
    specify = []
    for name in outputs:
        delays = {}
        for related, kind in ((data, "combinational"), (enable, "rising_edge")):
            for table in ("cell_rise", "cell_fall"):
                delay = value(name, related, kind, table)
                if delay < 0:
                    raise VerilogError(f"{source}: {where}: {name}/{related}/{kind}/{table} "
                                       f"is negative ({number(delay)} ns)")
                delays[(related, table)] = number(delay)
        sign = "-" if inverted[name] else "+"
        specify.append(f"({data} => {name}) = ({delays[(data, 'cell_rise')]}, {delays[(data, 'cell_fall')]});")
        specify.append(f"(posedge {enable} => ({name} {sign}: {data})) = "
                       f"({delays[(enable, 'cell_rise')]}, {delays[(enable, 'cell_fall')]});")

    # setup and hold against the closing edge, through delayed signals so negative limits hold
    for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        setup = value(data, enable, "setup_falling", table)
        hold = value(data, enable, "hold_falling", table)
        if setup + hold <= 0:
            raise VerilogError(f"{source}: {where}: setup {number(setup)} ns and hold {number(hold)} ns "
                               f"of {edge} {data} leave no window, and a simulator would zero the "
                               "negative one")
        specify.append(f"$setuphold (negedge {enable}, {edge} {data}, {number(setup)}, {number(hold)}, "
                       f"notifier, , , delayed_{enable}, delayed_{data});")

    # pulse widths, the low one only where the Liberty gives it
    for edge, table, optional in (("posedge", "rise_constraint", False), ("negedge", "fall_constraint", True)):
        width = value(enable, enable, "min_pulse_width", table, optional)
        if width is None:
            continue
        if width < 0:
            raise VerilogError(f"{source}: {where}: {enable} pulse width {number(width)} ns is negative")
        specify.append(f"$width ({edge} {enable}, {number(width)}, 0, notifier);")

    # behaviour
    behaviour = [
        f"// latch, open while {enable} is 1",
        f"always @(delayed_{enable} or delayed_{data})",
        f"  if (delayed_{enable} === 1'b1)",
        f"    stored = delayed_{data};",
        f"  else if (delayed_{enable} !== 1'b0 && stored !== delayed_{data})",
        "    stored = 1'bx;",
        "",
        "// a timing check that fires leaves the stored bit unknown",
        "always @(notifier)",
        "  stored = 1'bx;",
        "",
    ]
    for name in outputs:
        behaviour.append(f"{'not' if inverted[name] else 'buf'} ({name}, stored);")

    declarations = [
        f"output {', '.join(outputs)};",
        f"input {', '.join(inputs)};",
        "",
        "reg notifier;",
        "reg stored;",
        f"wire delayed_{data}, delayed_{enable};",
    ]

    def values(kinds, variable, unit):
        chosen = set()
        for kind in kinds:
            chosen |= tables.points.get((kind, variable), set())
        # a no-break space keeps the unit on the number's line, and becomes a space after wrapping
        return " or ".join(number(item) for item in sorted(chosen)) + f"\u00a0{unit}"

    delay_kinds = ("combinational", "rising_edge")
    check_kinds = ("setup_falling", "hold_falling")
    width_kinds = ("min_pulse_width",)
    comment = (
        f"Delays are the Liberty's cell_rise and cell_fall at input slew "
        f"{values(delay_kinds, 'input_net_transition', 'ns')} and load "
        f"{values(delay_kinds, LOAD_VARIABLE, 'pF')}, the first slew index and the load index nearest "
        f"four sg13g2_inv_1 inputs ({FANOUT_LOAD_PF:.4g}\u00a0pF). Setup and hold are at {data} slew "
        f"{values(check_kinds, 'constrained_pin_transition', 'ns')} and {enable} slew "
        f"{values(check_kinds, 'related_pin_transition', 'ns')}, and the pulse width at {enable} slew "
        f"{values(width_kinds, 'constrained_pin_transition', 'ns')}, each the first index. A simulator "
        "switches inputs in zero time, so the sharpest characterised edge is the closest match."
    )
    return outputs + inputs, declarations, behaviour, specify, comment


def model(library, cell_name, family, source):
    """The Verilog text of one cell."""
    if family not in FAMILIES:
        raise VerilogError(f"{cell_name}: family {family!r} is not known to {GENERATOR} "
                           f"(it writes {', '.join(FAMILIES)})")
    cells = [cell for cell in library.get_groups("cell") if text(cell.args[0]) == cell_name]
    if len(cells) != 1:
        raise VerilogError(f"{source}: {len(cells) or 'no'} cell {cell_name}")
    ports, declarations, behaviour, specify, comment = latch_model(library, cells[0], source)

    lines = [f"// Generated by {GENERATOR} from {Path(source).as_posix()}; do not edit."]
    lines += ["// " + line.replace("\u00a0", " ") for line in textwrap.wrap(comment, 96, break_on_hyphens=False)]
    lines += ["`timescale 1ns/1ps", "`celldefine", f"module {cell_name} ({', '.join(ports)});"]
    lines += [("  " + line).rstrip() for line in declarations + [""] + behaviour + [""]]
    lines += ["  specify"] + ["    " + line for line in specify] + ["  endspecify"]
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="dimpl verilog",
                                     description="write OUT/CELL.v for each cell from the typical Liberty")
    parser.add_argument("--lib", default=LIBERTY, help=f"typical Liberty (default {LIBERTY})")
    parser.add_argument("--out", default=OUT, help=f"output folder (default {OUT})")
    parser.add_argument("--config", default=str(project.CONFIG))
    parser.add_argument("cells", nargs="*", help="default: every cell of the configuration")
    args = parser.parse_args(argv)

    try:
        cells = project.chosen(args.cells, args.config)
        library = read_liberty(args.lib)
    except (VerilogError, project.ConfigError) as error:
        print(f"dimpl verilog: FAIL: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for cell in cells:
        target = out / f"{cell}.v"
        try:
            family = project.cell_settings(cell).get("family")
            text_out = model(library, cell, family, args.lib)
        except (VerilogError, project.ConfigError) as error:
            # a stale model must not outlive the Liberty that failed
            target.unlink(missing_ok=True)
            print(f"dimpl verilog: FAIL: {cell}: {error}", file=sys.stderr)
            failed += 1
            continue
        with open(target, "w", newline="\n") as handle:
            handle.write(text_out)
        print(f"dimpl verilog: {target}")
    return 1 if failed else 0
