# ============================================================================
# library.py    the cell table of tidy-margins
# ============================================================================

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from tidy_margins import kit

NAME = "tidy_margins"
ROOT = Path(__file__).resolve().parents[1]


@dataclass(frozen=True)
class Cell:
    name: str
    sites: int
    lef_class: str
    description: str
    pins: dict                                   # pin name: INPUT, OUTPUT or INOUT, in port order
    functions: dict = field(default_factory=dict)  # output pin: Liberty function
    counterpart: str = ""                        # nearest sg13g2_stdcell cell
    kind: str = "logic"                          # logic, tie, decap or physical

    @property
    def width(self):
        return round(self.sites * kit.SITE_WIDTH, 6)

    @property
    def area(self):
        return round(self.sites * kit.SITE_WIDTH * kit.ROW_HEIGHT, 6)

    @property
    def inputs(self):
        return [pin for pin, direction in self.pins.items() if direction == "INPUT"]

    @property
    def outputs(self):
        return [pin for pin, direction in self.pins.items() if direction == "OUTPUT"]

    @property
    def supplies(self):
        return [pin for pin in self.pins if pin in ("VDD", "VSS")]


# ----------------------------------------------------------------------------
# Cells drawn so far
# ----------------------------------------------------------------------------

CELLS = {
    "tm_tap_1": Cell(
        "tm_tap_1", 2, "CORE WELLTAP", "NWell and substrate tie",
        {"VDD": "INOUT", "VSS": "INOUT"}, kind="physical"),
    "tm_tiehi_1": Cell(
        "tm_tiehi_1", 3, "CORE TIEHIGH", "constant logic 1",
        {"L_HI": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}, {"L_HI": "1"}, "sg13g2_tiehi", kind="tie"),
    "tm_tielo_1": Cell(
        "tm_tielo_1", 3, "CORE TIELOW", "constant logic 0",
        {"L_LO": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}, {"L_LO": "0"}, "sg13g2_tielo", kind="tie"),
    "tm_decap_4": Cell(
        "tm_decap_4", 4, "CORE SPACER", "supply decoupling",
        {"VDD": "INOUT", "VSS": "INOUT"}, counterpart="sg13g2_decap_4", kind="decap"),
    "tm_decap_8": Cell(
        "tm_decap_8", 8, "CORE SPACER", "supply decoupling",
        {"VDD": "INOUT", "VSS": "INOUT"}, counterpart="sg13g2_decap_8", kind="decap"),

    # A's place in the series stack is the POSITION of each generator
    "tm_nand3_1": Cell(
        "tm_nand3_1", 5, "CORE", "spare 3-input NAND",
        {"A": "INPUT", "B": "INPUT", "C": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"},
        {"Y": "!(A&B&C)"}, "sg13g2_nand3_1"),
    "tm_nor3_1": Cell(
        "tm_nor3_1", 5, "CORE", "spare 3-input NOR",
        {"A": "INPUT", "B": "INPUT", "C": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"},
        {"Y": "!(A|B|C)"}, "sg13g2_nor3_1"),
}

# ----------------------------------------------------------------------------
# Cells of the specification not drawn yet
# ----------------------------------------------------------------------------

PLANNED = {
    "tm_antenna_1": "drawn after the central cells are proven in the routed monitor block",
    "tm_fill_1":    "drawn after the central cells are proven in the routed monitor block",
    "tm_fill_2":    "drawn after the central cells are proven in the routed monitor block",
    "tm_fill_4":    "drawn after the central cells are proven in the routed monitor block",
    "tm_fill_8":    "drawn after the central cells are proven in the routed monitor block",
}


def cell(name):
    if name not in CELLS:
        raise KeyError(f"{name} is not a cell of {NAME}")
    return CELLS[name]

# ----------------------------------------------------------------------------
# Kit cells placed beside ours in the monitor block
# ----------------------------------------------------------------------------

# ORFS's default fill of ihp-sg13g2 and the kit cells of the monitor chains
BESIDE = (
    "sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_decap_4", "sg13g2_decap_8",
    "sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_buf_1", "sg13g2_xor2_1",
    "sg13g2_nand3_1", "sg13g2_nor3_1", "sg13g2_tiehi", "sg13g2_tielo",
)

# ----------------------------------------------------------------------------
# Kit cells of the monitor chains, characterised for the chain prediction only
# ----------------------------------------------------------------------------

KIT_NAME = "kit"


def _kit_gate(name, sites, inputs, output, function, description):
    pins = {pin: "INPUT" for pin in inputs}
    pins.update({output: "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"})
    return Cell(name, sites, "CORE", description, pins, {output: function})


# Sites from the kit's LEF, pins and functions as in the kit's Liberty
KIT_CHAIN = {cell.name: cell for cell in (
    _kit_gate("sg13g2_inv_1", 3, ("A",), "Y", "!A", "inverter, module and 1X load"),
    _kit_gate("sg13g2_inv_2", 4, ("A",), "Y", "!A", "inverter, 3X load"),
    _kit_gate("sg13g2_inv_4", 6, ("A",), "Y", "!A", "inverter, 6X load"),
    _kit_gate("sg13g2_buf_1", 4, ("A",), "X", "A", "buffer at each chain's head"),
    _kit_gate("sg13g2_xor2_1", 8, ("A", "B"), "X", "A^B", "pulse of each chain"),
    _kit_gate("sg13g2_nand3_1", 5, ("A", "B", "C"), "Y", "!(A&B&C)", "kit NAND3 under test"),
    _kit_gate("sg13g2_nor3_1", 5, ("A", "B", "C"), "Y", "!(A|B|C)", "kit NOR3 under test"),
)}


def kit_cell(name):
    if name not in KIT_CHAIN:
        raise KeyError(f"{name} is not a kit cell of the monitor chains")
    return KIT_CHAIN[name]


# ----------------------------------------------------------------------------
# Sizes that a spare gate's generator draws
# ----------------------------------------------------------------------------

# Inputs along the series stack, from Y to the rail, for each place of A
ORDERS = {
    "output": ("A", "B", "C"),
    "middle": ("B", "A", "C"),
    "rail":   ("B", "C", "A"),
}
POSITIONS = tuple(ORDERS)

CONSTANTS = ("NMOS_W", "PMOS_W", "SIDE_W", "LENGTH", "POSITION")
CONSTANT  = re.compile(r"([A-Z_][A-Z0-9_]*)\s*=\s*(.*?)\s*(?:#.*)?")
QUOTED    = re.compile(r"([\"'])(.*)\1")


class GeneratorError(ValueError):
    pass


@dataclass(frozen=True)
class Sizes:
    nmos_w: float       # um
    pmos_w: float
    side_w: float       # parallel transistors of B and C
    length: float
    position: str       # A's place in the series stack, one of POSITIONS


def generator_path(name, root=ROOT):
    return Path(root, "cells", name, f"{name}.py")


def constant_value(name, value, where):
    if name == "POSITION":
        quoted = QUOTED.fullmatch(value)
        if not quoted or quoted[2] not in POSITIONS:
            raise GeneratorError(f"{where}: POSITION is {', '.join(POSITIONS)} in quotes")
        return quoted[2]
    try:
        number = float(value)
    except ValueError:
        raise GeneratorError(f"{where}: {name} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise GeneratorError(f"{where}: {name} is not a positive size")
    return number


def generator_sizes(name, root=ROOT):
    """Module constants of a cell's generator, read from its text so that klayout is not needed."""
    path = generator_path(name, root)
    try:
        text = path.read_text()
    except OSError as error:
        raise GeneratorError(f"no generator for {name}: {error}") from None

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = CONSTANT.fullmatch(line)
        if not match or match[1] not in CONSTANTS:
            continue
        where = f"{path}:{number}: {line.strip()!r}"
        if match[1] in values:
            raise GeneratorError(f"{where}: {match[1]} is set a second time")
        values[match[1]] = constant_value(match[1], match[2], where)

    missing = [constant for constant in CONSTANTS if constant not in values]
    if missing:
        raise GeneratorError(f"{path} sets no {', '.join(missing)}")
    return Sizes(values["NMOS_W"], values["PMOS_W"], values["SIDE_W"], values["LENGTH"], values["POSITION"])
