"""Row column testbench measurements, on the schematic netlist at TT."""

import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from kit import ROOT, kit_tech
from test_cell_bench import FIGURE, run_deck, simulation_netlist

BLOCK = "emprow_rows8"
BENCH = ROOT / "benches" / "rows.sp"
CASES = ROOT / "tests" / "cases"
TITLE = "emprow row column testbench"
PORTS = ([f"l{line}" for line in range(8)] + [f"h{line}" for line in range(8)] + ["en"]
         + [f"wl{row}" for row in range(8)] + ["vdd", "vss"])
LEVELS = {"selected_pct": ("min", 90.0), "unselected_pct": ("max", 10.0),
          "en_low_pct": ("max", 10.0), "high_low_pct": ("max", 10.0)}
EDGES = [f"wl{row}_{edge}_ps" for row in (0, 7) for edge in ("rise", "fall")]
DELAYS = [f"wl{row}_{edge}_ps" for row in (0, 7) for edge in ("on", "off")]
EDGE_LIMIT_PS = 250.0
RAW_TOLERANCE = 0.02
VDD = 1.2

# Wrong netlists, with the changed lines of each against the schematic netlist
WRONG = {
    "emprow_rows8_low_lines_swapped.spice": 4,
    "emprow_rows8_driver_wrong_wordline.spice": 2,
}
PULLED = {
    "down": ("emprow_rows8_wl1_pulled_down_hard.spice", "emprow_rows8_wl6_pulled_down_hard.spice"),
    "up": ("emprow_rows8_wl1_pulled_up_hard.spice", "emprow_rows8_wl6_pulled_up_hard.spice"),
}
PULLED_FIGURES = {"down": ["selected_pct"], "up": ["unselected_pct", "en_low_pct", "high_low_pct"]}


def xschem(folder, schematic, options):
    """Netlist one schematic with the kit's xschem set-up, with a home folder of its own."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    done = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(kit_tech("xschem") / "xschemrc"),
         "--tcl", options, "-o", str(folder), str(schematic)],
        env=dict(os.environ, HOME=str(home)), capture_output=True, text=True,
        stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Type out the views, netlist the block for LVS and the testbench into a deck."""
    folder = tmp_path_factory.mktemp("rows")
    views = folder / "xschem"
    print("typing out the row column views")
    done = subprocess.run(["tclsh", str(ROOT / "xschem" / "rows.tcl"), str(views)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    print(f"netlisting {BLOCK} and the testbench")
    xschem(folder / "netlist", views / f"{BLOCK}.sch",
           "set top_is_subckt 1; set lvs_netlist 1; set undo_type memory")
    xschem(folder / "bench", views / "rows_tb.sch",
           f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{views}")
    deck = folder / "bench" / "rows.sp"
    done = subprocess.run(["tclsh", str(ROOT / "xschem" / "deck.tcl"), str(folder / "bench" / "rows_tb.spice"),
                           str(deck), TITLE, "xschem/rows.tcl"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return {"views": views, "netlist": folder / "netlist" / f"{BLOCK}.spice", "deck": deck}


def simulate(folder, netlist, body, batch=True):
    """Run one deck at TT on one netlist of the block and return its printed figures."""
    start = time.monotonic()
    figures, output = run_deck(folder, "emprow row column bench test at TT",
                               [simulation_netlist(netlist)], body, batch)
    print(f"{folder.name}: {time.monotonic() - start:.1f} s")
    return figures, output


def bench_body():
    lines = BENCH.read_text().splitlines()
    return [line for line in lines[1:] if line.strip().lower() != ".end"]


def raw_body():
    """The bench with the wordline of row 0 written out point by point.

    Batch mode would run the transient once on its own and again for the control
    block, so this deck runs without -b and quits at the end of the block."""
    return [*bench_body(), ".control", "run", "wrdata wl0.txt v(wl0)", "quit", ".endc"]


@pytest.fixture(scope="module")
def runs(built, tmp_path_factory):
    """Run every deck of this file at once, one ngspice thread each."""
    folder = tmp_path_factory.mktemp("runs")
    netlist = built["netlist"]
    jobs = {
        "clean": lambda: simulate(folder / "clean", netlist, bench_body()),
        "raw": lambda: simulate(folder / "raw", netlist, raw_body(), batch=False),
    }
    cases = list(WRONG) + [case for pair in PULLED.values() for case in pair]
    for case in cases:
        jobs[case] = lambda case=case: simulate(folder / case, CASES / case, bench_body())

    print(f"running {len(jobs)} decks on the schematic netlist of {BLOCK}")
    with ThreadPoolExecutor(max_workers=min(len(jobs), len(os.sched_getaffinity(0)))) as pool:
        started = {name: pool.submit(job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in started.items()}
    results["raw_folder"] = folder / "raw"
    return results


def test_views_match_the_committed_ones(built):
    for name in (f"{BLOCK}.sch", f"{BLOCK}.sym", "rows_tb.sch"):
        print(f"comparing xschem/{name}")
        assert (built["views"] / name).read_bytes() == (ROOT / "xschem" / name).read_bytes(), name


def test_deck_matches_the_committed_one(built):
    text = built["deck"].read_text()
    assert text.splitlines()[:2] == [
        f"* {TITLE}",
        "* Generated by xschem/rows.tcl and xschem/deck.tcl from xschem/rows_tb.sch, do not edit"]
    assert text == BENCH.read_text()
    assert ".control" not in text.lower()


def test_block_netlist(built):
    """Ports in order, and every row a NAND3 and a driver of kit devices, each of m=1."""
    lines = built["netlist"].read_text().splitlines()
    header = next(line for line in lines if line.lower().startswith(".subckt"))
    assert header.split()[1:] == [BLOCK, *PORTS]
    devices = [line.split() for line in lines if line[:1] in ("M", "m")]
    print(f"{len(devices)} devices")
    assert len(devices) == 8 * 8
    for words in devices:
        assert words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"), words
        assert "m=1" in words, words
    assert not [line for line in lines if line[:1].upper() in ("R", "C", "V", "X")]


@pytest.mark.parametrize("case, changed", WRONG.items())
def test_wrong_netlist_is_a_copy_with_a_change(built, case, changed):
    good = set(built["netlist"].read_text().splitlines()[1:])
    wrong = set((CASES / case).read_text().splitlines()[1:])
    assert len(wrong - good) == changed and len(good - wrong) == changed


@pytest.mark.parametrize("case", [case for pair in PULLED.values() for case in pair])
def test_pulled_netlist_adds_two_resistors(built, case):
    good = built["netlist"].read_text().splitlines()[1:]
    pulled = (CASES / case).read_text().splitlines()[1:]
    added = [line for line in pulled if line not in good]
    assert [line for line in pulled if line in good] == good
    assert len(added) == 2 and all(line.startswith("R") for line in added)


def test_every_figure_is_printed(runs):
    figures, output = runs["clean"]
    for name in [*LEVELS, *EDGES, *DELAYS]:
        assert name in figures, f"{name} missing:\n{output[-2000:]}"
        print(f"{name} = {figures[name]:.4g}")


@pytest.mark.parametrize("name", LEVELS)
def test_levels_within_limits(runs, name):
    figures, _ = runs["clean"]
    bound, limit = LEVELS[name]
    print(f"{name} = {figures[name]:.4g}, {bound} {limit}")
    if bound == "min":
        assert figures[name] >= limit
    else:
        assert figures[name] <= limit


@pytest.mark.parametrize("name", EDGES)
def test_edges_within_limit(runs, name):
    figures, _ = runs["clean"]
    assert 0 < figures[name] < EDGE_LIMIT_PS, figures[name]


@pytest.mark.parametrize("name", DELAYS)
def test_delays_are_positive(runs, name):
    figures, _ = runs["clean"]
    assert figures[name] > 0, figures[name]


def crossing(time_axis, values, start, level):
    """First upward crossing of a level after a start time, by linear interpolation."""
    after = np.nonzero((time_axis[1:] > start) & (values[:-1] < level) & (values[1:] >= level))[0]
    assert after.size, f"no crossing of {level} V after {start} s"
    index = after[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index])


def test_rise_time_against_the_raw_waveform(runs):
    figures, _ = runs["raw"]
    clean, _ = runs["clean"]
    assert figures["wl0_rise_ps"] == pytest.approx(clean["wl0_rise_ps"], rel=1e-6)

    # Start from the delay of the bench's own measure, so both look at the same edge
    measure = next(line for line in bench_body() if line.startswith(".meas tran t_wl0_rise "))
    start = float(re.search(r"td=([0-9.]+)p", measure).group(1)) * 1e-12
    data = np.loadtxt(runs["raw_folder"] / "wl0.txt")
    time_axis, values = data[:, 0], data[:, 1]
    rise_ps = (crossing(time_axis, values, start, 0.9 * VDD) - crossing(time_axis, values, start, 0.1 * VDD)) * 1e12
    print(f"wl0 rise: {rise_ps:.2f} ps from {len(time_axis)} points, {clean['wl0_rise_ps']:.2f} ps from the bench")
    assert rise_ps == pytest.approx(clean["wl0_rise_ps"], rel=RAW_TOLERANCE)


def test_swapped_low_lines_fail_both_levels(runs):
    figures, _ = runs["emprow_rows8_low_lines_swapped.spice"]
    print({name: round(figures[name], 2) for name in LEVELS})
    assert figures["selected_pct"] < LEVELS["selected_pct"][1]
    assert figures["unselected_pct"] > LEVELS["unselected_pct"][1]


def test_driver_on_the_wrong_wordline_fails_the_selected_level(runs):
    figures, _ = runs["emprow_rows8_driver_wrong_wordline.spice"]
    print({name: round(figures[name], 2) for name in LEVELS})
    assert figures["selected_pct"] < LEVELS["selected_pct"][1]


@pytest.mark.parametrize("direction", PULLED)
def test_level_takes_the_worse_wordline_in_either_order(runs, direction):
    """One wordline is pulled hard and another a little, then the other way round."""
    first, second = (runs[case][0] for case in PULLED[direction])
    for name in PULLED_FIGURES[direction]:
        bound, limit = LEVELS[name]
        print(f"{name}: {first[name]:.3f} with wl1 pulled hard, {second[name]:.3f} with wl6 pulled hard")
        assert first[name] == pytest.approx(second[name], abs=0.5)
        if bound == "min":
            assert first[name] < limit and second[name] < limit
        else:
            assert first[name] > limit and second[name] > limit


def test_deck_writer_needs_a_title_and_generator(tmp_path):
    done = subprocess.run(["tclsh", str(ROOT / "xschem" / "deck.tcl"), "netlist.spice", "deck.sp", TITLE],
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0
    assert "usage" in done.stderr
    assert not (tmp_path / "deck.sp").exists()
