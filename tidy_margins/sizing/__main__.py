# ============================================================================
# __main__.py    command line of the sizing study
# ============================================================================

import argparse
import os
import sys
import time
from pathlib import Path

from tidy_margins import kit
from tidy_margins.characterise import CharacteriseError, corners
from tidy_margins.sizing import SizingError, report, study


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tidy_margins.sizing",
                                     description="spare gate sizing sweep in ngspice on the schematic")
    parser.add_argument("step", choices=["sweep", "confirm", "report"])
    parser.add_argument("--kinds", nargs="+", default=list(study.KINDS), choices=list(study.KINDS))
    parser.add_argument("--data", default=str(study.ROOT / "doc" / "sizing"))
    parser.add_argument("--work", default="build/sizing")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--jobs", type=int, default=max(1, len(os.sched_getaffinity(0))))
    arguments = parser.parse_args(argv)

    try:
        chosen = [corners.find(name) for name in study.CORNERS]
        if arguments.step == "sweep":
            for kind in arguments.kinds:
                start = time.monotonic()
                rows = study.sweep(kind, chosen, Path(arguments.work, "sweep", kind), arguments.jobs,
                                   study.layout_fits)
                path = study.write_rows(rows, study.sweep_path(kind, arguments.data))
                print(f"wrote {path} ({len(rows)} rows, {time.monotonic() - start:.0f} s)")
        elif arguments.step == "confirm":
            for kind in arguments.kinds:
                candidates = study.points(study.read_rows(study.sweep_path(kind, arguments.data)), kind,
                                          study.layout_fits)
                rows, size = study.search(kind, candidates, chosen, arguments.netlists,
                                          Path(arguments.work, "confirm", kind))
                path = study.write_rows(rows, study.confirm_path(kind, arguments.data))
                print(f"wrote {path}; {study.CELLS[kind]} holds at {size.label()}")
        else:
            results = [study.result(kind, arguments.data) for kind in arguments.kinds]
            for found in results:
                print(report.summary(found))
            print(f"wrote {report.write(results, arguments.data)}")
    except (SizingError, CharacteriseError, kit.KitError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
