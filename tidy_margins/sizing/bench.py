# ============================================================================
# bench.py    sizing testbench: leakage, energy, slew and chains
# ============================================================================

import itertools
import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from tidy_margins import kit, library
from tidy_margins.characterise import CharacteriseError, spice
from tidy_margins.monitor import chains as monitor
from tidy_margins.sizing import SizingError

PINS = ("A", "B", "C")

# Inputs that let A through: all high for a NAND3, all low for a NOR3
SIDE = {"nand3": 1, "nor3": 0}

# Inputs along the series stack, from Y to the rail, for each place of A
ORDERS    = library.ORDERS
POSITIONS = library.POSITIONS

LOADS  = tuple(monitor.LOADS)
LEVELS = (0, 1)

# ----------------------------------------------------------------------------
# Stimulus and loads
# ----------------------------------------------------------------------------

SLEW_NS      = 0.1             # 20% to 80% input edge, as in the energy row
RAMP_NS      = SLEW_NS / 0.6   # the whole straight ramp
PERIOD_NS    = 8.0             # time from one input edge to the next
START_NS     = 0.5             # energy window opens
STEP_NS      = 0.005
MAX_STEP_NS  = 0.02
LOAD_1X_FF   = 2.87            # sg13g2_inv_1 input at typ
WIRE_FF      = 2.0             # typical monitor wire
SLEW_LOADS   = 4               # sg13g2_inv_1 inputs on the slew copy
MODULES      = 3               # modules of each chain copy

KIT_SPICE = Path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
INVERTERS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4")


def kit_spice():
    return kit.root() / KIT_SPICE


def energy_window():
    """Inputs go active at 1 ns and back a period later; the window closes one more period on."""
    return START_NS, 1.0 + 2 * PERIOD_NS


def edge_times():
    return 1.0, 1.0 + PERIOD_NS


# ----------------------------------------------------------------------------
# Parametric schematic
# ----------------------------------------------------------------------------

PARAMETERS = ("sizing_wn", "sizing_wp", "sizing_wside", "sizing_length")

# The parallel transistors of B and C can be narrower than that of A: in the
# monitor chains they never switch, so they add only leakage and capacitance.
PARALLEL = {"nand3": "pmos", "nor3": "nmos"}


@dataclass(frozen=True)
class Size:
    nmos_w: float       # NMOS, or the NMOS of A where the NMOS are parallel
    pmos_w: float       # PMOS, or the PMOS of A where the PMOS are parallel
    side_w: float       # parallel transistors of B and C
    length: float
    position: str = "output"

    def assignments(self):
        return dict(zip(PARAMETERS, (self.nmos_w, self.pmos_w, self.side_w, self.length)))

    def parallel_w(self, kind):
        return self.pmos_w if PARALLEL[kind] == "pmos" else self.nmos_w

    def series_w(self, kind):
        return self.nmos_w if PARALLEL[kind] == "pmos" else self.pmos_w

    def label(self):
        return f"{self.nmos_w:g}/{self.pmos_w:g}/{self.side_w:g}/{self.length:g} {self.position}"


def schematic(kind, name, position="output"):
    """Subcircuit with ports A B C Y VDD VSS whose sizes follow the sizing parameters (um)."""
    if position not in ORDERS:
        raise SizingError(f"position is one of {POSITIONS}, not {position!r}")
    first, second, third = ORDERS[position]
    length = "l={sizing_length*1e-6} ng=1 m=1"
    nmos, pmos = f"sg13_lv_nmos w={{sizing_wn*1e-6}} {length}", f"sg13_lv_pmos w={{sizing_wp*1e-6}} {length}"
    lines = [f".subckt {name} A B C Y VDD VSS"]
    if kind == "nand3":
        side = f"sg13_lv_pmos w={{sizing_wside*1e-6}} {length}"
        lines += [f"xn0 Y {first} stack1 VSS {nmos}", f"xn1 stack1 {second} stack2 VSS {nmos}",
                  f"xn2 stack2 {third} VSS VSS {nmos}"]
        lines += [f"xp0 Y A VDD VDD {pmos}", f"xp1 Y B VDD VDD {side}", f"xp2 Y C VDD VDD {side}"]
    elif kind == "nor3":
        side = f"sg13_lv_nmos w={{sizing_wside*1e-6}} {length}"
        lines += [f"xp0 Y {first} stack1 VDD {pmos}", f"xp1 stack1 {second} stack2 VDD {pmos}",
                  f"xp2 stack2 {third} VDD VDD {pmos}"]
        lines += [f"xn0 Y A VSS VSS {nmos}", f"xn1 Y B VSS VSS {side}", f"xn2 Y C VSS VSS {side}"]
    else:
        raise SizingError(f"kind is nand3 or nor3, not {kind!r}")
    return lines + [".ends"]


DEVICE = re.compile(r"^M(\S+)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.IGNORECASE)


def cdl_subckt(path):
    """A CDL schematic as an ngspice subcircuit: the kit's MOS are subcircuits, so M becomes X."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizingError(f"can't read the schematic {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.upper().startswith((".SUBCKT", ".ENDS")):
            lines.append(stripped)
            continue
        device = DEVICE.match(stripped)
        if not device:
            raise SizingError(f"{path}: can't read {stripped!r}")
        lines.append(f"X{device.group(1)} {device.group(2)} {device.group(3)} {device.group(4)}")
    if not lines or not lines[0].upper().startswith(".SUBCKT") or lines[-1].upper() != ".ENDS":
        raise SizingError(f"{path} holds no subcircuit")
    return lines


# ----------------------------------------------------------------------------
# Cells of one testbench
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Cells:
    """Subcircuit names and port orders: the gate, the tie that holds its B and C, the inverters."""
    dut: str
    dut_ports: tuple
    tie: str
    tie_ports: tuple
    tie_pin: str
    inverters: dict


def tie_groups(kind):
    """(devices on a tie, ties) in the monitor's chains of the library's gate, from its description.

    Every device of a chain sits in the same state, so the chain's own leakage is
    these groups times their counts."""
    device = f"tm_{kind}_1"
    chain = next(chain for chain in monitor.CHAINS if chain.device == device)
    per_tie = Counter()
    for instance in monitor.chain_instances(chain):
        if instance.master != device:
            continue
        nets = {net for pin, net in instance.pins if pin in chain.side_pins}
        if len(nets) != 1:
            raise SizingError(f"{instance.name} takes its side inputs from {len(nets)} ties")
        per_tie[nets.pop()] += 1
    if sum(per_tie.values()) != chain.modules or len(per_tie) != monitor.tie_count(chain):
        raise SizingError(f"the ties of {chain.name} do not hold its {chain.modules} devices")
    return tuple(sorted(Counter(per_tie.values()).items()))


# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

def states():
    """Input states in binary order, A the most significant."""
    return [dict(zip(PINS, bits)) for bits in itertools.product((0, 1), repeat=3)]


def instance(name, cell, ports, nodes, copies=1):
    """A subcircuit instance; copies sets its multiplier, for copies that share every node."""
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise SizingError(f"{cell}: no node for ports {missing}")
    line = f"{name} {' '.join(nodes[port] for port in ports)} {cell}"
    return line if copies == 1 else f"{line} m={copies}"


def ramp(name, node, active, rest, vdd, times, stop):
    """PWL source that moves from rest to active at each time, alternating back."""
    points, level = [(0.0, rest)], rest
    for time in times:
        points.append((time, level))
        level = active if level == rest else rest
        points.append((time + RAMP_NS, level))
    points.append((stop, level))
    pairs = " ".join(f"{time:g}n {value * vdd:g}" for time, value in points)
    return f"{name} {node} 0 pwl({pairs})"


def module_loads(load):
    """Inverters on a device's output: the module's own, then the load's."""
    return ("sg13g2_inv_1", *monitor.LOADS[load])


def circuit(kind, cells, vdd, part, groups):
    """Copies of one gate, each on its own supply: the held ones ("static") or the switching ones.

    groups gives the tie groups of the own-supply networks, as tie_groups() reads them."""
    if part not in ("static", "dynamic"):
        raise SizingError(f"part is static or dynamic, not {part!r}")
    side = SIDE[kind]
    rise, fall = edge_times()
    stop = slew_stop()
    lines = ["vhigh high 0 {vdd}", f"vside side 0 {'{vdd}' if side else 0}"]

    def gate(name, nodes, copies=1):
        return instance(name, cells.dut, cells.dut_ports, nodes, copies)

    def inv(name, cell, input_node, output, supply, copies=1):
        return instance(name, cell, cells.inverters[cell], {"A": input_node, "Y": output, "VDD": supply,
                                                             "VSS": "0"}, copies)

    if part == "static":
        # leakage states
        for number, levels in enumerate(states()):
            nodes = {"VDD": f"leak{number}", "VSS": "0", "Y": f"leak{number}_y"}
            nodes.update({pin: "high" if level else "0" for pin, level in levels.items()})
            lines.append(f"vleak{number} leak{number} 0 {{vdd}}")
            lines.append(gate(f"xleak{number}", nodes))
        return lines + networks(cells, groups, gate, inv)

    # internal energy, A from rest low, 1X and a wire
    lines.append("venergy energy 0 {vdd}")
    lines.append(ramp("venergy_a", "energy_a", 1, 0, vdd, (rise, fall), stop))
    lines.append(gate("xenergy", {"A": "energy_a", "B": "side", "C": "side", "Y": "energy_y", "VDD": "energy",
                                  "VSS": "0"}))
    lines.append(f"cenergy energy_y 0 {LOAD_1X_FF + WIRE_FF:g}f")

    # slew into four inverters, one copy per input, pulsed from the side level
    for pin in PINS:
        name = f"slew_{pin.lower()}"
        lines.append(f"v{name} {name} 0 {{vdd}}")
        lines.append(ramp(f"v{name}_in", f"{name}_in", 1 - side, side, vdd, (rise, fall), stop))
        nodes = {other: "side" for other in PINS}
        nodes.update({pin: f"{name}_in", "Y": f"{name}_y", "VDD": name, "VSS": "0"})
        lines.append(gate(f"x{name}", nodes))
        for index in range(SLEW_LOADS):
            lines.append(inv(f"x{name}_load{index}", "sg13g2_inv_1", f"{name}_y", f"{name}_sink{index}", name))

    # chains of each load; vchain_level lifts the input for the operating point at the high level
    lines.append(ramp("vchain_ramp", "chain_ramp", 1, 0, vdd, (rise, fall), stop))
    lines.append("vchain_level chain_in chain_ramp 0")
    for load in LOADS:
        lines += chain(f"chain_{load}", "chain_in", load, gate, inv)
    return lines


def chain(copy, first, load, gate, inv):
    """MODULES modules on one supply: the gate on A, then sg13g2_inv_1, with the load's inverters."""
    lines = [f"v{copy} {copy} 0 {{vdd}}"]
    previous = first
    for module in range(MODULES):
        output = f"{copy}_y{module}"
        lines.append(gate(f"x{copy}_dut{module}", {"A": previous, "B": "side", "C": "side", "Y": output,
                                                   "VDD": copy, "VSS": "0"}))
        previous = f"{copy}_m{module}"
        for number, cell in enumerate(module_loads(load)):
            lines.append(inv(f"x{copy}_load{module}_{number}", cell, output,
                             previous if number == 0 else f"{copy}_d{module}_{number}", copy))
    return lines


def networks(cells, groups, gate, inv):
    """The devices and ties of a chain as the block holds them, on a supply for each load and input level.

    Each tie group is one instance of each cell with its count as multiplier, since every
    device of a chain sits in the same state. A comes from an ideal source and the load
    inverters sit on a shared supply, as in a chain, where the previous module's
    inverter drives A. Current that the loads' gates draw from a high Y, and that a
    tie gives its held inputs, is the own supply's."""
    lines = ["vshared shared 0 {vdd}", "vown_lo own_lo_a 0 0", "vown_hi own_hi_a 0 {vdd}"]
    for load in LOADS:
        for level in LEVELS:
            supply = own_name(load, level)
            lines.append(f"v{supply} {supply} 0 {{vdd}}")
            for devices, ties in groups:
                held = f"{supply}_side{devices}"
                output = f"{supply}_y{devices}"
                lines.append(instance(f"x{supply}_tie{devices}", cells.tie, cells.tie_ports,
                                      {cells.tie_pin: held, "VDD": supply, "VSS": "0"}, ties))
                lines.append(gate(f"x{supply}_dut{devices}", {"A": f"own_{monitor.LEVELS[level]}_a", "B": held,
                                                              "C": held, "Y": output, "VDD": supply, "VSS": "0"},
                                  devices * ties))
                for number, cell in enumerate(module_loads(load)):
                    lines.append(inv(f"x{supply}_load{devices}_{number}", cell, output,
                                     f"{supply}_z{devices}_{number}", "shared", devices * ties))
    return lines


def own_name(load, level):
    return f"own_{load}_{monitor.LEVELS[level]}"


def slew_stop():
    return energy_window()[1]


# ----------------------------------------------------------------------------
# Control and figures
# ----------------------------------------------------------------------------

def control(kind, sizes, vdd, part, prefix="p"):
    """alterparam, then the operating points and the transient, for each size; None is the circuit as it stands."""
    side = SIDE[kind]
    start, end = energy_window()
    low, high = 0.2 * vdd, 0.8 * vdd
    lines, names = [], []

    def store(name, expression):
        lines.extend(spice.measure(name, expression))
        names.append(name)

    for number, size in enumerate(sizes):
        tag = f"{prefix}{number}"
        if size is not None:
            for parameter, value in size.assignments().items():
                lines.append(f"alterparam {parameter}={value:g}")
            lines.append("reset")
        if part == "static":
            lines.append("op")
            for state in range(len(states())):
                store(f"{tag}_leak{state}", f"-i(vleak{state})")
            for load in LOADS:
                for level in LEVELS:
                    store(f"{tag}_{own_name(load, level)}", f"-i(v{own_name(load, level)})")
            continue

        # held chains at each input level, then the level source back to zero for the transient
        for level in (1, 0):
            lines += [f"alter vchain_level dc = {level * vdd:g}", "op"]
            for load in LOADS:
                store(f"{tag}_chain_{load}_{monitor.LEVELS[level]}", f"-i(vchain_{load})")

        lines.append(f"tran {STEP_NS:g}n {slew_stop():g}n 0 {MAX_STEP_NS:g}n")
        for copy in ("energy", *(f"chain_{load}" for load in LOADS)):
            lines.append(f"meas tran {tag}_q{copy} integ i(v{copy}) from={start:g}n to={end:g}n")
            lines.append(f"print {tag}_q{copy} >> {spice.RESULTS}")
            names.append(f"{tag}_q{copy}")

        # each edge found by its direction after its input edge
        first = "fall" if side == 0 else "rise"
        second = "rise" if first == "fall" else "fall"
        for pin in PINS:
            for edge, (direction, time) in enumerate(zip((first, second), edge_times())):
                delay = time - 0.1
                trig, targ = (low, high) if direction == "rise" else (high, low)
                name = f"{tag}_slew{pin.lower()}{edge}"
                node = f"slew_{pin.lower()}_y"
                lines.append(f"meas tran {name} trig v({node}) val={trig:g} td={delay:g}n {direction}=1"
                             f" targ v({node}) val={targ:g} td={delay:g}n {direction}=1")
                lines.append(f"print {name} >> {spice.RESULTS}")
                names.append(name)
        lines.append("destroy all")
    return lines, names


@dataclass(frozen=True)
class Figures:
    """One gate at one corner: W, J, ns. The switching figures are None where only the held copies ran."""
    leakage: tuple          # power in each input state, binary order
    own: tuple              # own-supply power of the chain's devices and ties, by load then input level
    energy: float = None    # internal energy per output edge
    slew: float = None      # slowest 20% to 80% output edge
    chain: tuple = None     # energy per input pulse of each chain copy, by load

    @property
    def leak_mean(self):
        return sum(self.leakage) / len(self.leakage)

    @property
    def leak_worst(self):
        return max(self.leakage)

    @property
    def least_state(self):
        """Index of the least-leaking input state; a tie keeps the first."""
        return self.leakage.index(min(self.leakage))

    @property
    def switched(self):
        return self.chain is not None

    def own_at(self, load, level):
        return self.own[LOADS.index(load) * len(LEVELS) + LEVELS.index(level)]

    def chain_at(self, load):
        return self.chain[LOADS.index(load)]


def value(values, name):
    try:
        return values[name]
    except KeyError:
        raise SizingError(f"no value {name}") from None


def figures(kind, values, vdd, tag="p0"):
    """Figures from the printed values of one size; without switching values only the held figures."""
    leakage = tuple(value(values, f"{tag}_leak{state}") * vdd for state in range(len(states())))
    own = tuple(value(values, f"{tag}_{own_name(load, level)}") * vdd for load in LOADS for level in LEVELS)
    if min(leakage) < 0 or min(own) < 0:
        raise SizingError(f"{tag}: a held copy returns power to VDD")
    if f"{tag}_qenergy" not in values:
        return Figures(leakage, own)

    side = SIDE[kind]
    start, end = energy_window()
    rise, fall = edge_times()
    low_state = 0b000 | (0b011 if side else 0)
    high_state = low_state | 0b100
    active = fall - rise
    idle = (end - start) - active

    # energy copy: supply energy less leakage at each level of A, less the load's CV2
    charge = -value(values, f"{tag}_qenergy")
    leak = (leakage[low_state] * idle + leakage[high_state] * active) * 1e-9
    load = (LOAD_1X_FF + WIRE_FF) * 1e-15 * vdd * vdd
    energy = (charge * vdd - leak - load) / 2

    # chain copies: supply energy less their own leakage at each input level
    chain_energy = []
    for name in LOADS:
        charge = -value(values, f"{tag}_qchain_{name}")
        held = [value(values, f"{tag}_chain_{name}_{monitor.LEVELS[level]}") for level in LEVELS]
        leak = (held[0] * idle + held[1] * active) * vdd * 1e-9
        chain_energy.append(charge * vdd - leak)

    slews = [value(values, f"{tag}_slew{pin.lower()}{edge}") for pin in PINS for edge in (0, 1)]
    if min(slews) <= 0:
        raise SizingError(f"{tag}: an output edge has no positive 20% to 80% time")
    return Figures(leakage, own, energy, max(slews) * 1e9, tuple(chain_energy))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(folder, kind, corner, includes, cells, sizes, preamble=(), parts=("static", "dynamic"), groups=None):
    """ngspice processes over several sizes of one gate at one corner, the held copies and the switching ones."""
    groups = groups or tie_groups(kind)
    values = {}
    for part in parts:
        circuit_lines = [*preamble, *circuit(kind, cells, corner.vdd, part, groups)]
        control_lines, names = control(kind, sizes, corner.vdd, part)
        title = f"sizing of {cells.dut} at {corner.name}, {len(sizes)} points, {part} copies"
        try:
            values.update(spice.run(Path(folder, part), title, corner, includes, circuit_lines, control_lines, names))
        except CharacteriseError as error:
            raise SizingError(str(error)) from None
    return [figures(kind, values, corner.vdd, f"p{number}") for number in range(len(sizes))]
