#!/usr/bin/env python3
"""Second-method comparisons of the characterisation figures."""

import math
import re
import sys
from collections import namedtuple
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
NUMBER = re.compile(r"[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?")

TABLE = "the kit's magic.rules OpenRCX table"
FIELD = "field solve of the cross-section"
MAGIC_CLOSED = "Magic's Metal2 values in closed form"


class Pair(namedtuple("Pair", "figure second tolerance method corners")):
    """Figure, second figure, largest ratio either way less one, what the second one is, and the
    corners that have both."""

    def __new__(cls, figure, second, tolerance, method, corners=CORNERS):
        return super().__new__(cls, figure, second, tolerance, method, corners)


PAIRS = (
    Pair("tp0_ps", "tp0_ring_ps", 0.10, "ring oscillators at fan-out 1 and 4"),
    Pair("pinv", "pinv_ring", 0.15, "ring oscillators at fan-out 1 and 4"),
    Pair("cinv_ff", "cinv_ac_ff", 0.05, "AC admittance"),
    Pair("cnand3_a_ff", "cnand3_a_ac_ff", 0.05, "AC admittance"),
    Pair("cnand3_b_ff", "cnand3_b_ac_ff", 0.05, "AC admittance"),
    Pair("cnand3_c_ff", "cnand3_c_ac_ff", 0.05, "AC admittance"),
    Pair("cwl32_ff", "cwl32_ac_ff", 0.05, "AC admittance"),
    Pair("cwl32_ff", "cwl32_lumped_ff", 0.02, "charge of the lumped equivalent"),
    Pair("m2_isolated_ff_per_um", "m2_isolated_tech_ff_per_um", 0.03, MAGIC_CLOSED),
    Pair("m2_bus_ff_per_um", "m2_bus_tech_ff_per_um", 0.03, MAGIC_CLOSED),
    Pair("m2_couple_ff_per_um", "m2_couple_tech_ff_per_um", 0.03, MAGIC_CLOSED),
    Pair("path_low_estimate_ps", "path_low_ps", 0.15, "simulation of the sized path, edges averaged"),
    Pair("path_high_estimate_ps", "path_high_ps", 0.15, "simulation of the sized path, edges averaged"),
    Pair("m2_isolated_ff_per_um", "m2_isolated_table_ff_per_um", 0.25, TABLE),
    Pair("m2_bus_ff_per_um", "m2_bus_table_ff_per_um", 0.25, TABLE),
    Pair("m2_couple_ff_per_um", "m2_couple_table_ff_per_um", 0.25, TABLE),
    Pair("m2_track_bus_ff_per_um", "m2_track_bus_table_ff_per_um", 0.25, TABLE),
    Pair("m2_track_couple_ff_per_um", "m2_track_couple_table_ff_per_um", 0.25, TABLE),
    Pair("m2_isolated_ff_per_um", "m2_isolated_field_ff_per_um", 0.25, FIELD, ("tt",)),
    Pair("m2_ground_ff_per_um", "m2_ground_field_ff_per_um", 0.25, FIELD, ("tt",)),
    Pair("m2_couple_ff_per_um", "m2_couple_field_ff_per_um", 0.25, FIELD, ("tt",)),
    Pair("m2_track_ground_ff_per_um", "m2_track_ground_field_ff_per_um", 0.25, FIELD, ("tt",)),
    Pair("m2_track_couple_ff_per_um", "m2_track_couple_field_ff_per_um", 0.25, FIELD, ("tt",)),
    Pair("m2_isolated_table_ff_per_um", "m2_isolated_field_ff_per_um", 0.25, FIELD, ("tt",)),
    Pair("m2_ground_table_ff_per_um", "m2_ground_field_ff_per_um", 0.25, FIELD, ("tt",)),
    Pair("m2_couple_table_ff_per_um", "m2_couple_field_ff_per_um", 0.25, FIELD, ("tt",)),
    Pair("m2_track_ground_table_ff_per_um", "m2_track_ground_field_ff_per_um", 0.25, FIELD, ("tt",)),
    Pair("m2_track_couple_table_ff_per_um", "m2_track_couple_field_ff_per_um", 0.25, FIELD, ("tt",)),
)

# Ground term of a line between two neighbours: its whole capacitance less both couplings
DERIVED = {
    f"m2_{track}ground{source}_ff_per_um": (f"m2_{track}bus{source}_ff_per_um", f"m2_{track}couple{source}_ff_per_um")
    for track in ("", "track_") for source in ("", "_table")
}


class KnownMiss(namedtuple("KnownMiss", "ratio band reason")):
    """A comparison that misses: the ratio of the second figure to the first that it was listed
    with, the band around that ratio inside which it stays a known miss, and the reason."""


# Comparisons that miss and are kept as known misses. A key with a corner
# holds at that corner only. Outside its band a known miss fails, whether it
# has moved further away or has started to hold.
SKEWED_PATH = ("the estimate of the five-stage path with skewed NAND gates is slow at SS, "
               "and the stage that carries the error was not isolated")
TABLE_GROUND = "the kit's OpenRCX Metal2 table gives 1.4 times Magic's capacitance of a lone line"
TABLE_COUPLING = ("the kit's magic.rules OpenRCX Metal2 table gives 2.02 times Magic's coupling to one "
                  "neighbour, as if both neighbours were summed")
FIELD_GROUND = ("the field solve leaves more of a line's fringe to the substrate than Magic's shielding "
                "of it by the neighbours does")
FIELD_COUPLING = ("Magic's sidewall rule gives more coupling than the field solve, and the more so as the "
                  "space closes: 1.84 times it at 0.21 um and 1.30 times at 0.63 um")
FIELD_TABLE = "the field solve lies nearer Magic's figures than the kit's magic.rules OpenRCX table"
FIELD_TABLE_COUPLING = ("the kit's magic.rules OpenRCX table gives about twice the coupling to one neighbour; "
                        "the kit's other table, IHP_rcx_patterns.rules, gives 0.118 fF/um per neighbour at "
                        "0.21 um, beside the field solve's 0.1236")
FIELD_TABLE_GROUND = ("the field solve leaves more of a line's fringe to the substrate than either "
                      "extraction does")
KNOWN_MISSES = {
    ("path_low_estimate_ps", "path_low_ps", "ss"): KnownMiss(0.857, 0.03, SKEWED_PATH),
    ("path_high_estimate_ps", "path_high_ps", "ss"): KnownMiss(0.851, 0.03, SKEWED_PATH),
    ("m2_isolated_ff_per_um", "m2_isolated_table_ff_per_um"): KnownMiss(1.42, 0.07, TABLE_GROUND),
    ("m2_bus_ff_per_um", "m2_bus_table_ff_per_um"): KnownMiss(2.0, 0.1, TABLE_COUPLING),
    ("m2_couple_ff_per_um", "m2_couple_table_ff_per_um"): KnownMiss(2.0, 0.1, TABLE_COUPLING),
    ("m2_track_bus_ff_per_um", "m2_track_bus_table_ff_per_um"): KnownMiss(1.93, 0.1, TABLE_COUPLING),
    ("m2_track_couple_ff_per_um", "m2_track_couple_table_ff_per_um"): KnownMiss(2.02, 0.1, TABLE_COUPLING),
    ("m2_ground_ff_per_um", "m2_ground_field_ff_per_um"): KnownMiss(2.49, 0.25, FIELD_GROUND),
    ("m2_couple_ff_per_um", "m2_couple_field_ff_per_um"): KnownMiss(0.543, 0.03, FIELD_COUPLING),
    ("m2_track_ground_ff_per_um", "m2_track_ground_field_ff_per_um"): KnownMiss(1.88, 0.19, FIELD_GROUND),
    ("m2_track_couple_ff_per_um", "m2_track_couple_field_ff_per_um"): KnownMiss(0.770, 0.03, FIELD_COUPLING),
    ("m2_isolated_table_ff_per_um", "m2_isolated_field_ff_per_um"): KnownMiss(0.685, 0.03, FIELD_TABLE),
    ("m2_ground_table_ff_per_um", "m2_ground_field_ff_per_um"): KnownMiss(2.25, 0.22, FIELD_TABLE_GROUND),
    ("m2_couple_table_ff_per_um", "m2_couple_field_ff_per_um"): KnownMiss(0.269, 0.02, FIELD_TABLE_COUPLING),
    ("m2_track_ground_table_ff_per_um", "m2_track_ground_field_ff_per_um"): KnownMiss(1.77, 0.18, FIELD_TABLE_GROUND),
    ("m2_track_couple_table_ff_per_um", "m2_track_couple_field_ff_per_um"): KnownMiss(0.381, 0.02, FIELD_TABLE_COUPLING),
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
        if fields[0] in figures:
            raise FigureError(f"{path}:{number}: {fields[0]} is printed twice")
        figures[fields[0]] = float(fields[1])
    return figures


def corner_figures(root, corner):
    """Every figure of one corner, gathered from its run folders, with the derived ones."""
    folders = sorted(path for path in Path(root).glob(f"*-{corner}") if path.is_dir())
    if not folders:
        raise FigureError(f"no run folders for corner {corner} under {root}")
    figures = {}
    for folder in folders:
        for name, value in read_figures(folder / "figures.txt").items():
            if name in figures:
                raise FigureError(f"{name} is printed by two runs of corner {corner}")
            figures[name] = value
    for name, (whole, couple) in DERIVED.items():
        if name in figures:
            raise FigureError(f"{name} is printed by a run, but it is derived here")
        if whole in figures and couple in figures:
            figures[name] = figures[whole] - 2 * figures[couple]
    return figures


def spread(first, second):
    """Larger of the two ratios, less one: 1.0 for a factor of 2 either way."""
    if not (first > 0 and second > 0) or math.isinf(first) or math.isinf(second):
        raise FigureError(f"cannot compare {first} with {second}, both must be positive")
    return max(first / second, second / first) - 1


def compare(figures, pairs):
    """One row for each pair: names, values, spread, ratio, tolerance and verdict."""
    rows = []
    for first, second, tolerance, method, _ in pairs:
        for name in (first, second):
            if name not in figures:
                raise FigureError(f"figure {name} is missing")
        row = {"figure": first, "second": second, "method": method, "value": figures[first],
               "other": figures[second], "tolerance": tolerance, "refused": None}
        try:
            row["spread"] = spread(figures[first], figures[second])
            row["ratio"] = figures[second] / figures[first]
        except FigureError as error:
            row.update(spread=math.inf, ratio=math.nan, refused=str(error))
        row["holds"] = row["spread"] <= tolerance
        rows.append(row)
    return rows


def known_miss(figure, second, corner):
    """The known miss of this pair at this corner, or None."""
    return KNOWN_MISSES.get((figure, second, corner)) or KNOWN_MISSES.get((figure, second))


def check_known_misses(pairs=PAIRS, misses=None):
    """Every known miss names a pair, and the ratio it was listed with misses the pair's tolerance."""
    misses = KNOWN_MISSES if misses is None else misses
    tolerances = {(pair.figure, pair.second): pair for pair in pairs}
    for key, miss in misses.items():
        pair = tolerances.get(key[:2])
        if pair is None:
            raise FigureError(f"known miss {key[0]} against {key[1]} names no comparison")
        if len(key) == 3 and key[2] not in pair.corners:
            raise FigureError(f"known miss {key[0]} against {key[1]} names corner {key[2]}, "
                              f"which the comparison does not have")
        if not (miss.band > 0 and miss.ratio - miss.band > 0):
            raise FigureError(f"known miss {key[0]} against {key[1]} has a band that is not positive")
        if spread(1.0, miss.ratio) <= pair.tolerance:
            raise FigureError(f"known miss {key[0]} against {key[1]} is listed at a ratio of "
                              f"{miss.ratio}, which holds its tolerance of {100 * pair.tolerance:.0f}%")


def verdict(row, corner, miss):
    """Result text of one row, and the failure it raises, if any."""
    name = f"{corner} {row['figure']}"
    if row["refused"]:
        return f"fails, {row['refused']}", f"{name} against {row['second']}: {row['refused']}"
    if miss is None:
        if row["holds"]:
            return "holds", None
        return "fails", (f"{name} is {100 * row['spread']:.1f}% from {row['second']}, "
                         f"bound {100 * row['tolerance']:.0f}%")
    band = f"ratio {miss.ratio:.3g} within {miss.band:.2g}"
    if row["holds"]:
        return "holds, remove it from the known misses", f"{name} against {row['second']}: a known miss now holds"
    if abs(row["ratio"] - miss.ratio) > miss.band:
        return (f"fails, outside the known miss's band ({band})",
                f"{name}: {row['second']} is {row['ratio']:.3f} times the figure, outside the "
                f"known miss's {band}")
    return f"known miss, {band}: {miss.reason}", None


def report(root):
    """Markdown table of every comparison, and the list of failures."""
    check_known_misses()
    lines = ["| corner | figure | value | second method | value | ratio | apart | bound | result |",
             "|---|---|---|---|---|---|---|---|---|"]
    failures = []
    for corner in CORNERS:
        figures = corner_figures(root, corner)
        pairs = [pair for pair in PAIRS if corner in pair.corners]
        for row in compare(figures, pairs):
            result, failure = verdict(row, corner, known_miss(row["figure"], row["second"], corner))
            if failure:
                failures.append(failure)
            lines.append(f"| {corner} | `{row['figure']}` | {row['value']:.4g} | {row['method']} "
                         f"| {row['other']:.4g} | {row['ratio']:.3f} | {100 * row['spread']:.1f}% "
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
