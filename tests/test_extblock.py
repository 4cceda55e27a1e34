"""EXTBlock over each rppd of a GDS that Magic wrote."""

import subprocess
import sys

import klayout.db
import pytest

from kit import ROOT

SCRIPT = ROOT / "layout" / "extblock.py"
POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
METAL1 = (8, 0)


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(klayout.db.DBox(x1, y1, x2, y2))


def resistor(cell, x=0.0):
    """A 10 um wide rppd body between two poly heads, as emprow::filter draws it."""
    box(cell, POLY, x, 0.0, x + 10.0, 0.43)
    box(cell, POLYRES, x, 0.43, x + 10.0, 12.615)
    box(cell, POLY, x, 12.615, x + 10.0, 13.045)


def write(path, draw):
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    draw(layout, top)
    layout.write(str(path))
    return path


def region(path, layer, cell="top"):
    layout = klayout.db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    if index is None:
        return klayout.db.Region()
    return klayout.db.Region(layout.cell(cell).shapes(index))


def run(*paths):
    print(f"running layout/extblock.py on {len(paths)} layouts")
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def test_block_covers_body_and_heads_with_the_grow(tmp_path):
    path = write(tmp_path / "one.gds", lambda layout, top: resistor(top))
    done = run(path)
    assert done.returncode == 0, done.stderr
    assert "1 cells with a resistor" in done.stdout
    block = region(path, EXTBLOCK)
    assert block.count() == 1
    assert block.bbox().to_dtype(0.001) == klayout.db.DBox(-0.18, -0.18, 10.18, 13.225)


def test_block_lands_in_the_cell_that_holds_the_resistor(tmp_path):
    def draw(layout, top):
        child = layout.create_cell("filter")
        resistor(child)
        top.insert(klayout.db.DCellInstArray(child.cell_index(), klayout.db.DTrans(0, True, 5.0, 40.0)))
    path = write(tmp_path / "placed.gds", draw)
    assert run(path).returncode == 0
    assert region(path, EXTBLOCK, "top").is_empty()
    assert region(path, EXTBLOCK, "filter").bbox().to_dtype(0.001) == klayout.db.DBox(-0.18, -0.18, 10.18, 13.225)


def test_two_resistors_get_a_block_each(tmp_path):
    def draw(layout, top):
        resistor(top)
        resistor(top, 20.0)
    path = write(tmp_path / "two.gds", draw)
    assert run(path).returncode == 0
    assert region(path, EXTBLOCK).count() == 2


def test_layout_without_resistor_is_left_as_it_was(tmp_path):
    path = write(tmp_path / "none.gds", lambda layout, top: box(top, METAL1, 0.0, 0.0, 1.0, 1.0))
    before = path.read_bytes()
    done = run(path)
    assert done.returncode == 0
    assert "0 cells with a resistor" in done.stdout
    assert path.read_bytes() == before


def test_body_without_heads_fails(tmp_path):
    path = write(tmp_path / "bare.gds", lambda layout, top: box(top, POLYRES, 0.0, 0.0, 10.0, 12.0))
    done = run(path)
    assert done.returncode == 1
    assert "resistor body with no poly head" in done.stderr


@pytest.mark.parametrize("content", [None, b"not a layout"])
def test_missing_or_garbled_file_fails(tmp_path, content):
    path = tmp_path / "broken.gds"
    if content is not None:
        path.write_bytes(content)
    done = run(path)
    assert done.returncode == 1
    assert ("no layout file" if content is None else "cannot read") in done.stderr
