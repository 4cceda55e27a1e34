#!/usr/bin/env python3
"""Second-method comparisons of the characterisation figures."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
NUMBER = re.compile(r"[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?")

# Figure, second figure, largest ratio either way less one, and what the second one is
PAIRS = (
    ("tp0_ps", "tp0_ring_ps", 0.10, "ring oscillators at fan-out 1 and 4"),
    ("pinv", "pinv_ring", 0.15, "ring oscillators at fan-out 1 and 4"),
    ("cinv_ff", "cinv_ac_ff", 0.05, "AC admittance"),
    ("cnand3_a_ff", "cnand3_a_ac_ff", 0.05, "AC admittance"),
    ("cnand3_b_ff", "cnand3_b_ac_ff", 0.05, "AC admittance"),
    ("cnand3_c_ff", "cnand3_c_ac_ff", 0.05, "AC admittance"),
    ("cwl32_ff", "cwl32_ac_ff", 0.05, "AC admittance"),
    ("cwl32_ff", "cwl32_lumped_ff", 0.02, "charge of the lumped equivalent"),
    ("m2_isolated_ff_per_um", "m2_isolated_tech_ff_per_um", 0.03, "Magic's Metal2 values in closed form"),
    ("m2_bus_ff_per_um", "m2_bus_tech_ff_per_um", 0.03, "Magic's Metal2 values in closed form"),
    ("m2_couple_ff_per_um", "m2_couple_tech_ff_per_um", 0.03, "Magic's Metal2 values in closed form"),
    ("path_low_estimate_ps", "path_low_ps", 0.15, "simulation of the sized path, edges averaged"),
    ("path_high_estimate_ps", "path_high_ps", 0.15, "simulation of the sized path, edges averaged"),
    ("m2_isolated_ff_per_um", "m2_isolated_table_ff_per_um", 0.25, "the kit's OpenRCX table"),
    ("m2_bus_ff_per_um", "m2_bus_table_ff_per_um", 0.25, "the kit's OpenRCX table"),
    ("m2_couple_ff_per_um", "m2_couple_table_ff_per_um", 0.25, "the kit's OpenRCX table"),
)

# Comparisons that miss and are kept as known misses, with the reason. A key
# with a corner holds at that corner only.
SKEWED_PATH = ("at SS the estimate of the five-stage path with skewed NAND gates is 17% slow, "
               "and the stage that carries the error was not isolated")
KNOWN_MISSES = {
    ("path_low_estimate_ps", "path_low_ps", "ss"): SKEWED_PATH,
    ("path_high_estimate_ps", "path_high_ps", "ss"): SKEWED_PATH,
    ("m2_isolated_ff_per_um", "m2_isolated_table_ff_per_um"):
        "the kit's OpenRCX Metal2 table gives 1.4 times Magic's ground capacitance",
    ("m2_bus_ff_per_um", "m2_bus_table_ff_per_um"):
        "the kit's OpenRCX Metal2 table gives twice Magic's coupling",
    ("m2_couple_ff_per_um", "m2_couple_table_ff_per_um"):
        "the kit's OpenRCX Metal2 table gives twice Magic's coupling",
}


class FigureError(Exception):
    pass


def read_figures(path):
    """Figures of one run, from its "name value" lines."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or not NUMBER.fullmatch(fields[1]):
            raise FigureError(f"{path}:{number}: cannot read \"{line}\"")
        figures[fields[0]] = float(fields[1])
    return figures


def corner_figures(root, corner):
    """Every figure of one corner, gathered from its run folders."""
    folders = sorted(path for path in Path(root).glob(f"*-{corner}") if path.is_dir())
    if not folders:
        raise FigureError(f"no run folders for corner {corner} under {root}")
    figures = {}
    for folder in folders:
        for name, value in read_figures(folder / "figures.txt").items():
            if name in figures:
                raise FigureError(f"{name} is printed by two runs of corner {corner}")
            figures[name] = value
    return figures


def spread(first, second):
    """Larger of the two ratios, less one: 1.0 for a factor of 2 either way."""
    if not (first > 0 and second > 0) or math.isinf(first) or math.isinf(second):
        raise FigureError(f"cannot compare {first} with {second}, both must be positive")
    return max(first / second, second / first) - 1


def compare(figures, pairs):
    """One row for each pair: names, values, spread, tolerance and verdict."""
    rows = []
    for first, second, tolerance, method in pairs:
        for name in (first, second):
            if name not in figures:
                raise FigureError(f"figure {name} is missing")
        difference = spread(figures[first], figures[second])
        rows.append({"figure": first, "second": second, "method": method,
                     "value": figures[first], "other": figures[second],
                     "spread": difference, "tolerance": tolerance,
                     "holds": difference <= tolerance})
    return rows


def known_miss(figure, second, corner):
    """Reason of a known miss at this corner, or None."""
    return KNOWN_MISSES.get((figure, second, corner)) or KNOWN_MISSES.get((figure, second))


def report(root):
    """Markdown table of every comparison, and the list of failures."""
    lines = ["| corner | figure | value | second method | value | apart | bound | result |",
             "|---|---|---|---|---|---|---|---|"]
    failures = []
    for corner in CORNERS:
        figures = corner_figures(root, corner)
        for row in compare(figures, PAIRS):
            known = known_miss(row["figure"], row["second"], corner)
            if row["holds"] and known:
                result = "holds, remove it from the known misses"
                failures.append(f"{corner} {row['figure']}: a known miss now holds")
            elif row["holds"]:
                result = "holds"
            elif known:
                result = f"known miss: {known}"
            else:
                result = "fails"
                failures.append(f"{corner} {row['figure']} is {100 * row['spread']:.1f}% from "
                                f"{row['second']}, bound {100 * row['tolerance']:.0f}%")
            lines.append(f"| {corner} | `{row['figure']}` | {row['value']:.4g} | {row['method']} "
                         f"| {row['other']:.4g} | {100 * row['spread']:.1f}% "
                         f"| {100 * row['tolerance']:.0f}% | {result} |")
    return lines, failures


def main(argv):
    if len(argv) != 2:
        print("usage: compare.py RUNROOT", file=sys.stderr)
        return 2
    try:
        lines, failures = report(argv[1])
    except FigureError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print("# Second-method comparisons of the SG13G2 constants\n")
    print("Generated by sizing/compare.py from the make char runs, do not edit.\n")
    print("\n".join(lines))
    for failure in failures:
        print(f"compare: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
