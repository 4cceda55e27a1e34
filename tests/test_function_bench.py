"""The decoder's function decks, run at TT on the schematic netlists: clean, and
with a wiring fault that each of their figures must show."""

import os
import re
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from kit import ROOT, printed_figures
from test_cell_bench import NETLISTS, run_deck, simulation_line, simulation_netlist

BLOCK = "emprow_rowdec6"
BLOCKS = [BLOCK, "emprow_rows8", "emprow_predec3_low", "emprow_predec3_high", "emprow_enbuf",
          "emprow_filter_half"]
PARTS = {"lower": 0, "upper": 32}
FIGURES = ["selected_pct", "unselected_pct", "en_low_pct"]
LEAD_IN = 4


def netlist(replace=None):
    """The decoder and its blocks' schematic netlists, with the decoder's text changed by replace,
    after the kit's typical resistor and capacitor models that the filter half takes."""
    lines = [".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ"]
    for block in BLOCKS:
        path = NETLISTS / f"{block}.spice"
        text = path.read_text()
        lines.append(simulation_netlist(path, replace(text) if block == BLOCK and replace else text))
    return "\n".join(lines)


def swap_wordlines(text):
    """Rows 0 and 1 of the first row block on each other's wordline pins."""
    changed = re.sub(r"^(xrows0 .*?) wl0 wl1 ", r"\1 wl1 wl0 ", text, count=1, flags=re.MULTILINE)
    assert changed != text, "xrows0 does not take wl0 and wl1 in turn"
    return changed


def tie_en_high(text):
    """The first row block's en on vdd_int, as if the en buffer's line were shorted to the rail."""
    changed = re.sub(r"^(xrows0 (?:\S+ ){16})en_line ", r"\1vdd_int ", text, count=1, flags=re.MULTILINE)
    assert changed != text, "xrows0 does not take en_line after its sixteen lines"
    return changed


def body(part):
    lines = (ROOT / "benches" / f"function_{part}.sp").read_text().splitlines()
    return [line for line in lines[1:] if line.strip().lower() != ".end"]


def simulate(folder, part, replace=None):
    start = time.monotonic()
    _, output = run_deck(folder, f"emprow function {part} test at TT", [netlist(replace)], body(part))
    print(f"{folder.name}: {time.monotonic() - start:.1f} s")
    return printed_figures(output, FIGURES)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Both decks clean, and the lower one with each fault, at once, one ngspice thread each."""
    folder = tmp_path_factory.mktemp("function")
    jobs = {
        "lower": lambda: simulate(folder / "lower", "lower"),
        "upper": lambda: simulate(folder / "upper", "upper"),
        "swapped": lambda: simulate(folder / "swapped", "lower", swap_wordlines),
        "en_tied": lambda: simulate(folder / "en_tied", "lower", tie_en_high),
    }
    print(f"running {len(jobs)} function decks on the schematic netlists")
    with ThreadPoolExecutor(max_workers=min(len(jobs), len(os.sched_getaffinity(0)))) as pool:
        started = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in started.items()}


def walk(part):
    """The addresses of one deck: four lead-in addresses, its 32 rows, then two with en low."""
    first = PARTS[part]
    addresses = [(first + step) % 64 for step in range(-LEAD_IN, 32)]
    return addresses + [first + 31, first], [1] * (LEAD_IN + 32) + [0, 0]


@pytest.mark.parametrize("part", PARTS)
def test_deck_samples_every_wordline_in_every_vector(part):
    text = (ROOT / "benches" / f"function_{part}.sp").read_text()
    addresses, levels = walk(part)
    selected = re.findall(r"^\.meas tran (v\d+_wl\d+) min ", text, re.MULTILINE)
    low = re.findall(r"^\.meas tran (v\d+_wl\d+) max ", text, re.MULTILINE)
    assert selected == [f"v{index}_wl{address}" for index, address in enumerate(addresses) if levels[index]]
    assert len(low) == 64 * len(addresses) - sum(levels)
    for figure in FIGURES:
        assert re.search(rf"^\.meas tran {figure} param=", text, re.MULTILINE), figure


def test_decks_walk_every_address_and_both_steps_where_every_bit_flips():
    steps = set()
    selected = set()
    for part in PARTS:
        addresses, levels = walk(part)
        selected |= {address for address, level in zip(addresses, levels) if level}
        steps |= {(one, two) for one, two, level in zip(addresses, addresses[1:], levels[1:]) if level}
    assert selected == set(range(64))
    assert {(31, 32), (63, 0)} <= steps


@pytest.mark.parametrize("part", PARTS)
def test_clean_decoder_passes(runs, part):
    figures = runs[part]
    print(figures)
    assert figures["selected_pct"] >= 90
    assert figures["unselected_pct"] <= 10
    assert figures["en_low_pct"] <= 10


def test_swapped_wordlines_fail_selected_and_unselected(runs):
    figures = runs["swapped"]
    print(figures)
    assert figures["selected_pct"] < 90
    assert figures["unselected_pct"] > 10
    assert figures["en_low_pct"] <= 10


def test_en_tied_high_fails_en_low(runs):
    figures = runs["en_tied"]
    print(figures)
    assert figures["en_low_pct"] > 10
    assert figures["selected_pct"] >= 90


def test_simulation_lines_take_the_filter_devices():
    assert simulation_line("RR1 vdd vdd_int 228.6 $SUB=vss $[rppd] w=10u l=8.625u b=0 m=1") == \
        "XRR1 vdd vdd_int vss rppd w=10u l=8.625u b=0"
    assert simulation_line("CC1 vdd_int vss cap_cmim w=20.865u l=246.605u m=1") == \
        "XCC1 vdd_int vss cap_cmim w=20.865u l=246.605u"
    assert simulation_line("M1 y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1").startswith("X1 y a ")


def test_simulation_line_refuses_an_rppd_without_its_body():
    with pytest.raises(AssertionError):
        simulation_line("RR1 vdd vdd_int 228.6 $[rppd] w=10u l=8.625u b=0 m=1")
