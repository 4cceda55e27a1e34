"""Predecoder testbench measurements, on the schematic netlists at TT."""

import importlib.util
import math
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from kit import ROOT, printed_figures, run_magic
from test_cell_bench import run_deck, simulation_netlist
from test_pin_compare import pin_compare
from test_rows_bench import xschem

spec = importlib.util.spec_from_file_location("report", ROOT / "study" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

GROUPS = {"low": {"bits": (0, 1, 2), "prefix": "l", "row_input": "c"},
          "high": {"bits": (3, 4, 5), "prefix": "h", "row_input": "b"}}
BLOCKS = {group: f"emprow_predec3_{group}" for group in GROUPS}
ENBUF = "emprow_enbuf"
BENCH = ROOT / "benches" / "predec.sp"
SIZES = ROOT / "sizing" / "rowdec6_wl32.tcl"
CONSTANTS = ROOT / "sizing" / "sg13g2.tcl"
TITLE = "emprow predecoder testbench"
VIEWS = [f"{block}{suffix}" for block in [*BLOCKS.values(), ENBUF] for suffix in (".sch", "_ring.sch", ".sym")] \
    + ["predec_tb.sch"]
VDD = 1.2

LEVELS = {f"{group}_{name}": bound for group in GROUPS
          for name, bound in (("selected_pct", ("min", 90.0)), ("unselected_pct", ("max", 10.0)))}
PINS = {"low_pin_ff": ("max", 16.0), "high_pin_ff": ("max", 16.0), "pin_ff": ("max", 16.0)}
EN_LEVELS = {"en_high_pct": ("min", 90.0), "en_low_pct": ("max", 10.0)}
LIMITS = {**LEVELS, **PINS, **EN_LEVELS}
DELAYS = [f"{group}_{edge}_ps" for group in [*GROUPS, "en"] for edge in ("rise", "fall")]
FIGURES = [*LIMITS, *DELAYS, "skew_glitch_pct"]

# Agreement of the pin with its literal inverter, and of the delays with logical effort
PIN_TOLERANCE = 0.10
DELAY_TOLERANCE = 0.25
RAW_TOLERANCE = 0.02

# The literal inverter of size 8 and the row gate the lines feed
LITERAL_SIZE = 8
ROW_GATE_MEASURED = 2.03
ROWS_PER_LINE = 8
PREDECODE_SKEW = 1.6

# Bench timing, as xschem/predec.tcl sets it
PERIOD = 1e-9
CODES = [0, 1, 2, 3, 4, 5, 6, 7, 0, 1, 0]
TIMED = range(1, 9)
SKEW_VECTOR = 10
PIN_SKEW = 40e-12


def numbers(text):
    """A number, or a list of numbers, or the text when it holds anything else."""
    words = text.split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        return text
    return values[0] if len(values) == 1 else values


def constants():
    """The TT constants of sizing/sg13g2.tcl, by name."""
    values = report.read_tcl_dict(CONSTANTS, "sg13g2")
    return {key[3:]: numbers(value) for key, value in values.items() if key.startswith("tt ")}


def sizes():
    return {key: numbers(value) for key, value in report.read_tcl_dict(SIZES, "rowdec6_wl32").items()}


def wire_um(net):
    words = sizes()["wire_um"].split()
    return dict(zip(words[::2], map(float, words[1::2])))[net]


def line_load_ff(group):
    """Eight row-gate inputs scaled from the characterised NAND3, and the group's wire."""
    figures, stages = constants(), sizes()
    row_gate = stages[f"{group} size"][3]
    gate = figures[f"cnand3_{GROUPS[group]['row_input']}_ff"] * row_gate / ROW_GATE_MEASURED
    return ROWS_PER_LINE * gate + wire_um(group) * figures["m2_track_bus_ff_per_um"]


def en_load_ff():
    """Every row gate's input next to vss, scaled from the characterised NAND3, and the en track."""
    figures, stages = constants(), sizes()
    row_gate = stages["low size"][3]
    return 64 * figures["cnand3_a_ff"] * row_gate / ROW_GATE_MEASURED + wire_um("en") * figures["m2_track_bus_ff_per_um"]


def delay_estimate_ps(group):
    """Logical effort of the three stages at TT: tp0 x (p + Cout / (drive x cinv)) each.

    A NAND3 input is taken as the characterised input scaled by its gate width,
    size / 2.03 x (3 + skew) / 4, and its parasitic delay as three inverters'."""
    figures, stages = constants(), sizes()
    tp0, pinv, cinv = figures["tp0_ps"], figures["pinv"], figures["cinv_ff"]
    literal, predecode, driver = stages[f"{group} size"][:3]
    nand_input = np.mean([figures[f"cnand3_{pin}_ff"] for pin in "abc"]) * predecode \
        / ROW_GATE_MEASURED * (3 + PREDECODE_SKEW) / 4

    # Each literal feeds the predecode gates of four lines
    efforts = [4 * nand_input / (literal * cinv),
               driver * cinv / (predecode * cinv),
               line_load_ff(group) / (driver * cinv)]
    parasitics = [pinv, 3 * pinv, pinv]
    return tp0 * sum(p + f for p, f in zip(parasitics, efforts))


def figures_of(output):
    """Every figure of the bench, printed once as a finite number, or an error that names it."""
    return printed_figures(output, FIGURES)


def failed_rows(figures):
    """Rows of the bench that a figure misses, as the sign-off would judge them."""
    failed = []
    for name, (bound, limit) in LIMITS.items():
        value = figures[name]
        if (bound == "min" and value < limit) or (bound == "max" and value > limit):
            failed.append(name)
    return failed


def relative_error(measured, expected):
    if not (math.isfinite(measured) and measured > 0 and expected > 0):
        raise ValueError(f"measured {measured} against {expected}")
    return abs(measured / expected - 1)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Type out the views, netlist both blocks for LVS and the testbench into a deck."""
    folder = tmp_path_factory.mktemp("predec")
    views = folder / "xschem"
    print("typing out the predecoder views")
    done = subprocess.run(["tclsh", str(ROOT / "xschem" / "predec.tcl"), str(views)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    netlists = {}
    for group, block in [*BLOCKS.items(), ("en", ENBUF)]:
        print(f"netlisting {block}")
        xschem(folder / "netlist", views / f"{block}.sch",
               "set top_is_subckt 1; set lvs_netlist 1; set undo_type memory")
        netlists[group] = folder / "netlist" / f"{block}.spice"
    print("netlisting the testbench")
    xschem(folder / "bench", views / "predec_tb.sch",
           f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{views}")
    deck = folder / "bench" / "predec.sp"
    done = subprocess.run(["tclsh", str(ROOT / "xschem" / "deck.tcl"), str(folder / "bench" / "predec_tb.spice"),
                           str(deck), TITLE, "xschem/predec.tcl"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return {"views": views, "netlists": netlists, "deck": deck, "folder": folder}


def plan(group):
    """Gates of a block's plan, each with the size and the folded widths of one copy, as
    emprow::describe gives them, and the count of copies."""
    script = f"""
foreach file {{rules.tcl fold.tcl column.tcl}} {{
    source [file join {ROOT} tcl emprow $file]
}}
set sizes [emprow::read_stages test [file join {ROOT} sizing rowdec6_wl32.tcl]]
set rows [expr {{"{group}" eq "en" ? [emprow::enbuf_rows test $sizes] : [emprow::predec_rows test {group} $sizes]}}]
foreach row $rows {{
    foreach gate $row {{
        if {{$gate eq ""}} continue
        lassign $gate kind size skew inputs output copies
        if {{$kind eq "inv"}} {{
            set fold [dict get [emprow::describe inv [list -size $size -taps 0]] fold]
        }} else {{
            set fold [dict get [emprow::describe nand [list -inputs 3 -size $size -skew $skew -taps 0]] fold]
        }}
        puts [list $kind $size $inputs $output $copies $fold]
    }}
}}
"""
    done = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    gates = []
    for line in done.stdout.splitlines():
        kind, size, inputs, output, copies, fold = re.findall(r"\{[^}]*\}|\S+", line)
        fold = fold.strip("{}").split()
        gates.append({"kind": kind, "size": float(size), "inputs": inputs.strip("{}").split(),
                      "output": output, "copies": int(copies), "fold": dict(zip(fold[::2], fold[1::2]))})
    return gates


def devices_of(netlist):
    """MOS devices of an LVS netlist: model, terminals, width in um and fingers."""
    devices = []
    for line in netlist.read_text().splitlines():
        if line[:1] not in "Mm":
            continue
        words = line.split()
        values = dict(word.split("=", 1) for word in words[6:])
        devices.append({"name": words[0], "model": words[5], "d": words[1], "g": words[2], "s": words[3],
                        "b": words[4], "w": float(values["w"].rstrip("u")), "ng": int(values["ng"]),
                        "m": values.get("m", "1")})
    return devices


def take(devices, **wanted):
    """Remove and return the one device that matches every given field."""
    found = [device for device in devices if all(device[key] == value for key, value in wanted.items())]
    assert len(found) == 1, f"{len(found)} devices match {wanted}"
    devices.remove(found[0])
    return found[0]


def take_copies(devices, copies, **wanted):
    """Remove and return the equal copies of one device, exactly as many as the plan draws."""
    found = [device for device in devices if all(device[key] == value for key, value in wanted.items())]
    assert len(found) == copies, f"{len(found)} devices match {wanted}, not {copies}"
    for device in found:
        devices.remove(device)
    return found


def test_enbuf_netlist_follows_the_plan(built):
    """Two inverter stages from en to en_line, one inverter and five copies of the second,
    each device with its folded width."""
    devices = devices_of(built["netlists"]["en"])
    gates = plan("en")
    print(f"en: {len(devices)} devices, stages {[(gate['size'], gate['copies']) for gate in gates]}")
    assert [(gate["inputs"], gate["output"]) for gate in gates] == [(["en"], "en_b"), (["en_b"], "en_line")]
    assert [gate["copies"] for gate in gates] == [1, 5] and len(devices) == 2 * 6
    for gate in gates:
        fold = gate["fold"]
        for model, width in (("sg13_lv_nmos", "wn_total"), ("sg13_lv_pmos", "wp_total")):
            for device in take_copies(devices, gate["copies"], model=model, g=gate["inputs"][0], d=gate["output"]):
                assert device["w"] == pytest.approx(float(fold[width]), abs=1e-6)
                assert device["ng"] == int(fold["fingers"]) and device["m"] == "1"
    assert devices == []


@pytest.mark.parametrize("group", GROUPS)
def test_block_netlist_follows_the_plan(built, group):
    """Ports in order, every gate of the plan with its widths, and nothing else."""
    lines = built["netlists"][group].read_text().splitlines()
    header = next(line for line in lines if line.lower().startswith(".subckt"))
    bits = GROUPS[group]["bits"]
    ports = ([f"a{bit}" for bit in bits] + [f"a_b{bit}" for bit in bits]
             + [f"{GROUPS[group]['prefix']}{line}" for line in range(8)] + ["vdd", "vss"])
    assert header.split()[1:] == [BLOCKS[group], *ports]
    assert not [line for line in lines if line[:1].upper() in ("R", "C", "V", "X")]

    devices = devices_of(built["netlists"][group])
    gates = plan(group)
    inverters = [gate for gate in gates if gate["kind"] == "inv"]
    nands = [gate for gate in gates if gate["kind"] == "nand3"]
    outputs = [f"{GROUPS[group]['prefix']}{line}" for line in range(8)]
    drivers = [gate for gate in inverters if gate["output"] in outputs]
    copies = sum(gate["copies"] for gate in inverters)
    print(f"{group}: {len(devices)} devices, {len(inverters)} inverters in {copies} copies, {len(nands)} NAND3")
    assert len(inverters) == 6 + 8 and len(nands) == 8
    assert sorted(gate["output"] for gate in drivers) == outputs
    assert [gate["output"] for gate in nands] == [f"{output}_b" for output in outputs]
    assert all(gate["copies"] == 1 for gate in nands)
    assert len(devices) == 2 * copies + 6 * len(nands)
    for device in devices:
        assert device["model"] in ("sg13_lv_nmos", "sg13_lv_pmos") and device["m"] == "1", device

    for gate in inverters:
        fold = gate["fold"]
        take_copies(devices, gate["copies"], model="sg13_lv_nmos", d=gate["output"], g=gate["inputs"][0],
                    s="vss", b="vss", w=float(fold["wn_total"]), ng=int(fold["fingers"]))
        take_copies(devices, gate["copies"], model="sg13_lv_pmos", d=gate["output"], g=gate["inputs"][0],
                    s="vdd", b="vdd", w=float(fold["wp_total"]), ng=int(fold["fingers"]))
    for gate in nands:
        fold = gate["fold"]
        # Walk the stack down from the output, the last input next to it
        node = gate["output"]
        for input_net in reversed(gate["inputs"]):
            device = take(devices, model="sg13_lv_nmos", d=node, g=input_net, b="vss", w=float(fold["wn"]), ng=1)
            node = device["s"]
        assert node == "vss", gate
        for input_net in gate["inputs"]:
            take(devices, model="sg13_lv_pmos", d=gate["output"], g=input_net, s="vdd", b="vdd",
                 w=float(fold["wp"]), ng=1)
    assert not devices


def test_plan_widths_by_hand():
    """Size 8 folds into two fingers of 1.2 um, and a NAND3 of size S with skew K has
    0.9 S um in each NMOS and 0.6 S K um in each PMOS, on the 5 nm grid. The copies of
    a line driver, or of the en buffer's second stage, of size S add up to 0.3 S um of
    NMOS and 0.6 S um of PMOS, each copy on the 5 nm grid."""
    stages = sizes()

    def whole_widths(gate, size):
        copies = gate["copies"]
        print(f"{gate['output']}: {copies} copies of {gate['size']}, whole size {size}")
        assert copies * float(gate["fold"]["wn_total"]) == pytest.approx(0.3 * size, abs=copies * 0.006)
        assert copies * float(gate["fold"]["wp_total"]) == pytest.approx(0.6 * size, abs=copies * 0.006)

    for group in GROUPS:
        gates = plan(group)
        literal = gates[0]["fold"]
        assert (float(literal["wn_total"]), float(literal["wp_total"]), literal["fingers"]) == (2.4, 4.8, "2")
        assert gates[0]["copies"] == 1
        nand = next(gate for gate in gates if gate["kind"] == "nand3")
        size = stages[f"{group} size"][1]
        assert nand["copies"] == 1 and nand["size"] == pytest.approx(size, abs=5e-4)
        assert float(nand["fold"]["wn"]) == pytest.approx(0.9 * size, abs=0.0026)
        assert float(nand["fold"]["wp"]) == pytest.approx(0.6 * size * PREDECODE_SKEW, abs=0.0026)
        driver = next(gate for gate in gates if gate["kind"] == "inv" and gate["output"].startswith(GROUPS[group]["prefix"]))
        whole_widths(driver, stages[f"{group} size"][2])
    whole_widths(plan("en")[1], stages["en size"][1])


def test_views_match_the_committed_ones(built):
    for name in VIEWS:
        print(f"comparing xschem/{name}")
        assert (built["views"] / name).read_bytes() == (ROOT / "xschem" / name).read_bytes(), name


def test_ring_schematic_is_the_block(built):
    for block in BLOCKS.values():
        assert (built["views"] / f"{block}_ring.sch").read_bytes() == (built["views"] / f"{block}.sch").read_bytes()


def test_deck_matches_the_committed_one(built):
    text = built["deck"].read_text()
    assert text.splitlines()[:2] == [
        f"* {TITLE}",
        "* Generated by xschem/predec.tcl and xschem/deck.tcl from xschem/predec_tb.sch, do not edit"]
    assert text == BENCH.read_text()
    assert ".control" not in text.lower()
    tran = next(line.split() for line in text.splitlines() if line.startswith(".tran "))
    assert len(tran) == 5 and tran[4] == tran[1], f"no maximum time step: {tran}"


def test_deck_loads_every_line_by_hand():
    """Each line carries its own capacitor, 8 row-gate inputs at size 1.873 and the group's wire."""
    loads = {}
    for line in BENCH.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cload_"):
            assert words[2] == "0", line
            loads[words[1]] = float(words[3]) * 1e15
    for group, values in GROUPS.items():
        expected = line_load_ff(group)
        print(f"{group} line load {expected:.2f} fF")
        for line in range(8):
            assert loads.pop(f"{values['prefix']}{line}") == pytest.approx(expected, rel=1e-4)
    print(f"en_line load {en_load_ff():.2f} fF")
    assert loads.pop("en_line") == pytest.approx(en_load_ff(), rel=1e-4)
    assert not loads


def bench_body():
    lines = BENCH.read_text().splitlines()
    return [line for line in lines[1:] if line.strip().lower() != ".end"]


def raw_body():
    """The bench with every pin and line written out point by point, run without -b."""
    nets = [f"{sense}{bit}" for values in GROUPS.values() for bit in values["bits"] for sense in ("a", "a_b")]
    nets += [f"{values['prefix']}{line}" for values in GROUPS.values() for line in range(8)]
    return [*bench_body(), ".control", "run", "set wr_singlescale", "set wr_vecnames",
            "wrdata predec.txt " + " ".join(f"v({net})" for net in nets), "quit", ".endc"]


def wrong_netlist(netlist, folder):
    """The low block with the predecode gate of l5 on c0 where t0 belongs."""
    lines = netlist.read_text().splitlines()
    changed = 0
    for index, line in enumerate(lines):
        words = line.split()
        if line[:1] == "M" and words[2] == "t0" and words[1] in ("l5_b", "l5_b_n1", "l5_b_n2"):
            words[2] = "c0"
            lines[index] = " ".join(words)
            changed += 1
    assert changed == 2, f"{changed} devices changed"
    path = folder / "emprow_predec3_low_wrong.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(folder, netlists, body, batch=True):
    start = time.monotonic()
    _, output = run_deck(folder, "emprow predecoder bench test at TT",
                         [simulation_netlist(path) for path in netlists], body, batch)
    print(f"{folder.name}: {time.monotonic() - start:.1f} s")
    return output


@pytest.fixture(scope="module")
def runs(built, tmp_path_factory):
    """Run every deck of this file at once, one ngspice thread each."""
    folder = tmp_path_factory.mktemp("runs")
    netlists = built["netlists"]
    wrong = wrong_netlist(netlists["low"], folder)
    jobs = {
        "clean": lambda: simulate(folder / "clean", netlists.values(), bench_body()),
        "raw": lambda: simulate(folder / "raw", netlists.values(), raw_body(), batch=False),
        "wrong": lambda: simulate(folder / "wrong", [wrong, netlists["high"], netlists["en"]], bench_body()),
    }
    print(f"running {len(jobs)} decks on the schematic netlists")
    with ThreadPoolExecutor(max_workers=min(len(jobs), len(os.sched_getaffinity(0)))) as pool:
        started = {name: pool.submit(job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in started.items()}
    results["raw_folder"] = folder / "raw"
    return results


@pytest.fixture(scope="module")
def clean(runs):
    return figures_of(runs["clean"])


@pytest.fixture(scope="module")
def waves(runs):
    path = runs["raw_folder"] / "predec.txt"
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name.removeprefix("v(").removesuffix(")"): data[:, index] for index, name in enumerate(names)}


def test_every_figure_is_printed(clean):
    for name in FIGURES:
        print(f"{name} = {clean[name]:.4g}")


def test_function_and_pins_pass(clean):
    assert failed_rows(clean) == []


def test_levels_by_hand(clean):
    """Static CMOS gates hold their lines at the rails."""
    for group in GROUPS:
        assert clean[f"{group}_selected_pct"] == pytest.approx(100, abs=1)
        assert 0 <= clean[f"{group}_unselected_pct"] < 1
    assert clean["en_high_pct"] == pytest.approx(100, abs=1)
    assert 0 <= clean["en_low_pct"] < 1


def test_en_delay_against_logical_effort(clean):
    """Two inverter stages of 8 and 42.546 into the en track: tp0 x (2 pinv + 42.546 / 8 + load / 42.546 cinv).

    The bench's 4x driver edge is left out, so 25% is allowed."""
    figures, stages = constants(), sizes()
    first, second = stages["en size"]
    estimate = figures["tp0_ps"] * (2 * figures["pinv"] + second / first
                                    + en_load_ff() / (second * figures["cinv_ff"]))
    for edge in ("rise", "fall"):
        error = relative_error(clean[f"en_{edge}_ps"], estimate)
        print(f"en_{edge}_ps = {clean[f'en_{edge}_ps']:.1f} ps, estimate {estimate:.1f} ps, {error:.1%} off")
        assert error <= DELAY_TOLERANCE


def test_pin_against_the_literal_inverter(clean):
    """A pin drives one literal inverter of size 8, so it sees 8 x cinv_ff and no wire on the schematic.

    The kit's model gives a two-finger device less gate charge than a single one,
    so the folded inverter reads about 10% under eight of emprow_inv_1."""
    expected = LITERAL_SIZE * constants()["cinv_ff"]
    for name in PINS:
        error = relative_error(clean[name], expected)
        print(f"{name} = {clean[name]:.2f} fF, hand {expected:.2f} fF, {error:.1%} off")
        assert error <= PIN_TOLERANCE
    assert clean["pin_ff"] == pytest.approx(max(clean["low_pin_ff"], clean["high_pin_ff"]), rel=1e-6)


@pytest.mark.parametrize("group", GROUPS)
def test_delays_against_logical_effort(clean, group):
    estimate = delay_estimate_ps(group)
    for edge in ("rise", "fall"):
        name = f"{group}_{edge}_ps"
        error = relative_error(clean[name], estimate)
        print(f"{name} = {clean[name]:.1f} ps, logical effort {estimate:.1f} ps, {error:.1%} off")
        assert error <= DELAY_TOLERANCE


def crossing(time_axis, values, start, level, rising):
    """First crossing of a level after a start time, by linear interpolation."""
    if rising:
        after = np.nonzero((time_axis[1:] > start) & (values[:-1] < level) & (values[1:] >= level))[0]
    else:
        after = np.nonzero((time_axis[1:] > start) & (values[:-1] > level) & (values[1:] <= level))[0]
    assert after.size, f"no crossing of {level} V after {start} s"
    index = after[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index])


def pin_level(sense, bit, code):
    value = (code >> (bit % 3)) & 1
    return value if sense == "a" else 1 - value


@pytest.mark.parametrize("group", GROUPS)
def test_delays_against_the_raw_waveforms(clean, waves, group):
    """Rising selected line and falling deselected line, from every pin that changes, worst code."""
    time_axis = waves["time"]
    prefix = GROUPS[group]["prefix"]
    worst = {"rise": 0.0, "fall": 0.0}
    for vector in TIMED:
        old, new, start = CODES[vector - 1], CODES[vector], vector * PERIOD
        for bit in GROUPS[group]["bits"]:
            for sense in ("a", "a_b"):
                before, after = pin_level(sense, bit, old), pin_level(sense, bit, new)
                if before == after:
                    continue
                pin = crossing(time_axis, waves[f"{sense}{bit}"], start, VDD / 2, after == 1)
                rise = crossing(time_axis, waves[f"{prefix}{new}"], start, VDD / 2, True) - pin
                fall = crossing(time_axis, waves[f"{prefix}{old}"], start, VDD / 2, False) - pin
                worst["rise"] = max(worst["rise"], rise * 1e12)
                worst["fall"] = max(worst["fall"], fall * 1e12)
    for edge, value in worst.items():
        print(f"{group}_{edge}_ps: {value:.2f} ps from the waveforms, {clean[f'{group}_{edge}_ps']:.2f} ps from the bench")
        assert clean[f"{group}_{edge}_ps"] == pytest.approx(value, rel=RAW_TOLERANCE)


def test_skew_vector_against_the_raw_waveforms(clean, waves):
    """Both pins of the lowest bit are low for the pin skew, and the glitch figure is the
    highest line other than the old and the new one over that vector."""
    time_axis = waves["time"]
    start = SKEW_VECTOR * PERIOD
    inside = (time_axis >= start) & (time_axis <= start + PERIOD)
    old, new = CODES[SKEW_VECTOR - 1], CODES[SKEW_VECTOR]
    peak = 0.0
    for group, values in GROUPS.items():
        bit = values["bits"][0]
        low = crossing(time_axis, waves[f"a{bit}"], start, VDD / 2, False)
        high = crossing(time_axis, waves[f"a_b{bit}"], start, VDD / 2, True)
        print(f"{group}: a{bit} and a_b{bit} both under half of vdd for {(high - low) * 1e12:.1f} ps")
        assert (high - low) == pytest.approx(PIN_SKEW, abs=5e-12)
        for line in range(8):
            if line not in (old, new):
                peak = max(peak, waves[f"{values['prefix']}{line}"][inside].max())
    print(f"skew_glitch_pct: {100 * peak / VDD:.4f} from the waveforms, {clean['skew_glitch_pct']:.4f} from the bench")
    assert clean["skew_glitch_pct"] == pytest.approx(100 * peak / VDD, abs=0.01)


def test_wrong_predecode_gate_fails_the_levels(runs):
    """The predecode gate of l5 on the wrong literal decodes code 4, so l5 rises on code 4
    beside l4 and stays low on code 5."""
    figures = figures_of(runs["wrong"])
    print({name: round(figures[name], 2) for name in LEVELS})
    assert failed_rows(figures) == ["low_selected_pct", "low_unselected_pct"]
    assert figures["low_selected_pct"] == pytest.approx(0, abs=1)
    assert figures["low_unselected_pct"] == pytest.approx(100, abs=1)


@pytest.mark.parametrize("name", LIMITS)
def test_each_row_fails_just_past_its_limit(clean, name):
    bound, limit = LIMITS[name]
    step = -0.01 if bound == "min" else 0.01
    assert failed_rows({**clean, name: limit}) == []
    assert failed_rows({**clean, name: limit + step}) == [name]


@pytest.mark.parametrize("tolerance, ratio", [(PIN_TOLERANCE, 1.101), (PIN_TOLERANCE, 0.899),
                                              (DELAY_TOLERANCE, 1.251), (DELAY_TOLERANCE, 0.749)])
def test_comparisons_fail_just_past_their_tolerance(tolerance, ratio):
    assert relative_error(ratio * 14.0, 14.0) > tolerance
    assert relative_error((1 + (ratio - 1) * 0.99) * 14.0, 14.0) <= tolerance


@pytest.mark.parametrize("value", [float("nan"), 0.0, -14.0, float("inf")])
def test_comparison_refuses_a_garbled_figure(value):
    with pytest.raises(ValueError):
        relative_error(value, 14.0)


def printed(figures):
    return "\n".join(f"{name} = {value}" for name, value in figures.items())


def test_reader_takes_every_figure(clean):
    assert figures_of(printed(clean)) == clean


def test_reader_refuses_a_missing_figure(clean):
    figures = dict(clean)
    del figures["high_fall_ps"]
    with pytest.raises(KeyError, match="high_fall_ps"):
        figures_of(printed(figures))


@pytest.mark.parametrize("text", ["failed", "nan", "1.2.3", "", "1e400"])
def test_reader_refuses_garbled_output(clean, text):
    output = printed(clean).replace(f"low_rise_ps = {clean['low_rise_ps']}", f"low_rise_ps = {text}")
    with pytest.raises(ValueError, match="low_rise_ps"):
        figures_of(output)


def test_reader_refuses_a_repeated_figure(clean):
    with pytest.raises(ValueError, match="pin_ff"):
        figures_of(printed(clean) + "\npin_ff = 3.0")


EXTRACT = """\
# Draw the low predecoder, flatten it and extract its devices and wiring capacitance
if {[catch {
    package require emprow
    set name [emprow::predec -bits 3 -group low]
    load $name
    flatten ${name}_flat
    load ${name}_flat
    extract all
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o flat.spice
    puts "extract: $name"
} message]} {
    puts stderr "extract: $message"
    exit 1
}
quit -noprompt
"""


@pytest.fixture(scope="module")
def extracted_low(tmp_path_factory):
    """The drawn low predecoder, flat, with its wiring capacitance and no resistance.

    Its devices take pre_layout=0 as the sign-off's extracted netlists do, because
    the extraction draws what the model would otherwise estimate."""
    folder = tmp_path_factory.mktemp("extract")
    print("extracting emprow_predec3_low with its capacitance")
    (folder / "extract.tcl").write_text(EXTRACT)
    output = run_magic(folder / "extract.tcl", folder)
    assert "extract: emprow_predec3_low" in output, output[-3000:]
    lines = []
    for line in (folder / "flat.spice").read_text().splitlines():
        line = line.replace("emprow_predec3_low_flat", "emprow_predec3_low")
        if line[:1] in "Xx" and "sg13_lv_" in line:
            line += " pre_layout=0"
        lines.append(line)
    path = folder / "emprow_predec3_low.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def wire_capacitance_ff(netlist, net):
    """Every capacitor of a flat extracted netlist that touches a net, in fF."""
    return pin_compare.net_capacitance(netlist, [net])[net]


@pytest.mark.xfail(strict=True, reason="known miss miss:predec-pin-cap in signoff/pending: the extracted "
                   "pin reads about 20% under eight minimum inverters and its wiring")
def test_extracted_pin_against_gates_and_wire(built, extracted_low, tmp_path):
    """The drawn pin against eight minimum inverters of sizing/sg13g2.tcl and its extracted wire, within 10%."""
    netlists = built["netlists"]
    figures = figures_of(simulate(tmp_path / "extracted", [extracted_low, netlists["high"], netlists["en"]],
                                  bench_body()))
    wire = wire_capacitance_ff(extracted_low, "a0")
    expected = LITERAL_SIZE * constants()["cinv_ff"] + wire
    error = relative_error(figures["low_pin_ff"], expected)
    print(f"low_pin_ff = {figures['low_pin_ff']:.2f} fF, gates and {wire:.2f} fF of wire {expected:.2f} fF, "
          f"{error:.1%} off")
    assert 1.0 < wire < 5.0, "the pin's Metal3 from the bottom edge and its hop carry a few fF"
    assert error <= PIN_TOLERANCE
