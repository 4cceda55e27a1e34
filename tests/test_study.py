"""Study netlist of the decoder, its prototype decks and the study report."""

import importlib.util
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kit import ROOT, tcl_with

STUDY = ROOT / "study"
SIZES = ROOT / "sizing" / "rowdec6_wl32.tcl"
CONSTANTS = ROOT / "sizing" / "sg13g2.tcl"
BENCHES = ("delay", "glitch", "droop", "droop_rail")

spec = importlib.util.spec_from_file_location("report", STUDY / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def run_tcl(code, folder):
    """Run Tcl code with the study netlist procs loaded."""
    return tcl_with([STUDY / "decoder.tcl", SIZES], code, folder)


def tcl(code, folder):
    done = run_tcl(code, folder)
    assert done.returncode == 0, done.stderr
    return done.stdout


def write_runs(folder, *options):
    done = subprocess.run(["tclsh", str(STUDY / "write.tcl"), str(SIZES), str(CONSTANTS), str(folder),
                           *options], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout


def run_folder(folder):
    return subprocess.run(["bash", str(STUDY / "run.sh"), str(folder)], capture_output=True, text=True)


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    return tcl("puts [join [study::core $rowdec6_wl32] \\n]", tmp_path_factory.mktemp("core")).splitlines()


@pytest.fixture(scope="module")
def drawn_core(tmp_path_factory):
    return tcl("puts [join [study::core $rowdec6_wl32 drawn] \\n]", tmp_path_factory.mktemp("drawn")).splitlines()


# Track order and gates
def test_line_order_keeps_one_bit_swaps_apart(tmp_path):
    order = [int(value) for value in tcl("puts $study::line_order", tmp_path).split()]
    print(f"line order {order}")
    assert sorted(order) == list(range(8))
    for left, right in zip(order, order[1:]):
        assert bin(left ^ right).count("1") != 1, f"lines {left} and {right} differ in one bit"


def test_nand_widths_follow_the_skew(tmp_path):
    lines = tcl("puts [join [study::gate_subckt nand3 2 0.6] \\n]", tmp_path).splitlines()
    assert lines[0] == ".subckt nand3_2_k0p6 a b c y vdd vss"
    assert all("w=1.800u" in line for line in lines if line.startswith("XN"))
    assert all("w=0.720u" in line for line in lines if line.startswith("XP"))
    assert len([line for line in lines if line.startswith("XN")]) == 3


def test_nand_stack_runs_from_vss_to_the_output(tmp_path):
    lines = tcl("puts [join [study::gate_subckt nand3 1 1] \\n]", tmp_path).splitlines()
    stack = [line.split()[1:4] for line in lines if line.startswith("XN")]
    assert stack == [["n1", "a", "vss"], ["n2", "b", "n1"], ["y", "c", "n2"]]


def test_unknown_gate_is_refused(tmp_path):
    done = run_tcl("study::gate_subckt nor2 1 1", tmp_path)
    assert done.returncode != 0 and 'unknown gate "nor2"' in done.stderr


# Rows and predecoders
def test_each_row_takes_its_lines(core):
    rows = {int(match.group(1)): line.split() for line in core
            if (match := re.match(r"^xrow(\d+) ", line))}
    assert sorted(rows) == list(range(64))
    for row, fields in rows.items():
        pair = row // 2
        assert fields[1:4] == [f"en_line_{pair}", f"high{row // 8}_{pair}", f"low{row % 8}_{pair}"], row
        assert fields[4] == f"row{row}_b"


def test_five_stage_literal_is_driven_by_the_complement_pin(core):
    drivers = {line.split()[0]: line.split() for line in core if line.startswith("xdrive_")}
    assert len(drivers) == 12
    assert drivers["xdrive_a0"][1:3] == ["ab0", "lit_a0"]
    assert drivers["xdrive_ab5"][1:3] == ["a5", "lit_ab5"]


def test_predecode_gates_take_matching_literals(core):
    for line in core:
        match = re.match(r"^xpredecode_(low|high)(\d) ", line)
        if not match:
            continue
        offset = 0 if match.group(1) == "low" else 3
        number = int(match.group(2))
        literals = [re.sub(r"_\d$", "", field)[4:] for field in line.split()[1:4]]
        expected = [("a" if (number >> bit) & 1 else "ab") + str(bit + offset) for bit in range(3)]
        assert literals == expected, line


def test_every_literal_feeds_four_gates(core):
    taps = {}
    for line in core:
        if line.startswith("xpredecode_"):
            for field in line.split()[1:4]:
                taps.setdefault(re.sub(r"_\d$", "", field), []).append(field)
    assert len(taps) == 12
    for literal, fields in taps.items():
        assert sorted(fields) == [f"{literal}_{tap}" for tap in range(1, 5)], literal


# Layout's form
def layout_plan(folder):
    """Gates of the predecoder and en buffer plans in tcl/emprow, by group and the net that each
    drives, with the size of one copy and the count of copies."""
    text = tcl("""
foreach group {low high} {
    foreach row [emprow::predec_rows test $group $rowdec6_wl32] {
        foreach gate $row {
            if {$gate ne ""} {
                lassign $gate kind size skew inputs output copies
                puts "$group $output $kind $size $copies"
            }
        }
    }
}
foreach row [emprow::enbuf_rows test $rowdec6_wl32] {
    foreach gate $row {
        lassign $gate kind size skew inputs output copies
        puts "en $output $kind $size $copies"
    }
}""", folder)
    plan = {}
    for line in text.splitlines():
        group, output, kind, size, copies = line.split()
        assert (group, output) not in plan, f"{group} drives {output} twice"
        plan[group, output] = {"kind": kind, "size": float(size), "copies": int(copies)}
    return plan


def stage_sizes(key):
    """Whole stage sizes of sizing/rowdec6_wl32.tcl under a key such as low size."""
    return [float(word) for word in report.read_tcl_dict(SIZES, "rowdec6_wl32")[key].split()]


def size_tag(size):
    return f"{size:.3f}".rstrip("0").rstrip(".").replace(".", "p")


def copy_names(name, copies):
    """Instances of a gate drawn as copies, the name alone for a single one."""
    return [name] if copies == 1 else [f"{name}_{copy}" for copy in range(copies)]


def whole(gate, size):
    """The copies of a gate make up the whole stage, within the rounding of each copy to 1/1000."""
    return gate["copies"] * gate["size"] == pytest.approx(size, abs=gate["copies"] * 5e-4)


def test_drawn_predecode_gates_take_matching_literals(drawn_core):
    found = 0
    for line in drawn_core:
        if not line.startswith("xpredecode_"):
            continue
        match = re.match(r"^xpredecode_(low|high)(\d) ", line)
        assert match, f"not one gate of a line: {line}"
        found += 1
        offset = 0 if match.group(1) == "low" else 3
        number = int(match.group(2))
        literals = [re.sub(r"_\d$", "", field)[4:] for field in line.split()[1:4]]
        expected = [("a" if (number >> bit) & 1 else "ab") + str(bit + offset) for bit in range(3)]
        assert literals == expected, line
        assert line.split()[4] == f"{match.group(1)}{number}_b", line
    assert found == 2 * 8


def test_drawn_literal_feeds_four_lines_on_a_tap_each(drawn_core):
    taps = {}
    for line in drawn_core:
        match = re.match(r"^xpredecode_(\w+) ", line)
        if match:
            for field in line.split()[1:4]:
                taps.setdefault(re.sub(r"_\d$", "", field), {}).setdefault(field, []).append(match.group(1))
    assert len(taps) == 12
    for literal, lines in taps.items():
        assert sorted(lines) == [f"{literal}_{tap}" for tap in range(1, 5)], literal
        assert all(len(names) == 1 for names in lines.values()), f"{literal}: {lines}"


def test_drawn_form_keeps_the_wires_and_taps_of_the_plain_form(core, drawn_core):
    def wires(lines):
        return sorted(line for line in lines if line[:1] in "RC")

    def taps(lines):
        return {fields[0]: fields[1:4] for fields in (line.split() for line in lines)
                if fields and fields[0].startswith("xpredecode_")}
    print(f"{len(wires(core))} wire elements, {len(taps(core))} predecode gates")
    assert wires(drawn_core) == wires(core)
    assert taps(drawn_core) == taps(core)


def test_predecoders_are_placed_as_the_layout_copies(drawn_core, tmp_path):
    plan = layout_plan(tmp_path)
    skew = size_tag(float(report.read_tcl_dict(SIZES, "rowdec6_wl32")["skew"]))
    instances = {fields[0]: fields for fields in (text.split() for text in drawn_core)
                 if fields and fields[0].startswith(("xdrive_", "xpredecode_", "xline_"))}
    for group, prefix, offset in (("low", "l", 0), ("high", "h", 3)):
        literal, predecode, driver = stage_sizes(f"{group} size")[:3]

        # Literal drivers, each from the complement pin
        for bit in range(offset, offset + 3):
            for sense, pin, name in (("t", f"ab{bit}", f"a{bit}"), ("c", f"a{bit}", f"ab{bit}")):
                gate = plan[group, f"{sense}{bit}"]
                assert gate["kind"] == "inv" and whole(gate, literal), gate
                for instance in copy_names(f"xdrive_{name}", gate["copies"]):
                    assert instances.pop(instance)[1:] == [pin, f"lit_{name}", "vdd_int", "vss",
                                                           f"inv_{size_tag(gate['size'])}"], instance

        # One predecode gate and the line driver's copies on each line
        for number in range(8):
            line = f"{group}{number}"
            gate = plan[group, f"{prefix}{number}_b"]
            copies = plan[group, f"{prefix}{number}"]
            print(f"{line}: NAND3 of {gate['size']} in {gate['copies']}, "
                  f"line driver of {copies['size']} in {copies['copies']}")
            assert gate["kind"] == "nand3" and gate["copies"] == 1 and whole(gate, predecode), gate
            assert instances.pop(f"xpredecode_{line}")[4:] == [
                f"{line}_b", "vdd_int", "vss", f"nand3_{size_tag(gate['size'])}_k{skew}"]
            assert copies["kind"] == "inv" and whole(copies, driver), copies
            for instance in copy_names(f"xline_{line}", copies["copies"]):
                assert instances.pop(instance)[1:] == [f"{line}_b", line, "vdd_int", "vss",
                                                       f"inv_{size_tag(copies['size'])}"], instance
    assert not instances, sorted(instances)
    assert plan["low", "l0"]["copies"] > 1, "the low group's line driver is drawn as copies"


def test_en_buffer_is_placed_as_the_layout_stages(drawn_core, tmp_path):
    plan = layout_plan(tmp_path)
    stages = {fields[0]: fields for fields in (text.split() for text in drawn_core)
              if fields and fields[0].startswith("xen_")}
    print(f"en buffer: {sorted(stages)}")
    for number, (net, output, size) in enumerate(zip(("en", "en_b"), ("en_b", "en_line"), stage_sizes("en size")), 1):
        gate = plan["en", output]
        assert gate["kind"] == "inv" and whole(gate, size), gate
        for instance in copy_names(f"xen_stage{number}", gate["copies"]):
            assert stages.pop(instance)[1:] == [net, output, "vdd_int", "vss", f"inv_{size_tag(gate['size'])}"]
    assert not stages, sorted(stages)
    assert plan["en", "en_line"]["copies"] > 1, "the en buffer's second stage is drawn as copies"


def test_drawn_gates_take_the_widths_of_their_drawn_cells(drawn_core):
    def devices(name):
        start = drawn_core.index(next(line for line in drawn_core if line.startswith(f".subckt {name} ")))
        end = drawn_core.index(".ends", start)
        return [line.split() for line in drawn_core[start + 1:end]]
    # The low group's NAND3 of 3.590 at skew 1.6, a copy of its line driver of 12.284 and of the
    # en buffer's second stage of 42.546, each in two fingers
    assert {fields[-3] for fields in devices("nand3_3p59_k1p6") if fields[0].startswith("XN")} == {"w=3.230u"}
    assert {fields[-3] for fields in devices("nand3_3p59_k1p6") if fields[0].startswith("XP")} == {"w=3.445u"}
    assert [fields[-3:] for fields in devices("inv_4p095")] == [["w=1.230u", "l=0.13u", "ng=2"],
                                                                ["w=2.460u", "l=0.13u", "ng=2"]]
    assert [fields[-3:] for fields in devices("inv_8p509")] == [["w=2.550u", "l=0.13u", "ng=2"],
                                                                ["w=5.110u", "l=0.13u", "ng=2"]]


def test_plain_form_keeps_one_gate_of_each_size(core):
    names = [line.split()[0] for line in core if line.startswith("x")]
    assert [name for name in names if name.startswith("xpredecode_")] == \
        [f"xpredecode_{group}{line}" for group in ("low", "high") for line in range(8)]
    assert [name for name in names if name.startswith("xen_")] == ["xen_stage1", "xen_stage2"]


def sized(folder, *options):
    """Sizes of sizing/rowdec6.tcl for one topology, written into folder."""
    sizes = folder / "sizes.tcl"
    done = subprocess.run(["tclsh", str(ROOT / "sizing" / "rowdec6.tcl"), str(CONSTANTS), str(sizes), *options],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return sizes


def test_drawn_form_refuses_a_topology_without_a_layout(tmp_path):
    sizes = sized(tmp_path, "-first", "8", "-buffer", "1", "-skew", "1.6", "-row_skew", "1.0", "-space", "0.63")
    done = tcl_with([STUDY / "decoder.tcl", sizes], "puts [join [study::core $rowdec6_wl32 drawn] \\n]", tmp_path)
    print(done.stderr.strip())
    assert done.returncode != 0 and "the drawn form needs the layout's five stages" in done.stderr


def test_unknown_form_is_refused(tmp_path):
    done = tcl_with([STUDY / "decoder.tcl", SIZES], "puts [join [study::core $rowdec6_wl32 nofold] \\n]", tmp_path)
    assert done.returncode != 0 and 'unknown form "nofold"' in done.stderr


def test_low_lines_span_the_column_and_high_lines_their_rows(core):
    def extent(name):
        pairs = [int(match.group(1)) for line in core
                 if (match := re.match(rf"^C{name}_(\d+) ", line))]
        return min(pairs), max(pairs)
    assert extent("low0") == (0, 28)
    assert extent("low7") == (3, 31)
    assert extent("high0") == (0, 15)
    assert extent("high3") == (12, 15)
    assert extent("high4") == (16, 19)
    assert extent("en_line") == (0, 31)


# Function of the whole netlist at TT
FUNCTION_BODY = """\
* emprow decoder function
{sources}
Ven en 0 {{vdd}}
Vsupply vdd_block 0 {{vdd}}
Vbitline bitline 0 {{vdd}}
{loads}
xdut {pins} en {wordlines} vdd_block 0 rowdec6
.control
op
{prints}
.endc
"""


@pytest.mark.parametrize("address", [0, 37, 63])
def test_decoder_selects_exactly_one_row(tmp_path, address):
    print(f"writing the TT netlist, unfiltered, for address {address}")
    write_runs(tmp_path, "-corners", "tt", "-benches", "delay", "-filter", "none")
    folder = tmp_path / "delay-tt"
    deck = (folder / "deck.sp").read_text()
    head = deck[:deck.index("* emprow prototype")]
    pins = [f"{prefix}{bit}" for prefix in ("a", "ab") for bit in range(6)]
    sources = []
    for bit in range(6):
        high = (address >> bit) & 1
        sources.append(f"Va{bit} a{bit} 0 {{{'vdd' if high else '0'}}}")
        sources.append(f"Vab{bit} ab{bit} 0 {{{'0' if high else 'vdd'}}}")
    metal = "sheet_res={m2_rsh} area_cap={m2_area} edge_cap={m2_edge}"
    loads = [f"xload{row} wl{row} bitline 0 wl32_lumped {metal}" for row in range(64)]
    prints = [f"echo figure wl{row} $&v(wl{row})" for row in range(64)]
    body = FUNCTION_BODY.format(sources="\n".join(sources), loads="\n".join(loads), pins=" ".join(pins),
                                wordlines=" ".join(f"wl{row}" for row in range(64)),
                                prints="\n".join(prints))
    (folder / "deck.sp").write_text(head + body + ".end\n")
    done = subprocess.run(["bash", str(ROOT / "sizing" / "char" / "run.sh"), str(folder)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    levels = {int(name[2:]): float(value) for name, value in
              (line.split() for line in (folder / "figures.txt").read_text().splitlines())}
    assert len(levels) == 64
    for row, level in levels.items():
        if row == address:
            assert level > 0.9 * 1.2, f"wl{row} is {level} V"
        else:
            assert level < 0.1 * 1.2, f"wl{row} is {level} V"


# Committed prototype decks
def test_prototype_decks_equal_what_decks_tcl_writes(tmp_path):
    subprocess.run(["tclsh", str(STUDY / "decks.tcl"), str(tmp_path)], check=True, capture_output=True)
    for bench in BENCHES:
        assert (tmp_path / f"{bench}.sp").read_text() == (ROOT / "benches" / "study" / f"{bench}.sp").read_text()


def test_missing_prototype_deck_fails(tmp_path):
    done = subprocess.run(["tclsh", str(STUDY / "write.tcl"), str(SIZES), str(CONSTANTS), str(tmp_path),
                           "-corners", "tt", "-benches", "delay", "-decks", str(tmp_path / "none")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "is missing" in done.stderr


EXPECTED = {
    "delay": report.DELAY,
    "glitch": report.GLITCH,
    "droop": report.DROOP + ("increase_200", "increase_1000", "increase_1800", "increase_2000"),
    "droop_rail": report.DROOP,
}


@pytest.fixture(scope="module")
def prototype_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("study")
    print("writing the committed prototype decks at TT, and the delay deck at SS and FF, with the chosen kit filter")
    kit = ("-filter", "kit", "-c", "100p", "-r", "80", "-decks", str(ROOT / "benches" / "study"))
    write_runs(folder, "-corners", "tt", *kit)
    write_runs(folder, "-corners", "ss ff", "-benches", "delay", *kit)
    runs = [f"{bench}-tt" for bench in BENCHES] + ["delay-ss", "delay-ff"]
    workers = max(1, len(os.sched_getaffinity(0)))
    print(f"running {len(runs)} decks, {workers} at a time")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(runs, pool.map(run_folder, [folder / run for run in runs])))
    return folder, results


@pytest.mark.parametrize("bench", BENCHES)
def test_prototype_deck_prints_its_figures_at_tt(prototype_runs, bench):
    folder, results = prototype_runs
    done = results[f"{bench}-tt"]
    assert done.returncode == 0, done.stderr
    figures = report.read_figures(folder / f"{bench}-tt", EXPECTED[bench])
    print(f"{bench}: {figures}")
    if bench == "delay":
        assert 200 < figures["delay_ps"] < 600
        assert figures["delay_ps"] == max(figures["delay_rise_ps"], figures["delay_fall_ps"])
    elif bench == "glitch":
        assert 0 <= figures["glitch_pct"] < 100
    else:
        assert -20 < figures["delay_increase_pct"] < 50


@pytest.mark.parametrize("corner", report.CORNERS)
def test_supply_figures_match_their_hand_values(prototype_runs, corner):
    folder, results = prototype_runs
    done = results[f"delay-{corner}"]
    assert done.returncode == 0, done.stderr
    figures = report.read_figures(folder / f"delay-{corner}", report.DELAY)
    devices = report.read_devices(STUDY / "filter_devices.tcl")
    capacitance, resistance = report.kit_filter_values(folder / "rowdec6.spice", devices, corner)
    period = report.period_ps(folder / f"delay-{corner}")
    print(f"{corner}: C = {capacitance * 1e12:.1f} pF, R = {resistance:.1f} ohm, period {period:.0f} ps, "
          f"sag {figures['sag_mv']:.2f} mV, resting drop {figures['rest_drop_mv']:.2f} mV")
    checked = report.supply_against_hand(figures, capacitance, resistance, period)
    print(f"{corner}: Q/C {checked['sag_hand_mv']:.2f} mV ({checked['sag']:.3f}), "
          f"Q x f x R {checked['rest_hand_mv']:.2f} mV ({checked['rest']:.3f})")


# Supply figures against their hand values
SUPPLY = {"sag_mv": 5.0, "rest_drop_mv": 8.0, "access_charge_pc": 0.6}


def supply_case(sag_ratio=0.85, rest_ratio=0.8):
    """Figures whose sag and resting drop are the given shares of Q/C = 6 mV and Q x f x R = 9.6 mV."""
    return dict(SUPPLY, sag_mv=6.0 * sag_ratio, rest_drop_mv=9.6 * rest_ratio)


def test_supply_hand_values():
    checked = report.supply_against_hand(supply_case(), 100e-12, 80, 5000)
    assert checked["sag_hand_mv"] == pytest.approx(6.0)
    assert checked["rest_hand_mv"] == pytest.approx(9.6)
    assert checked["sag"] == pytest.approx(0.85) and checked["rest"] == pytest.approx(0.8)


@pytest.mark.parametrize("sag, rest, holds", [
    (report.SAG_BOUNDS[0] + 1e-4, 0.8, True), (report.SAG_BOUNDS[0] - 1e-4, 0.8, False),
    (report.SAG_BOUNDS[1] - 1e-4, 0.8, True), (report.SAG_BOUNDS[1] + 1e-4, 0.8, False),
    (0.85, report.REST_BOUNDS[0] + 1e-4, True), (0.85, report.REST_BOUNDS[0] - 1e-4, False),
    (0.85, report.REST_BOUNDS[1] - 1e-4, True), (0.85, report.REST_BOUNDS[1] + 1e-4, False),
    (0.85 / 2, 0.8, False), (0.85 * 2, 0.8, False), (0.85, 0.8 / 2, False), (0.85, 0.8 * 2, False),
])
def test_supply_bounds_just_past_each_side(sag, rest, holds):
    print(f"sag at {sag} of Q/C, resting drop at {rest} of Q x f x R")
    if holds:
        report.supply_against_hand(supply_case(sag, rest), 100e-12, 80, 5000)
    else:
        with pytest.raises(report.StudyError, match="of its hand value"):
            report.supply_against_hand(supply_case(sag, rest), 100e-12, 80, 5000)


def test_supply_check_refuses_a_missing_figure():
    with pytest.raises(report.StudyError, match="figure access_charge_pc is missing"):
        report.supply_against_hand({"sag_mv": 5.0, "rest_drop_mv": 8.0}, 100e-12, 80, 5000)


def test_kit_filter_values_follow_the_corner(tmp_path):
    netlist = tmp_path / "rowdec6.spice"
    netlist.write_text("Xresistor vdd vdd_int vss rppd w=10u l=2.000u b=0\n"
                       "Xpmos_cap vdd_int vss vdd_int vdd_int sg13_lv_pmos w=10u l=5u ng=1 m=100\n"
                       "Xmim1 vdd_int vss cap_cmim w=50.00u l=50.00u\n")
    devices = {"ss": {"pmos_cap_vdd_ff_per_um2": 12.0, "mim_cap_ff_per_um2": 1.5, "rppd_ohm": 3070.0}}
    capacitance, resistance = report.kit_filter_values(netlist, devices, "ss")
    assert capacitance == pytest.approx((100 * 50 * 12.0 + 2500 * 1.5) * 1e-15)
    assert resistance == pytest.approx(7 + 300 * 0.2)


def test_kit_filter_values_need_the_devices(tmp_path):
    netlist = tmp_path / "rowdec6.spice"
    netlist.write_text(".subckt filter vdd vdd_int vss\nRfilter vdd vdd_int {filter_r}\n.ends\n")
    with pytest.raises(report.StudyError, match="no kit filter"):
        report.kit_filter_values(netlist, {}, "tt")


# Run script
def test_run_fails_on_a_failed_measure(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "deck.sp").write_text("* failed measure\nV1 a 0 1\nR1 a 0 1k\n.tran 1n 10n 0 1n\n"
                                    ".meas tran never when v(a)=5\n.end\n")
    done = run_folder(folder)
    assert done.returncode != 0 and "failed measure" in done.stderr


@pytest.mark.parametrize("line", [".tran 1n 10n", "tran 1n 10n 0", ".TRAN 1n 10n"])
def test_run_refuses_a_transient_without_a_maximum_step(tmp_path, line):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "deck.sp").write_text(f"* unbounded\nV1 a 0 1\nR1 a 0 1k\n{line}\n"
                                    ".meas tran level find v(a) at=5n\n.end\n")
    done = run_folder(folder)
    assert done.returncode != 0 and "without a maximum step" in done.stderr
    assert not (folder / "ngspice.log").exists()


def test_run_fails_when_nothing_is_printed(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "deck.sp").write_text("* nothing\nV1 a 0 1\nR1 a 0 1k\n.tran 1n 10n 0 1n\n.print tran v(a)\n.end\n")
    done = run_folder(folder)
    assert done.returncode != 0 and "printed no figures" in done.stderr


def test_run_keeps_measured_values(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "deck.sp").write_text("* one figure\nV1 a 0 1\nR1 a 0 1k\n.tran 1n 10n 0 1n\n"
                                    ".meas tran level find v(a) at=5n\n.meas tran half_mv param='level*500'\n.end\n")
    done = run_folder(folder)
    assert done.returncode == 0, done.stderr
    assert report.read_figures(folder, ("level", "half_mv"))["half_mv"] == pytest.approx(500)


# Report
def test_report_refuses_a_missing_figure(tmp_path):
    (tmp_path / "figures.txt").write_text("delay_ps 400\n")
    with pytest.raises(report.StudyError, match="figure wl_rise_ps is missing"):
        report.read_figures(tmp_path, ("delay_ps", "wl_rise_ps"))


def test_report_refuses_a_garbled_line(tmp_path):
    (tmp_path / "figures.txt").write_text("delay_ps 4x0\n")
    with pytest.raises(report.StudyError, match="cannot read"):
        report.read_figures(tmp_path, ("delay_ps",))


def test_report_refuses_a_figure_printed_twice(tmp_path):
    (tmp_path / "figures.txt").write_text("delay_ps 400\ndelay_ps 410\n")
    with pytest.raises(report.StudyError, match=":2: delay_ps is printed twice"):
        report.read_figures(tmp_path, ("delay_ps",))


def test_time_table_refuses_a_missing_corner(tmp_path):
    for corner in ("tt", "ss"):
        run = tmp_path / "filter" / "none" / f"delay-{corner}"
        run.mkdir(parents=True)
        (run / "seconds.txt").write_text("80.0\n")
    with pytest.raises(report.StudyError, match="bench delay has no timed run at ff"):
        report.time_table(tmp_path)


@pytest.mark.parametrize("times", [(90, 50, 70), (50, 90, 70), (50, 70, 90)])
def test_time_table_keeps_the_longest_run(tmp_path, times):
    for name, seconds in zip("abc", times):
        for corner in report.CORNERS:
            run = tmp_path / name / f"delay-{corner}"
            run.mkdir(parents=True)
            (run / "seconds.txt").write_text(f"{seconds}\n")
    assert "| delay | 90 | 90 | 90 | 9 |" in report.time_table(tmp_path)


def filter_runs(folder, figures, droop_pct, deck):
    """Write the delay and droop runs of one filter at every corner."""
    droop = {"delay_increase_pct": droop_pct, "vdd_int_min_v": 1.0}
    for corner in report.CORNERS:
        for bench, names in (("delay", figures), ("droop", droop)):
            run = folder / f"{bench}-{corner}"
            run.mkdir(parents=True)
            (run / "figures.txt").write_text("".join(f"{name} {value}\n" for name, value in names.items()))
            (run / "deck.sp").write_text(deck)


def test_unfiltered_row_takes_the_period_of_its_run(tmp_path):
    folder = tmp_path / "filter" / "none"
    figures = {"delay_ps": 450, "delay_rise_ps": 450, "delay_fall_ps": 400, "wl_rise_ps": 130,
               "wl_fall_ps": 110, "vdd_int_before": 1.2, "rest_drop_mv": 0, "sag_mv": 0,
               "access_charge_pc": 0.6, "vdd_int_min_v": 1.19}
    filter_runs(folder, figures, 30, "* 16 accesses alternating addresses 0 and 63 every 10000 ps\n")
    (folder / "rowdec6.spice").write_text(".subckt filter vdd vdd_int vss\nRfilter vdd vdd_int 1m\n.ends\n")
    devices = {"tt": {"pmos_cap_vdd_ff_per_um2": 12.5, "mim_cap_ff_per_um2": 1.5, "pmos_leak_na_per_um2": 0.08}}
    row = [line for line in report.filter_table(tmp_path, devices) if line.startswith("| none ")]
    assert len(row) == 1 and row[0].startswith("| none | none | 0 | 0 | 100 |"), row


def test_report_refuses_a_missing_run(tmp_path):
    with pytest.raises(report.StudyError, match="did not finish"):
        report.read_figures(tmp_path / "absent", ("delay_ps",))


@pytest.mark.parametrize("values, expected", [
    ({"tt": 5.0, "ss": 7.5, "ff": 6.0}, ("ss", 7.5)),
    ({"tt": 7.5, "ss": 5.0, "ff": 6.0}, ("tt", 7.5)),
    ({"tt": 5.0, "ss": 6.0, "ff": 7.5}, ("ff", 7.5)),
])
def test_worst_droop_is_the_largest_in_any_order(values, expected):
    assert report.worst(values) == expected


def test_hand_values_of_a_filter(tmp_path):
    folder = tmp_path / "c100_r80"
    figures = {"delay_ps": 450, "delay_rise_ps": 450, "delay_fall_ps": 400, "wl_rise_ps": 130,
               "wl_fall_ps": 110, "vdd_int_before": 1.07, "rest_drop_mv": 9, "sag_mv": 5.5,
               "access_charge_pc": 0.6, "vdd_int_min_v": 1.06}
    filter_runs(folder, figures, 6, "* 16 accesses alternating addresses 0 and 63 every 5000 ps\n"
                                    ".param filter_r=80\n.param filter_c=100p\n")
    (folder / "rowdec6.spice").write_text(".subckt filter vdd vdd_int vss\nRfilter vdd vdd_int {filter_r}\n"
                                          "Cfilter vdd_int vss {filter_c}\n.ends\n")
    devices = {"tt": {"pmos_cap_vdd_ff_per_um2": 12.5, "mim_cap_ff_per_um2": 1.5, "pmos_leak_na_per_um2": 0.08}}
    row = report.filter_row(folder, devices)
    assert row["sag_hand_mv"] == pytest.approx(6.0)
    assert row["rest_hand_mv"] == pytest.approx(0.6e-12 * 200e6 * 80 * 1e3)
    assert row["area"] == pytest.approx(50 * 143)
    assert row["leakage"] == pytest.approx(50 * 143 * 0.08)


@pytest.mark.parametrize("bare", [(), ("ss",), ("tt", "ff")])
def test_rail_runs_without_the_series_resistor_are_marked(tmp_path, bare):
    folders = []
    for corner in report.CORNERS:
        folder = tmp_path / f"droop_rail-{corner}"
        folder.mkdir()
        resistor = "" if corner in bare else "Rdrivers drivers_source vdd_drivers 10m\n"
        (folder / "deck.sp").write_text(f"* droop_rail\nVdrivers drivers_source 0 {{vdd}}\n{resistor}")
        folders.append(folder)
    assert report.rail_note(folders) == (" (no series R)" if bare else "")


def quiet_runs(root, increases):
    folder = root / "check" / "no_aggressor"
    for bench in ("droop", "droop_rail"):
        for corner in report.CORNERS:
            run = folder / f"{bench}-{corner}"
            run.mkdir(parents=True)
            value = increases.get((bench, corner), 0.01)
            (run / "figures.txt").write_text(f"delay_increase_pct {value}\nvdd_int_min_v 1.1\n")


@pytest.mark.parametrize("value, holds", [(0.0999, True), (-0.0999, True), (0.1001, False), (-0.1001, False)])
def test_droop_without_aggressor_must_vanish(tmp_path, value, holds):
    quiet_runs(tmp_path, {("droop_rail", "ss"): value})
    if holds:
        lines = report.quiet_table(tmp_path)
        row = next(line for line in lines if line.startswith("| `droop_rail` |"))
        print(row)
        assert row.count("|") == 5, "one cell for each corner"
        assert row.split("|")[3].strip() == f"{value:.3f}", "the SS cell holds the SS run's figure"
    else:
        with pytest.raises(report.StudyError, match="droop_rail at ss without the aggressor"):
            report.quiet_table(tmp_path)


def test_droop_without_aggressor_needs_every_run(tmp_path):
    quiet_runs(tmp_path, {})
    (tmp_path / "check" / "no_aggressor" / "droop-ff" / "figures.txt").unlink()
    with pytest.raises(report.StudyError, match="did not finish"):
        report.quiet_table(tmp_path)


def test_committed_deck_refuses_another_aggressor(tmp_path):
    done = subprocess.run(["tclsh", str(STUDY / "write.tcl"), str(SIZES), str(CONSTANTS), str(tmp_path),
                           "-corners", "tt", "-benches", "droop", "-aggressor", "0",
                           "-decks", str(ROOT / "benches" / "study")], capture_output=True, text=True)
    assert done.returncode != 0 and "cannot take -aggressor 0" in done.stderr


def test_aggressor_at_zero_reaches_the_deck(tmp_path):
    write_runs(tmp_path, "-corners", "tt", "-benches", "droop", "-aggressor", "0")
    deck = (tmp_path / "droop-tt" / "deck.sp").read_text()
    source = next(line for line in deck.splitlines() if line.startswith("Iaggressor"))
    print(source[:120])
    assert "120m" not in source and "0m" in source


def test_aggressor_of_one_write_does_not_reach_the_next(tmp_path):
    script = tmp_path / "script.tcl"
    script.write_text(f"source {STUDY / 'write.tcl'}\n"
                      f"study::write {SIZES} {CONSTANTS} {tmp_path / 'quiet'} {{-corners tt -benches droop -aggressor 0}}\n"
                      f"study::write {SIZES} {CONSTANTS} {tmp_path / 'loud'} {{-corners tt -benches droop}}\n")
    done = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for name, current in (("quiet", "0m"), ("loud", "120m")):
        deck = (tmp_path / name / "droop-tt" / "deck.sp").read_text()
        source = next(line for line in deck.splitlines() if line.startswith("Iaggressor"))
        print(f"{name}: {source[:100]}")
        assert f" {current} " in source


def test_filter_without_its_netlist_fails(tmp_path):
    folder = tmp_path / "c100_r80"
    for corner in report.CORNERS:
        for bench in ("delay", "droop"):
            run = folder / f"{bench}-{corner}"
            run.mkdir(parents=True)
            names = report.DELAY if bench == "delay" else report.DROOP
            (run / "figures.txt").write_text("".join(f"{name} 1\n" for name in names))
    with pytest.raises(report.StudyError, match="rowdec6.spice is missing"):
        report.filter_row(folder, {})


def test_devices_file_needs_every_corner(tmp_path):
    path = tmp_path / "devices.tcl"
    path.write_text("dict set devices tt pmos_cap_vdd_ff_per_um2 12\n")
    with pytest.raises(report.StudyError, match="is missing"):
        report.read_devices(path)


# Sizing options of a topology
@pytest.mark.parametrize("options, message", [
    (["-colour", "red"], "unknown option -colour"),
    (["-buffer", "2"], "-buffer must be 0 or 1"),
    (["-row", "nor2"], "-row must be nand3 or nand2"),
    (["-skew", "0"], "-skew must be a positive number"),
    (["-first"], "usage"),
])
def test_rowdec6_refuses_a_bad_option(tmp_path, options, message):
    done = subprocess.run(["tclsh", str(ROOT / "sizing" / "rowdec6.tcl"), str(CONSTANTS),
                           str(tmp_path / "sizes.tcl"), *options], capture_output=True, text=True)
    assert done.returncode == 2 and message in done.stderr, done.stderr
    assert not (tmp_path / "sizes.tcl").exists()


def test_rowdec6_records_the_topology(tmp_path):
    sizes = sized(tmp_path, "-first", "4", "-buffer", "1", "-skew", "1.1", "-row_skew", "0.9", "-space", "0.3")
    values = report.read_tcl_dict(sizes, "rowdec6_wl32")
    assert values["first_stage"] == "4" and values["buffer"] == "1"
    assert values["skew"] == "1.1" and values["row_skew"] == "0.9" and values["track_space_um"] == "0.3"
    assert values["gates"] == "inv inv nand3 inv nand3 inv"
    assert len(values["low size"].split()) == 6


def test_constants_with_padded_columns_are_read(tmp_path):
    path = tmp_path / "constants.tcl"
    path.write_text("dict set sg13g2 ff cinv_ff                1.889      ;# input capacitance\n"
                    "dict set sg13g2 ff tp0_ps 9.771\n")
    values = report.read_tcl_dict(path, "sg13g2")
    assert values == {"ff cinv_ff": "1.889", "ff tp0_ps": "9.771"}
