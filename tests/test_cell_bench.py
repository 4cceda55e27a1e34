"""Cell testbench measurements, on schematic netlists at TT."""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from kit import ROOT, kit_tech, listed_cells

CASES = ROOT / "tests" / "cases"
NETLISTS = ROOT / "build" / "netlist"
BENCH = ROOT / "benches" / "cells.sp"
CELLS = [name.removeprefix("emprow_") for name in listed_cells()]
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
WRONG_CELLS = [
    ("emprow_inv_1_no_pullup.spice", "inv_1"),
    ("emprow_inv_1_no_pulldown.spice", "inv_1"),
    ("emprow_nand2_1_gate_swapped.spice", "nand2_1"),
]
CHAIN_CELL = "inv_1"
CHAIN_TOLERANCE = 0.10


def simulation_line(line):
    """An LVS netlist line as ngspice runs it: kit transistors, the rppd and the MIM as subcircuits."""
    words = line.split()
    if line[:1] in ("M", "m"):
        return "X" + line[1:]
    if line[:1] in ("R", "r") and "$[rppd]" in words:
        body = [word[len("$SUB="):] for word in words if word.startswith("$SUB=")]
        assert len(body) == 1, line
        sizes = [word for word in words[4:] if "=" in word and not word.startswith(("$", "m="))]
        return " ".join(["X" + words[0], words[1], words[2], body[0], "rppd", *sizes])
    if line[:1] in ("C", "c") and words[3:4] == ["cap_cmim"]:
        sizes = [word for word in words[4:] if not word.startswith("m=")]
        return " ".join(["X" + words[0], words[1], words[2], "cap_cmim", *sizes])
    return line


def simulation_netlist(path, text=None):
    """Turn an LVS netlist, or its text, into one that ngspice can run."""
    text = path.read_text() if text is None else text
    return "\n".join(simulation_line(line) for line in text.splitlines() if not line.startswith("**"))


def cell_netlists(replace=None):
    cells = {}
    for cell in CELLS:
        path = NETLISTS / f"emprow_{cell}.spice"
        assert path.exists(), f"{path} is missing, run make netlist first"
        cells[cell] = path
    cells.update(replace or {})
    return [simulation_netlist(path) for path in cells.values()]


def run_deck(folder, title, netlists, body, batch=True):
    """Run one deck at TT beside the kit's .spiceinit and return its printed figures."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    init = (kit_tech("ngspice") / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")

    deck = [f"* {title}",
            ".lib cornerMOSlv.lib mos_tt",
            ".temp 27",
            ".param vdd=1.2",
            *netlists,
            *body,
            ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    command = ["ngspice", "-b", "deck.sp"] if batch else ["ngspice", "deck.sp"]
    done = subprocess.run(command, cwd=folder, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-3000:]
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, output


def simulate(folder, title, body, replace=None):
    """Run one deck at TT with every cell's netlist and return its printed figures."""
    return run_deck(folder, title, cell_netlists(replace), body)


def run_bench(folder, replace=None, bench=BENCH):
    lines = bench.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return simulate(folder, "emprow cell bench test at TT", body, replace)


def chain_body(cell, stages=5, timed=3):
    """Five fan-out-of-4 stages of one inverter, each side copy loaded by four copies of its own."""
    lines = ["Vdd vdd 0 {vdd}",
             "Vchain chain0 0 pulse(0 {vdd} 100p 30p 30p 470p 10n)"]
    for stage in range(1, stages + 1):
        lines.append(f"xstage{stage} chain{stage - 1} chain{stage} vdd 0 emprow_{cell}")
        sides = 3 if stage < stages else 4
        for side in range(1, sides + 1):
            stem = f"side{stage}_{side}"
            lines.append(f"x{stem} chain{stage} {stem} vdd 0 emprow_{cell}")
            for load in range(1, 5):
                lines.append(f"x{stem}_load{load} {stem} {stem}_load{load} vdd 0 emprow_{cell}")

    before, after = f"chain{timed - 1}", f"chain{timed}"
    half = "val='vdd/2'"
    lines += [".tran 1p 1.5n 0 1p",
              f".meas tran t_hl trig v({before}) {half} rise=1 targ v({after}) {half} fall=1",
              f".meas tran t_lh trig v({before}) {half} fall=1 targ v({after}) {half} rise=1",
              ".meas tran chain_tphl_ps param='t_hl*1e12'",
              ".meas tran chain_tplh_ps param='t_lh*1e12'",
              ".meas tran chain_fo4_ps param='max(t_hl,t_lh)*1e12'"]
    return lines


def fo4_mismatch(bench, tag, chain):
    """Largest relative difference between one cell's bench figures and the chain's,
    over the falling edge, the rising edge and the worse of the two."""
    worst = 0.0
    for name in ("tphl_ps", "tplh_ps", "fo4_ps"):
        if f"{tag}_{name}" not in bench:
            raise KeyError(f"the bench printed no {tag}_{name}")
        if f"chain_{name}" not in chain:
            raise KeyError(f"the chain printed no chain_{name}")
        measured, expected = bench[f"{tag}_{name}"], chain[f"chain_{name}"]
        if not (math.isfinite(measured) and math.isfinite(expected) and measured > 0 and expected > 0):
            raise ValueError(f"{name}: bench {measured} against chain {expected}")
        worst = max(worst, abs(measured / expected - 1))
    return worst


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Run every deck of this file at once, one ngspice thread each, a core each at most."""
    folder = tmp_path_factory.mktemp("bench")
    jobs = {
        "clean": lambda: run_bench(folder / "clean"),
        "chain": lambda: simulate(folder / "chain", "five fan-out-of-4 stages",
                                  chain_body(CHAIN_CELL)),
        "single_copy": lambda: run_bench(folder / "single_copy",
                                         bench=CASES / "cells_single_copy_drive.sp"),
    }
    for case, cell in WRONG_CELLS:
        jobs[case] = lambda case=case, cell=cell: run_bench(folder / case, {cell: CASES / case})

    print(f"running {len(jobs)} decks on the schematic netlists")
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        started = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in started.items()}


def test_every_figure_is_printed(runs):
    figures, output = runs["clean"]
    for cell in CELLS:
        for name in ("logic_pct", "tphl_ps", "tplh_ps", "fo4_ps"):
            assert f"{cell}_{name}" in figures, f"{cell}_{name} missing:\n{output[-2000:]}"


def test_correct_cells_pass_the_logic_rows(runs):
    figures, _ = runs["clean"]
    for cell in CELLS:
        assert figures[f"{cell}_logic_pct"] > 99.0, cell


def test_fo4_is_the_worse_edge(runs):
    figures, _ = runs["clean"]
    # The listed cells hold both orders, so a measure stuck on one edge fails
    falling = [cell for cell in CELLS if figures[f"{cell}_tphl_ps"] > figures[f"{cell}_tplh_ps"]]
    rising = [cell for cell in CELLS if figures[f"{cell}_tplh_ps"] > figures[f"{cell}_tphl_ps"]]
    assert falling and rising, (falling, rising)
    for cell in CELLS:
        worse = max(figures[f"{cell}_tphl_ps"], figures[f"{cell}_tplh_ps"])
        assert figures[f"{cell}_fo4_ps"] == pytest.approx(worse, rel=1e-4), cell


def test_fo4_against_logical_effort(runs):
    """Logical effort puts a NAND2's fan-out-of-4 delay at (p + 4g) / (1 + 4) = 7.33 / 5
    of the inverter's, with p = 2 and g = 4/3."""
    figures, _ = runs["clean"]
    ratio = figures["nand2_1_fo4_ps"] / figures["inv_1_fo4_ps"]
    print(f"nand2 over inverter fan-out-of-4 delay: {ratio:.3f}")
    assert ratio == pytest.approx((2 + 4 * 4 / 3) / 5, rel=0.2)


@pytest.mark.parametrize("run, within", [("clean", True), ("single_copy", False)])
def test_fo4_against_a_chain_of_five_stages(runs, run, within):
    """The bench must agree with the chain, and the old single-copy drive must not."""
    bench, _ = runs[run]
    chain, _ = runs["chain"]
    mismatch = fo4_mismatch(bench, CHAIN_CELL, chain)
    print(f"{run}: bench {bench[f'{CHAIN_CELL}_tphl_ps']:.1f} and {bench[f'{CHAIN_CELL}_tplh_ps']:.1f} ps, "
          f"chain {chain['chain_tphl_ps']:.1f} and {chain['chain_tplh_ps']:.1f} ps, mismatch {mismatch:.1%}")
    assert (mismatch <= CHAIN_TOLERANCE) is within


@pytest.mark.parametrize("case, cell", WRONG_CELLS)
def test_wrong_cell_fails_its_logic_row(runs, case, cell):
    figures, _ = runs[case]
    assert figures[f"{cell}_logic_pct"] < 90, figures[f"{cell}_logic_pct"]
    others = [name for name in CELLS if name != cell]
    for name in others:
        assert figures[f"{name}_logic_pct"] > 99.0, name


CHAIN = {"chain_tphl_ps": 70.0, "chain_tplh_ps": 68.0, "chain_fo4_ps": 70.0}


def bench_figures(tphl, tplh):
    return {"inv_1_tphl_ps": tphl, "inv_1_tplh_ps": tplh, "inv_1_fo4_ps": max(tphl, tplh)}


@pytest.mark.parametrize("tphl, tplh, within", [
    (70.0 * 1.099, 68.0, True),
    (70.0 * 1.101, 68.0, False),
    (70.0 * 0.899, 68.0, False),
    (70.0, 68.0 * 1.101, False),
    (70.0, 68.0 * 0.901, True),
])
def test_mismatch_limit_on_each_edge(tphl, tplh, within):
    assert (fo4_mismatch(bench_figures(tphl, tplh), "inv_1", CHAIN) <= CHAIN_TOLERANCE) is within


@pytest.mark.parametrize("tphl, tplh", [(70.0 * 1.12, 68.0 * 1.03), (70.0 * 1.03, 68.0 * 1.12)])
def test_mismatch_takes_the_worse_edge_in_either_order(tphl, tplh):
    assert fo4_mismatch(bench_figures(tphl, tplh), "inv_1", CHAIN) == pytest.approx(0.12)


def test_mismatch_refuses_a_missing_figure():
    bench = bench_figures(70.0, 68.0)
    del bench["inv_1_tplh_ps"]
    with pytest.raises(KeyError, match="inv_1_tplh_ps"):
        fo4_mismatch(bench, "inv_1", CHAIN)
    with pytest.raises(KeyError, match="chain_fo4_ps"):
        fo4_mismatch(bench_figures(70.0, 68.0), "inv_1", {"chain_tphl_ps": 70.0, "chain_tplh_ps": 68.0})


@pytest.mark.parametrize("value", [float("nan"), 0.0, -70.0, float("inf")])
def test_mismatch_refuses_a_garbled_figure(value):
    with pytest.raises(ValueError):
        fo4_mismatch(bench_figures(value, 68.0), "inv_1", CHAIN)


@pytest.mark.parametrize("case, message", [
    ("cells_tb_no_title.spice", "does not start with an xschem sch_path line"),
    ("cells_tb_with_subckt.spice", "unexpected line"),
    ("missing.spice", "couldn't open"),
])
def test_deck_writer_refuses_bad_netlists(tmp_path, case, message):
    done = subprocess.run(["tclsh", str(ROOT / "xschem" / "deck.tcl"), str(CASES / case),
                           str(tmp_path / "deck.sp"), "emprow row cell testbench", "xschem/cells.tcl"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert message in done.stderr
    assert not (tmp_path / "deck.sp").exists()
