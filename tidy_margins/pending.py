# ============================================================================
# pending.py    the pending list held to the configuration
# ============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path

from tidy_margins import library

NAME = "tidy_margins"

# ----------------------------------------------------------------------------
# Parts of the specification that must be built or listed
# ----------------------------------------------------------------------------

FAULTS = {
    "tiehi_output_contact": "tests/faults/tiehi_output_contact.patch",
    "nor3_series_pmos_cut": "tests/faults/nor3_series_pmos_cut.patch",
}

BENCHES = ("tie_dc", "decap_dc", "spare_power", "antenna_dc", "fill_dc")

# A study is built once its marker file exists
STUDIES = {
    "sizing":        "tidy_margins/sizing/__init__.py",
    "monitor_block": "block/config.mk",
    "chains":        "signoff/monitor.toml",
    "droop":         "tidy_margins/droop/__init__.py",
}

ROW = re.compile(r"(\S+)\s+(\S.*)")


class PendingError(RuntimeError):
    pass


def read(path):
    """Rows of the pending list as key: reason."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"no pending list at {path}")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.fullmatch(line.strip())
        if not match or ":" not in match[1]:
            raise PendingError(f"{path}:{number}: a row is a key and a reason: {line!r}")
        key, reason = match[1], match[2]
        if key in rows:
            raise PendingError(f"{path}:{number}: {key} is listed twice")
        if key.startswith(f"{NAME}:") and re.match(r"tool:", reason) is None and len(reason.split()) < 3:
            raise PendingError(f"{path}:{number}: {key} needs a reason in words")
        rows[key] = reason
    return rows


def configuration(path, root):
    """The project's configuration with its included files added."""
    path = Path(path)
    try:
        own = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PendingError(f"can't read {path}: {error}") from error
    included = []
    for name in ([own["include"]] if isinstance(own.get("include"), str) else own.get("include", [])):
        try:
            included.append(tomllib.loads(Path(root, name).read_text()))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise PendingError(f"can't read {name}: {error}") from error
    return own, included


def faults(rows, own, included, root):
    problems = []
    config = own.get("library", {})
    cells = set(config.get("cells", []))
    every = set(library.CELLS) | set(library.PLANNED)

    # cells
    for name in sorted(every):
        listed = f"unbuilt:cell:{name}" in rows
        if (name in cells) == listed:
            problems.append(f"cell {name} must be in [library] cells or have an unbuilt:cell row, not {'both' if listed else 'neither'}")
    for name in cells - every:
        problems.append(f"cell {name} is configured but is not in the cell table")
    for key in rows:
        if key.startswith("unbuilt:cell:") and key.split(":", 2)[2] not in every:
            problems.append(f"{key} names no cell of the specification")

    # faults
    patches = {entry.get("patch") for entry in own.get("fault", [])}
    for name, patch in FAULTS.items():
        listed = f"unbuilt:fault:{name}" in rows
        if (patch in patches) == listed:
            problems.append(f"fault {name} must be a [[fault]] or have an unbuilt:fault row, not {'both' if listed else 'neither'}")
        if patch in patches and not Path(root, patch).is_file():
            problems.append(f"fault {name}: no file {patch}")

    # benches and the locked rows that read them
    benches = {entry.get("name") for entry in own.get("bench", [])}
    for name in BENCHES:
        listed = f"unbuilt:bench:{name}" in rows
        if (name in benches) == listed:
            problems.append(f"bench {name} must be configured or have an unbuilt:bench row, not {'both' if listed else 'neither'}")
    for part in included:
        for spec in part.get("spec", []):
            bench = spec.get("figure", "").split(".")[0]
            key = f"{NAME}:spec:{spec.get('name')}"
            if bench not in benches and not spec.get("stretch") and key not in rows:
                problems.append(f"locked row {spec.get('name')} reads bench {bench}, which is not built, and is not pending")
        for goal in part.get("goal", []):
            cell = goal.get("figure", "").split(".")[0]
            key = f"{NAME}:goals:{goal.get('figure')}"
            if cell not in cells and key not in rows:
                problems.append(f"goal {goal.get('figure')} is on a cell not built, and is not pending")
            if cell in cells and key in rows:
                problems.append(f"goal {goal.get('figure')} is on a built cell and must not be pending")

    # studies
    for name, marker in STUDIES.items():
        listed = f"unbuilt:study:{name}" in rows
        if Path(root, marker).exists() == listed:
            problems.append(f"study {name} must be built ({marker}) or have an unbuilt:study row, not {'both' if listed else 'neither'}")
    return problems


def check(root="."):
    root = Path(root)
    rows = read(root / "signoff" / "pending")
    own, included = configuration(root / "signoff" / f"{NAME}.toml", root)
    return faults(rows, own, included, root)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the pending list held to the configuration")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    problems = check(arguments.root)
    for problem in problems:
        print(problem)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
