"""Own latch-up check."""

import random
import re
import subprocess
import sys

import klayout.db
import pytest

from kit import ROOT, draw_layouts, kit_drc_markers, kit_tech

CHECK = ROOT / "checks" / "latchup.py"
DRAW = ROOT / "tests" / "cases" / "latchup_layouts.py"
KIT_DRC = kit_tech("klayout") / "tech" / "drc"

COUNT = re.compile(r"^latchup: (\d+) violations in (\S+)$")
LOCATED = re.compile(r"^(LU\.b|LU\.a|TAP|WELL|FLOAT|TIE|RING|NMOS) at \((-?\d+\.\d{3}), (-?\d+\.\d{3})\): (.*)$")

# Keep the tap rule out of the way where another rule is under test
AWAY = ("--tap-rule", "30")
RING = ("--ring", *AWAY)
FRAMES = ("--frames", "slice*")
FARTHEST = re.compile(r"^latchup: farthest (N\+|P\+ in an n-well) lies (\d+\.\d\d) um from .* of its "
                      r"frame, at \((-?\d+\.\d{3}), (-?\d+\.\d{3})\) in (.*)$")


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    return draw_layouts(DRAW, tmp_path_factory.mktemp("latchup"))


def run_check(path, *options):
    print(f"latch-up check of {path.name} {' '.join(options)}")
    done = subprocess.run([sys.executable, str(CHECK), str(path), *options],
                          capture_output=True, text=True)
    print(done.stdout + done.stderr, end="")
    return done


def violations(done, cell):
    """The violation lines, after checking that the count line ends the output and agrees."""
    assert done.returncode in (0, 1), done.stderr
    lines = done.stdout.splitlines()
    assert lines, done.stderr
    count = COUNT.match(lines[-1])
    assert count, lines[-1]
    assert count[2] == cell
    found = [line for line in lines[:-1] if not line.startswith("latchup:")]
    assert int(count[1]) == len(found)
    assert done.returncode == (1 if found else 0)
    return found


def located(line):
    """Rule, x, y and message of a line with a location."""
    match = LOCATED.match(line)
    assert match, line
    return match[1], float(match[2]), float(match[3]), match[4]


def can_not_run(done, message):
    assert done.returncode == 2
    assert "latchup: error: " in done.stderr and message in done.stderr
    assert not any(COUNT.match(line) for line in done.stdout.splitlines())


@pytest.mark.parametrize("case, options", [
    ("lub_19p9", AWAY),
    ("lua_19p9", AWAY),
    ("tap_nplus_3p9", ()),
    ("tap_pplus_3p9", ()),
    ("diagonal_14p1", AWAY),
    ("ring_good", RING),
    ("ring_good", ()),
    ("ring_through_metal2", RING),
    ("column_intact", FRAMES),
    ("pair_reach_3p99", FRAMES),
    ("second_well_tied", FRAMES),
    ("tie_reach_5p99", ()),
])
def test_good_layout_passes(layouts, case, options):
    assert violations(run_check(layouts / f"{case}.gds", *options), case) == []


# Each failing case: its options, and the one line with its location given as the box that
# must hold it (x1, y1, x2, y2), and the message after the location
LOCATED_CASES = [
    ("lub_20p1", AWAY, "LU.b", (20.1, 0.0, 20.1, 1.0),
     "N+ lies 20.10 um from a substrate tie, over 20 um"),
    ("lua_20p1", AWAY, "LU.a", (20.1, 0.0, 20.1, 1.0),
     "P+ in an n-well lies 20.10 um from a well tie, over 20 um"),
    ("tap_nplus_4p1", (), "TAP", (4.1, 0.0, 4.1, 1.0),
     "N+ lies 4.10 um from a substrate tie of its frame, over the design's tap rule of 4 um"),
    ("tap_pplus_4p1", (), "TAP", (4.1, 0.0, 4.1, 1.0),
     "P+ in an n-well lies 4.10 um from a well tie of its frame, over the design's tap rule of 4 um"),
    ("pair_reach_4p01", FRAMES, "TAP", (4.31, 3.0, 4.31, 4.5),
     "N+ lies 4.01 um from a substrate tie of its frame, over the design's tap rule of 4 um"),
    ("second_well_untied", FRAMES, "WELL", (3.0, 10.7, 6.0, 12.7),
     "the n-well holds no well tie on vdd"),
    ("tie_reach_6p01", (), "TIE", (0.0, 6.24, 0.3, 6.24),
     "a substrate tie lies 6.01 um from a contact on vss, over 6 um"),
    ("diagonal_15", AWAY, "LU.b", (15.0, 15.0, 15.0, 15.0),
     "N+ lies 21.21 um from a substrate tie, over 20 um"),
    ("hierarchy", AWAY, "LU.b", (30.1, -1.0, 30.1, 0.0),
     "N+ lies 20.10 um from a substrate tie, over 20 um"),
    ("ring_contacts_stop", RING, "RING", (9.0, 11.0, 9.0, 11.0),
     "the ring lies 6.50 um from a contact, over 6 um"),
]


@pytest.mark.parametrize("case, options, rule, where, message", LOCATED_CASES)
def test_far_part_fails_at_its_farthest_point(layouts, case, options, rule, where, message):
    found = violations(run_check(layouts / f"{case}.gds", *options), case)
    assert len(found) == 1, found
    got_rule, x, y, got_message = located(found[0])
    assert (got_rule, got_message) == (rule, message)
    x1, y1, x2, y2 = where
    assert x1 - 1e-6 <= x <= x2 + 1e-6 and y1 - 1e-6 <= y <= y2 + 1e-6, found[0]


@pytest.mark.parametrize("case, options, line", [
    ("empty_nplus", AWAY, "EMPTY: no N+ outside an n-well"),
    ("no_substrate_tie", AWAY, "EMPTY: no substrate tie"),
    ("tie_without_contact", AWAY, "EMPTY: no substrate tie"),

    ("ring_none", RING, "RING: no closed p+ ring around the block"),
    ("ring_gap", RING, "RING: no closed p+ ring around the block"),
    ("ring_shape_outside", RING, "RING: no closed p+ ring around the block"),
    ("ring_nested", RING, "RING: 2 closed p+ rings around the block, exactly one allowed"),
    ("ring_vdd", RING, "RING: the ring's Metal1 is not on vss"),
    ("ring_metal_gap", RING, "RING: the ring's Metal1 is not closed"),
    ("ring_no_contact", RING, "RING: the ring carries no contact"),
])
def test_bad_layout_fails_with_its_line(layouts, case, options, line):
    assert violations(run_check(layouts / f"{case}.gds", *options), case) == [line]


def test_well_without_tie_fails_on_its_well_and_the_empty_set(layouts):
    found = violations(run_check(layouts / "no_well_tie.gds", *AWAY), "no_well_tie")
    assert found == ["WELL at (2.250, 0.500): the n-well holds no well tie on vdd",
                     "EMPTY: no well tie"]


@pytest.mark.parametrize("case", ["tie_no_metal", "tie_on_vdd"])
def test_tie_off_its_supply_does_not_count(layouts, case):
    found = violations(run_check(layouts / f"{case}.gds"), case)
    assert found == ["FLOAT at (0.350, 0.500): a substrate tie whose contacts reach no Metal1 on vss",
                     "EMPTY: no substrate tie"]


PMOS_ONLY = ("--no-nmos", "--well-supply", "vdd_int")


def test_block_without_nmos_passes_with_its_well_supply(layouts):
    assert violations(run_check(layouts / "pmos_only.gds", *PMOS_ONLY), "pmos_only") == []


def test_block_without_nmos_fails_without_the_option(layouts):
    found = violations(run_check(layouts / "pmos_only.gds", "--well-supply", "vdd_int"), "pmos_only")
    assert found == ["EMPTY: no N+ outside an n-well"]


def test_well_tie_on_another_net_floats(layouts):
    found = violations(run_check(layouts / "pmos_only.gds", "--no-nmos"), "pmos_only")
    assert found == ["WELL at (2.250, 0.500): the n-well holds no well tie on vdd",
                     "FLOAT at (0.350, 0.500): a well tie whose contacts reach no Metal1 on vdd",
                     "EMPTY: no well tie"]


def test_nmos_in_a_block_checked_without_nmos_fails(layouts):
    case = "pmos_only_with_nmos"
    found = violations(run_check(layouts / f"{case}.gds", *PMOS_ONLY), case)
    assert found == ["NMOS at (2.500, -4.500): N+ outside an n-well in a block checked as holding no NMOS"]


def test_pair_without_ties_fails_in_both_rows(layouts):
    case = "column_pair_taps_deleted"
    found = violations(run_check(layouts / f"{case}.gds", *FRAMES), case)
    assert len(found) == 4, found
    for line, (kind, row) in zip(found, [("N+", 5.0), ("P+ in an n-well", 5.0),
                                         ("N+", 7.5), ("P+ in an n-well", 7.5)]):
        rule, _, y, message = located(line)
        assert rule == "TAP" and row <= y <= row + 2.5, line
        assert message.startswith(f"{kind} has no "), line
        assert message.endswith(f"in its frame (slice at (0.000, {row:.3f}))"), line


def farthest_lines(done):
    return {match[1]: match for match in map(FARTHEST.match, done.stdout.splitlines()) if match}


@pytest.mark.parametrize("case, row", [("column_far_first", 0), ("column_far_last", 7)])
def test_farthest_part_is_reported_in_its_frame(layouts, case, row):
    done = run_check(layouts / f"{case}.gds", *FRAMES)
    assert violations(done, case) == []
    nplus = farthest_lines(done)["N+"]
    assert nplus[2] == "2.30" and float(nplus[3]) == 2.6
    assert row * 2.5 <= float(nplus[4]) <= (row + 1) * 2.5
    assert nplus[5] == f"slice_wide at (0.000, {row * 2.5:.3f})"


@pytest.mark.parametrize("case", ["frame_worse_left", "frame_worse_right"])
def test_one_tap_line_for_the_worse_part_of_a_frame(layouts, case):
    found = violations(run_check(layouts / f"{case}.gds", *FRAMES), case)
    assert len(found) == 1, found
    _, x, _, message = located(found[0])
    assert message == "N+ lies 5.50 um from a substrate tie of its frame, over the design's tap rule of 4 um"
    assert (x < 10.0) == (case == "frame_worse_left")


@pytest.mark.parametrize("case", ["wells_worse_left", "wells_worse_right"])
def test_one_tap_line_for_the_worse_well_of_a_frame(layouts, case):
    found = violations(run_check(layouts / f"{case}.gds", *FRAMES), case)
    assert len(found) == 1, found
    _, x, _, message = located(found[0])
    assert message == ("P+ in an n-well lies 5.50 um from a well tie of its frame, "
                       "over the design's tap rule of 4 um")
    assert (x < 15.0) == (case == "wells_worse_left")


def test_empty_cell_fails_on_both_empty_sets(layouts):
    found = violations(run_check(layouts / "empty_cell.gds", *RING), "empty_cell")
    assert found == ["EMPTY: no N+ outside an n-well", "EMPTY: no substrate tie",
                     "RING: no closed p+ ring around the block"]


@pytest.mark.parametrize("case", ["two_worse_first", "two_worse_last"])
def test_worse_violation_comes_first(layouts, case):
    found = violations(run_check(layouts / f"{case}.gds", *AWAY), case)
    assert [located(line)[3] for line in found] == [
        "N+ lies 25.00 um from a substrate tie, over 20 um",
        "N+ lies 21.50 um from a substrate tie, over 20 um",
    ]
    # The worse shape is on the left when drawn first, on the right when drawn last
    worse_x = located(found[0])[1]
    assert (worse_x < 0) == (case == "two_worse_first")


def test_rules_come_in_their_order(layouts):
    found = violations(run_check(layouts / "lua_20p1.gds", "--tap-rule", "4", "--ring"), "lua_20p1")
    assert [line.split(" ")[0] for line in found] == ["LU.a", "TAP", "RING:"]


def test_named_cell_of_two_tops_is_checked(layouts):
    found = violations(run_check(layouts / "two_tops.gds", "--cell", "block_b", *AWAY), "block_b")
    assert [located(line)[3] for line in found] == [
        "N+ lies 21.00 um from a substrate tie, over 20 um"]
    assert violations(run_check(layouts / "two_tops.gds", "--cell", "block_a"), "block_a") == []


def test_two_tops_without_cell_can_not_run(layouts):
    can_not_run(run_check(layouts / "two_tops.gds"), "2 top cells")


def test_unknown_cell_can_not_run(layouts):
    can_not_run(run_check(layouts / "two_tops.gds", "--cell", "nocell"), "no cell named nocell")


def test_missing_file_can_not_run(tmp_path):
    can_not_run(run_check(tmp_path / "absent.gds"), "no layout file")


def test_garbled_file_can_not_run(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    can_not_run(run_check(path), "cannot read")


def test_truncated_file_can_not_run(layouts, tmp_path):
    path = tmp_path / "truncated.gds"
    whole = (layouts / "ring_good.gds").read_bytes()
    path.write_bytes(whole[:len(whole) // 2])
    can_not_run(run_check(path), "cannot read")


@pytest.mark.parametrize("options, message", [
    (("--tap-rule", "0"), "tap rule must be a positive"),
    (("--tap-rule", "-4"), "tap rule must be a positive"),
    (("--tap-rule", "four"), "--tap-rule"),
    (("--bogus",), "unrecognized arguments"),
    (("--well-supply", " "), "the well supply needs a net name"),
])
def test_bad_arguments_can_not_run(layouts, options, message):
    can_not_run(run_check(layouts / "ring_good.gds", *options), message)


@pytest.mark.parametrize("pattern, message", [
    ("nocell*", "no placed cell matches the frame pattern nocell*"),
    ("tap", "cell tap has no prBoundary"),
])
def test_frames_that_are_not_there_can_not_run(layouts, pattern, message):
    can_not_run(run_check(layouts / "column_intact.gds", "--frames", pattern), message)


def test_layers_match_the_kit():
    """Every layer that the own checks read has the kit's number and purpose."""
    sys.path.insert(0, str(ROOT / "checks"))
    import flat_layout
    deck = (KIT_DRC / "rule_decks" / "layers_def.drc").read_text()
    kit = {name: (int(number), int(purpose)) for name, number, purpose in
           re.findall(r"^(\w+) = (?:get_polygons|labels)\((\d+), (\d+)\)", deck, re.MULTILINE)}
    print(f"comparing {len(flat_layout.LAYERS)} layers with the kit's {len(kit)}")
    for name, layer in flat_layout.LAYERS.items():
        assert kit[name] == layer, name


def kit_markers(path, folder):
    """The kit deck's LU.b markers on a layout, as regions in database units."""
    markers = []
    for category, shape in kit_drc_markers(path, "latchup", folder):
        assert category == "LU.b" and shape is not None, category
        markers.append(klayout.db.Region(shape.to_itype(0.001)))
    return markers


def nplus_polygons(path):
    layout = klayout.db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    activ = klayout.db.Region(top.begin_shapes_rec(layout.find_layer(1, 0)))
    psd = klayout.db.Region(top.begin_shapes_rec(layout.find_layer(14, 0)))
    return [klayout.db.Region(polygon) for polygon in (activ - psd).merged().each()]


def test_kit_deck_flags_the_same_shape(layouts, tmp_path):
    path = layouts / "lub_20p1.gds"
    found = violations(run_check(path, *AWAY), "lub_20p1")
    _, x, y, _ = located(found[0])
    point = klayout.db.Region(klayout.db.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001).to_itype(0.001))
    shapes = [shape for shape in nplus_polygons(path) if not shape.interacting(point).is_empty()]
    assert len(shapes) == 1
    markers = kit_markers(path, tmp_path / "kit")
    assert markers
    for marker in markers:
        assert not marker.overlapping(shapes[0]).is_empty()


def test_kit_deck_passes_the_near_case(layouts, tmp_path):
    assert violations(run_check(layouts / "lub_19p9.gds", *AWAY), "lub_19p9") == []
    assert kit_markers(layouts / "lub_19p9.gds", tmp_path / "kit") == []
