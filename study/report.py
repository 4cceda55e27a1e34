"""Tables of the topology and supply filter study from its run folders."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
ROOT = Path(__file__).resolve().parent.parent

DELAY = ("delay_ps", "delay_rise_ps", "delay_fall_ps", "wl_rise_ps", "wl_fall_ps",
         "vdd_int_before", "rest_drop_mv", "sag_mv", "access_charge_pc", "vdd_int_min_v")
GLITCH = ("glitch_pct",)
DROOP = ("delay_increase_pct", "vdd_int_min_v")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
SETTING = re.compile(r"^\.param (filter_r|filter_c)=(\S+)$")


class StudyError(Exception):
    pass


def read_figures(folder, expected):
    """Figures of one finished run, every expected name present."""
    path = folder / "figures.txt"
    if not path.is_file():
        raise StudyError(f"{path} is missing, the run did not finish")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or not NUMBER.match(fields[1]):
            raise StudyError(f"{path}:{number}: cannot read \"{line}\"")
        figures[fields[0]] = float(fields[1])
    for name in expected:
        if name not in figures:
            raise StudyError(f"{path}: figure {name} is missing")
    return figures


def read_seconds(folder):
    path = folder / "seconds.txt"
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    text = path.read_text().strip()
    if not NUMBER.match(text):
        raise StudyError(f"{path}: cannot read \"{text}\"")
    return float(text)


def read_tcl_dict(path, variable):
    """Values of 'dict set VARIABLE key... value' lines, keyed by the joined keys."""
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        line = line.split(";#")[0].strip()
        match = re.match(rf"^dict set {variable} (.+?) (\{{[^}}]*\}}|\S+)$", line)
        if match:
            values[" ".join(match.group(1).split())] = match.group(2).strip("{}")
    return values


def setting(folder, name):
    """An ideal filter's R or C as the deck sets it."""
    for line in (folder / "deck.sp").read_text().splitlines():
        match = SETTING.match(line.strip())
        if match and match.group(1) == name:
            return float(match.group(2).replace("p", "e-12"))
    raise StudyError(f"{folder / 'deck.sp'}: no {name}")


def period_ps(folder):
    for line in (folder / "deck.sp").read_text().splitlines():
        match = re.search(r"alternating addresses 0 and 63 every (\d+) ps", line)
        if match:
            return float(match.group(1))
    raise StudyError(f"{folder / 'deck.sp'}: no access period")


def worst(values):
    """The largest of the corners' values, with its corner."""
    corner = max(values, key=values.get)
    return corner, values[corner]


def corner_cells(runs, name, fmt="{:.1f}"):
    return " / ".join(fmt.format(runs[corner][name]) for corner in CORNERS)


def topology_table(root, constants):
    lines = ["## Topologies", "",
             "Each topology is sized by `sizing/rowdec6.tcl` with the options shown and simulated with an "
             "ideal filter of 100 pF and 80 ohm, at an access every 5 ns.", "",
             "| topology | options | pin fF (FF) | charge pC (SS) | estimate SS ps | delay TT / SS / FF ps "
             "| rise / fall at SS ps | slew TT / SS / FF ps | glitch % TT / SS / FF | droop % TT / SS / FF |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    folders = sorted(path for path in (root / "topology").iterdir() if path.is_dir())
    if not folders:
        raise StudyError(f"{root / 'topology'} holds no topology")
    options = read_options(root)
    for folder in folders:
        name = folder.name
        sizes = read_tcl_dict(root / "sizes" / name / "rowdec6_wl32.tcl", "rowdec6_wl32")
        first = float(sizes["first_stage"])
        pin = first * float(constants["ff cinv_ff"])
        delay = {corner: read_figures(folder / f"delay-{corner}", DELAY) for corner in CORNERS}
        glitch = {corner: read_figures(folder / f"glitch-{corner}", GLITCH) for corner in CORNERS}
        droop = {corner: read_figures(folder / f"droop-{corner}", DROOP) for corner in CORNERS}
        for corner in CORNERS:
            delay[corner]["slew_ps"] = max(delay[corner]["wl_rise_ps"], delay[corner]["wl_fall_ps"])
        estimate = max(float(sizes["delay_ps ss low"]), float(sizes["delay_ps ss high"]))
        lines.append(
            f"| {name} | `{options.get(name, '')}` | {pin:.1f} | {delay['ss']['access_charge_pc']:.2f} "
            f"| {estimate:.0f} | {corner_cells(delay, 'delay_ps', '{:.0f}')} "
            f"| {delay['ss']['delay_rise_ps']:.0f} / {delay['ss']['delay_fall_ps']:.0f} "
            f"| {corner_cells(delay, 'slew_ps', '{:.0f}')} | {corner_cells(glitch, 'glitch_pct')} "
            f"| {corner_cells(droop, 'delay_increase_pct')} |")
    return lines


def read_options(root):
    """Options of each topology as study/study.tcl lists them."""
    text = (ROOT / "study" / "study.tcl").read_text()
    block = re.search(r"set topologies \{(.*?)\n\}", text, re.S)
    options = {}
    if block:
        for line in block.group(1).splitlines():
            match = re.match(r"\s*(\w+)\s+\{(.*)\}", line)
            if match:
                options[match.group(1)] = match.group(2)
    return options


def filter_row(folder, devices, unit_area=50.0):
    """One filter's figures: hand values beside the simulated ones, area and leakage."""
    delay = {corner: read_figures(folder / f"delay-{corner}", DELAY) for corner in CORNERS}
    droop = {corner: read_figures(folder / f"droop-{corner}", DROOP) for corner in CORNERS}
    netlist = folder / "rowdec6.spice"
    if not netlist.is_file():
        raise StudyError(f"{netlist} is missing")
    ideal = "Rfilter vdd vdd_int {filter_r}" in netlist.read_text()
    row = {"name": folder.name, "delay": delay, "droop": droop}
    if ideal:
        capacitance = setting(folder / "delay-ss", "filter_c")
        resistance = setting(folder / "delay-ss", "filter_r")
        period = period_ps(folder / "delay-ss")
        tt = devices["tt"]
        density = tt["pmos_cap_vdd_ff_per_um2"] + tt["mim_cap_ff_per_um2"]
        area = capacitance * 1e15 / density
        area = unit_area * int(-(-area // unit_area))
        row.update(capacitance=capacitance, resistance=resistance, period=period, area=area,
                   leakage=area * tt["pmos_leak_na_per_um2"])
        charge = delay["ss"]["access_charge_pc"] * 1e-12
        row["sag_hand_mv"] = charge / capacitance * 1e3
        row["rest_hand_mv"] = charge / (period * 1e-12) * resistance * 1e3
    rail = folder / "droop_rail-ss"
    if rail.is_dir():
        row["rail"] = {corner: read_figures(folder / f"droop_rail-{corner}", DROOP) for corner in CORNERS}
    return row


def filter_table(root, devices):
    lines = ["## Supply filter", "",
             "Each filter is simulated on the chosen topology. Hand values: sag Q/C and resting drop "
             "Q x f x R, with Q the access charge of the SS run. Area and leakage are those of PMOS "
             "capacitors of 10 x 5 um with MIM over the same area, at TT.", "",
             "| filter | C pF | R ohm | tau ns | access MHz | sag SS mV (Q/C) | rest drop SS mV (QfR) "
             "| delay TT / SS / FF ps | droop % TT / SS / FF | worst droop | rail term % TT / SS / FF "
             "| area um2 | PMOS leakage TT nA |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    folders = sorted(path for path in (root / "filter").iterdir() if path.is_dir())
    if not folders:
        raise StudyError(f"{root / 'filter'} holds no filter")
    for folder in folders:
        row = filter_row(folder, devices)
        delay, droop = row["delay"], row["droop"]
        corner, largest = worst({corner: droop[corner]["delay_increase_pct"] for corner in CORNERS})
        rail = (corner_cells(row["rail"], "delay_increase_pct") if "rail" in row else "not run")
        if "capacitance" in row:
            head = (f"| {row['name']} | {row['capacitance'] * 1e12:.0f} | {row['resistance']:.0f} "
                    f"| {row['capacitance'] * row['resistance'] * 1e9:.1f} | {1e6 / row['period']:.0f} "
                    f"| {delay['ss']['sag_mv']:.1f} ({row['sag_hand_mv']:.1f}) "
                    f"| {delay['ss']['rest_drop_mv']:.1f} ({row['rest_hand_mv']:.1f}) ")
            tail = f"| {row['area']:.0f} | {row['leakage']:.0f} |"
        else:
            head = (f"| {row['name']} | none | 0 | 0 | 200 | {delay['ss']['sag_mv']:.1f} "
                    f"| {delay['ss']['rest_drop_mv']:.1f} ")
            tail = "| 0 | 0 |"
        lines.append(head + f"| {corner_cells(delay, 'delay_ps', '{:.0f}')} "
                     f"| {corner_cells(droop, 'delay_increase_pct')} | {largest:.1f} at {corner.upper()} "
                     f"| {rail} " + tail)
    return lines


def kit_table(root):
    lines = ["## Chosen filter of kit devices", "",
             "The glitch rows at wider skew are the runs `kit/skew40`, `kit/skew50` and `kit/skew60`.", "",
             "| run | TT | SS | FF |", "|---|---|---|---|"]
    folder = root / "kit" / "c100_r80"
    delay = {corner: read_figures(folder / f"delay-{corner}", DELAY) for corner in CORNERS}
    glitch = {corner: read_figures(folder / f"glitch-{corner}", GLITCH) for corner in CORNERS}
    droop = {corner: read_figures(folder / f"droop-{corner}", DROOP) for corner in CORNERS}
    rail = {corner: read_figures(folder / f"droop_rail-{corner}", DROOP) for corner in CORNERS}
    skews = {value: {corner: read_figures(root / "kit" / f"skew{value}" / f"glitch-{corner}", GLITCH)
                     for corner in CORNERS} for value in (40, 50, 60)}
    rows = [("delay, ps", delay, "delay_ps", "{:.0f}"),
            ("wordline rise, ps", delay, "wl_rise_ps", "{:.0f}"),
            ("wordline fall, ps", delay, "wl_fall_ps", "{:.0f}"),
            ("sag of vdd_int in one access, mV", delay, "sag_mv", "{:.1f}"),
            ("resting drop at 200 MHz, mV", delay, "rest_drop_mv", "{:.1f}"),
            ("lowest vdd_int of the delay run, V", delay, "vdd_int_min_v", "{:.3f}"),
            ("access charge, pC", delay, "access_charge_pc", "{:.2f}"),
            ("glitch at 30 ps skew, %", glitch, "glitch_pct", "{:.1f}"),
            ("glitch at 40 ps skew, %", skews[40], "glitch_pct", "{:.1f}"),
            ("glitch at 50 ps skew, %", skews[50], "glitch_pct", "{:.1f}"),
            ("glitch at 60 ps skew, %", skews[60], "glitch_pct", "{:.1f}"),
            ("droop increase, %", droop, "delay_increase_pct", "{:.1f}"),
            ("droop increase, drivers on an ideal supply, %", rail, "delay_increase_pct", "{:.1f}")]
    for label, runs, name, fmt in rows:
        cells = " | ".join(fmt.format(runs[corner][name]) for corner in CORNERS)
        lines.append(f"| {label} | {cells} |")
    return lines


def transition_table(root):
    """Delay at SS of each transition class, the delay bench's own beside the extra ones."""
    lines = ["## Transition classes at SS", "",
             "The delay bench measures 0 to 63 (every bit), 0 to 1 (one bit of the low group) and 0 to 8 "
             "(one bit of the high group) and back, and gives the worst. The extra runs take 0 to 7 and "
             "0 to 56 (all bits of one group), 0 to 9 (one bit of each group) and 0 to 27 (lines on "
             "neighbouring tracks swap in both groups).", "",
             "| transitions | delay ps | rise ps | fall ps |", "|---|---|---|---|"]
    runs = [("63, 1 and 8", root / "filter" / "c100_r80" / "delay-ss")]
    runs += [(name[2:], folder / "delay-ss") for name, folder in
             sorted((path.name, path) for path in (root / "transition").iterdir() if path.is_dir())]
    for label, folder in runs:
        figures = read_figures(folder, DELAY)
        lines.append(f"| {label} | {figures['delay_ps']:.0f} | {figures['delay_rise_ps']:.0f} "
                     f"| {figures['delay_fall_ps']:.0f} |")
    return lines


def fault_table(root, constants):
    """Delay with the wordline driver halved beside the chosen design and the hand value tp0 x h / 2."""
    sizes = read_tcl_dict(root / "sizes" / "five" / "rowdec6_wl32.tcl", "rowdec6_wl32")
    effort = float(sizes["low effort"].split()[-1])
    lines = ["## Wordline driver halved", "",
             f"The hand value is tp0 x h / 2 with the last stage's effort h = {effort:.3f} at SS.", "",
             "| corner | delay ps | halved ps | added ps | tp0 x h / 2 ps |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        chosen = read_figures(root / "filter" / "c100_r80" / f"delay-{corner}", DELAY)["delay_ps"]
        halved = read_figures(root / "fault" / "driver_halved" / f"delay-{corner}", DELAY)["delay_ps"]
        hand = float(constants[f"{corner} tp0_ps"]) * effort / 2
        lines.append(f"| {corner.upper()} | {chosen:.0f} | {halved:.0f} | {halved - chosen:.0f} | {hand:.0f} |")
    return lines


def time_table(root):
    lines = ["## Run time on one core", "", "| bench | TT s | SS s | FF s | runs |", "|---|---|---|---|---|"]
    times = {}
    for path in root.rglob("seconds.txt"):
        bench, corner = path.parent.name.rsplit("-", 1)
        times.setdefault(bench, {}).setdefault(corner, []).append(read_seconds(path.parent))
    if not times:
        raise StudyError(f"{root} holds no timed run")
    for bench in sorted(times):
        cells = " | ".join(f"{max(times[bench].get(corner, [0])):.0f}" for corner in CORNERS)
        count = sum(len(values) for values in times[bench].values())
        lines.append(f"| {bench} | {cells} | {count} |")
    lines += ["", "Each cell is the longest run of that bench and corner."]
    return lines


def read_devices(path):
    values = read_tcl_dict(path, "devices")
    devices = {}
    for key, value in values.items():
        corner, name = key.split()
        devices.setdefault(corner, {})[name] = float(value)
    for corner in CORNERS:
        for name in ("pmos_cap_vdd_ff_per_um2", "mim_cap_ff_per_um2", "pmos_leak_na_per_um2"):
            if name not in devices.get(corner, {}):
                raise StudyError(f"{path}: {corner} {name} is missing")
    return devices


def report(root, constants_path, devices_path):
    constants = read_tcl_dict(constants_path, "sg13g2")
    if "ff cinv_ff" not in constants:
        raise StudyError(f"{constants_path}: ff cinv_ff is missing")
    devices = read_devices(devices_path)
    lines = ["# Study results", "",
             "Generated by study/report.py from the runs of study/study.tcl, do not edit.", ""]
    lines += topology_table(root, constants) + [""]
    lines += filter_table(root, devices) + [""]
    lines += kit_table(root) + [""]
    lines += transition_table(root) + [""]
    lines += fault_table(root, constants) + [""]
    lines += time_table(root)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", type=Path, help="run root of study/study.tcl")
    parser.add_argument("--constants", type=Path, default=ROOT / "sizing" / "sg13g2.tcl")
    parser.add_argument("--devices", type=Path, default=ROOT / "study" / "filter_devices.tcl")
    options = parser.parse_args()
    try:
        text = report(options.root, options.constants, options.devices)
    except (StudyError, OSError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
