# ============================================================================
# arcs.py    combinational arcs, energy and pin capacitance
# ============================================================================

import concurrent.futures
import itertools
import math
import re
from dataclasses import dataclass

from tidy_margins.characterise import CharacteriseError, drivers, leakage, liberty, spice

# ----------------------------------------------------------------------------
# Table axes
# ----------------------------------------------------------------------------

SLEWS        = (0.01, 0.0186, 0.035, 0.06, 0.1, 0.17, 0.3, 0.6, 1.25, 2.5074)   # ns, 20% to 80%
LOADS        = (0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.07, 0.15, 0.3)        # pF
DENSE_SLEWS  = (0.01, 0.6)
DENSE_LOADS  = (0.001, 0.032)
DENSE_FACTOR = 2.0

# An open output lies below the first load, where receiver capacitance would
# extrapolate about 7% low, so the receiver tables start at no load
RECEIVER_LOADS = (0.0, *LOADS)                                                    # pF

# Side states are judged, and pin capacitance read, at 0.17 ns and 16 fF, the middle
# of the table before the 10 ps slew was added
JUDGE        = (SLEWS.index(0.17), LOADS.index(0.016))

MAX_TRANSITION = SLEWS[-1]          # ns, also the library's default_max_transition

DELAY_TEMPLATE    = f"delay_{len(SLEWS)}x{len(LOADS)}"
ENERGY_TEMPLATE   = f"energy_{len(SLEWS)}x{len(LOADS)}"
WAVEFORM_TEMPLATE = f"driver_waveform_{len(SLEWS)}x{len(drivers.VOLTAGES)}"
RECEIVER_TEMPLATE = f"receiver_{len(SLEWS)}x{len(RECEIVER_LOADS)}"

# Receiver capacitance segments as shares of the input edge's progress, from the
# library's rising thresholds: C1 from the start of the edge to 50%, C2 from 50% to 80%
SEGMENTS = {segment: tuple(point / 100 for point in liberty.RECEIVER_THRESHOLDS["rise"][segment - 1:segment + 1])
            for segment in (1, 2)}

# ----------------------------------------------------------------------------
# Stimulus and settling
# ----------------------------------------------------------------------------

LEAD            = 0.05            # ns before the input edge starts
SETTLE_BASE     = 0.5             # ns of window after the input edge
SETTLE_RATE     = 80.0            # ns of window per pF of load
STEPS           = 400             # time steps per window
SETTLED         = 0.01            # of VDD from the rail at the end of a window
WINDOW_GROWTH   = 4
SETTLE_TRIES    = 3
LONGEST_WINDOW  = 500.0           # ns
MONOTONIC_SLACK = 1e-3            # ns that a delay or slew may drop as the load grows

MEASURE_NAME = re.compile(r"\bp(\d+)_")


def check_axis(points, dense, name):
    """Refuses an axis that is not increasing or has a gap wider than DENSE_FACTOR in its dense range."""
    if len(points) < 2 or any(b <= a for a, b in zip(points, points[1:])):
        raise CharacteriseError(f"{name} axis {points} is not increasing")
    if points[0] > dense[0] or points[-1] < dense[1]:
        raise CharacteriseError(f"{name} axis {points} does not span {dense[0]:g} to {dense[1]:g}")
    for a, b in zip(points, points[1:]):
        if a < dense[1] and b > dense[0] and b > DENSE_FACTOR * a * (1 + 1e-9):
            raise CharacteriseError(f"{name} axis: {a:g} to {b:g} is more than a factor of {DENSE_FACTOR:g} "
                                    f"inside {dense[0]:g} to {dense[1]:g}")


def templates():
    check_axis(SLEWS, DENSE_SLEWS, "slew")
    check_axis(LOADS, DENSE_LOADS, "load")
    return [
        liberty.Template(DELAY_TEMPLATE, ["input_net_transition", "total_output_net_capacitance"],
                         [list(SLEWS), list(LOADS)]),
        liberty.Template(ENERGY_TEMPLATE, ["input_transition_time", "total_output_net_capacitance"],
                         [list(SLEWS), list(LOADS)], "power_lut_template"),
        liberty.Template(WAVEFORM_TEMPLATE, list(liberty.WAVEFORM_VARIABLES), [list(SLEWS), list(drivers.VOLTAGES)]),
        liberty.Template(RECEIVER_TEMPLATE, ["input_net_transition", "total_output_net_capacitance"],
                         [list(SLEWS), list(RECEIVER_LOADS)]),
    ]


# ----------------------------------------------------------------------------
# Arcs from the function
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    output: str
    pin: str
    sense: str              # positive_unate, negative_unate or non_unate
    states: tuple           # sensitising side states, each ((pin, level), ...)
    follows: tuple          # per state: the output follows the input (else it inverts)


def find_arcs(cell):
    found = []
    for output in cell.outputs:
        if output not in cell.functions:
            raise CharacteriseError(f"{cell.name}: output {output} has no function")
        try:
            tree = liberty.parse_function(cell.functions[output])
        except liberty.LibertyError as error:
            raise CharacteriseError(f"{cell.name}/{output}: {error}") from None
        used = liberty.function_pins(tree)
        strangers = used - set(cell.inputs)
        if strangers:
            raise CharacteriseError(f"{cell.name}/{output}: function names {sorted(strangers)}, which are no inputs")
        for pin in cell.inputs:
            if pin not in used:
                continue
            others = [other for other in cell.inputs if other != pin and other in used]
            states, follows = [], []
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                low = liberty.evaluate(tree, {**side, pin: 0})
                high = liberty.evaluate(tree, {**side, pin: 1})
                if low != high:
                    states.append(tuple(side.items()))
                    follows.append(bool(high))
            if not states:
                continue
            sense = "non_unate" if len(set(follows)) > 1 else ("positive_unate" if follows[0] else "negative_unate")
            found.append(Arc(output, pin, sense, tuple(states), tuple(follows)))
    if not found and cell.outputs:
        raise CharacteriseError(f"{cell.name}: no input reaches an output")
    return found


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state) or None


# ----------------------------------------------------------------------------
# Points and edges
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    cell: str
    output: str
    pin: str
    state: tuple
    follows: bool
    slew: float             # ns, 20% to 80%
    load: float             # pF
    span: float             # ns from the start to the end of the longer input edge
    window: float = None    # ns from the start of the input edge

    def __post_init__(self):
        if self.window is None:
            object.__setattr__(self, "window", self.span + SETTLE_BASE + SETTLE_RATE * self.load)

    def describe(self):
        side = when(self.state) or "no side input"
        return (f"{self.cell} {self.pin} to {self.output} ({side}) at {self.slew:g} ns, "
                f"{self.load:g} pF, window {self.window:g} ns")


@dataclass(frozen=True)
class Edge:
    rising: bool            # output edge
    delay: float            # ns
    transition: float       # ns
    energy: float           # pJ, internal
    charge: float           # pC drawn from the input source
    settled: bool
    receiver: tuple = ()    # pF, C1 and C2 of the input


def internal_energy(vdd, supply_charge, leaked_charge, load, swing, rising):
    """Energy in J that the cell itself takes from VDD over one output edge.

    supply_charge is what VDD delivers, leaked_charge what the cell's DC leakage carries over
    the same time, load in F and swing the output's change in V. On a rising edge VDD also
    charges the load, so C*VDD*swing is taken off; it is C*VDD^2 once the output has settled."""
    charged = vdd * load * swing if rising else 0.0
    return vdd * (supply_charge - leaked_charge) - charged


def edge_leakage(point, rising, states, vdd):
    """DC supply current (A) of a cell in the input states before and after one input edge of a
    point, from its leakage states; inputs outside the point's side state are held low."""
    held = dict(point.state)
    currents = []
    for level in ((0, 1) if rising else (1, 0)):
        found = [state.power / vdd for state in states
                 if state.levels == {**dict.fromkeys(state.levels, 0), **held, point.pin: level}]
        if len(found) != 1:
            levels = {**held, point.pin: level}
            raise CharacteriseError(f"{point.cell}: {len(found)} leakage states match inputs {levels}")
        currents.append(found[0])
    return tuple(currents)


def output_edge(result, rising):
    """The edge of a point whose output rises (or falls)."""
    for edge in result:
        if edge.rising == rising:
            return edge
    raise CharacteriseError(f"no {'rising' if rising else 'falling'} output edge")


def slowest(delays):
    """Index of the greatest delay; a tie keeps the first."""
    best = 0
    for index, delay in enumerate(delays):
        if delay > delays[best]:
            best = index
    return best


def choose(arc, judged):
    """Side state of the slowest output rise and of the slowest fall, from one result per state."""
    if len(judged) != len(arc.states):
        raise CharacteriseError(f"arc {arc.pin} to {arc.output}: {len(judged)} results for {len(arc.states)} states")
    return {rising: slowest([output_edge(result, rising).delay for result in judged]) for rising in (True, False)}


# ----------------------------------------------------------------------------
# Batch deck
# ----------------------------------------------------------------------------

def node(index, pin):
    return f"{index}_{pin.lower()}"


def edge_source(start, end):
    """PWL from start to end through the driver edge whose times are the parameters edge_N."""
    points = [f"0 {{{start}}}", f"{{lead}} {{{start}}}"]
    for number, share in enumerate(drivers.VOLTAGES[1:], 1):
        level = f"{{{end}}}" if share == 1 else f"{{{start}+({end}-{start})*{share:g}}}"
        points.append(f"{{lead+edge_{number}}} {level}")
    return f"pwl({' '.join(points)})"


def bench(index, cell, ports):
    nodes = {"VDD": f"supply_{index}", "VSS": "0"}
    nodes.update({pin: f"in_{node(index, pin)}" for pin in cell.inputs})
    nodes.update({pin: f"out_{node(index, pin)}" for pin in cell.outputs})
    lines = [f"xcell_{index} {' '.join(nodes[port] for port in ports)} {cell.name}",
             f"vsupply_{index} supply_{index} 0 {{vdd}}"]
    for pin in cell.inputs:
        start, end = f"start_{node(index, pin)}", f"end_{node(index, pin)}"
        lines += [f".param {start}=0 {end}=0", f"vin_{node(index, pin)} {nodes[pin]} 0 {edge_source(start, end)}"]
    for pin in cell.outputs:
        lines += [f".param load_{node(index, pin)}={LOADS[0] * 1e-12:g}",
                  f"cload_{node(index, pin)} {nodes[pin]} 0 {{load_{node(index, pin)}}}"]
    return lines


def settings(point, index, cells, vdd, rising, shape):
    """Every parameter of the deck for one edge of a point; idle cells hold their inputs low."""
    values = {f"edge_{number}": shape.times[number] * 1e-9 for number in range(1, len(shape.times))}
    for other, cell in enumerate(cells):
        levels = dict(point.state) if other == index else {}
        for pin in cell.inputs:
            level = levels.get(pin, 0) * vdd
            switching = other == index and pin == point.pin
            values[f"start_{node(other, pin)}"] = (0.0 if rising else vdd) if switching else level
            values[f"end_{node(other, pin)}"] = (vdd if rising else 0.0) if switching else level
        for pin in cell.outputs:
            load = point.load if other == index and pin == point.output else LOADS[0]
            values[f"load_{node(other, pin)}"] = load * 1e-12
    return values


def edge_control(prefix, point, index, vdd, rising, shape):
    """Transient of one input edge from its operating point, and its measures; shape is the
    input edge, whose progress marks the receiver capacitance segments."""
    window, lead = point.window * 1e-9, LEAD * 1e-9
    end = lead + window
    output_rising = rising == point.follows
    # A step that divides the window can land a hair short of a breakpoint, which ngspice then
    # reaches with a step too small to take, so the window holds a fraction more than STEPS
    step = window / (STEPS + 0.37)
    output = f"v(out_{node(index, point.output)})"
    source = f"i(vin_{node(index, point.pin)})"
    supply = f"i(vsupply_{index})"
    # The run goes one step past the window, so a measure at its end lies inside the data
    lines = [f"tran {step:.4e} {end + step:.6e} 0 {step:.4e}"]
    names = []

    def measure(name, text):
        lines.append(f"meas tran {prefix}_{name} {text}")
        names.append(f"{prefix}_{name}")

    for label, time in (("start", lead), ("end", end)):
        measure(f"v{label}", f"find {output} at={time:.6e}")
    for share in (20, 50, 80):
        measure(f"t{share}", f"when {output}={share / 100 * vdd:.6g} {'rise' if output_rising else 'fall'}=1")
    measure("supply", f"integ {supply} from={lead:.6e} to={end:.6e}")
    measure("input", f"integ {source} from={lead:.6e} to={end:.6e}")
    for segment, (first, last) in SEGMENTS.items():
        begin, finish = (lead + shape.at(share) * 1e-9 for share in (first, last))
        measure(f"q{segment}", f"integ {source} from={begin:.6e} to={finish:.6e}")
    lines.append(f"print {' '.join(names)} >> {spice.RESULTS}")
    lines.append("destroy all")
    return lines, names


def deck(points, cells, netlists):
    names = list(dict.fromkeys(point.cell for point in points))
    steps = " ".join(f"edge_{number}={number}e-12" for number in range(1, len(drivers.VOLTAGES)))
    circuit = [f".param lead={LEAD * 1e-9:g} {steps}"]
    for index, name in enumerate(names):
        ports = spice.subckt_ports(netlists[name], name)
        leakage.check_pins(cells[name], ports)
        circuit += bench(index, cells[name], ports)
    return [cells[name] for name in names], circuit


def simulate(points, cells, netlists, corner, folder, drive, leaks):
    """Both edges of every point from one ngspice process, each input driven by the corner's
    driver edge; leaks holds each cell's leakage states."""
    benches, circuit = deck(points, cells, netlists)
    order = [cell.name for cell in benches]
    control, names, current = [], [], {}
    for number, point in enumerate(points):
        index = order.index(point.cell)
        for rising in (True, False):
            values = settings(point, index, benches, corner.vdd, rising, drive.shape(point.slew, rising))
            control += [f"alterparam {name}={value:.6g}" for name, value in values.items()
                        if current.get(name) != value]
            control.append("reset")
            current = values
            lines, measured = edge_control(prefix(number, rising), point, index, corner.vdd, rising,
                                           drive.shape(point.slew, rising))
            control += lines
            names += measured

    title = f"arcs of {', '.join(order)} at {corner.name}"
    includes = [netlists[name] for name in order]
    try:
        values = spice.run(folder, title, corner, includes, circuit, control, names)
    except CharacteriseError as error:
        found = MEASURE_NAME.search(str(error))
        if found and int(found[1]) < len(points):
            raise CharacteriseError(f"{error}\n  point p{found[1]}: {points[int(found[1])].describe()}") from None
        raise
    return [point_edges(number, point, values, corner.vdd, drive, leaks[point.cell])
            for number, point in enumerate(points)]


EDGE_VALUES = ("vstart", "vend", "t20", "t50", "t80", "supply", "input", "q1", "q2")


def prefix(number, rising):
    return f"p{number}_{'rise' if rising else 'fall'}"


def point_edges(number, point, values, vdd, drive, states):
    """Input rising and input falling edge of a point, checked; None if either has not settled."""
    found = []
    for rising in (True, False):
        edge = read_edge(point, {name: values[f"{prefix(number, rising)}_{name}"] for name in EDGE_VALUES},
                         vdd, rising, drive.shape(point.slew, rising).half, edge_leakage(point, rising, states, vdd),
                         f"point p{number}, {point.describe()}")
        if edge is None:
            return None
        found.append(edge)
    return tuple(found)


def read_edge(point, values, vdd, rising, half, leaking, where):
    """One input edge from its measures (s, V, C), whose 50% point lies half ns after the edge
    starts; None if the output has not settled in the window. leaking holds the DC supply
    current (A) before and after the edge, each taken off up to or from the output's 50% point."""
    lead, end = LEAD * 1e-9, (LEAD + point.window) * 1e-9
    output_rising = rising == point.follows
    times = {share: values[f"t{share}"] for share in (20, 50, 80)}
    first, last = (times[20], times[80]) if output_rising else (times[80], times[20])
    edge = "rising" if rising else "falling"
    if not lead < first < times[50] < last:
        raise CharacteriseError(f"{where}: output crossings {times} of the {edge} input are out of order "
                                f"or before the input edge")
    if last > end:
        return None
    target = vdd if output_rising else 0.0
    settled = abs(values["vend"] - target) <= SETTLED * vdd

    # A source's current runs from its positive node through it, so a source that delivers reads negative
    before, after = leaking
    leaked = before * (times[50] - lead) + after * (end - times[50])
    energy = internal_energy(vdd, -values["supply"], leaked, point.load * 1e-12,
                             values["vend"] - values["vstart"], output_rising)
    delay = times[50] - (lead + half * 1e-9)
    receiver = tuple(receiver_capacitance(values[f"q{segment}"], segment, vdd, rising, where) for segment in SEGMENTS)
    return Edge(output_rising, delay * 1e9, (last - first) * 1e9, energy * 1e12, -values["input"] * 1e12, settled,
                receiver)


def receiver_capacitance(charge, segment, vdd, rising, where):
    """pF that an input draws over one segment of its edge: the charge that its source
    delivers (C, negative as ngspice reads a source that delivers) over the segment's swing."""
    first, last = SEGMENTS[segment]
    swing = (last - first) * vdd * (1 if rising else -1)
    value = -charge / swing * 1e12
    if not value > 0:
        edge = "rising" if rising else "falling"
        raise CharacteriseError(f"{where}: the {edge} input draws {value:.3g} pF in receiver segment {segment}, "
                                f"which is no capacitance")
    return value


# ----------------------------------------------------------------------------
# Parallel runs
# ----------------------------------------------------------------------------

def share(points, jobs):
    """Groups of points of one cell each, so that every deck holds one cell; the largest
    group is halved until there are jobs groups. Largest first, so the last to finish
    are short."""
    groups = {}
    for point in points:
        groups.setdefault(point.cell, []).append(point)
    groups = list(groups.values())
    while len(groups) < jobs:
        largest = max(groups, key=len)
        if len(largest) < 2:
            break
        groups.remove(largest)
        half = math.ceil(len(largest) / 2)
        groups += [largest[:half], largest[half:]]
    return sorted(groups, key=len, reverse=True)


def measure(points, cells, netlists, corner, folder, jobs, phase, drive, leaks):
    """Results of every point, each settled; an unsettled point runs again in a longer window."""
    results, pending = {}, list(points)
    original = {point: point for point in points}
    for attempt in range(SETTLE_TRIES + 1):
        if not pending:
            break
        groups = share(pending, jobs)
        label = phase if attempt == 0 else f"{phase}_settle{attempt}"
        with concurrent.futures.ThreadPoolExecutor(max(1, min(jobs, len(groups)))) as pool:
            futures = [pool.submit(simulate, group, cells, netlists, corner, folder / f"{label}_{number}", drive, leaks)
                       for number, group in enumerate(groups)]
            outcomes = [future.result() for future in futures]
        longer = []
        for group, outcome in zip(groups, outcomes):
            for point, result in zip(group, outcome):
                if result is not None and all(edge.settled for edge in result):
                    results[original[point]] = result
                    continue
                window = point.window * WINDOW_GROWTH
                if window > LONGEST_WINDOW or attempt == SETTLE_TRIES:
                    raise CharacteriseError(f"{point.describe()}: output not settled within the window")
                stretched = Point(point.cell, point.output, point.pin, point.state, point.follows,
                                  point.slew, point.load, point.span, window)
                original[stretched] = original[point]
                longer.append(stretched)
        pending = longer
    return results


# ----------------------------------------------------------------------------
# Tables of a cell
# ----------------------------------------------------------------------------

@dataclass
class Characterised:
    timings: dict           # output: [liberty.Timing]
    powers: dict            # output: [liberty.InternalPower]
    capacitances: dict      # input: (rise, fall) in pF
    chosen: dict            # (output, pin): {output rising: state}; a non-unate arc {when: state}


def span(drive, slew):
    return max(drive.shape(slew, rising).span for rising in (True, False))


def table_points(cell, arc, state, drive, loads=LOADS):
    follows = arc.follows[arc.states.index(state)]
    return [Point(cell.name, arc.output, arc.pin, state, follows, slew, load, span(drive, slew))
            for slew in SLEWS for load in loads]


def receiver_points(cell, arc, state, drive):
    return table_points(cell, arc, state, drive, RECEIVER_LOADS)


def judge_point(cell, arc, position, drive):
    slew = SLEWS[JUDGE[0]]
    return Point(cell.name, arc.output, arc.pin, arc.states[position], arc.follows[position],
                 slew, LOADS[JUDGE[1]], span(drive, slew))


def by_slew(values):
    """Values of points taken slew by slew, as one row per slew."""
    width = len(values) // len(SLEWS)
    return [values[row * width:(row + 1) * width] for row in range(len(SLEWS))]


def grid(results, points, rising, field):
    return by_slew([getattr(output_edge(results[point], rising), field) for point in points])


def receiver_grid(results, points, rising, segment):
    """C1 or C2 (pF) of the input edge at every receiver point; a result holds the rising input first."""
    return by_slew([results[point][0 if rising else 1].receiver[segment - 1] for point in points])


def check_monotonic(name, rows, where):
    for row, slew in zip(rows, SLEWS):
        for column in range(1, len(row)):
            if row[column] < row[column - 1] - MONOTONIC_SLACK:
                raise CharacteriseError(f"{where}: {name} falls from {row[column - 1]:g} to {row[column]:g} ns "
                                        f"as the load grows to {LOADS[column]:g} pF at {slew:g} ns")


def groups(arc, picks):
    """(when, sense, {output rising: state}) of each timing group of an arc: one per side
    state with its own sense for a non-unate arc, else one from the slowest states."""
    if arc.sense != "non_unate":
        return [(None, arc.sense, picks)]
    return [(when(state), "positive_unate" if follows else "negative_unate", {True: state, False: state})
            for state, follows in zip(arc.states, arc.follows)]


def arc_tables(results, cell, arc, states, drive, where):
    """Timing and internal power tables of one group, each output edge from its state; the
    receiver tables of an input edge come from the state of the output edge that it makes."""
    timing, power = {}, {}
    for rising, edge in ((True, "rise"), (False, "fall")):
        arc_points = table_points(cell, arc, states[rising], drive)
        delays = grid(results, arc_points, rising, "delay")
        slews = grid(results, arc_points, rising, "transition")
        check_monotonic(f"cell_{edge}", delays, where)
        check_monotonic(f"{edge}_transition", slews, where)
        timing[f"cell_{edge}"] = liberty.Table(DELAY_TEMPLATE, SLEWS, LOADS, delays)
        timing[f"{edge}_transition"] = liberty.Table(DELAY_TEMPLATE, SLEWS, LOADS, slews)
        power[f"{edge}_power"] = liberty.Table(ENERGY_TEMPLATE, SLEWS, LOADS,
                                               grid(results, arc_points, rising, "energy"))
    follows = arc.follows[arc.states.index(states[True])]
    for rising, edge in ((True, "rise"), (False, "fall")):
        points = receiver_points(cell, arc, states[rising == follows], drive)
        for segment in SEGMENTS:
            timing[liberty.receiver_table(segment, edge)] = liberty.Table(
                RECEIVER_TEMPLATE, SLEWS, RECEIVER_LOADS, receiver_grid(results, points, rising, segment))
    return timing, power


def characterise(cells, netlists, corner, folder, jobs, drive, leaks):
    """Timing, receiver capacitance, internal power and pin capacitance of logic cells at one
    corner, every input driven by the corner's driver edges; leaks holds each cell's leakage
    states, whose DC currents are taken off the internal power."""
    templates()
    catalogue = {cell.name: cell for cell in cells}
    plans = {cell.name: find_arcs(cell) for cell in cells}

    # A non-unate arc takes every side state, each in a group of its own, so only a unate
    # arc with several sensitising states is judged
    judged = [judge_point(cell, arc, position, drive) for cell in cells for arc in plans[cell.name]
              if len(arc.states) > 1 and arc.sense != "non_unate" for position in range(len(arc.states))]
    verdicts = measure(judged, catalogue, netlists, corner, folder, jobs, "judge", drive, leaks) if judged else {}

    chosen, wanted = {}, {}
    for cell in cells:
        for arc in plans[cell.name]:
            if len(arc.states) == 1 or arc.sense == "non_unate":
                picks = {True: 0, False: 0}
            else:
                picks = choose(arc, [verdicts[judge_point(cell, arc, position, drive)]
                                     for position in range(len(arc.states))])
            chosen[cell.name, arc.output, arc.pin] = {rising: arc.states[index] for rising, index in picks.items()}
            states = arc.states if arc.sense == "non_unate" else chosen[cell.name, arc.output, arc.pin].values()
            for state in dict.fromkeys(states):
                wanted.update(dict.fromkeys(receiver_points(cell, arc, state, drive)))
    results = measure(list(wanted), catalogue, netlists, corner, folder, jobs, "tables", drive, leaks)

    found = {}
    for cell in cells:
        entry = Characterised({}, {}, {}, {})
        for arc in plans[cell.name]:
            picks = chosen[cell.name, arc.output, arc.pin]
            entry.chosen[arc.output, arc.pin] = picks if arc.sense != "non_unate" else \
                {when(state): state for state in arc.states}
            for condition, sense, states in groups(arc, picks):
                side = f" when {condition}" if condition else ""
                where = f"{cell.name} {arc.pin} to {arc.output}{side} at {corner.name}"
                timing, power = arc_tables(results, cell, arc, states, drive, where)
                entry.timings.setdefault(arc.output, []).append(liberty.Timing(arc.pin, sense, timing, when=condition))
                entry.powers.setdefault(arc.output, []).append(liberty.InternalPower(arc.pin, power, condition))

            if arc.pin not in entry.capacitances:
                where = f"{cell.name} {arc.pin} to {arc.output} at {corner.name}"
                point = table_points(cell, arc, picks[True], drive)[JUDGE[0] * len(LOADS) + JUDGE[1]]
                rise, fall = results[point]
                capacitances = (rise.charge / corner.vdd, -fall.charge / corner.vdd)
                if min(capacitances) <= 0:
                    raise CharacteriseError(f"{where}: input {arc.pin} draws {capacitances[0]:.3g} pF rising "
                                            f"and {capacitances[1]:.3g} pF falling, which is no capacitance")
                entry.capacitances[arc.pin] = capacitances
        missing = [pin for pin in cell.inputs if pin not in entry.capacitances]
        if missing:
            raise CharacteriseError(f"{cell.name}: inputs {missing} reach no output")
        found[cell.name] = entry
    return found


# ----------------------------------------------------------------------------
# Limits of an output
# ----------------------------------------------------------------------------

def max_capacitance(loads, transitions, limit=MAX_TRANSITION):
    """Greatest load whose transition stays within limit, linear between table columns."""
    if transitions[0] > limit:
        raise CharacteriseError(f"transition {transitions[0]:g} ns at the least load {loads[0]:g} pF "
                                f"is past max_transition {limit:g} ns")
    for column in range(1, len(loads)):
        if transitions[column] > limit:
            low, high = transitions[column - 1], transitions[column]
            share = (limit - low) / (high - low)
            return loads[column - 1] + share * (loads[column] - loads[column - 1])
    return loads[-1]


def worst_transitions(timings):
    """Slowest output transition over arcs and edges, per load, at the largest input slew."""
    rows = [timing.tables[name].values[-1] for timing in timings for name in ("rise_transition", "fall_transition")]
    return [max(column) for column in zip(*rows)]


# ----------------------------------------------------------------------------
# Driver waveforms of a library
# ----------------------------------------------------------------------------

def waveforms(drive):
    """The driver edges as Liberty groups, one for each input edge."""
    return [liberty.DriverWaveform(drivers.NAMES[rising], WAVEFORM_TEMPLATE, list(SLEWS), list(drivers.VOLTAGES),
                                   [list(drive.shape(slew, rising).times) for slew in SLEWS])
            for rising in (True, False)]
