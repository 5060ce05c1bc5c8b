# ============================================================================
# kit.py    layers and rule values read from the IHP SG13G2 kit
# ============================================================================

import functools
import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT = "ihp-sg13g2"

# ----------------------------------------------------------------------------
# Row convention of sg13g2_stdcell
# ----------------------------------------------------------------------------

SITE_NAME    = "CoreSite"
SITE_WIDTH   = 0.48
ROW_HEIGHT   = 3.78
RAIL_HALF    = 0.22
WELL_BOTTOM  = 1.75
TIE_HALF     = 0.15


class KitError(RuntimeError):
    pass


def root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise KitError("PDK_ROOT is not set")
    path = Path(pdk, KIT)
    if not path.is_dir():
        raise KitError(f"no {KIT} under {pdk}")
    return path


def tech_folder():
    return root() / "libs.tech" / "klayout" / "tech"


@functools.lru_cache(maxsize=None)
def rules(path=None):
    """Design rule values in um, keyed as in the kit's deck (Gat.a becomes Gat_a)."""
    path = Path(path) if path else tech_folder() / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    try:
        table = json.loads(Path(path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"can't read rule values from {path}: {error}") from error
    return table


def rule(name):
    table = rules()
    key = name.replace(".", "_")
    if key not in table:
        raise KitError(f"rule {name} is not in the kit's rule file")
    value = table[key]
    if not isinstance(value, (int, float)):
        raise KitError(f"rule {name} is not a number: {value!r}")
    return float(value)


@functools.lru_cache(maxsize=None)
def layers(path=None):
    """(layer, datatype) by name.purpose, from the kit's layer properties."""
    path = Path(path) if path else tech_folder() / "sg13g2.lyp"
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"can't read layer properties from {path}: {error}") from error
    table = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source or "")
        if name and match:
            table[name.strip()] = (int(match[1]), int(match[2]))
    if not table:
        raise KitError(f"no layers in {path}")
    return table


def layer(name):
    """Layer and datatype of 'Metal1' (drawing) or 'Metal1.pin'."""
    full = name if "." in name else f"{name}.drawing"
    table = layers()
    if full not in table:
        raise KitError(f"layer {full} is not in the kit's layer properties")
    return table[full]


def snap(value):
    """A length on the kit's manufacturing grid, in um."""
    grid = rule("grid")
    return round(round(value / grid) * grid, 6)


def snap_up(value):
    """The least length on the kit's grid that is not below value, in um."""
    grid = rule("grid")
    return round(math.ceil(value / grid - 1e-6) * grid, 6)


def snap_down(value):
    """The greatest length on the kit's grid that is not above value, in um."""
    grid = rule("grid")
    return round(math.floor(value / grid + 1e-6) * grid, 6)
