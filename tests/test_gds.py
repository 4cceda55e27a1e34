"""GDS writer for the listed cells."""

import os
import shutil
import subprocess

import pytest

from kit import ROOT, listed_blocks, listed_cells, magic_rc


def write_gds(tcl, folder):
    assert shutil.which("magic"), "magic is not on PATH"
    env = dict(os.environ, TCLLIBPATH=str(tcl), EMPROW_GDS=str(folder))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rc()), str(tcl / "gds.tcl")],
                          cwd=folder.parent, env=env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def test_every_listed_cell_is_written(tmp_path):
    print("writing the listed cells and blocks")
    done = write_gds(ROOT / "tcl", tmp_path / "gds")
    assert done.returncode == 0, done.stderr
    names = listed_cells() + listed_blocks()
    assert len(names) >= 8
    assert "emprow_rows8" in names
    assert sorted(path.stem for path in (tmp_path / "gds").glob("*.gds")) == sorted(names)


def test_missing_list_fails_the_build(tmp_path):
    tcl = tmp_path / "tcl"
    shutil.copytree(ROOT / "tcl", tcl)
    (tcl / "cells.tcl").unlink()
    done = write_gds(tcl, tmp_path / "gds")
    assert done.returncode != 0
    assert "cells.tcl" in done.stderr


@pytest.mark.parametrize("cells, sizing, message", [
    ("set emprow_cells {\n    {inv -size 1}\n    {inv -size 0}\n}\nset emprow_blocks {}\n", True,
     "-size must be above zero"),
    ("set emprow_cells {\n    {inv -size 1}\n}\nset emprow_blocks {\n    {rows -first 1 -count 8}\n}\n", True,
     "-first must be even"),
    (None, False, "no sizes file"),
], ids=["bad-cell", "bad-block", "missing-sizes"])
def test_bad_entry_fails_the_build(tmp_path, cells, sizing, message):
    tcl = tmp_path / "tcl"
    shutil.copytree(ROOT / "tcl", tcl)
    if sizing:
        shutil.copytree(ROOT / "sizing", tmp_path / "sizing")
    if cells is not None:
        (tcl / "cells.tcl").write_text(cells)
    print(f"drawing with a bad entry, expecting: {message}")
    done = write_gds(tcl, tmp_path / "gds")
    assert done.returncode != 0
    assert message in done.stderr
