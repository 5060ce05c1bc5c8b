# ============================================================================
# study.py    chain delay, leakage and energy on the extracted block
# ============================================================================

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tidy_margins import kit
from tidy_margins.characterise import CharacteriseError, corners, liberty
from tidy_margins.characterise.spice import FAILURE, RESULT
from tidy_margins.monitor import chains, compare, netlist, predict, segments
from tidy_margins.monitor.chains import described_nets, levels, own_outputs

ROOT   = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "monitor.limits.toml"

# Input edge and run length
EDGE_AT  = 0.1e-9    # s, input leaves its level
RAMP     = 0.1e-9    # s, 0 to 100%
STEP     = 10e-12    # s, print step of the transient
SETTLE   = 0.5e-9    # s, after the chain output crosses 50%
TIME_CAP = 1e-9      # s per module, simulated time before a run is called stuck
SETTLED  = 0.1       # share of the swing the output may still lack at the end
TIMEOUT  = 3600      # s, one ngspice run
SEGMENT  = 8         # modules a run, the last one shared with the next run
THIN     = 0.002     # share of VDD that a driving waveform may stray between kept points

LEVELS = (0, 1)
EDGES  = {0: "rise", 1: "fall"}      # the edge that leaves each start level
FAMILIES = {"nand3": ("tm_nand3", "kit_nand3"), "nor3": ("tm_nor3", "kit_nor3")}


class StudyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def supply_lines(vdd):
    return [f"Vvdd VDD 0 {vdd:g}",
            f"Vdut {netlist.DUT_SUPPLY} 0 {vdd:g}",
            f"Vother {segments.OTHER} 0 {vdd:g}"]


def leakage_lines():
    """Operating point and the current of the two counted supplies."""
    return ["op",
            "let leak_vdd = -i(vvdd)",
            "let leak_dut = -i(vdut)",
            "print leak_vdd > results.txt",
            "print leak_dut >> results.txt"]


def ramp(net, start, vdd):
    end = 1 - start
    return (f"Vin {net} 0 pwl(0 {start * vdd:g} {EDGE_AT:g} {start * vdd:g} "
            f"{EDGE_AT + RAMP:g} {end * vdd:g})")


def deck(chain, start, vdd, header, part_file):
    """Operating point of a whole chain with its input held at start."""
    lines = [f"* chain {chain.name}, input held {chains.LEVELS[start]}",
             f".include {header}",
             f".include {part_file}",
             "",
             *supply_lines(vdd),
             f"Vin {chain.input_port} 0 {start * vdd:g}",
             ""]
    lines += [f".nodeset v({net})={level * vdd:g}" for net, level in sorted(levels(chain, start).items())
              if net != chain.input_port]
    # KLU, because the default solver under gmin stepping left a node 49 uV off its
    # rail in a four-module case and read 100 times the leakage
    lines += ["", ".options klu", ".control", *leakage_lines(), ".endc", ".end", ""]
    return "\n".join(lines)


def segment_deck(chain, segment, start, vdd, header, part_file, source, holds, nets):
    """Operating point and one input edge of a segment, until its output has crossed and settled."""
    into, out = segments.input_net(chain, segment), segments.output_net(chain, segment)
    xor = chain.pulse_port if chain.pulse_port in nets else out
    stop = EDGE_AT + RAMP + TIME_CAP * (segment.end - segment.first)
    named = levels(chain, start)
    if segment.index > 0:
        named[chain.net(0)] = 1 - start
        named[chain.pulse_port] = 1
    nodesets = {net: level for net, level in named.items() if net in nets and net != into and net not in holds}
    title = f"chain {chain.name}, input {EDGES[start]}, modules {segment.first} to {segment.end - 1}"
    # A segment without the XOR writes its output in the XOR's column
    return edge_deck(title, header, part_file, vdd, source, holds, nodesets, out, 1 - start, stop,
                     [into, out, xor], f"tran {STEP:g} {stop:g}")


def edge_deck(title, header, part_file, vdd, source, holds, nodesets, out, end, stop, probes, transient):
    """Operating point and one input edge of a chain's part, until net out has passed 50% on
    its way to level end and SETTLE more has run; wave.txt holds the probed nets' voltages
    and the two counted supplies' currents."""
    lines = [f"* {title}",
             f".include {header}",
             f".include {part_file}",
             "",
             *supply_lines(vdd),
             *source,
             *(f"Vhold_{net} {net} 0 {level * vdd:g}" for net, level in sorted(holds.items())),
             ""]
    lines += [f".nodeset v({net})={level * vdd:g}" for net, level in sorted(nodesets.items())]
    lines += ["",
              ".options klu",
              ".control",
              *leakage_lines(),
              f"stop when v({out}) {'>' if end else '<'} {vdd / 2:g}",
              transient,
              f"let settle_end = time[length(time) - 1] + {SETTLE:g}",
              "delete all",
              "set settle_at = \"$&settle_end\"",
              "stop when time > $settle_at",
              "resume",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=10",
              "let supply = -i(vvdd)",
              "let own = -i(vdut)",
              f"wrdata wave.txt {' '.join(f'v({net})' for net in probes)} supply own",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def driven_by(wave, net, start, vdd):
    """(offset in the earlier run's time, source lines) of a segment input that replays
    the earlier run's output from just before it leaves its level."""
    time, values = wave[0], wave[2]
    level = start * vdd
    moved = next((index for index, value in enumerate(values) if abs(value - level) > 0.01 * vdd), None)
    if moved is None:
        raise StudyError(f"{net} never leaves its level in the run that drives it")
    offset = max(time[0], time[moved] - EDGE_AT)
    begin = next(index for index, when in enumerate(time) if when > offset)
    share = (offset - time[begin - 1]) / (time[begin] - time[begin - 1])
    points = [(0.0, values[begin - 1] + share * (values[begin] - values[begin - 1]))]

    # Points are dropped while one line from the last kept point still passes within THIN
    # of each of them; the slopes of such lines narrow to [low, high] point by point
    previous, low, high = None, -math.inf, math.inf
    for index in range(begin, len(time)):
        when, value = time[index] - offset, values[index]
        if previous is not None and not low <= (value - points[-1][1]) / (when - points[-1][0]) <= high:
            points.append(previous)
            low, high = -math.inf, math.inf
        if when <= points[-1][0]:
            continue
        span = when - points[-1][0]
        low = max(low, (value - THIN * vdd - points[-1][1]) / span)
        high = min(high, (value + THIN * vdd - points[-1][1]) / span)
        previous = (when, value)
    if previous is not None and points[-1] != previous:
        points.append(previous)
    pairs = [f"{when:.6e} {value:.6f}" for when, value in points]
    lines = [f"Vin {net} 0 pwl("] + [f"+ {' '.join(pairs[index:index + 6])}" for index in range(0, len(pairs), 6)]
    lines[-1] += " )"
    return offset, lines


def run_deck(folder, text, init, transient=True, timeout=TIMEOUT):
    """Runs one deck with one thread, its start-up file from folder init; returns the results
    text and, after a transient, the wave text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    outputs = ("results.txt", "wave.txt") if transient else ("results.txt",)
    for name in ("results.txt", "wave.txt"):
        (folder / name).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(Path(init).resolve()))
    try:
        with (folder / "run.log").open("w") as log:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                  stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError as error:
        raise StudyError(f"ngspice can't be started: {error}") from error
    except subprocess.TimeoutExpired:
        raise StudyError(f"ngspice ran past {timeout} s in {folder}") from None
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise StudyError(f"ngspice exited with {done.returncode} in {folder}")
    failure = FAILURE.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0]
        raise StudyError(f"ngspice reported {line.strip()!r} in {folder}")
    for name in outputs:
        if not (folder / name).is_file():
            raise StudyError(f"ngspice wrote no {name} in {folder}")
    return tuple((folder / name).read_text() for name in outputs)

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

WAVE_COLUMNS = 6     # time, input, output, pulse, VDD current, own supply current


def read_wave(text):
    rows = []
    lines = text.strip().splitlines()
    if len(lines) < 3:
        raise StudyError("waveform holds fewer than two points")
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != WAVE_COLUMNS:
            raise StudyError(f"waveform line {number} has {len(words)} columns, not {WAVE_COLUMNS}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise StudyError(f"waveform line {number} is not numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise StudyError(f"waveform line {number} is not finite")
        if rows and row[0] < rows[-1][0]:
            raise StudyError(f"waveform line {number} goes back in time")
        rows.append(row)
    return [list(column) for column in zip(*rows)]


def crossings(time, values, level):
    """(time, sense) of every crossing of level, linear between points; sense +1 rising."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            found.append((time[index - 1] + share * (time[index] - time[index - 1]), 1 if after >= 0 else -1))
    return found


def charge(time, current, start=None, end=None):
    """Trapezoidal integral of current between two times (the whole record by default)."""
    start = time[0] if start is None else start
    end = time[-1] if end is None else end
    total = 0.0
    for index in range(1, len(time)):
        low, high = max(time[index - 1], start), min(time[index], end)
        if high <= low:
            continue
        span = time[index] - time[index - 1]
        at = [current[index - 1] + (current[index] - current[index - 1]) * (point - time[index - 1]) / span
              for point in (low, high)]
        total += (at[0] + at[1]) / 2 * (high - low)
    return total


@dataclass(frozen=True)
class Edge:
    delay: float         # s, input 50% to output 50%
    pulse: float         # s, XOR output width at 50%
    charge: float        # C, both supplies, leakage removed
    duration: float      # s, simulated


@dataclass(frozen=True)
class Run:
    """Crossing times (s, in the run's own time) and switching charge of one run."""
    input_at: float
    output_at: float
    pulse_at: tuple      # XOR output crossings of 50%
    charge: float        # C, both counted supplies, leakage removed
    duration: float


def run_figures(wave, start, vdd, leak_start, leak_end, pulse=(1, -1)):
    """Crossings and charge of one run that leaves level start; pulse is the XOR's
    expected crossings in the run (up, down, both or none)."""
    time, source, output, xor, supply, own = wave
    sense = 1 if start == 0 else -1
    half = vdd / 2

    into = [when for when, way in crossings(time, source, half) if way == sense]
    out = [when for when, way in crossings(time, output, half) if way == sense]
    if len(into) != 1 or len(out) != 1:
        raise StudyError(f"{len(into)} input and {len(out)} output crossings of 50%, not one each")
    if out[0] <= into[0]:
        raise StudyError("the output crosses before the input")
    if time[-1] - out[0] < SETTLE * 0.99:
        raise StudyError(f"run ends {time[-1] - out[0]:.3g} s after the output crossed, not {SETTLE:g}")
    if abs(output[-1] - (1 - start) * vdd) > SETTLED * vdd:
        raise StudyError(f"output ends at {output[-1]:.3g} V, short of its rail")

    pulse_edges = crossings(time, xor, half) if pulse else []
    if tuple(way for _, way in pulse_edges) != tuple(pulse):
        raise StudyError(f"XOR output crosses 50% as {[way for _, way in pulse_edges]}, not {list(pulse)}")

    # Leakage at the start level before the input edge, at the mean of both while
    # the chain switches, at the end level after the output edge
    total = [first + second for first, second in zip(supply, own)]
    leakage = (leak_start * (into[0] - time[0]) + (leak_start + leak_end) / 2 * (out[0] - into[0])
               + leak_end * (time[-1] - out[0]))
    return Run(into[0], out[0], tuple(when for when, _ in pulse_edges), charge(time, total) - leakage,
               time[-1] - time[0])


def joined(runs, offsets):
    """Edge of a chain from its segments' runs, each run starting at its offset (s) in chain time."""
    first, last = runs[0], runs[-1]
    start_at, end_at = offsets[0] + first.input_at, offsets[-1] + last.output_at
    pulse = [offset + when for run, offset in zip(runs, offsets) for when in run.pulse_at]
    if len(pulse) != 2:
        raise StudyError(f"the segments hold {len(pulse)} XOR crossings, not two")
    return Edge(end_at - start_at, pulse[1] - pulse[0], sum(run.charge for run in runs),
                sum(run.duration for run in runs))


def read_leakage(text):
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = RESULT.fullmatch(line.strip())
        if not match:
            raise StudyError(f"results line {line!r} not understood")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise StudyError(f"results line {line!r} is not a number") from None
    if set(values) != {"leak_vdd", "leak_dut"}:
        raise StudyError(f"results hold {sorted(values)}, not leak_vdd and leak_dut")
    if not all(math.isfinite(value) for value in values.values()):
        raise StudyError("a leakage is not finite")
    return values["leak_dut"], values["leak_vdd"] + values["leak_dut"]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class ChainResult:
    chain: str
    edges: dict          # rise, fall: Edge
    leak_own: dict       # input level: A on the own supply
    leak_whole: dict     # input level: A of the whole chain
    energy: float        # J per input pulse


def greatest_ratio(pairs):
    """Greatest of numerator / denominator, and where: pairs are (label, numerator, denominator)."""
    if not pairs:
        raise StudyError("no pair to take a ratio of")
    found = None
    for label, numerator, denominator in pairs:
        if not (denominator > 0 and numerator >= 0):
            raise StudyError(f"{label}: can't take {numerator:g} over {denominator:g}")
        ratio = numerator / denominator
        if found is None or ratio > found[0]:
            found = (ratio, label)
    return found


def ratios(results):
    """Locked figures: tm over kit, of the same load, greatest over loads (and levels)."""
    by_name = {result.chain: result for result in results}
    figures = {}
    for kind, (ours, theirs) in FAMILIES.items():
        leak, energy = [], []
        for load in chains.LOADS:
            try:
                own, kit = by_name[f"{ours}_{load}"], by_name[f"{theirs}_{load}"]
            except KeyError as error:
                raise StudyError(f"no result for chain {error}") from None
            for level in LEVELS:
                leak.append((f"{load} input {chains.LEVELS[level]}", own.leak_own[level], kit.leak_own[level]))
            energy.append((load, own.energy, kit.energy))
        figures[f"{kind}_leak_ratio"] = greatest_ratio(leak)
        figures[f"{kind}_energy_ratio"] = greatest_ratio(energy)
    return figures


def chain_figures(result):
    """Figures of one chain as name: value, in ps, pA and fJ."""
    found = {}
    for name, item in result.edges.items():
        found[f"{result.chain}_{name}_delay_ps"] = item.delay * 1e12
        found[f"{result.chain}_{name}_pulse_ps"] = item.pulse * 1e12
    for level in LEVELS:
        found[f"{result.chain}_leak_own_{chains.LEVELS[level]}_pa"] = result.leak_own[level] * 1e12
        found[f"{result.chain}_leak_{chains.LEVELS[level]}_pa"] = result.leak_whole[level] * 1e12
    found[f"{result.chain}_energy_fj"] = result.energy * 1e15
    return found


def table(results):
    head = ("chain", "rise ps", "fall ps", "pulse r ps", "pulse f ps", "own lo pA", "own hi pA",
            "chain lo pA", "chain hi pA", "energy fJ")
    rows = [head]
    for result in results:
        rows.append((result.chain,
                     *(f"{result.edges[name].delay * 1e12:.2f}" for name in ("rise", "fall")),
                     *(f"{result.edges[name].pulse * 1e12:.2f}" for name in ("rise", "fall")),
                     *(f"{result.leak_own[level] * 1e12:.2f}" for level in LEVELS),
                     *(f"{result.leak_whole[level] * 1e12:.1f}" for level in LEVELS),
                     f"{result.energy * 1e15:.2f}"))
    return compare.aligned(rows)

# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def workers():
    return max(1, len(os.sched_getaffinity(0)))


def prepare(block, selected, folder, touching=None):
    """Writes each selected chain's part of the block and the start-up file; returns
    {chain name: (part, part file)}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(corners.spiceinit_lines()) + "\n")
    touching = touching or netlist.index(block)
    parts = {}
    for chain in selected:
        part = netlist.split(block, chain.input_port, described_nets(chain), own_outputs(chain), touching)
        if chain.pulse_port not in part.nets:
            raise StudyError(f"{chain.name}: the group of its input does not reach {chain.pulse_port}")
        path = folder / chain.name / "chain.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* {chain.name}: {len(part.devices)} devices, {len(part.capacitors)} capacitors, "
                        f"{part.grounded} grounded\n" + "\n".join(netlist.part_lines(part)) + "\n")
        parts[chain.name] = (part, path.resolve())
    return parts


def operating_point(block, chain, start, header, vdd, folder):
    """DC leakage (own supply, whole chain) of one chain with its input held at start."""
    folder = Path(folder)
    _, path = prepare(block, [chain], folder)[chain.name]
    text = deck(chain, start, vdd, Path(header).resolve(), path)
    results, = run_deck(folder / chain.name / f"dc_{chains.LEVELS[start]}", text, folder, transient=False)
    return read_leakage(results)


def edge_runs(chain, part, owner, start, vdd, header, folder, size):
    """Runs every segment of one input edge in turn; returns [(segment, offset, results, wave)]."""
    done, offset, driving = [], 0.0, None
    for segment in segments.plan(chain.modules, size):
        lines, nets, holds = segments.segment_part(chain, segment, part, owner, start)
        into = segments.input_net(chain, segment)
        if driving is None:
            source = [ramp(into, start, vdd)]
        else:
            shift, source = driven_by(driving, into, start, vdd)
            offset += shift
        where = folder / chain.name / EDGES[start] / f"segment{segment.index}"
        where.mkdir(parents=True, exist_ok=True)
        (where / "part.spice").write_text("\n".join(lines) + "\n")
        text = segment_deck(chain, segment, start, vdd, header, (where / "part.spice").resolve(),
                            source, holds, nets)
        results, wave = run_deck(where, text, folder)
        driving = read_wave(wave)
        done.append((segment, offset, results, driving))
    return done


def pulse_crossings(segment):
    return ((1,) if segment.index == 0 else ()) + ((-1,) if segment.last else ())


def joined_result(chain, leak, sequences, vdd):
    """ChainResult from whole-chain operating points and each edge's segment runs."""
    edges = {}
    for start in LEVELS:
        runs, offsets = [], []
        for (segment, offset, results, wave), other in zip(sequences[start], sequences[1 - start]):
            _, leak_start = read_leakage(results)
            _, leak_end = read_leakage(other[2])
            runs.append(run_figures(wave, start, vdd, leak_start, leak_end, pulse_crossings(segment)))
            offsets.append(offset)
        edges[EDGES[start]] = joined(runs, offsets)
    energy = vdd * sum(item.charge for item in edges.values())
    return ChainResult(chain.name, edges, {level: leak[level][0] for level in LEVELS},
                       {level: leak[level][1] for level in LEVELS}, energy)


def simulate(block, header, vdd, folder, selected=None, jobs=None, size=SEGMENT):
    """Every selected chain from both input levels, in segments of size modules
    (None: whole); returns ChainResults in chain order."""
    folder = Path(folder)
    selected = selected or chains.CHAINS
    header = Path(header).resolve()
    parts = prepare(block, selected, folder)
    owners = {chain.name: segments.assign(chain, parts[chain.name][0]) for chain in selected}

    # Longest chains first, so the last runs to finish are short ones
    order = sorted(selected, key=lambda chain: -chain.modules * (1 + len(chains.LOADS[chain.load])))
    tasks = [("edge", chain, start) for chain in order for start in LEVELS]
    tasks += [("dc", chain, start) for chain in order for start in LEVELS]

    def one(task):
        kind, chain, start = task
        part, path = parts[chain.name]
        if kind == "dc":
            text = deck(chain, start, vdd, header, path)
            results, = run_deck(folder / chain.name / f"dc_{chains.LEVELS[start]}", text, folder,
                                transient=False)
            return task, read_leakage(results)
        return task, edge_runs(chain, part, owners[chain.name], start, vdd, header, folder,
                               size or chain.modules)

    outcomes = {}
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        for task, outcome in pool.map(one, tasks):
            outcomes[task[0], task[1].name, task[2]] = outcome
    return [joined_result(chain, {level: outcomes["dc", chain.name, level] for level in LEVELS},
                          {level: outcomes["edge", chain.name, level] for level in LEVELS}, vdd)
            for chain in selected]


def report(results):
    """Lines that the bench prints: locked figures, every chain's figures, the table."""
    lines = []
    for name, (value, where) in ratios(results).items():
        lines.append(f"{name} = {value:.6g}")
        lines.append(f"# {name} is greatest at {where}")
    for result in results:
        lines += [f"{name} = {value:.6g}" for name, value in chain_figures(result).items()]
    return lines + table(results)


def predicted(block, selected, results, sources, extracted="build/extracted"):
    """Lines of the Liberty prediction of every selected chain against its simulated delay."""
    found = compare.predict_chains(block, selected, sources, compare.input_slew(RAMP), extracted)
    simulated = {(result.chain, edge): item.delay for result in results for edge, item in result.edges.items()}
    return compare.report(found, simulated, compare.miss_limit(LIMITS), complete=len(selected) == len(chains.CHAINS))


def header_file(corner, folder):
    """Model setup of a corner for runs outside signoff."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text("\n".join(corners.model_lines(corner)) + "\n")
    return path


def corner_lines(block, selected, corner, header, vdd, folder, arguments):
    """Everything the bench prints for one corner; the Liberty files are read before any run."""
    sources = predict.sources(corner, arguments.libs)
    results = simulate(block, header, vdd, folder, selected, arguments.jobs, None if arguments.whole else SEGMENT)
    lines = report(results) if not arguments.chain else table(results)
    return lines + predicted(block, selected, results, sources, arguments.extracted)


def main(argv=None):
    parser = argparse.ArgumentParser(description="chain delay, leakage and energy of the extracted monitor block, "
                                                 "and chain delay predicted from Liberty")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--signoff-corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="the corner whose Liberty the prediction reads, inside signoff")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/chains"))
    parser.add_argument("--corner", action="append",
                        help="a corner of the monitor limits, run with the kit's models (outside signoff)")
    parser.add_argument("--chain", action="append", help="only these chains")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--whole", action="store_true", help="each chain in one run, not in segments")
    parser.add_argument("--libs", default="build/lib", help="folder of the characterised Liberty files")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the cells' extracted netlists")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.netlist:
            raise StudyError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        block = netlist.read(arguments.netlist)
        selected = [chain for chain in chains.CHAINS if not arguments.chain or chain.name in arguments.chain]
        if arguments.chain and len(selected) != len(set(arguments.chain)):
            raise StudyError(f"no chain among {arguments.chain}")

        if arguments.corner:
            for name in arguments.corner:
                corner = corners.find(name, LIMITS)
                folder = Path(arguments.out) / corner.name
                header = header_file(corner, folder)
                lines = corner_lines(block, selected, corner.name, header, corner.vdd, folder, arguments)
                (folder / "chains.txt").write_text("\n".join(lines) + "\n")
                print(f"## {corner.name}")
                print("\n".join(lines))
        else:
            if not arguments.header or arguments.vdd is None or not arguments.signoff_corner:
                raise StudyError("no header, supply or corner: give --header, --vdd and --signoff-corner, "
                                 "or run inside signoff")
            corner = corners.find(arguments.signoff_corner, LIMITS)
            print("\n".join(corner_lines(block, selected, corner.name, arguments.header, arguments.vdd,
                                         arguments.out, arguments)))
    except (StudyError, netlist.NetlistError, segments.SegmentError, CharacteriseError, predict.PredictError,
            liberty.LibertyError, kit.KitError, OSError) as error:
        print(f"chains: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
