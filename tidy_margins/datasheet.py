# ============================================================================
# datasheet.py    one-page Markdown datasheet of each cell
# ============================================================================

import argparse
import itertools
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tidy_margins import kit, library
from tidy_margins.characterise import CharacteriseError, corners, drivers, liberty

ROOT = Path(__file__).resolve().parents[1]

CONFIG      = "signoff/tidy_margins.toml"
LIBERTY     = "build/lib"
SIM_MINUTES = 10

AREA_TOLERANCE = 1e-3          # Liberty area against sites times row height, relative
POWER_UNITS    = {"fW": 1e-3, "pW": 1.0, "nW": 1e3, "uW": 1e6, "mW": 1e9, "W": 1e12}
TIME_UNITS     = {"ps": 1.0, "ns": 1e3, "us": 1e6}
LOAD_UNITS     = {"ff": 1.0, "pf": 1e3}
VOLTAGE_UNITS  = {"mv": 1e-3, "v": 1.0}
UNIT           = re.compile(r"(\d+(?:\.\d*)?)\s*([A-Za-z]+)")
FIGURE         = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")
RUN_FOLDER     = re.compile(r"runs in (\S+)")
ROW_MISSED     = re.compile(r"(?m)^row (\w+), missed")

# Point of the Liberty tables shown for a logic cell
SLEW_NS  = 0.1
LOADS_PF = (0.004, 0.016, 0.064)

DESIGN = {
    "tm_tiehi_1": "A PMOS pull-up drives L_HI. Its gate is held low by a diode-connected NMOS, "
                  "so no gate connects to a rail and an ESD event on the rails never stresses a gate "
                  "oxide through the output. The cell has two transistors, against four in sg13g2_tiehi.",
    "tm_tielo_1": "An NMOS pull-down drives L_LO. Its gate is held high by a diode-connected PMOS, "
                  "so no gate connects to a rail and an ESD event on the rails never stresses a gate "
                  "oxide through the output. The cell has two transistors, against four in sg13g2_tielo.",
    "tm_tap_1":   "It ties the NWell to VDD through ntap and the substrate to VSS through ptap, "
                  "and holds no transistor. Every cell of the library ties its own wells, "
                  "so tm_tap_1 is an extra, strong tie for row ends.",
    "tm_decap_4": "One thin-oxide PMOS (w = 1.24 um, l = 1.03 um) with its gate on VSS and one thin-oxide "
                  "NMOS (w = 0.48 um, l = 1.03 um) with its gate on VDD hold the charge. Each gate is "
                  "contacted along a poly bar and wired in Metal1 to its rail, so no gate charges through "
                  "a channel. The PMOS fills the NWell between the well and pSD enclosures. The NMOS is "
                  "kept small because its gate leakage per fF is about six times the PMOS figure, and it "
                  "is sized to keep the leakage per fF about 5% below that of sg13g2_decap_4 at every "
                  "corner.",
    "tm_decap_8": "Two thin-oxide PMOS fingers (w = 1.24 um, l = 1.285 um each) with their gates on VSS and "
                  "two thin-oxide NMOS fingers (w = 0.48 um, l = 1.285 um each) with their gates on VDD hold "
                  "the charge. Each gate is contacted along a poly bar and wired in Metal1 to its rail, so no "
                  "gate charges through a channel. Two fingers, not one, keep each channel short enough to "
                  "charge within a small part of a 1 GHz cycle. The NMOS share is sized as in tm_decap_4.",
}


@dataclass(frozen=True)
class Stack:
    series: str         # transistors in series from Y to the rail
    parallel: str
    rail: str           # at the stack's far end from Y
    series_pull: str    # level that each bank pulls Y to
    parallel_pull: str


SPARE_GATES = {
    "tm_nand3_1": Stack("NMOS", "PMOS", "VSS", "low", "high"),
    "tm_nor3_1":  Stack("PMOS", "NMOS", "VDD", "high", "low"),
}

SIZING = ("The sizes and the place of A come from the spare gate sizing study. It keeps the sizes that draw no "
          "more chain energy at each load (1X, 3X and 6X), and leak no more from the chain's own supply at each "
          "input level, than chains built with {counterpart} and the kit's ties, at the typical, slow and fast "
          "corners. Of those it prefers the one of least mean leakage and, among the sizes within 2% of that "
          "leakage, the one with the most margin under those bounds. The cell draws the first size in that order "
          "that stays legal once drawn and extracted.")

# Frequencies of the decap_dc sweep, as named in its figures
FREQUENCIES = [("1mhz", "1 MHz"), ("10mhz", "10 MHz"), ("100mhz", "100 MHz"), ("1ghz", "1 GHz"), ("10ghz", "10 GHz")]

PIN_USE = {"VDD": "power supply", "VSS": "ground"}


class DatasheetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    label: str
    unit: str


# ----------------------------------------------------------------------------
# Figures printed by a testbench
# ----------------------------------------------------------------------------

def read_figures(text, source="output"):
    """Values of the lines 'name = number'. Other lines are ignored."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise DatasheetError(f"{source}:{number}: {match[1]} = {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{source}:{number}: {match[1]} is {match[2]}")
        if match[1] in values and values[match[1]] != value:
            raise DatasheetError(f"{source}:{number}: {match[1]} is printed twice with different values")
        values[match[1]] = value
    return values


def pick(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise DatasheetError(f"{source} printed no {', '.join(missing)}")
    return {name: values[name] for name in names}


def bench_figures(cell):
    """Testbench and the figures that describe the cell, or (None, []) for a cell with none yet."""
    if cell.kind not in ("tie", "decap", "logic"):
        return None, []
    if not cell.counterpart.startswith("sg13g2_"):
        raise DatasheetError(f"{cell.name} names no sg13g2_stdcell counterpart")
    short = cell.counterpart.removeprefix("sg13g2_")
    kit_cell = cell.counterpart
    if cell.kind == "logic":
        gate = re.sub(r"_\d+$", "", short)
        return "spare_power", [
            Figure(f"{cell.name}_leak_pw", f"Leakage power of {cell.name}, mean over the input states", "pW"),
            Figure(f"{kit_cell}_leak_pw", f"Leakage power of {kit_cell}, mean over the input states", "pW"),
            Figure(f"{gate}_leak_ratio", f"Leakage of {cell.name} over {kit_cell}", "ratio"),
            Figure(f"{cell.name}_energy_fj", f"Internal energy of {cell.name} for a rising and a falling edge", "fJ"),
            Figure(f"{kit_cell}_energy_fj", f"Internal energy of {kit_cell} for a rising and a falling edge", "fJ"),
            Figure(f"{gate}_energy_ratio", f"Internal energy of {cell.name} over {kit_cell}", "ratio"),
        ]
    if cell.kind == "decap":
        size = short.removeprefix("decap_")
        # tm_decap_4 is as wide as its counterpart, tm_decap_8 one site wider
        if size == "4":
            compared = Figure("decap4_cap_ratio", f"Capacitance of {cell.name} over {kit_cell} at 1 MHz", "ratio")
        else:
            compared = Figure(f"decap{size}_density_ratio",
                              f"Capacitance per um of width of {cell.name} over {kit_cell} at 1 MHz", "ratio")
        return "decap_dc", [
            Figure(f"{cell.name}_cap_1mhz_ff", f"Capacitance of {cell.name} at 1 MHz", "fF"),
            Figure(f"{cell.name}_cap_1ghz_ff", f"Capacitance of {cell.name} at 1 GHz", "fF"),
            Figure(f"{kit_cell}_cap_1mhz_ff", f"Capacitance of {kit_cell} at 1 MHz", "fF"),
            Figure(f"{kit_cell}_cap_1ghz_ff", f"Capacitance of {kit_cell} at 1 GHz", "fF"),
            compared,
            Figure(f"{compared.name}_1ghz", compared.label.replace("1 MHz", "1 GHz"), "ratio"),
            Figure(f"{cell.name}_leak_pw", f"Leakage power of {cell.name}", "pW"),
            Figure(f"{kit_cell}_leak_pw", f"Leakage power of {kit_cell}", "pW"),
            Figure(f"{cell.name}_leak_per_cap_pw_per_ff", f"Leakage per capacitance of {cell.name}", "pW/fF"),
            Figure(f"{kit_cell}_leak_per_cap_pw_per_ff", f"Leakage per capacitance of {kit_cell}", "pW/fF"),
            Figure(f"decap{size}_leak_per_cap_ratio", f"Leakage per capacitance of {cell.name} over {kit_cell}", "ratio"),
        ]
    output = cell.outputs[0]
    return "tie_dc", [
        Figure(f"{cell.name}_leak_pw", f"Leakage power of {cell.name}", "pW"),
        Figure(f"{kit_cell}_leak_pw", f"Leakage power of {kit_cell}", "pW"),
        Figure(f"{short}_leak_ratio", f"Leakage of {cell.name} over {kit_cell}", "ratio"),
        Figure(f"{cell.name}_out_v", f"Level of {output}", "V"),
        Figure(f"{cell.name}_loaded_v", f"Level of {output} driving eight sg13g2_inv_1 inputs", "V"),
    ]


def sweep_figures(cell):
    """Capacitance figures of a decap from 1 MHz to 10 GHz, as (frequency label, figure name)."""
    if cell.kind != "decap":
        return []
    return [(label, f"{cell.name}_cap_{key}_ff") for key, label in FREQUENCIES]


def sim_command(config, bench, corner):
    return ["signoff", "sim", config, bench, "--corner", corner]


def simulate(config, bench, corner, root=ROOT):
    """Runs one testbench at one corner through signoff.

    Returns what its deck printed and the rows that signoff reported missed."""
    command = sim_command(config, bench, corner)
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=SIM_MINUTES * 60)
    except FileNotFoundError:
        raise DatasheetError("signoff is not installed") from None
    except subprocess.TimeoutExpired:
        raise DatasheetError(f"{' '.join(command)} ran past {SIM_MINUTES} minutes") from None

    # A missed row makes signoff exit with 1 and still leaves every figure, which the datasheet then shows.
    missed = ROW_MISSED.findall(done.stdout)
    if done.returncode != 0 and not (done.returncode == 1 and missed):
        raise DatasheetError(f"{' '.join(command)} exited with {done.returncode}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")

    # The summary that signoff prints keeps five digits, so the deck's own log is read instead.
    folder = RUN_FOLDER.search(done.stdout)
    if not folder:
        raise DatasheetError(f"{' '.join(command)} named no run folder:\n{done.stdout[-2000:]}")
    log = Path(root, folder[1], bench, corner, "run.log")
    try:
        text = log.read_text()
    except OSError as error:
        raise DatasheetError(f"no log of {bench} at {corner}: {error}") from None
    return read_figures(text, str(log)), missed


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def power_unit(text, source):
    """pW per unit of a leakage_power_unit such as 1pW or 10nW."""
    match = re.fullmatch(r"(\d+(?:\.\d*)?)\s*([fpnum]?W)", text or "")
    if not match or match[2] not in POWER_UNITS:
        raise DatasheetError(f"{source}: leakage_power_unit {text!r} is not a power")
    return float(match[1]) * POWER_UNITS[match[2]]


def read_leakage(path, name):
    """(area, [(state, pW)]) of one cell from a Liberty file."""
    path = Path(path)
    try:
        text = path.read_text()
        scale = power_unit(liberty.parse(text).get("leakage_power_unit"), path)
        entry = liberty.read_text(text).cell(name)
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    except liberty.LibertyError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not entry.leakages:
        raise DatasheetError(f"{path}: cell {name} has no leakage")
    return entry.area, [(leakage.when or "", leakage.value * scale) for leakage in entry.leakages]


def check_area(cell, area, source):
    drawn = cell.area
    if not math.isclose(area, drawn, rel_tol=AREA_TOLERANCE):
        raise DatasheetError(f"{source}: area of {cell.name} is {area:g} um2, and {cell.sites} sites are {drawn:g} um2")
    return drawn


@dataclass(frozen=True)
class Tables:
    """One cell of a Liberty file with the file's units."""
    entry: liberty.Cell
    source: str
    ps: float                   # in one time unit
    ff: float                   # in one capacitive load unit
    fj: float                   # in one energy unit of the internal power tables


def scale(text, units, source, attribute):
    match = UNIT.fullmatch(text or "")
    if not match or match[2].lower() not in units:
        raise DatasheetError(f"{source}: {attribute} {text!r} is not one of {', '.join(units)}")
    return float(match[1]) * units[match[2].lower()]


def read_tables(path, name):
    """Timing, internal power and pin capacitance of one cell from a Liberty file."""
    path = Path(path)
    try:
        text = path.read_text()
        group = liberty.parse(text)
        entry = liberty.read_text(text).cell(name)
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    except liberty.LibertyError as error:
        raise DatasheetError(f"{path}: {error}") from None
    load = group.complex_attribute("capacitive_load_unit")
    if not load or len(load) != 2:
        raise DatasheetError(f"{path}: no capacitive_load_unit")
    ff = scale("".join(load), LOAD_UNITS, path, "capacitive_load_unit")
    volts = scale(group.get("voltage_unit"), VOLTAGE_UNITS, path, "voltage_unit")
    return Tables(entry, str(path), scale(group.get("time_unit"), TIME_UNITS, path, "time_unit"), ff, ff * volts ** 2)


def liberty_pin(tables, name):
    try:
        return tables.entry.pin(name)
    except liberty.LibertyError as error:
        raise DatasheetError(f"{tables.source}: {error}") from None


def arc_group(tables, output, pin, kind):
    """The one timing or internal_power group of output from pin."""
    groups = getattr(liberty_pin(tables, output), kind)
    found = [group for group in groups if group.related_pin == pin]
    where = f"{tables.source}: {tables.entry.name}/{output}"
    if not found:
        raise DatasheetError(f"{where} has no {kind.removesuffix('s')} group from {pin}")
    if len(found) > 1:
        raise DatasheetError(f"{where} has {len(found)} {kind.removesuffix('s')} groups from {pin}, "
                             "and the datasheet reads one")
    return found[0]


def at_loads(tables, group, name, unit, where):
    """Values of one table at SLEW_NS and each of LOADS_PF, in the unit given as a scale."""
    table = group.tables.get(name)
    if table is None:
        raise DatasheetError(f"{tables.source}: {where} has no {name}")
    slew = SLEW_NS * 1e3 / tables.ps
    try:
        return [unit * table.lookup(slew, load * 1e3 / tables.ff) for load in LOADS_PF]
    except liberty.LibertyError as error:
        raise DatasheetError(f"{tables.source}: {where} {name}: {error}") from None


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

def vectors(inputs):
    """Every input vector in counting order, the first input the most significant bit."""
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def evaluate(text, levels, where):
    try:
        return liberty.evaluate(liberty.parse_function(text), levels)
    except liberty.LibertyError as error:
        raise DatasheetError(f"{where}: {error}") from None


def truth_table(cell):
    """[(input levels, output levels)] of every input vector."""
    return [(levels, {pin: evaluate(cell.functions[pin], levels, f"{cell.name}/{pin}") for pin in cell.outputs})
            for levels in vectors(cell.inputs)]


def through_level(cell, pin, output):
    """Level of the other inputs at which pin alone switches output."""
    for level in (0, 1):
        held = {other: level for other in cell.inputs if other != pin}
        values = {evaluate(cell.functions[output], {**held, pin: edge}, cell.name) for edge in (0, 1)}
        if len(values) == 2:
            return level
    raise DatasheetError(f"{cell.name}: no common level of the other inputs lets {pin} through to {output}")


def state_vector(cell, state, source):
    """Input levels, as a string of bits, of the one vector that a leakage state names."""
    found = [levels for levels in vectors(cell.inputs) if evaluate(state, levels, f"{source}: state {state!r}")]
    if len(found) != 1:
        raise DatasheetError(f"{source}: leakage state {state!r} of {cell.name} names {len(found)} input vectors, "
                             "not one")
    return "".join(str(found[0][pin]) for pin in cell.inputs)


def least_leaking(states):
    """Position of the state with the least leakage; of equal ones, the first."""
    if not states:
        raise DatasheetError("no leakage states")
    return min(range(len(states)), key=lambda position: states[position][1])


def spoken(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def leakage_sentence(cell, corner_names, leakage, folder):
    inputs = " ".join(cell.inputs)
    picks = {}
    for name in corner_names:
        state = leakage[name][1][least_leaking(leakage[name][1])][0]
        picks[name] = (state, state_vector(cell, state, f"{folder}/{library.NAME}_{name}.lib"))
    if len(set(picks.values())) == 1:
        state, bits = picks[corner_names[0]]
        return (f"The least leakage is drawn with {inputs} at {bits} (state {state}) at every corner, "
                f"and an unused {cell.name} has its inputs tied to that vector.")
    return (f"The corners disagree on the least-leaking vector of {inputs}. It is "
            + spoken([f"{bits} (state {state}) at {name}" for name, (state, bits) in picks.items()]) + ".")


@dataclass(frozen=True)
class LogicFigures:
    typical: str
    capacitance: dict           # input: (rise, fall) in fF at the typical corner
    timing: dict                # corner: input: table: [ps at each load]
    energy: dict                # corner: input: table: [fJ at each load]
    max_capacitance: dict       # corner: pF


def logic_figures(cell, corner_names, tables):
    """Figures of a logic cell from the Liberty tables of each corner."""
    if len(cell.outputs) != 1:
        raise DatasheetError(f"{cell.name}: the datasheet reads logic cells with one output")
    output = cell.outputs[0]
    missing = [name for name in corner_names if name not in tables]
    if missing:
        raise DatasheetError(f"{cell.name}: no Liberty tables at {', '.join(missing)}")
    typical = [name for name in corner_names if name.startswith("typ")]
    if len(typical) != 1:
        raise DatasheetError(f"{cell.name}: {len(typical)} typical corners among {', '.join(corner_names)}")

    expected = truth_table(cell)
    timing, energy, limit = {}, {}, {}
    for name in corner_names:
        view = tables[name]
        pin = liberty_pin(view, output)
        where = f"{view.source}: {cell.name}/{output}"
        if pin.direction != "output" or not pin.function:
            raise DatasheetError(f"{where} is not an output with a function")
        if [evaluate(pin.function, levels, where) for levels, _ in expected] != [out[output] for _, out in expected]:
            raise DatasheetError(f"{where}: function {pin.function!r} differs from {cell.functions[output]!r}")
        if pin.max_capacitance is None:
            raise DatasheetError(f"{where} has no max_capacitance")
        limit[name] = pin.max_capacitance * view.ff / 1e3

        timing[name], energy[name] = {}, {}
        for source in cell.inputs:
            if liberty_pin(view, source).direction != "input":
                raise DatasheetError(f"{view.source}: {cell.name}/{source} is not an input")
            arc = f"{cell.name}/{output} from {source}"
            group = arc_group(view, output, source, "timings")
            timing[name][source] = {kind: at_loads(view, group, kind, view.ps, arc) for kind in liberty.TIMING_TABLES}
            group = arc_group(view, output, source, "internal_powers")
            energy[name][source] = {kind: at_loads(view, group, kind, view.fj, arc) for kind in liberty.POWER_TABLES}

    view, capacitance = tables[typical[0]], {}
    for source in cell.inputs:
        pin = liberty_pin(view, source)
        if pin.rise_capacitance is None or pin.fall_capacitance is None:
            raise DatasheetError(f"{view.source}: {cell.name}/{source} has no rise_capacitance or fall_capacitance")
        capacitance[source] = (pin.rise_capacitance * view.ff, pin.fall_capacitance * view.ff)
    return LogicFigures(typical[0], capacitance, timing, energy, limit)


# ----------------------------------------------------------------------------
# Specification rows
# ----------------------------------------------------------------------------

def spec_rows(limits):
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"can't read {limits}: {error}") from None
    return table.get("spec", [])


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


# ----------------------------------------------------------------------------
# Markdown
# ----------------------------------------------------------------------------

def number(value):
    return "0" if value == 0 else f"{value:#.4g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def load_rows(values, inputs, kinds):
    """Rows of input, load and the value of each table at that load."""
    return [[pin, f"{load:g}"] + [number(values[pin][kind][position]) for kind in kinds]
            for pin in inputs for position, load in enumerate(LOADS_PF)]


def microns(value):
    """A size in um with two decimals, or more where the grid needs them."""
    text = f"{value:.2f}"
    return text if float(text) == value else f"{value:g}"


def spare_design(cell, sizes):
    """Design paragraph of a spare gate from the sizes its generator draws."""
    stack = SPARE_GATES.get(cell.name)
    if stack is None:
        raise DatasheetError(f"{cell.name}: the datasheet knows no stack of this gate")
    if sizes is None:
        raise DatasheetError(f"{cell.name}: no sizes from its generator")
    output = cell.outputs[0]
    widths = {"NMOS": sizes.nmos_w, "PMOS": sizes.pmos_w}
    series, parallel = widths[stack.series], widths[stack.parallel]
    if sizes.side_w > parallel:
        raise DatasheetError(f"{cell.name}: B and C of {sizes.side_w:g} um are wider than A's {stack.parallel} "
                             f"of {parallel:g} um")
    near, middle, far = library.ORDERS[sizes.position]

    sentences = [
        f"Three thin-oxide {stack.series} (w = {microns(series)} um) in series pull {output} {stack.series_pull} "
        f"and three {stack.parallel} in parallel pull it {stack.parallel_pull}, all of l = {microns(sizes.length)} um.",
        f"In the series stack, {near} drives the {stack.series} next to {output}, {middle} the middle one and "
        f"{far} the one next to {stack.rail}.",
    ]
    if sizes.side_w < parallel:
        sentences += [
            f"The {stack.parallel} of A is {microns(parallel)} um wide and those of B and C {microns(sizes.side_w)} "
            f"um, because the monitor chains drive A and hold B and C, so their {stack.parallel} only add leakage "
            f"and load on {output}.",
            f"B and C therefore drive {output} {stack.parallel_pull} more weakly than A.",
        ]
    else:
        sentences.append(f"The {stack.parallel} of A, B and C are {microns(parallel)} um wide each.")
    sentences.append(SIZING.format(counterpart=cell.counterpart))
    return " ".join(sentences)


def opening_lines(cell, sizes):
    design = spare_design(cell, sizes) if cell.kind == "logic" else DESIGN.get(cell.name, "")
    return [f"# {cell.name}", "",
            f"{cell.name} is a cell of the {library.NAME.replace('_', '-')} library for IHP SG13G2 at 1.2 V "
            f"({cell.description}, LEF class {cell.lef_class}). " + design, ""]


def function_lines(cell):
    if cell.kind == "tie":
        output = cell.outputs[0]
        level = cell.functions[output]
        lines = [f"The output {output} is held at a constant logic {level} while the cell is powered "
                 f"(Liberty function \"{level}\"). Its level is given below.", ""]
        return lines + table([output], [[level]]) + [""]
    if cell.kind == "logic":
        output = cell.outputs[0]
        lines = [f"The output {output} follows the Liberty function \"{cell.functions[output]}\". "
                 "Its level for every input vector is given below.", ""]
        rows = [[str(levels[pin]) for pin in cell.inputs] + [str(out[pin]) for pin in cell.outputs]
                for levels, out in truth_table(cell)]
        return lines + table(cell.inputs + cell.outputs, rows) + [""]
    if cell.functions:
        raise DatasheetError(f"{cell.name}: the datasheet has no truth table for a {cell.kind} cell yet")
    return [f"{cell.name} has no logic and no signal pin.", ""]


def pin_lines(cell, characterised):
    rows = []
    for pin, direction in cell.pins.items():
        constant = cell.kind == "tie" and pin in cell.functions
        use = PIN_USE.get(pin) or (f"constant {cell.functions[pin]}" if constant else "signal")
        rows.append([pin, direction.lower(), use])
    lines = [f"The pins of {cell.name} are listed below in port order.", ""]
    lines += table(["Pin", "Direction", "Use"], rows) + [""]
    if characterised is not None:
        lines += [f"The capacitance of each input at {characterised.typical} is given below, in fF.", ""]
        lines += table(["Pin", "Rise", "Fall"], [[pin, number(rise), number(fall)]
                                                 for pin, (rise, fall) in characterised.capacitance.items()]) + [""]
    return lines


def size_lines(cell, area):
    lines = [f"The cell is placed in the kit's {kit.ROW_HEIGHT:g} um rows. Its size is given below.", ""]
    return lines + table(["Sites", "Width (um)", "Height (um)", "Area (um2)"],
                         [[str(cell.sites), f"{cell.width:.2f}", f"{kit.ROW_HEIGHT:.2f}", f"{area:.4f}"]]) + [""]


def leakage_lines(cell, corner_names, leakage, states, folder):
    rows = [[state or "no inputs"] + [number(leakage[name][1][position][1]) for name in corner_names]
            for position, state in enumerate(states)]
    lines = ["Leakage power from the Liberty files is given below for each state and corner, in pW.", ""]
    lines += table(["State"] + list(corner_names), rows) + [""]
    if all(power == 0 for name in corner_names for _, power in leakage[name][1]):
        lines += ["Magic's extraction adds no NWell-to-substrate junction, so the leakage of "
                  f"{cell.name} reads zero here and leaves out the junction leakage of its NWell.", ""]
    if cell.kind == "logic":
        lines += [leakage_sentence(cell, corner_names, leakage, folder), ""]
    return lines


def timing_lines(cell, corner_names, characterised):
    output = cell.outputs[0]
    loads = spoken([f"{load:g}" for load in LOADS_PF])
    lines = [f"Delay and transition of {output} are interpolated in the Liberty tables of each input at an "
             f"input slew of {SLEW_NS:g} ns and loads of {loads} pF. The tables were taken with every input "
             f"driven by the output edge of {drivers.DRIVER}, scaled to each slew of the table, which the "
             f"Liberty files carry as {drivers.NAMES[True]} and {drivers.NAMES[False]}.", ""]
    for name in corner_names:
        lines += [f"Delay and transition at {name} are given below, in ps.", ""]
        rows = load_rows(characterised.timing[name], cell.inputs, liberty.TIMING_TABLES)
        lines += table(["Input", "Load (pF)", "Rise delay", "Fall delay", "Rise transition", "Fall transition"],
                       rows) + [""]
    lines += [f"The largest load on {output} (max_capacitance) is given below for each corner, in pF.", ""]
    return lines + table(["Pin"] + list(corner_names),
                         [[output] + [number(characterised.max_capacitance[name]) for name in corner_names]]) + [""]


def energy_lines(cell, corner_names, characterised):
    lines = [f"Internal energy is interpolated in the rise_power and fall_power tables of each input at the "
             f"same slew and loads. Rise and fall name the edge of {cell.outputs[0]}.", ""]
    for name in corner_names:
        lines += [f"Internal energy at {name} is given below, in fJ.", ""]
        rows = load_rows(characterised.energy[name], cell.inputs, liberty.POWER_TABLES)
        lines += table(["Input", "Load (pF)", "Rise", "Fall"], rows) + [""]
    return lines


def capacitance_lines(corner_names, bench, values, sweep):
    lines = [f"The capacitance between VDD and VSS, -Im(I)/(2 pi f) of the VDD source in an AC run of "
             f"the testbench {bench}, is given below for each corner, in fF.", ""]
    rows = [[label] + [number(values[name][figure]) for name in corner_names] for label, figure in sweep]
    lines += table(["Frequency"] + list(corner_names), rows) + [""]
    return lines + ["The device models are quasi-static, so the spread of charge along each channel is not in "
                    "these figures. The finger length is chosen to keep at least 90% of the capacitance at 1 GHz "
                    "at the slow corner in the models' non-quasi-static mode (tests/test_decap_dc.py).", ""]


def bench_lines(cell, corner_names, bench, figures, values):
    if not bench:
        return [f"No testbench holds {cell.name} yet.", ""]
    if cell.kind == "logic":
        output, first, others = cell.outputs[0], cell.inputs[0], spoken(cell.inputs[1:])
        lines = [f"The testbench {bench} holds {cell.name} beside {cell.counterpart}, each gate on its own supply. "
                 "For the leakage it holds one copy of each gate in each input state and reads the DC operating "
                 "point. For the internal energy one more copy has its input "
                 f"{first} rise and fall with a 100 ps edge into 10 fF, while {others} are held at "
                 f"{through_level(cell, first, output)}, the level that lets {first} through. The energy is the "
                 "supply's, less the leakage and less the CV2 of the load. The figures of the testbench are "
                 "given below.", ""]
    elif cell.kind == "decap":
        lines = [f"The testbench {bench} holds {cell.name} beside {cell.counterpart}, each on its own supply. "
                 "It reads the leakage from the DC operating point and the capacitance from an AC run. "
                 "Its figures are given below.", ""]
    else:
        lines = [f"The testbench {bench} holds {cell.name} beside {cell.counterpart}, each on its own supply "
                 "with the output unloaded, and a second copy of the cell that drives eight sg13g2_inv_1 inputs. "
                 "It reads the DC operating point. Its figures are given below.", ""]
    rows = [[figure.label, figure.unit] + [number(values[name][figure.name]) for name in corner_names]
            for figure in figures]
    return lines + table(["Figure", "Unit"] + list(corner_names), rows) + [""]


def limit_lines(corner_names, bench, figures, specs, missed):
    """A sentence for each specification row on a figure of the testbench."""
    lines = []
    for row in specs if bench else []:
        for figure in figures:
            if row.get("figure") != f"{bench}.{figure.name}":
                continue
            if row.get("stretch"):
                sentence = (f"The specification sets {figure.name} a stretch goal of {bound(row)}, "
                            f"which gates nothing (row {row.get('name')}).")
            else:
                sentence = (f"The specification bounds {figure.name} to {bound(row)} at every corner "
                            f"(row {row.get('name')}).")
            where = [name for name in corner_names if row.get("name") in (missed or {}).get(name, [])]
            if where:
                sentence += f" signoff sim reported the row missed at {', '.join(where)}."
            lines += [sentence, ""]
    return lines


def run_lines(cell, corner_names, bench, config, folder):
    header = ["Corner", "Liberty" if cell.kind == "logic" else "Leakage"] + (["Testbench"] if bench else [])
    rows = []
    for name in corner_names:
        row = [name, f"{folder}/{library.NAME}_{name}.lib, from `python3 -m tidy_margins.characterise --corner {name}`"]
        if bench:
            row.append(f"`{' '.join(sim_command(config, bench, name))}`")
        rows.append(row)
    return ["The figures above were made by the runs below, one for each corner.", ""] + table(header, rows)


def checked_leakage(cell, corner_names, leakage, folder):
    """Drawn area and the leakage states, the same at every corner."""
    missing = [name for name in corner_names if name not in leakage]
    if missing:
        raise DatasheetError(f"{cell.name}: no leakage at {', '.join(missing)}")
    states = [state for state, _ in leakage[corner_names[0]][1]]
    for name in corner_names:
        if [state for state, _ in leakage[name][1]] != states:
            raise DatasheetError(f"{cell.name}: leakage states at {name} differ from those at {corner_names[0]}")
    area = check_area(cell, leakage[corner_names[0]][0], f"{folder}/{library.NAME}_{corner_names[0]}.lib")
    for name in corner_names[1:]:
        check_area(cell, leakage[name][0], f"{folder}/{library.NAME}_{name}.lib")
    return area, states


def render(cell, corner_names, leakage, bench, figures, values, specs, config=CONFIG, folder=LIBERTY, missed=None,
           tables=None, sizes=None):
    """Datasheet text. leakage: {corner: (area, [(state, pW)])}, values: {corner: {figure: value}},
    missed: {corner: [rows that signoff reported missed]}, tables: {corner: Tables} of a logic cell,
    sizes: library.Sizes of a spare gate."""
    area, states = checked_leakage(cell, corner_names, leakage, folder)
    sweep = sweep_figures(cell)
    if bench:
        wanted = [figure.name for figure in figures] + [figure for _, figure in sweep]
        for name in corner_names:
            pick(values.get(name, {}), wanted, f"{bench} at {name}")
    logic = cell.kind == "logic"
    characterised = logic_figures(cell, corner_names, tables or {}) if logic else None

    sections = [("Function", function_lines(cell)),
                ("Pins", pin_lines(cell, characterised)),
                ("Size", size_lines(cell, area)),
                ("Leakage", leakage_lines(cell, corner_names, leakage, states, folder))]
    if logic:
        sections += [("Timing", timing_lines(cell, corner_names, characterised)),
                     ("Energy", energy_lines(cell, corner_names, characterised))]
    if sweep:
        sections.append(("Capacitance", capacitance_lines(corner_names, bench, values, sweep)))
    sections += [("Testbench figures", bench_lines(cell, corner_names, bench, figures, values)
                  + limit_lines(corner_names, bench, figures, specs, missed)),
                 ("Runs", run_lines(cell, corner_names, bench, config, folder))]

    lines = opening_lines(cell, sizes)
    for position, (title, body) in enumerate(sections, 1):
        lines += [f"## {position}. {title}", ""] + body
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def spare_sizes(cell, root):
    try:
        return library.generator_sizes(cell.name, root)
    except library.GeneratorError as error:
        raise DatasheetError(str(error)) from None


def build(names, out, config=CONFIG, folder=LIBERTY, limits=corners.LIMITS, root=ROOT, run=simulate):
    corner_names = [corner.name for corner in corners.load(limits)]
    specs = spec_rows(limits)
    runs, written = {}, []
    for name in names:
        # Spare gates are drawn before they join the cell table
        cell = library.cell(name)
        paths = {corner: Path(root, folder, f"{library.NAME}_{corner}.lib") for corner in corner_names}
        leakage = {corner: read_leakage(path, name) for corner, path in paths.items()}
        tables = {corner: read_tables(path, name) for corner, path in paths.items()} if cell.kind == "logic" else None
        bench, figures = bench_figures(cell)
        values, missed = {}, {}
        for corner in corner_names if bench else []:
            if (bench, corner) not in runs:
                runs[bench, corner] = run(config, bench, corner, root)
            values[corner], missed[corner] = runs[bench, corner]
        sizes = spare_sizes(cell, root) if cell.kind == "logic" else None
        text = render(cell, corner_names, leakage, bench, figures, values, specs, config, folder, missed, tables,
                      sizes)
        path = Path(out, f"{name}.md")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tidy_margins.datasheet",
                                     description="Markdown datasheets from the Liberty files and the testbenches")
    parser.add_argument("--out", default="build/datasheets")
    parser.add_argument("--cells", nargs="+", default=list(library.CELLS))
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--lib", default=LIBERTY, help="folder of tidy_margins_CORNER.lib")
    parser.add_argument("--limits", default=str(corners.LIMITS))
    arguments = parser.parse_args(argv)

    try:
        for path in build(arguments.cells, arguments.out, arguments.config, arguments.lib, arguments.limits):
            print(f"wrote {path}")
    except (DatasheetError, CharacteriseError, kit.KitError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
