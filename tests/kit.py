"""Paths and cell list shared by the tests."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def kit_tech(tool):
    """The kit's set-up folder for one tool."""
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / tool


def magic_rc():
    """The kit's Magic start-up file."""
    return kit_tech("magic") / "ihp-sg13g2.magicrc"


def listed_cells():
    """Names of the cells in tcl/cells.tcl, as tcl/list_cells.tcl prints them."""
    done = subprocess.run(["tclsh", str(ROOT / "tcl" / "list_cells.tcl")],
                          capture_output=True, text=True, check=True)
    return done.stdout.split()
