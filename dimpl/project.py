"""What dimpl reads of the sign-off configuration: the cell list and where each view lies.

The cell list lives once, in [library] cells of signoff/dimpl.toml; dimpl's builds and own
checks take it from there. Paths are relative to the project root. Each cell's description,
cells/CELL/CELL.toml, is read here and refused unless it holds its family's keys and no other.
"""
import tomllib
from pathlib import Path

CONFIG = Path("signoff/dimpl.toml")


class ConfigError(Exception):
    pass


def read_toml(path, error=ConfigError, what="file"):
    """A TOML file; a missing file or a syntax error is raised as error, naming the file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no {what} at {path}")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as fault:
        raise error(f"{path}: {fault}") from None


def load(config=CONFIG):
    return read_toml(config, what="sign-off configuration")


def library(config=CONFIG):
    section = load(config).get("library")
    if not section or not section.get("cells"):
        raise ConfigError(f"{config}: [library] lists no cells")
    return section


def cells(config=CONFIG):
    return list(library(config)["cells"])


def chosen(names, config=CONFIG):
    """The named cells, or every cell of [library] cells where none is named."""
    known = cells(config)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ConfigError(f"{' '.join(unknown)} not in [library] cells of {config}")
    return list(names) or known


def layout_path(cell, config=CONFIG):
    return Path(library(config)["layout"].format(cell=cell))


def schematic_path(cell, config=CONFIG):
    return Path(library(config)["schematic"].format(cell=cell))


def cell_settings(cell):
    """cells/CELL/CELL.toml: pins, function, storage nodes and PCell parameters, after the
    description is checked against its family's schema."""
    path = Path("cells") / cell / f"{cell}.toml"
    settings = read_toml(path, what="cell description")
    check_description(settings, path)
    return settings


PIN_KINDS = ("input", "output", "power", "ground")

# Each family's keys: (kind, required); a table's kind is the schema of its keys.
# [storage_levels] is read in full by dimpl/spacing.py.
SCHEMAS = {
    "latch": {
        "family": ("family", True),
        "function": ("name", True),
        "enable": ("name", True),
        "pins": ("pins", True),
        "storage_nodes": ("nodes", True),
        "settle_nodes": ("nodes", False),
        "inner_clocks": ("nodes", False),
        "layout": ({"storage": ("storage", True)}, True),
        "reference": ({"cell": ("name", True), "area_um2": ("area", True)}, True),
        "storage_levels": ("table", True),
    },
}


def storages():
    # imported here, since the PCells load the row template and the kit's layers
    from dimpl.pcells.cells import STORAGES
    return STORAGES


def value_fault(kind, value):
    """Why value is not of kind, or None."""
    if kind == "nodes" and isinstance(value, str):
        return f"must be a list of node names, not the string {value!r}"
    if kind == "pins" and isinstance(value, str):
        return f'must be a table of pin kinds (D = "input"), not the string {value!r}'
    if kind in ("name", "family", "storage"):
        if not isinstance(value, str) or not value.strip():
            return f"must be a name, not {value!r}"
        if kind == "family" and value not in SCHEMAS:
            return f"{value!r} is none of {', '.join(SCHEMAS)}"
        if kind == "storage" and value not in storages():
            return f"{value!r} is none of {', '.join(storages())}"
    elif kind == "nodes":
        if not isinstance(value, list) or not value or \
                not all(isinstance(node, str) and node.strip() for node in value):
            return f"must be a list of node names, not {value!r}"
    elif kind == "pins":
        if not isinstance(value, dict) or not value:
            return f'must be a table of pin kinds (D = "input"), not {value!r}'
        for pin, pin_kind in value.items():
            if pin_kind not in PIN_KINDS:
                return f"{pin} = {pin_kind!r} is none of {', '.join(PIN_KINDS)}"
    elif kind == "area":
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            return f"must be a positive number, not {value!r}"
    elif kind == "table" and not isinstance(value, dict):
        return f"must be a table, not {value!r}"
    return None


def check_description(settings, path):
    """Refuse a description with an unknown, missing or mistyped key; the message names the
    file and the key."""
    family = settings.get("family")
    fault = "is missing" if family is None else value_fault("family", family)
    if fault:
        raise ConfigError(f"{path}: family {fault}")
    check_keys(settings, SCHEMAS[family], path, family, "")


def check_keys(table, schema, path, family, section):
    where = f"{path}: [{section}] " if section else f"{path}: "
    unknown = [key for key in table if key not in schema]
    if unknown:
        known = f"keys of [{section}]" if section else "keys"
        raise ConfigError(f"{where}{unknown[0]} is not a key of a {family} description "
                          f"({known}: {', '.join(schema)})")
    for key, (kind, required) in schema.items():
        if key not in table:
            if required and (isinstance(kind, dict) or kind == "table"):
                raise ConfigError(f"{path} has no [{f'{section}.' if section else ''}{key}] table")
            if required:
                raise ConfigError(f"{where}{key} is missing")
            continue
        value = table[key]
        if isinstance(kind, dict):
            if not isinstance(value, dict):
                raise ConfigError(f"{where}{key} must be a table [{key}], not {value!r}")
            check_keys(value, kind, path, family, key)
            continue
        fault = value_fault(kind, value)
        if fault:
            raise ConfigError(f"{where}{key} {fault}")
