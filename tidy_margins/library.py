# ============================================================================
# library.py    the cell table of tidy-margins
# ============================================================================

from dataclasses import dataclass, field

from tidy_margins import kit

NAME = "tidy_margins"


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

    # Pin A drives the transistor of each stack nearest Y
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
