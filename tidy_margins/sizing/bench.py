# ============================================================================
# bench.py    sizing testbench: leakage, energy, slew and chain
# ============================================================================

import itertools
from dataclasses import dataclass
from pathlib import Path

from tidy_margins import kit
from tidy_margins.characterise import CharacteriseError, spice
from tidy_margins.sizing import SizingError

PINS = ("A", "B", "C")

# Inputs that let A through: all high for a NAND3, all low for a NOR3
SIDE = {"nand3": 1, "nor3": 0}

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
MODULES      = 3               # modules of the chain copy

KIT_SPICE = Path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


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

    def assignments(self):
        return dict(zip(PARAMETERS, (self.nmos_w, self.pmos_w, self.side_w, self.length)))

    def parallel_w(self, kind):
        return self.pmos_w if PARALLEL[kind] == "pmos" else self.nmos_w


def schematic(kind, name):
    """Subcircuit with ports A B C Y VDD VSS whose sizes follow the sizing parameters (um).

    Pin A drives the transistor of the series stack nearest Y."""
    length = "l={sizing_length*1e-6} ng=1 m=1"
    nmos, pmos = f"sg13_lv_nmos w={{sizing_wn*1e-6}} {length}", f"sg13_lv_pmos w={{sizing_wp*1e-6}} {length}"
    lines = [f".subckt {name} A B C Y VDD VSS"]
    if kind == "nand3":
        side = f"sg13_lv_pmos w={{sizing_wside*1e-6}} {length}"
        lines += [f"xn0 Y A stack1 VSS {nmos}", f"xn1 stack1 B stack2 VSS {nmos}", f"xn2 stack2 C VSS VSS {nmos}"]
        lines += [f"xp0 Y A VDD VDD {pmos}", f"xp1 Y B VDD VDD {side}", f"xp2 Y C VDD VDD {side}"]
    elif kind == "nor3":
        side = f"sg13_lv_nmos w={{sizing_wside*1e-6}} {length}"
        lines += [f"xp0 Y A stack1 VDD {pmos}", f"xp1 stack1 B stack2 VDD {pmos}", f"xp2 stack2 C VDD VDD {pmos}"]
        lines += [f"xn0 Y A VSS VSS {nmos}", f"xn1 Y B VSS VSS {side}", f"xn2 Y C VSS VSS {side}"]
    else:
        raise SizingError(f"kind is nand3 or nor3, not {kind!r}")
    return lines + [".ends"]


# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

def states():
    """Input states in binary order, A the most significant."""
    return [dict(zip(PINS, bits)) for bits in itertools.product((0, 1), repeat=3)]


def instance(name, cell, ports, nodes):
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise SizingError(f"{cell}: no node for ports {missing}")
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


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


def circuit(kind, dut, ports, inverters, vdd, part):
    """Copies of one gate, each on its own supply: the held ones ("static") or the switching ones.

    dut and ports name the gate's subcircuit and port order; inverters maps
    sg13g2_inv_1 and sg13g2_inv_4 to their port orders. The held copies are kept
    out of the transient, where they would only cost time."""
    if part not in ("static", "dynamic"):
        raise SizingError(f"part is static or dynamic, not {part!r}")
    side = SIDE[kind]
    rise, fall = edge_times()
    stop = slew_stop()
    lines = ["vhigh high 0 {vdd}", f"vside side 0 {'{vdd}' if side else 0}"]

    def inv(name, cell, input_node, output, supply):
        return instance(name, cell, inverters[cell], {"A": input_node, "Y": output, "VDD": supply, "VSS": "0"})

    # leakage states
    for number, levels in enumerate(states() if part == "static" else ()):
        nodes = {"VDD": f"leak{number}", "VSS": "0", "Y": f"leak{number}_y"}
        nodes.update({pin: "high" if level else "0" for pin, level in levels.items()})
        lines.append(f"vleak{number} leak{number} 0 {{vdd}}")
        lines.append(instance(f"xleak{number}", dut, ports, nodes))

    if part == "static":
        return lines + chains(("chain_low", "chain_high"), dut, ports, inv)

    # internal energy, A from rest low, 1X and a wire
    lines.append("venergy energy 0 {vdd}")
    lines.append(ramp("venergy_a", "energy_a", 1, 0, vdd, (rise, fall), stop))
    lines.append(instance("xenergy", dut, ports, {"A": "energy_a", "B": "side", "C": "side",
                                                  "Y": "energy_y", "VDD": "energy", "VSS": "0"}))
    lines.append(f"cenergy energy_y 0 {LOAD_1X_FF + WIRE_FF:g}f")

    # slew into four inverters, one copy per input, pulsed from the side level
    for pin in PINS:
        name = f"slew_{pin.lower()}"
        lines.append(f"v{name} {name} 0 {{vdd}}")
        lines.append(ramp(f"v{name}_in", f"{name}_in", 1 - side, side, vdd, (rise, fall), stop))
        nodes = {other: "side" for other in PINS}
        nodes.update({pin: f"{name}_in", "Y": f"{name}_y", "VDD": name, "VSS": "0"})
        lines.append(instance(f"x{name}", dut, ports, nodes))
        for index in range(SLEW_LOADS):
            lines.append(inv(f"x{name}_load{index}", "sg13g2_inv_1", f"{name}_y", f"{name}_sink{index}", name))

    lines.append(ramp("vchain_in", "chain_in", 1, 0, vdd, (rise, fall), stop))
    return lines + chains(("chain",), dut, ports, inv)


def chains(copies, dut, ports, inv):
    """Chains of three 6X modules: the gate, then sg13g2_inv_1, with sg13g2_inv_4 and sg13g2_inv_1 as load."""
    lines = []
    if "chain_low" in copies:
        lines += ["vchain_low_in chain_low_in 0 0", "vchain_high_in chain_high_in 0 {vdd}"]
    for copy in copies:
        lines.append(f"v{copy} {copy} 0 {{vdd}}")
        previous = f"{copy}_in"
        for module in range(MODULES):
            output = f"{copy}_y{module}"
            lines.append(instance(f"x{copy}_dut{module}", dut, ports, {"A": previous, "B": "side", "C": "side",
                                                                       "Y": output, "VDD": copy, "VSS": "0"}))
            previous = f"{copy}_m{module}"
            lines.append(inv(f"x{copy}_inv{module}", "sg13g2_inv_1", output, previous, copy))
            lines.append(inv(f"x{copy}_load4_{module}", "sg13g2_inv_4", output, f"{copy}_d4_{module}", copy))
            lines.append(inv(f"x{copy}_load1_{module}", "sg13g2_inv_1", output, f"{copy}_d1_{module}", copy))
    return lines


def slew_stop():
    return energy_window()[1]


# ----------------------------------------------------------------------------
# Control and figures
# ----------------------------------------------------------------------------

def control(kind, sizes, vdd, part, prefix="p"):
    """alterparam, then the operating point or the transient, for each size; None is the circuit as it stands."""
    side = SIDE[kind]
    start, end = energy_window()
    low, high = 0.2 * vdd, 0.8 * vdd
    lines, names = [], []
    for number, size in enumerate(sizes):
        tag = f"{prefix}{number}"
        if size is not None:
            for parameter, value in size.assignments().items():
                lines.append(f"alterparam {parameter}={value:g}")
            lines.append("reset")
        if part == "static":
            lines.append("op")
            for state in range(len(states())):
                lines += spice.measure(f"{tag}_leak{state}", f"-i(vleak{state})")
                names.append(f"{tag}_leak{state}")
            for copy in ("chain_low", "chain_high"):
                lines += spice.measure(f"{tag}_{copy}", f"-i(v{copy})")
                names.append(f"{tag}_{copy}")
            continue

        lines.append(f"tran {STEP_NS:g}n {slew_stop():g}n 0 {MAX_STEP_NS:g}n")
        for copy in ("energy", "chain"):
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
    """One gate at one corner: W, J, s."""
    leakage: tuple          # power in each input state, binary order
    energy: float           # internal energy per output edge
    slew: float             # slowest 20% to 80% output edge
    chain: float            # energy per input pulse of the 6X chain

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


def figures(kind, values, vdd, tag="p0"):
    """Figures from the printed values of one size."""
    side = SIDE[kind]
    start, end = energy_window()
    rise, fall = edge_times()
    try:
        leakage = tuple(values[f"{tag}_leak{state}"] * vdd for state in range(len(states())))
        low_state = 0b000 | (0b011 if side else 0)
        high_state = low_state | 0b100
        active = fall - rise
        idle = (end - start) - active

        # energy copy: supply energy less leakage at each level of A, less the load's CV2
        charge = -values[f"{tag}_qenergy"]
        leak = (leakage[low_state] * idle + leakage[high_state] * active) * 1e-9
        load = (LOAD_1X_FF + WIRE_FF) * 1e-15 * vdd * vdd
        energy = (charge * vdd - leak - load) / 2

        # chain copy: supply energy less the held copies' leakage at each input level
        charge = -values[f"{tag}_qchain"]
        leak = (values[f"{tag}_chain_low"] * idle + values[f"{tag}_chain_high"] * active) * vdd * 1e-9
        chain = charge * vdd - leak

        slews = [values[f"{tag}_slew{pin.lower()}{edge}"] for pin in PINS for edge in (0, 1)]
    except KeyError as error:
        raise SizingError(f"{tag}: no value {error}") from None
    if min(leakage) < 0:
        raise SizingError(f"{tag}: a leakage state returns power to VDD")
    if min(slews) <= 0:
        raise SizingError(f"{tag}: an output edge has no positive 20% to 80% time")
    return Figures(leakage, energy, max(slews) * 1e9, chain)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(folder, kind, corner, includes, dut, ports, inverters, sizes, preamble=()):
    """Two ngspice processes over several sizes of one gate at one corner, held copies and switching ones."""
    values = {}
    for part in ("static", "dynamic"):
        circuit_lines = [*preamble, *circuit(kind, dut, ports, inverters, corner.vdd, part)]
        control_lines, names = control(kind, sizes, corner.vdd, part)
        title = f"sizing of {dut} at {corner.name}, {len(sizes)} points, {part} copies"
        try:
            values.update(spice.run(Path(folder, part), title, corner, includes, circuit_lines, control_lines, names))
        except CharacteriseError as error:
            raise SizingError(str(error)) from None
    return [figures(kind, values, corner.vdd, f"p{number}") for number in range(len(sizes))]
