# ============================================================================
# schematic.py    LVS schematic of the routed monitor block
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

from tidy_margins import kit, library
from tidy_margins.characterise import CharacteriseError, spice
from tidy_margins.monitor import census

ROOT    = Path(__file__).resolve().parents[2]
VERILOG = ROOT / "block" / "monitor.v"
ODB     = ROOT / "build" / "block" / "6_final.odb"
OUT     = ROOT / "build" / "monitor" / "monitor.cdl"

SUPPLIES = ("VDD", "VSS")
TIMEOUT  = 300       # s, one OpenROAD run


class SchematicError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Structural Verilog
# ----------------------------------------------------------------------------

NAME       = r"[A-Za-z_][A-Za-z0-9_$]*"
HEADER     = re.compile(rf"module\s+({NAME})\s*\(([^)]*)\)\s*;")
DECLARE    = re.compile(rf"(input|output|wire)\s+({NAME})\s*;")
INSTANCE   = re.compile(rf"({NAME})\s+({NAME})\s*\((.*)\)\s*;")
CONNECTION = re.compile(rf"\.({NAME})\s*\(\s*({NAME})?\s*\)")


def read_verilog(path=VERILOG):
    """(module, ports, instances) of a flat structural netlist, instances as (name, master, {pin: net})."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"no netlist {path}")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    match = HEADER.search(text)
    if not match:
        raise SchematicError(f"{path}: no module header")
    module = match[1]
    ports = [port.strip() for port in match[2].split(",") if port.strip()]
    body, end = text[match.end():], None
    if "endmodule" not in body:
        raise SchematicError(f"{path}: no endmodule")
    body, _, end = body.partition("endmodule")
    if end.strip():
        raise SchematicError(f"{path}: text after endmodule")

    declared, nets, instances, seen = {}, set(), [], set()
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        statement += ";"
        if match := DECLARE.fullmatch(statement):
            kind, name = match.groups()
            if kind == "wire":
                nets.add(name)
            else:
                declared[name] = kind
        elif match := INSTANCE.fullmatch(statement):
            master, name, connections = match.groups()
            if name in seen:
                raise SchematicError(f"{path}: instance {name} twice")
            seen.add(name)
            pins = {}
            for part in connections.split(","):
                found = CONNECTION.fullmatch(part.strip())
                if not found:
                    raise SchematicError(f"{path}: {name}: connection {part.strip()!r} not understood")
                if found[1] in pins:
                    raise SchematicError(f"{path}: {name}: pin {found[1]} connected twice")
                pins[found[1]] = found[2]
            instances.append((name, master, pins))
        else:
            raise SchematicError(f"{path}: statement {statement!r} not understood")

    if sorted(declared) != sorted(ports):
        raise SchematicError(f"{path}: the header's ports and the declared ports differ")
    known = nets | set(ports)
    for name, _, pins in instances:
        for pin, net in pins.items():
            if net is not None and net not in known:
                raise SchematicError(f"{path}: {name}.{pin} is on {net}, which is not declared")
    return module, ports, instances


# ----------------------------------------------------------------------------
# Subcircuit pins
# ----------------------------------------------------------------------------

def kit_cdl():
    path = kit.root() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
    if not path.is_file():
        raise SchematicError(f"no kit netlist {path}")
    return path


def own_cdl(cell):
    return ROOT / "cells" / cell / f"{cell}.cdl"

# ----------------------------------------------------------------------------
# Physical cells from the routed database
# ----------------------------------------------------------------------------

# Masters with no signal pin, and antenna cells with their diode pin
SCRIPT = r"""
read_db $::env(DATABASE_ODB)
set block [ord::get_db_block]
if { $block eq "NULL" } {
  error "the database holds no block"
}
puts "begin physical"
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  set signals {}
  foreach iterm [$instance getITerms] {
    if { [[$iterm getMTerm] getSigType] ni {POWER GROUND} } {
      set net [$iterm getNet]
      lappend signals "[[$iterm getMTerm] getName]=[expr {$net eq "NULL" ? "-" : [$net getName]}]"
    }
  }
  puts "instance [$instance getName] [$master getName] [$master getType] $signals"
}
puts "end physical"
"""

LINE = re.compile(rf"instance\s+(\S+)\s+(\S+)\s+(\S+)((?:\s+{NAME}=\S+)*)")


def dump(odb_path=ODB, timeout=TIMEOUT):
    """Instance lines of a routed database, from a batch OpenROAD run."""
    try:
        lines = census.openroad_batch(SCRIPT, odb_path, timeout).splitlines()
    except census.CensusError as error:
        raise SchematicError(str(error)) from error
    if "begin physical" not in lines or "end physical" not in lines:
        raise SchematicError(f"openroad gave no instance list for {odb_path}: " + " | ".join(lines[-5:]))
    return "\n".join(lines[lines.index("begin physical"):lines.index("end physical") + 1]) + "\n"


def physical(text, logic):
    """Instances of a dump that the schematic takes from the database, as (name, master, {pin: net})."""
    lines = text.strip().splitlines()
    if not lines or lines[0] != "begin physical" or lines[-1] != "end physical":
        raise SchematicError("instance list lacks its begin or end marker")
    found = []
    for line in lines[1:-1]:
        match = LINE.fullmatch(line.strip())
        if not match:
            raise SchematicError(f"instance line {line!r} not understood")
        name, master, kind, signals = match.groups()
        pins = dict(part.split("=", 1) for part in signals.split())
        if name in logic:
            continue
        # Router diodes keep their net, cells with no signal pin are wells, rails and decaps
        if kind == "CORE_ANTENNACELL":
            found.append((name, master, {pin: None if net == "-" else net for pin, net in pins.items()}))
        elif not pins:
            found.append((name, master, {}))
    return found


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def write(module, ports, logic, cells, pin_orders, own_text):
    """CDL of the block: its logic from the netlist, its physical cells from the database."""
    lines = ["* Generated by python3 -m tidy_margins.monitor.schematic from block/monitor.v and",
             "* build/block/6_final.odb; do not edit.",
             ""]
    lines += [own_text[master] + "\n" for master in sorted(own_text)]
    lines.append(f".SUBCKT {module} " + " ".join(ports + list(SUPPLIES)))
    for name, master, pins in logic + cells:
        if master not in pin_orders:
            raise SchematicError(f"{name}: no subcircuit {master}")
        order = pin_orders[master]
        unknown = set(pins) - set(order)
        if unknown:
            raise SchematicError(f"{name}: {master} has no pin {', '.join(sorted(unknown))}")
        nets = []
        for pin in order:
            if pin in SUPPLIES:
                nets.append(pin)
            elif pins.get(pin) is None:
                nets.append(f"{name}_{pin}_open")
            else:
                nets.append(pins[pin])
        lines.append(f"X{name} " + " ".join(nets) + f" {master}")
    lines += [".ENDS", ""]
    return "\n".join(lines)


def schematic(verilog=VERILOG, odb=ODB, dumped=None):
    module, ports, logic = read_verilog(verilog)
    cells = physical(dumped if dumped is not None else dump(odb), {name for name, _, _ in logic})
    masters = {master for _, master, _ in logic + cells}

    # Own cells' netlists go into the schematic; kit cells come from the kit
    pin_orders, own_text = {}, {}
    try:
        for master in sorted(masters):
            path = own_cdl(master) if master in library.CELLS else kit_cdl()
            pin_orders[master] = spice.subckt_ports(path, master)
            if master in library.CELLS:
                own_text[master] = path.read_text().strip()
    except CharacteriseError as error:
        raise SchematicError(str(error)) from error
    return write(module, ports, logic, cells, pin_orders, own_text)


def ports(verilog=VERILOG):
    """Port order of the block's LVS schematic."""
    return read_verilog(verilog)[1] + list(SUPPLIES)


def main(argv=None):
    parser = argparse.ArgumentParser(description="writes the routed monitor block's LVS schematic")
    parser.add_argument("--verilog", default=str(VERILOG))
    parser.add_argument("--odb", default=str(ODB))
    parser.add_argument("--out", default=str(OUT))
    arguments = parser.parse_args(argv)
    try:
        text = schematic(arguments.verilog, arguments.odb)
    except (SchematicError, kit.KitError, OSError) as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}: {text.count(chr(10) + 'X')} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
