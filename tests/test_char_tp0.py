"""Unit-delay and ring decks as their generators write them, without simulation."""

import re
import subprocess
from collections import Counter

import pytest

from kit import ROOT

CORNERS = {"tt": ("mos_tt", "27", 1.2), "ss": ("mos_ss", "125", 1.08), "ff": ("mos_ff", "-40", 1.32)}
FANOUTS = [1, 2, 3, 4, 6, 8]


@pytest.fixture(scope="module")
def outroot(tmp_path_factory):
    folder = tmp_path_factory.mktemp("char")
    for generator in ("tp0.tcl", "ring.tcl"):
        print(f"writing the decks of sizing/char/{generator}")
        subprocess.run(["tclsh", str(ROOT / "sizing" / "char" / generator), str(folder)],
                       check=True, capture_output=True, text=True)
    return folder


def gate_loads(deck):
    """Number of inverter inputs on each net."""
    loads = Counter()
    for line in deck.splitlines():
        if line.startswith("x") and line.endswith("emprow_inv_1"):
            loads[line.split()[1]] += 1
    return loads


@pytest.mark.parametrize("bench", ["tp0", "ring"])
@pytest.mark.parametrize("corner", CORNERS)
def test_corner_lines(outroot, bench, corner):
    model, temp, vdd = CORNERS[corner]
    folder = outroot / f"{bench}-{corner}"
    deck = (folder / "deck.sp").read_text().splitlines()
    assert f".lib cornerMOSlv.lib {model}" in deck
    assert f".temp {temp}" in deck
    assert f".param vdd={vdd}" in deck
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()

    # Check that every threshold sits at half of this corner's supply
    thresholds = {float(value) for value in re.findall(r"val=([0-9.]+)", "\n".join(deck))}
    assert thresholds == {vdd / 2}


def test_tp0_loads(outroot):
    loads = gate_loads((outroot / "tp0-tt" / "deck.sp").read_text())
    for fanout in FANOUTS:
        assert loads[f"f{fanout}_shape_y1"] == fanout
        assert loads[f"f{fanout}_shape_y2"] == fanout
        assert loads[f"f{fanout}_dut_y"] == fanout
        for index in range(1, fanout + 1):
            assert loads[f"f{fanout}_fan{index}_y"] == fanout
        for stage in (1, 2):
            for side in range(1, fanout):
                assert loads[f"f{fanout}_shape{stage}_side{side}_y"] == fanout


def test_ring_loads(outroot):
    loads = gate_loads((outroot / "ring-tt" / "deck.sp").read_text())
    for tag, expected in (("f1", 1), ("f4", 4)):
        nodes = [net for net in loads if re.fullmatch(f"{tag}_n[0-9]+", net)]
        assert len(nodes) % 2 == 1
        assert all(loads[net] == expected for net in nodes)
