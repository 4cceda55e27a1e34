"""Writer of the drawn test layouts."""

import sys
from pathlib import Path


def write_cases(script, cases):
    """Write each case layout as NAME.gds into the folder that the command line names."""
    name = Path(script).stem
    if len(sys.argv) != 2:
        print(f"usage: python3 tests/cases/{name}.py FOLDER", file=sys.stderr)
        return 2
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for case, layout in cases.items():
        layout.write(str(folder / f"{case}.gds"))
        print(f"{name}: wrote {case}.gds")
    return 0
