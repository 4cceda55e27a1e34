"""Characterisation checks: the second-method comparison and the constants file."""

import importlib.util
import os
import subprocess

import pytest

from kit import ROOT, kit_tech

SIZING = ROOT / "sizing"

spec = importlib.util.spec_from_file_location("compare", SIZING / "compare.py")
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)

CONSTANTS = ("tp0_ps", "pinv", "cinv_ff", "cnand3_a_ff", "cnand3_b_ff", "cnand3_c_ff",
             "cwl32_ff", "m2_isolated_ff_per_um", "m2_bus_ff_per_um", "m2_couple_ff_per_um",
             "m2_sidewall_offset_um")


def passing_figures(corner="tt"):
    """One corner's figures, every pair inside its tolerance, the known misses a factor of 2."""
    figures = {}
    for first, second, tolerance, _ in compare.PAIRS:
        figures[first] = 1.0
        known = compare.known_miss(first, second, corner)
        figures[second] = 2.0 if known else 1.0 + tolerance / 2
    return figures


def write_runs(root, figures, corners=compare.CORNERS):
    """Write each corner's passing figures, with whatever the test changed or left out from TT's."""
    changed = {name: value for name, value in figures.items() if passing_figures().get(name) != value}
    for corner in corners:
        folder = root / f"all-{corner}"
        folder.mkdir(parents=True)
        values = {name: value for name, value in passing_figures(corner).items() if name in figures}
        values.update(changed)
        (folder / "figures.txt").write_text(
            "".join(f"{name} {value}\n" for name, value in values.items()))


# Spread and tolerance
@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_factor_of_two_is_a_spread_of_one_either_way(first, second):
    assert compare.spread(first, second) == pytest.approx(1.0)


@pytest.mark.parametrize("ratio, holds", [(1.2499, True), (1.2501, False),
                                          (1 / 1.2499, True), (1 / 1.2501, False)])
def test_just_past_the_tolerance_fails_on_either_side(ratio, holds):
    rows = compare.compare({"a": 1.0, "b": ratio}, [("a", "b", 0.25, "test")])
    assert rows[0]["holds"] is holds


@pytest.mark.parametrize("first, second", [(0.0, 1.0), (1.0, -1.0), (float("inf"), 1.0)])
def test_values_that_cannot_be_compared_are_refused(first, second):
    with pytest.raises(compare.FigureError, match="both must be positive"):
        compare.spread(first, second)


def test_every_pair_can_catch_a_factor_of_two():
    for first, second, tolerance, _ in compare.PAIRS:
        assert tolerance < 1.0, f"{first} against {second} cannot catch a factor of 2"


# Whole report over run folders
def test_report_passes_with_every_pair_inside(tmp_path):
    write_runs(tmp_path, passing_figures())
    lines, failures = compare.report(tmp_path)
    assert failures == []
    assert len(lines) == 2 + 3 * len(compare.PAIRS)


@pytest.mark.parametrize("first, second, tolerance, method", [
    pair for pair in compare.PAIRS
    if not any(compare.known_miss(pair[0], pair[1], corner) for corner in compare.CORNERS)])
def test_report_catches_a_factor_of_two_in_each_pair(tmp_path, first, second, tolerance, method):
    figures = passing_figures()
    figures[second] = 2 * figures[first]
    write_runs(tmp_path, figures)
    _, failures = compare.report(tmp_path)
    assert [failure.split()[:2] for failure in failures] == [[corner, first] for corner in compare.CORNERS]


def test_known_miss_that_holds_is_reported(tmp_path):
    figures = passing_figures()
    figures["m2_couple_table_ff_per_um"] = figures["m2_couple_ff_per_um"]
    write_runs(tmp_path, figures)
    _, failures = compare.report(tmp_path)
    assert len(failures) == 3 and all("a known miss now holds" in failure for failure in failures)


def test_known_miss_at_one_corner_only(tmp_path):
    print("a path pair that misses at SS passes there and fails at FF")
    figures = passing_figures()
    figures["path_low_ps"] = 2.0
    write_runs(tmp_path, figures)
    lines, failures = compare.report(tmp_path)
    assert [failure.split()[:2] for failure in failures] == [["tt", "path_low_estimate_ps"],
                                                            ["ff", "path_low_estimate_ps"]]
    assert any(line.startswith("| ss | `path_low_estimate_ps`") and "known miss" in line for line in lines)


def test_missing_figure_fails(tmp_path):
    figures = passing_figures()
    del figures["cwl32_ac_ff"]
    write_runs(tmp_path, figures)
    with pytest.raises(compare.FigureError, match="figure cwl32_ac_ff is missing"):
        compare.report(tmp_path)


def test_missing_corner_fails(tmp_path):
    write_runs(tmp_path, passing_figures(), corners=("tt", "ss"))
    with pytest.raises(compare.FigureError, match="no run folders for corner ff"):
        compare.report(tmp_path)


def test_missing_figures_file_fails(tmp_path):
    write_runs(tmp_path, passing_figures())
    (tmp_path / "all-ss" / "figures.txt").unlink()
    with pytest.raises(compare.FigureError, match="figures.txt is missing"):
        compare.report(tmp_path)


@pytest.mark.parametrize("line", ["tp0_ring_ps", "tp0_ring_ps nan", "tp0_ring_ps 1.2e-11 ps"])
def test_garbled_line_fails(tmp_path, line):
    write_runs(tmp_path, passing_figures())
    with open(tmp_path / "all-tt" / "figures.txt", "a") as handle:
        handle.write(line + "\n")
    with pytest.raises(compare.FigureError, match="cannot read"):
        compare.report(tmp_path)


def test_figure_printed_twice_fails(tmp_path):
    write_runs(tmp_path, passing_figures())
    (tmp_path / "more-tt").mkdir()
    (tmp_path / "more-tt" / "figures.txt").write_text("cinv_ff 1.0\n")
    with pytest.raises(compare.FigureError, match="cinv_ff is printed by two runs"):
        compare.report(tmp_path)


def test_command_fails_on_a_bad_root(tmp_path):
    done = subprocess.run(["python3", str(SIZING / "compare.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "no run folders" in done.stderr


# Constants file
def collect(root, output):
    return subprocess.run(["tclsh", str(SIZING / "collect.tcl"), str(root), str(output)],
                          capture_output=True, text=True)


def test_collect_writes_every_constant(tmp_path):
    figures = {name: 1.5 for name in CONSTANTS}
    write_runs(tmp_path / "runs", figures)
    done = collect(tmp_path / "runs", tmp_path / "sg13g2.tcl")
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "sg13g2.tcl").read_text()
    assert "Generated by sizing/collect.tcl" in text
    for corner in compare.CORNERS:
        for name in CONSTANTS:
            assert f"dict set sg13g2 {corner} {name} " in text


@pytest.mark.parametrize("damage, message", [
    ("drop", "figure m2_bus_ff_per_um is missing at corner tt"),
    ("garble", "cannot read"),
])
def test_collect_refuses_a_bad_run(tmp_path, damage, message):
    figures = {name: 1.5 for name in CONSTANTS}
    write_runs(tmp_path / "runs", figures)
    path = tmp_path / "runs" / "all-tt" / "figures.txt"
    lines = path.read_text().splitlines()
    if damage == "drop":
        lines = [line for line in lines if not line.startswith("m2_bus_ff_per_um")]
    else:
        lines[0] = "tp0_ps fast"
    path.write_text("\n".join(lines) + "\n")
    done = collect(tmp_path / "runs", tmp_path / "sg13g2.tcl")
    assert done.returncode == 1 and message in done.stderr, done.stderr


def test_stage_sizes_follow_the_committed_constants(tmp_path):
    print("sizing the decoder again from sizing/sg13g2.tcl")
    done = subprocess.run(["tclsh", str(SIZING / "rowdec6.tcl"), str(SIZING / "sg13g2.tcl"),
                           str(tmp_path / "rowdec6_wl32.tcl")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "rowdec6_wl32.tcl").read_text() == (SIZING / "rowdec6_wl32.tcl").read_text()


# Run folder script
def run_deck(folder, body):
    folder.mkdir()
    (folder / ".spiceinit").write_text((kit_tech("ngspice") / ".spiceinit").read_text())
    (folder / "deck.sp").write_text("* run test\nV1 a 0 1\nR1 a 0 1k\n" + body + ".end\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    return subprocess.run([str(SIZING / "char" / "run.sh"), str(folder)],
                          capture_output=True, text=True, env=env, timeout=120)


def test_run_keeps_the_figures(tmp_path):
    print("running a deck that prints one figure")
    done = run_deck(tmp_path / "good", ".control\nop\nlet current = -i(v1)\n"
                    "echo figure current_a $&current\n.endc\n")
    assert done.returncode == 0, done.stderr
    name, value = (tmp_path / "good" / "figures.txt").read_text().split()
    assert name == "current_a" and float(value) == pytest.approx(1e-3)


def test_run_without_figures_fails(tmp_path):
    print("running a deck that prints no figure")
    done = run_deck(tmp_path / "silent", ".control\nop\n.endc\n")
    assert done.returncode == 1 and "printed no figures" in done.stderr


def test_run_of_a_broken_deck_fails(tmp_path):
    print("running a deck that ngspice cannot read")
    done = run_deck(tmp_path / "broken", "X1 a b nokit_device\n.control\nop\n"
                    "echo figure current_a 1\n.endc\n")
    assert done.returncode == 1, done.stdout + done.stderr
