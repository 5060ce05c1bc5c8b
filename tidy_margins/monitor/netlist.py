# ============================================================================
# netlist.py    flat block netlist split into one deck per chain
# ============================================================================

import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

SUPPLIES   = ("VDD", "VSS")
DUT_SUPPLY = "VDD_DUT"
GROUND     = "0"

# Kit devices of a digital block, as subcircuits of the model files, and their pins
DEVICES = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
}
CHANNEL = ("d", "s")


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple          # in the model's pin order
    rest: str            # parameters as written

    def pin(self, name):
        return self.nets[DEVICES[self.model].index(name)]

    def line(self, rename=None):
        rename = rename or {}
        nets = " ".join(rename.get(net, net) for net in self.nets)
        return f"{self.name} {nets} {self.model} {self.rest}".rstrip()


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    value: float


@dataclass(frozen=True)
class Resistor:
    name: str
    first: str
    second: str
    value: float


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list
    capacitors: list
    resistors: list

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

NUMBER   = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    match = NUMBER.match(text)
    rest = text[match.end():].lower() if match else None
    if not match:
        raise NetlistError(f"{text!r} is not a value")
    if not rest:
        return float(match[0])
    suffix = "meg" if rest.startswith("meg") else rest[0]
    if suffix not in SUFFIXES:
        raise NetlistError(f"{text!r} is not a value")
    return float(match[0]) * SUFFIXES[suffix]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.strip() for line in lines]


def read(path):
    """The one subcircuit of a flat extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    found, devices, capacitors, resistors, names = None, [], [], [], set()
    ended = False
    for number, line in enumerate(logical_lines(path.read_text()), 1):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        where = f"{path}: statement {number} ({line[:60]!r})"
        keyword = words[0].lower()
        if keyword == ".subckt":
            if found is not None:
                raise NetlistError(f"{where}: a second subcircuit; the netlist must be flat")
            found = (words[1], [word for word in words[2:] if "=" not in word])
            continue
        if keyword == ".ends":
            if found is None or ended:
                raise NetlistError(f"{where}: .ends without .subckt")
            ended = True
            continue
        if found is None or ended:
            raise NetlistError(f"{where}: statement outside the subcircuit")
        if words[0] in names:
            raise NetlistError(f"{where}: {words[0]} twice")
        names.add(words[0])

        if keyword.startswith("x"):
            model = next((word for word in words[1:] if word in DEVICES), None)
            if model is None:
                raise NetlistError(f"{where}: no device model the study knows")
            at = words.index(model)
            nets = tuple(words[1:at])
            if len(nets) != len(DEVICES[model]):
                raise NetlistError(f"{where}: {model} takes {len(DEVICES[model])} nets")
            rest = words[at + 1:]
            if any("=" not in word for word in rest):
                raise NetlistError(f"{where}: parameters not understood")
            devices.append(Device(words[0], model, nets, " ".join(rest)))
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"{where}: a capacitor takes two nets and a value")
            capacitors.append(Capacitor(words[0], words[1], words[2], value(words[3])))
        elif keyword.startswith("r"):
            # Extraction ties floating pieces to ground through 1e15 Ohm
            if len(words) != 4:
                raise NetlistError(f"{where}: a resistor takes two nets and a value")
            resistors.append(Resistor(words[0], words[1], words[2], value(words[3])))
        else:
            raise NetlistError(f"{where}: element not understood")

    if found is None or not ended:
        raise NetlistError(f"{path}: no complete subcircuit")
    if not devices:
        raise NetlistError(f"{path}: no devices")
    missing = [supply for supply in SUPPLIES if supply not in found[1]]
    if missing:
        raise NetlistError(f"{path}: no port {', '.join(missing)}")
    return Netlist(found[0], found[1], devices, capacitors, resistors)

# ----------------------------------------------------------------------------
# Split
# ----------------------------------------------------------------------------

@dataclass
class Part:
    """One chain's devices and passive elements, with the devices on the own supply."""
    devices: list
    capacitors: list
    resistors: list
    own_supply: set      # device names
    nets: set
    grounded: int        # coupling capacitors to other chains, now to ground


def index(netlist):
    touching = defaultdict(list)
    for device in netlist.devices:
        for net in set(device.nets) - set(SUPPLIES):
            touching[net].append(device)
    return touching


def group(start, touching):
    """Devices reached from a net through signal nets; capacitors do not connect."""
    seen, nets, queue = {}, {start}, [start]
    while queue:
        net = queue.pop()
        for device in touching.get(net, ()):
            if device.name in seen:
                continue
            seen[device.name] = device
            for other in device.nets:
                if other not in SUPPLIES and other not in nets:
                    nets.add(other)
                    queue.append(other)
    return list(seen.values()), nets


def cell_devices(outputs, described, devices):
    """Devices of the cells that drive outputs: those with a channel on an output,
    and those that share one of their inner nets (nets that the chain does not name)."""
    members = {}
    inner = set()
    for device in devices:
        if any(device.pin(pin) in outputs for pin in CHANNEL):
            members[device.name] = device
    grown = True
    while grown:
        grown = False
        for device in list(members.values()):
            for net in device.nets:
                if net not in described and net not in SUPPLIES and net not in inner:
                    inner.add(net)
                    grown = True
        for device in devices:
            if device.name not in members and inner & set(device.nets):
                members[device.name] = device
                grown = True
    return set(members)


def split(netlist, start, described, own_outputs, touching=None):
    """The group reached from start; devices driving own_outputs go on the own supply.
    described holds every net name of the chain description."""
    touching = touching or index(netlist)
    if start not in touching:
        raise NetlistError(f"no device on net {start}")
    devices, nets = group(start, touching)
    missing = sorted(set(own_outputs) - nets)
    if missing:
        raise NetlistError(f"the group of {start} holds no net {', '.join(missing[:3])}")
    own = cell_devices(set(own_outputs), set(described), devices)

    capacitors, grounded = [], 0
    for capacitor in netlist.capacitors:
        ends = (capacitor.first, capacitor.second)
        inside = [end in nets for end in ends]
        if not any(inside):
            continue
        if all(inside) or any(end in SUPPLIES for end in ends):
            capacitors.append(capacitor)
        else:
            kept = capacitor.first if inside[0] else capacitor.second
            capacitors.append(Capacitor(capacitor.name, kept, GROUND, capacitor.value))
            grounded += 1
    resistors = [resistor for resistor in netlist.resistors
                 if resistor.first in nets and resistor.second in nets | set(SUPPLIES) | {GROUND}
                 or resistor.second in nets and resistor.first in set(SUPPLIES) | {GROUND}]
    order = {device.name: number for number, device in enumerate(netlist.devices)}
    devices.sort(key=lambda device: order[device.name])
    return Part(devices, capacitors, resistors, own, nets, grounded)


def part_lines(part):
    """Element lines of a chain's deck; VSS is ground, own devices take VDD_DUT for VDD."""
    lines = []
    for device in part.devices:
        rename = {"VSS": GROUND}
        if device.name in part.own_supply:
            rename["VDD"] = DUT_SUPPLY
        lines.append(device.line(rename))
    for capacitor in part.capacitors:
        first, second = (GROUND if net == "VSS" else net for net in (capacitor.first, capacitor.second))
        lines.append(f"{capacitor.name} {first} {second} {capacitor.value:.6g}")
    for resistor in part.resistors:
        first, second = (GROUND if net == "VSS" else net for net in (resistor.first, resistor.second))
        lines.append(f"{resistor.name} {first} {second} {resistor.value:.6g}")
    return lines
