"""What dimpl reads of the sign-off configuration: the cell list and where each view lies.

The cell list lives once, in [library] cells of signoff/dimpl.toml; dimpl's builds and own
checks take it from there. Paths are relative to the project root.
"""
import tomllib
from pathlib import Path

CONFIG = Path("signoff/dimpl.toml")


class ConfigError(Exception):
    pass


def load(config=CONFIG):
    path = Path(config)
    if not path.is_file():
        raise ConfigError(f"no sign-off configuration at {path}")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None


def library(config=CONFIG):
    section = load(config).get("library")
    if not section or not section.get("cells"):
        raise ConfigError(f"{config}: [library] lists no cells")
    return section


def cells(config=CONFIG):
    return list(library(config)["cells"])


def layout_path(cell, config=CONFIG):
    return Path(library(config)["layout"].format(cell=cell))


def schematic_path(cell, config=CONFIG):
    return Path(library(config)["schematic"].format(cell=cell))


def cell_settings(cell):
    """cells/CELL/CELL.toml: pins, function, storage nodes and PCell parameters."""
    path = Path("cells") / cell / f"{cell}.toml"
    if not path.is_file():
        raise ConfigError(f"no cell description at {path}")
    with open(path, "rb") as handle:
        return tomllib.load(handle)
