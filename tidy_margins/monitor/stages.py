# ============================================================================
# stages.py    stage bench: chain edge and load against the table's
# ============================================================================

import argparse
import bisect
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tidy_margins import kit
from tidy_margins.characterise import CharacteriseError, corners, liberty, spice
from tidy_margins.monitor import chains, compare, netlist, predict, segments, study

CORNER    = "typ_1p20V_25C"
REFERENCE = ("inv_1x", "inv_3x", "inv_6x")
FOLDER    = "stages"             # under the chain study's folder
RESULTS   = "stages.txt"
JOBS      = 2

# A 1X stage switches in about 15 ps, so every run takes at most 1 ps a step
# and the crossings are read between points no further apart
STEP  = 1e-12        # s
AFTER = 3            # modules of the chain run past the measured one

LOW, HALF, HIGH = 0.2, 0.5, 0.8

KINDS    = {"dut": "device stage", "inv": "module inverter"}
DRIVERS  = {"recorded": "recorded edge", "table": "table edge"}
LOADINGS = {"real": "real receivers", "linear": "linear capacitors"}

# Copies of a stage on one input: real receivers, wire plus C1, wire plus C2
COPIES = ("real", "delay", "slew")


class StageError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Table's driver edge
# ----------------------------------------------------------------------------

def driver_waveform(model, cell, pin, edge):
    """The normalized_driver_waveform that a cell pin names for a rising or falling input."""
    attribute = f"driver_waveform_{edge}"
    try:
        name = getattr(cell.pin(pin), attribute) or getattr(cell, attribute)
        if name is None:
            raise StageError(f"{model.name}: {cell.name}/{pin} names no {attribute}")
        return model.waveform(name)
    except liberty.LibertyError as error:
        raise StageError(f"{model.name}: {error}") from None


def driver_times(waveform, slew):
    """Times (ns) of a driver waveform at a slew (ns), linear between the two rows that
    bracket it. A slew outside the rows is refused, since the shape of an edge faster or
    slower than any the library holds is not known."""
    slews = waveform.slews
    if not slews[0] <= slew <= slews[-1]:
        raise StageError(f"driver waveform {waveform.name}: slew {slew * 1e3:.4g} ps lies outside its rows "
                         f"{slews[0] * 1e3:g} ps to {slews[-1] * 1e3:g} ps")
    if len(slews) == 1:
        return list(waveform.times[0])
    index = min(bisect.bisect_right(slews, slew) - 1, len(slews) - 2)
    share = (slew - slews[index]) / (slews[index + 1] - slews[index])
    return [low + share * (high - low) for low, high in zip(waveform.times[index], waveform.times[index + 1])]


def progress_time(times, voltages, share):
    """Time (ns) at which an edge reaches a share of its swing, linear between points."""
    index = min(bisect.bisect_left(voltages, share), len(voltages) - 1)
    if voltages[index] == share or index == 0:
        return times[index]
    part = (share - voltages[index - 1]) / (voltages[index] - voltages[index - 1])
    return times[index - 1] + part * (times[index] - times[index - 1])


def table_source(net, waveform, slew, edge, half_at, vdd):
    """PWL source of the table's driver edge at a slew (ns), its 50% point at half_at (s).
    A normalized voltage is the progress of the edge, so a falling edge is at VDD * (1 - v)."""
    times = driver_times(waveform, slew)
    shift = half_at - progress_time(times, waveform.voltages, HALF) * 1e-9
    if shift <= 0:
        raise StageError(f"driver waveform {waveform.name} at {slew * 1e3:.4g} ps would start before the run")
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    points = [(0.0, start)]
    points += [(shift + time * 1e-9, start + (end - start) * share) for time, share in zip(times, waveform.voltages)]
    pairs = [f"{when:.6e} {value:.6f}" for when, value in points]
    lines = [f"Vtable {net} 0 pwl("] + [f"+ {' '.join(pairs[index:index + 6])}" for index in range(0, len(pairs), 6)]
    lines[-1] += " )"
    return lines

# ----------------------------------------------------------------------------
# Edges of a waveform
# ----------------------------------------------------------------------------

SENSE = {"rise": 1, "fall": -1}


def crossing(time, values, level, edge, what):
    """The one time at which a waveform passes level on an edge."""
    found = [when for when, way in study.crossings(time, values, level) if way == SENSE[edge]]
    if len(found) != 1:
        raise StageError(f"{what} passes {level:.4g} V {len(found)} times on its {edge} edge, not once")
    return found[0]


def slew_of(time, values, edge, vdd, what):
    """20% to 80% time (s) of an edge."""
    low, high = (crossing(time, values, share * vdd, edge, what) for share in (LOW, HIGH))
    found = (high - low) * SENSE[edge]
    if not found > 0:
        raise StageError(f"{what} passes 20% and 80% out of order on its {edge} edge")
    return found


@dataclass(frozen=True)
class Measured:
    delay: float         # s, input 50% to output 50%
    slew: float          # s, output 20% to 80%
    input_slew: float    # s


def measure(time, into, out, edges, vdd, what):
    """Delay and slews of a stage whose input and output take edges (input edge, output edge)."""
    edge, out_edge = edges
    start = crossing(time, into, HALF * vdd, edge, f"{what} input")
    delay = crossing(time, out, HALF * vdd, out_edge, f"{what} output") - start
    if not delay > 0:
        raise StageError(f"{what}: the output passes 50% before the input")
    return Measured(delay, slew_of(time, out, out_edge, vdd, f"{what} output"),
                    slew_of(time, into, edge, vdd, f"{what} input"))

# ----------------------------------------------------------------------------
# Chain run of the measured module
# ----------------------------------------------------------------------------

def probes(chain, module):
    """Nets of a module that the chain run writes: device input, device output, module output."""
    return chain.net(module), chain.device_output(module), chain.net(module + 1)


def chain_segment(chain, module):
    """The chain from its input port to a few modules past module."""
    if not 0 <= module < chain.modules:
        raise StageError(f"{chain.name}: no module {module} among its {chain.modules}")
    end = min(module + AFTER, chain.modules)
    return segments.Segment(0, 0, end, end == chain.modules)


def chain_deck(chain, segment, module, start, vdd, header, part_file, holds, nets):
    """Operating point and one input edge of the run, until the module output has crossed and settled."""
    into, watched = segments.input_net(chain, segment), probes(chain, module)
    named = chains.levels(chain, start)
    stop = study.EDGE_AT + study.RAMP + study.TIME_CAP * (module + 1 - segment.first)
    nodesets = {net: level for net, level in named.items() if net in nets and net != into and net not in holds}
    return study.edge_deck(f"chain {chain.name}, input {study.EDGES[start]}, nets of module {module}", header,
                           part_file, vdd, [study.ramp(into, start, vdd)], holds, nodesets, watched[-1],
                           1 - named[watched[-1]], stop, watched, f"tran {STEP:g} {stop:g} 0 {STEP:g}")


@dataclass(frozen=True)
class Recording:
    """The chain run's waveforms (s, V) of a module's three nets for one input edge."""
    chain: chains.Chain
    module: int
    start: int
    time: list
    waves: dict          # net: values

    def stage(self, net, out, edges, vdd):
        return measure(self.time, self.waves[net], self.waves[out], edges, vdd,
                       f"{self.chain.name} {study.EDGES[self.start]} run, {net} to {out},")


def read_recording(text, chain, module, start):
    try:
        time, *columns = study.read_wave(text)
    except study.StudyError as error:
        raise StageError(f"{chain.name} {study.EDGES[start]} run: {error}") from None
    return Recording(chain, module, start, time, dict(zip(probes(chain, module), columns)))


def record(part, chain, module, start, vdd, header, folder, init):
    """Runs the chain's part of the block with its input leaving level start."""
    segment = chain_segment(chain, module)
    lines, nets, holds = segments.segment_part(chain, segment, part, segments.assign(chain, part), start)
    missing = [net for net in probes(chain, module) if net not in nets]
    if missing:
        raise StageError(f"{chain.name}: the run holds no net {', '.join(missing)}")
    where = Path(folder)
    where.mkdir(parents=True, exist_ok=True)
    (where / "part.spice").write_text("\n".join(lines) + "\n")
    text = chain_deck(chain, segment, module, start, vdd, Path(header).resolve(), (where / "part.spice").resolve(),
                      holds, nets)
    _, wave = study.run_deck(where, text, init)
    return read_recording(wave, chain, module, start)

# ----------------------------------------------------------------------------
# Stage bench
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Receiver:
    stage: predict.Stage     # the receiving arc, from its pin on the stage output
    load: float              # pF on its own output


@dataclass(frozen=True)
class Bench:
    """One stage of a chain edge with its chain figures and the loads of the bench."""
    chain: str
    kind: str
    stage: predict.Stage
    edges: tuple             # (input edge, output edge)
    chain_figures: Measured
    receivers: tuple         # Receiver
    wire: float              # pF
    delay_load: float        # pF, wire plus C1
    slew_load: float         # pF, wire plus C2
    waveform: object         # DriverWaveform of the input edge


def module_stage(description, kind, module):
    name = f"{description.chain.name}_m{module}_{kind}"
    found = [stage for stage in description.stages if stage.instance == name]
    if len(found) != 1:
        raise StageError(f"{description.chain.name}: no stage {name}")
    return found[0]


def level_edge(level):
    return "rise" if level == 0 else "fall"


def setup(description, sources, wires, kind, recording, vdd):
    """The bench of one stage of the recorded module: its edges, its chain figures and its loads."""
    stage = module_stage(description, kind, recording.module)
    model, cell = sources.model("library", stage.cell)
    edge = level_edge(chains.levels(description.chain, recording.start)[stage.into])
    out_edge = predict.output_edge(predict.arc(model, cell, stage), edge)
    found = recording.stage(stage.into, stage.out, (edge, out_edge), vdd)

    receivers = []
    for load in description.loads.get(stage.out, ()):
        receiver = predict.receiver_stage(description, load, stage.out, out_edge)
        receiver_model, receiver_cell = sources.model("effective", receiver.cell)
        timing = predict.arc(receiver_model, receiver_cell, receiver)
        receivers.append(Receiver(receiver, predict.receiver_output_load(description, sources, wires, receiver,
                                                                         timing, out_edge)))
    wire = wires.get(stage.out)
    if wire is None or wire < 0:
        raise StageError(f"{description.chain.name}: {stage.out} has a negative wire capacitance or none")
    slew = found.slew * 1e9
    loads = [predict.receiver_load(description, sources, wires, stage.out, out_edge, slew, segment)
             for segment in (predict.DELAY_SEGMENT, predict.SLEW_SEGMENT)]
    return Bench(description.chain.name, kind, stage, (edge, out_edge), found, tuple(receivers), wire, *loads,
                 driver_waveform(model, cell, stage.pin, edge))


class Cells:
    """Port order of each cell's extracted netlist (build/extracted/CELL.spice)."""

    def __init__(self, folder):
        self.folder, self.ports = Path(folder), {}

    def path(self, cell):
        return (self.folder / f"{cell}.spice").resolve()

    def line(self, name, cell, pins):
        """Instance line of a cell with its pins on nets; VDD and VSS on the supplies."""
        if cell not in self.ports:
            try:
                self.ports[cell] = spice.subckt_ports(self.path(cell), cell)
            except CharacteriseError as error:
                raise StageError(str(error)) from None
        nets = dict(pins, VDD="VDD", VSS=netlist.GROUND)
        missing = [port for port in self.ports[cell] if port not in nets]
        if missing:
            raise StageError(f"{self.path(cell)}: no net for port {', '.join(missing)} of {cell}")
        return f"X{name} {' '.join(nets[port] for port in self.ports[cell])} {cell}"


HOLD = {0: "hold_lo", 1: "hold_hi"}


def side_pins(stage):
    return {pin: HOLD[level] for pin, level in stage.sides}


def bench_deck(bench, driver, source, span, vdd, header, cells):
    """One input edge on three copies of the stage: real receivers, wire plus C1, wire plus C2."""
    stage, (edge, out_edge) = bench.stage, bench.edges
    into = f"in_{driver}"
    start = 0 if edge == "rise" else 1
    out_start = 0 if out_edge == "rise" else 1
    masters = sorted({stage.cell} | {receiver.stage.cell for receiver in bench.receivers})
    lines = [f"* stage bench {bench.chain} {stage.instance}, input {edge}, {DRIVERS[driver]}",
             f".include {header}",
             *(f".include {cells.path(cell)}" for cell in masters),
             "",
             *study.supply_lines(vdd),
             *(f"V{net} {net} 0 {level * vdd:g}" for level, net in HOLD.items()),
             *source,
             ""]
    nodesets = {into: start}
    for copy in COPIES:
        out = f"out_{copy}"
        nodesets[out] = out_start
        lines.append(cells.line(f"stage_{copy}", stage.cell, {stage.pin: into, stage.output: out,
                                                             **side_pins(stage)}))
        if copy == "real":
            for number, receiver in enumerate(bench.receivers):
                own = f"receiver{number}_out"
                lines.append(cells.line(f"receiver{number}", receiver.stage.cell,
                                        {receiver.stage.pin: out, receiver.stage.output: own,
                                         **side_pins(receiver.stage)}))
                lines.append(f"Creceiver{number} {own} 0 {receiver.load * 1e-12:.6g}")
            lines.append(f"Cwire {out} 0 {bench.wire * 1e-12:.6g}")
        else:
            load = bench.delay_load if copy == "delay" else bench.slew_load
            lines.append(f"C{copy} {out} 0 {load * 1e-12:.6g}")
    lines += [""] + [f".nodeset v({net})={level * vdd:g}" for net, level in nodesets.items()]
    # run_deck expects a results file, so the operating point is printed as in the study's decks
    lines += ["",
              ".options klu",
              ".control",
              *study.leakage_lines(),
              f"tran {STEP:g} {span:g} 0 {STEP:g}",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=10",
              "let supply = -i(vvdd)",
              f"wrdata wave.txt v({into}) {' '.join(f'v(out_{copy})' for copy in COPIES)} supply",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def sources_of(bench, recording, vdd):
    """{driver: (source lines, run length s)}: the recorded edge replayed from just before it
    leaves its level, and the table's edge at the recorded slew with its 50% point at the
    recorded 50% point."""
    edge = bench.edges[0]
    start = 0 if edge == "rise" else 1
    time, values = recording.time, recording.waves[bench.stage.into]
    offset, recorded = study.driven_by([time, None, values], "in_recorded", start, vdd)
    half_at = crossing(time, values, HALF * vdd, edge, f"{bench.chain} {bench.stage.into}") - offset
    table = table_source("in_table", bench.waveform, bench.chain_figures.input_slew * 1e9, edge, half_at, vdd)
    span = time[-1] - offset
    return {"recorded": (recorded, span), "table": (table, span)}


def run_bench(bench, drives, vdd, header, folder, init, cells):
    """{(driver, copy): Measured} of every copy of the stage; drives holds each driver's
    (source lines, run length s)."""
    found = {}
    for driver, (source, span) in drives.items():
        where = Path(folder) / driver
        text = bench_deck(bench, driver, source, span, vdd, Path(header).resolve(), cells)
        _, wave = study.run_deck(where, text, init)
        try:
            time, into, *outs, _ = study.read_wave(wave)
        except study.StudyError as error:
            raise StageError(f"{where}: {error}") from None
        for copy, out in zip(COPIES, outs):
            found[driver, copy] = measure(time, into, out, bench.edges, vdd,
                                          f"{bench.chain} {bench.stage.instance} {DRIVERS[driver]}, {copy} copy,")
    return found


@dataclass(frozen=True)
class StageResult:
    bench: Bench
    cases: dict              # (driver, loading): (delay s, slew s)


def cases(measured):
    """Delay and slew of every case: the linear load takes its delay from the C1 copy and
    its slew from the C2 copy."""
    found = {}
    for driver in DRIVERS:
        found[driver, "real"] = (measured[driver, "real"].delay, measured[driver, "real"].slew)
        found[driver, "linear"] = (measured[driver, "delay"].delay, measured[driver, "slew"].slew)
    return found

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figure(chain, kind, edge, *rest):
    return "_".join((chain, kind, edge, *rest))


def result_figures(result):
    """Figures of one stage as name: value, in ps, fF and %."""
    bench = result.bench
    key = (bench.chain, bench.kind, bench.edges[0])
    chain_delay, chain_slew = bench.chain_figures.delay, bench.chain_figures.slew
    found = {figure(*key, "chain_delay_ps"): chain_delay * 1e12,
             figure(*key, "chain_slew_ps"):  chain_slew * 1e12,
             figure(*key, "input_slew_ps"):  bench.chain_figures.input_slew * 1e12,
             figure(*key, "c1_ff"):          (bench.delay_load - bench.wire) * 1e3,
             figure(*key, "c2_ff"):          (bench.slew_load - bench.wire) * 1e3,
             figure(*key, "wire_ff"):        bench.wire * 1e3}
    for (driver, loading), (delay, slew) in result.cases.items():
        found[figure(*key, driver, loading, "delay_ps")] = delay * 1e12
        found[figure(*key, driver, loading, "slew_ps")] = slew * 1e12
        found[figure(*key, driver, loading, "delay_error_pct")] = predict.error_pct(delay, chain_delay)
        found[figure(*key, driver, loading, "slew_error_pct")] = predict.error_pct(slew, chain_slew)
    return found


def table(results):
    rows = [("chain", "stage", "input", "chain ps", "chain slew ps", "case", "delay ps", "error %", "slew ps",
             "error %")]
    for result in results:
        bench = result.bench
        for (driver, loading), (delay, slew) in result.cases.items():
            rows.append((bench.chain, KINDS[bench.kind], bench.edges[0],
                         f"{bench.chain_figures.delay * 1e12:.2f}", f"{bench.chain_figures.slew * 1e12:.2f}",
                         f"{DRIVERS[driver]}, {LOADINGS[loading]}",
                         f"{delay * 1e12:.2f}", f"{predict.error_pct(delay, bench.chain_figures.delay):+.2f}",
                         f"{slew * 1e12:.2f}", f"{predict.error_pct(slew, bench.chain_figures.slew):+.2f}"))
    return compare.aligned(rows)


def report(results):
    lines = [f"{name} = {value:.6g}" for result in results for name, value in result_figures(result).items()]
    return lines + table(results)

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def middle(chain):
    return chain.modules // 2


def prepared(block, selected, sources, extracted):
    """Description and wire capacitances of each chain, and each stage's driver edge
    checked, all before any run."""
    totals = predict.capacitance_index(block)
    own = predict.OwnCapacitance(extracted)
    found = {}
    for chain in selected:
        description = predict.describe(chain)
        wires = predict.wire_capacitances(description, totals, own)
        for kind in KINDS:
            stage = module_stage(description, kind, middle(chain))
            model, cell = sources.model("library", stage.cell)
            for edge in predict.EDGES:
                driver_waveform(model, cell, stage.pin, edge)
        found[chain.name] = (description, wires)
    return found


def simulate(block, selected, sources, corner, folder, extracted="build/extracted", jobs=JOBS):
    """StageResult of both stages of every selected chain's middle module, both input edges."""
    folder = Path(folder)
    context = prepared(block, selected, sources, extracted)
    header = study.header_file(corner, folder)
    parts = study.prepare(block, selected, folder)
    cells = Cells(extracted)

    def chain_run(task):
        chain, start = task
        return task, record(parts[chain.name][0], chain, middle(chain), start, corner.vdd, header,
                            folder / chain.name / study.EDGES[start] / "chain", folder)

    def bench_run(task):
        chain, start, kind, recording = task
        description, wires = context[chain.name]
        bench = setup(description, sources, wires, kind, recording, corner.vdd)
        where = folder / chain.name / study.EDGES[start] / kind
        drives = sources_of(bench, recording, corner.vdd)
        return StageResult(bench, cases(run_bench(bench, drives, corner.vdd, header, where, folder, cells)))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        recordings = dict(pool.map(chain_run, [(chain, start) for chain in selected for start in study.LEVELS]))
        tasks = [(chain, start, kind, recordings[chain, start])
                 for chain in selected for kind in KINDS for start in study.LEVELS]
        return list(pool.map(bench_run, tasks))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tidy_margins.monitor.stages",
                                     description="stage bench: one module of each reference inverter chain, "
                                                 "driven by its chain edge or the table's and loaded by its "
                                                 "receivers or by linear capacitors")
    parser.add_argument("--netlist", help="the extracted block")
    parser.add_argument("--out", default=f"build/chains/{FOLDER}")
    parser.add_argument("--chain", action="append", help=f"only these of {', '.join(REFERENCE)}")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--libs", default="build/lib", help="folder of the characterised Liberty files")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the cells' extracted netlists")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.netlist:
            raise StageError("no netlist: give --netlist")
        names = arguments.chain or list(REFERENCE)
        unknown = sorted(set(names) - set(REFERENCE))
        if unknown:
            raise StageError(f"{', '.join(unknown)} is not among {', '.join(REFERENCE)}")
        selected = [chain for chain in chains.CHAINS if chain.name in names]
        if len(selected) != len(set(names)):
            raise StageError(f"no chain among {names} in the block's description")
        block = netlist.read(arguments.netlist)
        corner = corners.find(CORNER, study.LIMITS)
        sources = predict.sources(corner.name, arguments.libs)
        out = Path(arguments.out)
        lines = report(simulate(block, selected, sources, corner, out, arguments.extracted, arguments.jobs))
        (out / RESULTS).write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
    except (StageError, study.StudyError, netlist.NetlistError, segments.SegmentError, CharacteriseError,
            predict.PredictError, liberty.LibertyError, kit.KitError, OSError) as error:
        print(f"stages: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
