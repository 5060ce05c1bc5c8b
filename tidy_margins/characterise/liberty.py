# ============================================================================
# liberty.py    Liberty data model, writer and reader
# ============================================================================

import bisect
import math
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path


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

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES  = ("rise_power", "fall_power")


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


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def numbers(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


class Writer:
    def __init__(self):
        self.lines, self.depth = [], 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value):
        if value is not None:
            self.line(f"{name} : {value};")

    def open(self, kind, argument=""):
        self.line(f"{kind} ({argument}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")


def render(library):
    out = Writer()
    out.line(f"/* {library.name}.lib, generated by tidy_margins/characterise from the extracted netlists */")
    out.open("library", library.name)
    out.attribute("delay_model", "table_lookup")
    out.line(f"capacitive_load_unit ({', '.join(CAPACITIVE_LOAD_UNIT)});")
    for name, value in UNITS:
        out.attribute(name, value)
    for name, value in THRESHOLDS:
        out.attribute(name, value)
    out.attribute("default_max_transition", None if library.max_transition is None else number(library.max_transition))
    out.attribute("nom_process", number(library.process))
    out.attribute("nom_temperature", number(library.temperature))
    out.attribute("nom_voltage", number(library.voltage))
    for supply, voltage in library.voltages.items():
        out.line(f"voltage_map ({supply}, {number(voltage)});")
    out.open("operating_conditions", library.name)
    out.attribute("process", number(library.process))
    out.attribute("temperature", number(library.temperature))
    out.attribute("voltage", number(library.voltage))
    out.close()
    out.attribute("default_operating_conditions", library.name)

    for template in library.templates:
        out.open(template.kind, template.name)
        for position, variable in enumerate(template.variables, 1):
            out.attribute(f"variable_{position}", variable)
        for position, index in enumerate(template.indices, 1):
            out.line(f"index_{position} ({numbers(index)});")
        out.close()

    for cell in library.cells:
        render_cell(out, cell)
    out.close()
    return "\n".join(out.lines) + "\n"


def render_cell(out, cell):
    out.open("cell", cell.name)
    out.attribute("area", number(cell.area))
    out.attribute("cell_leakage_power", number(cell.cell_leakage_power))
    out.attribute("is_decap_cell", "true" if cell.decap else None)
    for leakage in cell.leakages:
        out.open("leakage_power")
        out.attribute("value", number(leakage.value))
        out.attribute("when", None if leakage.when is None else f'"{leakage.when}"')
        out.close()
    for name, kind in cell.pg_pins.items():
        out.open("pg_pin", name)
        out.attribute("pg_type", kind)
        out.attribute("voltage_name", name)
        out.close()
    power, ground = _supplies(cell)
    for pin in cell.pins:
        out.open("pin", pin.name)
        out.attribute("direction", pin.direction)
        out.attribute("related_power_pin", power)
        out.attribute("related_ground_pin", ground)
        out.attribute("function", None if pin.function is None else f'"{pin.function}"')
        for name in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "max_transition"):
            value = getattr(pin, name)
            out.attribute(name, None if value is None else number(value))
        for timing in pin.timings:
            missing = [name for name in TIMING_TABLES if name not in timing.tables]
            if timing.timing_type == "combinational" and missing:
                raise LibertyError(f"{cell.name}/{pin.name}: arc from {timing.related_pin} has no {', '.join(missing)}")
            out.open("timing")
            out.attribute("related_pin", f'"{timing.related_pin}"')
            out.attribute("timing_sense", timing.timing_sense)
            out.attribute("timing_type", timing.timing_type)
            out.attribute("when", None if timing.when is None else f'"{timing.when}"')
            render_tables(out, timing.tables, TIMING_TABLES)
            out.close()
        for power_group in pin.internal_powers:
            out.open("internal_power")
            out.attribute("related_pin", f'"{power_group.related_pin}"')
            out.attribute("when", None if power_group.when is None else f'"{power_group.when}"')
            render_tables(out, power_group.tables, POWER_TABLES)
            out.close()
        out.close()
    out.close()


def _supplies(cell):
    power = [name for name, kind in cell.pg_pins.items() if kind == "primary_power"]
    ground = [name for name, kind in cell.pg_pins.items() if kind == "primary_ground"]
    if cell.pins and (len(power) != 1 or len(ground) != 1):
        raise LibertyError(f"cell {cell.name} needs one primary power and one primary ground pin")
    return (power[0] if power else None), (ground[0] if ground else None)


def render_tables(out, tables, order):
    unknown = set(tables) - set(order)
    if unknown:
        raise LibertyError(f"tables {sorted(unknown)} don't belong in this group")
    for name in order:
        if name not in tables:
            continue
        table = tables[name]
        out.open(name, table.template)
        out.line(f"index_1 ({numbers(table.index_1)});")
        if table.index_2 is not None:
            out.line(f"index_2 ({numbers(table.index_2)});")
        rows = [numbers(row) for row in table.values]
        out.line("values ( \\")
        for position, row in enumerate(rows):
            out.line(f"  {row}{', ' if position < len(rows) - 1 else ' '}\\")
        out.line(");")
        out.close()


def write(library, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(library))
    return path


# ----------------------------------------------------------------------------
# Reader: tokens and groups
# ----------------------------------------------------------------------------

TOKEN = re.compile(r"""
    (?P<space>\s+|\\[ \t]*\r?\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[{}():;,])
  | (?P<word>[^\s{}():;,"]+)
""", re.VERBOSE | re.DOTALL)


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: list = field(default_factory=list)    # (name, value)
    complex: list = field(default_factory=list)       # (name, arguments)
    groups: list = field(default_factory=list)
    line: int = 0

    def get(self, name, default=None):
        found = [value for key, value in self.attributes if key == name]
        if len(found) > 1:
            raise LibertyError(f"line {self.line}: {self.kind} has {name} {len(found)} times")
        return found[0] if found else default

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def complex_attribute(self, name):
        found = [arguments for key, arguments in self.complex if key == name]
        if len(found) > 1:
            raise LibertyError(f"line {self.line}: {self.kind} has {name} {len(found)} times")
        return found[0] if found else None


def tokens(text):
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if text.startswith("/*", position) and (not match or match.lastgroup != "comment"):
            raise LibertyError(f"line {line}: unterminated comment")
        if not match:
            if text[position] == '"':
                raise LibertyError(f"line {line}: unterminated string")
            raise LibertyError(f"line {line}: can't read {text[position:position + 20]!r}")
        kind, value = match.lastgroup, match.group()
        if kind not in ("space", "comment"):
            yield kind, value, line
        line += value.count("\n")
        position = match.end()


class Parser:
    def __init__(self, text):
        self.items = list(tokens(text))
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else ("end", "", self.last_line())

    def last_line(self):
        return self.items[-1][2] if self.items else 1

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end" or (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind or "a token"
            raise LibertyError(f"line {token[2]}: expected {wanted}, found {token[1] or 'the end of the file'!r}")
        self.position += 1
        return token

    def value(self):
        kind, value, line = self.peek()
        if kind not in ("word", "string"):
            raise LibertyError(f"line {line}: expected a value, found {value or 'the end of the file'!r}")
        self.position += 1
        return value[1:-1] if kind == "string" else value

    def statements(self, group):
        while True:
            kind, value, line = self.peek()
            if kind == "end" or (kind == "punct" and value == "}"):
                return
            name = self.take("word")[1]
            separator = self.take("punct")[1]
            if separator == ":":
                group.attributes.append((name, self.value()))
                self.take("punct", ";")
            elif separator == "(":
                arguments = []
                if self.peek()[1] != ")":
                    arguments.append(self.value())
                    while self.peek()[1] == ",":
                        self.take("punct", ",")
                        arguments.append(self.value())
                self.take("punct", ")")
                if self.peek()[1] == "{":
                    self.take("punct", "{")
                    child = Group(name, arguments, line=line)
                    self.statements(child)
                    self.take("punct", "}")
                    group.groups.append(child)
                else:
                    self.take("punct", ";")
                    group.complex.append((name, arguments))
            else:
                raise LibertyError(f"line {line}: expected ':' or '(' after {name}, found {separator!r}")

    def library(self):
        top = Group("file", [])
        self.statements(top)
        if self.peek()[0] != "end":
            raise LibertyError(f"line {self.peek()[2]}: unmatched {self.peek()[1]!r}")
        if top.attributes or top.complex or [group.kind for group in top.groups] != ["library"]:
            raise LibertyError("the file must hold exactly one library group")
        return top.groups[0]


def parse(text):
    return Parser(text).library()


# ----------------------------------------------------------------------------
# Reader: data model
# ----------------------------------------------------------------------------

def _float(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {text!r} is not finite")
    return value


def _optional(group, name, where):
    value = group.get(name)
    return None if value is None else _float(value, f"{where} {name}")


def _list(text, where):
    return [_float(part, where) for part in text.split(",")]


def read_table(group, templates, where):
    where = f"{where} {group.kind} (line {group.line})"
    if len(group.arguments) != 1:
        raise LibertyError(f"{where}: a table names one template")
    name = group.arguments[0]
    indices = []
    for position in (1, 2):
        argument = group.complex_attribute(f"index_{position}")
        if argument is not None:
            if len(argument) != 1:
                raise LibertyError(f"{where}: index_{position} holds one string")
            indices.append(_list(argument[0], where))
        elif name in templates and len(templates[name].indices) >= position:
            indices.append(templates[name].indices[position - 1])
        elif name != "scalar" and name not in templates:
            raise LibertyError(f"{where}: template {name} is not defined")
        else:
            indices.append(None)
    values = group.complex_attribute("values")
    if values is None:
        raise LibertyError(f"{where}: no values")
    rows = [_list(row, where) for row in values]
    if name == "scalar":
        indices = [[0.0], None]
    return Table(name, indices[0], indices[1], rows)


def read_template(group):
    variables, indices = [], []
    for position in (1, 2, 3):
        variable = group.get(f"variable_{position}")
        if variable is not None:
            variables.append(variable)
        argument = group.complex_attribute(f"index_{position}")
        if argument is not None:
            indices.append(_list(argument[0], f"template {group.arguments}"))
    if len(group.arguments) != 1:
        raise LibertyError(f"line {group.line}: a template has one name")
    return Template(group.arguments[0], variables, indices, group.kind)


def read_pin(group, templates, cell):
    if len(group.arguments) != 1:
        raise LibertyError(f"cell {cell}, line {group.line}: a pin group names one pin")
    name = group.arguments[0]
    where = f"cell {cell} pin {name}"
    direction = group.get("direction")
    if direction not in ("input", "output", "inout", "internal"):
        raise LibertyError(f"{where}: direction {direction!r}")
    pin = Pin(name, direction, group.get("function"))
    for attribute in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "max_transition"):
        setattr(pin, attribute, _optional(group, attribute, where))
    for timing in group.children("timing"):
        related = timing.get("related_pin")
        if not related:
            raise LibertyError(f"{where}: timing at line {timing.line} has no related_pin")
        tables = {table.kind: read_table(table, templates, where) for table in timing.groups if table.kind in TIMING_TABLES}
        pin.timings.append(Timing(related, timing.get("timing_sense"), tables,
                                  timing.get("timing_type", "combinational"), timing.get("when")))
    for power in group.children("internal_power"):
        tables = {table.kind: read_table(table, templates, where) for table in power.groups if table.kind in POWER_TABLES}
        pin.internal_powers.append(InternalPower(power.get("related_pin"), tables, power.get("when")))
    return pin


def read_cell(group, templates):
    if len(group.arguments) != 1:
        raise LibertyError(f"line {group.line}: a cell group names one cell")
    name = group.arguments[0]
    area = group.get("area")
    if area is None:
        raise LibertyError(f"cell {name} has no area")
    cell = Cell(name, _float(area, f"cell {name} area"), pg_pins={})
    decap = group.get("is_decap_cell")
    if decap not in (None, "true", "false"):
        raise LibertyError(f"cell {name}: is_decap_cell is {decap!r}")
    cell.decap = decap == "true"
    for kind in ("bus", "bundle"):
        if group.children(kind):
            raise LibertyError(f"cell {name}: {kind} groups are not read")
    cell.pins = [read_pin(pin, templates, name) for pin in group.children("pin")]
    for pin in group.children("pg_pin"):
        cell.pg_pins[pin.arguments[0]] = pin.get("pg_type")
    for leakage in group.children("leakage_power"):
        value = leakage.get("value")
        if value is None:
            raise LibertyError(f"cell {name}: leakage_power at line {leakage.line} has no value")
        cell.leakages.append(Leakage(_float(value, f"cell {name} leakage"), leakage.get("when")))
    if not cell.leakages and group.get("cell_leakage_power") is not None:
        cell.leakages.append(Leakage(_float(group.get("cell_leakage_power"), f"cell {name} leakage")))
    return cell


def read_text(text):
    group = parse(text)
    if len(group.arguments) != 1:
        raise LibertyError("the library group names one library")
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for template in group.children(kind):
            templates[template.arguments[0]] = read_template(template)
    where = f"library {group.arguments[0]}"
    library = Library(group.arguments[0],
                      _float(group.get("nom_voltage"), f"{where} nom_voltage"),
                      _float(group.get("nom_temperature"), f"{where} nom_temperature"),
                      _float(group.get("nom_process", "1"), f"{where} nom_process"),
                      list(templates.values()))
    library.max_transition = _optional(group, "default_max_transition", where)
    library.cells = [read_cell(cell, templates) for cell in group.children("cell")]
    return library


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"can't read {path}: {error}") from error
    try:
        return read_text(text)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


# ----------------------------------------------------------------------------
# Function expressions
# ----------------------------------------------------------------------------

FUNCTION_TOKEN = re.compile(r"""\s*(?:
    (?P<name>[A-Za-z_][A-Za-z0-9_\[\]]*)
  | (?P<const>[01](?![A-Za-z0-9_]))
  | (?P<op>[!'&*|+^()])
)""", re.VERBOSE)


def parse_function(text):
    """Liberty function as a tree: ('const', 0|1), ('pin', name), ('not', x), ('and'|'or'|'xor', [x, ...])."""
    items, position = [], 0
    text = text.strip()
    while position < len(text):
        match = FUNCTION_TOKEN.match(text, position)
        if not match or match.end() == position:
            raise LibertyError(f"function {text!r}: can't read {text[position:]!r}")
        kind = match.lastgroup
        items.append((kind, match[kind]))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    if not items:
        raise LibertyError("empty function")
    stream = _FunctionParser(items, text)
    tree = stream.disjunction()
    if stream.position != len(items):
        raise LibertyError(f"function {text!r}: unexpected {items[stream.position][1]!r}")
    return tree


class _FunctionParser:
    def __init__(self, items, text):
        self.items, self.text, self.position = items, text, 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else (None, None)

    def fail(self):
        found = self.peek()[1]
        raise LibertyError(f"function {self.text!r}: unexpected {found if found else 'end'!r}")

    def chain(self, kind, operators, lower):
        terms = [lower()]
        while True:
            token = self.peek()
            if token[0] == "op" and token[1] in operators:
                self.position += 1
                terms.append(lower())
            elif kind == "and" and (token[0] in ("name", "const") or token == ("op", "(") or token == ("op", "!")):
                terms.append(lower())
            else:
                break
        flat = []
        for term in terms:
            flat += term[1] if term[0] == kind else [term]
        return flat[0] if len(flat) == 1 else (kind, flat)

    def disjunction(self):
        return self.chain("or", "|+", self.conjunction)

    def conjunction(self):
        return self.chain("and", "&*", self.exclusive)

    def exclusive(self):
        return self.chain("xor", "^", self.unary)

    def unary(self):
        token = self.peek()
        if token == ("op", "!"):
            self.position += 1
            return ("not", self.unary())
        node = self.primary()
        while self.peek() == ("op", "'"):
            self.position += 1
            node = ("not", node)
        return node

    def primary(self):
        kind, value = self.peek()
        if kind == "name":
            self.position += 1
            return ("pin", value)
        if kind == "const":
            self.position += 1
            return ("const", int(value))
        if (kind, value) == ("op", "("):
            self.position += 1
            node = self.disjunction()
            if self.peek() != ("op", ")"):
                self.fail()
            self.position += 1
            return node
        self.fail()


def function_pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    if tree[0] == "not":
        return function_pins(tree[1])
    return set().union(*(function_pins(term) for term in tree[1]))


def evaluate(tree, levels):
    """Value 0 or 1 of a function tree with every pin at its level in levels."""
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "pin":
        if tree[1] not in levels:
            raise LibertyError(f"function needs a level for pin {tree[1]}")
        return levels[tree[1]]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    values = [evaluate(term, levels) for term in tree[1]]
    if kind == "and":
        return int(all(values))
    if kind == "or":
        return int(any(values))
    return sum(values) % 2
