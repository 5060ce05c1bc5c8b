# ============================================================================
# spice.py    netlists, decks and batch ngspice runs
# ============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

from tidy_margins.characterise import CharacteriseError, corners

RESULTS = "results.txt"
TIMEOUT = 600

VECTOR = re.compile(r"[a-z][a-z0-9_]*")
RESULT = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")
FAILURE = re.compile(r"^[ \t]*(error|fatal)|simulation\(s\) aborted|timestep too small", re.IGNORECASE | re.MULTILINE)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def subckt_ports(path, name):
    """Port order of subcircuit name in a SPICE file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"no netlist for {name}: {error}") from error
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise CharacteriseError(f"subcircuit {name} in {path} has no ports")
            return ports
    raise CharacteriseError(f"{path} holds no subcircuit {name}")


# ----------------------------------------------------------------------------
# Control statements
# ----------------------------------------------------------------------------

def measure(name, expression):
    """Control lines that store a scalar and append it to the results file."""
    if not VECTOR.fullmatch(name):
        raise CharacteriseError(f"{name!r} can't be an ngspice vector name (lower case, digits, _)")
    return [f"let {name} = {expression}", f"print {name} >> {RESULTS}"]


def parse_results(text, source="results"):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = RESULT.fullmatch(line.strip())
        if not match:
            raise CharacteriseError(f"{source}:{number}: unparsed line {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise CharacteriseError(f"{source}:{number}: {match[1]} is {match[2]!r}, not a number") from None
        if not math.isfinite(value):
            raise CharacteriseError(f"{source}:{number}: {match[1]} is {match[2]}")
        if match[1] in values:
            raise CharacteriseError(f"{source}:{number}: {match[1]} printed twice")
        values[match[1]] = value
    return values


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def deck_text(title, corner, includes, circuit, control):
    lines = [f"* {title}", *corners.model_lines(corner)]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines += ["", *circuit, "", ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, title, corner, includes, circuit, control, names, timeout=TIMEOUT):
    """Runs one deck in its own folder and returns the values printed under names."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(corners.spiceinit_lines()) + "\n")
    (folder / RESULTS).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck_text(title, corner, includes, circuit, control))

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    log = folder / "run.log"
    try:
        with log.open("w") as stream:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                  stdout=stream, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError as error:
        raise CharacteriseError(f"ngspice can't be started: {error}") from error
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"ngspice ran past {timeout} s in {folder}") from None

    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise CharacteriseError(f"ngspice exited with {done.returncode} in {folder}:\n{tail(text)}")
    failure = FAILURE.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0]
        raise CharacteriseError(f"ngspice reported {line.strip()!r} in {log}")

    path = folder / RESULTS
    if not path.exists():
        raise CharacteriseError(f"ngspice wrote no {RESULTS} in {folder}:\n{tail(text)}")
    values = parse_results(path.read_text(), str(path))
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacteriseError(f"no value for {', '.join(missing)} in {path}")
    extra = sorted(set(values) - set(names))
    if extra:
        raise CharacteriseError(f"unexpected values {', '.join(extra)} in {path}")
    return values


def tail(text, lines=15):
    return "\n".join(text.rstrip().splitlines()[-lines:])
