"""Short deck of the halved wordline driver, against the study and the hand value."""

import importlib.util
import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from kit import ROOT

STUDY = ROOT / "study"
SIZES = ROOT / "sizing" / "rowdec6_wl32.tcl"
CONSTANTS = ROOT / "sizing" / "sg13g2.tcl"
RESULTS = STUDY / "results.md"
CORNERS = ("tt", "ss", "ff")
SECTION = "## Wordline driver halved"

spec = importlib.util.spec_from_file_location("report", STUDY / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

WORSE_EDGE = ("known miss: the whole path's worse edge moves from the rise to the fall when the driver "
              "is halved, so the study adds less than the fall's own added delay")
HAND = ("known miss: the last stage's doubled load costs about 0.77 tp0 x h, because no stage after it "
        "sees its slower edge")


def study_added(text):
    """Added delay of each corner from the table of the section Wordline driver halved."""
    if SECTION not in text:
        raise ValueError(f"results: no section \"{SECTION[3:]}\"")
    section = text.split(SECTION, 1)[1].split("\n## ", 1)[0]
    # The first table of the section, up to the first line that is not a row
    rows = []
    for line in section.splitlines():
        if line.startswith("|"):
            rows.append(line)
        elif rows:
            break
    if len(rows) < 2:
        raise ValueError("results: the section Wordline driver halved holds no table")
    header = [cell.strip() for cell in rows[0].strip("|").split("|")]
    for name in ("corner", "added ps"):
        if name not in header:
            raise ValueError(f"results: the table has no column \"{name}\"")
    added = {}
    for row in rows[2:]:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"results: cannot read the row \"{row}\"")
        corner = cells[header.index("corner")].lower()
        value = cells[header.index("added ps")]
        if not re.fullmatch(r"-?\d+(\.\d+)?", value):
            raise ValueError(f"results: cannot read the added delay \"{value}\" at {corner.upper()}")
        added[corner] = float(value)
    for corner in CORNERS:
        if corner not in added:
            raise ValueError(f"results: the table has no row for {corner.upper()}")
    return added


def tcl_values(path, variable):
    values = report.read_tcl_dict(path, variable)
    assert values, f"{path} holds no {variable} values"
    return values


def hand_value(corner):
    """tp0 x h / 2 from the committed constants and sizes, as fault_table takes it."""
    constants = tcl_values(CONSTANTS, "sg13g2")
    sizes = tcl_values(SIZES, "rowdec6_wl32")
    return float(constants[f"{corner} tp0_ps"]) * float(sizes["low effort"].split()[-1]) / 2


def run_folder(folder):
    print(f"running {folder.name}")
    return subprocess.run(["bash", str(STUDY / "run.sh"), str(folder)], capture_output=True, text=True)


@pytest.fixture(scope="module")
def short_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("driver")
    print(f"writing the short deck at TT, SS and FF from {SIZES.name}")
    done = subprocess.run(["tclsh", str(STUDY / "driver.tcl"), str(SIZES), str(CONSTANTS), str(folder)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    print("running the three corners, two at a time")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(CORNERS, pool.map(run_folder, [folder / f"driver-{corner}" for corner in CORNERS])))
    return folder, results


def short_figures(short_runs, corner):
    folder, results = short_runs
    assert results[corner].returncode == 0, results[corner].stderr
    return report.read_figures(folder / f"driver-{corner}", report.SHORT_DECK)


@pytest.fixture(scope="module")
def committed_added():
    assert RESULTS.is_file(), f"{RESULTS} is missing"
    return study_added(RESULTS.read_text())


# The short deck
def test_deck_sets_its_time_step_and_title(tmp_path):
    subprocess.run(["tclsh", str(STUDY / "driver.tcl"), str(SIZES), str(CONSTANTS), str(tmp_path), "tt"],
                   check=True, capture_output=True)
    lines = (tmp_path / "driver-tt" / "deck.sp").read_text().splitlines()
    assert lines[0] == "* emprow wordline driver halved, tt corner"
    transients = [line.split() for line in lines if line.startswith(".tran")]
    assert len(transients) == 1 and len(transients[0]) == 5, transients
    assert "set num_threads=1" in (tmp_path / "driver-tt" / ".spiceinit").read_text()


def test_deck_takes_the_sizes_at_run_time(tmp_path):
    sizes = tmp_path / "sizes.tcl"
    sizes.write_text(SIZES.read_text() + "dict set rowdec6_wl32 low size {8 3.5 12 2 7}\n")
    subprocess.run(["tclsh", str(STUDY / "driver.tcl"), str(sizes), str(CONSTANTS), str(tmp_path), "tt"],
                   check=True, capture_output=True)
    deck = (tmp_path / "driver-tt" / "deck.sp").read_text()
    assert "xfull_driver full_row_b full_wl vdd vss inv_7\n" in deck
    assert "xhalf_driver half_row_b half_wl vdd vss inv_3p5\n" in deck
    assert "xfull_row vdd vdd full_line_8 full_row_b vdd vss nand3_2\n" in deck


def test_deck_refuses_a_six_stage_path(tmp_path):
    sizes = tmp_path / "sizes.tcl"
    sizes.write_text(SIZES.read_text() + "dict set rowdec6_wl32 gates {inv inv nand3 inv nand3 inv}\n")
    done = subprocess.run(["tclsh", str(STUDY / "driver.tcl"), str(sizes), str(CONSTANTS), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "not a five-stage path" in done.stderr


def test_study_lists_the_short_deck(tmp_path):
    print("writing the study's run folders without running them")
    subprocess.run(["tclsh", str(STUDY / "study.tcl"), str(tmp_path)], check=True, capture_output=True)
    folders = (tmp_path / "folders.txt").read_text().split()
    for corner in CORNERS:
        assert str(tmp_path / "fault" / "driver_short" / f"driver-{corner}") in folders


@pytest.mark.parametrize("rise, fall", [(120.0, 135.0), (135.0, 120.0)])
def test_deck_keeps_the_worse_edge_in_either_order(tmp_path, rise, fall):
    subprocess.run(["tclsh", str(STUDY / "driver.tcl"), str(SIZES), str(CONSTANTS), str(tmp_path), "tt"],
                   check=True, capture_output=True)
    deck = (tmp_path / "driver-tt" / "deck.sp").read_text().splitlines()
    picks = [line for line in deck if re.match(r"\.meas tran (full_delay_ps|half_delay_ps|added_ps) ", line)]
    assert len(picks) == 3, picks
    folder = tmp_path / "picks"
    folder.mkdir()
    edges = {"full_rise_ps": rise, "full_fall_ps": fall, "half_rise_ps": rise + 4, "half_fall_ps": fall + 9}
    # ngspice 45 runs no transient when every measure is a param, so one reads a node
    (folder / "deck.sp").write_text("* worse edge of the short deck\nV1 a 0 1\nR1 a 0 1k\n.tran 1n 10n 0 1n\n"
                                    ".meas tran level avg v(a)\n"
                                    + "".join(f".meas tran {name} param='{value}'\n" for name, value in edges.items())
                                    + "\n".join(picks) + "\n.end\n")
    done = run_folder(folder)
    assert done.returncode == 0, done.stderr
    figures = report.read_figures(folder, ("full_delay_ps", "half_delay_ps", "added_ps"))
    print(f"rise {rise}, fall {fall}: {figures}")
    assert figures["full_delay_ps"] == max(rise, fall)
    assert figures["half_delay_ps"] == max(rise + 4, fall + 9)
    assert figures["added_ps"] == pytest.approx(max(rise + 4, fall + 9) - max(rise, fall))


@pytest.mark.parametrize("corner", CORNERS)
def test_short_deck_prints_its_figures(short_runs, corner):
    figures = short_figures(short_runs, corner)
    folder, _ = short_runs
    deck = (folder / f"driver-{corner}" / "deck.sp").read_text()
    printed = re.findall(r"^\.meas tran (\w+) param=", deck, re.M)
    assert sorted(printed) == sorted(figures), "a measure of the deck is missing from figures.txt"
    print(f"{corner}: " + ", ".join(f"{name} {value:.2f}" for name, value in figures.items() if "_ps" in name))
    for width in ("full", "half"):
        assert figures[f"{width}_delay_ps"] == max(figures[f"{width}_rise_ps"], figures[f"{width}_fall_ps"])
    assert figures["added_ps"] == pytest.approx(figures["half_delay_ps"] - figures["full_delay_ps"], abs=1e-3)
    assert figures["added_ps"] > 0


# Against the study's committed figures
@pytest.mark.parametrize("corner", [
    "tt",
    pytest.param("ss", marks=pytest.mark.xfail(strict=True, reason=WORSE_EDGE)),
    pytest.param("ff", marks=pytest.mark.xfail(strict=True, reason=WORSE_EDGE)),
])
def test_added_delay_agrees_with_the_study(short_runs, committed_added, corner):
    added = short_figures(short_runs, corner)["added_ps"]
    study = committed_added[corner]
    print(f"{corner}: short deck adds {added:.2f} ps, the study {study:.1f} ps, ratio {added / study:.3f}")
    assert added == pytest.approx(study, rel=report.AGREEMENT)


@pytest.mark.parametrize("corner", [
    pytest.param(corner, marks=pytest.mark.xfail(strict=True, reason=HAND)) for corner in CORNERS])
def test_hand_value_agrees_with_the_short_deck(short_runs, corner):
    added = short_figures(short_runs, corner)["added_ps"]
    hand = hand_value(corner)
    print(f"{corner}: hand value {hand:.2f} ps, short deck {added:.2f} ps, ratio {hand / added:.3f}")
    assert hand == pytest.approx(added, rel=report.AGREEMENT)


# Each failing case above is a known miss with the ratio that it was listed
# with and a band around it (signoff/pending, miss:driver-*); outside the band it fails
HAND_SHORT_MISSES = {"tt": (1.90, 0.1), "ss": (1.57, 0.08), "ff": (1.86, 0.1)}


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_short_deck_against_the_study_stays_in_its_band(short_runs, committed_added, corner):
    ratio = short_figures(short_runs, corner)["added_ps"] / committed_added[corner]
    listed, band, _ = report.DRIVER_MISSES[("short", corner)]
    print(f"{corner}: short deck over the study {ratio:.3f}, listed {listed} within {band}")
    assert abs(ratio - listed) <= band


@pytest.mark.parametrize("corner", CORNERS)
def test_hand_value_against_the_short_deck_stays_in_its_band(short_runs, corner):
    ratio = hand_value(corner) / short_figures(short_runs, corner)["added_ps"]
    listed, band = HAND_SHORT_MISSES[corner]
    print(f"{corner}: hand value over the short deck {ratio:.3f}, listed {listed} within {band}")
    assert abs(ratio - listed) <= band


def test_hand_short_bands_cannot_reach_a_factor_of_two():
    for corner, (listed, band) in HAND_SHORT_MISSES.items():
        assert 0 < band < listed / 4, corner


@pytest.mark.parametrize("corner", CORNERS)
def test_reason_of_the_hand_gap_holds(short_runs, corner):
    figures = short_figures(short_runs, corner)
    full_effort = 2 * hand_value(corner)
    cost = (figures["held_cost_rise_ps"] + figures["held_cost_fall_ps"]) / 2 / full_effort
    given = (figures["given_back_rise_ps"] + figures["given_back_fall_ps"]) / 2 / (full_effort / 2)
    wire = max(figures[f"{width}_wire_{edge}_ps"] for width in ("full", "half") for edge in ("rise", "fall"))
    print(f"{corner}: doubled load costs {cost:.3f} tp0 x h, {given:.3f} of tp0 x h / 2 given back, "
          f"wl32 wire {wire:.2f} ps")
    assert 0.72 <= cost <= 0.82
    assert 0.95 <= given <= 1.15
    assert wire < 1.0


# Reading the committed table
GOOD_TABLE = f"""{SECTION}

| corner | delay ps | halved ps | added ps | tp0 x h / 2 ps |
|---|---|---|---|---|
| TT | 328 | 341 | 13 | 23 |
| SS | 516 | 536 | 20 | 37 |
| FF | 222 | 229 | 7 | 16 |

## Run time on one core
"""


def test_committed_table_is_read():
    assert study_added(GOOD_TABLE) == {"tt": 13, "ss": 20, "ff": 7}


def test_only_the_first_table_of_the_section_is_read():
    second = ("| FF | 222 | 229 | 7 | 16 |\n\nThe split of the added delay.\n\n"
              "| corner | cost ps | added ps |\n|---|---|---|\n| TT | 36.3 | 99 |\n| SS | 57.9 |\n")
    text = GOOD_TABLE.replace("| FF | 222 | 229 | 7 | 16 |\n", second)
    assert study_added(text) == {"tt": 13, "ss": 20, "ff": 7}


@pytest.mark.parametrize("text, message", [
    (GOOD_TABLE.replace(SECTION, "## Driver"), "no section"),
    (f"{SECTION}\n\nNo runs.\n", "holds no table"),
    (GOOD_TABLE.replace("| SS | 516 | 536 | 20 | 37 |\n", ""), "no row for SS"),
    (GOOD_TABLE.replace("| 20 |", "| 2o |"), "cannot read the added delay"),
    (GOOD_TABLE.replace("| 7 | 16 |", "| 7 |"), "cannot read the row"),
    (GOOD_TABLE.replace("added ps", "extra ps"), "no column"),
])
def test_bad_committed_table_fails(text, message):
    with pytest.raises(ValueError, match=message):
        study_added(text)


# fault_table on hand-made run folders
STUDY_ADDED = {"tt": 13.0, "ss": 20.0, "ff": 7.0}
EFFORT = 3.2
DELAY_FIGURES = {"wl_rise_ps": 100, "wl_fall_ps": 90, "vdd_int_before": 1.07, "rest_drop_mv": 7,
                 "sag_mv": 5, "access_charge_pc": 0.6, "vdd_int_min_v": 1.06}


def listed(figure, corner):
    miss = report.DRIVER_MISSES.get((figure, corner))
    return 1.0 if miss is None else miss[0]


def write_figures(folder, figures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "figures.txt").write_text("".join(f"{name} {value}\n" for name, value in figures.items()))


def make_runs(root, short=None, study=None, hand=None, edges=None):
    """Run folders whose ratios sit at the listed known misses, with the given figures put in their place:
    the short deck over the study, the study's added delay, the hand value over the study's usual added delay,
    and each edge of the short deck over the study."""
    short, study, hand, edges = short or {}, study or {}, hand or {}, edges or {}
    (root / "sizes" / "five").mkdir(parents=True)
    (root / "sizes" / "five" / "rowdec6_wl32.tcl").write_text(
        f"dict set rowdec6_wl32 low effort {{3.4 3.4 3.4 {EFFORT} {EFFORT}}}\n")
    constants = {}
    for corner in CORNERS:
        added = study.get(corner, STUDY_ADDED[corner])
        write_figures(root / "filter" / "c100_r80" / f"delay-{corner}",
                      dict(DELAY_FIGURES, delay_ps=400, delay_rise_ps=400, delay_fall_ps=400))
        write_figures(root / "fault" / "driver_halved" / f"delay-{corner}",
                      dict(DELAY_FIGURES, delay_ps=400 + added, delay_rise_ps=400 + added,
                           delay_fall_ps=400 + added))
        ratio = short.get(corner, listed("short", corner))
        figures = {name: 1.0 for name in report.SHORT_DECK}
        figures["added_ps"] = added * ratio
        for edge in ("rise", "fall"):
            figures[f"added_{edge}_ps"] = added * edges.get((corner, edge), 1.0)
        write_figures(root / "fault" / "driver_short" / f"driver-{corner}", figures)
        constants[f"{corner} tp0_ps"] = str(2 * STUDY_ADDED[corner] * hand.get(corner, listed("hand", corner)) / EFFORT)
    return constants


def test_listed_ratios_pass(tmp_path):
    constants = make_runs(tmp_path)
    lines = report.fault_table(tmp_path, constants)
    print("\n".join(lines))
    rows = [line for line in lines if line.startswith(("| TT", "| SS", "| FF"))]
    assert len(rows) == 6


@pytest.mark.parametrize("ratio, holds", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_agreement_at_the_bound(tmp_path, ratio, holds):
    constants = make_runs(tmp_path, short={"tt": ratio})
    if holds:
        report.fault_table(tmp_path, constants)
    else:
        with pytest.raises(report.StudyError, match="TT short deck against the study: .* bound 15%"):
            report.fault_table(tmp_path, constants)


@pytest.mark.parametrize("corner, edge, ratio, holds", [
    ("tt", "rise", 1.149, True), ("tt", "rise", 1.151, False),
    ("ss", "fall", 0.851, True), ("ss", "fall", 0.849, False),
])
def test_each_edge_at_the_bound(tmp_path, corner, edge, ratio, holds):
    constants = make_runs(tmp_path, edges={(corner, edge): ratio})
    if holds:
        report.fault_table(tmp_path, constants)
    else:
        with pytest.raises(report.StudyError, match=f"{corner.upper()} short deck against the study, {edge}"):
            report.fault_table(tmp_path, constants)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("side, offset, holds", [
    (1, -0.005, True), (1, 0.005, False), (-1, -0.005, True), (-1, 0.005, False)])
def test_hand_ratio_at_its_band(tmp_path, corner, side, offset, holds):
    ratio, band, _ = report.DRIVER_MISSES[("hand", corner)]
    constants = make_runs(tmp_path, hand={corner: ratio + side * (band + offset)})
    if holds:
        report.fault_table(tmp_path, constants)
    else:
        with pytest.raises(report.StudyError, match=f"{corner.upper()} hand value .* outside the known miss's band"):
            report.fault_table(tmp_path, constants)


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_known_miss_of_the_short_deck_at_its_band(tmp_path, corner):
    ratio, band, _ = report.DRIVER_MISSES[("short", corner)]
    report.fault_table(tmp_path / "inside", make_runs(tmp_path / "inside", short={corner: ratio + band - 0.005}))
    constants = make_runs(tmp_path / "past", short={corner: ratio + band + 0.005})
    with pytest.raises(report.StudyError, match="outside the known miss's band"):
        report.fault_table(tmp_path / "past", constants)


@pytest.mark.parametrize("figure, corner, ratio", [("short", "ss", 1.0), ("short", "ff", 1.05), ("hand", "tt", 1.1)])
def test_known_miss_that_holds_fails(tmp_path, figure, corner, ratio):
    constants = make_runs(tmp_path, **{figure: {corner: ratio}})
    with pytest.raises(report.StudyError, match="the known miss now holds"):
        report.fault_table(tmp_path, constants)


def test_short_deck_twice_the_study_fails(tmp_path):
    constants = make_runs(tmp_path, short={"tt": 2.0}, edges={("tt", "rise"): 2.0, ("tt", "fall"): 2.0})
    with pytest.raises(report.StudyError, match="TT short deck against the study: .*100.0% apart"):
        report.fault_table(tmp_path, constants)


def test_study_twice_the_short_deck_fails(tmp_path):
    constants = make_runs(tmp_path, study={"tt": 2 * STUDY_ADDED["tt"]}, short={"tt": 0.5},
                          edges={("tt", "rise"): 0.5, ("tt", "fall"): 0.5})
    with pytest.raises(report.StudyError, match="TT short deck against the study: .*50.0% apart") as error:
        report.fault_table(tmp_path, constants)
    assert "TT hand value against the study" in str(error.value)


@pytest.mark.parametrize("folder", ["fault/driver_short/driver-ff", "fault/driver_halved/delay-tt",
                                    "filter/c100_r80/delay-ss"])
def test_missing_run_folder_fails(tmp_path, folder):
    constants = make_runs(tmp_path)
    (tmp_path / folder / "figures.txt").unlink()
    (tmp_path / folder).rmdir()
    with pytest.raises(report.StudyError, match="did not finish"):
        report.fault_table(tmp_path, constants)


def test_missing_short_deck_figure_fails(tmp_path):
    constants = make_runs(tmp_path)
    path = tmp_path / "fault" / "driver_short" / "driver-ss" / "figures.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("added_ps")))
    with pytest.raises(report.StudyError, match="figure added_ps is missing"):
        report.fault_table(tmp_path, constants)


def test_halving_that_adds_no_delay_fails(tmp_path):
    constants = make_runs(tmp_path, study={"ff": 0.0})
    with pytest.raises(report.StudyError, match="FF short deck against the study: .*must be positive"):
        report.fault_table(tmp_path, constants)


def test_missing_unit_delay_fails(tmp_path):
    constants = make_runs(tmp_path)
    del constants["ss tp0_ps"]
    with pytest.raises(report.StudyError, match="no ss tp0_ps"):
        report.fault_table(tmp_path, constants)


@pytest.mark.parametrize("value", ["0", "-14.7", "fast"])
def test_bad_unit_delay_fails(tmp_path, value):
    constants = make_runs(tmp_path)
    constants["tt tp0_ps"] = value
    with pytest.raises(report.StudyError, match="tt tp0_ps"):
        report.fault_table(tmp_path, constants)


@pytest.mark.parametrize("text", ["dict set rowdec6_wl32 low effort {3.4 3.4 3.4 3.2 x}\n",
                                  "dict set rowdec6_wl32 high effort {3.2 3.2 3.2 3.2 3.2}\n", None])
def test_bad_chosen_sizes_fail(tmp_path, text):
    constants = make_runs(tmp_path)
    path = tmp_path / "sizes" / "five" / "rowdec6_wl32.tcl"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(report.StudyError, match="low effort|is missing"):
        report.fault_table(tmp_path, constants)


@pytest.mark.parametrize("misses, message", [
    ({("short", "tt"): (1.1, 0.05, "")}, "holds the 15% bound"),
    ({("short", "tt"): (0.8, 0.0, "")}, "band of 0.0"),
    ({("glitch", "tt"): (1.5, 0.1, "")}, "names no comparison"),
    ({("hand", "typical"): (1.5, 0.1, "")}, "names no comparison"),
])
def test_bad_known_miss_is_refused(tmp_path, misses, message):
    constants = make_runs(tmp_path)
    with pytest.raises(report.StudyError, match=message):
        report.fault_table(tmp_path, constants, misses)


def test_listed_known_misses_are_valid():
    report.check_driver_misses(report.DRIVER_MISSES)
    assert all(not math.isclose(ratio, 1.0) for ratio, _, _ in report.DRIVER_MISSES.values())
