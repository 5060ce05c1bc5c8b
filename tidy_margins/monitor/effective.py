# ============================================================================
# effective.py    input capacitance of each load kind in its chain context
# ============================================================================

from dataclasses import dataclass
from pathlib import Path

from tidy_margins.characterise import CharacteriseError, liberty
from tidy_margins.characterise.spice import parse_results, subckt_ports
from tidy_margins.monitor.predict import RAMP_SHARE, PredictError, cell_pins, open_net

LEAD    = 0.05e-9        # s before the input ramp
SETTLE  = 2e-9           # s after the slowest ramp ends
STEP    = 1e-12          # s, print step of the transient
SETTLED = 0.05           # share of VDD the output may lack at the end
LEVEL   = {"rise": (0, 1), "fall": (1, 0)}      # input level before and after an edge


@dataclass(frozen=True)
class Context:
    """One load kind of a chain for one input edge: its cell driven on pin by a ramp of
    the slew that its net has in the chain, its output loaded as in the chain."""
    role: str            # dut, inv, load0, load1, pulse
    cell: str
    pin: str
    sides: tuple         # (pin, level) of the other inputs
    edge: str            # rise or fall at pin
    slew: float          # ns, 20% to 80%
    output_load: float   # pF

    @property
    def key(self):
        return (self.role, self.pin, self.edge)


def contexts(description, traces, wires):
    """Every load kind of a chain at the edges it sees, from the library column's trace of
    each chain edge ({edge: Trace}); the middle module stands for every module. wires
    holds the wire (pF) of open outputs and of the pulse port."""
    chain, loads, instances = description.chain, description.loads, description.instances
    middle = chain.modules // 2
    head, tail = chain.net(0), chain.net(chain.modules)
    # The middle module's input comes before the head, so its device stands for every module
    nets = (chain.net(middle), chain.device_output(middle), head, tail)
    found = {}
    for trace in traces.values():
        for net in nets:
            edge, slew, _ = trace.at(net)
            for load in loads.get(net, ()):
                if load.role == "pulse":
                    # The XOR sees the head switch while the tail holds its old level,
                    # and the tail switch with the head at its new level
                    other = "B" if load.pin == "A" else "A"
                    sides = ((other, LEVEL[edge][0 if load.pin == "A" else 1]),)
                else:
                    sides = tuple((pin, chain.side_level) for pin in cell_pins(load.cell).inputs if pin != load.pin)
                instance = instances[load.instance]
                output = cell_pins(load.cell).outputs[0]
                out_net = dict(instance.pins)[output]
                if out_net is None:
                    out_load = max(wires[open_net(load.instance, output)], 0.0)
                elif out_net in trace.nets:
                    out_load = trace.at(out_net)[2]
                else:
                    out_load = max(wires[out_net], 0.0)
                context = Context(load.role, load.cell, load.pin, sides, edge, slew, out_load)
                found.setdefault(context.key, context)
    return list(found.values())

# ----------------------------------------------------------------------------
# Deck: one copy per context, each with its own supply and input source
# ----------------------------------------------------------------------------

def output_level(context):
    cell = cell_pins(context.cell)
    output = cell.outputs[0]
    levels = dict(context.sides)
    levels[context.pin] = LEVEL[context.edge][1]
    return liberty.evaluate(liberty.parse_function(cell.functions[output]), levels)


def copy_lines(number, context, vdd, ports):
    cell = cell_pins(context.cell)
    output = cell.outputs[0]
    start, end = (level * vdd for level in LEVEL[context.edge])
    ramp = context.slew * 1e-9 / RAMP_SHARE
    nodes = {"VDD": f"vdd_{number}", "VSS": "0", context.pin: f"in_{number}", output: f"out_{number}"}
    for pin, level in context.sides:
        nodes[pin] = f"vdd_{number}" if level else "0"
    missing = [port for port in ports if port not in nodes]
    if missing or set(nodes) - set(ports):
        raise PredictError(f"{context.cell}: ports {ports} don't match pins {sorted(nodes)}")
    return [f"* {context.role} {context.cell} {context.pin} {context.edge}, {context.slew * 1e3:.1f} ps, "
            f"{context.output_load * 1e3:.3f} fF",
            f"vdd_{number} vdd_{number} 0 {vdd:g}",
            f"vin_{number} in_{number} 0 pwl(0 {start:g} {LEAD:g} {start:g} {LEAD + ramp:.6e} {end:g})",
            f"x_{number} {' '.join(nodes[port] for port in ports)} {context.cell}",
            f"cout_{number} out_{number} 0 {context.output_load * 1e-12:.6e}"]


def deck(found, header, vdd, extracted):
    """Deck of every context; its results are q_N (C into the pin) and end_N (V at the output)."""
    extracted = Path(extracted)
    cells = sorted({context.cell for context in found})
    lines = ["* effective input capacitance of each load kind", f".include {Path(header).resolve()}"]
    ports = {}
    for cell in cells:
        path = (extracted / f"{cell}.spice").resolve()
        try:
            ports[cell] = subckt_ports(path, cell)
        except CharacteriseError as error:
            raise PredictError(str(error)) from None
        lines.append(f".include {path}")
    stop = LEAD + max(context.slew * 1e-9 / RAMP_SHARE for context in found) + SETTLE
    for number, context in enumerate(found):
        lines += ["", *copy_lines(number, context, vdd, ports[context.cell])]
    # The run goes on a little past the window, so that the last measure lies inside it
    lines += ["", ".control", f"tran {STEP:g} {stop + 10 * STEP:.6e}"]
    for number in range(len(found)):
        lines += [f"meas tran q_{number} integ i(vin_{number}) from=0 to={stop:.6e}",
                  f"meas tran end_{number} find v(out_{number}) at={stop:.6e}",
                  f"print q_{number} >> results.txt",
                  f"print end_{number} >> results.txt"]
    return "\n".join(lines + [".endc", ".end", ""])


def capacitances(found, text, vdd):
    """{key: pF} from a run's results: the charge into each pin over its swing."""
    try:
        values = parse_results(text)
    except CharacteriseError as error:
        raise PredictError(str(error)) from None
    wanted = {f"{kind}_{number}" for number in range(len(found)) for kind in ("q", "end")}
    if set(values) != wanted:
        raise PredictError(f"results hold {len(values)} values, not the {len(wanted)} of {len(found)} contexts")
    result = {}
    for number, context in enumerate(found):
        level = output_level(context) * vdd
        if abs(values[f"end_{number}"] - level) > SETTLED * vdd:
            raise PredictError(f"{context.role} {context.cell} {context.edge}: output ends at "
                               f"{values[f'end_{number}']:.3g} V, not {level:g} V")
        # The source's current flows into its positive node, so a rising input draws negative charge
        charge = -values[f"q_{number}"] if context.edge == "rise" else values[f"q_{number}"]
        if not charge > 0:
            raise PredictError(f"{context.role} {context.cell} {context.edge}: charge {charge:g} C is no capacitance")
        result[context.key] = charge / vdd * 1e12
    return result


def measure(found, header, vdd, folder, extracted, run):
    """Effective capacitances (pF) of contexts in one ngspice run; run(folder, text) returns
    the results text."""
    if not found:
        raise PredictError("no context to simulate")
    return capacitances(found, run(Path(folder), deck(found, header, vdd, extracted)), vdd)
