"""Supply filter candidates: kit filter areas, leakage deck and the choice of a filter."""

import importlib.util
import re
import subprocess

import pytest

from kit import ROOT, tcl_with

STUDY = ROOT / "study"
SIZES = ROOT / "sizing" / "rowdec6_wl32.tcl"
CONSTANTS = ROOT / "sizing" / "sg13g2.tcl"

spec = importlib.util.spec_from_file_location("report", STUDY / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

DEVICES = report.read_devices(STUDY / "filter_devices.tcl")
TT = DEVICES["tt"]


def tcl(code, folder):
    done = tcl_with([STUDY / "filters.tcl"], code, folder)
    assert done.returncode == 0, done.stderr
    return done.stdout


def write(folder, *options):
    return subprocess.run(["tclsh", str(STUDY / "write.tcl"), str(SIZES), str(CONSTANTS), str(folder),
                           "-corners", "tt", "-benches", "leakage", *options], capture_output=True, text=True)


def filter_lines(folder):
    text = (folder / "rowdec6.spice").read_text()
    return re.search(r"^\.subckt filter .*?^\.ends$", text, re.MULTILINE | re.DOTALL).group(0).splitlines()


# Kit filter by capacitance, as the committed decks and the sign-off take it
def test_kit_filter_by_capacitance_is_unchanged(tmp_path):
    lines = tcl("puts [join [study::filter kit 80 100e-12] \\n]", tmp_path).splitlines()
    print("\n".join(lines))
    assert lines == [
        ".subckt filter vdd vdd_int vss",
        "* 146 PMOS capacitors of 10 x 5 um, 2 MIM plates of 60.42 um over them",
        "Xresistor vdd vdd_int vss rppd w=10.0u l=2.842u b=0",
        "Xpmos_cap vdd_int vss vdd_int vdd_int sg13_lv_pmos w=10u l=5u ng=1 m=146",
        "Xmim1 vdd_int vss cap_cmim w=60.42u l=60.42u",
        "Xmim2 vdd_int vss cap_cmim w=60.42u l=60.42u",
        ".ends"]


# Kit filter by areas
def test_areas_give_pmos_under_mim_and_mim_alone(tmp_path):
    done = write(tmp_path, "-filter", "kit", "-r", "160", "-pmos", "1900", "-mim", "15822")
    assert done.returncode == 0, done.stderr
    lines = filter_lines(tmp_path)
    print("\n".join(lines))
    assert "Xpmos_cap vdd_int vss vdd_int vdd_int sg13_lv_pmos w=10u l=5u ng=1 m=38" in lines
    over = [line for line in lines if re.match(r"^Xmim\d+ ", line)]
    alone = [line for line in lines if line.startswith("Xmim_alone")]
    assert over == ["Xmim1 vdd_int vss cap_cmim w=43.59u l=43.59u"]
    assert len(alone) == 3
    for line in over + alone:
        assert " m=" not in line
        side = float(re.search(r"w=([\d.]+)u", line).group(1))
        assert side <= 75.0 and side * side <= 5625.0
    pmos, mim = report.kit_filter_areas(tmp_path / "rowdec6.spice")
    assert pmos == 1900 and mim == pytest.approx(15822, rel=1e-3)


@pytest.mark.parametrize("area, units", [(1900, 38), (1900.5, 39), (1949.9, 39), (50, 1), (0.1, 1)])
def test_pmos_area_is_rounded_up_to_whole_devices(tmp_path, area, units):
    done = write(tmp_path, "-filter", "kit", "-r", "100", "-pmos", str(area), "-mim", "0")
    assert done.returncode == 0, done.stderr
    print(f"{area} um2 of PMOS")
    assert f"m={units}" in "\n".join(filter_lines(tmp_path))


@pytest.mark.parametrize("area, plates", [(5625, 1), (5625.5, 2), (11250, 2), (11251, 3)])
def test_mim_plates_stay_within_the_plate_rule(tmp_path, area, plates):
    done = write(tmp_path, "-filter", "kit", "-r", "100", "-mim", str(area))
    assert done.returncode == 0, done.stderr
    lines = [line for line in filter_lines(tmp_path) if "cap_cmim" in line]
    print(f"{area} um2 of MIM: {lines[0]}")
    assert len(lines) == plates
    assert not any(line.startswith("Xpmos") for line in filter_lines(tmp_path))
    assert all(float(re.search(r"w=([\d.]+)u", line).group(1)) <= 75.0 for line in lines)


def test_deck_of_the_area_form_sets_no_capacitance(tmp_path):
    done = write(tmp_path, "-filter", "kit", "-r", "160", "-pmos", "1900", "-mim", "15822")
    assert done.returncode == 0, done.stderr
    deck = (tmp_path / "leakage-tt" / "deck.sp").read_text()
    assert ".param filter_r=160" in deck and "filter_c" not in deck


@pytest.mark.parametrize("options, message", [
    (["-pmos", "abc", "-mim", "100"], '-pmos "abc" must be an area'),
    (["-pmos", "-5", "-mim", "100"], '-pmos "-5" must be an area'),
    (["-pmos", "100", "-mim", "1e"], '-mim "1e" must be an area'),
    (["-pmos", "100", "-mim", "-0.1"], '-mim "-0.1" must be an area'),
    (["-pmos", "Inf", "-mim", "100"], '-pmos "Inf" must be an area'),
    (["-pmos", "100", "-mim", "NaN"], '-mim "NaN" must be an area'),
    (["-pmos", "0", "-mim", "0"], "-pmos 0 and -mim 0 leave the filter without a capacitor"),
    (["-pmos", "0"], "-pmos 0 and -mim 0 leave the filter without a capacitor"),
    (["-pmos", "100", "-r", "0"], '-r "0" must be a resistance'),
    (["-pmos", "100", "-r", "x"], '-r "x" must be a resistance'),
    (["-pmos", "100", "-c", "50p"], "-c 50p cannot be given with -pmos and -mim"),
])
def test_bad_areas_are_refused(tmp_path, options, message):
    done = write(tmp_path, "-filter", "kit", *options)
    print(done.stderr.strip())
    assert done.returncode != 0 and message in done.stderr
    assert not (tmp_path / "rowdec6.spice").exists()


def test_areas_need_the_kit_filter(tmp_path):
    done = write(tmp_path, "-pmos", "100", "-mim", "100")
    assert done.returncode != 0 and "-pmos and -mim need -filter kit, not -filter ideal" in done.stderr


# Capacitance and areas read back from a netlist
def kit_netlist(tmp_path, lines):
    path = tmp_path / "rowdec6.spice"
    path.write_text("\n".join([".subckt filter vdd vdd_int vss", "Xresistor vdd vdd_int vss rppd w=10u l=2.000u b=0",
                               *lines, ".ends"]) + "\n")
    return path


def test_kit_filter_values_add_mim_alone(tmp_path):
    netlist = kit_netlist(tmp_path, [
        "Xpmos_cap vdd_int vss vdd_int vdd_int sg13_lv_pmos w=10u l=5u ng=1 m=38",
        "Xmim1 vdd_int vss cap_cmim w=40.00u l=47.50u",
        "Xmim_alone1 vdd_int vss cap_cmim w=70.00u l=70.00u",
        "Xmim_alone2 vdd_int vss cap_cmim w=60.00u l=60.00u"])
    devices = {"ss": {"pmos_cap_vdd_ff_per_um2": 12.0, "mim_cap_ff_per_um2": 1.5, "rppd_ohm": 3070.0}}
    capacitance, resistance = report.kit_filter_values(netlist, devices, "ss")
    assert capacitance == pytest.approx((1900 * 12.0 + (1900 + 4900 + 3600) * 1.5) * 1e-15)
    assert resistance == pytest.approx(7 + 300 * 0.2)
    assert report.kit_filter_areas(netlist) == (1900, 8500)


def test_kit_filter_values_of_mim_alone(tmp_path):
    netlist = kit_netlist(tmp_path, ["Xmim_alone1 vdd_int vss cap_cmim w=50.00u l=50.00u"])
    capacitance, _ = report.kit_filter_values(netlist, DEVICES, "tt")
    assert capacitance == pytest.approx(2500 * TT["mim_cap_ff_per_um2"] * 1e-15)
    assert report.kit_filter_areas(netlist) == (0, 2500)


def test_pmos_without_mim_above_is_refused(tmp_path):
    netlist = kit_netlist(tmp_path, ["Xpmos_cap vdd_int vss vdd_int vdd_int sg13_lv_pmos w=10u l=5u ng=1 m=38",
                                     "Xmim_alone1 vdd_int vss cap_cmim w=50.00u l=50.00u"])
    with pytest.raises(report.StudyError, match="must come together"):
        report.kit_filter_values(netlist, DEVICES, "tt")


def test_filter_without_capacitors_is_refused(tmp_path):
    with pytest.raises(report.StudyError, match="no kit filter"):
        report.kit_filter_values(kit_netlist(tmp_path, []), DEVICES, "tt")


@pytest.mark.parametrize("total, pmos", [(50, 1900), (70, 1900), (40, 0)])
def test_candidate_resistance_gives_8_ns_at_tt(tmp_path, total, pmos):
    options = tcl(f"puts [filters::kit_options {total} {pmos}]", tmp_path).split()
    print(f"{total} pF with {pmos} um2 of PMOS: {' '.join(options)}")
    done = write(tmp_path, *options)
    assert done.returncode == 0, done.stderr
    capacitance, resistance = report.kit_filter_values(tmp_path / "rowdec6.spice", DEVICES, "tt")
    assert capacitance == pytest.approx(total * 1e-12, rel=1e-3)
    assert capacitance * resistance == pytest.approx(8e-9, rel=2e-3)
    assert report.kit_filter_areas(tmp_path / "rowdec6.spice")[0] == pmos


def test_candidates_write_their_runs(tmp_path):
    done = subprocess.run(["tclsh", str(STUDY / "filters.tcl"), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    print(done.stdout)
    folders = (tmp_path / "folders.txt").read_text().split()
    runs = {f"{bench}-{corner}" for bench in ("delay", "droop") for corner in report.CORNERS} | {"leakage-tt"}
    for name in ("c100_pmos", "c50", "c70"):
        assert {path.split("/")[-1] for path in folders if path.split("/")[-2] == name} == runs
    assert sorted(path.split("/")[-2] for path in folders if "/search/" in path) == ["c30", "c35", "c40", "c45"]
    assert filter_lines(tmp_path / "c100_pmos")[1] == \
        "* 146 PMOS capacitors of 10 x 5 um, 2 MIM plates of 60.42 um over them"
    pmos_leakage = report.kit_filter_areas(tmp_path / "c50" / "rowdec6.spice")[0] * TT["pmos_leak_na_per_um2"]
    assert pmos_leakage < 150
    assert filter_lines(tmp_path / "c70") == filter_lines_of_halves(tmp_path)


@pytest.mark.parametrize("arguments, message", [
    (["mim", "33"], 'mim capacitance "33" is not one of the search'),
    (["mim", "40"], "is missing, write the first runs"),
    (["mim"], "usage"),
])
def test_mim_step_refuses_bad_input(tmp_path, arguments, message):
    done = subprocess.run(["tclsh", str(STUDY / "filters.tcl"), str(tmp_path), *arguments],
                          capture_output=True, text=True)
    assert done.returncode != 0 and message in done.stderr, done.stderr


# The chosen filter as the two drawn halves
def half_plan(folder):
    """Resistor, PMOS and MIM sizes and counts of emprow_filter_half's plan."""
    text = tcl("set plan [study::filter_half_plan]\n"
               "foreach part {resistor pmos mim} {puts \"$part [dict get $plan $part w] [dict get $plan $part l] "
               "[expr {$part eq {resistor} ? 1 : [dict get $plan $part count]}]\"}", folder)
    return {fields[0]: (fields[1], fields[2], int(fields[3])) for fields in map(str.split, text.splitlines())}


def filter_lines_of_halves(folder):
    done = write(folder / "halves", "-filter", "halves")
    assert done.returncode == 0, done.stderr
    return filter_lines(folder / "halves")


def test_halves_place_every_device_of_the_drawn_half(tmp_path):
    plan = half_plan(tmp_path)
    print(f"plan of one half: {plan}")
    lines = filter_lines_of_halves(tmp_path)
    print("\n".join(lines[:4]))
    nodes = {"resistor": "vdd vdd_int vss rppd", "pmos": "vdd_int vss vdd_int vdd_int sg13_lv_pmos",
             "mim": "vdd_int vss cap_cmim"}
    tails = {"resistor": " b=0", "pmos": " ng=1", "mim": ""}
    for half in ("low", "high"):
        for part, (width, length, count) in plan.items():
            found = [line for line in lines if line.startswith(f"X{half}_{part}")]
            names = [f"X{half}_{part}"] if part == "resistor" else [f"X{half}_{part}{index}" for index in range(1, count + 1)]
            assert found == [f"{name} {nodes[part]} w={width}u l={length}u{tails[part]}" for name in names], part
    assert plan["pmos"][2] > 1 and plan["mim"][2] > 1
    assert not any(" m=" in line for line in lines)
    assert len(lines) == 2 + 1 + 2 * sum(count for _, _, count in plan.values())


def test_halves_implement_the_c70_candidate(tmp_path):
    options = tcl("puts [filters::kit_options 70 1900]", tmp_path).split()
    done = write(tmp_path / "kit", *options)
    assert done.returncode == 0, done.stderr
    filter_lines_of_halves(tmp_path)
    kit = report.kit_filter_values(tmp_path / "kit" / "rowdec6.spice", DEVICES, "tt")
    halves = report.kit_filter_values(tmp_path / "halves" / "rowdec6.spice", DEVICES, "tt")
    areas = report.kit_filter_areas(tmp_path / "halves" / "rowdec6.spice")
    print(f"c70 of kit_options: {kit[0] * 1e12:.2f} pF, {kit[1]:.2f} ohm; halves: {halves[0] * 1e12:.2f} pF, "
          f"{halves[1]:.2f} ohm, {areas[0]:.0f} um2 of PMOS and {areas[1]:.0f} um2 of MIM beyond it")
    assert halves[0] == pytest.approx(kit[0], rel=0.01) and halves[1] == pytest.approx(kit[1], rel=0.01)
    assert halves[0] * halves[1] == pytest.approx(8e-9, rel=0.01)
    assert areas[0] == pytest.approx(1900, rel=0.01)
    assert "-filter halves" in tcl("puts [dict get [filters::candidates] c70]", tmp_path)


@pytest.mark.parametrize("option", ["-r", "-c"])
def test_halves_take_no_resistance_or_capacitance(tmp_path, option):
    done = write(tmp_path, "-filter", "halves", option, "100")
    print(done.stderr.strip())
    assert done.returncode != 0 and f"{option} 100 cannot be given with -filter halves" in done.stderr
    assert not (tmp_path / "rowdec6.spice").exists()


def test_deck_of_the_halves_sets_no_filter_values(tmp_path):
    filter_lines_of_halves(tmp_path)
    deck = (tmp_path / "halves" / "leakage-tt" / "deck.sp").read_text()
    assert "filter_r" not in deck and "filter_c" not in deck


def test_drawn_plates_count_alone_beyond_the_pmos_below(tmp_path):
    netlist = tmp_path / "rowdec6.spice"
    netlist.write_text("\n".join([
        ".subckt filter vdd vdd_int vss",
        *(f"X{half}_resistor vdd vdd_int vss rppd w=10.0u l=2.000u b=0" for half in ("low", "high")),
        *(f"X{half}_pmos1 vdd_int vss vdd_int vdd_int sg13_lv_pmos w=20.0u l=5.0u ng=1" for half in ("low", "high")),
        *(f"X{half}_mim1 vdd_int vss cap_cmim w=20.0u l=30.0u" for half in ("low", "high")),
        ".ends"]) + "\n")
    devices = {"ss": {"pmos_cap_vdd_ff_per_um2": 12.0, "mim_cap_ff_per_um2": 1.5, "rppd_ohm": 3070.0}}
    capacitance, resistance = report.kit_filter_values(netlist, devices, "ss")
    assert capacitance == pytest.approx((200 * 12.0 + 1200 * 1.5) * 1e-15)
    assert resistance == pytest.approx((7 + 300 * 0.2) / 2)
    assert report.kit_filter_areas(netlist) == (200, 1000)


# Leakage deck
def test_leakage_deck_selects_address_0(tmp_path):
    lines = tcl("puts [study::leakage_deck]", tmp_path).splitlines()
    for bit in range(6):
        assert f"Vpin_a{bit} a{bit} 0 0" in lines and f"Vpin_ab{bit} ab{bit} 0 {{vdd}}" in lines
    assert "Ven en 0 {vdd}" in lines
    assert "xfilter_alone vdd_filter vdd_int_alone 0 filter" in lines
    assert any(line.startswith("xdut ") and line.endswith(" vdd_dut 0 rowdec6") for line in lines)


def test_leakage_deck_runs_at_tt(tmp_path):
    done = write(tmp_path, "-filter", "kit", "-r", "160", "-pmos", "1900", "-mim", "15822")
    assert done.returncode == 0, done.stderr
    deck = (tmp_path / "leakage-tt" / "deck.sp").read_text()
    assert ".temp 27" in deck and ".param vdd=1.2" in deck and "mos_tt" in deck
    print("running the leakage deck at TT")
    run = subprocess.run(["bash", str(STUDY / "run.sh"), str(tmp_path / "leakage-tt")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = report.read_figures(tmp_path / "leakage-tt", report.LEAKAGE)
    print(figures)
    assert figures["filter_leak_na"] == pytest.approx(1900 * TT["pmos_leak_na_per_um2"], rel=0.02)
    assert figures["whole_leak_na"] == pytest.approx(figures["filter_leak_na"] + figures["logic_leak_na"])
    assert 0 < figures["logic_leak_na"] < 100


# Choice of a filter
def candidate(name="c", area=10000.0, delay=520.0, droop=(5.0, 6.0, 4.0), sag=(10.0, 9.0, 12.0), leakage=150.0):
    return {"name": name, "capacitance_pf": 50.0, "resistance": 160.0, "pmos_um2": 0.0, "mim_um2": area,
            "area_um2": area, "delay_ss_ps": delay, "droop_pct": dict(zip(report.CORNERS, droop)),
            "sag_mv": dict(zip(report.CORNERS, sag)), "rest_ss_mv": 10.0, "filter_leak_na": leakage - 33,
            "whole_leak_na": leakage}


LIMITS = [
    ("delay", {"delay": 533.0}, {"delay": 533.01}),
    ("droop", {"droop": (12.0, 6.0, 4.0)}, {"droop": (12.01, 6.0, 4.0)}),
    ("droop", {"droop": (5.0, 12.0, 4.0)}, {"droop": (5.0, 12.01, 4.0)}),
    ("droop", {"droop": (5.0, 6.0, 12.0)}, {"droop": (5.0, 6.0, 12.01)}),
    ("sag", {"sag": (20.0, 9.0, 12.0)}, {"sag": (20.01, 9.0, 12.0)}),
    ("sag", {"sag": (10.0, 20.0, 12.0)}, {"sag": (10.0, 20.01, 12.0)}),
    ("sag", {"sag": (10.0, 9.0, 20.0)}, {"sag": (10.0, 9.0, 20.01)}),
    ("leakage", {"leakage": 200.0}, {"leakage": 200.01}),
]


@pytest.mark.parametrize("row, at, past", LIMITS)
def test_each_row_holds_at_its_limit_and_fails_just_past_it(row, at, past):
    print(f"{row}: {at} holds, {past} misses")
    assert report.rows_met(candidate(**at))[row]
    met = report.rows_met(candidate(**past))
    assert not met[row] and all(value for name, value in met.items() if name != row)


@pytest.mark.parametrize("row, at, past", [limit for limit in LIMITS if limit[0] != "leakage"])
def test_a_binding_row_just_past_its_limit_loses_to_a_larger_filter(row, at, past):
    for small in (candidate("small", 5000, **at), candidate("small", 5000, **past)):
        large = candidate("large", 9000)
        for rows in ([small, large], [large, small]):
            chosen = report.choose(rows)
            expected = "small" if report.rows_met(small)[row] else "large"
            assert chosen["name"] == expected, (small, [row["name"] for row in rows])


@pytest.mark.parametrize("order", [0, 1])
def test_leakage_row_comes_before_area(order):
    leaky = candidate("leaky", 5000, leakage=200.01)
    quiet = candidate("quiet", 9000, leakage=200.0)
    rows = [leaky, quiet] if order == 0 else [quiet, leaky]
    assert report.choose(rows)["name"] == "quiet"


@pytest.mark.parametrize("order", [0, 1])
def test_smallest_area_wins_when_no_one_meets_leakage(order):
    small = candidate("small", 5000, leakage=250)
    large = candidate("large", 5000.5, leakage=240)
    rows = [small, large] if order == 0 else [large, small]
    assert report.choose(rows)["name"] == "small"
    assert "No candidate meets the leakage row" in report.choice_text(rows, report.choose(rows))[0]


@pytest.mark.parametrize("order", [0, 1])
def test_equal_areas_go_to_the_lower_leakage_then_the_name(order):
    pairs = [(candidate("b", 5000, leakage=120), candidate("a", 5000, leakage=130), "b"),
             (candidate("b", 5000, leakage=120), candidate("a", 5000, leakage=120), "a")]
    for first, second, expected in pairs:
        rows = [first, second] if order == 0 else [second, first]
        assert report.choose(rows)["name"] == expected


def test_no_choice_without_the_binding_rows():
    rows = [candidate("slow", delay=540), candidate("sagging", sag=(10, 9, 21))]
    assert report.choose(rows) is None
    assert "none is chosen" in report.choice_text(rows, None)[0]


# Candidate report from run folders
NETLISTS = {
    "c100_pmos": ["Xpmos_cap vdd_int vss vdd_int vdd_int sg13_lv_pmos w=10u l=5u ng=1 m=146",
                  "Xmim1 vdd_int vss cap_cmim w=60.42u l=60.42u", "Xmim2 vdd_int vss cap_cmim w=60.42u l=60.42u"],
    "c50": ["Xpmos_cap vdd_int vss vdd_int vdd_int sg13_lv_pmos w=10u l=5u ng=1 m=38",
            "Xmim1 vdd_int vss cap_cmim w=43.59u l=43.59u"]
           + [f"Xmim_alone{plate} vdd_int vss cap_cmim w=72.62u l=72.62u" for plate in (1, 2, 3)],
}
SEARCH_SIDES = {"c30": (4, 70.52), "c35": (5, 68.13), "c40": (5, 72.84), "c45": (6, 70.52)}


def mim_lines(plates, side):
    return [f"Xmim_alone{plate} vdd_int vss cap_cmim w={side}u l={side}u" for plate in range(1, plates + 1)]


def figures_text(names, values):
    return "".join(f"{name} {values.get(name, 1.0)}\n" for name in names)


def write_run(folder, names, values):
    folder.mkdir(parents=True)
    (folder / "figures.txt").write_text(figures_text(names, values))
    (folder / "seconds.txt").write_text("100.0\n")
    return folder


def candidate_root(root, sags=None, mim="c40"):
    """Finished runs of every candidate and search step, with sags at FF by search step."""
    sags = sags or {"c30": 24.6, "c35": 21.0, "c40": 18.4, "c45": 16.3}
    netlists = dict(NETLISTS, mim=mim_lines(*SEARCH_SIDES[mim]))
    first, second = [], []
    for name, lines in netlists.items():
        folder = root / name
        folder.mkdir(parents=True)
        kit_netlist(folder, lines)
        listed = second if name == "mim" else first
        for bench in ("delay", "droop"):
            for corner in report.CORNERS:
                names = report.DELAY if bench == "delay" else report.DROOP
                values = {"delay_ps": 525, "sag_mv": 10, "delay_increase_pct": 5.5, "rest_drop_mv": 12}
                listed.append(write_run(folder / f"{bench}-{corner}", names, values))
        leakage = {"whole_leak_na": 180.7, "filter_leak_na": 147.4, "logic_leak_na": 33.3}
        if name == "c100_pmos":
            leakage = {"whole_leak_na": 599.5, "filter_leak_na": 566.2, "logic_leak_na": 33.3}
        if name == "mim":
            leakage = {"whole_leak_na": 33.4, "filter_leak_na": 0.0, "logic_leak_na": 33.4}
        listed.append(write_run(folder / "leakage-tt", report.LEAKAGE, leakage))
    for step, sag in sags.items():
        folder = root / "search" / step
        folder.mkdir(parents=True)
        kit_netlist(folder, mim_lines(*SEARCH_SIDES[step]))
        first.append(write_run(folder / "delay-ff", report.DELAY, {"sag_mv": sag, "delay_ps": 230}))
    (root / "folders.txt").write_text("".join(f"{folder}\n" for folder in first))
    (root / "mim_folders.txt").write_text("".join(f"{folder}\n" for folder in second))
    return root


def test_candidate_report_lists_every_candidate_and_the_choice(tmp_path):
    text = report.candidates_report(candidate_root(tmp_path), DEVICES)
    print(text)
    assert text.startswith("# Supply filter candidates\n\nGenerated by study/report.py")
    rows = [line for line in text.splitlines() if re.match(r"^\| (c100_pmos|c50|mim) \|", line)]
    assert len(rows) == 3
    assert rows[0].endswith("| leakage |") and rows[1].endswith("| none |")
    assert "The chosen filter is `c50`" in text
    assert "| c40 |" in text and "yes, taken" in text


@pytest.mark.parametrize("order", ["c30 c35 c40 c45", "c45 c40 c35 c30"])
def test_search_takes_the_smallest_passing_capacitance(tmp_path, order):
    values = dict(zip(order.split(), (24.6, 20.01, 20.0, 16.3)))
    root = candidate_root(tmp_path, values, mim="c40" if values["c40"] <= 20 else "c30")
    print(values)
    _, smallest = report.mim_search(root, DEVICES)
    assert smallest["name"] == min((name for name, sag in values.items() if sag <= 20),
                                   key=lambda name: int(name[1:]))


def test_search_without_a_passing_step_fails(tmp_path):
    root = candidate_root(tmp_path, {"c30": 30.0, "c35": 26.0, "c40": 22.0, "c45": 20.01})
    with pytest.raises(report.StudyError, match="the largest, c45, gives 20.0 mV"):
        report.mim_search(root, DEVICES)


def test_mim_candidate_must_be_the_search_pick(tmp_path):
    root = candidate_root(tmp_path, mim="c45")
    with pytest.raises(report.StudyError, match="the mim candidate is not c40"):
        report.candidates_report(root, DEVICES)


@pytest.mark.parametrize("damage, message", [
    (lambda root: (root / "c50" / "droop-ff" / "figures.txt").unlink(), "did not finish"),
    (lambda root: (root / "search" / "c35" / "delay-ff" / "figures.txt").unlink(), "did not finish"),
    (lambda root: (root / "mim_folders.txt").unlink(), "mim_folders.txt is missing"),
    (lambda root: (root / "c50" / "leakage-tt" / "figures.txt").write_text("whole_leak_na 180\n"),
     "figure filter_leak_na is missing"),
    (lambda root: (root / "c100_pmos" / "delay-ss" / "figures.txt").write_text("delay_ps 5x19\n"), "cannot read"),
    (lambda root: (root / "mim" / "rowdec6.spice").unlink(), "rowdec6.spice is missing"),
])
def test_candidate_report_fails_on_a_missing_or_garbled_input(tmp_path, damage, message):
    root = candidate_root(tmp_path)
    damage(root)
    with pytest.raises(report.StudyError, match=message):
        report.candidates_report(root, DEVICES)


def test_candidate_report_command_fails_with_a_message(tmp_path):
    root = candidate_root(tmp_path)
    (root / "c50" / "delay-tt" / "figures.txt").write_text("delay_ps\n")
    done = subprocess.run(["python3", str(STUDY / "report.py"), "--candidates", str(root)],
                          capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 1 and "cannot read" in done.stderr and done.stdout == ""


def test_search_command_prints_the_capacitance(tmp_path):
    done = subprocess.run(["python3", str(STUDY / "report.py"), "--mim-search", str(candidate_root(tmp_path))],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "40\n"


@pytest.mark.parametrize("value, text", [(-8.5e-6, "0.0"), (8.5e-6, "0.0"), (-0.06, "-0.1"), (147.37, "147.4")])
def test_leakage_cell_drops_the_sign_of_zero(value, text):
    assert report.unsigned_zero(value) == text


# Form of the decoder in the candidates' runs
def test_every_candidate_runs_on_the_drawn_decoder(tmp_path):
    text = tcl("foreach {name options} [filters::candidates] {puts \"$name [dict get $options -form]\"}", tmp_path)
    print(text.strip())
    forms = dict(line.split() for line in text.splitlines())
    assert forms == {"c100_pmos": "drawn", "c50": "drawn", "c70": "drawn"}


def test_write_refuses_an_unknown_form(tmp_path):
    done = write(tmp_path, "-filter", "none", "-form", "nofold")
    print(done.stderr.strip())
    assert done.returncode != 0 and 'unknown form "nofold"' in done.stderr


def test_halves_on_the_drawn_decoder_write_driver_copies(tmp_path):
    done = write(tmp_path, "-filter", "halves", "-form", "drawn")
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "rowdec6.spice").read_text()
    assert re.search(r"^xline_low0_0 ", text, re.MULTILINE)
    assert not re.search(r"^xline_low0 ", text, re.MULTILINE)
    done = write(tmp_path / "plain", "-filter", "halves")
    assert done.returncode == 0, done.stderr
    assert re.search(r"^xline_low0 ", (tmp_path / "plain" / "rowdec6.spice").read_text(), re.MULTILINE)
