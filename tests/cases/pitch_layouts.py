"""Wordline pin layouts for the pitch bench."""

import sys

import klayout.db

from case_files import write_cases

METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_LABEL = (10, 25)
METAL1_LABEL = (8, 25)


def label(layout, cell, layer, text, x, y):
    index = layout.layer(*layer)
    cell.shapes(index).insert(klayout.db.DText(text, x, y))


def column(layout, cell, spacings, names=None, x_step=0.0, layer=METAL2_LABEL):
    """Label one pin a row, each with its Metal2 wire and pin shape."""
    ys = [0.0]
    for spacing in spacings:
        ys.append(ys[-1] + spacing)
    names = names or [f"wl{number}" for number in range(len(ys))]
    for number, (name, y) in enumerate(zip(names, ys)):
        x = number * x_step
        cell.shapes(layout.layer(*METAL2)).insert(klayout.db.DBox(x, y - 0.1, x + 5.0, y + 0.1))
        cell.shapes(layout.layer(*METAL2_PIN)).insert(klayout.db.DBox(x, y - 0.1, x + 0.2, y + 0.1))

        # Add a pin text on 10/2 off the row, which the bench must not read
        label(layout, cell, METAL2_PIN, name, x + 4.0, number * 1.0)
        label(layout, cell, layer, name, x + 0.1, y)


def block(name="block"):
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def spaced(*spacings, **options):
    layout, cell = block()
    column(layout, cell, spacings, **options)
    return layout


def two_tops():
    layout, first = block("block_a")
    column(layout, first, [2.5] * 3)
    column(layout, layout.create_cell("block_b"), [3.0] * 3)
    return layout


def wrong_layer():
    layout, cell = block()
    column(layout, cell, [2.5] * 3, layer=METAL1_LABEL)
    label(layout, cell, METAL2_LABEL, "vdd", 0.0, 10.0)
    label(layout, cell, METAL2_LABEL, "vss", 0.0, -1.0)
    return layout


def subcell():
    layout, top = block()
    row = layout.create_cell("row")
    column(layout, row, [2.5] * 3)
    top.insert(klayout.db.CellInstArray(row.cell_index(), klayout.db.Trans()))
    return layout


CASES = {
    "wide_first": lambda: spaced(2.7, 2.5, 2.5),
    "wide_middle": lambda: spaced(2.5, 2.7, 2.5),
    "wide_last": lambda: spaced(2.5, 2.5, 2.7),
    "two_pins": lambda: spaced(2.5),
    "diagonal": lambda: spaced(2.0, 2.0, x_step=1.5),
    "gap": lambda: spaced(2.5, 2.5, 2.5, names=["wl0", "wl1", "wl3", "wl4"]),
    "no_first": lambda: spaced(2.5, 2.5, names=["wl1", "wl2", "wl3"]),
    "duplicate": lambda: spaced(2.5, 2.5, 2.5, names=["wl0", "wl1", "wl1", "wl2"]),
    "same_point": lambda: spaced(0.0, 2.5),
    "single": lambda: spaced(),
    "two_tops": two_tops,
    "wrong_layer": wrong_layer,
    "subcell": subcell,
}


if __name__ == "__main__":
    sys.exit(write_cases(__file__, {name: draw() for name, draw in CASES.items()}))
