"""Device types of the schematic, study and extracted netlists."""

import importlib.util
import os
import re
import shutil
import subprocess
import sys

import pytest

from kit import ROOT, kit_tech, listed_blocks, listed_cells, magic_rc

CHECK = ROOT / "checks" / "device_types.py"
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "sizing" / "rowdec6_wl32.tcl"
CONSTANTS = ROOT / "sizing" / "sg13g2.tcl"
LV = {"sg13_lv_nmos", "sg13_lv_pmos"}
FILTER = {"sg13_lv_pmos", "cap_cmim", "rppd"}


def expected_devices(name, extracted=False):
    """The supply filter holds PMOS capacitors, MIM plates and its rppd, the decoder both transistors and
    the filter once flat, and only block instances in its schematic, every other cell both transistors."""
    if name.startswith("emprow_filter_"):
        return FILTER
    if name == "emprow_rowdec6":
        return LV | FILTER if extracted else set()
    return LV
SUMMARY = re.compile(r"^(.+): devices (.+); elements (.+); subcircuit instances (\d+)(; includes not followed (\d+))?$")
ENV = dict(os.environ, PDK="ihp-sg13g2")

spec = importlib.util.spec_from_file_location("device_types", CHECK)
device_types = importlib.util.module_from_spec(spec)
spec.loader.exec_module(device_types)

EXTRACT = """\
# Extract every layout of gds/ with its parasitic capacitance into spice/
if {[catch {
    foreach path [lsort [glob gds/*.gds]] {
        set name [file rootname [file tail $path]]
        gds read $path
        load $name
        extract path ext
        extract all
        ext2spice format ngspice
        ext2spice cthresh 0
        ext2spice -p ext -o [file join spice $name.spice]
        if {![file exists [file join spice $name.spice]]} {
            error "ext2spice wrote no spice/$name.spice"
        }
        puts "extract: $name"
    }
} message]} {
    puts stderr "extract: $message"
    exit 1
}
quit -noprompt
"""


def run_check(*paths):
    print(f"checking {len(paths)} netlists")
    done = subprocess.run([sys.executable, str(CHECK), *map(str, paths)],
                          capture_output=True, text=True, env=ENV)
    print(done.stdout + done.stderr, end="")
    return done


def pairs(text):
    if text == "none":
        return {}
    return {name: int(count) for name, count in (item.rsplit(" ", 1) for item in text.split(", "))}


def summaries(stdout):
    """Devices, elements and subcircuit instances of each file, by path."""
    found = {}
    for line in stdout.splitlines():
        match = SUMMARY.match(line)
        if match:
            found[match[1]] = (pairs(match[2]), pairs(match[3]), int(match[4]))
    return found


def run_magic(script, folder, **env):
    assert shutil.which("magic"), "magic is not on PATH"
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rc()), str(script)],
                          cwd=folder, env=dict(ENV, **env), capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr
    return done


# Accepted names against the kit
def test_accepted_devices_are_kit_subcircuits():
    models = kit_tech("ngspice") / "models"
    ports = {}
    for path in sorted(models.glob("*.lib")):
        for line in path.read_text(errors="replace").splitlines():
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                ports.setdefault(fields[1].lower(), set()).add(len(fields) - 2)
    assert ports, f"no .subckt found under {models}"
    for name, nodes in device_types.KIT_DEVICES.items():
        print(f"{name}: {nodes} nodes, kit {sorted(ports.get(name, []))}")
        assert ports.get(name) == {nodes}, f"{name} is not a kit subcircuit of {nodes} nodes"
    assert "sg13_hv_pmos" in ports and "sg13_hv_pmos" not in device_types.KIT_DEVICES


# Schematic netlists of the listed cells and blocks
def test_schematic_netlists_hold_lv_transistors_only():
    names = listed_cells() + listed_blocks()
    assert names, "tcl/list_cells.tcl printed no cells"
    paths = [ROOT / "build" / "netlist" / f"{name}.spice" for name in names]
    missing = [path.name for path in paths if not path.is_file()]
    assert not missing, f"run make netlist, missing: {missing}"
    done = run_check(*paths)
    assert done.returncode == 0
    found = summaries(done.stdout)
    assert len(found) == len(names)
    for path in paths:
        devices, _, _ = found[str(path)]
        assert set(devices) == expected_devices(path.stem), f"{path.name}: {devices}"


# Study netlists of the chosen design, one for each filter
@pytest.mark.parametrize("options", [
    ("-filter", "none"),
    ("-filter", "ideal"),
    ("-filter", "kit", "-c", "100p", "-r", "80"),
    ("-filter", "halves"),
], ids=["none", "ideal", "kit", "halves"])
def test_study_netlist_holds_accepted_devices_only(tmp_path, options):
    # Write the netlist alone, because no run folder is needed
    print(f"writing the study netlist with {' '.join(options)}")
    done = subprocess.run(["tclsh", str(ROOT / "study" / "write.tcl"), str(SIZES), str(CONSTANTS),
                           str(tmp_path), *options, "-benches", ""],
                          capture_output=True, text=True, env=ENV)
    assert done.returncode == 0, done.stderr
    netlist = tmp_path / "rowdec6.spice"
    assert netlist.is_file()

    done = run_check(netlist)
    assert done.returncode == 0
    devices, elements, _ = summaries(done.stdout)[str(netlist)]
    if options[1] in ("kit", "halves"):
        assert set(devices) == LV | {"cap_cmim", "rppd"}
    else:
        assert set(devices) == LV
    print(f"R and C elements, counted apart from the devices: R {elements['R']}, C {elements['C']}")


# Extracted netlists of every signed-off layout
@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    print("drawing the listed cells with tcl/gds.tcl")
    run_magic(ROOT / "tcl" / "gds.tcl", folder, TCLLIBPATH=str(ROOT / "tcl"), EMPROW_GDS=str(folder / "gds"))
    print("adding the rppd's EXTBlock with layout/extblock.py, as make gds does")
    subprocess.run([sys.executable, str(ROOT / "layout" / "extblock.py"), *map(str, sorted((folder / "gds").glob("*.gds")))],
                   check=True)

    print("extracting each layout with its parasitic capacitance")
    (folder / "ext").mkdir()
    (folder / "spice").mkdir()
    script = folder / "extract.tcl"
    script.write_text(EXTRACT)
    done = run_magic(script, folder)
    print("".join(line + "\n" for line in done.stdout.splitlines() if line.startswith("extract:")), end="")
    return folder / "spice"


def test_extracted_netlists_hold_lv_transistors_only(extracted):
    names = listed_cells() + listed_blocks()
    paths = sorted(extracted.glob("*.spice"))
    assert sorted(path.stem for path in paths) == sorted(names)
    done = run_check(*paths)
    assert done.returncode == 0
    found = summaries(done.stdout)
    for path in paths:
        devices, elements, _ = found[str(path)]
        assert set(devices) == expected_devices(path.stem, extracted=True), f"{path.name}: {devices}"
        assert elements["C"] > 0, f"{path.name} holds no parasitic capacitance"


# Hand-made cases
def test_good_case_passes_with_its_counts():
    path = CASES / "devices_good.spice"
    done = run_check(path)
    assert done.returncode == 0
    assert summaries(done.stdout)[str(path)] == (
        {"cap_cmim": 1, "rhigh": 1, "rppd": 1, "rsil": 1, "sg13_lv_nmos": 1, "sg13_lv_pmos": 2},
        {"R": 1, "C": 1, "V": 2, "I": 1, "E": 1, "B": 1}, 3)
    assert "includes not followed 2" in done.stdout
    assert done.stdout.splitlines()[-1] == "device_types: 0 failed"


@pytest.mark.parametrize("case, lines", [
    ("devices_hv_pmos", [":4: XP is sg13_hv_pmos"]),
    ("devices_misspelled", [":3: XN is sg13_lv_nmoss"]),
    ("devices_garbled", [":4: cannot parse \"MP y a vdd\"", ":5: cannot parse \"w=0.60u"]),
    ("devices_none", [": no device found"]),
    ("devices_other_kinds", [":4: MHV is a MOSFET of model sg13_hv_nmos", ":5: D1 is a diode",
                             ":6: Q1 is a bipolar transistor", ":7: L1 is an inductor"]),
    ("devices_wrong_nodes", [":3: Xmim has 3 nodes", ":4: Xres has 2 nodes", ":5: cannot parse",
                             ":7: xpair has 2 nodes, subcircuit pair has 3"]),
    ("devices_lvs_wrong", [":3: RR1 is a R element of model rppdx", ":4: RR2 has 2 nodes, rppd has 3",
                           ":5: CC1 is a C element of model cap_rfcmim",
                           ":6: CC2 is a C element of model sg13_lv_pmos"]),
])
def test_bad_case_fails_and_names_each_line(case, lines):
    path = CASES / f"{case}.spice"
    done = run_check(path)
    assert done.returncode == 1
    for line in lines:
        assert f"{path}{line}" in done.stdout
    assert done.stdout.splitlines()[-1] == f"device_types: {len(lines)} failed"


def test_lvs_forms_of_kit_devices_count_as_devices():
    path = CASES / "devices_lvs_forms.spice"
    done = run_check(path)
    assert done.returncode == 0, done.stdout
    assert summaries(done.stdout)[str(path)] == (
        {"cap_cmim": 1, "rppd": 1, "sg13_lv_pmos": 1}, {"R": 1, "C": 0, "V": 0, "I": 0, "E": 0, "B": 0}, 0)


def test_subcircuit_of_another_file_given_is_not_a_device():
    top = CASES / "devices_top.spice"
    done = run_check(top)
    assert done.returncode == 1 and "xfirst is good_inv" in done.stdout
    done = run_check(top, CASES / "devices_good.spice")
    assert done.returncode == 0
    assert summaries(done.stdout)[str(top)] == ({"cap_cmim": 1}, dict.fromkeys("RCVIEB", 0), 2)


def test_netlist_of_subcircuit_instances_only_passes_with_their_definitions(tmp_path):
    top = tmp_path / "blocks_only.spice"
    top.write_text(".subckt pair a y vdd vss\nxone a mid vdd vss good_inv\nxtwo mid y vdd vss good_inv\n.ends\n")
    done = run_check(top, CASES / "devices_good.spice")
    assert done.returncode == 0, done.stdout
    assert summaries(done.stdout)[str(top)] == ({}, dict.fromkeys("RCVIEB", 0), 2)
    done = run_check(top)
    assert done.returncode == 1 and "xone is good_inv" in done.stdout


def test_one_bad_file_fails_the_run():
    done = run_check(CASES / "devices_good.spice", CASES / "devices_hv_pmos.spice")
    assert done.returncode == 1
    assert len(summaries(done.stdout)) == 2


def test_missing_file_fails(tmp_path):
    done = run_check(tmp_path / "missing.spice")
    assert done.returncode == 1
    assert "missing.spice: cannot read the netlist" in done.stdout


def test_unreadable_files_fail(tmp_path):
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"* netlist\nXN y a vss vss sg13_lv_nmos\n\xff\xfe\x00\n")
    done = run_check(binary, tmp_path)
    assert done.returncode == 1
    assert done.stdout.count("cannot read the netlist") == 2


def test_no_file_given_fails():
    done = run_check()
    assert done.returncode == 1
    assert "usage:" in done.stderr
