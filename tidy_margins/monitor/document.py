# ============================================================================
# document.py    monitor block datasheet from the chain study's figures
# ============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from tidy_margins import datasheet
from tidy_margins.characterise import CharacteriseError, corners
from tidy_margins.monitor import chains, compare, predict, stages, study
from tidy_margins.monitor.predict import COLUMNS, EDGES, PredictError, error_pct

DOCUMENT = "monitor.md"
PLOTS    = "monitor"
RESULTS  = "chains.txt"

LEVELS = tuple(chains.LEVELS.values())
RATIOS = tuple(f"{kind}_{figure}_ratio" for figure in ("leak", "energy") for kind in study.FAMILIES)
ERROR_FIGURES = (("effective", "effective_error_max_pct", "greatest"),
                 ("effective", "effective_error_median_pct", "median"),
                 ("library", "library_error_max_pct", "greatest"),
                 ("shipped", "shipped_error_max_pct", "greatest"))

# Largest difference (%) allowed between a printed error figure and the chain table
FIGURE_TOLERANCE = 0.01


class DocumentError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Figures of one corner
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class CornerFigures:
    corner: corners.Corner
    figures: dict        # name: number, as printed by the study
    predicted: dict      # column: {(chain, edge): ps}
    simulated: dict      # (chain, edge): ps
    converged: dict      # (chain, edge): (converged-slew estimate ps, slew ps)
    found: dict          # column: {(chain, edge): error %}


def chain_figure_names(chain):
    names = [f"{chain.name}_{edge}_pulse_ps" for edge in EDGES]
    names += [f"{chain.name}_leak_own_{level}_pa" for level in LEVELS]
    names += [f"{chain.name}_leak_{level}_pa" for level in LEVELS]
    return names + [f"{chain.name}_energy_fj"]


def required_names():
    names = [name for chain in chains.CHAINS for name in chain_figure_names(chain)]
    return names + list(RATIOS) + [name for _, name, _ in ERROR_FIGURES]


def check_error_figures(figures, found, path):
    """The study's error figures must match the errors of its own chain table."""
    recomputed = compare.read_figures("\n".join(compare.figures(found)))
    for _, name, _ in ERROR_FIGURES:
        if abs(recomputed[name] - figures[name]) > FIGURE_TOLERANCE:
            raise DocumentError(f"{path}: {name} is {figures[name]:g}, but the chain figures give "
                                f"{recomputed[name]:.6g}")


def read_corner(folder, corner):
    where = Path(folder) / corner.name
    if not where.is_dir():
        raise DocumentError(f"no folder {where} for corner {corner.name}")
    path = where / RESULTS
    try:
        figures = compare.read_figures(path.read_text())
        predicted, simulated, converged = compare.from_figures(figures)
        missing = [name for name in required_names() if name not in figures]
        if missing:
            raise DocumentError(f"no figure {', '.join(missing)}")
        found = compare.errors(predicted, simulated)
    except (PredictError, DocumentError, UnicodeDecodeError) as error:
        raise DocumentError(f"{path}: {error}") from None
    check_error_figures(figures, found, path)
    return CornerFigures(corner, figures, predicted, simulated, converged, found)

# ----------------------------------------------------------------------------
# Figures of the stage bench
# ----------------------------------------------------------------------------

STAGE_CASES = tuple((driver, loading) for driver in stages.DRIVERS for loading in stages.LOADINGS)


def stage_keys():
    """(chain, kind, input edge) of every stage that the bench reports."""
    return [(chain, kind, edge) for chain in stages.REFERENCE for kind in stages.KINDS for edge in EDGES]


def stage_names():
    names = []
    for key in stage_keys():
        names += [stages.figure(*key, "chain_delay_ps"), stages.figure(*key, "chain_slew_ps")]
        for case in STAGE_CASES:
            names += [stages.figure(*key, *case, name) for name in
                      ("delay_ps", "slew_ps", "delay_error_pct", "slew_error_pct")]
    return names


def read_stages(folder):
    """Figures of the stage bench; each printed error must match its delay or slew."""
    path = Path(folder, stages.FOLDER, stages.RESULTS)
    if not path.is_file():
        raise DocumentError(f"no stage bench results {path}: run make chains")
    try:
        figures = compare.read_figures(path.read_text())
    except (PredictError, UnicodeDecodeError) as error:
        raise DocumentError(f"{path}: {error}") from None
    missing = [name for name in stage_names() if name not in figures]
    if missing:
        raise DocumentError(f"{path}: no figure {', '.join(missing[:4])}")
    for key in stage_keys():
        for case in STAGE_CASES:
            for quantity in ("delay", "slew"):
                reference = figures[stages.figure(*key, f"chain_{quantity}_ps")]
                name = stages.figure(*key, *case, f"{quantity}_error_pct")
                try:
                    error = error_pct(figures[stages.figure(*key, *case, f"{quantity}_ps")], reference)
                except PredictError as problem:
                    raise DocumentError(f"{path}: {name}: {problem}") from None
                if abs(error - figures[name]) > FIGURE_TOLERANCE:
                    raise DocumentError(f"{path}: {name} is {figures[name]:g}, but the delays and slews give "
                                        f"{error:.6g}")
    return figures


def spec_bounds(limits):
    """{figure: [(max, stretch)]} of the locked rows on the chain study's figures."""
    bounds = {}
    for row in compare.spec_rows(limits):
        figure = row.get("figure", "")
        if figure.startswith("chains.") and isinstance(row.get("max"), (int, float)):
            bounds.setdefault(figure.removeprefix("chains."), []).append((row["max"], bool(row.get("stretch"))))
    return bounds


def bound_text(bounds, name):
    found = bounds.get(name, [])
    gating = [f"at most {value:g}" for value, stretch in found if not stretch]
    goals = [f"stretch goal {value:g}" for value, stretch in found if stretch]
    if gating and goals:
        return f"{', '.join(gating)} ({', '.join(goals)})"
    return ", ".join(gating + goals) or "none"

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def table(rows):
    """Markdown table of rows, the first being the header."""
    return datasheet.table(rows[0], rows[1:])


def chain_description_rows():
    rows = [("Chain", "Set", "Device under test", "Modules", "Load", "Side inputs", "Tie cell")]
    for chain in chains.CHAINS:
        if chain.side_pins:
            sides = f"{', '.join(chain.side_pins)} held {chains.LEVELS[chain.side_level]}"
            master, pin = chain.tie
            tie = f"{master} ({pin})"
        else:
            sides, tie = "none", "none"
        rows.append((chain.name, chain.family, chain.device, str(chain.modules), chain.load.upper(), sides, tie))
    return rows


def error_rows(data, bounds):
    rows = [("Figure", "Column", "Statistic", "Value (%)", "Limit (%)")]
    for column, name, statistic in ERROR_FIGURES:
        rows.append((name, column, f"{statistic} of abs(error)", f"{data.figures[name]:.2f}", bound_text(bounds, name)))
    return rows


def miss_rows(data, limit):
    rows = [("Column", "Misses", "Chains and input edges over the limit")]
    for column, over in compare.missed(data.found, limit).items():
        listed = ", ".join(f"{chain} {edge} ({data.found[column][chain, edge]:+.2f}%)" for chain, edge in over)
        rows.append((column, str(len(over)), listed or "none"))
    return rows


def pulse_rows(data):
    rows = [("Chain", "Delay, input rise (ps)", "Pulse, input rise (ps)", "Delay, input fall (ps)",
             "Pulse, input fall (ps)")]
    for chain in chains.CHAINS:
        row = [chain.name]
        for edge in EDGES:
            row += [f"{data.simulated[chain.name, edge]:.1f}", f"{data.figures[f'{chain.name}_{edge}_pulse_ps']:.1f}"]
        rows.append(tuple(row))
    return rows


def power_rows(data):
    rows = [("Chain", "Own supply, input lo (pA)", "Own supply, input hi (pA)", "Whole chain, input lo (pA)",
             "Whole chain, input hi (pA)", "Energy per pulse (fJ)")]
    for chain in chains.CHAINS:
        figures = data.figures
        rows.append((chain.name,
                     *(f"{figures[f'{chain.name}_leak_own_{level}_pa']:.2f}" for level in LEVELS),
                     *(f"{figures[f'{chain.name}_leak_{level}_pa']:.2f}" for level in LEVELS),
                     f"{figures[f'{chain.name}_energy_fj']:.2f}"))
    return rows


def stage_rows(figures):
    rows = [("Stage", "Load", "Input edge", "Case", "Delay error (%)", "Slew error (%)")]
    loads = {chain.name: chain.load.upper() for chain in chains.CHAINS}
    for chain, kind, edge in stage_keys():
        for driver, loading in STAGE_CASES:
            rows.append((stages.KINDS[kind], loads[chain], edge,
                         f"{stages.DRIVERS[driver]}, {stages.LOADINGS[loading]}",
                         *(f"{figures[stages.figure(chain, kind, edge, driver, loading, name)]:+.2f}"
                           for name in ("delay_error_pct", "slew_error_pct"))))
    return rows


def ratio_rows(study_figures, bounds):
    rows = [("Figure", *(data.corner.name for data in study_figures), "Limit")]
    for name in RATIOS:
        rows.append((name, *(f"{data.figures[name]:#.4g}" for data in study_figures), bound_text(bounds, name)))
    return rows

# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

WIDTH, HEIGHT = 640, 440
MARGIN = {"left": 70, "right": 20, "top": 20, "bottom": 50}
MOST_STEPS = 8

MARKERS = {
    "shipped":   "#999",
    "library":   "#2b6cb0",
    "effective": "#c53030",
}


def axis(highest):
    """(top, step) of a linear axis from 0 that holds highest, in at most MOST_STEPS steps of 1, 2 or 5."""
    if not highest > 0:
        raise DocumentError(f"can't plot up to {highest:g} ns")
    exponent = math.floor(math.log10(highest)) - 1
    while True:
        for mantissa in (1, 2, 5):
            step = mantissa * 10.0 ** exponent
            # Guard the division, because 0.12 / 0.02 comes out a hair above 6
            count = math.ceil(highest / step - 1e-9)
            if count <= MOST_STEPS:
                return round(count * step, 12), step
        exponent += 1


def marker(column, u, v, label):
    colour = MARKERS[column]
    title = f"<title>{label}</title>"
    if column == "shipped":
        return (f'<rect x="{u - 3:.1f}" y="{v - 3:.1f}" width="6" height="6" fill="none" stroke="{colour}">'
                f'{title}</rect>')
    if column == "library":
        points = f"{u:.1f},{v - 4:.1f} {u - 3.5:.1f},{v + 2:.1f} {u + 3.5:.1f},{v + 2:.1f}"
        return f'<polygon points="{points}" fill="none" stroke="{colour}">{title}</polygon>'
    return f'<circle cx="{u:.1f}" cy="{v:.1f}" r="3" fill="{colour}">{title}</circle>'


def plot(data, limit):
    """SVG text of predicted against simulated chain delay at one corner, with the limit lines."""
    points = []
    for column in COLUMNS:
        for key, simulated in data.simulated.items():
            points.append((column, key, simulated / 1e3, data.predicted[column][key] / 1e3))
    low = min(min(x, y) for _, _, x, y in points)
    if low <= 0:
        raise DocumentError(f"{data.corner.name}: a delay of {low * 1e3:g} ps can't be plotted")
    top, step = axis(max(max(x, y) for _, _, x, y in points))
    inner_w = WIDTH - MARGIN["left"] - MARGIN["right"]
    inner_h = HEIGHT - MARGIN["top"] - MARGIN["bottom"]
    right, bottom = WIDTH - MARGIN["right"], HEIGHT - MARGIN["bottom"]

    def place(x, y):
        return MARGIN["left"] + x / top * inner_w, MARGIN["top"] + (top - y) / top * inner_h

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" font-family="sans-serif" font-size="12">',
             f"<!-- generated by python3 -m tidy_margins.monitor.document from the chain study at {data.corner.name} -->",
             f'<rect x="{MARGIN["left"]}" y="{MARGIN["top"]}" width="{inner_w}" height="{inner_h}" fill="none" stroke="black"/>']

    # Grid and ticks
    for index in range(round(top / step) + 1):
        value = round(index * step, 12)
        u, v = place(value, value)
        parts.append(f'<line x1="{u:.1f}" y1="{MARGIN["top"]}" x2="{u:.1f}" y2="{bottom}" stroke="#ddd"/>')
        parts.append(f'<text x="{u:.1f}" y="{bottom + 16}" text-anchor="middle">{value:g}</text>')
        parts.append(f'<line x1="{MARGIN["left"]}" y1="{v:.1f}" x2="{right}" y2="{v:.1f}" stroke="#ddd"/>')
        parts.append(f'<text x="{MARGIN["left"] - 6}" y="{v + 4:.1f}" text-anchor="end">{value:g}</text>')
    parts.append(f'<text x="{MARGIN["left"] + inner_w / 2}" y="{HEIGHT - 12}" text-anchor="middle">'
                 f'simulated chain delay at {data.corner.name} (ns)</text>')
    parts.append(f'<text transform="translate(16 {MARGIN["top"] + inner_h / 2}) rotate(-90)" text-anchor="middle">'
                 'predicted chain delay (ns)</text>')

    # Equal and limit lines
    share = limit / 100
    u0, v0 = place(0, 0)
    u1, v1 = place(top, top)
    parts.append(f'<line x1="{u0:.1f}" y1="{v0:.1f}" x2="{u1:.1f}" y2="{v1:.1f}" stroke="black"/>')
    for end in (place(top / (1 + share), top), place(top, top * (1 - share))):
        parts.append(f'<line x1="{u0:.1f}" y1="{v0:.1f}" x2="{end[0]:.1f}" y2="{end[1]:.1f}" stroke="black" '
                     'stroke-dasharray="4 3"/>')

    # Markers, effective last so that it stays on top
    for column, (chain, edge), x, y in points:
        u, v = place(x, y)
        parts.append(marker(column, u, v, f"{chain} {edge} {column}"))

    legend = [(column, column) for column in COLUMNS]
    legend += [("equal", "predicted = simulated"), ("limit", f"predicted = simulated \u00b1 {limit:g}%")]
    parts.append(f'<rect x="{MARGIN["left"] + 4}" y="{MARGIN["top"] + 4}" width="200" height="{16 * len(legend) + 6}" '
                 'fill="white" stroke="#ddd"/>')
    for row, (kind, text) in enumerate(legend):
        x, y = MARGIN["left"] + 12, MARGIN["top"] + 16 + 16 * row
        if kind in MARKERS:
            parts.append(marker(kind, x, y - 4, text))
        else:
            dash = ' stroke-dasharray="4 3"' if kind == "limit" else ""
            parts.append(f'<line x1="{x - 6}" y1="{y - 4}" x2="{x + 6}" y2="{y - 4}" stroke="black"{dash}/>')
        parts.append(f'<text x="{x + 12}" y="{y}">{text}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"

# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def corner_title(corner):
    return f"{corner.name} ({corner.process}, {corner.vdd:.2f} V, {corner.temp:g} \u00b0C)"


def design_text():
    loads = {name: " and ".join(extra) for name, extra in chains.LOADS.items()}
    buffer, _, _ = chains.HEAD
    gate, first, second, _ = chains.PULSE
    kinds = sorted({chain.device for chain in chains.CHAINS}, key=lambda device: (device != "sg13g2_inv_1", device))
    lines = [
        "<!-- generated by python3 -m tidy_margins.monitor.document from the chain study's output; do not edit -->",
        "",
        "# Delay-chain monitor",
        "",
        f"The monitor block holds {len(chains.CHAINS)} delay chains, after the delay-module test chip of "
        "the thesis Development of a 5V Digital Cell Library (section 5.2.1). A chain is a string of "
        "modules, and a module is the device under test driven on input A followed by sg13g2_inv_1, "
        "which drives A of the next module. The devices under test are "
        f"{', '.join(kinds[:-1])} and {kinds[-1]}, each at three loads on its output. The 1X load is "
        f"the module's own sg13g2_inv_1 alone, the 3X load adds the input of {loads['3x']}, and the 6X "
        f"load adds the inputs of {loads['6x']}.",
        "",
        f"Each chain input port (in_CHAIN) drives {buffer}, the head buffer, whose output feeds the first "
        f"module. {gate} compares the head buffer output ({first}) with the last module output ({second}), "
        "so an edge at the chain input gives a pulse at its output port (pulse_CHAIN) as wide as the "
        "delay through the modules. The side inputs B and C of the NAND3 and NOR3 devices are tied to "
        "the level that lets A through (high for a NAND3, low for a NOR3), each tie cell driving at most "
        f"{chains.TIE_FANOUT} inputs. The tm chains use the library's own tie cells and the kit chains "
        "the kit's. The devices under test and their ties draw from a supply of their own in the study, "
        f"so that their leakage can be told apart from that of the rest of the chain. The block also holds "
        f"{chains.SPARES} spare tm_nand3_1 and {chains.SPARES} spare tm_nor3_1, which take no part in "
        "the figures below.",
        "",
        "## 1. Chains",
        "",
        "The chains of the block are listed in the following table.",
        "",
    ]
    return lines + table(chain_description_rows()) + [""]


def delay_text(study_figures, bounds, limit, run, limits):
    lines = [
        "## 2. Simulated delay and prediction",
        "",
        "The delay of a chain is taken from its input port at 50% of VDD to its last module output at "
        f"50%, after a {study.RAMP * 1e12:g} ps input ramp (0 to 100%). It is simulated in ngspice on the "
        "chain's own part of the extracted block, with the device models of each corner. The same delay "
        "is predicted stage by stage by the table lookup of the thesis (section 4.3.4.2) in three "
        "columns. The shipped column reads the kit's Liberty as shipped, the library column the kit "
        "cells re-characterised on the library's axes with sg13g2_inv_1 edges at their inputs, and the "
        "effective column reads the same tables but loads each net with its receivers' receiver "
        "capacitance in place of their pin capacitance. The delay of a stage is looked up at the wire "
        "plus the receivers' C1 (their charge up to the input's 50% point) and the slew that it hands "
        "on at the wire plus their C2 (their charge from 50% to 80%), each read from the receiver's own "
        "arc at the net's slew and the receiver's own output load. Since C2 depends on the slew that it "
        f"sets, the slew is passed through its load until two passes agree within "
        f"{predict.SLEW_CONVERGED * 1e3:g} ps, at most {predict.SLEW_PASSES} times. In every column the "
        "load of a net adds the wire capacitance of the net, less the cells' own extracted "
        "capacitance, and the tm cells are read from the library's own Liberty.",
        "",
        "The error of a prediction is (predicted - simulated) / simulated. A chain input edge misses a "
        f"column when the absolute error is over {limit:g}%, the limit of row chain_error_effective in "
        f"{limits}. The converged estimate is the head stage plus every module at the effective "
        "column's module delay, with each module's input slew equal to its output slew (thesis, "
        "section 5.2.3.2.1), and the converged slew is that slew.",
        "",
    ]
    for number, data in enumerate(study_figures, 1):
        name = data.corner.name
        lines += [f"### 2.{number} {corner_title(data.corner)}", "",
                  f"The error figures at {name} are given in the following table, from {run}.", ""]
        lines += table(error_rows(data, bounds)) + [""]
        lines += [f"The simulated and predicted delay of every chain and input edge at {name} is given in "
                  f"the following table, from {run}.", ""]
        lines += table(compare.chain_rows(data.predicted, data.simulated, data.converged, data.found)) + [""]
        lines += [f"The pulse at each chain's output port at {name}, measured at 50% of VDD, is given beside "
                  f"its delay in the following table, from {run}.", ""]
        lines += table(pulse_rows(data)) + [""]
        lines += [f"The chains that miss each column at {name} are listed in the following table, "
                  f"from {run}.", ""]
        lines += table(miss_rows(data, limit)) + [""]
        lines += [f"The plot below shows every prediction at {name} against the simulation, with the "
                  f"lines at \u00b1{limit:g}%.", "",
                  f"![Predicted against simulated chain delay at {name}]({PLOTS}/{name}.svg)", ""]
    return lines


def stage_text(figures, run):
    reference = [chain for chain in chains.CHAINS if chain.name in stages.REFERENCE]
    modules = sorted({(stages.middle(chain), chain.modules) for chain in reference})
    if len(modules) != 1:
        raise DocumentError(f"the reference chains differ in length: {modules}")
    module, count = modules[0]
    lines = [
        "## 3. Stage bench",
        "",
        "The stage bench tells a miss of the load from a miss of the edge. It takes module "
        f"{module} of {count} of each reference inverter chain at {stages.CORNER} and simulates its "
        "device stage and its module inverter apart from the chain, each from the cell's own "
        "extracted netlist. A stage is driven either by the recorded edge, the waveform of its input "
        "net in a run of the chain on the extracted block, or by the table edge, the library's driver "
        "edge of the cell's input pin at the recorded 20% to 80% slew, with its 50% point on the "
        "recorded one. It is loaded either by its real receivers or by linear capacitors. The real "
        "receivers are the extracted netlists of the cells on its output net, each with its own output "
        "at the library column's load, and the net's wire capacitance as one capacitor. The linear "
        "capacitors are the wire plus the receivers' C1 for the delay and the wire plus their C2 for "
        "the slew, looked up at the recorded output slew.",
        "",
        "Each case is compared with the same stage's delay (50% to 50%) and output slew (20% to 80%) "
        "in the chain run. The recorded edge with the real receivers repeats the chain run, so its "
        "error is that of the bench itself. An error that appears with the linear capacitors comes "
        "from the load, and one that appears with the table edge comes from the edge. The input edge "
        "is the edge at the stage's own input, so a rising module inverter belongs to a falling chain "
        "input.",
        "",
        f"The errors of every stage are given in the following table, from {run}.",
        "",
    ]
    return lines + table(stage_rows(figures)) + [""]


def fit_text(study_figures, run):
    lines = [
        "## 4. Per-module delay",
        "",
        "Following section 5.2.3.2.1 of the thesis, the delay per module is fitted against the load "
        "(1X, 3X and 6X) by a straight line for each chain set, device, input edge and corner. The "
        "simulation's slope (ps per X) and intercept (ps) are given, and each prediction as its "
        "variation from them in %, all corners in one table as in Table 5.5 of the thesis. The delay "
        "per module is the whole chain's delay, head buffer included, over its module count.",
        "",
    ]
    rows = []
    for data in study_figures:
        found = compare.fit_rows(compare.module_fits(data.predicted, data.simulated))
        if not found:
            raise DocumentError(f"{data.corner.name}: no chain set has all three loads to fit")
        rows = rows or [("Corner", *found[0])]
        rows += [(data.corner.name, *row) for row in found[1:]]
    lines += [f"The fits are given in the following table, from {run}.", ""]
    return lines + table(rows) + [""]


def power_text(study_figures, bounds, run):
    lines = [
        "## 5. Leakage and energy",
        "",
        "Leakage is the DC current of a chain with its input held low or high. The own supply feeds "
        "the devices under test and their ties, and the whole chain adds the head buffer, the module "
        "inverters, the loads and the XOR. The energy per pulse is that of one rising and one falling "
        "input edge from both supplies, with the DC leakage over the same time removed.",
        "",
    ]
    for number, data in enumerate(study_figures, 1):
        lines += [f"### 5.{number} {data.corner.name}", "",
                  f"The leakage and energy of every chain at {data.corner.name} are given in the following "
                  f"table, from {run}.", ""]
        lines += table(power_rows(data)) + [""]
    lines += [f"### 5.{len(study_figures) + 1} Ratios", "",
              "Each tm chain is compared with the kit chain of the same device kind and load. The ratios "
              "below are the tm figure over the kit figure, the greatest over the three loads (and for "
              "leakage, over both input levels), with leakage from the own supply. They are given in the "
              f"following table, from {run}.", ""]
    return lines + table(ratio_rows(study_figures, bounds)) + [""]


def run_text(number, run, folder):
    return [
        f"## {number}. Runs",
        "",
        f"Every figure in this document was made by one run, {run}. It ran the chain study "
        "(`python3 -m tidy_margins.monitor.study`, as `make chains` does) at each corner with one "
        f"thread per ngspice process, and the study wrote the figures of each corner to {folder}/CORNER/{RESULTS}. "
        f"The same run also ran the stage bench (`python3 -m tidy_margins.monitor.stages`) at {stages.CORNER}, "
        f"which wrote its figures to {folder}/{stages.FOLDER}/{stages.RESULTS}. "
        "This document and its plots were written from those files by "
        "`python3 -m tidy_margins.monitor.document` (`make monitor-doc`).",
        "",
    ]


def document(study_figures, stage_figures, run, limit, bounds, folder, limits):
    lines = design_text()
    lines += delay_text(study_figures, bounds, limit, run, limits)
    lines += stage_text(stage_figures, run)
    lines += fit_text(study_figures, run)
    lines += power_text(study_figures, bounds, run)
    lines += run_text(6, run, folder)
    return "\n".join(lines).rstrip() + "\n"

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def render(folder, run, limits=study.LIMITS):
    """{relative path: text} of the document and its plots."""
    run = run.strip()
    if not run:
        raise DocumentError("no run named: give --run")
    if "\n" in run:
        raise DocumentError("the run text holds a line break")
    found = corners.load(limits)
    limit = compare.miss_limit(limits)
    bounds = spec_bounds(limits)
    study_figures = [read_corner(folder, corner) for corner in found]
    stage_figures = read_stages(folder)
    shown = Path(limits).resolve()
    shown = shown.relative_to(study.ROOT) if shown.is_relative_to(study.ROOT) else shown
    texts = {Path(DOCUMENT): document(study_figures, stage_figures, run, limit, bounds, Path(folder).as_posix(),
                                      shown.as_posix())}
    for data in study_figures:
        texts[Path(PLOTS, f"{data.corner.name}.svg")] = plot(data, limit)
    return texts


def write(texts, out):
    """Writes each text beside its place and renames it in, the document last."""
    out = Path(out)
    written = []
    for relative in sorted(texts, key=lambda path: path == Path(DOCUMENT)):
        path = out / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        draft = path.with_name(path.name + ".new")
        draft.write_text(texts[relative])
        os.replace(draft, path)
        written.append(path)
    return written


def build(folder, run, out, limits=study.LIMITS):
    return write(render(folder, run, limits), out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tidy_margins.monitor.document",
                                     description="datasheet of the delay-chain monitor from the chain study")
    parser.add_argument("--chains", default="build/chains",
                        help=f"folder of CORNER/chains.txt and {stages.FOLDER}/{stages.RESULTS}")
    parser.add_argument("--run", required=True, help="the run that made the figures, as named in the document")
    parser.add_argument("--out", default="doc", help="folder of monitor.md and monitor/CORNER.svg")
    arguments = parser.parse_args(argv)

    try:
        written = build(arguments.chains, arguments.run, arguments.out)
    except (DocumentError, PredictError, CharacteriseError, OSError) as error:
        print(f"monitor document: {error}", file=sys.stderr)
        return 1
    print(f"wrote {written[-1]} and {len(written) - 1} plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
