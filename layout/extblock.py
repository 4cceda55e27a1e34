"""Add the EXTBlock of every rppd to a GDS that Magic wrote."""

import argparse
import sys
from pathlib import Path

import klayout.db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "checks"))
from flat_layout import LAYERS, LayoutError, read_layout  # noqa: E402

# Magic's own output rule grows the resistor's poly by this much (Rsil.e)
GROW_UM = 0.18


class ExtblockError(Exception):
    """The layout can't be mended."""


def mend(path):
    """Cover each cell's resistor poly with EXTBlock, and return how many cells took some."""
    layout = read_layout(path)
    poly = layout.layer(*LAYERS["gatpoly_drw"])
    marker = layout.layer(*LAYERS["polyres_drw"])
    block = layout.layer(*LAYERS["extblock_drw"])
    grow = round(GROW_UM / layout.dbu)

    # Cover each resistor body and its contacted poly heads, cell by cell, so that the block follows each instance
    mended = 0
    for cell in layout.each_cell():
        markers = klayout.db.Region(cell.shapes(marker))
        if markers.is_empty():
            continue
        heads = klayout.db.Region(cell.shapes(poly)).merged().interacting(markers)
        if heads.is_empty():
            raise ExtblockError(f"{cell.name} in {path} has a resistor body with no poly head")
        resistors = (heads + markers).merged().sized(grow)
        cell.shapes(block).insert((resistors - klayout.db.Region(cell.shapes(block))).merged())
        mended += 1
    if mended:
        layout.write(str(path))
    return mended


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layouts", nargs="+", help="GDS files to mend in place")
    args = parser.parse_args(argv)
    try:
        for path in args.layouts:
            print(f"extblock: {path}: {mend(path)} cells with a resistor")
    except (ExtblockError, LayoutError) as error:
        print(f"extblock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
