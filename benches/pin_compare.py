#!/usr/bin/env python3
"""Compare each address pin capacitance of the decoder's pins bench with its hand value.

The hand value of a pin is the input capacitance of the first stage it drives,
the literal inverter of sizing/rowdec6_wl32.tcl in minimum inverters of
sizing/sg13g2.tcl, plus every capacitor of the extracted decoder that touches
the pin's net or one of its pieces (NET__*). The sign-off's pins bench prints
c_PIN in farads in each corner's run.log.

    python3 benches/pin_compare.py RUN_LOG NETLIST [--corner tt]

Exits 0 when the pin farthest from its hand value is within the tolerance, or
is a known miss within its band; 1 when it is not; 2 on an input that can't be
read."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "study"))

from compare import KnownMiss, spread  # noqa: E402
from report import StudyError, read_tcl_dict  # noqa: E402

CONSTANTS = ROOT / "sizing" / "sg13g2.tcl"
SIZES = ROOT / "sizing" / "rowdec6_wl32.tcl"
TOLERANCE = 0.10
GROUPS = {"low": (0, 1, 2), "high": (3, 4, 5)}
PINS = [f"{sense}{bit}" for sense in ("a", "a_b") for bit in range(6)]
FIGURE = re.compile(r"^\s*(c_\w+)\s*=\s*(\S+)")
VALUE = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)")
SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}

# The extracted pins read 19 to 26% under eight minimum inverters and their
# wire at TT, as the predecoder's pin does (miss:predec-pin-cap). The bench
# takes the charge of a full swing into a literal inverter whose output moves
# slowly under its load, while sizing/sg13g2.tcl measures the inverter at
# fan-out 4.
MISS = KnownMiss(0.765, 0.03, "the extracted pins read 19 to 26% under the literal inverter's gates and their wire")


class CompareError(Exception):
    pass


def pin_figures(path):
    """c_PIN of every address pin from a run.log, in fF, each printed once as a positive number."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1)[2:] not in PINS:
            continue
        pin = match.group(1)[2:]
        try:
            value = float(match.group(2)) * 1e15
        except ValueError:
            raise CompareError(f"{path}: c_{pin} is not a number: {match.group(2)!r}") from None
        if pin in figures:
            raise CompareError(f"{path}: c_{pin} is printed twice")
        if not (math.isfinite(value) and value > 0):
            raise CompareError(f"{path}: c_{pin} is {value} fF, not a positive capacitance")
        figures[pin] = value
    missing = [pin for pin in PINS if pin not in figures]
    if missing:
        raise CompareError(f"{path}: no {', '.join('c_' + pin for pin in missing)}")
    return figures


def capacitance(text, where):
    match = VALUE.fullmatch(text)
    if not match or match.group(2).lower() not in SCALE:
        raise CompareError(f"{where}: cannot read the capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def wire_figures(path):
    """Every capacitor of an extracted netlist that touches each pin's net or its pieces, in fF."""
    return net_capacitance(path, PINS)


def net_capacitance(path, nets):
    """Every capacitor of an extracted netlist that touches each of nets or its pieces (NET__*), in fF."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    wires = dict.fromkeys(nets, 0.0)
    found = dict.fromkeys(nets, 0)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise CompareError(f"{path}:{number}: cannot read \"{line}\"")
        value = capacitance(words[3], f"{path}:{number}") * 1e15
        for piece in set(words[1:3]):
            net = piece.split("__")[0]
            if net in wires:
                wires[net] += value
                found[net] += 1
    missing = [net for net in nets if not found[net]]
    if missing:
        raise CompareError(f"{path}: no capacitor touches {', '.join(missing)}")
    return wires


def gate_figures(corner, constants=CONSTANTS, sizes=SIZES):
    """The literal inverter's input capacitance that each pin drives, in fF."""
    try:
        table = read_tcl_dict(Path(constants), "sg13g2")
        plan = read_tcl_dict(Path(sizes), "rowdec6_wl32")
    except StudyError as error:
        raise CompareError(str(error)) from None
    key = f"{corner} cinv_ff"
    if key not in table:
        raise CompareError(f"{constants}: no cinv_ff at corner {corner}")
    gates = {}
    for group, bits in GROUPS.items():
        if f"{group} size" not in plan:
            raise CompareError(f"{sizes}: no {group} size")
        try:
            first = float(plan[f"{group} size"].split()[0])
            cinv = float(table[key])
        except (ValueError, IndexError):
            raise CompareError(f"{sizes} or {constants}: cannot read the {group} literal or cinv_ff") from None
        for bit in bits:
            for sense in ("a", "a_b"):
                gates[f"{sense}{bit}"] = first * cinv
    return gates


def compare(measured, wires, gates):
    """One row a pin, and the row of the pin farthest from its hand value either way."""
    rows = []
    for pin in PINS:
        hand = gates[pin] + wires[pin]
        rows.append({"pin": pin, "measured": measured[pin], "gates": gates[pin], "wire": wires[pin],
                     "hand": hand, "ratio": measured[pin] / hand, "spread": spread(measured[pin], hand)})
    return rows, max(rows, key=lambda row: row["spread"])


def verdict(worst, tolerance=TOLERANCE, miss=MISS):
    """Whether the worst pin passes: within the tolerance, or a known miss within its band."""
    holds = worst["spread"] <= tolerance
    if miss is None:
        return holds, "holds" if holds else "fails"
    if holds:
        return False, f"holds, but is listed as a known miss at {miss.ratio}: remove the miss"
    if abs(worst["ratio"] - miss.ratio) <= miss.band:
        return True, f"known miss, ratio {worst['ratio']:.3f} within {miss.band} of {miss.ratio}"
    return False, f"fails, ratio {worst['ratio']:.3f} outside {miss.band} of the known miss at {miss.ratio}"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("log", help="run.log of the pins bench at the corner")
    parser.add_argument("netlist", help="extracted netlist of emprow_rowdec6")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--constants", default=str(CONSTANTS))
    parser.add_argument("--sizes", default=str(SIZES))
    options = parser.parse_args(argv)
    try:
        rows, worst = compare(pin_figures(options.log), wire_figures(options.netlist),
                              gate_figures(options.corner, options.constants, options.sizes))
    except CompareError as error:
        print(f"pin_compare: {error}", file=sys.stderr)
        return 2
    for row in rows:
        print(f"{row['pin']:5} {row['measured']:6.2f} fF against {row['gates']:.2f} fF of gates and "
              f"{row['wire']:.2f} fF of wire, {row['hand']:.2f} fF, ratio {row['ratio']:.3f}")
    passed, words = verdict(worst)
    print(f"pin_compare: at {options.corner} the farthest pin is {worst['pin']}, {worst['measured']:.2f} fF against "
          f"{worst['hand']:.2f} fF, at most {100 * TOLERANCE:.0f}% apart: {words}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
