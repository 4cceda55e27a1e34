"""Picks of the largest figure in the study decks."""

import re
import subprocess

import pytest

from kit import ROOT, tcl_with

STUDY = ROOT / "study"
COMMON = ROOT / "sizing" / "char" / "common.tcl"
VDD = 1.2


def run_tcl(code, folder):
    """Run Tcl code with the prototype deck procs and char::write_run loaded."""
    return tcl_with([COMMON, STUDY / "benches.tcl"], code, folder)


def tcl(code, folder):
    done = run_tcl(code, folder)
    assert done.returncode == 0, done.stderr
    return done.stdout


def write_deck(folder, title, body, measures, stop_ps):
    """Write a TT run folder whose deck holds the body, the transient to the stop time
    and the measures that a Tcl command returns."""
    (folder / "body.sp").write_text(body)
    tcl(f"set handle [open {folder / 'body.sp'}]\n"
        f"set lines [list [string trimright [read $handle]] {{}} [study::transient {stop_ps}] {{}}]\n"
        "close $handle\n"
        f"lappend lines {{*}}[{measures}]\n"
        f"char::write_run {folder / 'run'} tests/test_study_picks.py {{{title}}} tt [join $lines \\n]\n",
        folder)
    return folder / "run"


def run_deck(run):
    print(f"running ngspice in {run}")
    return subprocess.run(["bash", str(STUDY / "run.sh"), str(run)], capture_output=True, text=True)


def figures(run):
    """Parameter figures that study/run.sh kept."""
    values = {}
    for line in (run / "figures.txt").read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    return values


def logged(run, name):
    """Value of one measure as ngspice printed it, with or without its trig and targ times."""
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", (run / "ngspice.log").read_text(), re.MULTILINE)
    assert match, f"{name} is not in {run / 'ngspice.log'}"
    return float(match.group(1))


# Chain of max() of study::largest, evaluated in Tcl with numbers for names
@pytest.mark.parametrize("values, expected", [
    ([9, 2, 5], 9),
    ([2, 9, 5], 9),
    ([2, 5, 9], 9),
    ([1, 2, 9, 3], 9),
    ([9, 2, 9], 9),
    ([2, 9, 9], 9),
    ([-3, -1, -2], -1),
    ([4], 4),
], ids=["first", "middle", "last", "third-of-four", "equal-first-last", "equal-last-two", "negative", "alone"])
def test_largest_picks_the_largest_anywhere(tmp_path, values, expected):
    names = [f"m_{chr(ord('a') + index)}" for index in range(len(values))]
    mapping = " ".join(f"{name} {value}" for name, value in zip(names, values))
    output = tcl(f"set expression [study::largest {{{' '.join(names)}}}]\n"
                 "puts $expression\n"
                 f"puts [expr [string map {{{mapping}}} $expression]]", tmp_path).split()
    expression, value = output
    print(f"{values}: {expression} = {value}")
    for name in names:
        assert len(re.findall(rf"\b{name}\b", expression)) == 1, expression
    assert float(value) == expected


def test_largest_of_no_names_fails(tmp_path):
    done = run_tcl("study::largest {}", tmp_path)
    print(done.stderr.splitlines()[0] if done.stderr else "no message")
    assert done.returncode != 0 and "empty list" in done.stderr


# Pin and complement of study::access_measures. The far end of row 5 rises
# through half of vdd at 1300 ps and falls at 2500 ps, with 160 ps from 10 to
# 90%. Each delay is timed from the first crossing of each pin after 900 ps.
RAMP_SUBCKT = """\
.subckt far_ramp wl
Vn32 n32 0 pwl(0 0 1200p 0 1400p {vdd} 2400p {vdd} 2600p 0)
Rload wl 0 1k
.ends
xload5 wl5 far_ramp
"""


def access_body(true_ps, complement_ps):
    """Sources of a0 rising and ab0 falling, each through half of vdd at the given time."""
    lines = [f"* a0 crosses half of vdd at {true_ps} ps, ab0 at {complement_ps} ps",
             f"Va0 a0 0 pwl(0 0 {true_ps - 20}p 0 {true_ps + 20}p {{vdd}})",
             f"Vab0 ab0 0 pwl(0 {{vdd}} {complement_ps - 20}p {{vdd}} {complement_ps + 20}p 0)"
             if complement_ps is not None else "Vab0 ab0 0 {vdd}",
             RAMP_SUBCKT]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("true_ps, complement_ps, rise, fall, kept_from", [
    (1020, 960, {"a0": 280, "ab0": 340}, {"a0": 1480, "ab0": 1540}, "ab0"),
    (1030, 950, {"a0": 270, "ab0": 350}, {"a0": 1470, "ab0": 1550}, "ab0"),
    (960, 1020, {"a0": 340, "ab0": 280}, {"a0": 1540, "ab0": 1480}, "a0"),
    (950, 1030, {"a0": 350, "ab0": 270}, {"a0": 1550, "ab0": 1470}, "a0"),
], ids=["true-later-60", "true-later-80", "complement-later-60", "complement-later-80"])
def test_access_keeps_the_longer_delay_of_pin_and_complement(tmp_path, true_ps, complement_ps, rise, fall,
                                                             kept_from):
    print(f"a0 at {true_ps} ps, ab0 at {complement_ps} ps, the longer delay is timed from {kept_from}")
    run = write_deck(tmp_path, "emprow pin and complement pick", access_body(true_ps, complement_ps),
                     "study::access_measures t 1000 5 5 0", 3000)
    done = run_deck(run)
    assert done.returncode == 0, done.stderr
    kept = figures(run)
    print(f"kept rise {kept['t_rise'] * 1e12:.3f} ps, fall {kept['t_fall'] * 1e12:.3f} ps")
    for pin in ("a0", "ab0"):
        assert logged(run, f"t_rise_{pin}") * 1e12 == pytest.approx(rise[pin], abs=0.01), pin
        assert logged(run, f"t_fall_{pin}") * 1e12 == pytest.approx(fall[pin], abs=0.01), pin
    assert kept["t_rise"] * 1e12 == pytest.approx(rise[kept_from], abs=0.01)
    assert kept["t_fall"] * 1e12 == pytest.approx(fall[kept_from], abs=0.01)
    assert kept["t_rise"] == pytest.approx(logged(run, f"t_rise_{kept_from}"), rel=1e-9)
    assert logged(run, "t_rise_slew") * 1e12 == pytest.approx(160, abs=0.01)
    assert logged(run, "t_fall_slew") * 1e12 == pytest.approx(160, abs=0.01)


def test_access_fails_when_the_complement_never_crosses(tmp_path):
    print("ab0 held at vdd, so its delay measures cannot be taken")
    run = write_deck(tmp_path, "emprow pin and complement pick, complement held", access_body(1020, None),
                     "study::access_measures t 1000 5 5 0", 3000)
    done = run_deck(run)
    print(done.stderr.strip().splitlines()[-1] if done.stderr.strip() else "no message")
    assert done.returncode != 0 and "failed measure" in done.stderr
    assert not (run / "figures.txt").exists()


# Rows of study::glitch_measures as the committed glitch deck takes them
SELECTED = (0, 9, 63)
WATCHED = (0, 1, 7, 8, 9, 56, 63)
GLITCH_MEASURES = (f"study::glitch_measures {{{' '.join(map(str, SELECTED))}}} "
                   f"{{{' '.join(map(str, WATCHED))}}} 2000")


def pulse(peak):
    """An early pulse that the window from 900 ps leaves out, then the glitch itself."""
    return f"pwl(0 0 300p 0 400p 0.9 500p 0 1000p 0 1100p {peak} 1200p 0)"


def glitch_body(peaks, missing=None):
    """A source on the near end of every row and, on a watched row, one on its far end.
    The near end of a watched row and both ends of a selected row carry more than any
    glitch, so a pick of the wrong node shows."""
    lines = [".subckt far_peak wl peak=0", f"Vn32 n32 0 {pulse('{peak}')}", "Rload wl 0 1k", ".ends"]
    for row in range(64):
        if row == missing:
            continue
        if row in SELECTED:
            far, near = VDD, VDD
        elif row in WATCHED:
            far, near = peaks[row], 0.9
        else:
            far, near = None, peaks[row]
        lines.append(f"Vwl{row} wl{row} 0 {pulse(near)}")
        if far is not None:
            lines.append(f"xload{row} wl{row} far_peak peak={far}")
    return "\n".join(lines) + "\n"


def glitch_peaks(row, peak):
    peaks = {other: round(0.02 + 0.0005 * other, 4) for other in range(64)}
    peaks[row] = peak
    return peaks


@pytest.mark.parametrize("row, peak, expected_pct", [
    (1, 0.30, 25.0),
    (8, 0.27, 22.5),
    (56, 0.18, 15.0),
    (30, 0.24, 20.0),
    (62, 0.21, 17.5),
], ids=["first-watched", "middle-watched", "last-watched", "unwatched", "last-unwatched"])
def test_glitch_takes_the_largest_peak_of_the_unselected_rows(tmp_path, row, peak, expected_pct):
    print(f"largest glitch {peak} V on row {row}, expected glitch_pct {expected_pct}")
    run = write_deck(tmp_path, "emprow glitch pick", glitch_body(glitch_peaks(row, peak)), GLITCH_MEASURES, 2000)
    done = run_deck(run)
    assert done.returncode == 0, done.stderr
    pct = figures(run)["glitch_pct"]
    print(f"glitch_pct {pct}, peak{row} {logged(run, f'peak{row}')}")
    assert logged(run, f"peak{row}") == pytest.approx(peak, abs=1e-9)
    assert pct == pytest.approx(expected_pct, abs=1e-6)


def test_glitch_measures_skip_selected_rows_and_watch_far_ends(tmp_path):
    lines = tcl(f"puts [join [{GLITCH_MEASURES}] \\n]", tmp_path).splitlines()
    nodes = {int(match.group(1)): match.group(2) for line in lines
             if (match := re.match(r"^\.meas tran peak(\d+) max (\S+) from=900p to=2000p$", line))}
    print(f"{len(nodes)} peaks measured, then {lines[-1]}")
    assert sorted(nodes) == [row for row in range(64) if row not in SELECTED]
    for row, node in nodes.items():
        assert node == (f"v(xload{row}.n32)" if row in WATCHED else f"v(wl{row})"), row
    assert len(lines) == len(nodes) + 1 and lines[-1].startswith(".meas tran glitch_pct param='max(")


# ngspice 45 still prints a number for glitch_pct when a peak inside the max()
# chain failed (83.3 in this deck), so only the failed-measure check of
# study/run.sh keeps the run out of the figures.
def test_glitch_fails_when_a_row_is_missing(tmp_path):
    print("row 30 has no source, so its peak cannot be measured")
    run = write_deck(tmp_path, "emprow glitch pick, row 30 missing", glitch_body(glitch_peaks(30, 0.24), missing=30),
                     GLITCH_MEASURES, 2000)
    done = run_deck(run)
    print(done.stderr.strip().splitlines()[-1] if done.stderr.strip() else "no message")
    assert done.returncode != 0 and "failed measure" in done.stderr
    assert not (run / "figures.txt").exists()
