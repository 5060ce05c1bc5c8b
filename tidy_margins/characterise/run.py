# ============================================================================
# run.py    Liberty views of the library, corner by corner
# ============================================================================

import argparse
import concurrent.futures
import os
import shutil
import sys
import time
from pathlib import Path

from tidy_margins import kit, library
from tidy_margins.characterise import CharacteriseError, arcs, corners, drivers, leakage, liberty


# Cell sets the characteriser writes: the library's views, and the kit cells of the
# monitor chains for the chain prediction only (never a product view)
SETS = {library.NAME: (library.CELLS, library.cell), library.KIT_NAME: (library.KIT_CHAIN, library.kit_cell)}


def liberty_name(corner, name=library.NAME):
    return f"{name}_{corner.name}"


# ----------------------------------------------------------------------------
# Cells to Liberty
# ----------------------------------------------------------------------------

def describe(cell, states, timing=None):
    """Liberty cell from its leakage states and, for a logic cell, its arcs."""
    if cell.kind not in ("logic", "tie", "decap", "physical"):
        raise CharacteriseError(f"{cell.name} is a {cell.kind} cell, which the characteriser can't describe")
    entry = liberty.Cell(cell.name, cell.area, decap=cell.kind == "decap")
    if cell.kind == "logic":
        if timing is None:
            raise CharacteriseError(f"{cell.name}: a logic cell needs its timing arcs")
        entry.pins = logic_pins(cell, timing)
    else:
        entry.pins = constant_pins(cell)
    for state in states:
        entry.leakages.append(liberty.Leakage(state.power * liberty.LEAKAGE_SCALE, state.when))
    return entry


def constant_pins(cell):
    pins = []
    for pin, direction in cell.pins.items():
        if pin in cell.supplies:
            continue
        if direction != "OUTPUT" or pin not in cell.functions:
            raise CharacteriseError(f"{cell.name}: pin {pin} of a {cell.kind} cell must be an output with a function")
        pins.append(liberty.Pin(pin, "output", cell.functions[pin]))
    if cell.kind in ("decap", "physical") and pins:
        raise CharacteriseError(f"{cell.name}: a {cell.kind} cell has no signal pin")
    if cell.kind == "tie" and not pins:
        raise CharacteriseError(f"{cell.name}: a tie cell needs an output")
    return pins


def logic_pins(cell, timing):
    pins = []
    for pin, direction in cell.pins.items():
        if pin in cell.supplies:
            continue
        if direction == "INPUT":
            # capacitance is the mean of both edges, as in the kit's Liberty
            rise, fall = timing.capacitances[pin]
            pins.append(liberty.Pin(pin, "input", capacitance=(rise + fall) / 2,
                                    rise_capacitance=rise, fall_capacitance=fall,
                                    driver_waveform_rise=drivers.NAMES[True],
                                    driver_waveform_fall=drivers.NAMES[False]))
        elif direction == "OUTPUT":
            timings = timing.timings.get(pin, [])
            if not timings:
                raise CharacteriseError(f"{cell.name}: output {pin} has no arc")
            try:
                limit = arcs.max_capacitance(arcs.LOADS, arcs.worst_transitions(timings))
            except CharacteriseError as error:
                raise CharacteriseError(f"{cell.name}/{pin}: {error}") from None
            pins.append(liberty.Pin(pin, "output", cell.functions[pin], max_capacitance=limit,
                                    timings=timings, internal_powers=timing.powers[pin]))
        else:
            raise CharacteriseError(f"{cell.name}: signal pin {pin} is {direction}, which has no arcs here")
    return pins


def workers():
    """Cores this process may use, so that a run under taskset starts no more ngspice
    processes than it has cores."""
    return max(1, len(os.sched_getaffinity(0)))


def netlist_paths(cells, folder):
    paths = {cell.name: Path(folder, f"{cell.name}.spice") for cell in cells}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise CharacteriseError(f"no extracted netlist: {', '.join(missing)} (signoff extract writes them)")
    return paths


def characterise(corner, cells, netlists, out, work="build/characterise", jobs=None, name=library.NAME, drive=None):
    """Writes NAME_CORNER.lib for cells and returns its path; drive holds the corner's driver
    edges, which are built here if a logic cell needs them and none are given."""
    if not cells:
        raise CharacteriseError("no cells to characterise")
    paths = netlist_paths(cells, netlists)
    folder = Path(work, corner.name)
    shutil.rmtree(folder, ignore_errors=True)
    jobs = jobs or workers()

    # One ngspice process and run folder per cell, so that no figure depends on the number
    # of workers (cells sharing a deck moved leakage in the sixth digit)
    states = {}
    with concurrent.futures.ThreadPoolExecutor(max(1, min(jobs, len(cells)))) as pool:
        futures = [pool.submit(leakage.measure, [cell], paths, corner, folder / f"leakage_{cell.name}")
                   for cell in cells]
        for future in futures:
            states.update(future.result())

    logic = [cell for cell in cells if cell.kind == "logic"]
    view = liberty.Library(liberty_name(corner, name), corner.vdd, corner.temp, max_transition=arcs.MAX_TRANSITION)
    timing = {}
    if logic:
        drive = drive or drivers.build(corner, netlists, arcs.SLEWS, folder, jobs)
        timing = arcs.characterise(logic, paths, corner, folder, jobs, drive, states)
        view.templates = arcs.templates()
        view.waveforms = arcs.waveforms(drive)
        view.receiver_thresholds = {edge: list(points) for edge, points in liberty.RECEIVER_THRESHOLDS.items()}
    view.cells = [describe(cell, states[cell.name], timing.get(cell.name)) for cell in cells]
    return liberty.write(view, Path(out, f"{view.name}.lib"))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tidy_margins.characterise",
                                     description="Liberty views from ngspice runs on the extracted netlists")
    which = parser.add_mutually_exclusive_group(required=True)
    which.add_argument("--corner", help="a corner of the locked limits file")
    which.add_argument("--all", action="store_true", help="every locked corner")
    parser.add_argument("--set", action="append", choices=sorted(SETS),
                        help="the library's cells or the kit cells of the monitor chains, once or both "
                             "(default: the library's)")
    parser.add_argument("--cells", nargs="+", help="some cells of a single set (default: all)")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/characterise", help="run folders, one under it per set")
    parser.add_argument("--limits", default=str(corners.LIMITS))
    parser.add_argument("--jobs", type=int, default=workers())
    arguments = parser.parse_args(argv)

    sets = list(dict.fromkeys(arguments.set or [library.NAME]))
    try:
        if arguments.cells and len(sets) > 1:
            raise CharacteriseError("--cells names the cells of one set")
        chosen_cells = {name: [SETS[name][1](cell) for cell in (arguments.cells or list(SETS[name][0]))]
                        for name in sets}
        chosen = corners.load(arguments.limits) if arguments.all else [corners.find(arguments.corner, arguments.limits)]
        for corner in chosen:
            # Both sets take the same driver edges, built once a corner
            drive = None
            for name, cells in chosen_cells.items():
                start = time.monotonic()
                if drive is None and any(cell.kind == "logic" for cell in cells):
                    drive = drivers.build(corner, arguments.netlists, arcs.SLEWS,
                                          Path(arguments.work, "drivers", corner.name), arguments.jobs)
                path = characterise(corner, cells, arguments.netlists, arguments.out, Path(arguments.work, name),
                                    arguments.jobs, name, drive)
                print(f"wrote {path} ({len(cells)} cells, {time.monotonic() - start:.1f} s)")
    except (CharacteriseError, liberty.LibertyError, kit.KitError, KeyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0
