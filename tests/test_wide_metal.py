"""Wide-metal spacing check."""

import importlib.util
import json
import random
import re
import subprocess
import sys

import klayout.db
import pytest

from kit import ROOT, draw_layouts, kit_drc_markers, kit_tech

CHECK = ROOT / "checks" / "wide_metal.py"
DRAW = ROOT / "tests" / "cases" / "wide_metal_layouts.py"
KIT_DRC = kit_tech("klayout") / "tech" / "drc"

NUMBER = r"(-?\d+\.\d{3})"
LINE = re.compile(rf"^(\S+) at \({NUMBER}, {NUMBER}; {NUMBER}, {NUMBER}\): {NUMBER} um beside "
                  rf"a line {NUMBER} um wide over a {NUMBER} um run, under (\d+\.\d\d) um$")
COUNT = re.compile(r"^wide_metal: (\d+) violations in (\S+)$")


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    return draw_layouts(DRAW, tmp_path_factory.mktemp("wide_metal"))


def run_check(path, *options):
    print(f"wide_metal on {path.name} {' '.join(options)}")
    done = subprocess.run([sys.executable, str(CHECK), str(path), *options], capture_output=True, text=True)
    print(done.stdout + done.stderr, end="")
    return done


def report(done):
    """Violations of a run that completed, checked against its count line and exit code."""
    lines = done.stdout.splitlines()
    assert lines, done.stderr
    count = COUNT.match(lines[-1])
    assert count, f"last line is not the count: {lines[-1]!r}"
    found = []
    for line in lines[:-1]:
        match = LINE.match(line)
        if match:
            rule, *numbers, limit = match.groups()
            found.append((rule, *map(float, numbers), float(limit)))
        else:
            assert line.startswith("wide_metal: "), f"unexpected line {line!r}"
    assert int(count[1]) == len(found)
    assert done.returncode == (1 if found else 0), done.stderr
    return found, count[2]


def summary(found):
    """Rule, distance, width and run of each violation, in report order."""
    return [(rule, distance, width, run) for rule, _, _, _, _, distance, width, run, _ in found]


def failed(done, message):
    assert done.returncode == 2
    assert "wide_metal: error: " in done.stderr
    assert message in done.stderr
    assert not any(COUNT.match(line) for line in done.stdout.splitlines())


M1E = ("M1.e", 0.21, 0.31, 1.1)
WORSE_FIRST = [("M1.e", 0.20, 0.31, 2.1), ("M1.e", 0.21, 0.31, 2.1)]


@pytest.mark.parametrize("case, expected", [
    # Metal1 beside a line wider than 0.3 um
    ("m1e_fail", [M1E]),
    ("m1e_space_ok", []),
    ("m1e_run_ok", []),
    ("m1e_width_ok", []),
    ("m1e_space_grid", [("M1.e", 0.219, 0.31, 1.1)]),
    ("m1e_run_grid", [("M1.e", 0.21, 0.31, 1.001)]),
    ("m1e_run_grid_ok", []),
    ("m1e_width_grid", [("M1.e", 0.21, 0.301, 1.1)]),

    # Metal2 and Metal5 beside a line wider than 0.39 um
    ("m2e_fail", [("M2.e", 0.23, 0.40, 1.1)]),
    ("m2e_space_ok", []),
    ("m2e_run_ok", []),
    ("m2e_width_ok", []),
    ("m5e_fail", [("M5.e", 0.23, 0.40, 1.1)]),
    ("m5e_space_ok", []),
    ("m5e_run_ok", []),
    ("m5e_width_ok", []),

    # Beside a line wider than 10 um, where a 9.9 um line passes .e at 0.59 um
    ("m1f_fail", [("M1.f", 0.59, 10.1, 10.1)]),
    ("m1f_space_ok", []),
    ("m1f_width_ok", []),
    ("m1f_run_ok", []),
    ("m3f_fail", [("M3.f", 0.59, 10.1, 10.1)]),
    ("m3f_space_ok", []),
    ("m3f_width_ok", []),
    ("m3f_run_ok", []),

    # TopMetal2 beside a line wider than 5 um
    ("tm2_fail", [("TM2.bR", 4.9, 5.1, 50.1)]),
    ("tm2_space_ok", []),
    ("tm2_width_ok", []),
    ("tm2_run_ok", []),

    # Order of the report
    ("worse_left", WORSE_FIRST),
    ("worse_right", WORSE_FIRST),
    ("mixed", [M1E, ("M1.f", 0.59, 10.1, 10.1), ("M5.e", 0.23, 0.40, 1.1), ("TM2.bR", 4.9, 5.1, 50.1)]),

    # Shapes, of which the kit deck misses the first two
    ("wide_pair", [("M1.e", 0.21, 0.31, 2.0)]),
    ("notch", [M1E]),
    ("hierarchy", [M1E, M1E]),
    ("shielded", [("M1.e", 0.18, 10.1, 11.1), ("M1.f", 0.18, 10.1, 11.1), ("M1.f", 0.52, 10.1, 10.1)]),
    ("shielded_flush", [("M1.e", 0.18, 10.1, 10.1), ("M1.f", 0.18, 10.1, 10.1), ("M1.f", 0.52, 10.1, 10.1)]),
])
def test_violations(layouts, case, expected):
    found, cell = report(run_check(layouts / f"{case}.gds"))
    assert cell == "block"
    assert summary(found) == [(rule, *(pytest.approx(value, abs=5e-4) for value in values))
                              for rule, *values in expected]


def test_message_form(layouts):
    done = run_check(layouts / "m1e_fail.gds")
    assert done.stdout.splitlines()[-2:] == [
        "M1.e at (0.310, 0.384; 0.520, 1.616): 0.210 um beside a line 0.310 um wide over a 1.100 um run, under 0.22 um",
        "wide_metal: 1 violations in block",
    ]


def test_limit_is_printed(layouts):
    limits = {rule: limit for rule, *_, limit in report(run_check(layouts / "mixed.gds"))[0]}
    assert limits == {"M1.e": 0.22, "M1.f": 0.60, "M5.e": 0.24, "TM2.bR": 5.00}


def test_box_holds_the_facing_edges(layouts):
    found, _ = report(run_check(layouts / "m1e_fail.gds"))
    _, x0, y0, x1, y1, *_ = found[0]
    assert (x0, x1) == (0.31, 0.52)
    assert y0 <= 0.45 and y1 >= 1.55


def test_layout_without_metal_is_clean(layouts):
    done = run_check(layouts / "no_metal.gds")
    assert report(done) == ([], "block")
    assert "Metal1 0, Metal2 0" in done.stdout


@pytest.mark.parametrize("cell, count", [("block_a", 1), ("block_b", 0)])
def test_named_top_cell(layouts, cell, count):
    found, name = report(run_check(layouts / "two_tops.gds", "--cell", cell))
    assert name == cell and len(found) == count


@pytest.mark.parametrize("case, options, message", [
    ("two_tops", (), "2 top cells"),
    ("two_tops", ("--cell", "nocell"), "no cell named nocell"),
    ("no_cells", (), "0 top cells"),
])
def test_unknown_top_cell_fails(layouts, case, options, message):
    failed(run_check(layouts / f"{case}.gds", *options), message)


def test_missing_file_fails(tmp_path):
    failed(run_check(tmp_path / "absent.gds"), "no layout file")


def test_folder_fails(tmp_path):
    failed(run_check(tmp_path), "is not a file")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(11).randbytes(4096))
    failed(run_check(path), "cannot read")


def test_truncated_file_fails(layouts, tmp_path):
    path = tmp_path / "truncated.gds"
    whole = (layouts / "mixed.gds").read_bytes()
    path.write_bytes(whole[:len(whole) // 2])
    failed(run_check(path), "cannot read")


@pytest.mark.parametrize("arguments", [[], ["--cell"], ["a.gds", "b.gds"], ["a.gds", "--fast"]])
def test_bad_arguments_fail(tmp_path, arguments):
    print(f"wide_metal with arguments {arguments}")
    done = subprocess.run([sys.executable, str(CHECK), *arguments], capture_output=True, text=True, cwd=tmp_path)
    print(done.stdout + done.stderr, end="")
    failed(done, "")


def test_rules_match_the_kit():
    spec = importlib.util.spec_from_file_location("wide_metal", CHECK)
    check = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(check)
    values = json.loads((KIT_DRC / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    drawn = re.findall(r"^(\w+)_drw = get_polygons\((\d+), (\d+)\)",
                       (KIT_DRC / "rule_decks" / "layers_def.drc").read_text(), re.MULTILINE)
    layers = {name: (int(number), int(purpose)) for name, number, purpose in drawn}

    # Compare each rule with the kit's value and drawing layer
    print(f"comparing {len(check.RULES)} rules with the kit")
    for name, layer, space, width, run in check.RULES:
        key = name.replace(".", "_")
        if name[1] in "2345":
            key = "Mn" + key[2:]
        assert (values[key], values[key + "_w"], values[key + "_cr"]) == (space, width, run), name
        layer_name = "topmetal2" if name.startswith("TM2") else f"metal{name[1]}"
        assert layers[layer_name] == layer, name


def kit_markers(layout, folder):
    """Categories and boxes of the kit deck's Metal1 markers."""
    return [(category, shape.bbox() if shape else None)
            for category, shape in kit_drc_markers(layout, "metal1", folder)]


def test_kit_deck_flags_the_same_gap(layouts, tmp_path):
    markers = kit_markers(layouts / "m1e_fail.gds", tmp_path)
    assert [category for category, _ in markers] == ["M1.e"]
    kit_box = markers[0][1]

    found, _ = report(run_check(layouts / "m1e_fail.gds"))
    assert summary(found) == [("M1.e", *(pytest.approx(value, abs=5e-4) for value in M1E[1:]))]
    own_box = klayout.db.DBox(*found[0][1:5])
    print(f"kit box {kit_box}, own box {own_box}")

    # Hold both boxes to the gap between the wide line (x 0.31) and its neighbour (x 0.52)
    for box in (kit_box, own_box):
        assert box.left == pytest.approx(0.31, abs=5e-4) and box.right == pytest.approx(0.52, abs=5e-4)
        assert box.bottom <= 0.45 + 5e-4 and box.top >= 1.55 - 5e-4
    assert own_box.overlaps(kit_box)


def test_kit_deck_passes_the_wider_space(layouts, tmp_path):
    assert kit_markers(layouts / "m1e_space_ok.gds", tmp_path) == []
    assert report(run_check(layouts / "m1e_space_ok.gds")) == ([], "block")
