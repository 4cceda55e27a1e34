"""Wide-metal spacing check."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from flat_layout import LAYERS, Flat, LayoutError, open_cell  # noqa: E402

# Wide-line rules of the kit's KLayout deck in report order: name, layer,
# least space, width that makes a line wide, parallel run (um)
RULES = [
    ("M1.e", LAYERS["metal1_drw"], 0.22, 0.30, 1.0),
    ("M1.f", LAYERS["metal1_drw"], 0.60, 10.0, 10.0),
    ("M2.e", LAYERS["metal2_drw"], 0.24, 0.39, 1.0),
    ("M2.f", LAYERS["metal2_drw"], 0.60, 10.0, 10.0),
    ("M3.e", LAYERS["metal3_drw"], 0.24, 0.39, 1.0),
    ("M3.f", LAYERS["metal3_drw"], 0.60, 10.0, 10.0),
    ("M4.e", LAYERS["metal4_drw"], 0.24, 0.39, 1.0),
    ("M4.f", LAYERS["metal4_drw"], 0.60, 10.0, 10.0),
    ("M5.e", LAYERS["metal5_drw"], 0.24, 0.39, 1.0),
    ("M5.f", LAYERS["metal5_drw"], 0.60, 10.0, 10.0),
    ("TM2.bR", LAYERS["topmetal2_drw"], 5.0, 5.0, 50.0),
]

LAYER_NAMES = {LAYERS[f"{key}_drw"]: name for key, name in
               [("metal1", "Metal1"), ("metal2", "Metal2"), ("metal3", "Metal3"), ("metal4", "Metal4"),
                ("metal5", "Metal5"), ("topmetal2", "TopMetal2")]}


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"wide_metal: error: {message}", file=sys.stderr)
        sys.exit(2)


def direction(edge):
    """Reduced direction of an edge and the offset of its line."""
    dx, dy = edge.dx(), edge.dy()
    divisor = math.gcd(dx, dy)
    dx, dy = dx // divisor, dy // divisor
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return (dx, dy), dy * edge.p1.x - dx * edge.p1.y


class WideEdges:
    """Boundary edges of the wide region, looked up by the line they lie on."""

    def __init__(self, wide):
        self.lines = {}
        for edge in wide.edges().each():
            if edge.is_degenerate():
                continue
            step, offset = direction(edge)
            self.lines.setdefault((step, offset), []).append(edge)

    def parts_of(self, edge):
        """Pieces of an edge that lie on the wide region's boundary, in the edge's direction."""
        if edge.is_degenerate():
            return []
        step, offset = direction(edge)
        found = []

        # Allow one unit off the line for slanted edges, which sizing can move off grid
        shifts = (0,) if 0 in step else (-1, 0, 1)
        for shift in shifts:
            found += self.lines.get((step, offset + shift), [])
        if not found:
            return []

        start, end = along(step, edge.p1), along(step, edge.p2)
        low, high = min(start, end), max(start, end)
        pieces = []
        for wide in found:
            first, last = sorted((along(step, wide.p1), along(step, wide.p2)))
            first, last = max(first, low), min(last, high)
            if last <= first:
                continue
            ends = [edge_point(edge, (value - start) / (end - start)) for value in (first, last)]
            if start > end:
                ends.reverse()
            pieces.append(klayout.db.Edge(*ends))
        return pieces


def along(step, point):
    return step[0] * point.x + step[1] * point.y


def edge_point(edge, fraction):
    return klayout.db.Point(round(edge.p1.x + fraction * edge.dx()),
                            round(edge.p1.y + fraction * edge.dy()))


def projection(edge, onto):
    """Length of the part of ONTO covered by the perpendicular projection of EDGE."""
    length = onto.length()
    if length == 0:
        return 0.0, (0.0, 0.0), (0.0, 0.0)
    ux, uy = onto.dx() / length, onto.dy() / length
    ends = [(point.x - onto.p1.x) * ux + (point.y - onto.p1.y) * uy for point in (edge.p1, edge.p2)]
    low, high = max(min(ends), 0.0), min(max(ends), length)
    return max(high - low, 0.0), (low, high), (ux, uy)


def line_width(wide, edge, other, reach):
    """Width of the wide line measured inward from the middle of the edge's part facing OTHER."""
    covered, (low, high), (ux, uy) = projection(other, edge)
    middle = (low + high) / 2 if covered > 0 else edge.length() / 2
    start = klayout.db.Point(round(edge.p1.x + middle * ux), round(edge.p1.y + middle * uy))

    # Try both normals because the inside of a piece is not known from its direction alone
    for nx, ny in ((uy, -ux), (-uy, ux)):
        ray = klayout.db.Edge(start, klayout.db.Point(round(start.x + reach * nx), round(start.y + reach * ny)))
        for piece in (klayout.db.Edges([ray]) & wide).each():
            for near, far in ((piece.p1, piece.p2), (piece.p2, piece.p1)):
                if near.distance(start) <= 2 and far.distance(start) > 2:
                    return piece.length()
    return 0


def check_rule(layout, metal, rule):
    name, layer, space, width, run = rule
    dbu = layout.dbu
    limit = round(space / dbu)
    half = round(width / 2 / dbu)
    least_run = round((run + 0.001) / dbu)

    # Derive the wide lines as the kit deck does
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []
    wide_edges = WideEdges(wide)
    reach = wide.bbox().width() + wide.bbox().height() + 1

    # Find every gap and notch of the layer itself, then keep those beside a wide line.
    # The kit deck's separation of the layer from its wide part misses the gap between two
    # wide lines and the notch inside one polygon. Shielding is off because the kit deck
    # also measures through a narrow line that lies in between.
    pairs = metal.space_check(limit, False, klayout.db.Region.Euclidian, None, None, None, False)
    violations = []
    for pair in pairs.each():
        found = []
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for piece in wide_edges.parts_of(edge):
                distance = klayout.db.EdgePair(piece, other).distance()
                if distance >= limit:
                    continue
                overlap = max(projection(piece, other)[0], projection(other, piece)[0])
                if overlap < least_run - 1e-6:
                    continue
                found.append((distance, -overlap, piece, other))
        if not found:
            continue
        distance, overlap, piece, other = min(found, key=lambda item: item[:2])
        box = klayout.db.EdgePair(piece, other).bbox()
        across = line_width(wide, piece, other, reach)
        violations.append({
            "rule": name, "limit": space, "distance": distance * dbu, "width": across * dbu,
            "run": -overlap * dbu, "box": [value * dbu for value in (box.left, box.bottom, box.right, box.top)],
        })
    violations.sort(key=lambda item: (item["distance"], item["box"]))
    return violations


def message(violation):
    x0, y0, x1, y1 = violation["box"]
    return (f"{violation['rule']} at ({x0:.3f}, {y0:.3f}; {x1:.3f}, {y1:.3f}): "
            f"{violation['distance']:.3f} um beside a line {violation['width']:.3f} um wide "
            f"over a {violation['run']:.3f} um run, under {violation['limit']:.2f} um")


def check(path, name):
    layout, cell = open_cell(path, name)
    flat = Flat(layout, cell)
    print(f"wide_metal: checking {cell.name} in {Path(path).name}")

    # Flatten each metal once
    regions = {}
    for layer in LAYER_NAMES:
        regions[layer] = flat.region(layer)
    counts = ", ".join(f"{LAYER_NAMES[layer]} {region.count()}" for layer, region in regions.items())
    print(f"wide_metal: merged shapes {counts}")

    violations = []
    for rule in RULES:
        violations += check_rule(layout, regions[rule[1]], rule)
    return cell.name, violations


def main(arguments):
    parser = Parser(prog="python3 checks/wide_metal.py",
                    description="space beside wide metal lines (M1.e, Mn.e, M1.f, Mn.f, TM2.bR)")
    parser.add_argument("layout")
    parser.add_argument("--cell", help="cell to check, needed when the layout has several top cells")
    options = parser.parse_args(arguments)

    # Treat any crash as a check that could not run, never as a count
    try:
        name, violations = check(options.layout, options.cell)
    except LayoutError as error:
        print(f"wide_metal: error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"wide_metal: error: the check failed ({type(error).__name__}: {error})", file=sys.stderr)
        return 2

    for violation in violations:
        print(message(violation))
    print(f"wide_metal: {len(violations)} violations in {name}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
