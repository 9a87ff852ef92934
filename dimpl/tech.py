"""Kit layers by name, looked up in the kit's KLayout layer properties at run time.

A name such as "Activ.drawing" maps to its GDS layer and datatype through
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp. A name the kit does not have is an
error; so is a layer that a read layout does not hold (find_layer, never layer(), which would
create an empty one and let a check pass on nothing).
"""
import os
import re
from functools import lru_cache
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"


class KitError(Exception):
    """The kit, a layer name or a layer in a layout is missing."""


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"no {KIT} under PDK_ROOT ({root})")
    return path


def layer_properties_file():
    path = kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise KitError(f"the kit's layer properties are missing: {path}")
    return path


@lru_cache(maxsize=None)
def layer_table():
    """{"Activ.drawing": (1, 0), ...} from the kit's .lyp."""
    text = layer_properties_file().read_text()
    table = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)(?:@\d+)?</source>", text):
        layer, datatype = (int(n) for n in source.split("/"))
        table[name] = (layer, datatype)
    if not table:
        raise KitError(f"no layers read from {layer_properties_file()}")
    return table


def layer_info(name):
    """klayout.db.LayerInfo for a kit layer name such as "Metal1.pin"."""
    try:
        layer, datatype = layer_table()[name]
    except KeyError:
        raise KitError(f"the kit has no layer named {name}") from None
    return db.LayerInfo(layer, datatype, name)


def find(layout, name):
    """Index of a kit layer in a read layout; KitError if the layout does not hold it."""
    info = layer_info(name)
    index = layout.find_layer(info.layer, info.datatype)
    if index is None:
        raise KitError(f"layer {name} ({info.layer}/{info.datatype}) is not in the layout")
    return index


def make(layout, name):
    """Index of a kit layer in a layout being drawn, created if needed (drawing only)."""
    info = layer_info(name)
    index = layout.find_layer(info.layer, info.datatype)
    return index if index is not None else layout.insert_layer(info)
