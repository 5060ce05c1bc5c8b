# ============================================================================
# model.py    Liberty data model, units and thresholds
# ============================================================================

import bisect
import math
import statistics
from dataclasses import dataclass, field


class LibertyError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Units and thresholds
# ----------------------------------------------------------------------------

UNITS = [
    ("time_unit",                '"1ns"'),
    ("voltage_unit",             '"1V"'),
    ("current_unit",             '"1uA"'),
    ("pulling_resistance_unit",  '"1kohm"'),
    ("leakage_power_unit",       '"1pW"'),
]
CAPACITIVE_LOAD_UNIT = ("1", "pf")

LEAKAGE_SCALE = 1e12          # W to the leakage unit

THRESHOLDS = [
    ("input_threshold_pct_rise",        50),
    ("input_threshold_pct_fall",        50),
    ("output_threshold_pct_rise",       50),
    ("output_threshold_pct_fall",       50),
    ("slew_lower_threshold_pct_rise",   20),
    ("slew_lower_threshold_pct_fall",   20),
    ("slew_upper_threshold_pct_rise",   80),
    ("slew_upper_threshold_pct_fall",   80),
    ("slew_derate_from_library",        1),
]

TIMING_TABLES      = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES       = ("rise_power", "fall_power")
WAVEFORM_VARIABLES = ("input_net_transition", "normalized_voltage")

# Receiver capacitance tables of a timing group, named by the input edge, while
# cell_rise and rise_transition name the output edge
RECEIVER_TABLES    = ("receiver_capacitance1_rise", "receiver_capacitance1_fall",
                      "receiver_capacitance2_rise", "receiver_capacitance2_fall")

# Segment thresholds of the receiver capacitances, in % of the swing, as the library
# states them: the first segment from the start of the edge to 50%, the second from
# 50% to 80%. A falling edge lists them from the rail down.
RECEIVER_THRESHOLDS = {"rise": (0.0, 50.0, 80.0), "fall": (100.0, 50.0, 20.0)}
RECEIVER_ATTRIBUTES = {"rise": "receiver_capacitance_rise_threshold_pct",
                       "fall": "receiver_capacitance_fall_threshold_pct"}


def receiver_table(segment, edge):
    """Name of the receiver capacitance table of segment 1 or 2 for a rising or falling input."""
    name = f"receiver_capacitance{segment}_{edge}"
    if name not in RECEIVER_TABLES:
        raise LibertyError(f"no receiver capacitance table of segment {segment!r} and edge {edge!r}")
    return name


def check_receivers(tables, where, stated):
    """A timing group holds all four receiver capacitance tables or none, and none unless
    the library states their segment thresholds."""
    present = [name for name in RECEIVER_TABLES if name in tables]
    if present and len(present) != len(RECEIVER_TABLES):
        missing = [name for name in RECEIVER_TABLES if name not in tables]
        raise LibertyError(f"{where}: receiver capacitance without {', '.join(missing)}")
    if present and not stated:
        raise LibertyError(f"{where} has receiver capacitance, but the library states no segment thresholds")


def check_receiver_thresholds(thresholds, where):
    """Two segments each way: rising points increase and falling points decrease, within 0 to 100%."""
    if set(thresholds) != set(RECEIVER_ATTRIBUTES):
        raise LibertyError(f"{where}: receiver capacitance thresholds for {sorted(thresholds)}, not rise and fall")
    for edge, points in thresholds.items():
        points = list(points)
        steps = list(zip(points, points[1:]))
        ordered = all(b > a for a, b in steps) if edge == "rise" else all(b < a for a, b in steps)
        if len(points) != 3 or not ordered or not all(0 <= point <= 100 for point in points):
            raise LibertyError(f"{where}: {RECEIVER_ATTRIBUTES[edge]} {points} is not two segments "
                               f"{'rising' if edge == 'rise' else 'falling'} within 0 to 100%")


# ----------------------------------------------------------------------------
# Data model
# ----------------------------------------------------------------------------

@dataclass
class Template:
    name: str
    variables: list                         # variable_1, variable_2
    indices: list                           # index_1, index_2
    kind: str = "lu_table_template"         # or power_lut_template


@dataclass
class Table:
    template: str
    index_1: list
    index_2: list = None
    values: list = None                     # one row per index_1 entry

    def __post_init__(self):
        self.index_1 = [float(x) for x in self.index_1]
        self.index_2 = None if self.index_2 is None else [float(x) for x in self.index_2]
        self.values = [[float(x) for x in row] for row in self.values or []]
        for name, index in (("index_1", self.index_1), ("index_2", self.index_2)):
            if index is None:
                continue
            if not index:
                raise LibertyError(f"table {self.template}: {name} is empty")
            if any(b <= a for a, b in zip(index, index[1:])):
                raise LibertyError(f"table {self.template}: {name} {index} is not increasing")
        columns = len(self.index_2) if self.index_2 is not None else len(self.index_1)
        rows = len(self.index_1) if self.index_2 is not None else 1
        if len(self.values) != rows or any(len(row) != columns for row in self.values):
            shape = [len(row) for row in self.values]
            raise LibertyError(f"table {self.template}: values {shape} don't fit {rows} rows of {columns}")

    def lookup(self, x, y=None):
        """Linear or bilinear interpolation inside the table; a point outside it is refused."""
        if (y is None) != (self.index_2 is None):
            raise LibertyError(f"table {self.template} has {1 if self.index_2 is None else 2} indices")
        i, s = _bracket(self.index_1, x, "index_1")
        if self.index_2 is None:
            row = self.values[0]
            return row[i] + s * (row[i + 1] - row[i]) if s else row[i]
        j, t = _bracket(self.index_2, y, "index_2")
        rows = [self.values[i], self.values[i + 1] if s else self.values[i]]
        low, high = (row[j] + t * (row[j + 1] - row[j]) if t else row[j] for row in rows)
        return low + s * (high - low)

    def nearest(self, x, y):
        """Row and column of the grid point nearest (x, y) on log scales; a tie takes the lower."""
        if self.index_2 is None:
            raise LibertyError(f"table {self.template} has one index")
        return _nearest(self.index_1, x, "index_1"), _nearest(self.index_2, y, "index_2")

    def __getitem__(self, point):
        row, column = point
        return self.values[row][column]


def _bracket(index, x, name):
    if not index[0] <= x <= index[-1]:
        raise LibertyError(f"{x:g} is outside {name} [{index[0]:g}, {index[-1]:g}]")
    if len(index) == 1:
        return 0, 0.0
    i = min(bisect.bisect_right(index, x) - 1, len(index) - 2)
    return i, (x - index[i]) / (index[i + 1] - index[i])


def _nearest(index, x, name):
    if x <= 0 or index[0] <= 0:
        raise LibertyError(f"nearest point on a log scale needs positive values, not {x:g} in {name}")
    distances = [abs(math.log(value / x)) for value in index]
    return distances.index(min(distances))


# A normalized voltage is the progress of the edge, so a falling edge is at
# VDD * (1 - normalized voltage) and both edges run from 0 to 1.
@dataclass
class DriverWaveform:
    name: str                               # driver_waveform_name
    template: str
    slews: list                             # index_1, input_net_transition in ns
    voltages: list                          # index_2, normalized_voltage
    times: list                             # one row per slew, ns at each voltage

    def __post_init__(self):
        where = f"driver waveform {self.name}"
        if not isinstance(self.name, str) or not self.name:
            raise LibertyError(f"{where}: the name must be a non-empty string")
        self.slews = _numbers(self.slews, f"{where} index_1")
        self.voltages = _numbers(self.voltages, f"{where} index_2")
        self.times = [_numbers(row, f"{where} values") for row in self.times]

        for name, index in (("index_1", self.slews), ("index_2", self.voltages)):
            if not index:
                raise LibertyError(f"{where}: {name} is empty")
            if any(b <= a for a, b in zip(index, index[1:])):
                raise LibertyError(f"{where}: {name} {index} is not increasing")
        if len(self.voltages) < 2 or self.voltages[0] != 0 or self.voltages[-1] != 1:
            raise LibertyError(f"{where}: index_2 {self.voltages} must run from exactly 0 to exactly 1")

        if len(self.times) != len(self.slews) or any(len(row) != len(self.voltages) for row in self.times):
            shape = [len(row) for row in self.times]
            raise LibertyError(f"{where}: values {shape} don't fit {len(self.slews)} rows of {len(self.voltages)}")
        for slew, row in zip(self.slews, self.times):
            if any(b <= a for a, b in zip(row, row[1:])):
                raise LibertyError(f"{where}: the edge at slew {slew:g} is not strictly increasing in time {row}")

    def points(self, slew):
        """(time, normalized voltage) of the edge at one slew of index_1."""
        for position, value in enumerate(self.slews):
            if math.isclose(slew, value, rel_tol=1e-9):
                return list(zip(self.times[position], self.voltages))
        raise LibertyError(f"driver waveform {self.name}: slew {slew:g} is not on index_1 {self.slews}")


def _numbers(values, where):
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {values!r} are not numbers") from None
    if not all(math.isfinite(value) for value in numbers):
        raise LibertyError(f"{where}: {numbers} are not all finite")
    return numbers


@dataclass
class Timing:
    related_pin: str
    timing_sense: str
    tables: dict                            # cell_rise etc.: Table
    timing_type: str = "combinational"
    when: str = None


@dataclass
class InternalPower:
    related_pin: str
    tables: dict                            # rise_power, fall_power: Table
    when: str = None


@dataclass
class Pin:
    name: str
    direction: str
    function: str = None
    capacitance: float = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    max_capacitance: float = None
    max_transition: float = None
    timings: list = field(default_factory=list)
    internal_powers: list = field(default_factory=list)
    driver_waveform_rise: str = None        # DriverWaveform names
    driver_waveform_fall: str = None


@dataclass
class Leakage:
    value: float                            # in the leakage unit
    when: str = None


@dataclass
class Cell:
    name: str
    area: float
    pins: list = field(default_factory=list)
    leakages: list = field(default_factory=list)
    pg_pins: dict = field(default_factory=lambda: {"VDD": "primary_power", "VSS": "primary_ground"})
    decap: bool = False
    driver_waveform_rise: str = None        # DriverWaveform names
    driver_waveform_fall: str = None

    @property
    def cell_leakage_power(self):
        if not self.leakages:
            raise LibertyError(f"cell {self.name} has no leakage")
        return statistics.fmean(leakage.value for leakage in self.leakages)

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise LibertyError(f"cell {self.name} has no pin {name}")


@dataclass
class Library:
    name: str
    voltage: float
    temperature: float
    process: float = 1.0
    templates: list = field(default_factory=list)
    cells: list = field(default_factory=list)
    max_transition: float = None            # default_max_transition
    time_unit: str = None                   # as read; the writer writes UNITS
    capacitance_unit: tuple = None          # capacitive_load_unit as read
    thresholds: dict = field(default_factory=dict)   # THRESHOLDS names as read
    waveforms: list = field(default_factory=list)    # DriverWaveform
    receiver_thresholds: dict = None                 # {"rise": [%], "fall": [%]}

    @property
    def voltages(self):
        return {"VDD": self.voltage, "VSS": 0.0}

    def cell(self, name):
        for cell in self.cells:
            if cell.name == name:
                return cell
        raise LibertyError(f"library {self.name} has no cell {name}")

    def template(self, name):
        for template in self.templates:
            if template.name == name:
                return template
        raise LibertyError(f"library {self.name} has no template {name}")

    def waveform(self, name):
        for waveform in self.waveforms:
            if waveform.name == name:
                return waveform
        raise LibertyError(f"library {self.name} has no driver waveform {name}")
