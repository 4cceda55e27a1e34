"""Layout reading for the own layout checks."""

from pathlib import Path

import klayout.db


# SG13G2 layers as (number, purpose), keyed by their names in the kit's layers_def.drc
LAYERS = {
    "activ_drw": (1, 0),
    "gatpoly_drw": (5, 0),
    "cont_drw": (6, 0),
    "nsd_block": (7, 21),
    "psd_drw": (14, 0),
    "nwell_drw": (31, 0),
    "pwell_block": (46, 21),
    "extblock_drw": (111, 0),
    "polyres_drw": (128, 0),
}

# The metal stack from the bottom up: metal, its label layers (text, pin) and the via above it
METALS = []
for _metal, _number, _via in [("metal1", 8, 19), ("metal2", 10, 29), ("metal3", 30, 49), ("metal4", 50, 66),
                              ("metal5", 67, 125), ("topmetal1", 126, 133), ("topmetal2", 134, None)]:
    LAYERS[f"{_metal}_drw"] = (_number, 0)
    LAYERS[f"{_metal}_text"] = (_number, 25)
    LAYERS[f"{_metal}_pin"] = (_number, 2)
    METALS.append((_metal, (_number, 0), [(_number, 25), (_number, 2)], (_via, 0) if _via else None))
for _via, _number in [("via1", 19), ("via2", 29), ("via3", 49), ("via4", 66), ("topvia1", 125), ("topvia2", 133)]:
    LAYERS[f"{_via}_drw"] = (_number, 0)

# Magic writes a cell's fixed bounding box as prBoundary with this purpose, which the kit deck does not read
BOUNDARY = (189, 4)


class LayoutError(Exception):
    """The layout can't be checked."""


def read_layout(path):
    """The layout in a GDS or OASIS file."""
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
    return layout


def open_cell(path, name=None):
    """The layout in a GDS or OASIS file, and its named or only top cell."""
    layout = read_layout(path)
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
