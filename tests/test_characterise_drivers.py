# ============================================================================
# test_characterise_drivers.py    driver edges of sg13g2_inv_1
# ============================================================================

import pytest

from tidy_margins.characterise import CharacteriseError, arcs, corners, drivers, liberty, spice
from tests.conftest import ROOT, extracted, locked_corner

FAST = locked_corner("ff")
TYPICAL = locked_corner("tt")


@pytest.fixture(scope="module")
def fast(tmp_path_factory):
    netlist = extracted(drivers.DRIVER)
    return drivers.build(FAST, netlist.parent, arcs.SLEWS, tmp_path_factory.mktemp("fast"))


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    netlist = extracted(drivers.DRIVER)
    return drivers.build(TYPICAL, netlist.parent, arcs.SLEWS, tmp_path_factory.mktemp("typical"))


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

def test_stored_slew_and_half_are_exact(fast):
    for rising in (True, False):
        for slew in arcs.SLEWS:
            shape = fast.shape(slew, rising)
            assert shape.slew == pytest.approx(slew, rel=1e-12, abs=0)
            assert shape.times[0] == 0 and shape.at(0.2) < shape.half < shape.at(0.8)


def test_a_shape_that_turns_back_is_refused():
    times = [0.001 * number for number in range(len(drivers.VOLTAGES))]
    times[5], times[6] = times[6], times[5]
    with pytest.raises(CharacteriseError, match="do not increase"):
        drivers.Shape(tuple(times))
    with pytest.raises(CharacteriseError, match="times for"):
        drivers.Shape((0.0, 0.001))
    with pytest.raises(CharacteriseError, match="start at 0"):
        drivers.Shape(tuple(0.001 * (number + 1) for number in range(len(drivers.VOLTAGES))))


# ----------------------------------------------------------------------------
# Both ends of the slew axis
# ----------------------------------------------------------------------------

def test_top_index_at_fast_takes_a_load_past_the_table(fast):
    for rising in (True, False):
        top = fast.edge(arcs.SLEWS[-1], rising)
        assert top.load > arcs.LOADS[-1]
        assert abs(top.measured / top.slew - 1) <= drivers.NEAR


def test_unloaded_edge_at_fast(fast):
    # 6.5 ps rising at fast, as the design review found
    assert fast.unloaded[True] == pytest.approx(0.0065, rel=0.05)
    assert fast.edge(arcs.SLEWS[0], True).load > 0


def test_index_below_the_unloaded_edge_takes_its_shape_scaled(fast, tmp_path):
    netlist = extracted(drivers.DRIVER)
    below = fast.unloaded[True] * 0.99
    above = fast.unloaded[True] * 1.05
    (low, high), unloaded = drivers.search((below, above), netlist, FAST, tmp_path, True)
    assert unloaded == pytest.approx(fast.unloaded[True], rel=1e-6)
    assert low.load == 0.0 and low.measured == unloaded
    ratio = below / unloaded
    probe = drivers.run([(0.0, drivers.FIRST)], netlist, FAST, tmp_path / "again", True)[0]
    assert low.shape.times == pytest.approx([time * ratio for time in probe.times], rel=1e-9)
    assert high.load > 0


def test_missing_driver_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match=f"no driver netlist .*{drivers.DRIVER}"):
        drivers.build(TYPICAL, tmp_path, arcs.SLEWS, tmp_path / "work")


# ----------------------------------------------------------------------------
# Load search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tried", [
    [(0.0, 0.01), (0.1, 0.21), (0.05, 0.12)],
    [(0.05, 0.12), (0.1, 0.21), (0.0, 0.01)],
])
def test_guess_uses_the_two_nearest_tries_in_either_order(tried):
    # 0.15 ns lies between the tries at 0.12 and 0.21 ns: 0.05 + 0.03 / 0.09 * 0.05 pF
    assert drivers.guess(tried, 0.15) == pytest.approx(0.05 + 0.05 / 3)


def test_guess_refuses_a_slew_that_does_not_grow():
    with pytest.raises(CharacteriseError, match="does not grow"):
        drivers.guess([(0.0, 0.02), (0.1, 0.02)], 0.05)


def test_guess_never_goes_below_no_load():
    assert drivers.guess([(0.0, 0.01), (0.1, 0.21)], 0.005) == 0.0


# ----------------------------------------------------------------------------
# Second opinion: the stored shape against a direct run of its driver and load
# ----------------------------------------------------------------------------

def test_stored_shape_against_a_direct_run(typical, tmp_path):
    slew = 0.1
    edge = typical.edge(slew, True)
    vdd = TYPICAL.vdd

    # Two inverters from their extracted netlist, the first driven by a 31 ps ramp, written out here
    netlist = extracted(drivers.DRIVER)
    ports = spice.subckt_ports(netlist, drivers.DRIVER)
    def inverter(name, output, source):
        nodes = {"Y": output, "A": source, "VDD": "vdd", "VSS": "0"}
        return f"{name} {' '.join(nodes[port] for port in ports)} {drivers.DRIVER}"
    circuit = [f"vdd vdd 0 {vdd:g}", f"vin in 0 pwl(0 0 50p 0 81p {vdd:g})",
               inverter("x1", "mid", "in"), inverter("x2", "out", "mid"), f"c1 out 0 {edge.load:.6g}p"]

    # Back to the unscaled edge, whose first point is the last pass through 0.5% of the swing
    scale = edge.measured / slew
    control = ["tran 0.5p 3n 0 0.5p", f"meas tran origin when v(out)={0.005 * vdd:g} rise=last"]
    names = []
    for number, time in enumerate(edge.shape.times):
        control += [f"let at{number} = origin + {time * scale * 1e-9:.6e}",
                    f"meas tran v{number} find v(out) at=$&at{number}"]
        names.append(f"v{number}")
    control.append(f"print {' '.join(names)} >> {spice.RESULTS}")
    values = spice.run(tmp_path / "direct", "second opinion on a driver edge", TYPICAL, [netlist], circuit,
                       control, names)

    shares = [values[name] / vdd for name in names]
    assert all(b > a for a, b in zip(shares, shares[1:]))
    for share, stored in zip(shares, drivers.VOLTAGES):
        assert share == pytest.approx(stored, abs=0.01)


# ----------------------------------------------------------------------------
# Libraries
# ----------------------------------------------------------------------------

LIBRARIES = [ROOT / "lib" / f"tidy_margins_{corner.name}.lib" for corner in corners.load()]
LIBRARIES += [ROOT / "build" / "lib" / f"kit_{corner.name}.lib" for corner in corners.load()]


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.name)
def test_every_library_names_its_driver_edges_on_every_input(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make lib")
    view = liberty.read(path)
    for rising, name in drivers.NAMES.items():
        waveform = view.waveform(name)
        assert (waveform.slews, waveform.voltages) == (list(arcs.SLEWS), list(drivers.VOLTAGES))
    inputs = [pin for cell in view.cells for pin in cell.pins if pin.direction == "input"]
    assert inputs
    assert all((pin.driver_waveform_rise, pin.driver_waveform_fall) == (drivers.NAMES[True], drivers.NAMES[False])
               for pin in inputs)


def test_committed_typical_library_holds_the_edges_the_builder_makes(typical):
    built = typical
    view = liberty.read(ROOT / "lib" / f"tidy_margins_{TYPICAL.name}.lib")
    for rising, name in drivers.NAMES.items():
        for slew in arcs.SLEWS:
            stored = [time for time, _ in view.waveform(name).points(slew)]
            assert stored == pytest.approx(built.shape(slew, rising).times, rel=1e-5, abs=1e-9)
