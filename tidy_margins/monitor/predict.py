# ============================================================================
# predict.py    chain delay from Liberty by the table lookup of the thesis
# ============================================================================

import bisect
import statistics
from dataclasses import dataclass
from pathlib import Path

from tidy_margins import kit, library
from tidy_margins.characterise import liberty
from tidy_margins.monitor import chains, netlist

COLUMNS = ("shipped", "library", "effective")
EDGES   = ("rise", "fall")
FLIP    = {"rise": "fall", "fall": "rise"}

SLEW_AXIS        = "input_net_transition"
LOAD_AXIS        = "total_output_net_capacitance"
TIME_UNIT        = "1ns"
CAPACITANCE_UNIT = ("1", "pf")
RAMP_SHARE       = 0.6        # 20% to 80% of the straight ramp that drives a chain

# Fixed point of the slew through one module (thesis, section 5.2.3.2.1)
CONVERGED  = 1e-7        # ns between two passes
PASSES     = 200

# In the effective column a net's slew sets its receivers' C2 and C2 sets the slew,
# so the slew is passed through its load until two passes agree
SLEW_CONVERGED = 1e-6    # ns between two passes
SLEW_PASSES    = 20

# Receiver capacitance segments: C1 loads a stage for its delay, C2 for the slew it hands on
DELAY_SEGMENT = 1
SLEW_SEGMENT  = 2

# Level of an XOR input before and after an edge
LEVEL = {"rise": (0, 1), "fall": (1, 0)}

# The kit's Liberty as shipped, per corner
SHIPPED = Path("libs.ref", "sg13g2_stdcell", "lib")


class PredictError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Table lookup: Z = A + B.X + C.Y + D.X.Y on the four neighbouring points
# ----------------------------------------------------------------------------

def interval(axis, value):
    """Lower index of the axis interval used for value; the end intervals reach past the grid."""
    if len(axis) < 2:
        raise PredictError(f"axis {axis} has fewer than two points")
    return min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)


def surface(x1, x2, y1, y2, z11, z12, z21, z22):
    """Coefficients A, B, C, D of Z = A + B.X + C.Y + D.X.Y through (x1, y1, z11), (x1, y2, z12),
    (x2, y1, z21) and (x2, y2, z22)."""
    d = (z22 - z21 - z12 + z11) / ((x2 - x1) * (y2 - y1))
    b = (z21 - z11) / (x2 - x1) - d * y1
    c = (z12 - z11) / (y2 - y1) - d * x1
    a = z11 - b * x1 - c * y1 - d * x1 * y1
    return a, b, c, d


def bilinear(xs, ys, values, x, y):
    """Value at (x, y) of a table with rows along xs and columns along ys."""
    i, j = interval(xs, x), interval(ys, y)
    a, b, c, d = surface(xs[i], xs[i + 1], ys[j], ys[j + 1],
                         values[i][j], values[i][j + 1], values[i + 1][j], values[i + 1][j + 1])
    return a + b * x + c * y + d * x * y


def lookup(model, table, slew, load):
    """A timing table of a Liberty library at an input slew (ns) and a load (pF)."""
    try:
        template = model.template(table.template)
    except liberty.LibertyError as error:
        raise PredictError(str(error)) from None
    variables = list(template.variables[:2])
    if table.index_2 is None:
        raise PredictError(f"{model.name}: table {table.template} has one index, not slew and load")
    if variables == [SLEW_AXIS, LOAD_AXIS]:
        return bilinear(table.index_1, table.index_2, table.values, slew, load)
    if variables == [LOAD_AXIS, SLEW_AXIS]:
        columns = [list(column) for column in zip(*table.values)]
        return bilinear(table.index_2, table.index_1, columns, slew, load)
    raise PredictError(f"{model.name}: template {template.name} indexes {variables}, not slew and load")

# ----------------------------------------------------------------------------
# Liberty of each column
# ----------------------------------------------------------------------------

def check_library(model, path):
    if model.time_unit != TIME_UNIT or model.capacitance_unit != CAPACITANCE_UNIT:
        raise PredictError(f"{path}: units {model.time_unit} and {model.capacitance_unit}, "
                           f"not {TIME_UNIT} and {CAPACITANCE_UNIT}")
    wanted = dict(liberty.THRESHOLDS)
    found = {name: model.thresholds.get(name) for name in wanted}
    if found != {name: float(value) for name, value in wanted.items()}:
        raise PredictError(f"{path}: thresholds {found}, not {wanted}")
    return model


def read_library(path):
    try:
        return check_library(liberty.read(path), path)
    except liberty.LibertyError as error:
        raise PredictError(str(error)) from None


@dataclass
class Sources:
    """Liberty libraries of one corner: the project's cells, the kit as shipped, the kit re-characterised."""
    own: object
    shipped: object
    kit: object

    def model(self, column, cell):
        """(library, cell) that a column reads for a cell."""
        if column not in COLUMNS:
            raise PredictError(f"no column {column}")
        if cell in library.CELLS:
            source = self.own
        else:
            source = self.shipped if column == "shipped" else self.kit
        try:
            return source, source.cell(cell)
        except liberty.LibertyError as error:
            raise PredictError(str(error)) from None


def shipped_path(corner):
    return kit.root() / SHIPPED / f"sg13g2_stdcell_{corner}.lib"


def sources(corner, folder="build/lib"):
    """The three Liberty files of a corner."""
    return Sources(read_library(Path(folder, f"{library.NAME}_{corner}.lib")),
                   read_library(shipped_path(corner)),
                   read_library(Path(folder, f"{library.KIT_NAME}_{corner}.lib")))

# ----------------------------------------------------------------------------
# Stages and nets of a chain
# ----------------------------------------------------------------------------

# Kit tie cells of the chains: an output and no input
TIE_PINS = {master: pin for family in chains.TIES.values() for master, pin in family.values()}


def cell_pins(master):
    """The cell table entry of a master of the chains."""
    cell = library.CELLS.get(master) or library.KIT_CHAIN.get(master)
    if cell is None and master in TIE_PINS:
        cell = library.Cell(master, 0, "CORE", "tie", {TIE_PINS[master]: "OUTPUT"}, kind="tie")
    if cell is None:
        raise PredictError(f"{master} is in no cell table")
    return cell


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    pin: str
    output: str
    into: str            # input net
    out: str             # output net
    sides: tuple         # (pin, level) of the other inputs


@dataclass(frozen=True)
class Load:
    instance: str
    role: str            # dut, inv, load0, load1, pulse
    cell: str
    pin: str


def role(chain, instance):
    return instance.rsplit("_", 1)[1] if instance.startswith(f"{chain.name}_m") else instance[len(chain.name) + 1:]


def path(chain, instances):
    """Stages from the chain's input port to its last output: the head buffer, then each
    module; instances are the chain's, by name."""
    names = [f"{chain.name}_buffer"]
    names += [f"{chain.name}_m{module}_{kind}" for module in range(chain.modules) for kind in ("dut", "inv")]
    stages, net = [], chain.input_port
    for name in names:
        instance = instances[name]
        cell = cell_pins(instance.master)
        pins = dict(instance.pins)
        into = [pin for pin in cell.inputs if pins.get(pin) == net]
        if len(into) != 1 or len(cell.outputs) != 1:
            raise PredictError(f"{name} has {len(into)} inputs on {net} and {len(cell.outputs)} outputs")
        sides = tuple((pin, chain.side_level) for pin in cell.inputs if pin != into[0])
        output = cell.outputs[0]
        stages.append(Stage(name, instance.master, into[0], output, net, pins[output], sides))
        net = pins[output]
    if net != chain.net(chain.modules):
        raise PredictError(f"{chain.name}: the path ends on {net}, not {chain.net(chain.modules)}")
    return stages


def net_loads(chain, instances):
    """Input pins on each net of the chain: {net: [Load]}."""
    loads = {}
    for instance in instances.values():
        cell = cell_pins(instance.master)
        for pin, net in instance.pins:
            if net is not None and pin in cell.inputs:
                loads.setdefault(net, []).append(Load(instance.name, role(chain, instance.name), instance.master, pin))
    return loads


@dataclass(frozen=True)
class Description:
    """What every column and edge of a chain's prediction reads of the chain."""
    chain: chains.Chain
    instances: dict      # name: Instance
    stages: list         # Stage, input port to tail
    loads: dict          # net: [Load]


def describe(chain):
    """Instances, stages and net loads of a chain, from one walk of its description."""
    instances = {instance.name: instance for instance in chains.chain_instances(chain)}
    return Description(chain, instances, path(chain, instances), net_loads(chain, instances))

# ----------------------------------------------------------------------------
# Wire capacitance: the block's capacitance of a net less the cells' own
# ----------------------------------------------------------------------------

def capacitance_index(circuit):
    """Total capacitance (F) on each net of a netlist, a capacitor between two nets counted on both."""
    totals = {}
    for capacitor in circuit.capacitors:
        if capacitor.first == capacitor.second:
            continue
        for net in (capacitor.first, capacitor.second):
            totals[net] = totals.get(net, 0.0) + capacitor.value
    return totals


class OwnCapacitance:
    """Capacitance (F) on each pin of a cell in its own extracted netlist (build/extracted/CELL.spice)."""

    def __init__(self, folder):
        self.folder, self.cells = Path(folder), {}

    def __call__(self, cell, pin):
        if cell not in self.cells:
            try:
                circuit = netlist.read(self.folder / f"{cell}.spice")
            except netlist.NetlistError as error:
                raise PredictError(f"{cell}: {error}") from None
            self.cells[cell] = (set(circuit.ports), capacitance_index(circuit))
        ports, totals = self.cells[cell]
        if pin not in ports:
            raise PredictError(f"{cell}: no port {pin} in its extracted netlist")
        return totals.get(pin, 0.0)


def open_net(instance, pin):
    """Name of an open output in the extracted block (the schematic's name, in lower case)."""
    return f"{instance}_{pin}_open".lower()


def wire_capacitances(description, block_totals, own):
    """Wire capacitance (pF) of every net that a cell of the chain drives, open outputs
    included, and of the chain's input port."""
    chain = description.chain
    driven = {chain.input_port: None}
    for instance in description.instances.values():
        cell = cell_pins(instance.master)
        for pin, net in instance.pins:
            if pin in cell.outputs:
                driven[net or open_net(instance.name, pin)] = (instance.master, pin)
    wires = {}
    for net, driver in driven.items():
        if net not in block_totals:
            raise PredictError(f"{chain.name}: net {net} holds no capacitor in the block")
        total = block_totals[net]
        if driver is not None:
            total -= own(*driver)
        total -= sum(own(load.cell, load.pin) for load in description.loads.get(net, ()))
        wires[net] = total * 1e12
    return wires

# ----------------------------------------------------------------------------
# Stage by stage
# ----------------------------------------------------------------------------

def arc(model, cell, stage):
    """The timing group of a stage's arc; of several, the one whose when holds at the side levels."""
    try:
        timings = [timing for timing in cell.pin(stage.output).timings
                   if timing.related_pin == stage.pin and timing.timing_type == "combinational"]
    except liberty.LibertyError as error:
        raise PredictError(str(error)) from None
    if len(timings) > 1:
        # A group whose when holds at the side levels is taken before one without a when
        levels = dict(stage.sides)
        held = [timing for timing in timings
                if timing.when is not None and liberty.evaluate(liberty.parse_function(timing.when), levels)]
        timings = held or [timing for timing in timings if timing.when is None]
    if len(timings) != 1:
        raise PredictError(f"{model.name}: {cell.name} has {len(timings)} arcs from {stage.pin} to {stage.output}")
    timing = timings[0]
    if timing.timing_sense not in ("positive_unate", "negative_unate"):
        raise PredictError(f"{model.name}: {cell.name} {stage.pin} to {stage.output} is {timing.timing_sense}")
    return timing


def pin_capacitance(cell, pin, edge):
    """Liberty input capacitance (pF) of a pin for a rising or falling net."""
    try:
        found = cell.pin(pin)
    except liberty.LibertyError as error:
        raise PredictError(str(error)) from None
    value = found.rise_capacitance if edge == "rise" else found.fall_capacitance
    value = found.capacitance if value is None else value
    if value is None:
        raise PredictError(f"{cell.name}/{pin} has no capacitance")
    return value


def output_edge(timing, edge):
    return edge if timing.timing_sense == "positive_unate" else FLIP[edge]


def step(model, cell, stage, edge, slew, load, timing=None, slew_load=None):
    """(delay ns, output slew ns, output edge) of one stage for an input edge; timing is
    the stage's arc, when the caller has it already. The output slew is looked up at
    slew_load where one is given, else at load."""
    timing = timing or arc(model, cell, stage)
    out = output_edge(timing, edge)
    tables = [f"cell_{out}", f"{out}_transition"]
    missing = [name for name in tables if name not in timing.tables]
    if missing:
        raise PredictError(f"{model.name}: {cell.name} {stage.pin} to {stage.output} has no {', '.join(missing)}")
    delay = lookup(model, timing.tables[tables[0]], slew, load)
    slew_out = lookup(model, timing.tables[tables[1]], slew, load if slew_load is None else slew_load)
    if slew_out <= 0:
        raise PredictError(f"{model.name}: {cell.name} gives output slew {slew_out:g} ns at "
                           f"{slew:g} ns and {load:g} pF")
    return delay, slew_out, out


@dataclass(frozen=True)
class Trace:
    """One column's prediction of one chain edge: every stage's output net, delay, output slew,
    load and output edge; slew_loads holds the loads of the output slews where they differ."""
    nets: tuple
    delays: tuple        # ns
    slews: tuple         # ns
    loads: tuple         # pF
    edges: tuple
    slew_loads: tuple = None

    @property
    def delay(self):
        return sum(self.delays)

    def at(self, net):
        """(edge, slew ns, load pF) of a net that a stage drives."""
        if net not in self.nets:
            raise PredictError(f"no stage drives {net}")
        index = self.nets.index(net)
        return self.edges[index], self.slews[index], self.loads[index]


def net_load(loads, wire, column, sources, edge):
    """Load (pF) of a net: each input pin at its Liberty capacitance, plus the wire."""
    total = wire
    for load in loads:
        _, cell = sources.model(column, load.cell)
        total += pin_capacitance(cell, load.pin, edge)
    return total

# ----------------------------------------------------------------------------
# Receiver capacitance: the effective column's load of a net
# ----------------------------------------------------------------------------

def load_sides(chain, load, edge):
    """Levels of a load's other inputs while its pin takes edge. The XOR sees the head
    switch while the tail holds its old level, and the tail switch with the head at its
    new level; head and tail rest at one level, as every module is non-inverting."""
    if load.role == "pulse":
        _, head, tail, _ = chains.PULSE
        other = tail if load.pin == head else head
        return ((other, LEVEL[edge][0 if load.pin == head else 1]),)
    return tuple((pin, chain.side_level) for pin in cell_pins(load.cell).inputs if pin != load.pin)


def receiver_stage(description, load, net, edge):
    """The receiving arc of a load as a Stage, from its pin on net to its output."""
    instance = description.instances[load.instance]
    output = cell_pins(load.cell).outputs[0]
    out = dict(instance.pins)[output] or open_net(load.instance, output)
    return Stage(load.instance, load.cell, load.pin, output, net, out, load_sides(description.chain, load, edge))


def receiver_output_load(description, sources, wires, stage, timing, edge):
    """Load (pF) on a receiver's own output: its output net's wire and Liberty pin
    capacitance, as the library column loads that net, for an edge at its input."""
    if stage.out not in wires:
        raise PredictError(f"{description.chain.name}: no wire capacitance of {stage.out}")
    return max(net_load(description.loads.get(stage.out, ()), wires[stage.out], "library", sources,
                        output_edge(timing, edge)), 0.0)


def receiver_capacitance(description, sources, wires, load, net, edge, slew, segment):
    """C1 or C2 (pF) of one load for an edge of its net at the net's slew (ns), looked up in
    the receiver's own arc at its own output load."""
    stage = receiver_stage(description, load, net, edge)
    model, cell = sources.model("effective", load.cell)
    timing = arc(model, cell, stage)
    output_load = receiver_output_load(description, sources, wires, stage, timing, edge)
    name = liberty.receiver_table(segment, edge)
    if name not in timing.tables:
        raise PredictError(f"{model.name}: {cell.name} {stage.pin} to {stage.output} has no {name}")
    value = lookup(model, timing.tables[name], slew, output_load)
    if not value > 0:
        raise PredictError(f"{model.name}: {cell.name} {stage.pin} reads {name} {value:g} pF at {slew:g} ns "
                           f"and {output_load:g} pF")
    return value


def receiver_load(description, sources, wires, net, edge, slew, segment):
    """Wire plus every load's C1 or C2 (pF) of a net for an edge at the net's slew (ns)."""
    if net not in wires:
        raise PredictError(f"{description.chain.name}: no wire capacitance of {net}")
    return wires[net] + sum(receiver_capacitance(description, sources, wires, load, net, edge, slew, segment)
                            for load in description.loads.get(net, ()))


def effective_step(description, sources, wires, stage, edge, slew):
    """(delay ns, output slew ns, output edge, delay load pF, slew load pF) of one stage in
    the effective column: the output slew is passed through the C2 load until two passes
    agree within SLEW_CONVERGED, and the delay is looked up at the C1 load of that slew."""
    model, cell = sources.model("effective", stage.cell)
    timing = arc(model, cell, stage)
    out = output_edge(timing, edge)
    net_slew = slew
    for _ in range(SLEW_PASSES):
        slew_load = receiver_load(description, sources, wires, stage.out, out, net_slew, SLEW_SEGMENT)
        _, found, _ = step(model, cell, stage, edge, slew, slew_load, timing)
        settled = abs(found - net_slew) < SLEW_CONVERGED
        net_slew = found
        if settled:
            break
    else:
        raise PredictError(f"{description.chain.name}: the slew of {stage.out} did not settle within "
                           f"{SLEW_CONVERGED:g} ns in {SLEW_PASSES} passes")
    load = receiver_load(description, sources, wires, stage.out, out, net_slew, DELAY_SEGMENT)
    delay, _, _ = step(model, cell, stage, edge, slew, load, timing)
    return delay, net_slew, out, load, slew_load


def trace(description, column, sources, wires, edge, slew):
    """Stage-by-stage prediction of one chain edge from an input slew (ns)."""
    stages = description.stages
    delays, slews, stage_loads, slew_loads, edges = [], [], [], [], []
    for stage in stages:
        if column == "effective":
            delay, slew, edge, load, slew_load = effective_step(description, sources, wires, stage, edge, slew)
        else:
            model, cell = sources.model(column, stage.cell)
            timing = arc(model, cell, stage)
            load = slew_load = net_load(description.loads.get(stage.out, ()), wires[stage.out], column, sources,
                                        output_edge(timing, edge))
            delay, slew, edge = step(model, cell, stage, edge, slew, load, timing)
        delays.append(delay)
        slews.append(slew)
        stage_loads.append(load)
        slew_loads.append(slew_load)
        edges.append(edge)
    return Trace(tuple(stage.out for stage in stages), tuple(delays), tuple(slews), tuple(stage_loads), tuple(edges),
                 tuple(slew_loads))


def converged(description, column, sources, load_pair, edge, start):
    """Module delay (ns) and slew (ns) with the input slew equal to the output slew
    (thesis, section 5.2.3.2.1); load_pair holds the mean (delay, slew) loads of the
    device output and of the module output."""
    chain, stages = description.chain, description.stages[1:3]
    slew = start
    for _ in range(PASSES):
        total, now, level = 0.0, slew, edge
        for stage, (load, slew_load) in zip(stages, load_pair):
            model, cell = sources.model(column, stage.cell)
            delay, now, level = step(model, cell, stage, level, now, load, slew_load=slew_load)
            total += delay
        if level != edge:
            raise PredictError(f"{chain.name}: a module turns a {edge} edge into a {level} edge")
        if abs(now - slew) < CONVERGED:
            return total, now
        slew = now
    raise PredictError(f"{chain.name} {edge} in column {column}: the slew did not converge in {PASSES} passes")


def module_loads(result):
    """Mean (delay, slew) loads (pF) of the device outputs and of the module outputs in a trace."""
    slew_loads = result.loads if result.slew_loads is None else result.slew_loads
    return tuple((statistics.fmean(result.loads[first::2]), statistics.fmean(slew_loads[first::2]))
                 for first in (1, 2))

# ----------------------------------------------------------------------------
# Errors, misses and per-module fits
# ----------------------------------------------------------------------------

def error_pct(predicted, simulated):
    if not simulated > 0:
        raise PredictError(f"simulated delay {simulated:g} is not positive")
    return (predicted - simulated) / simulated * 100


def worst(errors):
    """(greatest |error| in %, its label) of {label: error}."""
    if not errors:
        raise PredictError("no error to take the greatest of")
    label = max(errors, key=lambda key: (abs(errors[key]), key))
    return abs(errors[label]), label


def median(errors):
    if not errors:
        raise PredictError("no error to take the median of")
    return statistics.median(abs(value) for value in errors.values())


def misses(errors, limit):
    """Labels whose |error| is over limit, greatest first."""
    return sorted((label for label, value in errors.items() if abs(value) > limit),
                  key=lambda label: (-abs(errors[label]), label))


def fit(points):
    """Slope and intercept of the least-squares line through (x, y) points."""
    if len(points) < 2 or len({x for x, _ in points}) < 2:
        raise PredictError(f"a line needs two loads, not {points}")
    mean_x = statistics.fmean(x for x, _ in points)
    mean_y = statistics.fmean(y for _, y in points)
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in points)
             / sum((x - mean_x) ** 2 for x, _ in points))
    return slope, mean_y - slope * mean_x
