# ============================================================================
# reader.py    Liberty text to the data model
# ============================================================================

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from tidy_margins.characterise.liberty.model import (
    POWER_TABLES, RECEIVER_ATTRIBUTES, RECEIVER_TABLES, THRESHOLDS, TIMING_TABLES, WAVEFORM_VARIABLES, Cell,
    DriverWaveform, InternalPower, Leakage, Library, LibertyError, Pin, Table, Template, Timing,
    check_receiver_thresholds, check_receivers)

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


def _index(group, position, template, where):
    """index_N of a table group, else of its template; None where neither holds it."""
    argument = group.complex_attribute(f"index_{position}")
    if argument is not None:
        if len(argument) != 1:
            raise LibertyError(f"{where}: index_{position} holds one string")
        return _list(argument[0], where)
    if template is not None and len(template.indices) >= position:
        return template.indices[position - 1]
    return None


def _rows(group, where):
    values = group.complex_attribute("values")
    if values is None:
        raise LibertyError(f"{where}: no values")
    return [_list(row, where) for row in values]


def read_table(group, templates, where):
    where = f"{where} {group.kind} (line {group.line})"
    if len(group.arguments) != 1:
        raise LibertyError(f"{where}: a table names one template")
    name = group.arguments[0]
    indices = [_index(group, position, templates.get(name), where) for position in (1, 2)]
    if name != "scalar" and name not in templates and None in indices:
        raise LibertyError(f"{where}: template {name} is not defined")
    rows = _rows(group, where)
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


def read_waveform(group, templates):
    where = f"line {group.line}: normalized_driver_waveform"
    name = group.get("driver_waveform_name")
    if not name:
        raise LibertyError(f"{where} has no driver_waveform_name")
    where = f"{where} {name}"
    if len(group.arguments) != 1:
        raise LibertyError(f"{where}: the group names one template")
    template = templates.get(group.arguments[0])
    if template is None:
        raise LibertyError(f"{where}: template {group.arguments[0]} is not defined")
    if template.kind != "lu_table_template" or tuple(template.variables) != WAVEFORM_VARIABLES:
        raise LibertyError(f"{where}: template {template.name} must be a lu_table_template "
                           f"of {' and '.join(WAVEFORM_VARIABLES)}")

    indices = [_index(group, position, template, where) for position in (1, 2)]
    for position, index in zip((1, 2), indices):
        if index is None:
            raise LibertyError(f"{where}: no index_{position} in the group or its template")
    rows = _rows(group, where)
    try:
        return DriverWaveform(name, template.name, indices[0], indices[1], rows)
    except LibertyError as error:
        raise LibertyError(f"line {group.line}: {error}") from None


def read_driver_waveforms(group, owner, waveforms, where):
    for attribute in ("driver_waveform_rise", "driver_waveform_fall"):
        name = group.get(attribute)
        if name is not None and name not in waveforms:
            raise LibertyError(f"{where}, line {group.line}: {attribute} names {name}, "
                               f"but the library has no normalized_driver_waveform of that name")
        setattr(owner, attribute, name)


def read_pin(group, templates, cell, waveforms, receivers=False):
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
    read_driver_waveforms(group, pin, waveforms, where)
    for timing in group.children("timing"):
        related = timing.get("related_pin")
        if not related:
            raise LibertyError(f"{where}: timing at line {timing.line} has no related_pin")
        kinds = TIMING_TABLES + RECEIVER_TABLES
        tables = {}
        for table in timing.groups:
            if table.kind in kinds:
                if table.kind in tables:
                    raise LibertyError(f"{where}: timing at line {timing.line} has {table.kind} twice")
                tables[table.kind] = read_table(table, templates, where)
        check_receivers(tables, f"{where}: timing from {related} at line {timing.line}", receivers)
        pin.timings.append(Timing(related, timing.get("timing_sense"), tables,
                                  timing.get("timing_type", "combinational"), timing.get("when")))
    for power in group.children("internal_power"):
        tables = {table.kind: read_table(table, templates, where) for table in power.groups if table.kind in POWER_TABLES}
        pin.internal_powers.append(InternalPower(power.get("related_pin"), tables, power.get("when")))
    return pin


def read_cell(group, templates, waveforms, receivers=False):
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
    read_driver_waveforms(group, cell, waveforms, f"cell {name}")
    for kind in ("bus", "bundle"):
        if group.children(kind):
            raise LibertyError(f"cell {name}: {kind} groups are not read")
    cell.pins = [read_pin(pin, templates, name, waveforms, receivers) for pin in group.children("pin")]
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


def read_receiver_thresholds(group, where):
    """{"rise": [%], "fall": [%]} of the library, or None where it states neither."""
    found = {}
    for edge, name in RECEIVER_ATTRIBUTES.items():
        argument = group.complex_attribute(name)
        if argument is None:
            continue
        if len(argument) != 1:
            raise LibertyError(f"{where}: {name} holds one string")
        found[edge] = _list(argument[0], f"{where} {name}")
    if not found:
        return None
    check_receiver_thresholds(found, where)
    return found


def read_text(text):
    group = parse(text)
    if len(group.arguments) != 1:
        raise LibertyError("the library group names one library")
    templates = {}
    for child in group.groups:
        if child.kind in ("lu_table_template", "power_lut_template"):
            template = read_template(child)
            templates[template.name] = template
    where = f"library {group.arguments[0]}"
    library = Library(group.arguments[0],
                      _float(group.get("nom_voltage"), f"{where} nom_voltage"),
                      _float(group.get("nom_temperature"), f"{where} nom_temperature"),
                      _float(group.get("nom_process", "1"), f"{where} nom_process"),
                      list(templates.values()))
    library.max_transition = _optional(group, "default_max_transition", where)
    library.time_unit = group.get("time_unit")
    unit = group.complex_attribute("capacitive_load_unit")
    library.capacitance_unit = None if unit is None else tuple(unit)
    library.thresholds = {name: _float(group.get(name), f"{where} {name}")
                          for name, _ in THRESHOLDS if group.get(name) is not None}
    for child in group.children("normalized_driver_waveform"):
        waveform = read_waveform(child, templates)
        if any(other.name == waveform.name for other in library.waveforms):
            raise LibertyError(f"line {child.line}: normalized_driver_waveform {waveform.name} is defined twice")
        library.waveforms.append(waveform)
    waveforms = {waveform.name for waveform in library.waveforms}
    library.receiver_thresholds = read_receiver_thresholds(group, where)
    receivers = library.receiver_thresholds is not None
    library.cells = [read_cell(cell, templates, waveforms, receivers) for cell in group.children("cell")]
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
