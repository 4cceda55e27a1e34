#!/usr/bin/env python3
"""Metal2 capacitance from a 2-D field solve."""

import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

# Hold numpy to one thread before it loads. Its BLAS threads made each small
# step of the solve a thousand times slower on a busy machine.
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[name] = "1"

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit_table import TableError, metal2_rules, write_figures  # noqa: E402

# Permittivity of free space in fF per um
EPS0 = 8.8541878128e-3

CONDUCTOR = "Metal2"

# The couplings of a pair come from two solves and the two sides of the
# centre line from mirrored grids, so they agree only as far as the solves
# converged and the grid is symmetric
COUPLING_TOLERANCE = 1e-3

ITERATIONS = 20000
RESIDUAL = 1e-9

DIELECTRIC_KEYS = {"THICKNESS", "ER"}
# Keys that only set resistance or rules, so they do not move the conductor
CONDUCTOR_KEYS = {"THICKNESS", "WMIN", "SMIN", "RPSQ", "LAYER_TYPE", "RHO", "CRT1", "CRT2", "T0"}
VIA_KEYS = {"FROM", "TO", "AREA", "RPV"}


class FieldError(Exception):
    pass


@dataclass
class Grid:
    """Grid lines, fine at conductor corners and growing geometrically away from them."""
    fine: float = 0.005
    interface: float = 0.04
    growth: float = 1.2
    coarse: float = 0.5
    margin: float = 40.0


# Grid check on the kit's stack (sg13g2_typ.itf), against this grid, which
# has 284 x 213 nodes for the bus at 0.21 um:
#   fine 0.0025, interface 0.02, growth 1.1, coarse 0.25 (560 x 424 nodes):
#   isolated -0.19%, bus -0.19% and -0.18%, coupling -0.21% and -0.22%,
#   ground +0.01% and +0.00% (at 0.21 and 0.63 um)
#   fine 0.00125, interface 0.01, growth 1.05, coarse 0.125 (794 x 839 nodes,
#   margin 20): a further -0.04% to -0.06% on each figure but the ground terms
#   margin 80 or 160 instead of 40: every figure within 0.01%
#   10 um of air on top instead of the ITF's 5 um: every figure within 0.08%
# A margin of 20 um read the ground terms 0.35% low.


@dataclass
class Stack:
    """Dielectric layers from the substrate up, and the conductor's place among them."""
    layers: list
    bottom: float
    thickness: float

    @property
    def top(self):
        return self.layers[-1][1]


def read_itf(path, conductor=CONDUCTOR):
    """Dielectric stack and the placement of one conductor, from an ITF file."""
    path = Path(path)
    if not path.exists():
        raise FieldError(f"{path}: no such ITF file")
    if not path.is_file():
        raise FieldError(f"{path}: not a file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FieldError(f"{path}: cannot read it ({error})") from None

    # Gather statements, which may run over several lines inside braces
    statements = []
    pending = ""
    start = 0
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not pending and (not stripped or stripped.startswith("$")):
            continue
        if not pending:
            start = number
        pending = f"{pending} {stripped}".strip()
        if "{" in pending and "}" not in pending:
            continue
        statements.append((start, pending))
        pending = ""
    if pending:
        raise FieldError(f"{path}:{start}: no closing brace in \"{pending}\"")

    # Read each statement in the order of the file, from the top of the stack down
    entries = []
    for number, statement in statements:
        where = f"{path}:{number}"
        if re.fullmatch(r"TECHNOLOGY\s*=\s*\S+", statement):
            continue
        found = re.fullmatch(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^{}]*)\}", statement)
        if not found:
            raise FieldError(f"{where}: cannot read \"{statement}\"")
        kind, name, body = found.groups()
        values = {}
        for field in re.sub(r"\s*=\s*", "=", body).split():
            pair = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)=(\S+)", field)
            if not pair:
                raise FieldError(f"{where}: cannot read \"{field}\" in \"{statement}\"")
            key, value = pair.groups()
            if key in values:
                raise FieldError(f"{where}: {key} given twice in \"{statement}\"")
            values[key] = value
        allowed = {"DIELECTRIC": DIELECTRIC_KEYS, "CONDUCTOR": CONDUCTOR_KEYS, "VIA": VIA_KEYS}[kind]
        unknown = sorted(set(values) - allowed)
        if unknown:
            raise FieldError(f"{where}: {kind} {name} has {', '.join(unknown)}, which this solver "
                             f"does not model")
        needed = {"DIELECTRIC": ("THICKNESS", "ER"), "CONDUCTOR": ("THICKNESS",), "VIA": ()}[kind]
        numbers = {}
        for key in needed:
            if key not in values:
                raise FieldError(f"{where}: {kind} {name} has no {key}")
            try:
                numbers[key] = float(values[key])
            except ValueError:
                numbers[key] = math.nan
            if not (numbers[key] > 0 and math.isfinite(numbers[key])):
                raise FieldError(f"{where}: {key} of {name} is \"{values[key]}\", not a positive number")
        if kind != "VIA":
            entries.append((number, kind, name, numbers))

    # Stack the dielectrics up from the substrate. An ITF lists the stack from
    # the top down, the substrate lies at the bottom of the last dielectric,
    # and only dielectrics take up height. A conductor stands on the dielectric
    # listed just below it and reaches up into the ones listed above, which fill
    # the space around it. Each DIELECTRIC line is its own layer, even where
    # two share a name.
    layers = []
    height = 0.0
    placed = []
    for number, kind, name, numbers in reversed(entries):
        if kind == "DIELECTRIC":
            layers.append((height, height + numbers["THICKNESS"], numbers["ER"]))
            height += numbers["THICKNESS"]
        elif name == conductor:
            placed.append((number, height, numbers["THICKNESS"]))
    if not layers:
        raise FieldError(f"{path}: no DIELECTRIC layers")
    if not placed:
        raise FieldError(f"{path}: no CONDUCTOR {conductor}")
    if len(placed) > 1:
        raise FieldError(f"{path}:{placed[0][0]}: second CONDUCTOR {conductor}")
    number, bottom, thickness = placed[0]
    if bottom <= 0:
        raise FieldError(f"{path}:{number}: {conductor} has no dielectric below it")
    if bottom + thickness > height:
        raise FieldError(f"{path}:{number}: {conductor} reaches above the top of the stack")
    return Stack(layers, bottom, thickness)


def read_space(text):
    """Track space in um from the command line."""
    try:
        space = float(text)
    except ValueError:
        raise FieldError(f"track space \"{text}\" is not a number") from None
    if not (space > 0 and math.isfinite(space)):
        raise FieldError(f"track space {text} um must be a positive number")
    return space


def graded(keys, growth, coarse):
    """Grid lines through every key (position, spacing), growing away from each."""
    keys = sorted({(round(position, 9), spacing) for position, spacing in keys})
    positions = sorted({position for position, _ in keys})

    def spacing(points):
        result = np.full_like(points, coarse)
        for position, fine in keys:
            result = np.minimum(result, fine + (growth - 1) * np.abs(points - position))
        return result

    # Place lines at equal steps of the integral of 1 / spacing in each interval
    lines = [positions[0]]
    steps = (1 - np.cos(np.linspace(0, np.pi, 4001))) / 2
    for start, end in zip(positions, positions[1:]):
        samples = start + (end - start) * steps
        density = 1 / spacing(samples)
        integral = np.concatenate([[0], np.cumsum((density[1:] + density[:-1]) / 2 * np.diff(samples))])
        count = max(1, int(math.ceil(integral[-1])))
        inner = np.interp(np.linspace(0, integral[-1], count + 1)[1:-1], integral, samples)
        lines.extend(inner)
        lines.append(end)
    return np.array(lines)


class Field:
    """Finite-volume Laplace problem of parallel lines over the substrate."""

    def __init__(self, stack, lines, grid):
        left = min(start for start, _ in lines) - grid.margin
        right = max(end for _, end in lines) + grid.margin
        bottom = stack.bottom
        top = stack.bottom + stack.thickness

        # Build the grid lines
        xkeys = [(left, grid.coarse), (right, grid.coarse)]
        xkeys += [(edge, grid.fine) for line in lines for edge in line]
        zkeys = [(layer[0], grid.interface) for layer in stack.layers]
        zkeys += [(stack.top, grid.coarse), (bottom, grid.fine), (top, grid.fine)]
        self.x = graded(xkeys, grid.growth, grid.coarse)
        self.z = graded(zkeys, grid.growth, grid.coarse)
        dx = np.diff(self.x)
        dz = np.diff(self.z)

        # Take each cell's permittivity from the layer at its centre
        centres = (self.z[1:] + self.z[:-1]) / 2
        permittivity = np.empty_like(centres)
        for low, high, relative in stack.layers:
            permittivity[(centres >= low) & (centres < high)] = relative

        # Conductance of each link between neighbouring nodes, over half a cell either side
        depth = np.zeros(len(self.z))
        depth[:-1] += permittivity * dz / 2
        depth[1:] += permittivity * dz / 2
        self.across = depth[:, None] / dx[None, :]
        width = np.zeros(len(self.x))
        width[:-1] += dx / 2
        width[1:] += dx / 2
        self.up = (permittivity / dz)[:, None] * width[None, :]
        self.diagonal = np.zeros((len(self.z), len(self.x)))
        self.diagonal[:, :-1] += self.across
        self.diagonal[:, 1:] += self.across
        self.diagonal[:-1, :] += self.up
        self.diagonal[1:, :] += self.up

        # Mark the nodes of each line and the ground row
        inside = (self.z >= bottom - 1e-9) & (self.z <= top + 1e-9)
        self.masks = []
        for start, end in lines:
            across = (self.x >= start - 1e-9) & (self.x <= end + 1e-9)
            self.masks.append(inside[:, None] & across[None, :])
        fixed = np.zeros_like(self.diagonal, dtype=bool)
        fixed[0, :] = True
        for mask in self.masks:
            fixed |= mask
        self.free = ~fixed

    @property
    def shape(self):
        return self.diagonal.shape

    def apply(self, potential):
        """Net flux out of each node's cell, in units of eps0 per um of length."""
        result = np.zeros_like(potential)
        flux = self.across * (potential[:, 1:] - potential[:, :-1])
        result[:, :-1] -= flux
        result[:, 1:] += flux
        flux = self.up * (potential[1:, :] - potential[:-1, :])
        result[:-1, :] -= flux
        result[1:, :] += flux
        return result

    def solve(self, driven, iterations=ITERATIONS):
        """Charge on each line in fF per um with line `driven` at 1 V, and the iterations taken."""
        fixed = np.zeros(self.shape)
        fixed[self.masks[driven]] = 1.0

        # Solve for the free nodes by conjugate gradients, preconditioned by the diagonal
        residual = -self.apply(fixed) * self.free
        target = RESIDUAL * math.sqrt((residual * residual).sum())
        solution = np.zeros(self.shape)
        inverse = np.where(self.free, 1 / self.diagonal, 0.0)
        step = residual * inverse
        product = (residual * step).sum()
        for count in range(1, iterations + 1):
            change = self.apply(step) * self.free
            scale = product / (step * change).sum()
            solution += scale * step
            residual -= scale * change
            if math.sqrt((residual * residual).sum()) <= target:
                break
            scaled = residual * inverse
            following = (residual * scaled).sum()
            step = scaled + (following / product) * step
            product = following
        else:
            raise FieldError(f"solve with line {driven + 1} at 1 V did not converge in {iterations} "
                             f"iterations on a {self.shape[1]} x {self.shape[0]} grid")

        # Sum the flux out of each line's nodes (Gauss)
        flux = self.apply(fixed + solution)
        return [EPS0 * flux[mask].sum() for mask in self.masks], count


def capacitance(stack, width, spaces, grid=Grid(), label="", iterations=ITERATIONS):
    """Maxwell capacitance matrix in fF per um of lines of one width at the given spaces."""
    lines = []
    start = 0.0
    for space in [0.0, *spaces]:
        start += space
        lines.append((start, start + width))
        start += width
    middle = (lines[0][0] + lines[-1][1]) / 2
    lines = [(first - middle, second - middle) for first, second in lines]

    field = Field(stack, lines, grid)
    matrix = np.zeros((len(lines), len(lines)))
    for driven in range(len(lines)):
        began = time.perf_counter()
        charges, count = field.solve(driven, iterations)
        matrix[:, driven] = charges
        print(f"field: {label}line {driven + 1} of {len(lines)} at 1 V, {field.shape[1]} x "
              f"{field.shape[0]} grid, {count} iterations, {time.perf_counter() - began:.1f} s, "
              f"self {charges[driven]:.6f} fF/um", flush=True)
    return matrix


def bus_figures(matrix, tolerance=COUPLING_TOLERANCE):
    """Total, coupling to one neighbour and ground term of the centre of three lines."""

    # Compare both neighbours, each from the centre's solve and from its own
    couplings = {"left, centre driven": -matrix[1, 0], "right, centre driven": -matrix[1, 2],
                 "left, left driven": -matrix[0, 1], "right, right driven": -matrix[2, 1]}
    least = min(couplings.values())
    greatest = max(couplings.values())
    if not (least > 0 and greatest - least <= tolerance * greatest):
        listed = ", ".join(f"{value:.6f} ({name})" for name, value in couplings.items())
        raise FieldError(f"couplings of the centre line differ by more than {tolerance:.1%}: {listed} fF/um")

    left = couplings["left, centre driven"]
    right = couplings["right, centre driven"]
    return {"bus": matrix[1, 1], "couple": (left + right) / 2, "ground": matrix[1].sum()}


def check_figures(figures):
    for name, value in figures.items():
        if not (value > 0 and math.isfinite(value)):
            raise FieldError(f"{name} came out as {value}, not a positive number")


def figures(stack, width, space, track_space, grid=Grid()):
    """Every figure of the command, in fF per um."""
    lone = capacitance(stack, width, [], grid, "lone line, ")
    values = {"m2_isolated_field_ff_per_um": lone[0, 0]}
    for prefix, gap in (("m2", space), ("m2_track", track_space)):
        bus = bus_figures(capacitance(stack, width, [gap, gap], grid, f"bus at {gap} um, "))
        for name in ("bus", "couple", "ground"):
            values[f"{prefix}_{name}_field_ff_per_um"] = bus[name]
    check_figures(values)
    return values


def kit_itf():
    if "PDK_ROOT" not in os.environ:
        raise FieldError("PDK_ROOT is not set, so the kit's ITF cannot be found")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder to write figures.txt into")
    parser.add_argument("--track-space", required=True, help="space between tracks in um")
    parser.add_argument("--itf", type=Path, help="ITF file instead of the kit's typical one")
    options = parser.parse_args()

    # Remove figures of an earlier run first, so that a failed run leaves none behind
    path = options.folder / "figures.txt"
    path.unlink(missing_ok=True)

    began = time.perf_counter()
    try:
        track_space = read_space(options.track_space)
        itf = options.itf or kit_itf()
        print(f"field: reading the stack and {CONDUCTOR} from {itf}")
        stack = read_itf(itf)
        width, space = metal2_rules()
        print(f"field: {CONDUCTOR} {width} um wide, {stack.thickness} um thick, bottom {stack.bottom:.3f} um "
              f"over the substrate, stack top {stack.top:.3f} um")
        values = figures(stack, width, space, track_space)
    except (FieldError, TableError) as error:
        print(f"field: {error}", file=sys.stderr)
        return 1

    write_figures(options.folder, values, "field")
    print(f"field: wrote {path} in {time.perf_counter() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
