"""Characterisation checks: the second-method comparison and the constants file."""

import importlib.util
import os
import shutil
import subprocess

import pytest

from kit import ROOT, kit_tech

SIZING = ROOT / "sizing"

spec = importlib.util.spec_from_file_location("compare", SIZING / "compare.py")
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)

CONSTANTS = ("tp0_ps", "pinv", "cinv_ff", "cnand3_a_ff", "cnand3_b_ff", "cnand3_c_ff",
             "cwl32_ff", "m2_isolated_ff_per_um", "m2_bus_ff_per_um", "m2_couple_ff_per_um",
             "m2_sidewall_offset_um", "m2_track_space_um", "m2_track_bus_ff_per_um",
             "m2_track_couple_ff_per_um")

# Figures of one make char run, kept as a case whose every comparison passes
RECORDED = ROOT / "tests" / "cases" / "char_runs"


def recorded_runs(root):
    """Copy the recorded run folders under root and return it."""
    shutil.copytree(RECORDED, root)
    return root


def figures_file(root, corner, name):
    """The run folder's figures file that prints name at corner."""
    for path in sorted(root.glob(f"*-{corner}/figures.txt")):
        if any(line.split()[:1] == [name] for line in path.read_text().splitlines()):
            return path
    raise AssertionError(f"no recorded run prints {name} at {corner}")


def set_figure(root, corner, name, value):
    path = figures_file(root, corner, name)
    lines = [f"{name} {value!r}" if line.split()[:1] == [name] else line
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


def failures_of(root):
    _, failures = compare.report(root)
    return failures


def names_in(failures):
    return {(failure.split()[0], failure.split()[1].rstrip(":")) for failure in failures}


def caught(root, corner, figure, second):
    """Whether the report fails this pair, by a listed failure or by refusing a figure it cannot compare."""
    try:
        failures = failures_of(root)
    except compare.FigureError as error:
        print(f"refused: {error}")
        return True
    return any(failure.split()[0] == corner and failure.split()[1].rstrip(":") == figure
               and second in failure for failure in failures)


# Spread and tolerance
@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_factor_of_two_is_a_spread_of_one_either_way(first, second):
    assert compare.spread(first, second) == pytest.approx(1.0)


@pytest.mark.parametrize("ratio, holds", [(1.2499, True), (1.2501, False),
                                          (1 / 1.2499, True), (1 / 1.2501, False)])
def test_just_past_the_tolerance_fails_on_either_side(ratio, holds):
    rows = compare.compare({"a": 1.0, "b": ratio}, [compare.Pair("a", "b", 0.25, "test")])
    assert rows[0]["holds"] is holds
    assert rows[0]["ratio"] == pytest.approx(ratio)


@pytest.mark.parametrize("first, second", [(0.0, 1.0), (1.0, -1.0), (float("inf"), 1.0)])
def test_values_that_cannot_be_compared_are_refused(first, second):
    with pytest.raises(compare.FigureError, match="both must be positive"):
        compare.spread(first, second)
    row = compare.compare({"a": first, "b": second}, [compare.Pair("a", "b", 0.25, "test")])[0]
    assert row["holds"] is False
    _, failure = compare.verdict(row, "tt", None)
    assert "both must be positive" in failure
    _, failure = compare.verdict(row, "tt", compare.KnownMiss(2.0, 0.1, "test"))
    assert "both must be positive" in failure


def test_every_pair_can_catch_a_factor_of_two():
    for pair in compare.PAIRS:
        assert pair.tolerance < 1.0, f"{pair.figure} against {pair.second} cannot catch a factor of 2"
    for key, miss in compare.KNOWN_MISSES.items():
        assert miss.band < miss.ratio / 2, f"the band of {key} reaches a factor of 2"


# Known misses and their bands
def test_listed_known_misses_are_consistent():
    compare.check_known_misses()


@pytest.mark.parametrize("misses, message", [
    ({("a", "c"): compare.KnownMiss(2.0, 0.1, "test")}, "names no comparison"),
    ({("a", "b", "ff"): compare.KnownMiss(2.0, 0.1, "test")}, "names corner ff"),
    ({("a", "b"): compare.KnownMiss(1.1, 0.05, "test")}, "which holds its tolerance"),
    ({("a", "b"): compare.KnownMiss(0.9, 0.05, "test")}, "which holds its tolerance"),
    ({("a", "b"): compare.KnownMiss(2.0, 0.0, "test")}, "band that is not positive"),
])
def test_a_known_miss_that_cannot_miss_is_refused(misses, message):
    pairs = [compare.Pair("a", "b", 0.25, "test", ("tt", "ss"))]
    with pytest.raises(compare.FigureError, match=message):
        compare.check_known_misses(pairs, misses)


@pytest.mark.parametrize("ratio, result", [
    (2.0, "known miss"), (2.099, "known miss"), (1.901, "known miss"),
    (2.101, "outside"), (1.899, "outside"), (4.0, "outside"), (1.0, "now holds"), (1.2, "now holds"),
])
def test_known_miss_holds_only_inside_its_band(ratio, result):
    miss = compare.KnownMiss(2.0, 0.1, "test")
    row = compare.compare({"a": 1.0, "b": ratio}, [compare.Pair("a", "b", 0.25, "test")])[0]
    text, failure = compare.verdict(row, "tt", miss)
    if result == "known miss":
        assert failure is None and text.startswith("known miss")
    else:
        assert failure and result in failure


# Whole report over the recorded run folders
def test_report_passes_on_the_recorded_runs(tmp_path):
    root = recorded_runs(tmp_path / "runs")
    lines, failures = compare.report(root)
    assert failures == []
    assert len(lines) == 2 + sum(len(pair.corners) for pair in compare.PAIRS)


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("pair", compare.PAIRS, ids=lambda pair: f"{pair.figure}-{pair.second}")
def test_report_catches_a_factor_of_two_in_each_pair(tmp_path, pair, factor):
    root = recorded_runs(tmp_path / "runs")
    for corner in pair.corners:
        value = compare.corner_figures(root, corner)[pair.second]
        set_figure(root, corner, pair.second, value * factor)
    print(f"{pair.second} times {factor} at {', '.join(pair.corners)}")
    for corner in pair.corners:
        assert caught(root, corner, pair.figure, pair.second), f"{corner} {pair.figure} against {pair.second} passed"


def known_miss_cases():
    for key, miss in compare.KNOWN_MISSES.items():
        for sign in (1, -1):
            for past in (True, False):
                yield pytest.param(key, miss, sign, past,
                                   id=f"{'-'.join(key)}-{'above' if sign > 0 else 'below'}-"
                                      f"{'past' if past else 'inside'}")


@pytest.mark.parametrize("key, miss, sign, past", list(known_miss_cases()))
def test_known_miss_just_past_its_band(tmp_path, key, miss, sign, past):
    root = recorded_runs(tmp_path / "runs")
    pair = next(pair for pair in compare.PAIRS if (pair.figure, pair.second) == key[:2])
    corners = key[2:] or pair.corners
    ratio = miss.ratio + sign * (miss.band + (0.002 if past else -0.002))
    for corner in corners:
        first = compare.corner_figures(root, corner)[pair.figure]
        set_figure(root, corner, pair.second, first * ratio)
    print(f"{pair.second} at {ratio:.4f} times {pair.figure}, band {miss.ratio} within {miss.band}")
    mine = [failure for failure in failures_of(root) if failure.split()[0] in corners
            and failure.split()[1].rstrip(":") == pair.figure and pair.second in failure]
    holds = compare.spread(1.0, ratio) <= pair.tolerance
    if past:
        assert len(mine) == len(corners), mine
    elif holds:
        assert mine and all("now holds" in failure for failure in mine), mine
    else:
        assert mine == [], mine


def test_known_miss_at_one_corner_only(tmp_path):
    print("a path pair that misses at SS passes there and fails at FF")
    root = recorded_runs(tmp_path / "runs")
    estimate = compare.corner_figures(root, "ff")["path_low_estimate_ps"]
    set_figure(root, "ff", "path_low_ps", estimate * 0.857)
    lines, failures = compare.report(root)
    assert names_in(failures) == {("ff", "path_low_estimate_ps")}
    assert any(line.startswith("| ss | `path_low_estimate_ps`") and "known miss" in line for line in lines)


def test_missing_figure_fails(tmp_path):
    root = recorded_runs(tmp_path / "runs")
    path = figures_file(root, "ss", "cwl32_ac_ff")
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("cwl32_ac_ff ")))
    with pytest.raises(compare.FigureError, match="figure cwl32_ac_ff is missing"):
        compare.report(root)


def test_missing_field_solve_fails(tmp_path):
    root = recorded_runs(tmp_path / "runs")
    shutil.rmtree(root / "field-tt")
    with pytest.raises(compare.FigureError, match="field_ff_per_um is missing"):
        compare.report(root)


def test_missing_corner_fails(tmp_path):
    root = recorded_runs(tmp_path / "runs")
    for folder in root.glob("*-ff"):
        shutil.rmtree(folder)
    with pytest.raises(compare.FigureError, match="no run folders for corner ff"):
        compare.report(root)


def test_missing_figures_file_fails(tmp_path):
    root = recorded_runs(tmp_path / "runs")
    figures_file(root, "ss", "cinv_ff").unlink()
    with pytest.raises(compare.FigureError, match="figures.txt is missing"):
        compare.report(root)


@pytest.mark.parametrize("line", ["tp0_ring_ps", "tp0_ring_ps nan", "tp0_ring_ps 1.2e-11 ps"])
def test_garbled_line_fails(tmp_path, line):
    root = recorded_runs(tmp_path / "runs")
    with open(figures_file(root, "tt", "tp0_ring_ps"), "a") as handle:
        handle.write(line + "\n")
    with pytest.raises(compare.FigureError, match="cannot read"):
        compare.report(root)


def test_figure_printed_twice_fails(tmp_path):
    root = recorded_runs(tmp_path / "runs")
    (root / "more-tt").mkdir()
    (root / "more-tt" / "figures.txt").write_text("cinv_ff 1.0\n")
    with pytest.raises(compare.FigureError, match="cinv_ff is printed by two runs"):
        compare.report(root)


def test_figure_printed_twice_by_one_run_fails(tmp_path):
    root = recorded_runs(tmp_path / "runs")
    with open(figures_file(root, "ss", "cinv_ff"), "a") as handle:
        handle.write("cinv_ff 9.9\n")
    with pytest.raises(compare.FigureError, match="cinv_ff is printed twice"):
        compare.report(root)


def test_derived_figure_printed_by_a_run_fails(tmp_path):
    root = recorded_runs(tmp_path / "runs")
    (root / "more-tt").mkdir()
    (root / "more-tt" / "figures.txt").write_text("m2_ground_ff_per_um 0.01\n")
    with pytest.raises(compare.FigureError, match="derived here"):
        compare.report(root)


def test_ground_term_is_the_bus_less_both_couplings(tmp_path):
    root = recorded_runs(tmp_path / "runs")
    figures = compare.corner_figures(root, "tt")
    assert figures["m2_track_ground_ff_per_um"] == pytest.approx(
        figures["m2_track_bus_ff_per_um"] - 2 * figures["m2_track_couple_ff_per_um"])
    assert figures["m2_ground_table_ff_per_um"] == pytest.approx(
        figures["m2_bus_table_ff_per_um"] - 2 * figures["m2_couple_table_ff_per_um"])


def test_command_fails_on_a_bad_root(tmp_path):
    done = subprocess.run(["python3", str(SIZING / "compare.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "no run folders" in done.stderr


# Constants file
def write_runs(root, figures):
    """One run folder per corner, each printing the same figures."""
    for corner in compare.CORNERS:
        folder = root / f"all-{corner}"
        folder.mkdir(parents=True)
        (folder / "figures.txt").write_text("".join(f"{name} {value}\n" for name, value in figures.items()))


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
    ("repeat", "tp0_ps is printed twice"),
])
def test_collect_refuses_a_bad_run(tmp_path, damage, message):
    figures = {name: 1.5 for name in CONSTANTS}
    write_runs(tmp_path / "runs", figures)
    path = tmp_path / "runs" / "all-tt" / "figures.txt"
    lines = path.read_text().splitlines()
    if damage == "drop":
        lines = [line for line in lines if not line.startswith("m2_bus_ff_per_um")]
    elif damage == "repeat":
        lines.append("tp0_ps 20.0")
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
                          capture_output=True, text=True, env=env)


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


def test_run_refuses_a_transient_without_a_maximum_step(tmp_path):
    print("running a deck whose transient has no maximum step")
    done = run_deck(tmp_path / "unbounded", ".control\ntran 1p 100p\necho figure current_a 1\n.endc\n")
    assert done.returncode == 1 and "without a maximum step" in done.stderr


def test_run_of_a_broken_deck_fails(tmp_path):
    print("running a deck that ngspice cannot read")
    done = run_deck(tmp_path / "broken", "X1 a b nokit_device\n.control\nop\n"
                    "echo figure current_a 1\n.endc\n")
    assert done.returncode == 1, done.stdout + done.stderr
