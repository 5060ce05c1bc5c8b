# ============================================================================
# verilog.py    Verilog models with specify delays from Liberty
# ============================================================================

import argparse
import sys
from pathlib import Path

from tidy_margins import library
from tidy_margins.characterise import liberty

# Every specify delay is the table entry nearest this input slew and load
SLEW_NS  = 0.1
LOAD_PF  = 0.01

GATES = {"and": "and", "or": "or", "xor": "xor"}
INVERTED = {"and": "nand", "or": "nor", "xor": "xnor"}


class VerilogError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Function to primitives
# ----------------------------------------------------------------------------

class Netlist:
    def __init__(self, inputs):
        self.inputs, self.wires, self.gates = set(inputs), [], []

    def operand(self, tree):
        """A pin, a constant, or a new wire that carries the subtree."""
        if tree[0] == "pin":
            if tree[1] not in self.inputs:
                raise VerilogError(f"function names {tree[1]}, which is not an input")
            return tree[1]
        if tree[0] == "const":
            return f"1'b{tree[1]}"
        wire = f"net_{len(self.wires) + 1}"
        self.wires.append(wire)
        self.drive(wire, tree)
        return wire

    def drive(self, output, tree):
        kind = tree[0]
        if kind in ("pin", "const"):
            self.gates.append(f"buf ({output}, {self.operand(tree)});")
        elif kind == "not" and tree[1][0] in INVERTED:
            terms = [self.operand(term) for term in tree[1][1]]
            self.gates.append(f"{INVERTED[tree[1][0]]} ({output}, {', '.join(terms)});")
        elif kind == "not":
            self.gates.append(f"not ({output}, {self.operand(tree[1])});")
        elif kind in GATES:
            terms = [self.operand(term) for term in tree[1]]
            self.gates.append(f"{GATES[kind]} ({output}, {', '.join(terms)});")
        else:
            raise VerilogError(f"no primitive for {kind}")


# ----------------------------------------------------------------------------
# Specify delays
# ----------------------------------------------------------------------------

def arc_delays(pin, cell):
    """Rise and fall delay per related pin, the largest over that pin's arcs."""
    delays = {}
    for timing in pin.timings:
        if timing.timing_type not in ("combinational", None):
            raise VerilogError(f"{cell}/{pin.name}: {timing.timing_type} arcs have no Verilog form here")
        point = []
        for name in ("cell_rise", "cell_fall"):
            table = timing.tables.get(name)
            if table is None:
                raise VerilogError(f"{cell}/{pin.name}: arc from {timing.related_pin} has no {name}")
            if table.index_2 is None:
                raise VerilogError(f"{cell}/{pin.name}: {name} from {timing.related_pin} is not a slew by load table")
            # Outside a table the nearest entry is its edge, which says nothing of the stated point
            for index, value, unit in ((table.index_1, SLEW_NS, "ns"), (table.index_2, LOAD_PF, "pF")):
                if not index[0] <= value <= index[-1]:
                    raise VerilogError(f"{cell}/{pin.name}: {name} from {timing.related_pin} spans {index[0]:g} to "
                                       f"{index[-1]:g} {unit}, which leaves out {value:g} {unit}")
            row, column = table.nearest(SLEW_NS, LOAD_PF)
            point.append((table[row, column], table.index_1[row], table.index_2[column]))
        rise, fall = point
        worst = delays.get(timing.related_pin)
        if worst is None:
            delays[timing.related_pin] = [rise, fall]
        else:
            worst[0] = max(worst[0], rise, key=lambda entry: entry[0])
            worst[1] = max(worst[1], fall, key=lambda entry: entry[0])
    return delays


def delay(value):
    return f"{value:.3f}"


# ----------------------------------------------------------------------------
# Module text
# ----------------------------------------------------------------------------

def module(cell, source):
    ports = [pin.name for pin in cell.pins]
    inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
    outputs = [pin for pin in cell.pins if pin.direction == "output"]
    others = [pin.name for pin in cell.pins if pin.direction not in ("input", "output")]
    if others:
        raise VerilogError(f"{cell.name}: pins {others} are neither input nor output")

    netlist = Netlist(inputs)
    for pin in outputs:
        if not pin.function:
            raise VerilogError(f"{cell.name}: output {pin.name} has no function")
        try:
            netlist.drive(pin.name, liberty.parse_function(pin.function))
        except VerilogError as error:
            raise VerilogError(f"{cell.name}/{pin.name}: {error}") from None

    paths, points = [], set()
    for pin in outputs:
        for related, (rise, fall) in arc_delays(pin, cell.name).items():
            if related not in inputs:
                raise VerilogError(f"{cell.name}/{pin.name}: related pin {related} is not an input")
            paths.append(f"({related} => {pin.name}) = ({delay(rise[0])}, {delay(fall[0])});")
            points |= {(rise[1], rise[2]), (fall[1], fall[2])}

    entry = library.CELLS.get(cell.name)
    description = entry.description if entry else "cell model"
    lines = [
        "// " + "=" * 76,
        f"// {cell.name}.v    {description}",
        "// " + "=" * 76,
        "",
        f"// Made from {source}.",
    ]
    for slew, load in sorted(points):
        lines.append(f"// Delays are the cell_rise and cell_fall entries at {slew:g} ns input slew and {load:g} pF load.")
    lines += [
        "",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell.name} ({', '.join(ports)});" if ports else f"module {cell.name};",
    ]
    if ports:
        lines.append("")
        lines += [f"\toutput {pin.name};" for pin in outputs]
        lines += [f"\tinput {name};" for name in inputs]
    if netlist.wires:
        lines += ["", *(f"\twire {wire};" for wire in netlist.wires)]
    if netlist.gates:
        lines += ["", *(f"\t{gate}" for gate in netlist.gates)]
    lines += ["", "\tspecify", *(f"\t\t{path}" for path in paths), "\tendspecify", "", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def check_units(library_path):
    """The delays are written in ns against loads in pF, as the Liberty must give them."""
    group = liberty.parse(Path(library_path).read_text())
    time = (group.get("time_unit") or "").replace(" ", "")
    load = [part.strip().lower() for part in group.complex_attribute("capacitive_load_unit") or []]
    if time != "1ns" or load not in (["1", "pf"], ["1.0", "pf"]):
        raise VerilogError(f"{library_path}: time_unit {time or 'missing'} and capacitive_load_unit "
                           f"{','.join(load) or 'missing'}, where the models need 1ns and 1,pf")


def write(library_path, out):
    view = liberty.read(library_path)
    check_units(library_path)
    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in view.cells:
        path = folder / f"{cell.name}.v"
        path.write_text(module(cell, Path(library_path).name))
        written.append(path)
    if not written:
        raise VerilogError(f"{library_path} holds no cells")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tidy_margins.verilog",
                                     description="Verilog models with specify delays from a Liberty file")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--out", default="build/verilog")
    arguments = parser.parse_args(argv)
    try:
        for path in write(arguments.lib, arguments.out):
            print(f"wrote {path}")
    except (VerilogError, liberty.LibertyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
