"""Field solve of the Metal2 cross-section."""

import dataclasses
import importlib.util
import subprocess
import sys

import numpy as np
import pytest

from kit import ROOT, kit_tech

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "sizing" / "char" / "field.py"
KIT_ITF = kit_tech("parasitics") / "itf" / "sg13g2_typ.itf"

spec = importlib.util.spec_from_file_location("field", SCRIPT)
field = importlib.util.module_from_spec(spec)
spec.loader.exec_module(field)

NAMES = ("m2_isolated_field_ff_per_um", "m2_bus_field_ff_per_um", "m2_couple_field_ff_per_um",
         "m2_ground_field_ff_per_um", "m2_track_bus_field_ff_per_um",
         "m2_track_couple_field_ff_per_um", "m2_track_ground_field_ff_per_um")


def plate_slope(name, narrow=10.0, wide=20.0):
    """Capacitance per um of plate width, with the edges cancelled by two widths."""
    stack = field.read_itf(CASES / name)
    first = field.capacitance(stack, narrow, [], label=f"{narrow} um plate, ")[0, 0]
    second = field.capacitance(stack, wide, [], label=f"{wide} um plate, ")[0, 0]
    return (second - first) / (wide - narrow)


# Hand values
def test_wide_plate_in_one_oxide():
    print("solving 10 and 20 um plates 1.0 um over the substrate in oxide of 3.9")
    slope = plate_slope("itf_uniform.itf")
    expected = field.EPS0 * 3.9 / 1.0
    print(f"slope {slope:.6f} fF/um2 against {expected:.6f}")
    assert slope == pytest.approx(expected, rel=0.02)


def test_wide_plate_over_two_oxides_in_series():
    print("solving 10 and 20 um plates over 0.4 um of 7.0 and 0.6 um of 3.9")
    slope = plate_slope("itf_two_layer.itf")
    expected = field.EPS0 / (0.4 / 7.0 + 0.6 / 3.9)
    print(f"slope {slope:.6f} fF/um2 against {expected:.6f}")
    assert slope == pytest.approx(expected, rel=0.02)


def test_tall_lines_couple_as_side_plates():
    print("solving three 0.2 um lines at 0.5 um, 4 and 8 um tall, in oxide of 3.9")
    stack = field.read_itf(CASES / "itf_tall.itf")
    couplings = []
    for thickness in (4.0, 8.0):
        tall = dataclasses.replace(stack, thickness=thickness)
        matrix = field.capacitance(tall, 0.2, [0.5, 0.5], label=f"{thickness} um tall, ")
        couplings.append(-matrix[1, 0])
    slope = (couplings[1] - couplings[0]) / 4.0
    expected = field.EPS0 * 3.9 / 0.5
    print(f"slope {slope:.6f} fF/um2 against {expected:.6f}")
    assert slope == pytest.approx(expected, rel=0.02)


def test_couplings_of_the_centre_line_agree():
    print("solving three 0.2 um lines at 0.21 um over two oxides")
    stack = field.read_itf(CASES / "itf_two_layer.itf")
    matrix = field.capacitance(stack, 0.2, [0.21, 0.21], label="bus, ")
    print(matrix)
    assert matrix[1, 0] == pytest.approx(matrix[1, 2], rel=1e-4)
    assert matrix[0, 1] == pytest.approx(matrix[1, 0], rel=1e-4)
    assert matrix[2, 1] == pytest.approx(matrix[1, 2], rel=1e-4)
    values = field.bus_figures(matrix)
    assert values["bus"] == pytest.approx(values["ground"] + 2 * values["couple"])
    assert 0 < values["ground"] < values["couple"]


# Reading the stack
def test_kit_stack_places_metal2_on_ox1():
    print(f"reading {KIT_ITF}")
    stack = field.read_itf(KIT_ITF)
    print(stack)
    assert stack.thickness == pytest.approx(0.49)
    assert stack.bottom == pytest.approx(2.40)
    assert stack.layers[0][2] == pytest.approx(8.85)
    below = [layer for layer in stack.layers if layer[1] == pytest.approx(stack.bottom)]
    assert below and below[0][2] == pytest.approx(4.1)


def test_statement_over_several_lines():
    print("reading itf_multiline.itf")
    stack = field.read_itf(CASES / "itf_multiline.itf")
    assert stack.bottom == pytest.approx(1.0)
    assert stack.thickness == pytest.approx(0.5)
    assert stack.top == pytest.approx(7.0)


@pytest.mark.parametrize("name, message", [
    ("itf_absent.itf", "no such ITF file"),
    ("itf_garbled.itf", "itf_garbled.itf:6: cannot read"),
    ("itf_bad_number.itf", "itf_bad_number.itf:7: ER of bottom is \"7.O\""),
    ("itf_unclosed.itf", "itf_unclosed.itf:6: no closing brace"),
    ("itf_side_tangent.itf", "SIDE_TANGENT, which this solver does not model"),
    ("itf_no_metal2.itf", "no CONDUCTOR Metal2"),
])
def test_bad_itf_is_refused(name, message):
    print(f"reading {name}, expecting: {message}")
    with pytest.raises(field.FieldError, match=message):
        field.read_itf(CASES / name)


def test_unreadable_itf_is_refused(tmp_path):
    print("reading an ITF that is not text")
    path = tmp_path / "binary.itf"
    path.write_bytes(b"DIELECTRIC ox {THICKNESS=1.0 ER=\xff\xfe}\n")
    with pytest.raises(field.FieldError, match="cannot read it"):
        field.read_itf(path)


# Limits
@pytest.mark.parametrize("text, message", [
    ("0", "must be a positive number"),
    ("-0.21", "must be a positive number"),
    ("nan", "must be a positive number"),
    ("abc", "is not a number"),
])
def test_bad_space_is_refused(text, message):
    print(f"reading track space {text}")
    with pytest.raises(field.FieldError, match=message):
        field.read_space(text)


def test_smallest_space_is_taken():
    assert field.read_space("0.005") == pytest.approx(0.005)


def test_solve_stops_at_its_iteration_count():
    print("solving one line, then again with one iteration fewer than it took")
    stack = field.read_itf(CASES / "itf_uniform.itf")
    grid = field.Grid(fine=0.02, growth=1.3, coarse=1.0, margin=10.0)
    solver = field.Field(stack, [(-0.1, 0.1)], grid)
    charges, count = solver.solve(0)
    print(f"converged in {count} iterations")
    assert solver.solve(0, iterations=count)[0] == charges
    with pytest.raises(field.FieldError, match=f"did not converge in {count - 1} iterations"):
        solver.solve(0, iterations=count - 1)


def bus_matrix(left, right):
    """Capacitance matrix of three lines with the centre's two couplings given."""
    return np.array([[0.2, -left, -0.01],
                     [-left, 0.05 + left + right, -right],
                     [-0.01, -right, 0.2]])


@pytest.mark.parametrize("left, right, holds", [
    (0.1, 0.10009, True), (0.10009, 0.1, True),
    (0.1, 0.10011, False), (0.10011, 0.1, False),
])
def test_couplings_just_past_their_tolerance_fail(left, right, holds):
    print(f"couplings {left} and {right} fF/um")
    matrix = bus_matrix(left, right)
    if holds:
        values = field.bus_figures(matrix)
        assert values["ground"] == pytest.approx(0.05)
        assert values["couple"] == pytest.approx((left + right) / 2)
    else:
        with pytest.raises(field.FieldError, match="differ by more than 0.1%"):
            field.bus_figures(matrix)


@pytest.mark.parametrize("first, second", [(0.1, 0.10011), (0.10011, 0.1)])
def test_couplings_of_two_solves_are_compared(first, second):
    print(f"centre's coupling {first}, neighbour's {second} fF/um")
    matrix = bus_matrix(0.1, 0.1)
    matrix[1, 0] = -first
    matrix[0, 1] = -second
    with pytest.raises(field.FieldError, match="differ by more than 0.1%"):
        field.bus_figures(matrix)


@pytest.mark.parametrize("value, holds", [(1e-6, True), (0.0, False), (-1e-6, False),
                                          (float("nan"), False), (float("inf"), False)])
def test_result_must_be_positive(value, holds):
    print(f"checking a figure of {value}")
    values = {"m2_isolated_field_ff_per_um": 0.07, "m2_ground_field_ff_per_um": value}
    if holds:
        field.check_figures(values)
    else:
        with pytest.raises(field.FieldError, match="m2_ground_field_ff_per_um came out as"):
            field.check_figures(values)


# Command
@pytest.mark.parametrize("itf, space, message", [
    (CASES / "itf_absent.itf", "0.63", "no such ITF file"),
    (CASES, "0.63", "not a file"),
    (CASES / "itf_garbled.itf", "0.63", "cannot read"),
    (CASES / "itf_no_metal2.itf", "0.63", "no CONDUCTOR Metal2"),
    (CASES / "itf_uniform.itf", "0", "must be a positive number"),
    (CASES / "itf_uniform.itf", "abc", "is not a number"),
])
def test_command_fails_without_figures(tmp_path, itf, space, message):
    print(f"running field.py on {itf.name} at {space} um, expecting: {message}")
    folder = tmp_path / "field-tt"
    folder.mkdir()
    (folder / "figures.txt").write_text("m2_isolated_field_ff_per_um 1.000000\n")
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder), "--track-space", space,
                           "--itf", str(itf)], capture_output=True, text=True)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "field:" in done.stderr and message in done.stderr, done.stderr
    assert not (folder / "figures.txt").exists()


def test_command_on_the_kit_stack(tmp_path):
    print(f"running field.py on {KIT_ITF} at 0.63 um")
    folder = tmp_path / "field-tt"
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder), "--track-space", "0.63"],
                          capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert "did not converge" not in done.stdout + done.stderr
    lines = (folder / "figures.txt").read_text().splitlines()
    values = {}
    for line in lines:
        name, value = line.split()
        values[name] = float(value)
    assert tuple(values) == NAMES
    for name, value in values.items():
        assert value > 0, name

    # Allow for the rounding of four figures to six places
    for prefix in ("m2", "m2_track"):
        bus = values[f"{prefix}_bus_field_ff_per_um"]
        parts = values[f"{prefix}_ground_field_ff_per_um"] + 2 * values[f"{prefix}_couple_field_ff_per_um"]
        print(f"{prefix}: bus {bus:.6f}, ground plus two couplings {parts:.6f}")
        assert bus == pytest.approx(parts, abs=2.5e-6)
    assert values["m2_couple_field_ff_per_um"] > values["m2_track_couple_field_ff_per_um"]
