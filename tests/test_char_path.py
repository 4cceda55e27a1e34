"""Sized decoder path decks as sizing/char/path.tcl writes them, without simulation."""

import re
import subprocess

import pytest

from kit import ROOT

CORNERS = {"tt": ("mos_tt", "27", 1.2), "ss": ("mos_ss", "125", 1.08), "ff": ("mos_ff", "-40", 1.32)}
GROUPS = ("low", "high")
SIZES = ROOT / "sizing" / "rowdec6_wl32.tcl"
CONSTANTS = ROOT / "sizing" / "sg13g2.tcl"
PATH = ROOT / "sizing" / "char" / "path.tcl"

# Options of sizing/rowdec6.tcl for each sizes file, None for the committed one
TOPOLOGIES = {
    "committed": None,
    "six": ["-first", "1", "-buffer", "1", "-skew", "1", "-space", "0.21"],
    "five": ["-first", "4", "-buffer", "0", "-skew", "0.8", "-row_skew", "0.7", "-space", "0.3"],
}


def tcl_value(sizes, expression):
    """One value of the sizing files, read back through tclsh."""
    code = (f"lappend auto_path {ROOT / 'tcl'}; package require emprow::sizing\n"
            f"source {sizes}; source {CONSTANTS}; puts [{expression}]")
    done = subprocess.run(["tclsh"], input=code, capture_output=True, text=True, check=True)
    return done.stdout.strip()


def size_decoder(output, options):
    done = subprocess.run(["tclsh", str(ROOT / "sizing" / "rowdec6.tcl"), str(CONSTANTS), str(output),
                           *options], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def write_decks(sizes, folder):
    return subprocess.run(["tclsh", str(PATH), str(sizes), str(CONSTANTS), str(folder)],
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """Sizes file and deck folder of each topology."""
    root = tmp_path_factory.mktemp("char")
    found = {}
    for name, options in TOPOLOGIES.items():
        sizes = SIZES
        if options is not None:
            print(f"sizing the {name} topology with {' '.join(options)}")
            sizes = root / f"rowdec6_{name}.tcl"
            size_decoder(sizes, options)
        print(f"writing the decks of sizing/char/path.tcl for the {name} topology")
        done = write_decks(sizes, root / name)
        assert done.returncode == 0, done.stderr
        found[name] = (sizes, root / name)
    return found


@pytest.fixture(params=TOPOLOGIES)
def topology(request, written):
    sizes, outroot = written[request.param]
    gates = tcl_value(sizes, "dict get $rowdec6_wl32 gates").split()
    stage_sizes = {group: [float(value) for value in
                           tcl_value(sizes, f"dict get $rowdec6_wl32 {group} size").split()]
                   for group in GROUPS}
    skews = [1.0] * len(gates)
    skews[-4] = float(tcl_value(sizes, "dict get $rowdec6_wl32 skew"))
    skews[-2] = float(tcl_value(sizes, "dict get $rowdec6_wl32 row_skew"))
    return {"name": request.param, "sizes": sizes, "outroot": outroot, "gates": gates,
            "size": stage_sizes, "skews": skews}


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


def cell(gate, size, skew=1.0):
    name = f"{gate}_{tag(size)}"
    return name if skew == 1 else f"{name}_k{tag(skew)}"


def widths(lines, device):
    return sorted(float(re.search(r"w=([0-9.]+)u", line).group(1)) for line in lines if device in line)


# Corner lines and figures
@pytest.mark.parametrize("corner", CORNERS)
def test_corner_lines(written, corner):
    sizes, outroot = written["committed"]
    model, temp, vdd = CORNERS[corner]
    deck = read_deck(outroot, corner).splitlines()
    assert f".lib cornerMOSlv.lib {model}" in deck
    assert f".temp {temp}" in deck
    assert f".param vdd={vdd}" in deck

    # Check the thresholds and the typed-in estimates
    thresholds = {float(value) for value in re.findall(r"val=([0-9.]+)", "\n".join(deck))}
    assert thresholds == {vdd / 2}
    for group in GROUPS:
        estimate = tcl_value(sizes, f"dict get $rowdec6_wl32 delay_ps {corner} {group}")
        assert f"echo figure path_{group}_estimate_ps {estimate}" in deck
        for figure in ("ps", "worse_ps", "rise_ps", "fall_ps"):
            assert f"echo figure path_{group}_{figure} $&path_{group}_{figure}" in deck


def test_topologies_differ_in_stage_count(written):
    counts = {name: len(tcl_value(sizes, "dict get $rowdec6_wl32 gates").split())
              for name, (sizes, _) in written.items()}
    assert counts["six"] == 6 and counts["five"] == 5


# Stages, devices and loads of each topology
def test_stages(topology):
    deck = read_deck(topology["outroot"])
    placed = {name: (nets, subckt) for name, nets, subckt in instances(deck)}
    count = len(topology["gates"])
    for group in GROUPS:
        stages = zip(topology["gates"], topology["size"][group], topology["skews"])
        for stage, (gate, size, skew) in enumerate(stages, 1):
            nets, subckt = placed[f"x{group}_stage{stage}"]
            assert subckt == cell(gate, size, skew)
            output = f"{group}_wl" if stage == count else f"{group}_n{stage}"
            if gate == "inv":
                assert nets[:2] == [f"{group}_n{stage - 1}", output]
            else:
                wire = "literal4" if stage == count - 3 else "line8"
                assert nets[:4] == ["vdd", "vdd", f"{group}_{wire}", output]
        assert f"x{group}_stage{count + 1}" not in placed

        # Check that the literal and line wires start at their drivers
        for wire, driver in (("literal", count - 4), ("line", count - 2)):
            assert re.search(rf"^R{group}_{wire}1 {group}_n{driver} {group}_{wire}1 ", deck, re.M)


def test_devices(topology):
    found = subcircuits(read_deck(topology["outroot"]))
    for lines in found.values():
        assert all(" ng=1" in line and " m=" not in line for line in lines)

    # Check every inverter and NAND3 of the low group
    for gate, size, skew in zip(topology["gates"], topology["size"]["low"], topology["skews"]):
        lines = found[cell(gate, size, skew)]
        if gate == "inv":
            assert widths(lines, "nmos") == pytest.approx([0.30 * size], abs=1e-3)
            assert widths(lines, "pmos") == pytest.approx([0.60 * size], abs=1e-3)
        else:
            assert widths(lines, "nmos") == pytest.approx([0.90 * size] * 3, abs=1e-3)
            assert widths(lines, "pmos") == pytest.approx([0.60 * skew * size] * 3, abs=1e-3)


def test_skewed_nand(written):
    sizes, outroot = written["committed"]
    skew = float(tcl_value(sizes, "dict get $rowdec6_wl32 skew"))
    predecode = float(tcl_value(sizes, "lindex [dict get $rowdec6_wl32 low size] end-3"))
    assert skew != 1
    nand3 = subcircuits(read_deck(outroot))[cell("nand3", predecode, skew)]
    assert widths(nand3, "pmos") == pytest.approx([0.60 * skew * predecode] * 3, abs=1e-3)
    assert widths(nand3, "nmos") == pytest.approx([0.90 * predecode] * 3, abs=1e-3)

    # Check that the six-stage file keeps an unskewed predecode gate
    sizes, outroot = written["six"]
    predecode = float(tcl_value(sizes, "lindex [dict get $rowdec6_wl32 low size] end-3"))
    nand3 = subcircuits(read_deck(outroot))[cell("nand3", predecode)]
    assert widths(nand3, "pmos") == pytest.approx([0.60 * predecode] * 3, abs=1e-3)


def test_skews_apart(written):
    sizes, outroot = written["five"]
    placed = instances(read_deck(outroot))
    predecode, row = (float(tcl_value(sizes, f"lindex [dict get $rowdec6_wl32 low size] {index}"))
                      for index in ("end-3", "end-1"))

    # Check the side gates of each wire carry their own skew
    for wire, size, skew in (("literal", predecode, 0.8), ("line", row, 0.7)):
        sides = {subckt for name, _, subckt in placed if re.fullmatch(f"xlow_{wire}_side[0-9]+", name)}
        assert sides == {cell("nand3", size, skew)}


@pytest.mark.parametrize("group", GROUPS)
def test_loads(topology, group):
    placed = instances(read_deck(topology["outroot"]))
    stage_sizes = topology["size"][group]

    # Count the NAND3 inputs on the literal wire and on the predecoded line
    skews = topology["skews"]
    for wire, count, size, skew in (("literal", 4, stage_sizes[-4], skews[-4]),
                                    ("line", 8, stage_sizes[-2], skews[-2])):
        pattern = re.compile(f"{group}_{wire}[0-9]+")
        loads = [(nets, subckt) for _, nets, subckt in placed if any(pattern.fullmatch(net) for net in nets)]
        assert len(loads) == count
        for nets, subckt in loads:
            assert subckt == cell("nand3", size, skew)
            assert nets[:2] == ["vdd", "vdd"] and pattern.fullmatch(nets[2])

    # Check the shaping fan-out, its copies of stage 1 and the wordline load
    fanout = round(float(tcl_value(topology["sizes"], f"lindex [dict get $rowdec6_wl32 {group} effort] 0")))
    for net in (f"{group}_shape_y1", f"{group}_n0"):
        assert sum(nets[0] == net for _, nets, _ in placed) == fanout
    shaping = [subckt for name, _, subckt in placed if name.startswith(f"x{group}_shape")]
    assert shaping and set(shaping) == {cell("inv", stage_sizes[0])}
    assert (f"x{group}_wl32", [f"{group}_wl", "vdd", "0"], "wl32") in placed


@pytest.mark.parametrize("corner", CORNERS)
def test_wire(topology, corner):
    deck = read_deck(topology["outroot"], corner)
    space = tcl_value(topology["sizes"], "dict get $rowdec6_wl32 track_space_um")
    bus = float(tcl_value(topology["sizes"],
                          f"dict get [emprow::sizing::track_wire [dict get $sg13g2 {corner}] {space}] bus"))
    if float(space) == 0.21:
        assert bus == pytest.approx(float(tcl_value(topology["sizes"],
                                                    f"dict get $sg13g2 {corner} m2_bus_ff_per_um")))

    # Check each pi section's capacitors against the track at its space
    lengths = dict(zip(*[iter(tcl_value(topology["sizes"], "dict get $rowdec6_wl32 wire_um").split())] * 2))
    for group in GROUPS:
        for wire, length, sections in (("literal", lengths["literal"], 4), ("line", lengths[group], 8)):
            caps = re.findall(rf"^C{group}_{wire}[0-9]+_(?:near|far) \S+ 0 ([0-9.e+-]+)f$", deck, re.M)
            assert len(caps) == 2 * sections
            expected = bus * float(length) / sections / 2
            assert [float(value) for value in caps] == pytest.approx([expected] * len(caps), rel=1e-3)


def test_edges_named_after_the_wordline(topology):
    deck = read_deck(topology["outroot"])
    inverts = len(topology["gates"]) % 2 == 1
    for group in GROUPS:
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            trigger = other if inverts else edge
            assert (f"meas tran {group}_{edge} trig v({group}_n0) val=0.6 {trigger}=1 "
                    f"targ v({group}_wl) val=0.6 {edge}=1") in deck


# Sizes files the deck cannot build
def test_refuses_a_nand2_row_gate(tmp_path):
    print("writing the decks for a NAND2 row gate")
    sizes = tmp_path / "rowdec6_nand2.tcl"
    size_decoder(sizes, ["-row", "nand2"])
    done = write_decks(sizes, tmp_path / "decks")
    assert done.returncode == 1 and "cannot build the stages" in done.stderr
    assert not (tmp_path / "decks").exists()


def test_refuses_a_file_without_a_row_skew(tmp_path):
    sizes = tmp_path / "rowdec6_old.tcl"
    sizes.write_text(re.sub(r"^dict set rowdec6_wl32 row_skew .*\n", "", SIZES.read_text(), flags=re.M))
    done = write_decks(sizes, tmp_path / "decks")
    assert done.returncode == 1 and "has no row_skew" in done.stderr


def test_refuses_a_short_size_list(tmp_path):
    sizes = tmp_path / "rowdec6_short.tcl"
    text = SIZES.read_text()
    text = re.sub(r"(dict set rowdec6_wl32 high size \{)\S+ ", r"\1", text)
    sizes.write_text(text)
    done = write_decks(sizes, tmp_path / "decks")
    assert done.returncode == 1 and "high group has" in done.stderr
