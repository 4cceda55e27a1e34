"""Wide-metal spacing layouts."""

import sys

import klayout.db

from case_files import write_cases

ACTIV = (1, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# Neighbours narrow enough never to count as wide themselves
NARROW = {METAL1: 0.2, METAL2: 0.2, METAL3: 0.3, METAL5: 0.2, TOPMETAL2: 2.0}


def block(name="block"):
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def box(layout, cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(klayout.db.DBox(x0, y0, x1, y1))


def beside(layout, cell, layer, width, gap, run, x=0.0, y=0.0, left=False):
    """A vertical wide line with a narrow neighbour facing it over the run."""
    margin = max(0.45, run / 20)
    box(layout, cell, layer, x, y, x + width, y + run + 2 * margin)
    neighbour = NARROW[layer]
    if left:
        box(layout, cell, layer, x - gap - neighbour, y + margin, x - gap, y + margin + run)
    else:
        box(layout, cell, layer, x + width + gap, y + margin, x + width + gap + neighbour, y + margin + run)


def pair(layer, width, gap, run):
    layout, cell = block()
    beside(layout, cell, layer, width, gap, run)
    return layout


def two_gaps(worse_left):
    """A wide Metal1 line between neighbours at 0.20 and 0.21 um, drawn from left to right."""
    layout, cell = block()
    left, right = (0.20, 0.21) if worse_left else (0.21, 0.20)
    box(layout, cell, METAL1, -left - 0.2, 0.45, -left, 2.55)
    box(layout, cell, METAL1, 0.0, 0.0, 0.31, 3.0)
    box(layout, cell, METAL1, 0.31 + right, 0.45, 0.51 + right, 2.55)
    return layout


def wide_pair():
    layout, cell = block()
    box(layout, cell, METAL1, 0.0, 0.0, 0.31, 2.0)
    box(layout, cell, METAL1, 0.52, 0.0, 0.83, 2.0)
    return layout


def notch():
    """One polygon, a wide arm and a narrow arm joined at the foot."""
    layout, cell = block()
    outline = [(0.0, 0.0), (0.0, 1.5), (0.31, 1.5), (0.31, 0.4), (0.52, 0.4),
               (0.52, 1.5), (0.72, 1.5), (0.72, 0.0)]
    polygon = klayout.db.DPolygon([klayout.db.DPoint(x, y) for x, y in outline])
    cell.shapes(layout.layer(*METAL1)).insert(polygon)
    return layout


def shielded(overhang):
    """A plate, a narrow line at 0.18 um and a second line 0.18 um behind it."""
    layout, cell = block()
    box(layout, cell, METAL1, 0.0, 0.0, 10.1, 12.1)
    box(layout, cell, METAL1, 10.28, 1.0 - overhang, 10.44, 11.1 + overhang)
    box(layout, cell, METAL1, 10.62, 1.0, 10.92, 11.1)
    return layout


def hierarchy():
    """A failing pair in a rotated subcell, and a second wide line split between two cells."""
    layout, top = block()
    whole = layout.create_cell("whole")
    beside(layout, whole, METAL1, 0.31, 0.21, 1.1)
    top.insert(klayout.db.DCellInstArray(whole.cell_index(), klayout.db.DTrans(1, False, 20.0, 0.0)))

    line = layout.create_cell("line")
    box(layout, line, METAL1, 0.0, 0.0, 0.31, 2.0)
    top.insert(klayout.db.DCellInstArray(line.cell_index(), klayout.db.DTrans(0, False, 40.0, 0.0)))
    box(layout, top, METAL1, 40.52, 0.45, 40.72, 1.55)
    return layout


def mixed():
    """Violations of four rules, drawn in the opposite order to the report."""
    layout, cell = block()
    beside(layout, cell, TOPMETAL2, 5.1, 4.9, 50.1, x=100.0)
    beside(layout, cell, METAL5, 0.40, 0.23, 1.1, x=60.0)
    beside(layout, cell, METAL1, 10.1, 0.59, 10.1, x=30.0)
    beside(layout, cell, METAL1, 0.31, 0.21, 1.1)
    return layout


def two_tops():
    layout, first = block("block_a")
    beside(layout, first, METAL1, 0.31, 0.21, 1.1)
    beside(layout, layout.create_cell("block_b"), METAL1, 0.31, 0.22, 1.1)
    return layout


def no_metal():
    layout, cell = block()
    box(layout, cell, ACTIV, 0.0, 0.0, 2.0, 1.0)
    cell.shapes(layout.layer(8, 25)).insert(klayout.db.DText("vdd", 0.5, 0.5))
    return layout


def no_cells():
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    return layout


CASES = {
    # Metal1 beside a line wider than 0.3 um
    "m1e_fail": lambda: pair(METAL1, 0.31, 0.21, 1.1),
    "m1e_space_ok": lambda: pair(METAL1, 0.31, 0.22, 1.1),
    "m1e_run_ok": lambda: pair(METAL1, 0.31, 0.21, 0.9),
    "m1e_width_ok": lambda: pair(METAL1, 0.30, 0.21, 1.1),
    "m1e_space_grid": lambda: pair(METAL1, 0.31, 0.219, 1.1),
    "m1e_run_grid": lambda: pair(METAL1, 0.31, 0.21, 1.001),
    "m1e_run_grid_ok": lambda: pair(METAL1, 0.31, 0.21, 1.0),
    "m1e_width_grid": lambda: pair(METAL1, 0.301, 0.21, 1.1),

    # Metal2 and Metal5 beside a line wider than 0.39 um
    "m2e_fail": lambda: pair(METAL2, 0.40, 0.23, 1.1),
    "m2e_space_ok": lambda: pair(METAL2, 0.40, 0.24, 1.1),
    "m2e_run_ok": lambda: pair(METAL2, 0.40, 0.23, 0.9),
    "m2e_width_ok": lambda: pair(METAL2, 0.39, 0.23, 1.1),
    "m5e_fail": lambda: pair(METAL5, 0.40, 0.23, 1.1),
    "m5e_space_ok": lambda: pair(METAL5, 0.40, 0.24, 1.1),
    "m5e_run_ok": lambda: pair(METAL5, 0.40, 0.23, 0.9),
    "m5e_width_ok": lambda: pair(METAL5, 0.39, 0.23, 1.1),

    # Metal1 and Metal3 beside a line wider than 10 um
    "m1f_fail": lambda: pair(METAL1, 10.1, 0.59, 10.1),
    "m1f_space_ok": lambda: pair(METAL1, 10.1, 0.60, 10.1),
    "m1f_width_ok": lambda: pair(METAL1, 9.9, 0.59, 10.1),
    "m1f_run_ok": lambda: pair(METAL1, 10.1, 0.59, 9.9),
    "m3f_fail": lambda: pair(METAL3, 10.1, 0.59, 10.1),
    "m3f_space_ok": lambda: pair(METAL3, 10.1, 0.60, 10.1),
    "m3f_width_ok": lambda: pair(METAL3, 9.9, 0.59, 10.1),
    "m3f_run_ok": lambda: pair(METAL3, 10.1, 0.59, 9.9),

    # TopMetal2 beside a line wider than 5 um
    "tm2_fail": lambda: pair(TOPMETAL2, 5.1, 4.9, 50.1),
    "tm2_space_ok": lambda: pair(TOPMETAL2, 5.1, 5.0, 50.1),
    "tm2_width_ok": lambda: pair(TOPMETAL2, 4.9, 4.9, 50.1),
    "tm2_run_ok": lambda: pair(TOPMETAL2, 5.1, 4.9, 49.9),

    # Shapes and ordering
    "worse_left": lambda: two_gaps(True),
    "worse_right": lambda: two_gaps(False),
    "wide_pair": wide_pair,
    "notch": notch,
    "shielded": lambda: shielded(0.5),
    "shielded_flush": lambda: shielded(0.0),
    "hierarchy": hierarchy,
    "mixed": mixed,
    "two_tops": two_tops,
    "no_metal": no_metal,
    "no_cells": no_cells,
}


if __name__ == "__main__":
    sys.exit(write_cases(__file__, {name: draw() for name, draw in CASES.items()}))
