"""The row template (dimpl/template.toml), checked on loading against the rules it follows,
and the pin size it implies."""
import json
import math
import os
import re
from decimal import Decimal
from functools import lru_cache
from pathlib import Path

from dimpl import project, tech

TEMPLATE = Path(__file__).with_name("template.toml")
RULE_VALUES = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")

# The kind of each key: a name, a kit layer, a length or coordinate (um), a [low, high] span
# of y (um) or a [width, height] size (um).
SCHEMA = {
    "site": {"name": "text", "width_um": "length", "height_um": "length"},
    "boundary": {"layer": "layer"},
    "rails": {"layer": "layer", "vss_y_um": "span", "vdd_y_um": "span"},
    "substrate_tie": {"activ_y_um": "span", "psd_y_um": "span", "psd_x_overhang_um": "length",
                      "cont_um": "length", "cont_pitch_um": "length"},
    "well_tie": {"activ_y_um": "span", "cont_um": "length", "cont_pitch_um": "length"},
    "nwell": {"y_um": "span", "x_overhang_um": "length"},
    "psd": {"y_um": "span", "x_overhang_um": "length"},
    "pins": {"track_file": "text", "track_layer": "text", "via1_landing_um": "size",
             "min_height_um": "length"},
    "tid": {"nmos_min_w_um": "length", "pmos_min_w_um": "length", "l_um": "length"},
}
KINDS = {"text": "a name", "layer": "a kit layer name", "length": "a number (um)",
         "span": "a pair [low, high] of numbers (um)", "size": "a pair [width, height] of numbers (um)"}

# the kit's rule values that the template is held to, by their names in the rule deck
RULES = ("grid", "NW_e", "NW_f", "pSD_c1", "Cnt_a", "Cnt_c")


class TemplateError(Exception):
    pass


@lru_cache(maxsize=None)
def load(path=TEMPLATE):
    """The template at path, after every value is checked; TemplateError names the first
    value that breaks a rule, with its table and key."""
    template = project.read_toml(path, TemplateError, "row template")
    check(template, path)
    return template


@lru_cache(maxsize=None)
def kit_rules():
    """{rule name: value in nm} of RULES, from the kit's KLayout rule deck."""
    try:
        path = tech.kit_root() / RULE_VALUES
    except tech.KitError as error:
        raise TemplateError(f"the kit's rule values cannot be read: {error}") from None
    if not path.is_file():
        raise TemplateError(f"the kit's rule values are missing: {path}")
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TemplateError(f"{path} holds no readable drc_rules table: {error}") from None
    found = {}
    for name in RULES:
        value = values.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise TemplateError(f"{path}: rule {name} is not a positive number: {value!r}")
        found[name] = Decimal(repr(value)) * 1000
    return found


def check(template, path):
    """Raise TemplateError at the first value of the template that breaks its rule."""
    where = str(path)
    unknown = sorted(set(template) - set(SCHEMA))
    if unknown:
        raise TemplateError(f"{where}: [{unknown[0]}] is not a table of the template "
                            f"(tables: {', '.join(SCHEMA)})")
    rules = kit_rules()
    grid = rules["grid"]
    nm = {}
    for table, keys in SCHEMA.items():
        section = template.get(table)
        if section is None:
            raise TemplateError(f"{where}: [{table}] is missing")
        if not isinstance(section, dict):
            raise TemplateError(f"{where}: {table} must be a table [{table}], not {section!r}")
        extra = sorted(set(section) - set(keys))
        if extra:
            raise TemplateError(f"{where}: [{table}] {extra[0]} is not a key of the template "
                                f"(keys of [{table}]: {', '.join(keys)})")
        for key, kind in keys.items():
            if key not in section:
                raise TemplateError(f"{where}: [{table}] {key} is missing")
            nm[f"{table}.{key}"] = value_nm(where, table, key, kind, section[key], grid)
    Rules(where, template, nm, rules).check()


def value_nm(where, table, key, kind, value, grid):
    """A value in nm (a pair for a span or size), after its type and the grid are checked."""
    name = f"{where}: [{table}] {key}"
    wanted = KINDS[kind]
    if isinstance(value, str) and kind not in ("text", "layer"):
        raise TemplateError(f"{name} must be {wanted}, not the string {value!r}")
    if kind in ("text", "layer"):
        if not isinstance(value, str) or not value.strip():
            raise TemplateError(f"{name} must be {wanted}, not {value!r}")
        if kind == "layer":
            try:
                tech.layer_info(value)
            except tech.KitError as error:
                raise TemplateError(f"{name}: {error}") from None
        return value
    numbers = [value] if kind == "length" else value
    if kind != "length" and (not isinstance(value, list) or len(value) != 2):
        raise TemplateError(f"{name} must be {wanted}, not {value!r}")
    found = []
    for number in numbers:
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise TemplateError(f"{name} must be {wanted}, not {value!r}")
        exact = Decimal(repr(number)) * 1000
        if exact % grid:
            raise TemplateError(f"{name}: {number!r} is off the kit's {grid.normalize()} nm grid")
        found.append(int(exact))
    return found[0] if kind == "length" else tuple(found)


class Rules:
    """The rules between the template's values, in nm; each failure names the key it holds."""

    def __init__(self, where, template, nm, rules):
        self.where, self.template, self.nm, self.rules = where, template, nm, rules

    def fail(self, key, text):
        table, name = key.split(".")
        raise TemplateError(f"{self.where}: [{table}] {name} = {self.template[table][name]!r}: {text}")

    def rule(self, name):
        return int(self.rules[name])

    def um(self, value_nm):
        return f"{value_nm / 1000:g}"

    def check(self):
        v = self.nm
        height = v["site.height_um"]

        # signs
        for key in ("site.width_um", "site.height_um", "pins.min_height_um", "tid.nmos_min_w_um",
                    "tid.pmos_min_w_um", "tid.l_um"):
            if v[key] <= 0:
                self.fail(key, "must be positive")
        if min(v["pins.via1_landing_um"]) <= 0:
            self.fail("pins.via1_landing_um", "width and height must be positive")
        if v["psd.x_overhang_um"] < 0:
            self.fail("psd.x_overhang_um", "must not be negative, so that the pSD bands of "
                      "abutting cells meet")

        # spans ascending
        for key, span in v.items():
            if key.endswith("y_um") and not span[0] < span[1]:
                self.fail(key, "must be [low, high] with low below high")

        # rails at the row's edges
        vss, vdd = v["rails.vss_y_um"], v["rails.vdd_y_um"]
        if not vss[0] < 0 < vss[1]:
            self.fail("rails.vss_y_um", "the VSS rail must hold the row's lower edge, y 0")
        if not vdd[0] < height < vdd[1]:
            self.fail("rails.vdd_y_um", f"the VDD rail must hold the row's upper edge, y {self.um(height)}")
        if not vss[1] < vdd[0]:
            self.fail("rails.vdd_y_um", "the VDD rail must lie above the VSS rail")

        # ties
        for tie, rail in (("substrate_tie", vss), ("well_tie", vdd)):
            activ = v[f"{tie}.activ_y_um"]
            if not (rail[0] <= activ[0] and activ[1] <= rail[1]):
                self.fail(f"{tie}.activ_y_um", f"the tie's Activ must lie inside its rail "
                          f"[{self.um(rail[0])}, {self.um(rail[1])}]")
            if v[f"{tie}.cont_um"] != self.rule("Cnt_a"):
                self.fail(f"{tie}.cont_um", f"Cnt.a fixes a Cont at {self.um(self.rule('Cnt_a'))} um")
            if activ[1] - activ[0] < v[f"{tie}.cont_um"] + 2 * self.rule("Cnt_c"):
                self.fail(f"{tie}.activ_y_um", f"the tie's Activ must enclose its Cont by Cnt.c "
                          f"({self.um(self.rule('Cnt_c'))} um) above and below")
            if v[f"{tie}.cont_pitch_um"] != v["site.width_um"]:
                self.fail(f"{tie}.cont_pitch_um", f"one Cont on each site centre needs the site "
                          f"width, {self.um(v['site.width_um'])}")

        # substrate tie pSD
        enclosure = self.rule("pSD_c1")
        tie, psd = v["substrate_tie.activ_y_um"], v["substrate_tie.psd_y_um"]
        if not (psd[0] <= tie[0] - enclosure and tie[1] + enclosure <= psd[1]):
            self.fail("substrate_tie.psd_y_um", f"pSD.c1 asks pSD to enclose the tie's Activ "
                      f"[{self.um(tie[0])}, {self.um(tie[1])}] by {self.um(enclosure)} um")
        if v["substrate_tie.psd_x_overhang_um"] < enclosure:
            self.fail("substrate_tie.psd_x_overhang_um", f"below pSD.c1, the kit's least pSD "
                      f"enclosure of a substrate tie's Activ ({self.um(enclosure)} um)")

        # NWell
        well, tie = v["nwell.y_um"], v["well_tie.activ_y_um"]
        if not 0 < well[0] < height:
            self.fail("nwell.y_um", "the NWell's lower edge must lie inside the row")
        enclosure = self.rule("NW_e")
        if not (well[0] <= tie[0] - enclosure and tie[1] + enclosure <= well[1]):
            self.fail("nwell.y_um", f"NW.e asks NWell to enclose the well tie's Activ "
                      f"[{self.um(tie[0])}, {self.um(tie[1])}] by {self.um(enclosure)} um")
        if v["nwell.x_overhang_um"] < enclosure:
            self.fail("nwell.x_overhang_um", f"below NW.e, the kit's least NWell enclosure of an "
                      f"NWell tie ({self.um(enclosure)} um)")
        if well[0] - v["substrate_tie.activ_y_um"][1] < self.rule("NW_f"):
            self.fail("nwell.y_um", f"NW.f asks {self.um(self.rule('NW_f'))} um from the NWell "
                      "to the substrate tie's Activ")

        # PMOS band pSD, below the well tie so that the tie stays n+
        band = v["psd.y_um"]
        if not (0 <= band[0] and band[1] <= height):
            self.fail("psd.y_um", f"the band must lie inside the row, y 0 to {self.um(height)}")
        if band[0] < well[0]:
            self.fail("psd.y_um", f"the band must lie inside the NWell, from y {self.um(well[0])}")
        if band[1] > tie[0]:
            self.fail("psd.y_um", f"the band must end below the well tie's Activ at y {self.um(tie[0])}")

        # pins
        if v["pins.min_height_um"] < v["pins.via1_landing_um"][1]:
            self.fail("pins.min_height_um", "a pin must be at least one Via1 landing tall")


def track_pitch_um(template=None):
    """Pitch of the pin track layer, read from the flow's track definition at run time."""
    template = template or load()
    pins = template["pins"]
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise TemplateError("FLOW_HOME is not set: the pin size comes from the flow's track definition")
    path = Path(home) / pins["track_file"]
    if not path.is_file():
        raise TemplateError(f"the flow's track definition is missing: {path}")
    layer = re.escape(pins["track_layer"])
    found = re.search(rf"(?m)^\s*make_tracks\s+{layer}\s.*-x_pitch\s+(\S+)", path.read_text())
    if not found:
        raise TemplateError(f"no make_tracks line for {pins['track_layer']} in {path}")
    try:
        pitch = float(found[1])
    except ValueError:
        pitch = math.nan
    if not pitch > 0:
        raise TemplateError(f"make_tracks {pins['track_layer']} in {path} gives no positive -x_pitch: {found[1]}")
    return pitch


def pin_min_width_um(template=None):
    """One track pitch plus one Via1 landing, rounded up to the 5 nm grid."""
    template = template or load()
    width = track_pitch_um(template) + template["pins"]["via1_landing_um"][0]
    return math.ceil(round(width / 0.005, 6)) * 0.005


def pin_min_height_um(template=None):
    template = template or load()
    return template["pins"]["min_height_um"]
