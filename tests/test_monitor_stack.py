# ============================================================================
# test_monitor_stack.py    chain leakage from DC, not the transient
# ============================================================================

import os
import subprocess
from dataclasses import dataclass

import pytest

from tidy_margins.characterise import corners
from tidy_margins.monitor import chains, netlist, study
from tests.conftest import ROOT, agree

CASES  = ROOT / "tests" / "cases" / "monitor_stack"
CHAIN  = chains.Chain("kit_nand3_1x", "kit", "sg13g2_nand3_1", 4, "1x")
CORNER = "typ_1p20V_25C"
LOW    = 0

# Held falling edge (s)
EDGE_AT = 1e-9
RAMP    = 0.1e-9
HOLD    = 20e-9
STEP    = 10e-12
READ_AT = 5e-9       # after the edge

AGREEMENT = 0.02     # study leakage against the reference operating point, relative
EXCESS    = 3.0      # bottom-driven supply current after the edge over DC, at least
SETTLED   = 0.10     # top-driven supply current after the edge against DC, relative
RAIL      = 0.05     # share of the supply the chain output may still hold when read

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def sources(header, part, vdd, input_source):
    return [f".include {header}",
            f".include {part}",
            "",
            f"Vvdd VDD 0 {vdd:g}",
            f"Vdut {netlist.DUT_SUPPLY} 0 {vdd:g}",
            f"Vin {CHAIN.input_port} 0 {input_source}",
            ""]


def held_low_deck(header, part, vdd):
    # Without the study's nodesets the operating point needs gmin stepping, after which
    # Sparse 1.3 leaves the own supply 28.7 nA off (0.26 nA is right), so this one uses KLU.
    lines = [f"* chain {CHAIN.name}, input held low"]
    lines += sources(header, part, vdd, "0")
    lines += [".options klu",
              ".control",
              "op",
              "let leak_vdd = -i(vvdd)",
              "let leak_dut = -i(vdut)",
              "print leak_vdd > results.txt",
              "print leak_dut >> results.txt",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def held_edge_deck(header, part, vdd):
    # Trapezoidal integration rings in the supply current at the nA level long after
    # the chain has settled, so the held edge runs with Gear.
    source = f"pwl(0 {vdd:g} {EDGE_AT:g} {vdd:g} {EDGE_AT + RAMP:g} 0)"
    tail = CHAIN.net(CHAIN.modules)
    lines = [f"* chain {CHAIN.name}, input falls and is held low"]
    lines += sources(header, part, vdd, source)
    lines += [".options klu method=gear",
              ".control",
              f"tran {STEP:g} {EDGE_AT + HOLD:g}",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=10",
              "let supply = -i(vvdd)",
              "let own = -i(vdut)",
              f"wrdata wave.txt v({CHAIN.input_port}) v({tail}) v({CHAIN.pulse_port}) supply own",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def ngspice(folder, text, init, output):
    """Runs a deck on one thread with the study's start-up file; returns the text of output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(init.resolve()))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and (folder / output).is_file(), f"ngspice failed in {folder}:\n{log[-2000:]}"
    return (folder / output).read_text()


def value_at(time, values, when):
    for index in range(1, len(time)):
        if time[index] >= when:
            share = (when - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise AssertionError(f"the run ends at {time[-1]:g} s, before {when:g} s")

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Measured:
    study: study.ChainResult
    dc: float            # A, both supplies, input held low
    current: float       # A, both supplies, READ_AT after the held edge
    output: float        # V, chain output at the same time
    vdd: float


def measure(case, folder):
    corner = corners.find(CORNER, study.LIMITS)
    header = study.header_file(corner, folder).resolve()
    block = netlist.read(CASES / f"{case}.spice")
    [result] = study.simulate(block, header, corner.vdd, folder, selected=[CHAIN], jobs=1)
    part = (folder / CHAIN.name / "chain.spice").resolve()

    results = ngspice(folder / "held_low", held_low_deck(header, part, corner.vdd), folder, "results.txt")
    _, dc = study.read_leakage(results)

    wave = ngspice(folder / "held_edge", held_edge_deck(header, part, corner.vdd), folder, "wave.txt")
    time, _, output, _, supply, own = study.read_wave(wave)
    total = [first + second for first, second in zip(supply, own)]
    when = EDGE_AT + READ_AT
    return Measured(result, dc, value_at(time, total, when), value_at(time, output, when), corner.vdd)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    found = {}

    def get(case):
        if case not in found:
            found[case] = measure(case, tmp_path_factory.mktemp(case))
        return found[case]
    return get

# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["bottom_driven", "top_driven"])
def test_study_leakage_is_the_operating_point(measured, case):
    found = measured(case)
    assert agree(found.dc, found.study.leak_whole[LOW], AGREEMENT), \
        f"study {found.study.leak_whole[LOW]:.4g} A, operating point {found.dc:.4g} A"


def test_bottom_driven_stack_still_charges_after_the_edge(measured):
    found = measured("bottom_driven")
    assert found.output < RAIL * found.vdd, f"chain output at {found.output:.3g} V when read"
    assert found.current >= EXCESS * found.dc, \
        f"{found.current:.4g} A {READ_AT:g} s after the edge, {found.dc:.4g} A at DC"


def test_top_driven_stack_is_at_its_leakage_after_the_edge(measured):
    found = measured("top_driven")
    assert found.output < RAIL * found.vdd, f"chain output at {found.output:.3g} V when read"
    assert agree(found.dc, found.current, SETTLED), \
        f"{found.current:.4g} A {READ_AT:g} s after the edge, {found.dc:.4g} A at DC"
