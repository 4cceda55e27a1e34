"""Own latch-up check."""

import argparse
import fnmatch
import heapq
import itertools
import math
import sys
from pathlib import Path

import klayout.db
import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from flat_layout import BOUNDARY, LAYERS, METALS, Flat, LayoutError, open_cell  # noqa: E402

ACTIV = LAYERS["activ_drw"]
CONT = LAYERS["cont_drw"]
NSD_BLOCK = LAYERS["nsd_block"]
PSD = LAYERS["psd_drw"]
NWELL = LAYERS["nwell_drw"]
PWELL_BLOCK = LAYERS["pwell_block"]

LU_LIMIT = 20.0
# The kit's largest distance from any part of a tie to a contact (LU_d in its rule values)
CONTACT_LIMIT = 6.0
TAP_RULE = 4.0
SUBSTRATE_SUPPLY = "vss"
WELL_SUPPLY = "vdd"

CIRCLE_POINTS = 256
# The farthest-point search resolves distances to a quarter of a database unit and looks at
# no more than this many boxes in one region; past it, the region's upper bound is reported
BOX_LIMIT = 200_000
TOLERANCE = 0.25
# Points measured at once against the edges, so that one array stays small
CHUNK = 2_000_000


class CheckError(Exception):
    """The check cannot run."""


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CheckError(message)


def arguments(argv):
    parser = Parser(prog="latchup", description="Own latch-up check of an SG13G2 layout.")
    parser.add_argument("layout", help="GDS or OASIS layout")
    parser.add_argument("--cell", help="cell to check, needed when there are several top cells")
    parser.add_argument("--ring", action="store_true",
                        help="also require exactly one closed p+ ring on vss around the block")
    parser.add_argument("--tap-rule", type=float, default=TAP_RULE, metavar="UM",
                        help=f"the design's tap rule in um (default {TAP_RULE:g})")
    parser.add_argument("--frames", action="append", default=[], metavar="PATTERN",
                        help="cells whose placed instances are the frames of the tap rule")
    parser.add_argument("--well-supply", default=WELL_SUPPLY, metavar="NET",
                        help=f"the net of the well ties (default {WELL_SUPPLY})")
    parser.add_argument("--no-nmos", action="store_true",
                        help="the block holds no NMOS, so any N+ outside an n-well fails")
    args = parser.parse_args(argv)
    if not args.well_supply.strip():
        raise CheckError("the well supply needs a net name")
    if not math.isfinite(args.tap_rule) or args.tap_rule <= 0:
        raise CheckError(f"the tap rule must be a positive number of um, not {args.tap_rule:g}")
    return args


# Derive the sets as the kit deck does. SG13G2 draws no nSD over NMOS diffusion,
# so N+ is Activ under neither pSD nor nSD block, and never read from nSD.
class Sets:

    def __init__(self, flat, well_supply=WELL_SUPPLY):
        activ = flat.region(ACTIV)
        psd = flat.region(PSD)
        nwell = flat.region(NWELL)
        cont = flat.region(CONT)
        nactiv = activ - (psd + flat.region(NSD_BLOCK))
        pactiv = activ & psd
        self.dbu = flat.dbu
        self.activ = activ
        self.nwell = nwell
        self.cont = cont
        self.metal1 = flat.region(METALS[0][1])
        self.pplus_outside = (pactiv - nwell).merged()
        self.nplus = (nactiv - nwell).merged()
        self.pplus = (pactiv & nwell).merged()

        # Count a tie only where a contact sits under Metal1 on its supply
        self.vss_metal1 = supply_metal1(flat, SUBSTRATE_SUPPLY)
        self.well_supply = well_supply.strip().lower()
        self.vdd_metal1 = supply_metal1(flat, self.well_supply)
        substrate = (self.pplus_outside - flat.region(PWELL_BLOCK)).merged().overlapping(cont)
        well = (nactiv & nwell).merged().overlapping(cont)
        self.substrate_contacts = cont.inside(self.vss_metal1).overlapping(substrate)
        self.well_contacts = cont.inside(self.vdd_metal1).overlapping(well)
        self.substrate_ties = substrate.overlapping(self.substrate_contacts)
        self.well_ties = well.overlapping(self.well_contacts)
        self.floating_substrate = substrate.not_overlapping(self.substrate_contacts)
        self.floating_well = well.not_overlapping(self.well_contacts)


def top_texts(flat, layer, name):
    """The top cell's labels of one net on one layer."""
    index = flat.layout.find_layer(*layer)
    if index is None:
        return klayout.db.Texts()
    return klayout.db.Texts([text for text in klayout.db.Texts(flat.cell.shapes(index)).each()
                             if text.string.strip().lower() == name])


def supply_metal1(flat, name):
    """The Metal1 that reaches a top-level label of the named net through the metal and via stack."""
    metals = [flat.region(layer) for _, layer, _, _ in METALS]
    vias = [flat.region(via) if via else None for _, _, _, via in METALS]
    reached = []
    for metal, (_, _, labels, _) in zip(metals, METALS):
        start = klayout.db.Region()
        for layer in labels:
            texts = top_texts(flat, layer, name)
            if not texts.is_empty():
                start += metal.interacting(texts)
        reached.append(start.merged())

    # Each pass adds at least one polygon or stops, so the polygon count bounds the passes
    passes = sum(metal.count() for metal in metals) + 1
    for _ in range(passes):
        before = sum(region.count() for region in reached)
        for level in range(len(METALS) - 1):
            cuts = vias[level].overlapping(reached[level]) + vias[level].overlapping(reached[level + 1])
            reached[level + 1] = (metals[level + 1].overlapping(cuts) + reached[level + 1]).merged()
            reached[level] = (metals[level].overlapping(cuts) + reached[level]).merged()
        if sum(region.count() for region in reached) == before:
            break
    return reached[0]


def points_of(polygon):
    """Every vertex of a polygon, hull and holes, as an array of x and y."""
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    for hole in range(polygon.holes()):
        points += [(point.x, point.y) for point in polygon.each_point_hole(hole)]
    return numpy.array(points, dtype=float).reshape(-1, 2)


def edges_of(region):
    """Every edge of a region, hull and holes, as an array of x1, y1, x2, y2."""
    edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
             for polygon in region.each() for edge in polygon.each_edge()]
    return numpy.array(edges, dtype=float).reshape(-1, 4)


def distances(points, edges):
    """Exact distance of every point to every edge, points by rows."""
    x1, y1, x2, y2 = (edges[:, column] for column in range(4))
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    length = numpy.where(length > 0, length, 1.0)
    rows = []
    step = max(1, CHUNK // max(1, len(edges)))
    for start in range(0, len(points), step):
        px = points[start:start + step, 0:1]
        py = points[start:start + step, 1:2]
        along = numpy.clip(((px - x1) * dx + (py - y1) * dy) / length, 0.0, 1.0)
        rows.append(numpy.hypot(px - (x1 + along * dx), py - (y1 + along * dy)))
    return numpy.vstack(rows)


def box_gap(box, edges):
    """Distance between a box and the bounding box of every edge."""
    low_x = numpy.minimum(edges[:, 0], edges[:, 2])
    high_x = numpy.maximum(edges[:, 0], edges[:, 2])
    low_y = numpy.minimum(edges[:, 1], edges[:, 3])
    high_y = numpy.maximum(edges[:, 1], edges[:, 3])
    gap_x = numpy.maximum(0.0, numpy.maximum(low_x - box.right, box.left - high_x))
    gap_y = numpy.maximum(0.0, numpy.maximum(low_y - box.top, box.bottom - high_y))
    return numpy.hypot(gap_x, gap_y)


def farthest(polygon, edges):
    """The point of a polygon farthest from a set of edges, its distance, and a bound.

    Boxes are split in four, highest bound first. Within a box the polygon's clipped
    vertices give a lower bound, and because the distance to one edge is convex, the least
    over the edges of their largest distance is an upper bound.
    """
    corners = points_of(polygon)
    found = distances(corners, edges).min(axis=1)
    best = float(found.max())
    point = corners[int(found.argmax())]
    bbox = polygon.bbox()
    reach = float(found.min()) + math.hypot(bbox.width(), bbox.height())
    edges = edges[box_gap(bbox, edges) <= reach + 1.0]

    shape = klayout.db.Region(polygon)
    order = itertools.count()
    queue = [(-math.inf, next(order), bbox)]
    count = 0
    bound = best
    while queue:
        negative, _, box = heapq.heappop(queue)
        if -negative <= best + TOLERANCE:
            break
        if count >= BOX_LIMIT:
            bound = max(bound, -negative)
            break
        count += 1
        pieces = shape & klayout.db.Region(box)
        if pieces.is_empty():
            continue
        points = numpy.vstack([points_of(piece) for piece in pieces.each()])
        reached = distances(points, edges)
        nearest = reached.min(axis=1)
        if nearest.max() > best:
            best = float(nearest.max())
            point = points[int(nearest.argmax())]
        upper = float(reached.max(axis=0).min())
        if upper <= best + TOLERANCE:
            continue
        if box.width() <= 1 and box.height() <= 1:
            bound = max(bound, upper)
            continue
        for child in split(box):
            heapq.heappush(queue, (-upper, next(order), child))
    return (float(point[0]), float(point[1])), best, max(best, bound)


def split(box):
    xs = [box.left, box.right]
    ys = [box.bottom, box.top]
    if box.width() > 1:
        xs.insert(1, box.left + box.width() // 2)
    if box.height() > 1:
        ys.insert(1, box.bottom + box.height() // 2)
    return [klayout.db.Box(x1, y1, x2, y2)
            for x1, x2 in zip(xs, xs[1:]) for y1, y2 in zip(ys, ys[1:])]


def circle(radius, points):
    """A polygon inscribed in a circle of the given radius in database units."""
    corners = []
    for number in range(points):
        angle = 2 * math.pi * number / points
        corners.append(klayout.db.Point(int(math.floor(radius * math.cos(angle) + 0.5)),
                                        int(math.floor(radius * math.sin(angle) + 0.5))))
    return klayout.db.Polygon(corners)


def circle_points(radius):
    """At least 256 points, and enough that the polygon's sag stays under half a unit."""
    if radius <= 1:
        return CIRCLE_POINTS
    points = math.ceil(math.pi / math.acos(max(-1.0, 1.0 - 0.5 / radius)))
    return max(CIRCLE_POINTS, 8 * math.ceil(points / 8))


def beyond(parts, ties, limit, dbu):
    """Every region of parts farther than limit um from ties: (distance, x, y) in um."""

    # Shrink the circle by one unit so that the reach never passes the limit, then
    # measure what lies outside it exactly
    radius = limit / dbu
    inner = radius - 1.0
    if inner >= 2:
        reach = ties.minkowski_sum(circle(inner, circle_points(inner))).merged()
    else:
        reach = ties
    edges = edges_of(ties)
    found = []
    for region in (parts - reach).merged().each():
        (x, y), distance, bound = farthest(region, edges)
        if bound > radius:
            found.append((bound * dbu, x * dbu, y * dbu))
    return sorted(found, reverse=True)


def number(value):
    return f"{value:g}"


def where(x, y):
    return f"({x:.3f}, {y:.3f})"


def spot(polygon):
    """A point of a polygon to report it by: its box's centre when inside, else a corner."""
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    return next(polygon.each_point_hull())


def spot_text(polygon, dbu):
    point = spot(polygon)
    return where(point.x * dbu, point.y * dbu)


def placed(layout, cell, trans):
    """Every cell placed under a cell, with its transformation to the top."""
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        for each in instance.cell_inst.each_cplx_trans():
            total = trans * each
            yield child, total
            yield from placed(layout, child, total)


def frames(flat, patterns):
    """The prBoundary boxes of the placed cells that the patterns name, smallest first."""
    if not patterns:
        return []
    index = flat.layout.find_layer(*BOUNDARY)
    found = []
    matched = set()
    for child, trans in placed(flat.layout, flat.cell, klayout.db.ICplxTrans()):
        hits = [pattern for pattern in patterns if fnmatch.fnmatchcase(child.name, pattern)]
        if not hits:
            continue
        matched.update(hits)
        boundary = klayout.db.Region() if index is None else klayout.db.Region(child.shapes(index))
        if boundary.is_empty():
            raise CheckError(f"cell {child.name} has no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]}) "
                             "to frame it")
        found.append((child.name, boundary.bbox().transformed(trans)))
    for pattern in patterns:
        if pattern not in matched:
            raise CheckError(f"no placed cell matches the frame pattern {pattern}")
    return sorted(found, key=lambda item: (item[1].area(), item[1].bottom, item[1].left, item[0]))


class Frame:
    """The part of the block that one frame holds, and the ties that overlap the frame."""

    def __init__(self, name, area, holds):
        self.name = name
        self.area = area
        self.holds = holds


def frame_list(flat, patterns):
    """Each frame with what it holds. Nested frames leave their area to the smaller one."""
    boxes = frames(flat, patterns)
    assigned = klayout.db.Region()
    found = []
    for name, box in boxes:
        region = klayout.db.Region(box)
        label = f"{name} at {where(box.left * flat.dbu, box.bottom * flat.dbu)}"
        found.append(Frame(label, region - assigned, lambda ties, region=region: ties.overlapping(region)))
        assigned += region
    everything = klayout.db.Region(flat.cell.bbox())
    if boxes:
        found.append(Frame("the block outside every frame", everything - assigned,
                           lambda ties: ties.not_overlapping(assigned)))
    else:
        found.append(Frame("the block", everything, lambda ties: ties))
    return found


def reach(parts, ties, dbu):
    """The part farthest from the ties, as (distance um, x, y), infinite when there is no tie."""
    if ties.is_empty():
        point = spot(next(parts.each()))
        return math.inf, point.x * dbu, point.y * dbu
    edges = edges_of(ties)
    worst = None
    for polygon in parts.each():
        (x, y), _, bound = farthest(polygon, edges)
        if worst is None or bound > worst[0]:
            worst = (bound, x, y)
    return worst[0] * dbu, worst[1] * dbu, worst[2] * dbu


def tap_reach(flat, sets, patterns):
    """Per frame, the N+ and the P+ part farthest from a tie of their kind in the frame.

    P+ is measured only to the ties of its own n-well. An n-well without a tie is left to
    its WELL line, and a block without a substrate tie to its EMPTY line.
    """
    wells = [klayout.db.Region(polygon) for polygon in sets.nwell.each()]
    found = []
    for frame in frame_list(flat, patterns):
        figures = {}
        nplus = sets.nplus & frame.area
        if not nplus.is_empty() and not sets.substrate_ties.is_empty():
            figures["N+"] = reach(nplus, frame.holds(sets.substrate_ties), flat.dbu)
        pplus = sets.pplus & frame.area
        worst = None
        for well in wells:
            parts = pplus & well
            own = sets.well_ties.interacting(well)
            if parts.is_empty() or own.is_empty():
                continue
            figure = reach(parts, frame.holds(own), flat.dbu)
            if worst is None or figure[0] > worst[0]:
                worst = figure
        if worst is not None:
            figures["P+"] = worst
        found.append((frame.name, figures))
    return found


TIE_NAMES = {"N+": "a substrate tie", "P+": "a well tie"}
PART_NAMES = {"N+": "N+", "P+": "P+ in an n-well"}


def tap_lines(found, tap_rule):
    """One TAP line for each frame and kind past the rule, worst first."""
    lines = []
    for name, figures in found:
        for kind, (distance, x, y) in figures.items():
            if distance <= tap_rule:
                continue
            if math.isinf(distance):
                text = f"{PART_NAMES[kind]} has no {TIE_NAMES[kind][2:]} in its frame ({name})"
            else:
                text = (f"{PART_NAMES[kind]} lies {distance:.2f} um from {TIE_NAMES[kind]} of its "
                        f"frame, over the design's tap rule of {number(tap_rule)} um")
            lines.append((distance, f"TAP at {where(x, y)}: {text}"))
    return [line for _, line in sorted(lines, key=lambda item: -item[0])]


def tap_report(found):
    """The frames' figures and the farthest of each kind, for the log."""
    lines = []
    worst = {}
    for name, figures in found:
        parts = [f"{kind} {'no tie' if math.isinf(distance) else f'{distance:.2f} um'}"
                 for kind, (distance, _, _) in figures.items()]
        lines.append(f"latchup: frame {name}: {', '.join(parts) or 'no diffusion'}")
        for kind, figure in figures.items():
            if kind not in worst or figure[0] > worst[kind][0][0]:
                worst[kind] = (figure, name)
    summary = []
    for kind in ("N+", "P+"):
        if kind in worst:
            (distance, x, y), name = worst[kind]
            if math.isinf(distance):
                text = f"has no {TIE_NAMES[kind][2:]} in its frame"
            else:
                text = f"lies {distance:.2f} um from {TIE_NAMES[kind]} of its frame"
            summary.append(f"latchup: farthest {PART_NAMES[kind]} {text}, at {where(x, y)} in {name}")
    return lines, summary


def distance_lines(sets, dbu):
    """The LU.b and LU.a lines, each group worst first. P+ counts only its own well's ties."""
    lub = []
    if not sets.nplus.is_empty() and not sets.substrate_ties.is_empty():
        for distance, x, y in beyond(sets.nplus, sets.substrate_ties, LU_LIMIT, dbu):
            lub.append((distance, f"LU.b at {where(x, y)}: N+ lies {distance:.2f} um from a "
                                  f"substrate tie, over {number(LU_LIMIT)} um"))
    lua = []
    for polygon in sets.nwell.each():
        well = klayout.db.Region(polygon)
        parts = sets.pplus & well
        own = sets.well_ties.interacting(well)
        if parts.is_empty() or own.is_empty():
            continue
        for distance, x, y in beyond(parts, own, LU_LIMIT, dbu):
            lua.append((distance, f"LU.a at {where(x, y)}: P+ in an n-well lies {distance:.2f} um "
                                  f"from a well tie, over {number(LU_LIMIT)} um"))
    lines = []
    for group in (lub, lua):
        lines += [line for _, line in sorted(group, key=lambda item: -item[0])]
    return lines


def well_lines(sets, dbu):
    lines = []
    for polygon in sets.nwell.each():
        if sets.well_ties.interacting(klayout.db.Region(polygon)).is_empty():
            lines.append(f"WELL at {spot_text(polygon, dbu)}: the n-well holds no well tie "
                         f"on {sets.well_supply}")
    return lines


def tie_lines(sets, dbu, ring):
    """FLOAT lines for ties off their supply, TIE lines for ties too far from a contact."""
    floating = []
    far = []
    kinds = [("substrate", SUBSTRATE_SUPPLY, sets.substrate_ties, sets.floating_substrate,
              sets.substrate_contacts),
             ("well", sets.well_supply, sets.well_ties, sets.floating_well, sets.well_contacts)]
    for kind, supply, ties, loose, contacts in kinds:
        if ring is not None and kind == "substrate":
            ties = ties.not_overlapping(ring)
            loose = loose.not_overlapping(ring)
        for polygon in loose.each():
            floating.append(f"FLOAT at {spot_text(polygon, dbu)}: a {kind} tie whose contacts "
                            f"reach no Metal1 on {supply}")
        for polygon in ties.each():
            tie = klayout.db.Region(polygon)
            for distance, x, y in beyond(tie, contacts.interacting(tie), CONTACT_LIMIT, dbu):
                far.append((distance, f"TIE at {where(x, y)}: a {kind} tie lies {distance:.2f} um "
                                      f"from a contact on {supply}, over {number(CONTACT_LIMIT)} um"))
    return floating + [line for _, line in sorted(far, key=lambda item: -item[0])]


def empty_lines(sets, no_nmos=False):
    lines = []
    if no_nmos:
        for polygon in sets.nplus.each():
            lines.append(f"NMOS at {spot_text(polygon, sets.dbu)}: N+ outside an n-well in a block "
                         f"checked as holding no NMOS")
    elif sets.nplus.is_empty():
        lines.append("EMPTY: no N+ outside an n-well")
    if sets.substrate_ties.is_empty():
        lines.append("EMPTY: no substrate tie")
    if not sets.nwell.is_empty() and sets.well_ties.is_empty():
        lines.append("EMPTY: no well tie")
    return lines


def hole_polygon(polygon, number):
    return klayout.db.Polygon(list(polygon.each_point_hole(number)))


def holes_of(polygon):
    return [klayout.db.Region(hole_polygon(polygon, number)) for number in range(polygon.holes())]


def within(region, other):
    """Whether region lies wholly inside other."""
    return (region - other).is_empty()


def rings(sets):
    """The closed p+ rings around the block, each with the hole that holds the block."""

    # Leave out the candidates around each one, so that nested rings count each
    candidates = [(polygon, klayout.db.Region(polygon), holes_of(polygon))
                  for polygon in sets.pplus_outside.each() if polygon.holes()]
    everything = (sets.activ + sets.nwell).merged()
    found = []
    for polygon, region, holes in candidates:
        rest = everything - region
        for _, other, other_holes in candidates:
            if other is not region and any(within(region, hole) for hole in other_holes):
                rest -= other
        for hole in holes:
            if within(rest, hole):
                found.append((region, hole))
                break
    return found


def ring_lines(flat, sets, found):
    if not found:
        return ["RING: no closed p+ ring around the block"]
    if len(found) > 1:
        return [f"RING: {len(found)} closed p+ rings around the block, exactly one allowed"]
    ring, hole = found[0]
    lines = []
    contacts = (sets.cont & ring).merged()
    if contacts.is_empty():
        lines.append("RING: the ring carries no contact")
    else:
        for distance, x, y in beyond(ring, contacts, CONTACT_LIMIT, flat.dbu):
            lines.append(f"RING at {where(x, y)}: the ring lies {distance:.2f} um from a "
                         f"contact, over {number(CONTACT_LIMIT)} um")
    metal = (sets.metal1 & ring).merged()
    closed = any(within(hole, metal_hole)
                 for polygon in metal.each() for metal_hole in holes_of(polygon))
    if not closed:
        lines.append("RING: the ring's Metal1 is not closed")
    if metal.overlapping(sets.vss_metal1).is_empty():
        lines.append(f"RING: the ring's Metal1 is not on {SUBSTRATE_SUPPLY}")
    return lines


def check(argv):
    args = arguments(argv)
    layout, cell = open_cell(args.layout, args.cell)
    framing = f", frames {' '.join(args.frames)}" if args.frames else ""
    print(f"latchup: {args.layout}, cell {cell.name}, tap rule {number(args.tap_rule)} um"
          f"{framing}{', ring required' if args.ring else ''}, well ties on {args.well_supply}"
          f"{', no NMOS' if args.no_nmos else ''}", file=sys.stderr)
    flat = Flat(layout, cell)
    sets = Sets(flat, args.well_supply)
    print(f"latchup: {sets.nplus.count()} N+ shapes, {sets.pplus.count()} P+ shapes in n-wells, "
          f"{sets.substrate_ties.count()} substrate ties, {sets.well_ties.count()} well ties, "
          f"{sets.floating_substrate.count() + sets.floating_well.count()} floating ties",
          file=sys.stderr)
    found = tap_reach(flat, sets, args.frames)
    frame_report, summary = tap_report(found)
    for line in frame_report:
        print(line, file=sys.stderr)

    rings_found = rings(sets) if args.ring else []
    ring = rings_found[0][0] if len(rings_found) == 1 else None
    lines = distance_lines(sets, flat.dbu)
    lines += tap_lines(found, args.tap_rule)
    lines += well_lines(sets, flat.dbu)
    lines += tie_lines(sets, flat.dbu, ring)
    lines += empty_lines(sets, args.no_nmos)
    if args.ring:
        lines += ring_lines(flat, sets, rings_found)
    for line in summary + lines:
        print(line)
    print(f"latchup: {len(lines)} violations in {cell.name}")
    return 1 if lines else 0


def main(argv=None):
    try:
        return check(sys.argv[1:] if argv is None else argv)
    except (CheckError, LayoutError) as error:
        print(f"latchup: error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"latchup: error: the check failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
