# ============================================================================
# test_monitor_waveform.py    a stage driven by a ramp against a real edge
# ============================================================================

from tidy_margins.characterise import corners, spice
from tidy_margins.monitor import study
from tests.conftest import extracted

# The fast corner, where the 1X chains' slews are shortest
CORNER = "fast_1p32V_m40C"
WIRE   = 0.5e-15       # F on every inverter output
STAGES = 6


def inverters(first, last, source):
    """sg13g2_inv_1 from net n{first} to n{last}, each output with a short wire."""
    lines = [source]
    for stage in range(first + 1, last + 1):
        lines += [f"x{stage} n{stage} n{stage - 1} vdd 0 sg13g2_inv_1", f"c{stage} n{stage} 0 {WIRE:g}"]
    return lines


def stage_four(folder, source, first):
    """Slew (20% to 80%) of n3 falling and delay from n3 to n4, with n{first} driven by source."""
    corner = corners.find(CORNER, study.LIMITS)
    vdd = corner.vdd
    control = ["tran 0.1p 600p",
               f"meas tran s20 when v(n3)={0.8 * vdd:g} fall=1",
               f"meas tran s80 when v(n3)={0.2 * vdd:g} fall=1",
               f"meas tran t3 when v(n3)={0.5 * vdd:g} fall=1",
               f"meas tran t4 when v(n4)={0.5 * vdd:g} rise=1",
               *spice.measure("slew", "s80 - s20"),
               *spice.measure("delay", "t4 - t3")]
    circuit = [f"vdd vdd 0 {vdd:g}", *inverters(first, STAGES, source)]
    values = spice.run(folder, "stage four of an inverter chain", corner, [extracted("sg13g2_inv_1")],
                       circuit, control, ["slew", "delay"])
    return values["slew"], values["delay"]


def test_a_ramp_drives_a_light_stage_faster_than_a_real_edge(tmp_path):
    # The table lookup assumes that a straight ramp stands for any edge of the same 20% to 80%
    # slew. In a chain of sg13g2_inv_1, stage four sees the edge of stage three; the same stage
    # driven by a ramp of that slew switches about 8% sooner, which is the size of the misses
    # of the lightly loaded chains in every prediction column.
    vdd = corners.find(CORNER, study.LIMITS).vdd
    slew, real = stage_four(tmp_path / "chain", f"vin n0 0 pwl(0 0 100p 0 160p {vdd:g})", 0)
    ramp = slew / 0.6
    _, ramped = stage_four(tmp_path / "ramp", f"vin n3 0 pwl(0 {vdd:g} 100p {vdd:g} {100e-12 + ramp:.6e} 0)", 3)
    assert 8e-12 < slew < 20e-12
    assert 0.05 <= (real - ramped) / real <= 0.12, f"{real:.4g} s after a real edge, {ramped:.4g} s after a ramp"
