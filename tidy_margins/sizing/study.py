# ============================================================================
# study.py    spare gate sweep, legality and choice
# ============================================================================

import concurrent.futures
import csv
import math
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from tidy_margins import kit, library
from tidy_margins.characterise import spice
from tidy_margins.monitor import chains as monitor
from tidy_margins.monitor import schematic
from tidy_margins.sizing import SizingError, bench

ROOT = Path(__file__).resolve().parents[2]

KINDS = {"nand3": "sg13g2_nand3_1", "nor3": "sg13g2_nor3_1"}
CELLS = {"nand3": "tm_nand3_1", "nor3": "tm_nor3_1"}

TYPICAL = "typ_1p20V_25C"
SLOW    = "slow_1p08V_125C"
FAST    = "fast_1p32V_m40C"
CORNERS = (TYPICAL, SLOW, FAST)

# ----------------------------------------------------------------------------
# Grids and bounds
# ----------------------------------------------------------------------------

LENGTHS = (0.13, 0.15, 0.17, 0.19, 0.21, 0.23, 0.25)
WIDTHS  = (0.15, 0.22, 0.30, 0.42, 0.56, 0.74, 0.90, 1.12)

COARSE_LENGTHS = (0.13, 0.19, 0.25)
COARSE_WIDTHS  = (0.15, 0.30, 0.56, 0.90, 1.12)
COARSE_SIDES   = (0.15, 0.30)

SEEDS       = 3          # points of each kind whose neighbours a fine pass takes
FINE_PASSES = 4          # fine passes after the coarse one, at most

MAX_TRANSITION_NS = 2.5074     # the kit's default_max_transition
RATIO_MAX         = 1.0
LEAK_WINDOW       = 1.02       # mean leakage within 2% of the least ties
BATCH             = 12         # sizes per ngspice process
SEARCH_LIMIT      = 12         # sizes drawn and extracted, in order of trial
EXTRACT_TIMEOUT   = 600

LEVEL_NAMES = monitor.LEVELS


def make_size(kind, series, parallel, side, length, position):
    if bench.PARALLEL[kind] == "pmos":
        return bench.Size(series, parallel, side, length, position)
    return bench.Size(parallel, series, side, length, position)


def coarse_grid(kind):
    """Every coarse length, series, parallel and side width (side no wider than A's) and place of A."""
    return [make_size(kind, series, parallel, side, length, position)
            for length in COARSE_LENGTHS for series in COARSE_WIDTHS for parallel in COARSE_WIDTHS
            for side in COARSE_SIDES if side <= parallel for position in bench.POSITIONS]


def steps(values, value):
    """The value and its neighbours on a fine axis."""
    if value not in values:
        raise SizingError(f"{value} is not on the axis {values}")
    index = values.index(value)
    return values[max(0, index - 1):index + 2]


def neighbours(kind, size):
    """Sizes one fine step or less from a size on every axis, at its place of A, and its widths at the others."""
    series, parallel = size.series_w(kind), size.parallel_w(kind)
    found = [make_size(kind, s, p, w, l, size.position)
             for l in steps(LENGTHS, size.length) for s in steps(WIDTHS, series)
             for p in steps(WIDTHS, parallel) for w in steps(WIDTHS, size.side_w) if w <= p]
    found += [make_size(kind, series, parallel, size.side_w, size.length, position)
              for position in bench.POSITIONS if position != size.position]
    return list(dict.fromkeys(found))


# ----------------------------------------------------------------------------
# Rows and points
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    """One size (None for the kit's gate) at one corner, from one pass of the sweep (0 for the kit)."""
    kind: str
    size: bench.Size
    corner: str
    figures: bench.Figures
    sweep: int = 0


@dataclass(frozen=True)
class Point:
    """One size with its figures at every corner, against the kit's gate."""
    kind: str
    size: bench.Size
    figures: dict           # corner -> Figures
    kit: dict               # corner -> Figures of the kit's gate
    fits: bool
    sweep: int = 0

    @property
    def switched(self):
        return all(self.figures[corner].switched for corner in CORNERS)

    @property
    def mean_leak(self):
        return self.figures[TYPICAL].leak_mean

    @property
    def leak_ratio(self):
        """Mean leakage over the kit's at typ, the figure of the cell row."""
        return self.mean_leak / self.kit[TYPICAL].leak_mean

    def leak_ratios(self):
        """Own-supply leakage of the chain's devices and ties over the kit's, by corner, load and level."""
        return {(corner, load, level): self.figures[corner].own_at(load, level) / self.kit[corner].own_at(load, level)
                for corner in CORNERS for load in bench.LOADS for level in bench.LEVELS}

    def energy_ratios(self):
        """Chain energy per pulse over the kit chain's, by corner and load; none before the switching runs."""
        if not self.switched:
            return {}
        return {(corner, load): self.figures[corner].chain_at(load) / self.kit[corner].chain_at(load)
                for corner in CORNERS for load in bench.LOADS}

    @property
    def greatest(self):
        """The greatest chain ratio, leakage and energy, over loads, levels and corners."""
        return max([*self.leak_ratios().values(), *self.energy_ratios().values()])

    def held_faults(self):
        """Bounds that the held copies alone decide."""
        found = [] if self.fits else ["does not fit 5 sites"]
        for (corner, load, level), ratio in self.leak_ratios().items():
            if not ratio <= RATIO_MAX:
                found.append(f"own leakage ratio {ratio:.4f} at {corner}, {load}, input {LEVEL_NAMES[level]} "
                             f"is over {RATIO_MAX:g}")
        return found

    def faults(self):
        """Why the point is not legal; none when it is."""
        found = self.held_faults()
        if not self.switched:
            return found or ["no switching figures"]
        slew = self.figures[SLOW].slew
        if not slew < MAX_TRANSITION_NS:
            found.append(f"slow slew {slew:.4g} ns is not below {MAX_TRANSITION_NS} ns")
        for (corner, load), ratio in self.energy_ratios().items():
            if not ratio <= RATIO_MAX:
                found.append(f"chain energy ratio {ratio:.4f} at {corner}, {load} is over {RATIO_MAX:g}")
        return found

    @property
    def legal(self):
        return not self.faults()


def points(rows, kind, fits, complete=True):
    """Points of one kind from the sweep rows; fits(kind, size) says whether the layout takes the size.

    A complete sweep holds the switching figures of every size that passes the held bounds."""
    table, sweeps = {}, {}
    for row in rows:
        if row.kind != kind:
            continue
        key = (row.size, row.corner)
        if key in table:
            raise SizingError(f"{kind} {row.size} at {row.corner} is in the sweep twice")
        table[key] = row.figures
        sweeps.setdefault(row.size, set()).add(row.sweep)
    for corner in CORNERS:
        if (None, corner) not in table:
            raise SizingError(f"the sweep has no {KINDS[kind]} at {corner}")
        if not table[None, corner].switched:
            raise SizingError(f"the sweep has no switching figures of {KINDS[kind]} at {corner}")
    kit_figures = {corner: table[None, corner] for corner in CORNERS}
    sizes = sorted({size for size, _ in table if size is not None},
                   key=lambda size: (min(sweeps[size]), size.length, size.nmos_w, size.pmos_w, size.side_w,
                                     bench.POSITIONS.index(size.position)))
    found = []
    for size in sizes:
        missing = [corner for corner in CORNERS if (size, corner) not in table]
        if missing:
            raise SizingError(f"{kind} {size.label()} has no figures at {', '.join(missing)}")
        if len(sweeps[size]) != 1:
            raise SizingError(f"{kind} {size.label()} comes from more than one pass")
        switched = {table[size, corner].switched for corner in CORNERS}
        if len(switched) != 1:
            raise SizingError(f"{kind} {size.label()} has switching figures at some corners only")
        point = Point(kind, size, {corner: table[size, corner] for corner in CORNERS}, kit_figures,
                      fits(kind, size), sweeps[size].pop())
        if complete and not point.switched and not point.held_faults():
            raise SizingError(f"{kind} {size.label()} passes the held bounds but was never switched")
        found.append(point)
    if not found:
        raise SizingError(f"the sweep holds no {kind} sizes")
    return found


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

def choose(candidates):
    """The legal point of least mean leakage; among those within LEAK_WINDOW of it, the least greatest
    chain ratio. A tie keeps the first."""
    legal = [point for point in candidates if point.legal]
    if not legal:
        raise SizingError("no point of the sweep is legal")
    least = min(point.mean_leak for point in legal)
    best = None
    for point in legal:
        if point.mean_leak <= least * LEAK_WINDOW and (best is None or point.greatest < best.greatest):
            best = point
    return best


def ranked(candidates, limit=None):
    """Legal points in order of choice: the choice, then the choice among the rest, and so on."""
    remaining = [point for point in candidates if point.legal]
    order = []
    while remaining and (limit is None or len(order) < limit):
        chosen = choose(remaining)
        order.append(chosen)
        remaining = [point for point in remaining if point is not chosen]
    return order


def nearest(candidates, limit=None):
    """Switched points that are not legal, the least greatest chain ratio first; a tie keeps the first."""
    misses = sorted((point for point in candidates if point.switched and not point.legal),
                    key=lambda point: point.greatest)
    return misses if limit is None else misses[:limit]


def trial_order(candidates, limit=SEARCH_LIMIT):
    """Sizes to draw and extract: the legal ones in order of choice, then the nearest misses."""
    order = ranked(candidates, limit)
    return order + nearest(candidates, limit - len(order))


def held(tried):
    """The size to draw from the extracted tries: the first legal one, or else the least greatest ratio."""
    legal = [point for point in tried if point.legal]
    if legal:
        return legal[0]
    if not tried:
        raise SizingError("no size was drawn and extracted")
    return min(tried, key=lambda point: point.greatest)


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def schematic_cells(kind, dut, dut_ports):
    """Cells of a sweep deck: the kit's from its netlist, the library's tie from its schematic."""
    path = bench.kit_spice()
    family = "kit" if dut == KINDS[kind] else "tm"
    tie, pin = monitor.TIES[family][bench.SIDE[kind]]
    tie_ports = spice.subckt_ports(path if family == "kit" else schematic.own_cdl(tie), tie)
    return bench.Cells(dut, tuple(dut_ports), tie, tuple(tie_ports), pin,
                       {cell: spice.subckt_ports(path, cell) for cell in bench.INVERTERS})


def tie_preamble(kind):
    tie = monitor.TIES["tm"][bench.SIDE[kind]][0]
    return bench.cdl_subckt(schematic.own_cdl(tie))


def kit_rows(kind, chosen, folder):
    """The kit's gate and tie, schematic, at each corner."""
    path = bench.kit_spice()
    cell = KINDS[kind]
    cells = schematic_cells(kind, cell, spice.subckt_ports(path, cell))
    rows = []
    for corner in chosen:
        found = bench.run(Path(folder, f"kit_{kind}_{corner.name}"), kind, corner, [path], cells, [None])
        rows.append(Row(kind, None, corner.name, found[0]))
    return rows


SIZED = ("sized_gate", ("A", "B", "C", "Y", "VDD", "VSS"))


def sized_preamble(kind, size):
    """The parametric gate at one size and place of A, and the library's tie, for a schematic deck."""
    return [" ".join([".param", *(f"{name}={value:g}" for name, value in size.assignments().items())]),
            *bench.schematic(kind, SIZED[0], size.position), *tie_preamble(kind)]


def sweep_batch(kind, corner, sizes, folder, parts, sweep):
    first = sizes[0]
    if any(size.position != first.position for size in sizes):
        raise SizingError("a batch holds one place of A")
    cells = schematic_cells(kind, *SIZED)
    found = bench.run(folder, kind, corner, [bench.kit_spice()], cells, sizes, sized_preamble(kind, first), parts)
    return [Row(kind, size, corner.name, figures, sweep) for size, figures in zip(sizes, found)]


def simulate(kind, chosen, sizes, folder, jobs, parts, sweep):
    """Every size at every corner, several ngspice processes at a time, one thread each."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    tasks = []
    for position in bench.POSITIONS:
        placed = [size for size in sizes if size.position == position]
        tasks += [(corner, placed[start:start + BATCH]) for corner in chosen for start in range(0, len(placed), BATCH)]
    rows = []
    with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = [pool.submit(sweep_batch, kind, corner, batch, folder / f"{kind}_{corner.name}_{number}", parts,
                               sweep)
                   for number, (corner, batch) in enumerate(tasks)]
        for future in futures:
            rows += future.result()
    return rows


def sweep_pass(kind, chosen, sizes, kit, folder, jobs, sweep):
    """Held copies of every size; the switching ones only for sizes that the held bounds leave legal."""
    held = stored(simulate(kind, chosen, sizes, Path(folder, "held"), jobs, ("static",), sweep),
                  Path(folder, "held.csv"))
    found = points(kit + held, kind, lambda kind, size: True, complete=False)
    survivors = [point.size for point in found if not point.held_faults()]
    switched = simulate(kind, chosen, survivors, Path(folder, "switched"), jobs, ("static", "dynamic"), sweep)
    keep = set(survivors)
    return [row for row in held if row.size not in keep] + switched


def seeds(candidates):
    """The first SEEDS legal points in order of choice, and the SEEDS points of least greatest chain ratio.

    The second kind leads the search towards margin, which extraction takes away, and
    out of a pass with no legal point."""
    found = ranked(candidates, SEEDS)
    margin = sorted(candidates, key=lambda point: point.greatest)
    found += [point for point in margin if point not in found][:SEEDS]
    return found


def fine_sizes(kind, candidates, tried):
    """Sizes around the seeds that no pass has tried."""
    sizes = []
    for seed in seeds(candidates):
        sizes += [size for size in neighbours(kind, seed.size) if size not in tried and size not in sizes]
    return sizes


def stored(rows, path):
    """Rows as the sweep file holds them, so that every choice made while sweeping can be made again
    from the file."""
    return read_rows(write_rows(rows, path)) if rows else []


def sweep(kind, chosen, folder, jobs, fits, log=print):
    """The coarse pass, then fine passes around the seeds, until one adds no size."""
    kit = stored(kit_rows(kind, chosen, folder), Path(folder, "kit.csv"))
    tried = set()
    rows = list(kit)
    sizes = coarse_grid(kind)
    for number in range(1, FINE_PASSES + 2):
        fitting = [size for size in sizes if fits(kind, size)]
        tried |= set(sizes)
        found = sweep_pass(kind, chosen, fitting, kit, Path(folder, f"pass{number}"), jobs, number)
        rows += stored(found, Path(folder, f"pass{number}", "rows.csv"))
        candidates = points(rows, kind, fits)
        log(f"{kind} pass {number}: {len(sizes)} sizes, {len(fitting)} fit, "
            f"{sum(point.legal for point in candidates)} legal so far")
        sizes = fine_sizes(kind, candidates, tried)
        if not sizes:
            break
    return rows


def passes(kind, candidates, fits):
    """Each pass replayed from the sweep: its sizes, how many fit, were switched and are legal.

    A pass whose points differ from those the code would have tried fails, so the file
    and the code that wrote it can't drift apart."""
    by_pass = {}
    for point in candidates:
        by_pass.setdefault(point.sweep, []).append(point)
    tried, sizes, table = set(), coarse_grid(kind), []
    for number in range(1, FINE_PASSES + 2):
        if not sizes:
            break
        fitting = [size for size in sizes if fits(kind, size)]
        held = by_pass.get(number, [])
        if {point.size for point in held} != set(fitting):
            raise SizingError(f"pass {number} of the {kind} sweep does not hold the sizes that it would try")
        tried |= set(sizes)
        table.append((number, len(sizes), len(fitting), sum(point.switched for point in held),
                      sum(point.legal for point in held)))
        earlier = [point for point in candidates if point.sweep <= number]
        sizes = fine_sizes(kind, earlier, tried)
    extra = set(by_pass) - {row[0] for row in table}
    if extra:
        raise SizingError(f"the {kind} sweep holds passes {sorted(extra)} that the code would not run")
    return table


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

HEADER = "# generated by python3 -m tidy_margins.sizing; leakage and own power pW, energy fJ, slew ns"

OWN_FIELDS = [f"own_{load}_{LEVEL_NAMES[level]}_pw" for load in bench.LOADS for level in bench.LEVELS]
CHAIN_FIELDS = [f"chain_{load}_fj" for load in bench.LOADS]
SWITCHED_FIELDS = ["energy_fj", "slew_ns", *CHAIN_FIELDS]
FIELDS = ["kind", "pass", "position", "nmos_w", "pmos_w", "side_w", "length", "corner",
          *[f"leak{state}_pw" for state in range(8)], *OWN_FIELDS, *SWITCHED_FIELDS]

# written where only the held copies ran
UNSWITCHED = "-"


def write_rows(rows, path, header=HEADER):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(header + "\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(FIELDS)
        for row in rows:
            size = row.size
            sizes = ["kit"] * 5 if size is None else [size.position, *(f"{value:g}" for value in (
                size.nmos_w, size.pmos_w, size.side_w, size.length))]
            figures = row.figures
            if figures.switched:
                switched = [f"{figures.energy * 1e15:.10g}", f"{figures.slew:.10g}",
                            *(f"{value * 1e15:.10g}" for value in figures.chain)]
            else:
                switched = [UNSWITCHED] * len(SWITCHED_FIELDS)
            writer.writerow([row.kind, row.sweep, *sizes, row.corner,
                             *(f"{value * 1e12:.10g}" for value in figures.leakage),
                             *(f"{value * 1e12:.10g}" for value in figures.own), *switched])
    return path


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not a finite number")
    return value


def read_rows(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SizingError(f"can't read the sweep: {error}") from error
    reader = csv.reader(line for line in lines if not line.startswith("#"))
    header = next(reader, None)
    if header != FIELDS:
        raise SizingError(f"{path}: the header is {header}, not {FIELDS}")
    rows = []
    for line, record in enumerate(reader, 2):
        if len(record) != len(FIELDS):
            raise SizingError(f"{path}:{line}: {len(record)} fields, not {len(FIELDS)}")
        entry = dict(zip(FIELDS, record))
        if entry["kind"] not in KINDS:
            raise SizingError(f"{path}:{line}: kind {entry['kind']!r}")
        try:
            if entry["nmos_w"] == "kit" and entry["position"] == "kit":
                size = None
            elif entry["position"] in bench.POSITIONS:
                size = bench.Size(*(number(entry[name]) for name in ("nmos_w", "pmos_w", "side_w", "length")),
                                  entry["position"])
            else:
                raise ValueError(f"position {entry['position']!r}")
            leakage = tuple(number(entry[f"leak{state}_pw"]) * 1e-12 for state in range(8))
            own = tuple(number(entry[name]) * 1e-12 for name in OWN_FIELDS)
            sweep = int(entry["pass"])
            marks = [entry[name] == UNSWITCHED for name in SWITCHED_FIELDS]
            if all(marks):
                figures = bench.Figures(leakage, own)
            elif any(marks):
                raise ValueError("some switching figures are missing")
            else:
                figures = bench.Figures(leakage, own, number(entry["energy_fj"]) * 1e-15, number(entry["slew_ns"]),
                                        tuple(number(entry[name]) * 1e-15 for name in CHAIN_FIELDS))
        except ValueError as error:
            raise SizingError(f"{path}:{line}: {error}") from None
        if entry["corner"] not in CORNERS:
            raise SizingError(f"{path}:{line}: corner {entry['corner']!r}")
        rows.append(Row(entry["kind"], size, entry["corner"], figures, sweep))
    if not rows:
        raise SizingError(f"{path} holds no rows")
    return rows


def sweep_path(kind, folder):
    return Path(folder, f"sweep_{kind}.csv")


def confirm_path(kind, folder):
    return Path(folder, f"extracted_{kind}.csv")


# ----------------------------------------------------------------------------
# Confirmation on the extracted layout
# ----------------------------------------------------------------------------

def drawn_size(kind, root=ROOT):
    """The size that the cell's generator draws, from its module constants."""
    try:
        drawn = library.generator_sizes(CELLS[kind], root)
    except library.GeneratorError as error:
        raise SizingError(str(error)) from None
    return bench.Size(drawn.nmos_w, drawn.pmos_w, drawn.side_w, drawn.length, drawn.position)


def probe_cdl(kind, name, size):
    """Schematic of a probe layout at one size, in the form of the committed CDL."""
    first, second, third = bench.ORDERS[size.position]
    nmos = f"sg13_lv_nmos m=1 w={size.nmos_w * 1000:g}n l={size.length * 1000:g}n ng=1"
    pmos = f"sg13_lv_pmos m=1 w={size.pmos_w * 1000:g}n l={size.length * 1000:g}n ng=1"
    lines = [f".SUBCKT {name} A B C Y VDD VSS", "*.PININFO A:I B:I C:I Y:O VDD:B VSS:B"]
    if kind == "nand3":
        side = f"sg13_lv_pmos m=1 w={size.side_w * 1000:g}n l={size.length * 1000:g}n ng=1"
        lines += [f"MN0 Y {first} stack1 VSS {nmos}", f"MN1 stack1 {second} stack2 VSS {nmos}",
                  f"MN2 stack2 {third} VSS VSS {nmos}",
                  f"MP0 Y A VDD VDD {pmos}", f"MP1 Y B VDD VDD {side}", f"MP2 Y C VDD VDD {side}"]
    else:
        side = f"sg13_lv_nmos m=1 w={size.side_w * 1000:g}n l={size.length * 1000:g}n ng=1"
        lines += [f"MP0 Y {first} stack1 VDD {pmos}", f"MP1 stack1 {second} stack2 VDD {pmos}",
                  f"MP2 stack2 {third} VDD VDD {pmos}",
                  f"MN0 Y A VSS VSS {nmos}", f"MN1 Y B VSS VSS {side}", f"MN2 Y C VSS VSS {side}"]
    return "\n".join(lines + [".ENDS"]) + "\n"


PROBE_CONFIG = """kind = "cells"
kit  = "{kit}"

[library]
cells     = ["{cell}"]
layout    = "{folder}/gds/{{cell}}.gds"
schematic = "{folder}/cdl/{{cell}}.cdl"
"""


def extract_probe(kind, size, folder, signoff="signoff"):
    """The gate drawn at one size and extracted by signoff, as the cell itself would be."""
    from tidy_margins import gatecell
    cell = CELLS[kind]
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    for part in ("gds", "cdl", "extracted"):
        (folder / part).mkdir(parents=True)
    try:
        frame = gatecell.build(cell, kind, size.nmos_w, size.pmos_w, size.side_w, size.length, size.position)
    except gatecell.GateError as error:
        raise SizingError(f"{kind} {size.label()}: {error}") from None
    frame.write(folder / "gds" / f"{cell}.gds")
    (folder / "cdl" / f"{cell}.cdl").write_text(probe_cdl(kind, cell, size))
    config = folder / "probe.toml"
    relative = folder.resolve().relative_to(ROOT)
    config.write_text(PROBE_CONFIG.format(kit=kit.KIT, cell=cell, folder=relative))
    command = [signoff, "extract", "--out", str(relative / "signoff"), "--to", str(relative / "extracted"),
               str(config.resolve().relative_to(ROOT)), cell]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=EXTRACT_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SizingError(f"{' '.join(command)} did not run: {error}") from None
    path = folder / "extracted" / f"{cell}.spice"
    if done.returncode != 0 or not path.is_file():
        raise SizingError(f"{' '.join(command)} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return path


def extracted_cells(kind, dut, netlists, probe=None):
    """Cells of a confirmation deck, every one from the netlist that signoff extract wrote."""
    family = "kit" if dut == KINDS[kind] else "tm"
    tie, pin = monitor.TIES[family][bench.SIDE[kind]]
    paths = {cell: Path(netlists, f"{cell}.spice") for cell in (tie, *bench.INVERTERS)}
    paths[dut] = Path(probe) if probe else Path(netlists, f"{dut}.spice")
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise SizingError(f"no extracted netlist: {', '.join(missing)} (make extract writes them)")
    ports = {cell: tuple(spice.subckt_ports(path, cell)) for cell, path in paths.items()}
    cells = bench.Cells(dut, ports[dut], tie, ports[tie], pin, {cell: ports[cell] for cell in bench.INVERTERS})
    return cells, list(dict.fromkeys(paths.values()))


def search(kind, candidates, chosen, netlists, folder, limit=SEARCH_LIMIT, log=print):
    """Sizes in order of trial, each drawn and extracted, until one stays legal on its layout.

    Returns the rows of every size tried, the kit's first, and the size to draw: the one
    that held, or when none did, the try of least greatest chain ratio. Each try is
    numbered in the pass column."""
    order = trial_order(candidates, limit)
    if not order:
        raise SizingError(f"no {kind} size of the sweep was switched")
    theirs = KINDS[kind]
    cells, includes = extracted_cells(kind, theirs, netlists)
    rows = []
    for corner in chosen:
        found = bench.run(Path(folder, f"{theirs}_{corner.name}"), kind, corner, includes, cells, [None])
        rows.append(Row(kind, None, corner.name, found[0]))
    kit_figures = {row.corner: row.figures for row in rows}

    tried = []
    for number, point in enumerate(order, 1):
        netlist = extract_probe(kind, point.size, Path(folder, f"probe_{number}"))
        cells, includes = extracted_cells(kind, CELLS[kind], netlists, netlist)
        figures = {}
        for corner in chosen:
            found = bench.run(Path(folder, f"probe_{number}_{corner.name}"), kind, corner, includes, cells, [None])
            figures[corner.name] = found[0]
            rows.append(Row(kind, point.size, corner.name, found[0], number))
        tried.append(Point(kind, point.size, figures, kit_figures, True, number))
        log(f"{kind} try {number}, {point.size.label()}: "
            f"{'legal' if tried[-1].legal else '; '.join(tried[-1].faults())}")
        if tried[-1].legal:
            break
    return rows, held(tried).size


def layout_fits(kind, size):
    from tidy_margins import gatecell
    return gatecell.fits(kind, size.nmos_w, size.pmos_w, size.side_w, size.length, size.position)


# ----------------------------------------------------------------------------
# Results for the document
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    """The sweep and the confirmation of one kind, as the document shows them."""
    kind: str
    candidates: list        # points of the sweep, schematic
    passes: list            # (pass, sizes, fit, switched, legal)
    tried: list             # extracted points in the order tried
    final: Point            # the first that held, or the nearest miss
    drawn: bench.Size


def result(kind, folder, fits=None, drawn=None):
    """Reads both files of one kind and checks them against each other and against the generator."""
    fits = fits or layout_fits
    candidates = points(read_rows(sweep_path(kind, folder)), kind, fits)
    extracted = points(read_rows(confirm_path(kind, folder)), kind, lambda kind, size: True)
    tried = sorted(extracted, key=lambda point: point.sweep)
    order = trial_order(candidates)
    if [point.size for point in tried] != [point.size for point in order[:len(tried)]]:
        raise SizingError(f"the extracted {kind} sizes are not the first {len(tried)} in order of trial")
    legal = [point for point in tried if point.legal]
    if legal and legal[0] is not tried[-1]:
        raise SizingError(f"the {kind} search went on past a size that held")
    if not legal and len(tried) < len(order):
        raise SizingError(f"the {kind} search stopped after {len(tried)} of {len(order)} sizes with none legal")
    final = held(tried)
    size = (drawn or drawn_size)(kind)
    if size != final.size:
        raise SizingError(f"{CELLS[kind]} is drawn at {size.label()}, but the search draws {final.size.label()}")
    return Result(kind, candidates, passes(kind, candidates, fits), tried, final, size)
