"""The row template (dimpl/template.toml) and the pin size it implies."""
import math
import os
import re
import tomllib
from functools import lru_cache
from pathlib import Path

TEMPLATE = Path(__file__).with_name("template.toml")


class TemplateError(Exception):
    pass


@lru_cache(maxsize=None)
def load(path=TEMPLATE):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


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
