# ============================================================================
# chains.py    delay chains and spare bank of the monitor block
# ============================================================================

from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from tidy_margins import datasheet, library
from tidy_margins.characterise import liberty

ROOT = Path(__file__).resolve().parents[2]
TYPICAL_LIBERTY = ROOT / "lib" / f"{library.NAME}_typ_1p20V_25C.lib"

MODULE = "monitor"
TIE_FANOUT = 8
SPARES = 8

# ----------------------------------------------------------------------------
# Cells and their pins
# ----------------------------------------------------------------------------

INPUT, OUTPUT = "A", "Y"
LEVELS = {0: "lo", 1: "hi"}

TIES = {
    "tm":  {1: ("tm_tiehi_1", "L_HI"), 0: ("tm_tielo_1", "L_LO")},
    "kit": {1: ("sg13g2_tiehi", "L_HI"), 0: ("sg13g2_tielo", "L_LO")},
}

# Side inputs sit at the level that lets A through: high for a NAND, low for a NOR
DEVICES = {
    "sg13g2_inv_1":   ((), None),
    "tm_nand3_1":     (("B", "C"), 1),
    "tm_nor3_1":      (("B", "C"), 0),
    "sg13g2_nand3_1": (("B", "C"), 1),
    "sg13g2_nor3_1":  (("B", "C"), 0),
}

# Extra inputs on the device's output; the module's own sg13g2_inv_1 is 1X
LOADS = {
    "1x": (),
    "3x": ("sg13g2_inv_2",),
    "6x": ("sg13g2_inv_4", "sg13g2_inv_1"),
}

HEAD = ("sg13g2_buf_1", "A", "X")
PULSE = ("sg13g2_xor2_1", "A", "B", "X")


@dataclass(frozen=True)
class Chain:
    name: str
    family: str          # reference, tm or kit
    device: str
    modules: int
    load: str

    @property
    def side_pins(self):
        return DEVICES[self.device][0]

    @property
    def side_level(self):
        return DEVICES[self.device][1]

    @property
    def tie(self):
        return TIES[self.family][self.side_level] if self.side_pins else None

    @property
    def input_port(self):
        return f"in_{self.name}"

    @property
    def pulse_port(self):
        return f"pulse_{self.name}"

    def net(self, module):
        """Input net of a module; module 0 is fed by the head buffer, the last output is the chain's."""
        if module == 0:
            return f"{self.name}_head"
        if module == self.modules:
            return f"{self.name}_tail"
        return f"{self.name}_n{module}"

    def device_output(self, module):
        return f"{self.name}_y{module}"


@dataclass(frozen=True)
class Instance:
    name: str
    master: str
    pins: tuple          # (pin, net); a net of None leaves the pin open


def chain_list():
    """The 15 chains: shared inverter chains, then the tm and kit NAND3 and NOR3 chains."""
    sets = [("reference", "sg13g2_inv_1", 32, "inv")]
    for family, prefix in (("tm", "tm"), ("kit", "kit")):
        for kind in ("nand3", "nor3"):
            device = f"tm_{kind}_1" if family == "tm" else f"sg13g2_{kind}_1"
            sets.append((family, device, 42, f"{prefix}_{kind}"))
    return [Chain(f"{stem}_{load}", family, device, modules, load)
            for family, device, modules, stem in sets for load in LOADS]


CHAINS = chain_list()

# ----------------------------------------------------------------------------
# Instances of a chain
# ----------------------------------------------------------------------------

def chain_instances(chain):
    buffer, buffer_in, buffer_out = HEAD
    # Named apart from the head net, because Verilog keeps nets and instances in one name space
    instances = [Instance(f"{chain.name}_buffer", buffer, ((buffer_in, chain.input_port), (buffer_out, chain.net(0))))]

    for module in range(chain.modules):
        stem = f"{chain.name}_m{module}"
        output = chain.device_output(module)
        pins = [(INPUT, chain.net(module))]
        pins += [(pin, tie_net(chain, module * len(chain.side_pins) + position))
                 for position, pin in enumerate(chain.side_pins)]
        instances.append(Instance(f"{stem}_dut", chain.device, tuple(pins) + ((OUTPUT, output),)))
        instances.append(Instance(f"{stem}_inv", "sg13g2_inv_1", ((INPUT, output), (OUTPUT, chain.net(module + 1)))))
        for position, master in enumerate(LOADS[chain.load]):
            instances.append(Instance(f"{stem}_load{position}", master, ((INPUT, output), (OUTPUT, None))))

    if chain.side_pins:
        master, pin = chain.tie
        for number in range(tie_count(chain)):
            instances.append(Instance(f"{chain.name}_tie{number}", master, ((pin, f"{chain.name}_side{number}"),)))

    gate, first, second, result = PULSE
    instances.append(Instance(f"{chain.name}_pulse", gate,
                              ((first, chain.net(0)), (second, chain.net(chain.modules)), (result, chain.pulse_port))))
    return instances


def tie_count(chain):
    return -(-chain.modules * len(chain.side_pins) // TIE_FANOUT)


def tie_net(chain, position):
    return f"{chain.name}_side{position // TIE_FANOUT}"

# ----------------------------------------------------------------------------
# Named nets of a chain and their levels
# ----------------------------------------------------------------------------

def described_nets(chain):
    nets = {chain.input_port, chain.pulse_port}
    nets |= {chain.net(module) for module in range(chain.modules + 1)}
    nets |= {chain.device_output(module) for module in range(chain.modules)}
    if chain.side_pins:
        nets |= {f"{chain.name}_side{number}" for number in range(tie_count(chain))}
    return nets


def own_outputs(chain):
    """Outputs of the devices under test and of their ties."""
    outputs = {chain.device_output(module) for module in range(chain.modules)}
    if chain.side_pins:
        outputs |= {f"{chain.name}_side{number}" for number in range(tie_count(chain))}
    return outputs


def levels(chain, start):
    """Logic level of every named chain net with the chain input at start."""
    found = {chain.input_port: start, chain.pulse_port: 0}
    for module in range(chain.modules + 1):
        found[chain.net(module)] = start
    for module in range(chain.modules):
        found[chain.device_output(module)] = 1 - start
    if chain.side_pins:
        for number in range(tie_count(chain)):
            found[f"{chain.name}_side{number}"] = chain.side_level
    return found

# ----------------------------------------------------------------------------
# Spare bank
# ----------------------------------------------------------------------------

def least_leaking_vector(cell_name, path=TYPICAL_LIBERTY):
    """Input levels of the state with the least leakage in a Liberty file; of equal ones, the first."""
    cell = library.cell(cell_name)
    model = liberty.read(path).cell(cell_name)
    every = datasheet.vectors(cell.inputs)
    named = []
    for leakage in model.leakages:
        if not leakage.when:
            continue
        tree = liberty.parse_function(leakage.when)
        found = [levels for levels in every if liberty.evaluate(tree, levels)]
        if len(found) != 1:
            raise liberty.LibertyError(f"{path}: state {leakage.when!r} of {cell_name} names {len(found)} vectors")
        named.append((leakage.value, found[0]))
    if not named:
        raise liberty.LibertyError(f"{path}: {cell_name} has no leakage state with a when")
    if sorted(tuple(levels.values()) for _, levels in named) != [tuple(levels.values()) for levels in every]:
        raise liberty.LibertyError(f"{path}: the leakage states of {cell_name} do not name each of its "
                                   f"{len(every)} input vectors once")
    return min(named, key=lambda state: state[0])[1]


def spare_instances(vectors):
    """Eight of each spare gate, inputs on the tm ties at the given vectors, outputs open."""
    instances, used = [], {0: 0, 1: 0}
    for kind in ("tm_nand3_1", "tm_nor3_1"):
        for number in range(SPARES):
            pins = []
            for pin in library.cell(kind).inputs:
                level = vectors[kind][pin]
                pins.append((pin, f"spare_{LEVELS[level]}{used[level] // TIE_FANOUT}"))
                used[level] += 1
            instances.append(Instance(f"spare_{kind[3:-2]}_{number}", kind, tuple(pins) + ((OUTPUT, None),)))

    for level, count in used.items():
        master, pin = TIES["tm"][level]
        for number in range(-(-count // TIE_FANOUT)):
            net = f"spare_{LEVELS[level]}{number}"
            instances.append(Instance(f"{net}_tie", master, ((pin, net),)))
    return instances


def spare_vectors(path=TYPICAL_LIBERTY):
    return {kind: least_leaking_vector(kind, path) for kind in ("tm_nand3_1", "tm_nor3_1")}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

def instances(vectors=None):
    vectors = spare_vectors() if vectors is None else vectors
    found = [instance for chain in CHAINS for instance in chain_instances(chain)]
    return found + spare_instances(vectors)


def masters(vectors=None):
    """Instances of each master in the block's netlist."""
    return Counter(instance.master for instance in instances(vectors))


def ports():
    return [(chain.input_port, "input") for chain in CHAINS] + [(chain.pulse_port, "output") for chain in CHAINS]


def verilog(vectors=None):
    found = instances(vectors)
    port_names = [name for name, _ in ports()]
    nets = sorted({net for instance in found for _, net in instance.pins if net is not None} - set(port_names))
    lines = ["// Generated by python3 -m tidy_margins.monitor from tidy_margins/monitor/chains.py; do not edit.",
             "",
             f"module {MODULE} (",
             ",\n".join(f"    {name}" for name in port_names),
             ");",
             ""]
    lines += [f"    {direction} {name};" for name, direction in ports()]
    lines.append("")
    lines += [f"    wire {net};" for net in nets]
    lines.append("")
    for instance in found:
        connections = ", ".join(f".{pin}({net or ''})" for pin, net in instance.pins)
        lines.append(f"    {instance.master} {instance.name} ({connections});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)
