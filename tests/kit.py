"""Paths and cell list shared by the tests."""

import os
import shutil
import subprocess
import sys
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


def listed_blocks():
    """Names of the blocks in tcl/cells.tcl."""
    done = subprocess.run(["tclsh", str(ROOT / "tcl" / "list_cells.tcl"), "blocks"],
                          capture_output=True, text=True, check=True)
    return done.stdout.split()


def tcl_with(sources, code, folder):
    """Run Tcl code in tclsh after sourcing the given files."""
    path = folder / "script.tcl"
    path.write_text("".join(f"source {source}\n" for source in sources) + code + "\n")
    return subprocess.run(["tclsh", str(path)], capture_output=True, text=True)


def run_magic(script, folder):
    """Run a Tcl script in Magic with the kit's technology and return its output."""
    assert shutil.which("magic"), "magic is not on PATH"
    env = dict(os.environ, TCLLIBPATH=str(ROOT / "tcl"))
    done = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rc()), str(script)],
        cwd=folder, env=env, capture_output=True, text=True,
        stdin=subprocess.DEVNULL)
    return done.stdout + done.stderr


def draw_layouts(script, folder):
    """Run a layout script of tests/cases into a folder and return the folder."""
    print(f"drawing {script.stem} into {folder.name}")
    done = subprocess.run([sys.executable, str(script), str(folder)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder
