#!/usr/bin/env python3
"""Metal2 capacitance from the kit's capacitance tables."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent

TABLES = {"tt": "nom", "ss": "max", "ff": "min"}

NAMES = ("m2_isolated_table_ff_per_um", "m2_bus_table_ff_per_um", "m2_couple_table_ff_per_um",
         "m2_track_bus_table_ff_per_um", "m2_track_couple_table_ff_per_um")

# Magic extraction variant of each corner, as in sizing/char/common.tcl
VARIANTS = {"tt": "()", "ss": "(hrhc)", "ff": "(lrlc)"}


class TableError(Exception):
    pass


def kit_rules(corner):
    if corner not in TABLES:
        raise TableError(f"unknown corner {corner!r}, expected one of {', '.join(TABLES)}")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "librelane" / "openrcx"
    return kit / f"ihp-sg13g2.{TABLES[corner]}.magic.rules"


def metal2_rules():
    """Minimum Metal2 width and space in um, from the generators' rule table."""
    path = ROOT / "tcl" / "emprow" / "rules.tcl"
    if not path.is_file():
        raise TableError(f"{path}: no such rule table")
    text = path.read_text()
    values = {}
    for name in ("M2.a", "M2.b"):
        found = re.search(rf"^\s*{re.escape(name)}\s+([0-9.]+)\s*$", text, re.M)
        if not found:
            raise TableError(f"tcl/emprow/rules.tcl has no {name}")
        values[name] = float(found.group(1))
    return values["M2.a"], values["M2.b"]


def read_table(path, metal=2, over=0):
    """Width and rows (space, coupling, fringe, resistance) of one OVER table."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such rules file")
    lines = path.read_text().splitlines()
    header = ["Metal", str(metal), "OVER", str(over)]
    start = next((number for number, line in enumerate(lines) if line.split() == header), None)
    if start is None:
        raise TableError(f"{path}: no table \"{' '.join(header)}\"")

    # Find the DIST line below the title
    number = start + 1
    while number < len(lines) and not lines[number].strip():
        number += 1
    if number == len(lines):
        raise TableError(f"{path}: file ends after \"{' '.join(header)}\"")
    found = re.fullmatch(r"\s*DIST count (\d+) width ([0-9.eE+-]+)\s*", lines[number])
    if not found:
        raise TableError(f"{path}:{number + 1}: cannot read \"{lines[number]}\"")
    count = int(found.group(1))
    width = float(found.group(2))

    # Read exactly count rows of four numbers, then END DIST
    first = number + 1
    rows = []
    for number in range(first, first + count):
        if number >= len(lines):
            raise TableError(f"{path}: file ends after {len(rows)} of {count} rows")
        try:
            row = tuple(float(field) for field in lines[number].split())
        except ValueError:
            row = ()
        if len(row) != 4:
            raise TableError(f"{path}:{number + 1}: cannot read \"{lines[number]}\"")
        rows.append(row)
    end = first + count
    if end >= len(lines) or lines[end].strip() != "END DIST":
        raise TableError(f"{path}:{end + 1}: expected END DIST after {count} rows")
    if not rows:
        raise TableError(f"{path}: table \"{' '.join(header)}\" has no rows")
    return width, rows


def table_row(rows, space):
    """Coupling and fringe of the row at one space."""
    near = [row for row in rows if abs(row[0] - space) < 1e-6]
    if not near:
        raise TableError(f"table has no row at the {space} um space")
    return near[0][1], near[0][2]


def lone_row(rows):
    """The one row with no coupling, which must be the last and widest one."""
    lone = [number for number, row in enumerate(rows) if row[1] == 0]
    if not lone:
        raise TableError("table has no row without coupling for a lone line")
    if len(lone) > 1:
        raise TableError(f"table has {len(lone)} rows without coupling, expected one")
    if lone[0] != len(rows) - 1 or rows[-1][0] <= max(row[0] for row in rows[:-1]):
        raise TableError("the row without coupling is not the last and widest row of the table")
    return rows[lone[0]]


def figures(width, rows, line_width, space, track_space=None):
    """Lone line, bus centre and one coupling, in fF per um, at the minimum and the track space."""
    if abs(width - line_width) > 1e-6:
        raise TableError(f"table is for a {width} um line, not {line_width} um")

    # OpenRCX adds the fringe column once for each side of a line and the
    # coupling column once for each neighbour, so a line's ground capacitance
    # is twice the fringe. The row with no coupling is the one used for a line
    # with no neighbour in reach.
    _, _, lone_fringe, _ = lone_row(rows)
    coupling, fringe = table_row(rows, space)

    # Convert pF per um to fF per um
    values = {
        "m2_isolated_table_ff_per_um": 2 * lone_fringe * 1000,
        "m2_bus_table_ff_per_um": 2 * (fringe + coupling) * 1000,
        "m2_couple_table_ff_per_um": coupling * 1000,
    }
    if track_space is not None:
        coupling, fringe = table_row(rows, track_space)
        values["m2_track_bus_table_ff_per_um"] = 2 * (fringe + coupling) * 1000
        values["m2_track_couple_table_ff_per_um"] = coupling * 1000
    return values


def magic_tech():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"


def read_magic_metal2(path, corner):
    """Metal2 area, perimeter and sidewall values of one variant of Magic's extraction."""
    if corner not in VARIANTS:
        raise TableError(f"unknown corner {corner!r}, expected one of {', '.join(VARIANTS)}")
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such technology file")
    variant = VARIANTS[corner]
    active = True
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "variants":
            names = "".join(fields[1:]).split(",")
            active = names == ["*"] or variant in names
            continue
        if not active or fields[0] not in ("defaultareacap", "defaultperimeter", "defaultsidewall"):
            continue
        if fields[1:3] != ["allm2", "metal2"]:
            continue
        try:
            numbers = [float(field) for field in fields[3:]]
        except ValueError:
            raise TableError(f"{path}:{number}: cannot read \"{line.strip()}\"") from None
        wanted = 2 if fields[0] == "defaultsidewall" else 1
        if len(numbers) != wanted:
            raise TableError(f"{path}:{number}: cannot read \"{line.strip()}\"")
        if fields[0] in values:
            raise TableError(f"{path}:{number}: second {fields[0]} for Metal2 in variant {variant}")
        values[fields[0]] = numbers
    for key in ("defaultareacap", "defaultperimeter", "defaultsidewall"):
        if key not in values:
            raise TableError(f"{path}: no {key} for Metal2 in variant {variant}")
    return values


def magic_figures(values, line_width, space):
    """Lone line and one coupling in closed form from Magic's values, in fF per um."""
    area, = values["defaultareacap"]
    perimeter, = values["defaultperimeter"]
    sidewall, offset = values["defaultsidewall"]

    # Area under the line, perimeter on both edges, sidewall over the space plus its offset, in aF.
    # Between two neighbours the edges' fringe goes to the neighbours, so the bus line keeps only
    # its area term to ground.
    couple = sidewall / (space + offset)
    return {
        "m2_isolated_tech_ff_per_um": (area * line_width + 2 * perimeter) / 1000,
        "m2_bus_tech_ff_per_um": (area * line_width + 2 * couple) / 1000,
        "m2_couple_tech_ff_per_um": couple / 1000,
        "m2_sidewall_offset_um": offset,
    }


def write_figures(folder, values, tag):
    """Write the figures into their own run folder, print them, and return the file."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "figures.txt"
    path.write_text("".join(f"{name} {value:.6f}\n" for name, value in values.items()))
    for name, value in values.items():
        print(f"{tag}: {name} {value:.6f}")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", help="tt, ss or ff")
    parser.add_argument("folder", type=Path, help="run folder to write figures.txt into")
    parser.add_argument("--track-space", type=float, required=True, help="space of the line field's tracks in um")
    parser.add_argument("--rules", type=Path, help="rules file instead of the kit's one for the corner")
    parser.add_argument("--tech", type=Path, help="Magic extraction file instead of the kit's one")
    options = parser.parse_args()

    try:
        rules = options.rules or kit_rules(options.corner)
        print(f"kit_table: reading Metal 2 OVER 0 from {rules}")
        width, rows = read_table(rules)
        values = figures(width, rows, *metal2_rules(), options.track_space)
        tech = options.tech or magic_tech()
        print(f"kit_table: reading Metal2 of variant {VARIANTS.get(options.corner)} from {tech}")
        values.update(magic_figures(read_magic_metal2(tech, options.corner), *metal2_rules()))
    except TableError as error:
        print(f"kit_table: {error}", file=sys.stderr)
        return 1

    path = write_figures(options.folder, values, "kit_table")
    print(f"kit_table: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
