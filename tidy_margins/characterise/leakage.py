# ============================================================================
# leakage.py    supply leakage in every input state
# ============================================================================

import itertools
from dataclasses import dataclass

from tidy_margins.characterise import CharacteriseError, spice


@dataclass(frozen=True)
class State:
    levels: dict          # input pin: 0 or 1
    power: float          # W drawn from VDD

    @property
    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.levels.items()) or None


def input_states(cell):
    pins = cell.inputs
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def check_pins(cell, ports):
    if set(ports) != set(cell.pins):
        raise CharacteriseError(f"{cell.name}: netlist ports {ports} differ from the cell table's {list(cell.pins)}")
    for supply in ("VDD", "VSS"):
        if supply not in ports:
            raise CharacteriseError(f"{cell.name} has no {supply} port")
    others = [pin for pin, direction in cell.pins.items() if direction == "INOUT" and pin not in ("VDD", "VSS")]
    if others:
        raise CharacteriseError(f"{cell.name}: signal pins {others} are INOUT, which leakage states can't drive")


# ----------------------------------------------------------------------------
# Batch deck
# ----------------------------------------------------------------------------

def measure(cells, netlists, corner, folder):
    """Leakage states of several cells from one ngspice process.

    Every cell has its own supply and input sources, so one operating point serves all of
    them, and states are stepped with alterparam. Outputs are left open."""
    circuit, plans = [], []
    for index, cell in enumerate(cells):
        ports = spice.subckt_ports(netlists[cell.name], cell.name)
        check_pins(cell, ports)
        nodes = {"VDD": f"supply_{index}", "VSS": "0"}
        for pin in cell.inputs:
            nodes[pin] = f"in_{index}_{pin.lower()}"
        for pin in cell.outputs:
            nodes[pin] = f"out_{index}_{pin.lower()}"
        circuit.append(f"xcell_{index} {' '.join(nodes[port] for port in ports)} {cell.name}")
        circuit.append(f"vsupply_{index} supply_{index} 0 {{vdd}}")
        for pin in cell.inputs:
            circuit.append(f".param level_{index}_{pin.lower()}=0")
            circuit.append(f"vin_{index}_{pin.lower()} {nodes[pin]} 0 {{level_{index}_{pin.lower()}}}")
        plans.append(input_states(cell))

    control, names = [], []
    for step in range(max(len(states) for states in plans)):
        if step:
            for index, states in enumerate(plans):
                if step < len(states):
                    for pin, level in states[step].items():
                        control.append(f"alterparam level_{index}_{pin.lower()}={level * corner.vdd:g}")
            control.append("reset")
        control.append("op")
        for index, states in enumerate(plans):
            if step < len(states):
                name = f"supply_{index}_{step}"
                control += spice.measure(name, f"i(vsupply_{index})")
                names.append(name)

    includes = [netlists[cell.name] for cell in cells]
    title = f"leakage of {', '.join(cell.name for cell in cells)} at {corner.name}"
    values = spice.run(folder, title, corner, includes, circuit, control, names)

    results = {}
    for index, (cell, states) in enumerate(zip(cells, plans)):
        results[cell.name] = []
        for step, levels in enumerate(states):
            # A source's current runs from its positive node through it, so a supply that delivers reads negative
            power = -values[f"supply_{index}_{step}"] * corner.vdd
            if power < 0:
                raise CharacteriseError(f"{cell.name} at {corner.name}, state {levels}: VDD takes {-power:.3e} W back")
            results[cell.name].append(State(levels, power))
    return results
