# ============================================================================
# corners.py    locked corners and the ngspice model setup
# ============================================================================

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from tidy_margins import kit
from tidy_margins.characterise import CharacteriseError

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "tidy_margins.limits.toml"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES  = ("typ", "bcs", "wcs")
KEYS      = {"name", "process", "vdd", "temp", "res", "cap", "hbt", "params"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    params: dict = field(default_factory=dict)


# ----------------------------------------------------------------------------
# Locked corners
# ----------------------------------------------------------------------------

def load(path=LIMITS):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"can't read corners from {path}: {error}") from error
    if table.get("kit") != kit.KIT:
        raise CharacteriseError(f"{path} is for kit {table.get('kit')!r}, the characteriser models {kit.KIT}")
    entries = table.get("corner", [])
    if not entries:
        raise CharacteriseError(f"{path} has no [[corner]]")
    return [parse(entry, path) for entry in entries]


def parse(entry, path):
    name = entry.get("name", "?")
    unknown = set(entry) - KEYS
    if unknown:
        raise CharacteriseError(f"corner {name} in {path}: unknown keys {sorted(unknown)}")
    for key in ("name", "process", "vdd", "temp"):
        if key not in entry:
            raise CharacteriseError(f"corner {name} in {path} has no {key}")
    if entry["process"] not in PROCESSES:
        raise CharacteriseError(f"corner {name}: process {entry['process']!r} is not one of {PROCESSES}")
    for key in ("res", "cap", "hbt"):
        if entry.get(key, "typ") not in PASSIVES:
            raise CharacteriseError(f"corner {name}: {key} {entry[key]!r} is not one of {PASSIVES}")
    for key in ("vdd", "temp"):
        if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)):
            raise CharacteriseError(f"corner {name}: {key} is not a number")
    if entry["vdd"] <= 0:
        raise CharacteriseError(f"corner {name}: vdd {entry['vdd']} is not positive")
    return Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                  entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"),
                  dict(entry.get("params", {})))


def find(name, path=LIMITS):
    corners = load(path)
    for corner in corners:
        if corner.name == name:
            return corner
    raise CharacteriseError(f"no corner {name} in {path}; there are {[corner.name for corner in corners]}")


# ----------------------------------------------------------------------------
# Model cards and start-up file
# ----------------------------------------------------------------------------

def model_lines(corner):
    folder = kit.root() / "libs.tech" / "ngspice" / "models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = [
        ("cornerMOSlv.lib", f"mos_{corner.process}"),
        ("cornerMOShv.lib", f"mos_{corner.process}"),
        ("cornerRES.lib",   f"res_{corner.res}"),
        ("cornerCAP.lib",   f"cap_{corner.cap}"),
        ("cornerHBT.lib",   f"hbt_{corner.hbt}"),
        ("cornerDIO.lib",   f"dio_{diode}"),
    ]
    lines = [f".lib {folder / file} {section}" for file, section in sections]
    lines.append(f".include {folder / 'sg13g2_bondpad.lib'}")
    lines.append(f".temp {corner.temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    lines += [f".param {name}={value}" for name, value in corner.params.items()]
    return lines


def spiceinit_lines():
    modules = sorted((kit.root() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not modules:
        raise CharacteriseError(f"no compiled device models (*.osdi) in {kit.root()}/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    return lines + [f"osdi {path}" for path in modules]
