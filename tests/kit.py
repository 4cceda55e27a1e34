"""Paths and cell list shared by the tests."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db
import klayout.rdb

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


def kit_drc_markers(path, table, folder):
    """Run one table of the kit's KLayout deck on a layout, without density, and return
    each marker as its category and a polygon in um (None for a marker of another kind)."""
    print(f"kit {table} deck on {path.name}")
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(
        [sys.executable, str(kit_tech("klayout") / "tech" / "drc" / "run_drc.py"), f"--path={path}",
         f"--table={table}", f"--run_dir={folder}", "--no_density"],
        cwd=folder, capture_output=True, text=True)
    reports = list(folder.glob(f"*_{table}.lyrdb"))
    assert len(reports) == 1, done.stdout[-2000:] + done.stderr[-2000:]
    database = klayout.rdb.ReportDatabase("")
    database.load(str(reports[0]))
    markers = []
    for item in database.each_item():
        category = database.category_by_id(item.category_id()).name()
        for value in item.each_value():
            if value.is_edge_pair():
                shape = value.edge_pair().polygon(0)
            elif value.is_polygon():
                shape = value.polygon()
            elif value.is_box():
                shape = klayout.db.DPolygon(value.box())
            else:
                shape = None
            markers.append((category, shape))
    print(f"kit markers: {[(category, str(shape)) for category, shape in markers]}")
    return markers


def printed_figures(output, names):
    """Each named figure of a bench, printed once as a finite number, or an error that names it."""
    figures = {}
    for name in names:
        found = [line for line in output.splitlines() if re.match(rf"^\s*{name}\s*=", line)]
        if not found:
            raise KeyError(f"the bench printed no {name}")
        if len(found) > 1:
            raise ValueError(f"the bench printed {name} {len(found)} times")
        text = found[0].split("=", 1)[1].strip()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
        figures[name] = value
    return figures
