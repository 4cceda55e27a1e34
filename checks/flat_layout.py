"""Layout reading for the own layout checks."""

from pathlib import Path

import klayout.db


class LayoutError(Exception):
    """The layout can't be checked."""


def open_cell(path, name=None):
    """The layout in a GDS or OASIS file, and its named or only top cell."""
    path = Path(path)
    if not path.exists():
        raise LayoutError(f"no layout file {path}")
    if not path.is_file():
        raise LayoutError(f"{path} is not a file")
    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path} ({error})") from None
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f"{path} has no cell named {name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        found = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise LayoutError(f"{path} has {len(tops)} top cells ({found}), name the one to use")
    return layout, tops[0]


class Flat:
    """The shapes of one cell, flattened through the hierarchy, by layer."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return klayout.db.Region()
        return klayout.db.Region(self.cell.begin_shapes_rec(index)).merged()

    def texts(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return klayout.db.Texts()
        return klayout.db.Texts(self.cell.begin_shapes_rec(index))
