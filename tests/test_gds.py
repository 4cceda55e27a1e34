"""GDS writer for the listed cells."""

import os
import shutil
import subprocess

from kit import ROOT, listed_cells, magic_rc


def write_gds(tcl, folder):
    assert shutil.which("magic"), "magic is not on PATH"
    env = dict(os.environ, TCLLIBPATH=str(tcl), EMPROW_GDS=str(folder))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rc()), str(tcl / "gds.tcl")],
                          cwd=folder.parent, env=env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def test_every_listed_cell_is_written(tmp_path):
    print("writing the listed cells")
    done = write_gds(ROOT / "tcl", tmp_path / "gds")
    assert done.returncode == 0, done.stderr
    names = listed_cells()
    assert len(names) >= 7
    assert sorted(path.stem for path in (tmp_path / "gds").glob("*.gds")) == sorted(names)


def test_bad_entry_fails_the_build(tmp_path):
    tcl = tmp_path / "tcl"
    shutil.copytree(ROOT / "tcl", tcl)
    (tcl / "cells.tcl").write_text("set emprow_cells {\n    {inv -size 1}\n    {inv -size 0}\n}\n")
    done = write_gds(tcl, tmp_path / "gds")
    assert done.returncode != 0
    assert "-size must be above zero" in done.stderr


def test_missing_list_fails_the_build(tmp_path):
    tcl = tmp_path / "tcl"
    shutil.copytree(ROOT / "tcl", tcl)
    (tcl / "cells.tcl").unlink()
    done = write_gds(tcl, tmp_path / "gds")
    assert done.returncode != 0
    assert "cells.tcl" in done.stderr
