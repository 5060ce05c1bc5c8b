# ============================================================================
# drivers.py    input edges of sg13g2_inv_1 for characterisation
# ============================================================================

import concurrent.futures
import math
from dataclasses import dataclass
from pathlib import Path

from tidy_margins.characterise import CharacteriseError, spice

# ----------------------------------------------------------------------------
# Driver and shape
# ----------------------------------------------------------------------------

DRIVER   = "sg13g2_inv_1"
NAMES    = {True: "inv_1_rise", False: "inv_1_fall"}      # by input edge

# Normalized voltage of every stored point: the progress of the edge, so a falling
# edge is at VDD times (1 - v). 0.2, 0.5 and 0.8 are points, so the stored slew
# and the 50% time are exact.
VOLTAGES = (0.0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 1.0)

# An inverter's edge never quite reaches its rails, and it first moves the wrong way
# through the gate-drain capacitance, so the stored 0 and 1 are the times at which
# the edge passes ENDS of the swing from each rail.
ENDS     = 0.005

LEAD     = 0.05          # ns before the first inverter's input ramp starts
FIRST    = 0.0186        # ns, 20% to 80% of the ramp into the first inverter
STEPS    = 4000          # least time steps per run

# ----------------------------------------------------------------------------
# Load for a slew
# ----------------------------------------------------------------------------

# The edge is the output of a second sg13g2_inv_1, whose input is the output of a
# first one driven by a ramp. Its slew grows almost in proportion to its load, so
# the unloaded edge and one at PROBE give every index a first load on that line.
# Each later try is a secant step through the two tries nearest the index, up to
# TRIES tries, and the search stops once a slew lies within NEAR of the index. No
# load can bring the edge below its unloaded slew, and a larger inverter is hardly
# faster, so an index below the unloaded slew takes the unloaded edge. The chosen
# edge is then scaled in time so that its 20% to 80% time equals the index.
PROBE    = 0.1           # pF
TRIES    = 4
NEAR     = 0.02


@dataclass(frozen=True)
class Shape:
    """An input edge: times in ns from its start at each of VOLTAGES."""
    times: tuple

    def __post_init__(self):
        if len(self.times) != len(VOLTAGES):
            raise CharacteriseError(f"an edge holds {len(self.times)} times for {len(VOLTAGES)} voltages")
        if not all(math.isfinite(time) for time in self.times) or self.times[0] != 0.0:
            raise CharacteriseError(f"edge times {self.times} must start at 0 and be finite")
        if any(b <= a for a, b in zip(self.times, self.times[1:])):
            raise CharacteriseError(f"edge times {self.times} do not increase")

    def at(self, share):
        return self.times[VOLTAGES.index(share)]

    @property
    def slew(self):
        return self.at(0.8) - self.at(0.2)

    @property
    def half(self):
        return self.at(0.5)

    @property
    def span(self):
        return self.times[-1]

    def scaled(self, slew):
        factor = slew / self.slew
        return Shape(tuple(time * factor for time in self.times))


@dataclass(frozen=True)
class Edge:
    """The stored edge at one slew index, and the try that it was scaled from."""
    slew: float              # ns, the index
    load: float              # pF on the second inverter
    measured: float          # ns, its own 20% to 80% time
    shape: Shape


@dataclass
class Drivers:
    """Input edges of one corner: {rising input: [Edge per slew index]}."""
    corner: str
    slews: tuple
    edges: dict
    unloaded: dict           # {rising input: ns}

    def edge(self, slew, rising):
        for edge in self.edges[rising]:
            if math.isclose(edge.slew, slew, rel_tol=1e-9):
                return edge
        raise CharacteriseError(f"{self.corner}: no driver edge at {slew:g} ns")

    def shape(self, slew, rising):
        return self.edge(slew, rising).shape


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def bench(ports):
    """Ramp into the first inverter, whose output drives the second into cload."""
    def instance(name, output, source):
        nodes = {"Y": output, "A": source, "VDD": "vdd", "VSS": "0"}
        missing = [port for port in ports if port not in nodes]
        if missing or len(ports) != len(nodes):
            raise CharacteriseError(f"{DRIVER} has ports {ports}, not Y, A, VDD and VSS")
        return f"{name} {' '.join(nodes[port] for port in ports)} {DRIVER}"

    ramp = FIRST / 0.6 * 1e-9
    return ["vdd vdd 0 {vdd}",
            ".param start=0 end=0 load=0",
            f"vin in 0 pwl(0 {{start}} {LEAD * 1e-9:g} {{start}} {LEAD * 1e-9 + ramp:g} {{end}})",
            instance("xfirst", "mid", "in"), instance("xsecond", "out", "mid"),
            "cload out 0 {load}"]


def window(slew):
    """ns a run lasts for an edge of about slew."""
    return LEAD + 0.3 + 12 * max(slew, FIRST)


def control(tries, vdd, rising):
    """One transient per (load, expected slew); the output rises with the input."""
    lines, names = [], []
    for number, (load, expected) in enumerate(tries):
        stop = window(expected) * 1e-9
        lines += [f"alterparam start={0 if rising else vdd:g}", f"alterparam end={vdd if rising else 0:g}",
                  f"alterparam load={load * 1e-12:.6g}", "reset",
                  f"tran {stop / STEPS:.4e} {stop:.6e} 0 {stop / STEPS:.4e}"]
        for point, share in enumerate(VOLTAGES):
            level = min(max(share, ENDS), 1 - ENDS)
            level = level if rising else 1 - level
            name = f"r{number}_v{point}"
            lines.append(f"meas tran {name} when v(out)={level * vdd:.6g} {'rise' if rising else 'fall'}=last")
            names.append(name)
        lines += [f"print {' '.join(names[-len(VOLTAGES):])} >> {spice.RESULTS}", "destroy all"]
    return lines, names


def run(tries, netlist, corner, folder, rising):
    """Shapes (unscaled) and slews of the second inverter's edge at each (load, expected slew)."""
    ports = spice.subckt_ports(netlist, DRIVER)
    lines, names = control(tries, corner.vdd, rising)
    values = spice.run(folder, f"{DRIVER} driven by {DRIVER} at {corner.name}", corner, [netlist],
                       bench(ports), lines, names)
    shapes = []
    for number in range(len(tries)):
        times = [values[f"r{number}_v{point}"] * 1e9 for point in range(len(VOLTAGES))]
        try:
            shapes.append(Shape(tuple(time - times[0] for time in times)))
        except CharacteriseError as error:
            raise CharacteriseError(f"{corner.name}, load {tries[number][0]:g} pF: {error}") from None
    return shapes


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def guess(tried, slew):
    """Next load for slew from the two tries (load, slew) nearest it."""
    (low_load, low_slew), (high_load, high_slew) = sorted(
        sorted(tried, key=lambda pair: abs(pair[1] - slew))[:2])
    if high_slew <= low_slew:
        raise CharacteriseError(f"slew {low_slew:g} to {high_slew:g} ns does not grow with the load "
                                f"{low_load:g} to {high_load:g} pF")
    return max(0.0, low_load + (slew - low_slew) * (high_load - low_load) / (high_slew - low_slew))


def search(slews, netlist, corner, folder, rising):
    """Edges at every slew index for one input edge."""
    unloaded, probe = run([(0.0, FIRST), (PROBE, 1.0)], netlist, corner, folder / "probe", rising)
    tried = {slew: [(0.0, unloaded), (PROBE, probe)] for slew in slews}
    found = {slew: Edge(slew, 0.0, unloaded.slew, unloaded.scaled(slew)) for slew in slews if slew < unloaded.slew}

    for attempt in range(TRIES):
        wanted = [slew for slew in slews if slew not in found]
        if not wanted:
            break
        loads = [guess([(load, shape.slew) for load, shape in tried[slew]], slew) for slew in wanted]
        shapes = run(list(zip(loads, wanted)), netlist, corner, folder / f"try{attempt}", rising)
        for slew, load, shape in zip(wanted, loads, shapes):
            tried[slew].append((load, shape))
            if abs(shape.slew / slew - 1) <= NEAR:
                found[slew] = Edge(slew, load, shape.slew, shape.scaled(slew))

    missed = [slew for slew in slews if slew not in found]
    if missed:
        raise CharacteriseError(f"{corner.name}: no load within {NEAR:.0%} of the slews {missed} ns "
                                f"after {TRIES} tries")
    return [found[slew] for slew in slews], unloaded.slew


def build(corner, netlists, slews, folder, jobs=2):
    """Driver edges of one corner at every slew index, both input edges."""
    netlist = Path(netlists, f"{DRIVER}.spice")
    if not netlist.is_file():
        raise CharacteriseError(f"no driver netlist {netlist}: the input edges come from the extracted {DRIVER} "
                                f"(signoff extract writes it)")
    folder = Path(folder)
    with concurrent.futures.ThreadPoolExecutor(max(1, min(jobs, 2))) as pool:
        futures = {rising: pool.submit(search, slews, netlist, corner, folder / f"driver_{'rise' if rising else 'fall'}",
                                       rising)
                   for rising in (True, False)}
        results = {rising: future.result() for rising, future in futures.items()}
    return Drivers(corner.name, tuple(slews), {rising: result[0] for rising, result in results.items()},
                   {rising: result[1] for rising, result in results.items()})
