"""Sized decoder path decks as sizing/char/path.tcl writes them, without simulation."""

import re
import subprocess

import pytest

from kit import ROOT

CORNERS = {"tt": ("mos_tt", "27", 1.2), "ss": ("mos_ss", "125", 1.08), "ff": ("mos_ff", "-40", 1.32)}
GROUPS = ("low", "high")
SIZES = ROOT / "sizing" / "rowdec6_wl32.tcl"
CONSTANTS = ROOT / "sizing" / "sg13g2.tcl"


def tcl_value(expression):
    """One value of the sizing files, read back through tclsh."""
    code = f"source {SIZES}; source {CONSTANTS}; puts [{expression}]"
    done = subprocess.run(["tclsh"], input=code, capture_output=True, text=True, check=True)
    return done.stdout.strip()


@pytest.fixture(scope="module")
def outroot(tmp_path_factory):
    folder = tmp_path_factory.mktemp("char")
    print("writing the decks of sizing/char/path.tcl")
    subprocess.run(["tclsh", str(ROOT / "sizing" / "char" / "path.tcl"), str(SIZES), str(CONSTANTS),
                    str(folder)], check=True, capture_output=True, text=True)
    return folder


@pytest.fixture(scope="module")
def sizes():
    return {group: [float(value) for value in tcl_value(f"dict get $rowdec6_wl32 {group} size").split()]
            for group in GROUPS}


def read_deck(outroot, corner="tt"):
    return (outroot / f"path-{corner}" / "deck.sp").read_text()


def subcircuits(deck):
    """Device lines of each subcircuit, by name."""
    found = {}
    name = None
    for line in deck.splitlines():
        if line.startswith(".subckt"):
            name = line.split()[1]
            found[name] = []
        elif line.startswith(".ends"):
            name = None
        elif name:
            found[name].append(line)
    return found


def instances(deck):
    """Top-level instances as name, nets and subcircuit."""
    placed = []
    inside = False
    for line in deck.splitlines():
        if line.startswith(".subckt"):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif not inside and line.startswith("x"):
            fields = [field for field in line.split() if "=" not in field]
            placed.append((fields[0], fields[1:-1], fields[-1]))
    return placed


def tag(size):
    return re.sub(r"\.?0+$", "", f"{size:.3f}").replace(".", "p")


def widths(lines, device):
    return sorted(float(re.search(r"w=([0-9.]+)u", line).group(1)) for line in lines if device in line)


@pytest.mark.parametrize("corner", CORNERS)
def test_corner_lines(outroot, corner):
    model, temp, vdd = CORNERS[corner]
    deck = read_deck(outroot, corner).splitlines()
    assert f".lib cornerMOSlv.lib {model}" in deck
    assert f".temp {temp}" in deck
    assert f".param vdd={vdd}" in deck

    # Check the thresholds and the typed-in estimates
    thresholds = {float(value) for value in re.findall(r"val=([0-9.]+)", "\n".join(deck))}
    assert thresholds == {vdd / 2}
    for group in GROUPS:
        estimate = tcl_value(f"dict get $rowdec6_wl32 delay_ps {corner} {group}")
        assert f"echo figure path_{group}_estimate_ps {estimate}" in deck


def test_devices(outroot, sizes):
    found = subcircuits(read_deck(outroot))
    for lines in found.values():
        assert all(" ng=1" in line and " m=" not in line for line in lines)

    # Check an inverter stage and a NAND3 stage of the low group
    inverter = found[f"inv_{tag(sizes['low'][1])}"]
    assert widths(inverter, "nmos") == pytest.approx([0.30 * sizes["low"][1]], abs=1e-3)
    assert widths(inverter, "pmos") == pytest.approx([0.60 * sizes["low"][1]], abs=1e-3)
    nand3 = found[f"nand3_{tag(sizes['low'][2])}"]
    assert widths(nand3, "nmos") == pytest.approx([0.90 * sizes["low"][2]] * 3, abs=1e-3)
    assert widths(nand3, "pmos") == pytest.approx([0.60 * sizes["low"][2]] * 3, abs=1e-3)


@pytest.mark.parametrize("group", GROUPS)
def test_loads(outroot, sizes, group):
    placed = instances(read_deck(outroot))

    # Count the NAND3 inputs on the literal wire and on the predecoded line
    for wire, count, size in (("literal", 4, sizes[group][2]), ("line", 8, sizes[group][4])):
        pattern = re.compile(f"{group}_{wire}[0-9]+")
        loads = [(nets, cell) for _, nets, cell in placed if any(pattern.fullmatch(net) for net in nets)]
        assert len(loads) == count
        for nets, cell in loads:
            assert cell == f"nand3_{tag(size)}"
            assert nets[:2] == ["vdd", "vdd"] and pattern.fullmatch(nets[2])

    # Check the shaping fan-out and the wordline load
    fanout = round(float(tcl_value(f"lindex [dict get $rowdec6_wl32 {group} effort] 0")))
    for net in (f"{group}_shape_y1", f"{group}_n0"):
        assert sum(nets[0] == net for _, nets, _ in placed) == fanout
    assert (f"x{group}_wl32", [f"{group}_wl", "vdd", "0"], "wl32") in placed
