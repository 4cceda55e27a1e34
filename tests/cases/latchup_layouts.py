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
BOUNDARY = (189, 4)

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

    def substrate_tie(self, x1, y1, x2, y2, cell=None, supply="vss", metal=True):
        self.pplus(x1, y1, x2, y2, cell)
        self.tie_metal(x1, y1, x2, y2, cell, supply, metal)

    def well_tie(self, x1, y1, x2, y2, cell=None, supply="vdd", metal=True):
        self.nplus(x1, y1, x2, y2, cell)
        self.tie_metal(x1, y1, x2, y2, cell, supply, metal)

    def tie_metal(self, x1, y1, x2, y2, cell, supply, metal):
        """A contact in the middle of a tie, Metal1 over the tie, and a label when asked."""
        self.contact((x1 + x2) / 2, (y1 + y2) / 2, cell)
        if metal:
            self.box(METAL1, x1, y1, x2, y2, cell)
        if supply:
            self.label(METAL1_LABEL, supply, (x1 + x2) / 2, (y1 + y2) / 2, cell)

    def nwell(self, x1, y1, x2, y2, cell=None):
        self.box(NWELL, x1, y1, x2, y2, cell)

    def core(self, x=0.0, y=0.0):
        """An NMOS diffusion 3.3 um from its substrate tie, which passes every rule."""
        self.substrate_tie(x, y, x + 0.7, y + 1.0)
        self.nplus(x + 1.0, y, x + 4.0, y + 1.0)

    def well(self, x=0.0, y=0.0, supply="vdd"):
        """An n-well with a PMOS diffusion 3.3 um from its well tie."""
        self.nwell(x - 0.5, y - 1.0, x + 5.0, y + 2.0)
        self.well_tie(x, y, x + 0.7, y + 1.0, supply=supply)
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

    # Label both ties in the top cell, because the check reads the top cell's labels only
    drawing.label(METAL1_LABEL, "vss", 9.5, -0.5)
    drawing.label(METAL1_LABEL, "vss", -0.5, 10.5)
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


# Columns of slice pairs, each row a placed cell framed by its prBoundary, one tap over each
# pair. A row spans x 0 to 6 and ROW um in y, with its vss rail at x 0 to 0.3 and its vdd
# rail over the n-well at x 5.5 to 5.8.

ROW = 2.5
RAIL = 0.3
NPLUS_LEFT = 0.6


def slice_cell(drawing, name, far=1.6, well=True, nplus=True):
    """A row cell whose N+ ends at x = far."""
    cell = drawing.layout.create_cell(name)
    drawing.box(BOUNDARY, 0.0, 0.0, 6.0, ROW, cell)
    drawing.box(METAL1, 0.0, 0.0, RAIL, ROW, cell)
    if nplus:
        drawing.nplus(NPLUS_LEFT, 0.5, far, 2.0, cell)
    if well:
        drawing.nwell(3.0, 0.0, 6.0, ROW, cell)
        drawing.pplus(3.6, 0.5, 4.6, 2.0, cell)
        drawing.box(METAL1, 5.5, 0.0, 5.8, ROW, cell)
    return cell


def tap_cell(drawing, name="tap", well=True):
    """Ties under both rails of a pair, with a contact every um."""
    cell = drawing.layout.create_cell(name)
    ties = [(0.0, drawing.pplus)]
    if well:
        ties.append((5.5, drawing.nplus))
    for x, diffusion in ties:
        diffusion(x, 0.3, x + RAIL, 2 * ROW - 0.3, cell)
        drawing.box(METAL1, x, 0.3, x + RAIL, 2 * ROW - 0.3, cell)
        for number in range(5):
            drawing.contact(x + RAIL / 2, 0.5 + number, cell)
    return cell


def place(drawing, cell, x, y):
    drawing.top.insert(klayout.db.DCellInstArray(cell.cell_index(), klayout.db.DTrans(x, y)))


def column(name, pairs=4, skip_pair=None, rows=None, well=True):
    """A column of pairs whose rows are the given cells, and rail labels at its foot."""
    drawing = Drawing(name)
    plain = slice_cell(drawing, "slice", well=well)
    tap = tap_cell(drawing, well=well)
    rows = rows(drawing) if rows else {}
    for row in range(2 * pairs):
        place(drawing, rows.get(row, plain), 0.0, row * ROW)
    for pair in range(pairs):
        if pair != skip_pair:
            place(drawing, tap, 0.0, pair * 2 * ROW)
    drawing.label(METAL1_LABEL, "vss", RAIL / 2, 0.1)
    if well:
        drawing.label(METAL1_LABEL, "vdd", 5.65, 0.1)
    return drawing


def far_row(row):
    """The column with one row's N+ reaching 2.3 um from its tie, the others 1.3 um."""
    return lambda drawing: {row: slice_cell(drawing, "slice_wide", far=RAIL + 2.3)}


def pair_reach(reach):
    """Two pairs without n-well. The N+ of row 1 ends reach um from its pair's tie, and a tie
    of the next pair lies 1.3 um from it, so only the pair's own tie sets the distance."""
    def rows(drawing):
        return {0: slice_cell(drawing, "slice_empty", well=False, nplus=False),
                1: slice_cell(drawing, "slice_far", far=RAIL + reach, well=False)}
    drawing = column(f"pair_reach_{tag(reach)}", pairs=2, rows=rows, well=False)
    drawing.substrate_tie(3.0, 2 * ROW + 0.3, 3.3, 4 * ROW - 0.3)
    return drawing


def second_well(tied):
    """An intact column of two pairs and a second n-well 0.7 um above it with a P+."""
    drawing = column("second_well_tied" if tied else "second_well_untied", pairs=2)
    bottom = 4 * ROW + 0.7
    drawing.nwell(3.0, bottom, 6.0, bottom + 2.0)
    drawing.pplus(3.6, bottom + 0.5, 4.6, bottom + 1.5)
    if tied:
        drawing.well_tie(5.0, bottom + 0.5, 5.3, bottom + 1.5, supply=None, metal=False)
        drawing.box(METAL1, 5.0, 4 * ROW - 0.2, 5.8, 4 * ROW)
        drawing.box(METAL1, 5.0, 4 * ROW - 0.2, 5.3, bottom + 1.5)
    return drawing


def frame_two(worse_left):
    """One framed row whose tie sits between two N+ parts, 4.5 um and 5.5 um from it."""
    drawing = Drawing("frame_worse_left" if worse_left else "frame_worse_right")
    row = drawing.layout.create_cell("slice")
    drawing.box(BOUNDARY, 0.0, 0.0, 20.0, ROW, row)
    drawing.substrate_tie(10.0, 0.3, 10.3, 2.2, row, supply=None)
    left, right = (5.5, 4.5) if worse_left else (4.5, 5.5)
    drawing.nplus(10.0 - left, 0.5, 10.0 - left + 1.0, 2.0, row)
    drawing.nplus(10.3 + right - 1.0, 0.5, 10.3 + right, 2.0, row)
    place(drawing, row, 0.0, 0.0)

    # Label the tie in the top cell, where the check reads labels
    drawing.label(METAL1_LABEL, "vss", 10.15, 1.0)
    return drawing


def wells_two(worse_left):
    """One framed row with two n-wells, each with its tie and a P+ 4.5 um or 5.5 um from it."""
    drawing = Drawing("wells_worse_left" if worse_left else "wells_worse_right")
    row = drawing.layout.create_cell("slice")
    drawing.box(BOUNDARY, 0.0, 0.0, 30.0, ROW, row)
    drawing.substrate_tie(0.0, 0.3, 0.3, 2.2, row, supply=None)
    drawing.nplus(0.6, 0.5, 1.6, 2.0, row)
    for left, reach in ((2.0, 5.5 if worse_left else 4.5), (16.0, 4.5 if worse_left else 5.5)):
        drawing.nwell(left, 0.0, left + 12.0, ROW, row)
        drawing.well_tie(left + 0.5, 0.3, left + 0.8, 2.2, row, supply=None)
        drawing.pplus(left + 0.8 + reach - 1.0, 0.5, left + 0.8 + reach, 2.0, row)
        drawing.label(METAL1_LABEL, "vdd", left + 0.65, 1.0)
    place(drawing, row, 0.0, 0.0)
    drawing.label(METAL1_LABEL, "vss", 0.15, 1.0)
    return drawing


def floating(name, supply):
    """An NMOS beside a substrate tie whose Metal1 is missing or on another net."""
    drawing = Drawing(name)
    drawing.substrate_tie(0.0, 0.0, 0.7, 1.0, supply=supply, metal=supply is not None)
    drawing.nplus(1.0, 0.0, 4.0, 1.0)
    return drawing


def tie_reach(reach):
    """A tie with one contact at its foot, whose far end lies reach um from the contact."""
    drawing = Drawing(f"tie_reach_{tag(reach)}")
    half = CONTACT / 2
    top = RAIL / 2 + half + reach
    drawing.pplus(0.0, 0.0, RAIL, top)
    drawing.contact(RAIL / 2, RAIL / 2)
    drawing.box(METAL1, 0.0, 0.0, RAIL, top)
    drawing.label(METAL1_LABEL, "vss", RAIL / 2, RAIL / 2)
    drawing.nplus(0.6, 0.0, 1.6, 1.0)
    return drawing


def pmos_only(name, nmos):
    """A well tied to vdd_int beside a substrate tie, as in the supply filter, with or without an NMOS."""
    drawing = Drawing(name)
    drawing.substrate_tie(0.0, -5.0, 0.7, -4.0)
    drawing.well(0.0, 0.0, supply="vdd_int")
    if nmos:
        drawing.nplus(1.0, -5.0, 4.0, -4.0)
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
        column("column_intact"), column("column_pair_taps_deleted", skip_pair=1),
        column("column_far_first", rows=far_row(0)), column("column_far_last", rows=far_row(7)),
        *(pair_reach(reach) for reach in (3.99, 4.01)),
        second_well(False), second_well(True), frame_two(True), frame_two(False),
        wells_two(True), wells_two(False),
        floating("tie_no_metal", None), floating("tie_on_vdd", "vdd"),
        *(tie_reach(reach) for reach in (5.99, 6.01)),
        pmos_only("pmos_only", False), pmos_only("pmos_only_with_nmos", True),
    ]
    found = {drawing.top.name: drawing for drawing in drawings}
    found["two_tops"] = two_tops()
    return found


if __name__ == "__main__":
    sys.exit(write_cases(__file__, {name: drawing.layout for name, drawing in cases().items()}))
