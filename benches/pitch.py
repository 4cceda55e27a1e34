"""Wordline pin pitch of a block."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "checks"))
from flat_layout import LayoutError, open_cell  # noqa: E402

# Read Metal2 labels from the text layer, where Magic writes port labels
LABEL_LAYER = (10, 25)
PIN = re.compile(r"^wl(0|[1-9][0-9]*)$")


class Failure(Exception):
    pass


def pin_points(layout, cell):
    """Label point of each wordline pin, by number, in database units."""
    layer = layout.find_layer(*LABEL_LAYER)
    points = {}
    if layer is None:
        return points
    for shape in cell.shapes(layer).each(klayout.db.Shapes.STexts):
        match = PIN.match(shape.text_string)
        if not match:
            continue
        number = int(match[1])
        point = shape.text_pos
        if number in points:
            first = points[number]
            at = [f"({spot.x * layout.dbu:g}, {spot.y * layout.dbu:g})" for spot in (first, point)]
            raise Failure(f"wl{number} is labelled twice, at {at[0]} and {at[1]} um")
        points[number] = point
    return points


def measure(path, name):
    layout, cell = open_cell(path, name)
    points = pin_points(layout, cell)

    # Check the numbering
    where = f"{cell.name} on layer {LABEL_LAYER[0]}/{LABEL_LAYER[1]}"
    if not points:
        raise Failure(f"no wordline label (wl0, wl1, ...) in {where}")
    if len(points) < 2:
        raise Failure(f"only one wordline label (wl{min(points)}) in {where}, a pitch needs two")
    missing = sorted(set(range(max(points) + 1)) - set(points))
    if missing:
        names = ", ".join(f"wl{number}" for number in missing)
        raise Failure(f"{where} has labels up to wl{max(points)} but no {names}")

    # Measure each neighbouring pair
    steps = []
    for number in range(len(points) - 1):
        step = (points[number + 1] - points[number]).length() * layout.dbu
        if step == 0:
            raise Failure(f"wl{number} and wl{number + 1} are labelled at the same point")
        steps.append((step, number))
    largest, number = max(steps)
    print(f"pitch: {cell.name} has {len(points)} wordline pins, the largest step is "
          f"wl{number} to wl{number + 1}, the smallest {min(steps)[0]:.4f} um", file=sys.stderr)
    return largest, len(points), cell.name


def netlist_ports(path, name):
    """Ports of the subcircuit NAME in a SPICE netlist, continuation lines joined."""
    if not Path(path).is_file():
        raise Failure(f"no netlist file {path}")
    lines = []
    for line in Path(path).read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise Failure(f"{path} holds no subcircuit {name}")


def check_netlist(path, name, count):
    """Hold the layout's wordline pins to the ports of the circuit that is simulated."""
    wordlines = sorted(port for port in netlist_ports(path, name) if PIN.match(port))
    expected = sorted(f"wl{number}" for number in range(count))
    if wordlines != expected:
        raise Failure(f"the layout has {count} wordline pins but the netlist's {name} has ports {' '.join(wordlines) or 'none'}")
    print(f"pitch: the netlist's {name} has the same {count} wordline ports", file=sys.stderr)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 benches/pitch.py",
                                     description="largest distance between neighbouring wordline pins")
    parser.add_argument("layout")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--netlist", help="extracted netlist whose ports must name the same wordlines")
    options = parser.parse_args(arguments)
    try:
        largest, count, name = measure(options.layout, options.cell)
        if options.netlist is not None:
            check_netlist(options.netlist, name, count)
    except (Failure, LayoutError) as failure:
        print(f"pitch: {failure}", file=sys.stderr)
        return 1
    print(f"wl_pitch_um = {largest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
