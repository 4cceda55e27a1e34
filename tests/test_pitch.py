"""Wordline pitch bench."""

import random
import re
import subprocess
import sys

import pytest

from kit import ROOT, draw_layouts, run_magic

BENCH = ROOT / "benches" / "pitch.py"
DRAW = ROOT / "tests" / "cases" / "pitch_layouts.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

BLOCK = """\
package require emprow
if {[catch {
    set name [emprow::rows -first 0 -count 8]
    gds write %s/$name.gds
    load $name
    puts "block: $name [property FIXED_BBOX]"
} message]} {
    puts "block failed: $message"
    exit 1
}
quit -noprompt
"""


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    return draw_layouts(DRAW, tmp_path_factory.mktemp("pitch"))


def run_pitch(path, *cell):
    print(f"pitch of {path.name} {' '.join(cell)}")
    done = subprocess.run([sys.executable, str(BENCH), str(path), *cell], capture_output=True, text=True)
    print(done.stdout + done.stderr, end="")
    return done


def figure(done):
    """The one figure line, which must be the pitch."""
    assert done.returncode == 0, done.stderr
    found = [FIGURE.match(line) for line in done.stdout.splitlines()]
    found = [match for match in found if match]
    assert [match[1] for match in found] == ["wl_pitch_um"], done.stdout
    return float(found[0][2])


@pytest.mark.parametrize("case, cell, pitch", [
    ("wide_first", (), 2.7),
    ("wide_middle", (), 2.7),
    ("wide_last", (), 2.7),
    ("two_pins", (), 2.5),
    ("diagonal", (), 2.5),
    ("two_tops", ("block_a",), 2.5),
    ("two_tops", ("block_b",), 3.0),
])
def test_largest_step_is_printed(layouts, case, cell, pitch):
    assert figure(run_pitch(layouts / f"{case}.gds", *cell)) == pytest.approx(pitch, abs=1e-4)


@pytest.mark.parametrize("case, cell, message", [
    ("gap", (), "no wl2"),
    ("no_first", (), "no wl0"),
    ("duplicate", (), "wl1 is labelled twice"),
    ("same_point", (), "same point"),
    ("single", (), "only one wordline label"),
    ("two_tops", (), "2 top cells"),
    ("two_tops", ("nocell",), "no cell named nocell"),
    ("wrong_layer", (), "no wordline label"),
    ("subcell", (), "no wordline label"),
])
def test_bad_layout_fails(layouts, case, cell, message):
    done = run_pitch(layouts / f"{case}.gds", *cell)
    assert done.returncode != 0
    assert message in done.stderr
    assert not FIGURE.search(done.stdout)


def test_missing_file_fails(tmp_path):
    done = run_pitch(tmp_path / "absent.gds")
    assert done.returncode != 0
    assert "no layout file" in done.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    done = run_pitch(path)
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_truncated_file_fails(layouts, tmp_path):
    path = tmp_path / "truncated.gds"
    whole = (layouts / "wide_middle.gds").read_bytes()
    path.write_bytes(whole[:len(whole) // 2])
    done = run_pitch(path)
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_block_pitch_is_its_height_over_rows(tmp_path):
    print("drawing the 8-row block in Magic")
    script = tmp_path / "block.tcl"
    script.write_text(BLOCK % tmp_path)
    output = run_magic(script, tmp_path)
    found = re.search(r"^block: (\S+) (\S+) (\S+) (\S+) (\S+)$", output, re.MULTILINE)
    assert found, output[-2000:]
    name = found[1]
    bottom, top = float(found[3]), float(found[5])

    # Take one row of the outline as the wordline pitch
    expected = (top - bottom) / 8
    print(f"{name} outline height {top - bottom:g} um, {expected:g} um a row")
    done = run_pitch(tmp_path / f"{name}.gds", name)
    assert figure(done) == pytest.approx(expected, rel=0.01)
    assert "has 8 wordline pins" in done.stderr


# Netlists that the sign-off hands the bench as $SIGNOFF_NETLIST
PORTS = ".subckt block {ports} vdd vss\nX1 vdd a b vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"


@pytest.mark.parametrize("ports, message", [
    ("a wl0 wl1\n+ wl2 wl3", None),
    ("a wl0 wl1 wl2", "ports wl0 wl1 wl2"),
    ("a wl0 wl1 wl2 wl3 wl4", "ports wl0 wl1 wl2 wl3 wl4"),
    ("a wl0 wl1 wl3 wl4", "ports wl0 wl1 wl3 wl4"),
])
def test_netlist_must_name_the_same_wordlines(layouts, tmp_path, ports, message):
    netlist = tmp_path / "block.spice"
    netlist.write_text(PORTS.format(ports=ports))
    done = run_pitch(layouts / "wide_middle.gds", "--netlist", str(netlist))
    if message is None:
        assert figure(done) == pytest.approx(2.7, abs=1e-4)
    else:
        assert done.returncode != 0 and message in done.stderr
        assert not FIGURE.search(done.stdout)


def test_netlist_without_the_block_fails(layouts, tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(PORTS.format(ports="wl0 wl1 wl2 wl3").replace("block", "other"))
    done = run_pitch(layouts / "wide_middle.gds", "--netlist", str(netlist))
    assert done.returncode != 0 and "holds no subcircuit block" in done.stderr


def test_missing_netlist_fails(layouts, tmp_path):
    done = run_pitch(layouts / "wide_middle.gds", "--netlist", str(tmp_path / "absent.spice"))
    assert done.returncode != 0 and "no netlist file" in done.stderr
