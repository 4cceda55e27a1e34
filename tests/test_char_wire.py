"""Readers of the kit's Metal2 capacitance tables."""

import importlib.util
import subprocess
import sys

import pytest

from kit import ROOT

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "sizing" / "char" / "kit_table.py"

spec = importlib.util.spec_from_file_location("kit_table", SCRIPT)
kit_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_table)


def table_figures(name, track_space=0.63):
    width, rows = kit_table.read_table(CASES / name)
    return kit_table.figures(width, rows, *kit_table.metal2_rules(), track_space)


def test_good_excerpt_gives_the_metal2_figures():
    print("reading openrcx_m2_good.rules")
    values = table_figures("openrcx_m2_good.rules")
    assert values["m2_couple_table_ff_per_um"] == pytest.approx(0.459943)
    assert values["m2_bus_table_ff_per_um"] == pytest.approx(2 * (0.459943 + 0.00389311))
    assert values["m2_isolated_table_ff_per_um"] == pytest.approx(2 * 0.052034)
    assert values["m2_track_couple_table_ff_per_um"] == pytest.approx(0.137983)
    assert values["m2_track_bus_table_ff_per_um"] == pytest.approx(2 * (0.137983 + 0.00722659))


def test_track_space_without_a_row_is_refused():
    print("reading openrcx_m2_good.rules at a track space it has no row for")
    with pytest.raises(kit_table.TableError, match="no row at the 0.84 um space"):
        table_figures("openrcx_m2_good.rules", 0.84)


@pytest.mark.parametrize("name, message", [
    ("openrcx_m2_truncated.rules", "file ends after 1 of 12 rows"),
    ("openrcx_m2_garbled.rules", "openrcx_m2_garbled.rules:26: cannot read"),
    ("openrcx_m2_no_table.rules", "no table \"Metal 2 OVER 0\""),
    ("openrcx_m2_wide.rules", "not 0.2 um"),
    ("openrcx_m2_absent.rules", "no such rules file"),
    ("openrcx_m2_no_lone.rules", "no row without coupling"),
    ("openrcx_m2_two_lone.rules", "2 rows without coupling, expected one"),
    ("openrcx_m2_lone_early.rules", "not the last and widest row"),
])
def test_bad_file_is_refused(name, message):
    print(f"reading {name}, expecting: {message}")
    with pytest.raises(kit_table.TableError, match=message):
        table_figures(name)


def test_command_fails_with_a_message():
    print("running kit_table.py on openrcx_m2_garbled.rules")
    done = subprocess.run([sys.executable, str(SCRIPT), "tt", "unused", "--track-space", "0.63", "--rules",
                           str(CASES / "openrcx_m2_garbled.rules")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "kit_table:" in done.stderr and "cannot read" in done.stderr, done.stderr


def test_command_writes_the_table_figures(tmp_path):
    print("running kit_table.py on openrcx_m2_good.rules")
    done = subprocess.run([sys.executable, str(SCRIPT), "tt", str(tmp_path / "table-tt"), "--track-space",
                           "0.63", "--rules", str(CASES / "openrcx_m2_good.rules")],
                          capture_output=True, text=True, check=True)
    assert "kit_table: wrote" in done.stdout, done.stdout
    lines = (tmp_path / "table-tt" / "figures.txt").read_text().splitlines()
    assert "m2_couple_table_ff_per_um 0.459943" in lines
    assert [line.split()[0] for line in lines] == [*kit_table.NAMES, "m2_isolated_tech_ff_per_um",
                                                   "m2_bus_tech_ff_per_um", "m2_couple_tech_ff_per_um",
                                                   "m2_sidewall_offset_um"]


# Magic's own Metal2 values in closed form, beside the extraction
MAGIC_TECH = """\
variants ()
 defaultsidewall    allm2 metal2 40.981 -0.033
 defaultareacap     allm2 metal2 18.180
 defaultperimeter   allm2 metal2 34.798
variants (hrhc),(lrhc)
 defaultsidewall    allm2 metal2 45.307 -0.032
 defaultareacap     allm2 metal2 19.561
 defaultperimeter   allm2 metal2 38.041
"""


def test_magic_values_in_closed_form(tmp_path):
    print("reading Metal2 of the nominal and maximum variants")
    path = tmp_path / "extract.tech"
    path.write_text(MAGIC_TECH)
    nominal = kit_table.magic_figures(kit_table.read_magic_metal2(path, "tt"), 0.20, 0.21)
    assert nominal["m2_isolated_tech_ff_per_um"] == pytest.approx((18.180 * 0.20 + 2 * 34.798) / 1000)
    assert nominal["m2_couple_tech_ff_per_um"] == pytest.approx(40.981 / (0.21 - 0.033) / 1000)
    assert nominal["m2_sidewall_offset_um"] == pytest.approx(-0.033)
    assert nominal["m2_bus_tech_ff_per_um"] == pytest.approx(
        (18.180 * 0.20 + 2 * 40.981 / (0.21 - 0.033)) / 1000)
    maximum = kit_table.magic_figures(kit_table.read_magic_metal2(path, "ss"), 0.20, 0.21)
    assert maximum["m2_isolated_tech_ff_per_um"] == pytest.approx((19.561 * 0.20 + 2 * 38.041) / 1000)


@pytest.mark.parametrize("text, corner, message", [
    (MAGIC_TECH, "ff", "no defaultareacap for Metal2 in variant \\(lrlc\\)"),
    (MAGIC_TECH.replace("18.180", "18.1x0"), "tt", ":3: cannot read"),
    (MAGIC_TECH.replace("40.981 -0.033", "40.981"), "tt", ":2: cannot read"),
    (MAGIC_TECH + "variants ()\n defaultareacap allm2 metal2 1.0\n", "tt", "second defaultareacap"),
    (MAGIC_TECH, "nokit", "unknown corner"),
])
def test_bad_magic_values_are_refused(tmp_path, text, corner, message):
    print(f"reading a damaged technology file at {corner}, expecting: {message}")
    path = tmp_path / "extract.tech"
    path.write_text(text)
    with pytest.raises(kit_table.TableError, match=message):
        kit_table.read_magic_metal2(path, corner)
