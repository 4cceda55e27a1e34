"""The decoder's pin comparison: each pin of the pins bench against the literal
inverter's gates and the pin's extracted wire."""

import importlib.util
import subprocess
import sys

import pytest

from kit import ROOT

SCRIPT = ROOT / "benches" / "pin_compare.py"
CASES = ROOT / "tests" / "cases" / "pin_compare"
LOG = CASES / "pins_tt.txt"
NETLIST = CASES / "emprow_rowdec6.spice"

spec = importlib.util.spec_from_file_location("pin_compare", SCRIPT)
pin_compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pin_compare)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def changed(tmp_path, source, old, new, count=1):
    text = source.read_text()
    assert text.count(old) >= count, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


def test_gates_by_hand_at_tt():
    """Eight minimum inverters of 1.789 fF each at TT, on every pin of both groups."""
    gates = pin_compare.gate_figures("tt")
    assert set(gates) == set(pin_compare.PINS)
    assert all(value == pytest.approx(8 * 1.789) for value in gates.values())


def test_gates_follow_the_corner():
    assert pin_compare.gate_figures("ss")["a0"] == pytest.approx(8 * 1.696)
    assert pin_compare.gate_figures("ff")["a_b5"] == pytest.approx(8 * 1.889)


def test_case_reads_by_hand():
    """Each case pin carries 0.6 + 0.3 fF to vss and 0.1 fF to its complement: 1.0 fF of wire."""
    wires = pin_compare.wire_figures(NETLIST)
    assert all(value == pytest.approx(1.0) for value in wires.values())
    measured = pin_compare.pin_figures(LOG)
    assert measured["a0"] == pytest.approx(12.25) and measured["a_b2"] == pytest.approx(12.10)


def test_case_is_a_known_miss():
    done = run(LOG, NETLIST)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "farthest pin is a_b2" in done.stdout and "known miss" in done.stdout


@pytest.mark.parametrize("low, high, worst", [(0.70, 0.95, "a0"), (0.95, 0.70, "a1")])
def test_worst_is_the_farther_pin_in_either_order(low, high, worst):
    measured = dict.fromkeys(pin_compare.PINS, 10.0)
    measured["a0"], measured["a1"] = 10.0 * low, 10.0 * high
    wires = dict.fromkeys(pin_compare.PINS, 0.0)
    gates = dict.fromkeys(pin_compare.PINS, 10.0)
    _, row = pin_compare.compare(measured, wires, gates)
    assert row["pin"] == worst


@pytest.mark.parametrize("over, under, worst", [(1.30, 0.80, "a0"), (1.20, 0.70, "a1")])
def test_worst_weighs_over_and_under_alike(over, under, worst):
    measured = dict.fromkeys(pin_compare.PINS, 10.0)
    measured["a0"], measured["a1"] = 10.0 * over, 10.0 * under
    _, row = pin_compare.compare(measured, dict.fromkeys(pin_compare.PINS, 0.0), dict.fromkeys(pin_compare.PINS, 10.0))
    assert row["pin"] == worst


def worst_at(ratio):
    return {"pin": "a0", "ratio": ratio, "spread": pin_compare.spread(ratio, 1.0)}


@pytest.mark.parametrize("ratio, passes", [(1.099, True), (1.101, False), (0.9091, True), (0.9090, False)])
def test_tolerance_just_inside_and_just_past(ratio, passes):
    assert pin_compare.verdict(worst_at(ratio), miss=None)[0] is passes


@pytest.mark.parametrize("ratio, passes", [(0.794, True), (0.796, False), (0.736, True), (0.734, False)])
def test_known_miss_band_just_inside_and_just_past(ratio, passes):
    assert pin_compare.verdict(worst_at(ratio))[0] is passes


def test_known_miss_that_starts_to_hold_fails():
    passed, words = pin_compare.verdict(worst_at(0.95))
    assert not passed and "remove the miss" in words


def test_pin_past_the_band_fails(tmp_path):
    log = changed(tmp_path, LOG, "c_a3                =  1.22500e-14", "c_a3                =  1.10000e-14")
    done = run(log, NETLIST)
    print(done.stdout)
    assert done.returncode == 1 and "farthest pin is a3" in done.stdout


def test_missing_inputs_fail(tmp_path):
    assert run(tmp_path / "none.log", NETLIST).returncode == 2
    assert run(LOG, tmp_path / "none.spice").returncode == 2
    assert run(LOG, NETLIST, "--corner", "nocorner").returncode == 2


def test_missing_pin_figure_fails(tmp_path):
    log = changed(tmp_path, LOG, "c_a_b4 ", "d_a_b4 ")
    with pytest.raises(pin_compare.CompareError, match="c_a_b4"):
        pin_compare.pin_figures(log)


@pytest.mark.parametrize("text", ["abc", "nan", "-1.2e-14", "1.2e-14x"])
def test_garbled_pin_figure_fails(tmp_path, text):
    log = changed(tmp_path, LOG, "c_a2                =  1.22500e-14", f"c_a2                =  {text}")
    with pytest.raises(pin_compare.CompareError, match="c_a2"):
        pin_compare.pin_figures(log)
    assert run(log, NETLIST).returncode == 2


def test_repeated_pin_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG.read_text() + "c_a0                =  1.22500e-14\n")
    with pytest.raises(pin_compare.CompareError, match="twice"):
        pin_compare.pin_figures(log)


def test_pin_without_wire_fails(tmp_path):
    netlist = tmp_path / NETLIST.name
    netlist.write_text("\n".join(line for line in NETLIST.read_text().splitlines()
                                 if " a5 " not in line + " " and " a5__" not in line) + "\n")
    with pytest.raises(pin_compare.CompareError, match="a5"):
        pin_compare.wire_figures(netlist)


@pytest.mark.parametrize("text", ["0.6q", "fast", "1e"])
def test_garbled_capacitor_fails(tmp_path, text):
    netlist = changed(tmp_path, NETLIST, "C0 a0 vss 0.6f", f"C0 a0 vss {text}")
    with pytest.raises(pin_compare.CompareError, match="capacitance"):
        pin_compare.wire_figures(netlist)


def test_capacitor_units():
    assert pin_compare.capacitance("0.6f", "here") == pytest.approx(0.6e-15)
    assert pin_compare.capacitance("1.5002e-16", "here") == pytest.approx(1.5002e-16)
    assert pin_compare.capacitance("2p", "here") == pytest.approx(2e-12)
