"""Cell testbench measurements, on schematic netlists at TT."""

import os
import re
import shutil
import subprocess

import pytest

from kit import ROOT, kit_tech, listed_cells

CASES = ROOT / "tests" / "cases"
NETLISTS = ROOT / "build" / "netlist"
CELLS = [name.removeprefix("emprow_") for name in listed_cells()]
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def simulation_netlist(path):
    """Turn an LVS netlist into one that ngspice can run: kit devices are subcircuits."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("**"):
            continue
        lines.append("X" + line[1:] if line[:1] in "Mm" else line)
    return "\n".join(lines)


def run_bench(folder, replace=None):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    init = (kit_tech("ngspice") / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")

    cells = {}
    for cell in CELLS:
        path = NETLISTS / f"emprow_{cell}.spice"
        assert path.exists(), f"{path} is missing, run make netlist first"
        cells[cell] = path
    cells.update(replace or {})

    bench = (ROOT / "benches" / "cells.sp").read_text().splitlines()
    body = [line for line in bench[1:] if line.strip().lower() != ".end"]
    deck = ["* emprow cell bench test at TT",
            ".lib cornerMOSlv.lib mos_tt",
            ".temp 27",
            ".param vdd=1.2",
            *[simulation_netlist(path) for path in cells.values()],
            *body,
            ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=300,
                          stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-3000:]
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, output


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    print("running the cell bench on the schematic netlists")
    return run_bench(tmp_path_factory.mktemp("clean"))


def test_every_figure_is_printed(clean):
    figures, output = clean
    for cell in CELLS:
        for name in ("logic_pct", "tphl_ps", "tplh_ps", "fo4_ps"):
            assert f"{cell}_{name}" in figures, f"{cell}_{name} missing:\n{output[-2000:]}"


def test_correct_cells_pass_the_logic_rows(clean):
    figures, _ = clean
    for cell in CELLS:
        assert figures[f"{cell}_logic_pct"] > 99.0, cell


def test_fo4_is_the_worse_edge(clean):
    figures, _ = clean
    # The listed cells hold both orders, so a measure stuck on one edge fails
    falling = [cell for cell in CELLS if figures[f"{cell}_tphl_ps"] > figures[f"{cell}_tplh_ps"]]
    rising = [cell for cell in CELLS if figures[f"{cell}_tplh_ps"] > figures[f"{cell}_tphl_ps"]]
    assert falling and rising, (falling, rising)
    for cell in CELLS:
        worse = max(figures[f"{cell}_tphl_ps"], figures[f"{cell}_tplh_ps"])
        assert figures[f"{cell}_fo4_ps"] == pytest.approx(worse, rel=1e-4), cell


def test_fo4_against_logical_effort(clean):
    """Logical effort puts a NAND2's fan-out-of-4 delay at (p + 4g) / (1 + 4) = 7.33 / 5
    of the inverter's, with p = 2 and g = 4/3."""
    figures, _ = clean
    ratio = figures["nand2_1_fo4_ps"] / figures["inv_1_fo4_ps"]
    print(f"nand2 over inverter fan-out-of-4 delay: {ratio:.3f}")
    assert ratio == pytest.approx((2 + 4 * 4 / 3) / 5, rel=0.2)


@pytest.mark.parametrize("case, cell", [
    ("emprow_inv_1_no_pullup.spice", "inv_1"),
    ("emprow_inv_1_no_pulldown.spice", "inv_1"),
    ("emprow_nand2_1_gate_swapped.spice", "nand2_1"),
])
def test_wrong_cell_fails_its_logic_row(tmp_path, case, cell):
    print(f"running the cell bench with {case}")
    figures, _ = run_bench(tmp_path, {cell: CASES / case})
    assert figures[f"{cell}_logic_pct"] < 90, figures[f"{cell}_logic_pct"]
    others = [name for name in CELLS if name != cell]
    for name in others:
        assert figures[f"{name}_logic_pct"] > 99.0, name


@pytest.mark.parametrize("case, message", [
    ("cells_tb_no_title.spice", "does not start with an xschem sch_path line"),
    ("cells_tb_with_subckt.spice", "unexpected line"),
    ("missing.spice", "couldn't open"),
])
def test_deck_writer_refuses_bad_netlists(tmp_path, case, message):
    done = subprocess.run(["tclsh", str(ROOT / "xschem" / "deck.tcl"), str(CASES / case),
                           str(tmp_path / "deck.sp")], capture_output=True, text=True)
    assert done.returncode != 0
    assert message in done.stderr
    assert not (tmp_path / "deck.sp").exists()
