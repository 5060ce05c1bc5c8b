# ============================================================================
# test_monitor_segments.py    chain runs cut into overlapping segments
# ============================================================================

import bisect
import dataclasses
import math

import pytest

from tidy_margins.characterise import corners
from tidy_margins.monitor import chains, netlist, segments, study
from tests.conftest import EXTRACTED, ROOT, agree

CASES = ROOT / "tests" / "cases" / "monitor_study"
BLOCK = EXTRACTED / "monitor.spice"
NS    = 1e-9
VDD   = 1.2

TM_CHAIN    = chains.Chain("tm_nand3_1x", "tm", "tm_nand3_1", 2, "1x")
INV_CHAIN   = chains.Chain("inv_1x", "reference", "sg13g2_inv_1", 2, "1x")
LOADED      = chains.Chain("tm_nand3_6x", "tm", "tm_nand3_1", 20, "6x")
SEVEN       = chains.Chain("tm_nand3_1x", "tm", "tm_nand3_1", 7, "1x")

# Devices of two_chains.spice by instance
TM_OWNERS = {
    "tm_nand3_1x_buffer": "X0 X14 X28 X45",
    "tm_nand3_1x_m0_dut": "X2 X7 X16 X21 X31 X38",
    "tm_nand3_1x_m0_inv": "X9 X33",
    "tm_nand3_1x_m1_dut": "X10 X19 X26 X36 X46 X50",
    "tm_nand3_1x_m1_inv": "X22 X41",
    "tm_nand3_1x_tie0":   "X5 X13",
    "tm_nand3_1x_pulse":  "X3 X12 X17 X23 X29 X34 X39 X43 X48 X52",
}
INV_OWNERS = {
    "inv_1x_buffer": "X6 X20 X35 X49",
    "inv_1x_m0_dut": "X1 X24",
    "inv_1x_m0_inv": "X15 X40",
    "inv_1x_m1_dut": "X11 X42",
    "inv_1x_m1_inv": "X30 X53",
    "inv_1x_pulse":  "X8 X18 X27 X32 X37 X44 X47 X51 X54 X55",
}
OWNERS = [(TM_CHAIN, TM_OWNERS), (INV_CHAIN, INV_OWNERS)]
OWNER_NAMES = [chain.name for chain, _ in OWNERS]
COUPLING = {"Cw19", "Cw20", "Cw21", "Cw22"}


@pytest.fixture(scope="module")
def block():
    return netlist.read(CASES / "two_chains.spice")


def split(block, chain):
    return netlist.split(block, chain.input_port, chains.described_nets(chain), chains.own_outputs(chain))


def ranges(found):
    return [(segment.first, segment.end) for segment in found]

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("modules, size, expected", [
    (42, 8, [(0, 8), (7, 15), (14, 22), (21, 29), (28, 36), (35, 42)]),
    (32, 8, [(0, 8), (7, 15), (14, 22), (21, 29), (28, 32)]),
    (16, 8, [(0, 8), (7, 16)]),
    (17, 8, [(0, 8), (7, 15), (14, 17)]),
    (5,  3, [(0, 3), (2, 5)]),
    (10, 3, [(0, 3), (2, 5), (4, 7), (6, 10)]),
], ids=["42_at_8", "32_at_8", "one_left_joins", "two_left_stay", "5_at_3", "10_at_3"])
def test_plan_ranges(modules, size, expected):
    found = segments.plan(modules, size)
    assert ranges(found) == expected
    assert [segment.index for segment in found] == list(range(len(expected)))
    assert [segment.last for segment in found] == [False] * (len(expected) - 1) + [True]


@pytest.mark.parametrize("modules, size", [(2, 2), (32, 2), (42, 1)])
def test_plan_below_three_modules_fails(modules, size):
    with pytest.raises(segments.SegmentError):
        segments.plan(modules, size)


@pytest.mark.parametrize("modules, size", [(2, 3), (8, 8), (32, 32), (42, 42), (16, 15)])
def test_plan_of_the_whole_chain_is_one_segment(modules, size):
    assert segments.plan(modules, size) == [segments.Segment(0, 0, modules, True)]


def test_segment_owns_its_last_module_only_when_last():
    first, second = segments.plan(16, 8)
    assert [module for module in range(16) if first.owns(module)] == list(range(7))
    assert [module for module in range(16) if second.owns(module)] == list(range(7, 16))


@pytest.mark.parametrize("modules, size", [(42, 8), (32, 8), (17, 8), (20, 5), (10, 3), (8, 8)])
def test_every_module_is_owned_once(modules, size):
    found = segments.plan(modules, size)
    for module in range(modules):
        assert sum(segment.owns(module) for segment in found) == 1

# ----------------------------------------------------------------------------
# Devices of each instance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("chain, owners", OWNERS, ids=OWNER_NAMES)
def test_assign_puts_every_device_under_its_instance(block, chain, owners):
    part = split(block, chain)
    expected = {device: instance for instance, text in owners.items() for device in text.split()}
    assert set(owners) == {instance.name for instance in chains.chain_instances(chain)}
    assert segments.assign(chain, part) == expected
    assert set(expected) == {device.name for device in part.devices}


def test_assign_fails_on_a_device_of_no_instance(block):
    part = split(block, TM_CHAIN)
    stray = netlist.Device("X99", "sg13_lv_nmos", ("stray", "tm_nand3_1x_n1", "VSS", "VSS"), "w=1u l=0.13u")
    with pytest.raises(segments.SegmentError, match="X99"):
        segments.assign(TM_CHAIN, dataclasses.replace(part, devices=part.devices + [stray],
                                                      nets=part.nets | {"stray"}))


def test_assign_fails_on_a_device_of_two_instances(block):
    # Joins the inner stack nets of both devices under test
    part = split(block, TM_CHAIN)
    bridge = netlist.Device("X99", "sg13_lv_nmos", ("xtm_nand3_1x_m0_dut_stack1", "tm_nand3_1x_side0",
                                                    "xtm_nand3_1x_m1_dut_stack1", "VSS"), "w=1u l=0.13u")
    with pytest.raises(segments.SegmentError):
        segments.assign(TM_CHAIN, dataclasses.replace(part, devices=part.devices + [bridge]))

# ----------------------------------------------------------------------------
# Supplies and held nets
# ----------------------------------------------------------------------------

# Eight side inputs a tie, two a module
TIE_MODULES = {f"{LOADED.name}_tie{number}": set(range(4 * number, 4 * number + 4)) for number in range(5)}


def module_names(chain, module):
    stem = f"{chain.name}_m{module}"
    return f"{stem}_dut", [f"{stem}_inv", f"{stem}_load0", f"{stem}_load1"]


# At size 5 every overlap module (4, 8, 12, 16) is the first one that a tie serves
@pytest.mark.parametrize("size", [8, 5])
def test_module_supplies(size):
    found = segments.plan(LOADED.modules, size)
    places = [segments.supplies(LOADED, segment) for segment in found]
    for segment, place in zip(found, places):
        for module in range(LOADED.modules):
            dut, others = module_names(LOADED, module)
            if not segment.first <= module < segment.end:
                assert not {dut, *others} & set(place)
            elif module == segment.end - 1 and not segment.last:
                assert [place[name] for name in (dut, *others)] == [segments.OTHER] * 4
            else:
                assert place[dut] == netlist.DUT_SUPPLY
                assert [place[name] for name in others] == ["VDD"] * 3

    for earlier, later, place in zip(found, found[1:], places[1:]):
        assert later.first == earlier.end - 1
        assert place[module_names(LOADED, later.first)[0]] == netlist.DUT_SUPPLY


@pytest.mark.parametrize("size", [8, 5])
def test_each_tie_is_counted_in_one_segment(size):
    found = segments.plan(LOADED.modules, size)
    places = [segments.supplies(LOADED, segment) for segment in found]
    assert set(TIE_MODULES) == {instance.name for instance in chains.chain_instances(LOADED)
                                if instance.master == LOADED.tie[0]}
    for tie, served in TIE_MODULES.items():
        holding = [place for segment, place in zip(found, places)
                   if served & set(range(segment.first, segment.end))]
        assert sum(tie in place for place in places) == len(holding)
        assert [place[tie] for place in holding].count(netlist.DUT_SUPPLY) == 1
        assert all(place[tie] in (netlist.DUT_SUPPLY, segments.OTHER) for place in holding)
        owner = next(segment for segment in found if segment.owns(min(served)))
        assert places[owner.index][tie] == netlist.DUT_SUPPLY


def test_buffer_and_xor_segments():
    found = segments.plan(LOADED.modules, 8)
    for segment in found:
        place = segments.supplies(LOADED, segment)
        assert place.get(f"{LOADED.name}_buffer") == ("VDD" if segment.index == 0 else None)
        assert place.get(f"{LOADED.name}_pulse") == ("VDD" if segment.index == 0 or segment.last else None)


@pytest.mark.parametrize("start", study.LEVELS)
def test_held_nets(start):
    head, tail = LOADED.net(0), LOADED.net(LOADED.modules)
    first, middle, last = segments.plan(LOADED.modules, 8)
    assert segments.held(LOADED, first, start) == {tail: start}
    assert segments.held(LOADED, middle, start) == {head: 1 - start, tail: start}
    assert segments.held(LOADED, last, start) == {head: 1 - start}
    whole, = segments.plan(LOADED.modules, LOADED.modules)
    assert segments.held(LOADED, whole, start) == {}

# ----------------------------------------------------------------------------
# Segment decks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("chain, owners", OWNERS, ids=OWNER_NAMES)
@pytest.mark.parametrize("start", study.LEVELS)
def test_whole_chain_segment_is_the_chain_deck(block, chain, owners, start):
    part = split(block, chain)
    segment, = segments.plan(chain.modules, 3)
    lines, nets, holds = segments.segment_part(chain, segment, part, segments.assign(chain, part), start)
    assert lines == netlist.part_lines(part)
    assert nets == part.nets
    assert holds == {}

    words = {line.split()[0]: line.split() for line in lines}
    own = {device for instance, text in owners.items() if instance.endswith(("_dut", "_tie0"))
           for device in text.split()}
    for device in part.devices:
        supply = netlist.DUT_SUPPLY if device.name in own else "VDD"
        assert words[device.name][1:5] == [{"VSS": "0", "VDD": supply}.get(net, net) for net in device.nets]
    for name in COUPLING:
        assert words[name][2] == netlist.GROUND
    assert not any("VSS" in line for line in words.values())


def made_part(chain):
    """A part of two transistors for every instance input (a tie holds itself through an inner
    net), and {device: instance}."""
    devices, owner = [], {}
    outputs = (chains.OUTPUT, chains.HEAD[2], chains.PULSE[3], "L_HI", "L_LO")
    for instance in chains.chain_instances(chain):
        output = next(net for pin, net in instance.pins if pin in outputs)
        inputs = [net for pin, net in instance.pins if pin not in outputs]
        if inputs:
            channels = [(output, net, rail) for net in inputs for rail in netlist.SUPPLIES]
        else:
            hold = f"x{instance.name}_hold"
            channels = [(output, hold, "VDD"), (hold, hold, "VSS")]
        for drain, gate, rail in channels:
            name = f"X{len(devices)}"
            model = "sg13_lv_pmos" if rail == "VDD" else "sg13_lv_nmos"
            devices.append(netlist.Device(name, model, (drain, gate, rail, rail), "w=1u l=0.13u"))
            owner[name] = instance.name
    nets = {net for device in devices for net in device.nets} - set(netlist.SUPPLIES)
    return netlist.Part(devices, [], [], set(), nets, 0), owner


def seven(label):
    ports = {"in": SEVEN.input_port, "pulse": SEVEN.pulse_port}
    return label if label in ("VDD", "VSS", "0") else ports.get(label, f"{SEVEN.name}_{label}")


# Capacitors of the seven-module chain at size 3, segments [0, 3), [2, 5) and [4, 7), and the
# ends each segment writes; an end outside the segment goes to ground
CAPACITORS = {
    "Ca": ("y1", "n2"),
    "Cb": ("n1", "y5"),
    "Cc": ("VSS", "y3"),
    "Cd": ("VDD", "n4"),
    "Ce": ("side0", "side1"),
    "Cf": ("pulse", "in"),
}
WRITTEN = [
    {"Ca": ("y1", "n2"), "Cb": ("n1", "0"), "Ce": ("side0", "0"), "Cf": ("pulse", "in")},
    {"Ca": ("0", "n2"), "Cc": ("0", "y3"), "Cd": ("VDD", "n4"), "Ce": ("side0", "side1")},
    {"Cb": ("0", "y5"), "Cd": ("VDD", "n4"), "Ce": ("0", "side1"), "Cf": ("pulse", "0")},
]


@pytest.mark.parametrize("start", study.LEVELS)
def test_segments_ground_capacitors_to_nets_outside(start):
    part, owner = made_part(SEVEN)
    values = {name: (number + 1) * 1e-16 for number, name in enumerate(CAPACITORS)}
    part.capacitors = [netlist.Capacitor(name, seven(first), seven(second), values[name])
                       for name, (first, second) in CAPACITORS.items()]
    assert segments.assign(SEVEN, part) == owner
    found = segments.plan(SEVEN.modules, 3)
    assert ranges(found) == [(0, 3), (2, 5), (4, 7)]

    for segment, written in zip(found, WRITTEN):
        lines, nets, holds = segments.segment_part(SEVEN, segment, part, owner, start)
        words = {line.split()[0]: line.split() for line in lines}
        capacitors = {name: tuple(entry[1:3]) for name, entry in words.items() if name.startswith("C")}
        assert capacitors == {name: tuple(seven(end) for end in ends) for name, ends in written.items()}
        for name in capacitors:
            assert float(words[name][3]) == pytest.approx(values[name], rel=1e-6, abs=0)

        places = segments.supplies(SEVEN, segment)
        devices = [device for device in part.devices if owner[device.name] in places]
        assert {device.name for device in devices} == set(words) - set(capacitors)
        for device in devices:
            rename = {"VSS": "0", "VDD": places[owner[device.name]]}
            assert words[device.name][1:5] == [rename.get(net, net) for net in device.nets]
        assert holds == [{SEVEN.net(7): start}, {}, {SEVEN.net(0): 1 - start}][segment.index]
        assert set(holds) <= nets

# ----------------------------------------------------------------------------
# Driving source of a later segment
# ----------------------------------------------------------------------------

CREEP = 0.009        # share of VDD the output creeps before it leaves its level
RISE  = 0.3 * NS     # raised cosine to the other rail


def leaving_wave(start, step, begin=0.0, leave_at=0.5 * NS, end=1.5 * NS):
    """Columns time, input, output: the output creeps under 1% of VDD, then swings to the other rail."""
    def swing(when):
        if when < leave_at:
            return CREEP * VDD * (when - begin) / (leave_at - begin)
        if when < leave_at + RISE:
            share = (1 - math.cos(math.pi * (when - leave_at) / RISE)) / 2
            return CREEP * VDD + (1 - CREEP) * VDD * share
        return VDD

    time = [begin + number * step for number in range(int(round((end - begin) / step)) + 1)]
    output = [swing(when) for when in time]
    if start == 1:
        output = [VDD - value for value in output]
    return [time, [0.0] * len(time), output]


def pwl_points(lines):
    assert lines[0] == "Vin net 0 pwl("
    assert lines[-1].endswith(" )")
    words = " ".join(line.lstrip("+") for line in lines[1:]).replace(")", "").split()
    return [(float(when), float(value)) for when, value in zip(words[::2], words[1::2])]


def replay(points, at):
    times = [when for when, _ in points]
    index = bisect.bisect_right(times, at)
    if index == len(points):
        return points[-1][1]
    (before, low), (after, high) = points[index - 1], points[index]
    return low + (high - low) * (at - before) / (after - before)


def moved_at(wave, start):
    return next(when for when, value in zip(wave[0], wave[2]) if abs(value - start * VDD) > 0.01 * VDD)


@pytest.mark.parametrize("start", study.LEVELS)
@pytest.mark.parametrize("step", [1e-12, 7e-12, 20e-12], ids=["1ps", "7ps", "20ps"])
def test_driving_source_starts_before_the_edge(start, step):
    wave = leaving_wave(start, step)
    offset, lines = study.driven_by(wave, "net", start, VDD)
    assert offset == pytest.approx(moved_at(wave, start) - study.EDGE_AT, abs=1e-18)

    # The offset falls in the creep, where the output is linear in time
    first = pwl_points(lines)[0]
    creep = CREEP * VDD * offset / 0.5e-9
    assert first[0] == 0
    assert first[1] == pytest.approx(creep if start == 0 else VDD - creep, abs=1e-6)


@pytest.mark.parametrize("start", study.LEVELS)
@pytest.mark.parametrize("step", [1e-12, 7e-12, 20e-12], ids=["1ps", "7ps", "20ps"])
def test_driving_source_replays_within_the_thinning_limit(start, step):
    wave = leaving_wave(start, step)
    offset, lines = study.driven_by(wave, "net", start, VDD)
    points = pwl_points(lines)
    assert [when for when, _ in points] == sorted(when for when, _ in points)
    assert points[-1] == (pytest.approx(wave[0][-1] - offset, abs=1e-15), pytest.approx(wave[2][-1], abs=1e-6))

    # Print rounding of times and values adds some 3 uV where the swing is steepest
    worst = max(abs(replay(points, when - offset) - value)
                for when, value in zip(wave[0], wave[2]) if when >= offset)
    assert worst <= study.THIN * VDD + 1e-5
    assert len(points) < len([when for when in wave[0] if when >= offset]) / 2


def test_driving_source_starts_no_earlier_than_the_run():
    wave = leaving_wave(0, 5e-12, begin=0.2 * NS, leave_at=0.22 * NS)
    assert moved_at(wave, 0) - study.EDGE_AT < 0.2 * NS
    offset, lines = study.driven_by(wave, "net", 0, VDD)
    assert offset == 0.2 * NS
    assert pwl_points(lines)[0] == (0.0, pytest.approx(0.0, abs=1e-9))


@pytest.mark.parametrize("start", study.LEVELS)
def test_driving_wave_that_never_leaves_its_level_fails(start):
    time = [number * 10e-12 for number in range(100)]
    away = [0.0] * 50 + [0.0099 * VDD] * 50
    with pytest.raises(study.StudyError):
        study.driven_by([time, away, [abs(start * VDD - value) for value in away]], "net", start, VDD)

    away = [0.0] * 50 + [0.0101 * VDD] * 50
    offset, _ = study.driven_by([time, away, [abs(start * VDD - value) for value in away]], "net", start, VDD)
    assert offset == pytest.approx(time[50] - study.EDGE_AT, rel=1e-6, abs=0)

# ----------------------------------------------------------------------------
# Figures of a segment run and of the joined chain
# ----------------------------------------------------------------------------

# Input crosses 50% at 0.15 ns, output at 0.35 ns; the switching current is a triangle of
# 100 uA peak over 0.15 to 0.35 ns (10 fC) on a leakage that goes linearly between its
# start and end levels while the chain switches
SWITCHED = 0.5 * 0.2 * NS * 100e-6
UP       = [0, 0, 0, VDD, VDD, VDD, VDD, VDD]          # crosses at 0.175 ns
DOWN     = [VDD, VDD, VDD, VDD, VDD, VDD, VDD, 0]      # crosses at 0.625 ns
BOTH     = [0, 0, 0, VDD, VDD, VDD, VDD, 0]
FLAT     = [0] * 8
COLUMNS  = {"up": UP, "down": DOWN, "both": BOTH, "flat": FLAT}
PULSES   = {"up": (1,), "down": (-1,), "both": (1, -1)}
CROSSING = {"up": (0.175,), "down": (0.625,), "both": (0.175, 0.625)}


def run_wave(start, xor, leak_start=0.0, leak_end=0.0):
    time    = [when * NS for when in (0, 0.1, 0.15, 0.2, 0.25, 0.35, 0.4, 0.85)]
    source  = [0, 0, VDD / 2, VDD, VDD, VDD, VDD, VDD]
    output  = [0, 0, 0, 0, 0, VDD / 2, VDD, VDD]
    shares  = [0, 0, 0, 0.25, 0.5, 1, 1, 1]
    spike   = [0, 0, 0, 50e-6, 100e-6, 0, 0, 0]
    supply  = [leak_start + (leak_end - leak_start) * share + 0.8 * extra for share, extra in zip(shares, spike)]
    own     = [0.2 * extra for extra in spike]
    if start == 1:
        source = [VDD - value for value in source]
        output = [VDD - value for value in output]
    return [time, source, output, list(xor), supply, own]


@pytest.mark.parametrize("start", study.LEVELS)
@pytest.mark.parametrize("name", PULSES)
def test_run_figures_with_the_expected_xor_crossings(start, name):
    run = study.run_figures(run_wave(start, COLUMNS[name]), start, VDD, 0.0, 0.0, PULSES[name])
    assert run.pulse_at == pytest.approx(tuple(when * NS for when in CROSSING[name]))
    assert run.input_at == pytest.approx(0.15 * NS, rel=1e-6, abs=0)
    assert run.output_at == pytest.approx(0.35 * NS, rel=1e-6, abs=0)
    assert run.charge == pytest.approx(SWITCHED, rel=1e-9, abs=0)
    assert run.duration == pytest.approx(0.85 * NS, rel=1e-6, abs=0)


# A segment without the XOR writes its output in the XOR's column
@pytest.mark.parametrize("start", study.LEVELS)
@pytest.mark.parametrize("column", ["both", "flat", "output"])
def test_run_figures_without_xor_crossings_leave_the_column_alone(start, column):
    wave = run_wave(start, FLAT)
    wave[3] = list(wave[2]) if column == "output" else list(COLUMNS[column])
    assert study.run_figures(wave, start, VDD, 0.0, 0.0, ()).pulse_at == ()


@pytest.mark.parametrize("start", study.LEVELS)
@pytest.mark.parametrize("expected, column", [(expected, column) for expected in PULSES for column in COLUMNS
                                              if column != expected])
def test_run_figures_with_other_xor_crossings_fail(start, expected, column):
    with pytest.raises(study.StudyError):
        study.run_figures(run_wave(start, COLUMNS[column]), start, VDD, 0.0, 0.0, PULSES[expected])


FIRST_RUN = study.Run(0.15 * NS, 0.9 * NS, (0.175 * NS,), 2e-15, 1.2 * NS)
LAST_RUN  = study.Run(0.12 * NS, 0.7 * NS, (0.74 * NS,), 3e-15, 1.1 * NS)
OFFSETS   = [0.0, 0.75 * NS]


def test_joined_edge_takes_each_run_at_its_offset():
    found = study.joined([FIRST_RUN, LAST_RUN], OFFSETS)
    assert found.delay == pytest.approx(0.75 * NS + 0.7 * NS - 0.15 * NS, rel=1e-6, abs=0)
    assert found.pulse == pytest.approx(0.75 * NS + 0.74 * NS - 0.175 * NS, rel=1e-6, abs=0)
    assert found.charge == pytest.approx(5e-15, rel=1e-6, abs=0)
    assert found.duration == pytest.approx(2.3 * NS, rel=1e-6, abs=0)


def test_joined_edge_with_a_first_offset():
    found = study.joined([FIRST_RUN, LAST_RUN], [0.1 * NS, 0.85 * NS])
    assert found.delay == pytest.approx(0.75 * NS + 0.7 * NS - 0.15 * NS, rel=1e-6, abs=0)
    assert found.pulse == pytest.approx(0.75 * NS + 0.74 * NS - 0.175 * NS, rel=1e-6, abs=0)


@pytest.mark.parametrize("first, last", [((), (0.74 * NS,)), ((0.175 * NS,), ()),
                                         ((0.175 * NS, 0.3 * NS), (0.74 * NS,))],
                         ids=["no_up", "no_down", "three"])
def test_joined_edge_without_two_xor_crossings_fails(first, last):
    runs = [dataclasses.replace(FIRST_RUN, pulse_at=first), dataclasses.replace(LAST_RUN, pulse_at=last)]
    with pytest.raises(study.StudyError):
        study.joined(runs, OFFSETS)


def test_pulse_crossings_of_each_segment():
    first, middle, last = segments.plan(LOADED.modules, 8)
    assert study.pulse_crossings(first) == (1,)
    assert study.pulse_crossings(middle) == ()
    assert study.pulse_crossings(last) == (-1,)
    whole, = segments.plan(LOADED.modules, LOADED.modules)
    assert study.pulse_crossings(whole) == (1, -1)


# Leakage (A) of each segment's operating point with the input at level 0 and 1
SEGMENT_LEAKAGE = [(1e-6, 3e-6), (2e-6, 5e-6)]


def leakage_text(whole):
    return f"leak_vdd = {0.8 * whole!r}\nleak_dut = {0.2 * whole!r}\n"


def test_joined_result_of_two_segments():
    first, last = segments.plan(10, 8)
    offset = 0.3 * NS
    sequences = {}
    for start in study.LEVELS:
        sequences[start] = [
            (segment, at, leakage_text(leakage[start]), run_wave(start, xor, leakage[start], leakage[1 - start]))
            for segment, at, xor, leakage in ((first, 0.0, UP, SEGMENT_LEAKAGE[0]),
                                              (last, offset, DOWN, SEGMENT_LEAKAGE[1]))]
    leak = {0: (10e-12, 100e-12), 1: (20e-12, 200e-12)}
    found = study.joined_result(SEVEN, leak, sequences, VDD)

    assert found.chain == SEVEN.name
    assert found.leak_own == {0: 10e-12, 1: 20e-12}
    assert found.leak_whole == {0: 100e-12, 1: 200e-12}
    for name in ("rise", "fall"):
        assert found.edges[name].delay == pytest.approx(offset + 0.35 * NS - 0.15 * NS, rel=1e-6, abs=0)
        assert found.edges[name].pulse == pytest.approx(offset + 0.625 * NS - 0.175 * NS, rel=1e-6, abs=0)
        assert found.edges[name].charge == pytest.approx(2 * SWITCHED, rel=1e-9, abs=0)
        assert found.edges[name].duration == pytest.approx(1.7 * NS, rel=1e-6, abs=0)
    assert found.energy == pytest.approx(VDD * 4 * SWITCHED, rel=1e-9, abs=0)

# ----------------------------------------------------------------------------
# Segmented against whole chain on the extracted block
# ----------------------------------------------------------------------------

DELAY_AGREEMENT  = 0.002
ENERGY_AGREEMENT = 0.005


@pytest.fixture(scope="module")
def inverter_runs(tmp_path_factory):
    if not BLOCK.is_file():
        pytest.fail(f"{BLOCK} is missing: run make monitor-extract")
    block = netlist.read(BLOCK)
    corner = corners.find("typ_1p20V_25C", study.LIMITS)
    chain = next(chain for chain in chains.CHAINS if chain.name == "inv_1x")
    found = {}
    for name, size in (("segments", study.SEGMENT), ("whole", None)):
        folder = tmp_path_factory.mktemp(name)
        header = study.header_file(corner, folder)
        result, = study.simulate(block, header, corner.vdd, folder, [chain], jobs=2, size=size)
        runs = sorted(path.name for path in (folder / chain.name / "rise").glob("segment*"))
        found[name] = result, runs
    return found


def test_segmented_run_is_cut_as_planned(inverter_runs):
    count = len(segments.plan(32, study.SEGMENT))
    assert inverter_runs["segments"][1] == [f"segment{number}" for number in range(count)]
    assert inverter_runs["whole"][1] == ["segment0"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("figure", ["delay", "pulse"])
def test_segmented_timing_agrees_with_the_whole_chain(inverter_runs, edge, figure):
    whole = getattr(inverter_runs["whole"][0].edges[edge], figure)
    cut = getattr(inverter_runs["segments"][0].edges[edge], figure)
    assert agree(whole, cut, DELAY_AGREEMENT), f"{edge} {figure}: {cut:.6g} s in segments, {whole:.6g} s whole"


def test_segmented_energy_agrees_with_the_whole_chain(inverter_runs):
    whole, cut = (inverter_runs[name][0].energy for name in ("whole", "segments"))
    assert agree(whole, cut, ENERGY_AGREEMENT), f"{cut:.6g} J in segments, {whole:.6g} J whole"
