"""Supply filter device benches, their TT run and the constants file."""

import os
import re
import subprocess

import pytest

from kit import ROOT

STUDY = ROOT / "study"
NUMBER = re.compile(r"[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?")

CORNERS = {"tt": ("mos_tt", "res_typ", "cap_typ", "27", 1.2),
           "ss": ("mos_ss", "res_wcs", "cap_wcs", "125", 1.08),
           "ff": ("mos_ff", "res_bcs", "cap_bcs", "-40", 1.32)}

CONSTANTS = ("pmos_cap_ff_per_um2", "pmos_cap_vdd_ff_per_um2", "pmos_leak_na_per_um2",
             "nmos_cap_ff_per_um2", "nmos_cap_vdd_ff_per_um2", "nmos_leak_na_per_um2",
             "mim_cap_ff_per_um2", "mim_leak_na_per_um2",
             "rsil_ohm", "rsil_ohm_per_sq", "rppd_ohm", "rppd_ohm_per_sq")

# Figure, second figure and largest ratio either way less one
PAIRS = (
    ("pmos_cap_ff_per_um2", "pmos_cap_ac_ff_per_um2", 0.05),
    ("pmos_cap_vdd_ff_per_um2", "pmos_cap_vdd_step_ff_per_um2", 0.05),
    ("nmos_cap_ff_per_um2", "nmos_cap_ac_ff_per_um2", 0.05),
    ("nmos_cap_vdd_ff_per_um2", "nmos_cap_vdd_step_ff_per_um2", 0.05),
    ("pmos_leak_na_per_um2", "pmos_leak_slope_na_per_um2", 0.20),
    ("nmos_leak_na_per_um2", "nmos_leak_slope_na_per_um2", 0.20),
    ("mim_cap_ff_per_um2", "mim_cap_hand_ff_per_um2", 0.10),
    ("rsil_ohm", "rsil_hand_ohm", 0.10),
    ("rppd_ohm", "rppd_hand_ohm", 0.10),
)

FIGURES = sorted(set(CONSTANTS) | {name for pair in PAIRS for name in pair[:2]})


def read_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        assert len(fields) == 2 and NUMBER.fullmatch(fields[1]), f"{path}: cannot read {line!r}"
        figures[fields[0]] = float(fields[1])
    return figures


def spread(first, second):
    return max(first, second) / min(first, second) - 1.0


# Decks as devices.tcl writes them
@pytest.fixture(scope="module")
def outroot(tmp_path_factory):
    folder = tmp_path_factory.mktemp("study")
    print("writing the decks of study/devices.tcl")
    subprocess.run(["tclsh", str(STUDY / "devices.tcl"), str(folder)],
                   check=True, capture_output=True, text=True)
    return folder


@pytest.mark.parametrize("corner", CORNERS)
def test_corner_lines(outroot, corner):
    model, res, cap, temp, vdd = CORNERS[corner]
    folder = outroot / f"devices-{corner}"
    deck = (folder / "deck.sp").read_text().splitlines()
    for line in (f".lib cornerMOSlv.lib {model}", f".lib cornerRES.lib {res}",
                 f".lib cornerCAP.lib {cap}", f".temp {temp}", f".param vdd={vdd}"):
        assert line in deck
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()


def test_kit_devices_are_subcircuits(outroot):
    deck = (outroot / "devices-tt" / "deck.sp").read_text()
    for device in ("sg13_lv_pmos", "sg13_lv_nmos", "cap_cmim", "rsil", "rppd"):
        lines = [line for line in deck.splitlines()
                 if not line.startswith("*") and device in line.split()]
        assert lines and all(line.startswith("X") for line in lines), device


# TT run
@pytest.fixture(scope="module")
def tt_figures(outroot):
    folder = outroot / "devices-tt"
    print(f"running {folder} with sizing/char/run.sh")
    done = subprocess.run([str(ROOT / "sizing" / "char" / "run.sh"), str(folder)],
                          capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert done.returncode == 0, done.stdout + done.stderr
    return read_figures(folder / "figures.txt")


def test_tt_run_prints_every_figure(tt_figures):
    missing = [name for name in FIGURES if name not in tt_figures]
    assert not missing, f"missing figures: {missing}"


@pytest.mark.parametrize("first, second, tolerance", PAIRS)
def test_tt_run_agrees_with_its_second_method(tt_figures, first, second, tolerance):
    print(f"{first} {tt_figures[first]:.4g} against {second} {tt_figures[second]:.4g}")
    assert tt_figures[first] > 0 and tt_figures[second] > 0
    assert spread(tt_figures[first], tt_figures[second]) <= tolerance


def test_tt_mim_has_no_leakage(tt_figures):
    assert tt_figures["mim_leak_na_per_um2"] == 0.0


# Collection on hand-written figures
def passing_figures():
    """One corner's figures, every pair half its tolerance apart."""
    figures = {name: 1.0 for name in FIGURES}
    for first, second, tolerance in PAIRS:
        figures[second] = 1.0 + tolerance / 2
    return figures


def write_runs(root, figures, corners=tuple(CORNERS)):
    for corner in corners:
        folder = root / f"devices-{corner}"
        folder.mkdir(parents=True)
        (folder / "figures.txt").write_text(
            "".join(f"{name} {value!r}\n" for name, value in figures.items()))


def collect(root, output):
    return subprocess.run(["tclsh", str(STUDY / "devices_collect.tcl"), str(root), str(output)],
                          capture_output=True, text=True)


def test_collect_writes_every_constant(tmp_path):
    write_runs(tmp_path / "runs", passing_figures())
    done = collect(tmp_path / "runs", tmp_path / "filter_devices.tcl")
    assert done.returncode == 0, done.stderr
    lines = (tmp_path / "filter_devices.tcl").read_text().splitlines()
    assert lines[1] == "# Generated by study/devices_collect.tcl from the study device runs, do not edit"
    for corner in CORNERS:
        for name in CONSTANTS:
            assert any(line.startswith(f"dict set devices {corner} {name} ") for line in lines)
    assert "pmos_cap_ff_per_um2 / pmos_cap_ac_ff_per_um2" in done.stdout


@pytest.mark.parametrize("order", ["first larger", "second larger"])
@pytest.mark.parametrize("first, second, tolerance", PAIRS)
def test_collect_fails_just_past_each_tolerance(tmp_path, first, second, tolerance, order):
    figures = passing_figures()
    outside = 1.0 + 1.01 * tolerance
    figures[first], figures[second] = (outside, 1.0) if order == "first larger" else (1.0, outside)
    write_runs(tmp_path / "runs", figures)
    done = collect(tmp_path / "runs", tmp_path / "filter_devices.tcl")
    assert done.returncode == 1
    assert f"tt {first} " in done.stderr and second in done.stderr
    assert not (tmp_path / "filter_devices.tcl").exists()


@pytest.mark.parametrize("order", ["first larger", "second larger"])
@pytest.mark.parametrize("first, second, tolerance", PAIRS)
def test_collect_passes_just_inside_each_tolerance(tmp_path, first, second, tolerance, order):
    figures = passing_figures()
    inside = 1.0 + 0.99 * tolerance
    figures[first], figures[second] = (inside, 1.0) if order == "first larger" else (1.0, inside)
    write_runs(tmp_path / "runs", figures)
    done = collect(tmp_path / "runs", tmp_path / "filter_devices.tcl")
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("value", [0.0, -1.0])
def test_collect_refuses_a_pair_it_cannot_compare(tmp_path, value):
    figures = passing_figures()
    figures["pmos_leak_slope_na_per_um2"] = value
    write_runs(tmp_path / "runs", figures)
    done = collect(tmp_path / "runs", tmp_path / "filter_devices.tcl")
    assert done.returncode == 1 and "both must be positive" in done.stderr


@pytest.mark.parametrize("name", ["rppd_ohm_per_sq", "nmos_leak_slope_na_per_um2"])
def test_collect_fails_on_a_missing_figure(tmp_path, name):
    figures = passing_figures()
    del figures[name]
    write_runs(tmp_path / "runs", figures)
    done = collect(tmp_path / "runs", tmp_path / "filter_devices.tcl")
    assert done.returncode == 1 and f"figure {name} is missing" in done.stderr


@pytest.mark.parametrize("line", ["rsil_ohm", "rsil_ohm nan", "rsil_ohm 146.3 ohm",
                                  "rppd_ohm_per_sq 236.4Note: vmim: dc value used for op"])
def test_collect_fails_on_a_garbled_line(tmp_path, line):
    write_runs(tmp_path / "runs", passing_figures())
    with open(tmp_path / "runs" / "devices-ss" / "figures.txt", "a") as handle:
        handle.write(line + "\n")
    done = collect(tmp_path / "runs", tmp_path / "filter_devices.tcl")
    assert done.returncode == 1 and "cannot read" in done.stderr


def test_collect_fails_on_a_missing_corner(tmp_path):
    write_runs(tmp_path / "runs", passing_figures(), corners=("tt", "ss"))
    done = collect(tmp_path / "runs", tmp_path / "filter_devices.tcl")
    assert done.returncode == 1 and "devices-ff is missing" in done.stderr


def test_collect_fails_on_a_missing_figures_file(tmp_path):
    write_runs(tmp_path / "runs", passing_figures())
    (tmp_path / "runs" / "devices-tt" / "figures.txt").unlink()
    done = collect(tmp_path / "runs", tmp_path / "filter_devices.tcl")
    assert done.returncode == 1 and "figures.txt is missing" in done.stderr


# Committed constants
def test_committed_constants_hold_every_figure():
    code = (f"source {STUDY / 'filter_devices.tcl'}\n"
            "foreach corner {tt ss ff} {puts \"$corner [dict get $devices $corner]\"}\n")
    done = subprocess.run(["tclsh"], input=code, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split()[0] for line in lines] == list(CORNERS)
    for line in lines:
        corner, *pairs = line.split()
        values = dict(zip(pairs[::2], pairs[1::2]))
        assert sorted(values) == sorted(CONSTANTS), corner
