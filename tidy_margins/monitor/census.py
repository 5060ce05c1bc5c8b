# ============================================================================
# census.py    masters and open supply pins of the routed monitor
# ============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

from tidy_margins.monitor import chains

ROOT   = Path(__file__).resolve().parents[2]
ODB    = ROOT / "build" / "block" / "6_final.odb"
CONFIG = ROOT / "block" / "config.mk"

TIMEOUT = 300        # s, one OpenROAD run

TAP   = "tm_tap_1"
FILLS = ("sg13g2_fill_1", "sg13g2_fill_2")
DECAP_COUNTS = {"tm_decap_8": "DECAP_8_COUNT", "tm_decap_4": "DECAP_4_COUNT"}


class CensusError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Dump
# ----------------------------------------------------------------------------

# Every census line starts with a keyword, so a dump that stops early lacks its end markers
SCRIPT = r"""
read_db $::env(DATABASE_ODB)
set block [ord::get_db_block]
if { $block eq "NULL" } {
  error "the database holds no block"
}

set counts [dict create]
set terminals 0
set open {}
foreach instance [$block getInsts] {
  dict incr counts [[$instance getMaster] getName]
  foreach iterm [$instance getITerms] {
    set mterm [$iterm getMTerm]
    if { [$mterm getSigType] in {POWER GROUND} } {
      incr terminals
      if { [$iterm getNet] eq "NULL" } {
        lappend open "[$instance getName]/[$mterm getName]"
      }
    }
  }
}

puts "begin census"
puts "begin masters"
foreach master [lsort [dict keys $counts]] {
  puts "master $master [dict get $counts $master]"
}
puts "end masters"
puts "begin supply"
puts "terminals $terminals"
foreach pin [lsort $open] {
  puts "open $pin"
}
puts "end supply"
puts "end census"
"""


def openroad_batch(script, odb_path, timeout=TIMEOUT):
    """Standard output of a Tcl script that OpenROAD runs on the database in $DATABASE_ODB."""
    path = Path(odb_path)
    if not path.is_file():
        raise CensusError(f"no database {path}")
    if shutil.which("openroad") is None:
        raise CensusError("openroad is not on PATH")

    with tempfile.TemporaryDirectory(prefix="database_") as folder:
        file = Path(folder, "script.tcl")
        file.write_text(script)
        environment = dict(os.environ, DATABASE_ODB=str(path.resolve()))
        command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(file)]
        try:
            done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                                  timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise CensusError(f"openroad took over {timeout} s on {path}") from error
        except OSError as error:
            raise CensusError(f"can't run openroad: {error}") from error

    if done.returncode != 0:
        log = (done.stdout + done.stderr).strip().splitlines()
        raise CensusError(f"openroad exited {done.returncode} on {path}: " + " | ".join(log[-5:]))
    return done.stdout


def dump(odb_path, timeout=TIMEOUT):
    """Census text of a database, from a batch OpenROAD run."""
    lines = openroad_batch(SCRIPT, odb_path, timeout).splitlines()
    if "begin census" not in lines:
        raise CensusError(f"openroad printed no census for {odb_path}: " + " | ".join(lines[-5:]))
    text = "\n".join(lines[lines.index("begin census"):]) + "\n"
    read(text)
    return text


# ----------------------------------------------------------------------------
# Parse
# ----------------------------------------------------------------------------

MARKERS = ["begin census", "begin masters", "end masters", "begin supply", "end supply", "end census"]
COUNT   = re.compile(r"\d+")


def read(text):
    """(Counter of masters, open supply pins as instance/pin) of a census text."""
    masters, open_pins, terminals = Counter(), [], None
    passed = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"line {number} ({line.strip()!r})"
        if " ".join(words) in MARKERS:
            marker = " ".join(words)
            if len(passed) == len(MARKERS) or marker != MARKERS[len(passed)]:
                raise CensusError(f"{where}: out of order")
            passed.append(marker)
            continue

        section = passed[-1] if passed else None
        if section == "begin masters" and words[0] == "master" and len(words) == 3:
            name, count = words[1:]
            if not COUNT.fullmatch(count):
                raise CensusError(f"{where}: count is not a non-negative integer")
            if name in masters:
                raise CensusError(f"{where}: {name} counted twice")
            masters[name] = int(count)
        elif section == "begin supply" and words[0] == "terminals" and len(words) == 2:
            if terminals is not None:
                raise CensusError(f"{where}: second terminal count")
            if not COUNT.fullmatch(words[1]):
                raise CensusError(f"{where}: count is not a non-negative integer")
            terminals = int(words[1])
        elif section == "begin supply" and words[0] == "open" and len(words) == 2:
            instance, _, pin = words[1].rpartition("/")
            if not instance or not pin:
                raise CensusError(f"{where}: not instance/pin")
            if words[1] in open_pins:
                raise CensusError(f"{where}: pin listed twice")
            open_pins.append(words[1])
        else:
            raise CensusError(f"{where}: not understood")

    if len(passed) != len(MARKERS):
        raise CensusError(f"census stops before {MARKERS[len(passed)]!r}")
    if terminals is None:
        raise CensusError("census gives no terminal count")

    # A placed block with no supply terminal at all means the probe saw nothing
    if sum(masters.values()) and not terminals:
        raise CensusError("census found no supply terminal on any instance")
    if len(open_pins) > terminals:
        raise CensusError(f"{len(open_pins)} open supply pins out of {terminals} terminals")
    return masters, open_pins


# ----------------------------------------------------------------------------
# Block configuration
# ----------------------------------------------------------------------------

EXPORT = re.compile(r"export\s+(\w+)\s*=\s*(.*?)\s*")


def stated(name, path=CONFIG):
    """Value of an `export NAME = value` line of the block's config.mk."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = EXPORT.fullmatch(line.split("#")[0].strip())
        if match:
            values[match[1]] = match[2]
    if name not in values:
        raise CensusError(f"{path} sets no {name}")
    return values[name]


def stated_decaps(path=CONFIG):
    counts = {}
    for master, name in DECAP_COUNTS.items():
        value = stated(name, path)
        if not COUNT.fullmatch(value):
            raise CensusError(f"{path}: {name} = {value!r} is not a non-negative integer")
        counts[master] = int(value)
    return counts


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(found, expected, decaps, fills=FILLS):
    """Problems of a census (read's pair) against the netlist's masters and the stated decaps."""
    masters, open_pins = found
    physical = {TAP, *decaps, *fills}
    if physical & set(expected):
        raise ValueError(f"{sorted(physical & set(expected))} are both netlist and physical masters")

    problems = []
    for master in sorted(expected):
        placed, wanted = masters.get(master, 0), expected[master]
        if placed < wanted:
            problems.append(f"{master}: {placed} placed against {wanted} in the netlist, {wanted - placed} removed")
        elif placed > wanted:
            problems.append(f"{master}: {placed} placed against {wanted} in the netlist, {placed - wanted} added")

    if masters.get(TAP, 0) < 1:
        problems.append(f"{TAP}: none placed")
    for master in sorted(decaps):
        placed = masters.get(master, 0)
        if placed != decaps[master]:
            problems.append(f"{master}: {placed} placed against a stated count of {decaps[master]}")

    for master in sorted(set(masters) - set(expected) - physical):
        problems.append(f"{master}: {masters[master]} placed, not a master of the netlist or a physical cell")

    problems += [f"{pin}: supply pin on no net" for pin in open_pins]
    return problems


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def report(found, expected, decaps, fills=FILLS):
    masters, open_pins = found
    wanted = dict(expected)
    wanted.update(decaps)
    rows = []
    for master in sorted(masters.keys() | wanted.keys()):
        if master in wanted:
            target = str(wanted[master])
        elif master == TAP:
            target = ">= 1"
        elif master in fills:
            target = "any"
        else:
            target = "0"
        rows.append((master, masters.get(master, 0), target))

    width = max(len(row[0]) for row in rows)
    lines = [f"{'master':<{width}}  {'placed':>7}  {'wanted':>7}"]
    lines += [f"{name:<{width}}  {count:>7}  {target:>7}" for name, count, target in rows]
    lines.append(f"{'total':<{width}}  {sum(masters.values()):>7}")
    lines.append("")
    lines.append(f"open supply pins: {len(open_pins)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="census of the routed monitor block against its netlist")
    parser.add_argument("odb", nargs="?", default=str(ODB))
    parser.add_argument("--config", default=str(CONFIG))
    arguments = parser.parse_args(argv)

    try:
        found = read(dump(arguments.odb))
        expected = chains.masters()
        decaps = stated_decaps(arguments.config)
        problems = compare(found, expected, decaps)
    except (CensusError, OSError, ValueError) as error:
        print(f"census: {error}", file=sys.stderr)
        return 1

    print(report(found, expected, decaps))
    print()
    print(f"problems: {len(problems)}")
    for problem in problems:
        print(f"  {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
