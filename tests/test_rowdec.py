"""Decoder views: the schematic's blocks, the symbol and the testbench decks."""

import re
import shutil
import subprocess

import pytest

from kit import ROOT
from test_rows_bench import xschem

GENERATOR = ROOT / "xschem" / "rowdec.tcl"
BLOCK = "emprow_rowdec6"
SYMBOLS = ["emprow_rows8", "emprow_predec3_low", "emprow_predec3_high", "emprow_enbuf", "emprow_filter_half"]
VIEWS = [f"{BLOCK}.sch", f"{BLOCK}.sym", "function_lower_tb.sch", "function_upper_tb.sch", "pins_tb.sch"]
DECKS = {"function_lower": "emprow decoder function lower testbench",
         "function_upper": "emprow decoder function upper testbench",
         "pins": "emprow decoder pins testbench"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Type out the decoder views beside the committed block symbols, netlist them and write the decks."""
    folder = tmp_path_factory.mktemp("rowdec")
    views = folder / "xschem"
    views.mkdir()
    for symbol in SYMBOLS:
        shutil.copy(ROOT / "xschem" / f"{symbol}.sym", views)
    print("typing out the decoder views")
    done = subprocess.run(["tclsh", str(GENERATOR), str(views)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    print("netlisting the decoder and its testbenches")
    xschem(folder / "netlist", views / f"{BLOCK}.sch",
           f"set top_is_subckt 1; set lvs_netlist 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :{views}")
    decks = {}
    for name, title in DECKS.items():
        xschem(folder / "bench", views / f"{name}_tb.sch", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{views}")
        deck = folder / "bench" / f"{name}.sp"
        done = subprocess.run(["tclsh", str(ROOT / "xschem" / "deck.tcl"), str(folder / "bench" / f"{name}_tb.spice"),
                               str(deck), title, "xschem/rowdec.tcl"], capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        decks[name] = deck
    return {"views": views, "netlist": folder / "netlist" / f"{BLOCK}.spice", "decks": decks}


def instances(netlist):
    """Each instance line of the netlist as its name, nets and subcircuit."""
    found = {}
    for line in re.sub(r"\n\+", " ", netlist.read_text()).splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            found[words[0]] = (words[1:-1], words[-1])
    return found


def test_views_match_the_committed_ones(built):
    for name in VIEWS:
        print(f"comparing xschem/{name}")
        assert (built["views"] / name).read_bytes() == (ROOT / "xschem" / name).read_bytes(), name


def test_decks_match_the_committed_ones(built):
    for name, deck in built["decks"].items():
        print(f"comparing benches/{name}.sp")
        assert deck.read_text() == (ROOT / "benches" / f"{name}.sp").read_text()


def test_schematic_holds_every_block_once_or_as_many_as_its_rows(built):
    kinds = [subcircuit for _, subcircuit in instances(built["netlist"]).values()]
    assert sorted(set(kinds)) == sorted(SYMBOLS)
    assert kinds.count("emprow_rows8") == 8 and kinds.count("emprow_filter_half") == 2


@pytest.mark.parametrize("group", range(8))
def test_each_row_block_takes_its_own_high_line_on_h0(built, group):
    nets, _ = instances(built["netlist"])[f"xrows{group}"]
    ports = [*(f"l{line}" for line in range(8)), *(f"h{line}" for line in range(8)), "en",
             *(f"wl{row}" for row in range(8)), "vdd", "vss"]
    wired = dict(zip(ports, nets))
    assert wired["h0"] == f"h{group}"
    assert sorted(wired[f"h{line}"] for line in range(8)) == [f"h{line}" for line in range(8)]
    assert [wired[f"wl{row}"] for row in range(8)] == [f"wl{8 * group + row}" for row in range(8)]
    assert (wired["en"], wired["vdd"], wired["vss"]) == ("en_line", "vdd_int", "vss")


def test_filter_halves_feed_vdd_int_from_vdd(built):
    found = instances(built["netlist"])
    for name in ("xfilter_low", "xfilter_high"):
        assert found[name] == (["vdd", "vdd_int", "vss"], "emprow_filter_half")


def test_pins_deck_integrates_both_edges_of_every_pin(built):
    text = built["decks"]["pins"].read_text()
    pins = [f"{sense}{bit}" for sense in ("a", "a_b") for bit in range(6)]
    for pin in pins:
        for edge in ("rise", "fall"):
            assert re.search(rf"^\.meas tran q_{pin}_{edge} integ i\(Vsense_{pin}\) ", text, re.MULTILINE), pin
    assert re.search(r"^\.meas tran pin_ff param=", text, re.MULTILINE)


def test_missing_block_symbol_fails(tmp_path):
    done = subprocess.run(["tclsh", str(GENERATOR), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "write the block views first" in done.stderr
