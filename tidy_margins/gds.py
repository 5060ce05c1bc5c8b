# ============================================================================
# gds.py    writes every cell layout into build/gds
# ============================================================================

import argparse
import importlib.util
import sys
from pathlib import Path


def generator(root, name):
    path = Path(root, "cells", name, f"{name}.py")
    if not path.is_file():
        raise FileNotFoundError(f"no generator {path}")
    spec = importlib.util.spec_from_file_location(f"cells.{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="build/gds")
    arguments = parser.parse_args(argv)
    for name in arguments.cells:
        path = generator(arguments.root, name).build().write(Path(arguments.out, f"{name}.gds"))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
