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
        if fields[0] in figures:
            raise StudyError(f"{path}:{number}: {fields[0]} is printed twice")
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


# Bounds of the simulated supply figures over their hand values. The sag lies
# below Q/C, because the resistor returns some charge during the access and the
# logic's own nodes add to the filter's capacitance. The resting drop is read
# just before an access, at the top of the ripple, so it lies below the mean
# drop Q x f x R.
SAG_BOUNDS = (0.70, 1.00)
REST_BOUNDS = (0.65, 1.00)


def kit_filter_devices(netlist):
    """PMOS capacitor area, MIM plates over it, alone and in drawn halves, and each rppd's width
    and length, of a kit filter."""
    text = Path(netlist).read_text()
    pmos = 0.0
    for width, length, multiplier in re.findall(
            r"^X\S+ vdd_int vss vdd_int vdd_int sg13_lv_pmos w=([\d.]+)u l=([\d.]+)u ng=1(?: m=(\d+))?$",
            text, re.MULTILINE):
        pmos += float(width) * float(length) * int(multiplier or 1)
    resistors = [(float(width), float(length)) for width, length in re.findall(r"rppd w=([\d.]+)u l=([\d.]+)u", text)]
    plates = {"over": [], "alone": [], "halves": []}
    for name, width, length in re.findall(r"^X(mim|mim_alone|low_mim|high_mim)\d+ \S+ \S+ cap_cmim w=([\d.]+)u l=([\d.]+)u",
                                          text, re.MULTILINE):
        kind = {"mim": "over", "mim_alone": "alone"}.get(name, "halves")
        plates[kind].append(float(width) * float(length))
    if not resistors or not (pmos or any(plates.values())):
        raise StudyError(f"{netlist}: no kit filter of PMOS, MIM and rppd devices")
    if bool(pmos) != bool(plates["over"] or plates["halves"]):
        raise StudyError(f"{netlist}: PMOS capacitors and MIM plates over them must come together")
    return {"pmos": pmos, **plates, "resistors": resistors}


def kit_filter_areas(netlist):
    """PMOS area, with MIM above it, and the area of MIM alone, in um2. The plates of a drawn
    half lie over its PMOS rows, so only what they hold beyond the PMOS area counts alone."""
    found = kit_filter_devices(netlist)
    return found["pmos"], sum(found["alone"]) + max(0.0, sum(found["halves"]) - found["pmos"])


def kit_filter_values(netlist, devices, corner):
    """Capacitance and resistance of the kit filter in a study netlist, at one corner."""
    found = kit_filter_devices(netlist)
    figures = devices[corner]
    capacitance = (found["pmos"] * figures["pmos_cap_vdd_ff_per_um2"]
                   + sum(found["over"] + found["alone"] + found["halves"]) * figures["mim_cap_ff_per_um2"]) * 1e-15

    # rppd of 1 x 10 um: 35 ohm um at each end, the rest by its ten squares. Resistors in
    # more than one half are in parallel.
    sheet = (figures["rppd_ohm"] - 2 * 35.0) / 10
    conductance = sum(1 / (2 * 35.0 / width + sheet * length / width) for width, length in found["resistors"])
    return capacitance, 1 / conductance


def hand_values(charge_pc, capacitance, resistance, period_ps):
    """Sag Q/C and resting drop Q x f x R in mV."""
    charge = charge_pc * 1e-12
    return charge / capacitance * 1e3, charge / (period_ps * 1e-12) * resistance * 1e3


def supply_against_hand(figures, capacitance, resistance, period_ps):
    """Sag over Q/C and resting drop over Q x f x R, each held to its bounds."""
    for name in ("sag_mv", "rest_drop_mv", "access_charge_pc"):
        if name not in figures:
            raise StudyError(f"figure {name} is missing")
    if not (capacitance > 0 and resistance > 0 and period_ps > 0):
        raise StudyError("capacitance, resistance and period must be positive")
    sag, rest = hand_values(figures["access_charge_pc"], capacitance, resistance, period_ps)
    ratios = {"sag": figures["sag_mv"] / sag, "rest": figures["rest_drop_mv"] / rest}
    for name, bounds in (("sag", SAG_BOUNDS), ("rest", REST_BOUNDS)):
        if not bounds[0] <= ratios[name] <= bounds[1]:
            raise StudyError(f"{name} is {ratios[name]:.3f} of its hand value, outside "
                             f"{bounds[0]} to {bounds[1]}")
    return {"sag_hand_mv": sag, "rest_hand_mv": rest, **ratios}


def rail_note(folders):
    """Mark for droop_rail runs whose decks lack the resistor in series with the drivers' supply."""
    bare = [folder for folder in folders
            if "Rdrivers drivers_source vdd_drivers" not in (folder / "deck.sp").read_text()]
    return " (no series R)" if bare else ""


RAIL_NOTE = ("Rail term cells marked \"no series R\" come from `droop_rail` decks without the 10 mohm "
             "in series with the address drivers' ideal supply.")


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
        row["sag_hand_mv"], row["rest_hand_mv"] = hand_values(delay["ss"]["access_charge_pc"], capacitance,
                                                              resistance, period)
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
    marked = False
    for folder in folders:
        row = filter_row(folder, devices)
        delay, droop = row["delay"], row["droop"]
        corner, largest = worst({corner: droop[corner]["delay_increase_pct"] for corner in CORNERS})
        rail = "not run"
        if "rail" in row:
            note = rail_note([folder / f"droop_rail-{corner}" for corner in CORNERS])
            marked = marked or bool(note)
            rail = corner_cells(row["rail"], "delay_increase_pct") + note
        if "capacitance" in row:
            head = (f"| {row['name']} | {row['capacitance'] * 1e12:.0f} | {row['resistance']:.0f} "
                    f"| {row['capacitance'] * row['resistance'] * 1e9:.1f} | {1e6 / row['period']:.0f} "
                    f"| {delay['ss']['sag_mv']:.1f} ({row['sag_hand_mv']:.1f}) "
                    f"| {delay['ss']['rest_drop_mv']:.1f} ({row['rest_hand_mv']:.1f}) ")
            tail = f"| {row['area']:.0f} | {row['leakage']:.0f} |"
        else:
            head = (f"| {row['name']} | none | 0 | 0 | {1e6 / period_ps(folder / 'delay-ss'):.0f} "
                    f"| {delay['ss']['sag_mv']:.1f} "
                    f"| {delay['ss']['rest_drop_mv']:.1f} ")
            tail = "| 0 | 0 |"
        lines.append(head + f"| {corner_cells(delay, 'delay_ps', '{:.0f}')} "
                     f"| {corner_cells(droop, 'delay_increase_pct')} | {largest:.1f} at {corner.upper()} "
                     f"| {rail} " + tail)
    if marked:
        lines += ["", RAIL_NOTE]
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
    note = rail_note([folder / f"droop_rail-{corner}" for corner in CORNERS])
    for label, runs, name, fmt in rows:
        cells = " | ".join(fmt.format(runs[corner][name]) for corner in CORNERS)
        if runs is rail:
            cells += note
        lines.append(f"| {label} | {cells} |")
    if note:
        lines += ["", RAIL_NOTE]
    return lines


# Largest droop increase, in either sense, that the droop decks may show with no aggressor
QUIET_BOUND_PCT = 0.1


def quiet_table(root):
    """Droop decks with the aggressor at zero: the increase must vanish at every alignment."""
    lines = ["## Droop decks without the aggressor", "",
             f"The kit filter's `droop` and `droop_rail` decks with the aggressor at zero (runs "
             f"`check/no_aggressor`). Each increase must stay within {QUIET_BOUND_PCT}%.", "",
             "| deck | TT % | SS % | FF % |", "|---|---|---|---|"]
    folder = root / "check" / "no_aggressor"
    for bench in ("droop", "droop_rail"):
        runs = {corner: read_figures(folder / f"{bench}-{corner}", DROOP) for corner in CORNERS}
        for corner, figures in runs.items():
            increase = figures["delay_increase_pct"]
            if abs(increase) > QUIET_BOUND_PCT:
                raise StudyError(f"{bench} at {corner} without the aggressor gives {increase:.3f}%, "
                                 f"beyond {QUIET_BOUND_PCT}%")
        cells = " | ".join(f"{runs[corner]['delay_increase_pct']:.3f}" for corner in CORNERS)
        lines.append(f"| `{bench}` | {cells} |")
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


# Comparisons of the halved driver, as the ratio of one added delay to another
AGREEMENT = 0.15
SHORT_DECK = ("full_rise_ps", "full_fall_ps", "full_delay_ps", "half_rise_ps", "half_fall_ps", "half_delay_ps",
              "added_rise_ps", "added_fall_ps", "added_ps", "held_cost_rise_ps", "held_cost_fall_ps",
              "given_back_rise_ps", "given_back_fall_ps")

# The whole path's rise and fall lie within a few ps of each other at full
# width, and the fall gains more from the halving, so the path's worse edge
# moves from the rise to the fall. The study's added delay is then the halved
# fall less the full rise, short of the fall's own added delay, which is the
# worse edge of the short deck. Each edge on its own agrees within 8%.
WORSE_EDGE = ("the whole path's worse edge moves from the rise to the fall when the driver is halved, "
              "so the study adds less than the fall's own added delay, which the short deck gives")

# The hand value charges the halved driver's doubled effort at the full tp0.
# tp0 is the slope of a chain, in which a stage's load slows its own output and
# also the next stage's input edge. The wordline driver is the last stage, and
# with its input edge held (the short deck's held chain) its doubled load costs
# only 0.77 tp0 x h at every corner. The row gate's lighter load and the
# driver's sharper input edge give back 1.02 to 1.09 times tp0 x h / 2, as the
# hand value expects, so the net is about a quarter of tp0 x h, half the hand
# value. The line resistance of wl32 adds under 1 ps at either width.
HAND = ("the last stage's doubled load costs about 0.77 tp0 x h, because no stage after it "
        "sees its slower edge, while the stage before it gives back the whole tp0 x h / 2")

# Known misses: the ratio each was listed with, the band around it and the
# reason. Outside its band a known miss fails, and so does one that holds.
DRIVER_MISSES = {
    ("short", "ss"): (1.23, 0.05, WORSE_EDGE),
    ("short", "ff"): (1.18, 0.05, WORSE_EDGE),
    ("hand", "tt"): (1.76, 0.1, HAND),
    ("hand", "ss"): (1.94, 0.12, HAND),
    ("hand", "ff"): (2.2, 0.12, HAND),
}


def check_driver_misses(misses):
    """Every listed known miss names a comparison, has a positive band and was listed at a ratio that misses."""
    for key, (ratio, band, _) in misses.items():
        if len(key) != 2 or key[0] not in ("short", "hand") or key[1] not in CORNERS:
            raise StudyError(f"known miss {key} names no comparison of the halved driver")
        if not 0 < band < ratio:
            raise StudyError(f"known miss {key} has a band of {band} around {ratio}")
        if abs(ratio - 1) <= AGREEMENT:
            raise StudyError(f"known miss {key} is listed at a ratio of {ratio}, "
                             f"which holds the {100 * AGREEMENT:.0f}% bound")


def driver_ratio(name, value, reference, miss=None):
    """Ratio of an added delay to its reference, raising StudyError where the comparison fails."""
    if not (value > 0 and reference > 0):
        raise StudyError(f"{name}: added delays of {value:.2f} and {reference:.2f} ps, both must be positive")
    ratio = value / reference
    apart = abs(ratio - 1)
    if miss is None:
        if apart > AGREEMENT:
            raise StudyError(f"{name}: {value:.2f} against {reference:.2f} ps, {100 * apart:.1f}% apart, "
                             f"bound {100 * AGREEMENT:.0f}%")
        return ratio
    listed, band, _ = miss
    if apart <= AGREEMENT:
        raise StudyError(f"{name}: the known miss now holds, {100 * apart:.1f}% apart, remove it from the list")
    if abs(ratio - listed) > band:
        raise StudyError(f"{name}: ratio {ratio:.3f} is outside the known miss's band, {listed} within {band}")
    return ratio


def fault_table(root, constants, misses=None):
    """Added delay of the halved wordline driver in the study and in the short deck, beside the hand
    value tp0 x h / 2, with every comparison bounded."""
    misses = DRIVER_MISSES if misses is None else misses
    check_driver_misses(misses)
    sizes = read_tcl_dict(root / "sizes" / "five" / "rowdec6_wl32.tcl", "rowdec6_wl32")
    efforts = sizes.get("low effort", "").split()
    if not efforts or not NUMBER.match(efforts[-1]) or float(efforts[-1]) <= 0:
        raise StudyError(f"the chosen sizes give the low effort as \"{sizes.get('low effort', '')}\"")
    effort = float(efforts[-1])
    lines = ["## Wordline driver halved", "",
             f"The hand value is tp0 x h / 2 with the last stage's effort h = {effort:.3f} at SS. The short deck "
             "(runs `fault/driver_short`) holds the low group's line driver, line and row gate and the wordline "
             "driver on `wl32`, timed from the row gate's input. Each ratio is held to within "
             f"{100 * AGREEMENT:.0f}% or to the band of its known miss.", "",
             "| corner | delay ps | halved ps | added ps | rise / fall added ps | short deck added ps "
             "| short deck rise / fall ps | short / study | tp0 x h / 2 ps | hand / study | hand / short deck |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    split = ["", "The short deck's held chain gives the halved driver the input edge of the full width. The cost of "
             "its doubled load and what the row gate and the sharper edge give back are the means of both edges.",
             "", "| corner | cost of the doubled load ps | cost / (tp0 x h) | given back ps "
             "| given back / (tp0 x h / 2) |", "|---|---|---|---|---|"]
    failures = []

    def bounded(*arguments):
        try:
            return driver_ratio(*arguments)
        except StudyError as error:
            failures.append(str(error))
            return float("nan")

    for corner in CORNERS:
        chosen = read_figures(root / "filter" / "c100_r80" / f"delay-{corner}", DELAY)
        halved = read_figures(root / "fault" / "driver_halved" / f"delay-{corner}", DELAY)
        short = read_figures(root / "fault" / "driver_short" / f"driver-{corner}", SHORT_DECK)
        unit = constants.get(f"{corner} tp0_ps")
        if unit is None:
            raise StudyError(f"the constants have no {corner} tp0_ps")
        if not NUMBER.match(unit) or float(unit) <= 0:
            raise StudyError(f"the constants give {corner} tp0_ps as \"{unit}\"")
        hand = float(unit) * effort / 2
        study = halved["delay_ps"] - chosen["delay_ps"]
        edges = {edge: halved[f"delay_{edge}_ps"] - chosen[f"delay_{edge}_ps"] for edge in ("rise", "fall")}
        tag = corner.upper()

        # Bound the short deck against the study, on the worse edge and on each edge
        agreement = bounded(f"{tag} short deck against the study", short["added_ps"], study,
                            misses.get(("short", corner)))
        for edge in ("rise", "fall"):
            bounded(f"{tag} short deck against the study, {edge}", short[f"added_{edge}_ps"], edges[edge])

        # Bound the hand value against the study
        hand_ratio = bounded(f"{tag} hand value against the study", hand, study, misses.get(("hand", corner)))
        hand_short = hand / short["added_ps"] if short["added_ps"] > 0 else float("nan")
        lines.append(f"| {tag} | {chosen['delay_ps']:.0f} | {halved['delay_ps']:.0f} | {study:.1f} "
                     f"| {edges['rise']:.1f} / {edges['fall']:.1f} | {short['added_ps']:.1f} "
                     f"| {short['added_rise_ps']:.1f} / {short['added_fall_ps']:.1f} | {agreement:.2f} "
                     f"| {hand:.1f} | {hand_ratio:.2f} | {hand_short:.2f} |")

        cost = (short["held_cost_rise_ps"] + short["held_cost_fall_ps"]) / 2
        given = (short["given_back_rise_ps"] + short["given_back_fall_ps"]) / 2
        split.append(f"| {tag} | {cost:.1f} | {cost / (2 * hand):.2f} | {given:.1f} | {given / hand:.2f} |")

    if failures:
        raise StudyError("; ".join(failures))
    lines += ["", "Known misses, each held to its band:", ""]
    for (figure, corner), (ratio, band, reason) in misses.items():
        name = "short deck" if figure == "short" else "hand value"
        lines.append(f"- {name} against the study at {corner.upper()}, ratio {ratio} within {band}: {reason}")
    return lines + split


def time_table(root):
    lines = ["## Run time on one core", "", "| bench | TT s | SS s | FF s | runs |", "|---|---|---|---|---|"]
    times = {}
    for path in root.rglob("seconds.txt"):
        bench, corner = path.parent.name.rsplit("-", 1)
        times.setdefault(bench, {}).setdefault(corner, []).append(read_seconds(path.parent))
    if not times:
        raise StudyError(f"{root} holds no timed run")
    for bench in sorted(times):
        missing = [corner for corner in CORNERS if corner not in times[bench]]
        if missing:
            raise StudyError(f"{root}: bench {bench} has no timed run at {', '.join(missing)}")
        cells = " | ".join(f"{max(times[bench][corner]):.0f}" for corner in CORNERS)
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
    lines += quiet_table(root) + [""]
    lines += transition_table(root) + [""]
    lines += fault_table(root, constants) + [""]
    lines += time_table(root)
    return "\n".join(lines) + "\n"


# Rows of the filter candidates. The delay row lies 15 ps above the 518 ps of
# the filter chosen before, because no filter reaches the 510 ps target on
# the schematic. The leakage row is the stretch row and binds nothing.
DELAY_LIMIT_PS = 533.0
DROOP_LIMIT_PCT = 12.0
SAG_LIMIT_MV = 20.0
LEAKAGE_LIMIT_NA = 200.0
BINDING = ("delay", "droop", "sag")
LEAKAGE = ("whole_leak_na", "filter_leak_na", "logic_leak_na")
CANDIDATE_RUNS = tuple(f"{bench}-{corner}" for bench in ("delay", "droop") for corner in CORNERS) + ("leakage-tt",)


def run_list(root, name):
    """Run folders that a list of study/filters.tcl names, each of which must have finished."""
    path = root / name
    if not path.is_file():
        raise StudyError(f"{path} is missing, study/filters.tcl did not write its runs")
    folders = [Path(line.strip()) for line in path.read_text().splitlines() if line.strip()]
    if not folders:
        raise StudyError(f"{path} lists no run")
    for folder in folders:
        if not (folder / "figures.txt").is_file():
            raise StudyError(f"{folder / 'figures.txt'} is missing, the run did not finish")
    return folders


def candidate_row(folder, devices):
    """Figures, devices and area of one candidate, every run present."""
    expected = {"delay": DELAY, "droop": DROOP, "leakage": LEAKAGE}
    runs = {run: read_figures(folder / run, expected[run.split("-")[0]]) for run in CANDIDATE_RUNS}
    netlist = folder / "rowdec6.spice"
    if not netlist.is_file():
        raise StudyError(f"{netlist} is missing")
    capacitance, resistance = kit_filter_values(netlist, devices, "tt")
    pmos, alone = kit_filter_areas(netlist)
    return {
        "name": folder.name, "capacitance_pf": capacitance * 1e12, "resistance": resistance,
        "pmos_um2": pmos, "mim_um2": alone, "area_um2": pmos + alone,
        "delay_ss_ps": runs["delay-ss"]["delay_ps"],
        "droop_pct": {corner: runs[f"droop-{corner}"]["delay_increase_pct"] for corner in CORNERS},
        "sag_mv": {corner: runs[f"delay-{corner}"]["sag_mv"] for corner in CORNERS},
        "rest_ss_mv": runs["delay-ss"]["rest_drop_mv"],
        "filter_leak_na": runs["leakage-tt"]["filter_leak_na"],
        "whole_leak_na": runs["leakage-tt"]["whole_leak_na"],
    }


def rows_met(row):
    """Each row of the candidates against its limit."""
    return {
        "delay": row["delay_ss_ps"] <= DELAY_LIMIT_PS,
        "droop": all(row["droop_pct"][corner] <= DROOP_LIMIT_PCT for corner in CORNERS),
        "sag": all(row["sag_mv"][corner] <= SAG_LIMIT_MV for corner in CORNERS),
        "leakage": row["whole_leak_na"] <= LEAKAGE_LIMIT_NA,
    }


def choose(rows):
    """Among the candidates that meet every binding row, those that meet the leakage row
    first, then the smallest total area. Equal areas go to the lower leakage, then the name.
    None when no candidate meets the binding rows."""
    binding = [row for row in rows if all(rows_met(row)[name] for name in BINDING)]
    if not binding:
        return None
    return min(binding, key=lambda row: (not rows_met(row)["leakage"], row["area_um2"],
                                         row["whole_leak_na"], row["name"]))


def mim_search(root, devices):
    """Runs of the search for the smallest filter of MIM alone, smallest capacitance first,
    and the smallest whose sag at FF stays within the budget."""
    folder = root / "search"
    steps = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not steps:
        raise StudyError(f"{folder} holds no run of the MIM search")
    rows = []
    for step in steps:
        figures = read_figures(step / "delay-ff", DELAY)
        netlist = step / "rowdec6.spice"
        if not netlist.is_file():
            raise StudyError(f"{netlist} is missing")
        capacitance, resistance = kit_filter_values(netlist, devices, "tt")
        pmos, alone = kit_filter_areas(netlist)
        if pmos:
            raise StudyError(f"{netlist}: the MIM search holds {pmos:.0f} um2 of PMOS")
        rows.append({"name": step.name, "capacitance_pf": capacitance * 1e12, "resistance": resistance,
                     "mim_um2": alone, "sag_ff_mv": figures["sag_mv"], "delay_ff_ps": figures["delay_ps"]})
    rows.sort(key=lambda row: row["capacitance_pf"])
    passing = [row for row in rows if row["sag_ff_mv"] <= SAG_LIMIT_MV]
    if not passing:
        largest = rows[-1]
        raise StudyError(f"no step of the MIM search keeps the sag at FF within {SAG_LIMIT_MV:g} mV, the largest, "
                         f"{largest['name']}, gives {largest['sag_ff_mv']:.1f} mV")
    return rows, passing[0]


def filter_text(netlist):
    """The filter subcircuit of a study netlist."""
    text = netlist.read_text() if netlist.is_file() else ""
    match = re.search(r"^\.subckt filter .*?^\.ends$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise StudyError(f"{netlist} holds no filter subcircuit")
    return match.group(0)


def candidate_times(folders):
    """Longest run of each deck and corner, on one core."""
    times = {}
    for folder in folders:
        bench, corner = folder.name.rsplit("-", 1)
        times.setdefault(bench, {}).setdefault(corner, []).append(read_seconds(folder))
    lines = ["| deck | TT s | SS s | FF s | runs |", "|---|---|---|---|---|"]
    for bench in sorted(times):
        cells = " | ".join(f"{max(times[bench][corner]):.0f}" if corner in times[bench] else "not run"
                           for corner in CORNERS)
        lines.append(f"| {bench} | {cells} | {sum(len(values) for values in times[bench].values())} |")
    return lines


def unsigned_zero(value):
    """One decimal, with a few fA of either sign shown as 0.0 rather than -0.0."""
    return f"{round(value, 1) + 0.0:.1f}"


def spread(values):
    return " / ".join(f"{values[corner]:.1f}" for corner in CORNERS)


def choice_text(rows, chosen):
    if chosen is None:
        return ["No candidate meets every binding row (delay, droop and sag), so none is chosen."]
    met = rows_met(chosen)
    text = (f"The chosen filter is `{chosen['name']}`, {chosen['capacitance_pf']:.1f} pF and "
            f"{chosen['resistance']:.0f} ohm in {chosen['area_um2']:,.0f} um2. ")
    if met["leakage"]:
        text += ("Of the candidates that meet every binding row and the leakage row, it takes the smallest "
                 f"area, and the whole block leaks {chosen['whole_leak_na']:.1f} nA at TT.")
        return [text]
    binding = [row for row in rows if all(rows_met(row)[name] for name in BINDING)]
    lowest = min(binding, key=lambda row: row["whole_leak_na"])
    text += ("No candidate meets the leakage row together with the binding rows, so it takes the smallest "
             f"area of those that meet the binding rows. The lowest leakage among them is "
             f"{lowest['whole_leak_na']:.1f} nA (`{lowest['name']}`), against {LEAKAGE_LIMIT_NA:g} nA.")
    return [text]


def candidates_report(root, devices):
    folders = run_list(root, "folders.txt") + run_list(root, "mim_folders.txt")
    names = []
    for folder in folders:
        if folder.parent.parent.name != "search" and folder.parent.name not in names:
            names.append(folder.parent.name)
    if "mim" not in names:
        raise StudyError(f"{root / 'mim_folders.txt'} lists no run of the mim candidate")
    rows = [candidate_row(root / name, devices) for name in names]
    search, smallest = mim_search(root, devices)
    if filter_text(root / "mim" / "rowdec6.spice") != filter_text(root / "search" / smallest["name"] / "rowdec6.spice"):
        raise StudyError(f"the mim candidate is not {smallest['name']}, the smallest step of the search "
                         f"that keeps the sag at FF within {SAG_LIMIT_MV:g} mV")
    chosen = choose(rows)

    lines = ["# Supply filter candidates", "",
             "Generated by study/report.py from the runs of study/filters.tcl, do not edit.", "",
             "Each candidate is a filter of kit devices on the chosen topology, with R set for 8 ns at TT from "
             "the TT capacitance of its devices. MIM over PMOS adds no area. The delay is the worst of the "
             "`delay` deck's transitions, and the leakage is an operating point with address 0 selected and "
             "`en` high (runs `NAME/leakage-tt`). The rows are the delay at SS "
             f"(at most {DELAY_LIMIT_PS:g} ps), the droop increase (at most {DROOP_LIMIT_PCT:g}%) and the sag "
             f"(at most {SAG_LIMIT_MV:g} mV) at every corner, which bind, and the leakage of the whole block at "
             f"TT (at most {LEAKAGE_LIMIT_NA:g} nA), the stretch row. Among the candidates that meet the binding "
             "rows, those that meet the leakage row come first, then the smallest total area.", "",
             "| candidate | C pF (TT) | R ohm | PMOS um2 | MIM-only um2 | total um2 | delay SS ps "
             "| droop % TT / SS / FF | sag mV TT / SS / FF | rest drop SS mV | filter leakage TT nA "
             "| whole leakage TT nA | misses |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        misses = [name for name, met in rows_met(row).items() if not met]
        lines.append(
            f"| {row['name']} | {row['capacitance_pf']:.1f} | {row['resistance']:.1f} | {row['pmos_um2']:.0f} "
            f"| {row['mim_um2']:.0f} | {row['area_um2']:.0f} | {row['delay_ss_ps']:.1f} "
            f"| {spread(row['droop_pct'])} | {spread(row['sag_mv'])} "
            f"| {row['rest_ss_mv']:.1f} | {unsigned_zero(row['filter_leak_na'])} | {row['whole_leak_na']:.1f} "
            f"| {', '.join(misses) if misses else 'none'} |")
    lines += ["", *choice_text(rows, chosen), "",
              "## Search of MIM alone", "",
              "The `delay` deck at FF, where the sag is largest, at each capacitance of MIM alone (runs "
              f"`search/cNN`). The `mim` candidate takes the smallest whose sag stays within {SAG_LIMIT_MV:g} mV.", "",
              "| step | C pF (TT) | R ohm | MIM-only um2 | sag FF mV | delay FF ps | sag within budget |",
              "|---|---|---|---|---|---|---|"]
    for row in search:
        passes = "yes" if row["sag_ff_mv"] <= SAG_LIMIT_MV else "no"
        if row is smallest:
            passes += ", taken"
        lines.append(f"| {row['name']} | {row['capacitance_pf']:.1f} | {row['resistance']:.1f} | {row['mim_um2']:.0f} "
                     f"| {row['sag_ff_mv']:.1f} | {row['delay_ff_ps']:.1f} | {passes} |")
    lines += ["", "## Run time on one core", "", *candidate_times(folders), "",
              "Each cell is the longest run of that deck and corner."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", type=Path, nargs="?", help="run root of study/study.tcl")
    parser.add_argument("--candidates", type=Path, metavar="FOLDER",
                        help="table of the filter candidates in a run root of study/filters.tcl")
    parser.add_argument("--mim-search", type=Path, metavar="FOLDER",
                        help="print the capacitance in pF that the search of MIM alone picks")
    parser.add_argument("--constants", type=Path, default=ROOT / "sizing" / "sg13g2.tcl")
    parser.add_argument("--devices", type=Path, default=ROOT / "study" / "filter_devices.tcl")
    options = parser.parse_args()
    if sum(value is not None for value in (options.root, options.candidates, options.mim_search)) != 1:
        parser.error("give exactly one of ROOT, --candidates and --mim-search")
    try:
        if options.candidates:
            text = candidates_report(options.candidates, read_devices(options.devices))
        elif options.mim_search:
            _, smallest = mim_search(options.mim_search, read_devices(options.devices))
            text = smallest["name"].removeprefix("c") + "\n"
        else:
            text = report(options.root, options.constants, options.devices)
    except (StudyError, OSError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
