import math
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from dimpl.char.decks import SLEW_HIGH, SLEW_LOW, THRESHOLD, CharError

GENERATOR = "dimpl/char"
NS, PF, PJ, PW = 1e-9, 1e-12, 1e-12, 1e-12
DELAY_TEMPLATE = "TIMING_DELAY_5x5"
POWER_TEMPLATE = "POWER_5x5"
INPUT_POWER_TEMPLATE = "passive_POWER_5"
CONSTRAINT_TEMPLATE = "CONSTRAINT_3x3"
PULSE_TEMPLATE = "mpw_CONSTRAINT_3"


def number(value):
    """Six significant digits, and no decimal point on a whole number."""
    value = float(f"{value:.6g}")
    return int(value) if value.is_integer() else value


def row(values):
    return EscapedString(", ".join(f"{value:.6g}" for value in values))


def table(kind, template, values, scale):
    values = np.atleast_2d(np.asarray(values, dtype=float) / scale)
    return Group(kind, [template], [Attribute("values", [row(line) for line in values])])


def template(kind, name, variables, indices):
    attributes = [Attribute(f"variable_{k}", variable) for k, variable in enumerate(variables, 1)]
    attributes += [Attribute(f"index_{k}", [row(index)]) for k, index in enumerate(indices, 1)]
    return Group(kind, [name], attributes)


def header(name, corner, criteria, slews, loads, constraint_slews):
    middle, low, high = (number(share * 100) for share in (THRESHOLD, SLEW_LOW, SLEW_HIGH))
    attributes = [
        Attribute("comment", EscapedString(criteria)),
        Attribute("delay_model", "table_lookup"),
        Attribute("capacitive_load_unit", [1, "pf"]),
        Attribute("current_unit", EscapedString("1uA")),
        Attribute("leakage_power_unit", EscapedString("1pW")),
        Attribute("pulling_resistance_unit", EscapedString("1kohm")),
        Attribute("time_unit", EscapedString("1ns")),
        Attribute("voltage_unit", EscapedString("1V")),
        Attribute("default_max_transition", number(slews[-1] / NS)),
        Attribute("input_threshold_pct_fall", middle),
        Attribute("input_threshold_pct_rise", middle),
        Attribute("nom_process", 1),
        Attribute("nom_temperature", number(corner.temp)),
        Attribute("nom_voltage", number(corner.vdd)),
        Attribute("output_threshold_pct_fall", middle),
        Attribute("output_threshold_pct_rise", middle),
        Attribute("slew_derate_from_library", 1),
        Attribute("slew_lower_threshold_pct_fall", low),
        Attribute("slew_lower_threshold_pct_rise", low),
        Attribute("slew_upper_threshold_pct_fall", high),
        Attribute("slew_upper_threshold_pct_rise", high),
        Attribute("default_operating_conditions", name),
    ]
    slew_ns, load_pf = np.array(slews) / NS, np.array(loads) / PF
    constraint_ns = np.array(constraint_slews) / NS
    groups = [
        Group("operating_conditions", [name], [Attribute("process", 1),
                                               Attribute("temperature", number(corner.temp)),
                                               Attribute("voltage", number(corner.vdd))]),
        template("lu_table_template", CONSTRAINT_TEMPLATE,
                 ["constrained_pin_transition", "related_pin_transition"],
                 [constraint_ns, constraint_ns]),
        template("lu_table_template", PULSE_TEMPLATE, ["constrained_pin_transition"],
                 [constraint_ns]),
        template("lu_table_template", DELAY_TEMPLATE,
                 ["input_net_transition", "total_output_net_capacitance"], [slew_ns, load_pf]),
        template("power_lut_template", POWER_TEMPLATE,
                 ["input_transition_time", "total_output_net_capacitance"], [slew_ns, load_pf]),
        template("power_lut_template", INPUT_POWER_TEMPLATE, ["input_transition_time"],
                 [slew_ns]),
    ]
    return Group("library", [name], attributes, groups)


def latch_cell(latch, area, result):
    """The cell group of a D latch from its measured tables (SI units)."""
    data, enable, output = latch.data, latch.enable, latch.output
    states = result.leakage
    cell = Group("cell", [latch.name], [
        Attribute("area", number(area)),
        Attribute("cell_leakage_power", number(np.mean(list(states.values())) / PW)),
    ])
    for when, watts in states.items():
        cell.groups.append(Group("leakage_power", [], [Attribute("value", number(watts / PW)),
                                                       Attribute("when", EscapedString(when))]))

    arcs = []
    for related, kind, sense in ((data, "combinational", "positive_unate"),
                                 (enable, "rising_edge", "non_unate")):
        timing = Group("timing", [], [Attribute("related_pin", EscapedString(related)),
                                      Attribute("timing_sense", sense),
                                      Attribute("timing_type", kind)])
        for edge in ("rise", "fall"):
            timing.groups.append(table(f"cell_{edge}", DELAY_TEMPLATE,
                                       result.delay[related, edge], NS))
            timing.groups.append(table(f"{edge}_transition", DELAY_TEMPLATE,
                                       result.slew[related, edge], NS))
        arcs.append(timing)
    for related in (data, enable):
        power = Group("internal_power", [], [Attribute("related_pin", EscapedString(related))])
        for edge in ("rise", "fall"):
            power.groups.append(table(f"{edge}_power", POWER_TEMPLATE,
                                      result.energy[related, edge], PJ))
        arcs.append(power)
    q = Group("pin", [output], [
        Attribute("direction", "output"),
        Attribute("function", EscapedString("IQ")),
        Attribute("max_capacitance", number(result.max_capacitance / PF)),
    ], arcs)

    def input_pin(pin, extra, timings):
        rise, fall = result.capacitance[pin, "rise"], result.capacitance[pin, "fall"]
        group = Group("pin", [pin], extra + [
            Attribute("direction", "input"),
            Attribute("max_transition", number(result.max_transition / NS)),
            Attribute("capacitance", number((rise + fall) / 2 / PF)),
            Attribute("rise_capacitance", number(rise / PF)),
            Attribute("fall_capacitance", number(fall / PF)),
        ], timings)
        for when, energies in result.input_energy[pin].items():
            power = Group("internal_power", [], [Attribute("when", EscapedString(when))])
            for edge in ("rise", "fall"):
                power.groups.append(table(f"{edge}_power", INPUT_POWER_TEMPLATE,
                                          energies[edge], PJ))
            group.groups.append(power)
        return group

    constraints = []
    for kind in ("setup", "hold"):
        timing = Group("timing", [], [Attribute("related_pin", EscapedString(enable)),
                                      Attribute("timing_type", f"{kind}_falling")])
        for edge in ("rise", "fall"):
            timing.groups.append(table(f"{edge}_constraint", CONSTRAINT_TEMPLATE,
                                       result.constraint[kind, edge], NS))
        constraints.append(timing)
    d = input_pin(data, [], constraints)

    pulse = Group("timing", [], [Attribute("related_pin", EscapedString(enable)),
                                 Attribute("timing_type", "min_pulse_width")],
                  [table("rise_constraint", PULSE_TEMPLATE, [result.pulse], NS)])
    gate = input_pin(enable, [Attribute("clock", "true")], [pulse])

    storage = Group("latch", ["IQ", "IQN"], [Attribute("enable", EscapedString(enable)),
                                             Attribute("data_in", EscapedString(data))])
    cell.groups += [q, d, gate, storage]
    return cell


def write(path, library, source):
    """Write the library, then read it back with liberty-parser before it takes its name."""
    path = Path(path)
    text = f"/* Generated by {GENERATOR} from {source}; do not edit. */\n{library}\n"
    check(text, library.args[0], path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(path)
    return path


def check(text, name, path):
    """The library, its cells, their pins and the shapes of their tables, as read back."""
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise CharError(f"{path}: liberty-parser cannot read what was written: {error}") from None
    if library.group_name != "library" or library.args[0] != name:
        raise CharError(f"{path}: read back as {library.group_name} {library.args}, "
                        f"not library {name}")
    for trail, attribute in attributes(library):
        if not finite(attribute.value):
            raise CharError(f"{path}: {' '.join(trail)} has {attribute.name} {attribute.value}, "
                            "not a finite number")
    shapes = {}
    for group in library.get_groups("lu_table_template") + library.get_groups("power_lut_template"):
        shapes[group.args[0]] = tuple(len(group.get_array(f"index_{k}")[0])
                                      for k in (1, 2) if f"index_{k}" in group)
    for cell in library.get_groups("cell"):
        if not cell.get_groups("pin"):
            raise CharError(f"{path}: {cell.args[0]} has no pin")
        for found in walk(cell):
            if "values" in found and found.args:
                values = found.get_array("values")
                wanted = shapes.get(found.args[0])
                if wanted is None:
                    raise CharError(f"{path}: {found.group_name} uses no template of the library")
                size = int(np.prod(wanted))
                if values.size != size:
                    shape = " x ".join(map(str, wanted))
                    raise CharError(f"{path}: {cell.args[0]} {found.group_name} holds "
                                    f"{values.size} values for a {shape} table")
                if not np.isfinite(values).all():
                    raise CharError(f"{path}: {cell.args[0]} {found.group_name} holds a value "
                                    "that is not a finite number")
    return library


def finite(value):
    """False for a value read back as nan or inf, which liberty-parser leaves a bare word."""
    if isinstance(value, EscapedString):
        return True
    try:
        return math.isfinite(float(value))
    except (TypeError, ValueError):
        return True


def attributes(group, trail=()):
    """(names of the groups down to the attribute, attribute) of every attribute. The trail
    starts below the library, or at it for its own attributes."""
    here = (*trail, " ".join([group.group_name, *map(str, group.args)]))
    for attribute in group.attributes:
        yield here if len(here) == 1 else here[1:], attribute
    for child in group.groups:
        yield from attributes(child, here)


def walk(group):
    for child in group.groups:
        yield child
        yield from walk(child)
