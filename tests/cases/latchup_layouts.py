"""Latch-up layouts for the own latch-up check, in um."""

import sys

import klayout.db

from case_files import write_cases

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
METAL2 = (10, 0)
METAL2_LABEL = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)

CONTACT = 0.16
# Width of the thin N+ strips of the LU.b pair, so that the whole strip of the failing
# case lies beyond 20 um and the kit's deck flags it as well
STRIP = 0.08


class Drawing:
    """One layout with one top cell, drawn in um."""

    def __init__(self, name):
        self.layout = klayout.db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*layer)).insert(klayout.db.DBox(x1, y1, x2, y2))

    def polygon(self, layer, polygon, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*layer)).insert(polygon)

    def label(self, layer, text, x, y, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*layer)).insert(klayout.db.DText(text, x, y))

    def contact(self, x, y, cell=None):
        half = CONTACT / 2
        self.box(CONT, x - half, y - half, x + half, y + half, cell)

    def nplus(self, x1, y1, x2, y2, cell=None):
        self.box(ACTIV, x1, y1, x2, y2, cell)

    def pplus(self, x1, y1, x2, y2, cell=None):
        self.box(ACTIV, x1, y1, x2, y2, cell)
        self.box(PSD, x1, y1, x2, y2, cell)

    def substrate_tie(self, x1, y1, x2, y2, cell=None):
        self.pplus(x1, y1, x2, y2, cell)
        self.contact((x1 + x2) / 2, (y1 + y2) / 2, cell)

    def well_tie(self, x1, y1, x2, y2, cell=None):
        self.nplus(x1, y1, x2, y2, cell)
        self.contact((x1 + x2) / 2, (y1 + y2) / 2, cell)

    def nwell(self, x1, y1, x2, y2, cell=None):
        self.box(NWELL, x1, y1, x2, y2, cell)

    def core(self, x=0.0, y=0.0):
        """An NMOS diffusion 3.3 um from its substrate tie, which passes every rule."""
        self.substrate_tie(x, y, x + 0.7, y + 1.0)
        self.nplus(x + 1.0, y, x + 4.0, y + 1.0)

    def well(self, x=0.0, y=0.0):
        """An n-well with a PMOS diffusion 3.3 um from its well tie."""
        self.nwell(x - 0.5, y - 1.0, x + 5.0, y + 2.0)
        self.well_tie(x, y, x + 0.7, y + 1.0)
        self.pplus(x + 1.0, y, x + 4.0, y + 1.0)


# Distance pairs: the tie is at x from -1 to 0, the far part of the diffusion at x = far

def lub(far):
    """A thin N+ strip whose far side lies far um from the substrate tie, and a near N+."""
    drawing = Drawing(f"lub_{tag(far)}")
    drawing.substrate_tie(-1.0, 0.0, 0.0, 1.0)
    drawing.nplus(1.0, 0.0, 3.0, 1.0)
    drawing.nplus(far - STRIP, 0.0, far, 1.0)
    return drawing


def lua(far, name="lua"):
    """P+ in an n-well whose far part lies far um from the well tie."""
    drawing = Drawing(f"{name}_{tag(far)}")
    drawing.nwell(-2.0, -1.0, far + 1.0, 2.0)
    drawing.well_tie(-1.0, 0.0, 0.0, 1.0)
    drawing.pplus(far - 2.0, 0.0, far, 1.0)
    drawing.core(0.0, -5.0)
    return drawing


def tap_nplus(far):
    drawing = Drawing(f"tap_nplus_{tag(far)}")
    drawing.substrate_tie(-1.0, 0.0, 0.0, 1.0)
    drawing.nplus(far - 2.0, 0.0, far, 1.0)
    return drawing


def diagonal(corner):
    """N+ whose far corner lies corner um from the tie's corner along both axes."""
    drawing = Drawing(f"diagonal_{tag(corner)}")
    drawing.substrate_tie(-1.0, -1.0, 0.0, 0.0)
    drawing.nplus(corner - 1.0, corner - 1.0, corner, corner)
    drawing.nplus(0.5, -1.0, 2.0, 0.0)
    return drawing


def two(worse_first):
    """Two N+ shapes past 20 um, at 21.5 um and 25 um, drawn in either order and side."""
    drawing = Drawing("two_worse_first" if worse_first else "two_worse_last")
    drawing.substrate_tie(-0.5, 0.0, 0.5, 1.0)
    side = -1.0 if worse_first else 1.0
    shapes = [(25.0, side), (21.5, -side)]
    if not worse_first:
        shapes.reverse()
    for far, sign in shapes:
        near, far = sorted((sign * (far - 2.0 + 0.5), sign * (far + 0.5)))
        drawing.nplus(near, 0.0, far, 1.0)
    return drawing


def hierarchy():
    """Tie and N+ in two subcells, placed rotated and moved, 20.1 um apart once flat."""
    drawing = Drawing("hierarchy")
    layout = drawing.layout
    tie = layout.create_cell("tie")
    nmos = layout.create_cell("nmos")
    drawing.substrate_tie(0.0, 0.0, 1.0, 1.0, tie)
    drawing.nplus(0.0, 0.0, 1.0, 2.0, nmos)
    # The tie lands at x 9 to 10, y -1 to 0; the N+ turned by 90 degrees at x 28.1 to 30.1
    drawing.top.insert(klayout.db.DCellInstArray(tie.cell_index(), klayout.db.DTrans(9.0, -1.0)))
    drawing.top.insert(klayout.db.DCellInstArray(
        nmos.cell_index(), klayout.db.DTrans(klayout.db.DTrans.R90, 30.1, -1.0)))
    drawing.top.insert(klayout.db.DCellInstArray(tie.cell_index(), klayout.db.DTrans(-1.0, 10.0)))
    return drawing


# Empty sets

def empty_nplus():
    drawing = Drawing("empty_nplus")
    drawing.substrate_tie(0.0, -5.0, 0.7, -4.0)
    drawing.well(0.0, 0.0)
    return drawing


def no_substrate_tie():
    drawing = Drawing("no_substrate_tie")
    drawing.nplus(1.0, -5.0, 4.0, -4.0)
    drawing.well(0.0, 0.0)
    return drawing


def tie_without_contact():
    drawing = Drawing("tie_without_contact")
    drawing.pplus(0.0, -5.0, 0.7, -4.0)
    drawing.nplus(1.0, -5.0, 4.0, -4.0)
    drawing.well(0.0, 0.0)
    return drawing


def no_well_tie():
    drawing = Drawing("no_well_tie")
    drawing.core(0.0, -5.0)
    drawing.nwell(-0.5, -1.0, 5.0, 2.0)
    drawing.pplus(1.0, 0.0, 4.0, 1.0)
    return drawing


def empty_cell():
    return Drawing("empty_cell")


def two_tops():
    drawing = Drawing("block_a")
    drawing.core()
    drawing.well(0.0, 3.0)
    other = drawing.layout.create_cell("block_b")
    drawing.substrate_tie(-1.0, 0.0, 0.0, 1.0, other)
    drawing.nplus(20.0, 0.0, 21.0, 1.0, other)
    return drawing


# Rings around a small block: the block spans x 0 to 5, y 0 to 5, the ring is 1 um wide

RING_OUTER = (-4.0, -4.0, 9.0, 11.0)
NESTED_OUTER = (-7.0, -7.0, 12.0, 14.0)


def block(drawing):
    drawing.core(0.0, 0.0)
    drawing.well(0.0, 4.0)


def ring_box(outer, width=1.0):
    x1, y1, x2, y2 = outer
    return klayout.db.DBox(x1 + width, y1 + width, x2 - width, y2 - width)


def ring_polygon(outer, gap=None):
    """The ring as one polygon with a hole, or with a gap cut through its top side."""
    region = klayout.db.Region(klayout.db.DBox(*outer).to_itype(0.001))
    region -= klayout.db.Region(ring_box(outer).to_itype(0.001))
    if gap is not None:
        y2 = outer[3]
        cut = klayout.db.DBox(gap, y2 - 1.0, gap + 1.0, y2)
        region -= klayout.db.Region(cut.to_itype(0.001))
    return [polygon.to_dtype(0.001) for polygon in region.each()]


def ring_contacts(outer, step=1.5, skip=None):
    """Contacts on the ring's middle line, every step um along each side."""
    x1, y1, x2, y2 = outer
    middle = (x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5)
    points = []
    for low, high, fixed, horizontal in (
            (middle[0], middle[2], middle[1], True), (middle[0], middle[2], middle[3], True),
            (middle[1] + step, middle[3] - step, middle[0], False),
            (middle[1] + step, middle[3] - step, middle[2], False)):
        count = int(round((high - low) / step))
        for number in range(count + 1):
            along = low + (high - low) * number / count
            point = (along, fixed) if horizontal else (fixed, along)
            if skip is None or not skip(*point):
                points.append(point)
    return points


def ring(drawing, outer=RING_OUTER, gap=None, metal_gap=None, label="vss", contacts=None):
    for polygon in ring_polygon(outer, gap):
        drawing.polygon(ACTIV, polygon)
        drawing.polygon(PSD, polygon)
    for polygon in ring_polygon(outer, metal_gap):
        drawing.polygon(METAL1, polygon)
    for x, y in ring_contacts(outer) if contacts is None else contacts:
        drawing.contact(x, y)
    if label:
        drawing.label(METAL1_LABEL, label, outer[0] + 0.5, (outer[1] + outer[3]) / 2)


def ringed(name, **options):
    drawing = Drawing(name)
    block(drawing)
    ring(drawing, **options)
    return drawing


def ring_none():
    drawing = Drawing("ring_none")
    block(drawing)
    return drawing


def ring_vdd():
    """The ring's Metal1 is labelled vdd; a vss wire inside the ring touches it nowhere."""
    drawing = ringed("ring_vdd", label="vdd")
    drawing.box(METAL1, -2.0, -2.0, 7.0, -1.5)
    drawing.label(METAL1_LABEL, "vss", 0.0, -1.75)
    return drawing


def ring_through_metal2():
    """The ring's Metal1 reaches a vss label on Metal2 through a via."""
    drawing = ringed("ring_through_metal2", label=None)
    drawing.box(VIA1, -3.6, 0.0, -3.4, 0.2)
    drawing.box(METAL2, -3.7, -0.1, 20.0, 0.3)
    drawing.label(METAL2_LABEL, "VSS", 15.0, 0.1)
    return drawing


def ring_contacts_stop():
    """Contacts stop short of the top right corner, which lies 6.5 um from the nearest.

    The last contact of the top side sits flush with the outer edge with its right side at
    x = 2.5, and the last of the right side flush with the outer edge with its top at
    y = 4.5, so the corner (9, 11) lies 6.5 um from both and every other part nearer.
    """
    _, _, x2, y2 = RING_OUTER
    kept = [(x, y) for x, y in ring_contacts(RING_OUTER)
            if not (y > y2 - 1.0 and x > 2.0) and not (x > x2 - 1.0 and y > 4.0)]
    half = CONTACT / 2
    kept += [(2.5 - half, y2 - half), (x2 - half, 4.5 - half)]
    return ringed("ring_contacts_stop", contacts=kept)


def ring_nested():
    drawing = ringed("ring_nested")
    ring(drawing, outer=NESTED_OUTER)
    return drawing


def ring_shape_outside():
    """A good ring, and a tied N+ outside it, so that the ring is not around the block."""
    drawing = ringed("ring_shape_outside")
    drawing.core(20.0, 0.0)
    return drawing


def tag(number):
    return f"{number:g}".replace(".", "p")


def cases():
    """Every case, drawn, by file name."""
    drawings = [
        *(lub(far) for far in (19.9, 20.1)),
        *(lua(far) for far in (19.9, 20.1)),
        *(tap_nplus(far) for far in (3.9, 4.1)),
        *(lua(far, "tap_pplus") for far in (3.9, 4.1)),
        *(diagonal(corner) for corner in (14.1, 15.0)),
        two(True), two(False), hierarchy(),
        empty_nplus(), no_substrate_tie(), tie_without_contact(), no_well_tie(), empty_cell(),
        ringed("ring_good"), ring_none(), ringed("ring_gap", gap=2.0),
        ringed("ring_metal_gap", metal_gap=2.0), ring_vdd(), ring_through_metal2(),
        ringed("ring_no_contact", contacts=[]), ring_contacts_stop(), ring_nested(),
        ring_shape_outside(),
    ]
    found = {drawing.top.name: drawing for drawing in drawings}
    found["two_tops"] = two_tops()
    return found


if __name__ == "__main__":
    sys.exit(write_cases(__file__, {name: drawing.layout for name, drawing in cases().items()}))
