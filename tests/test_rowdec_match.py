"""Decoder schematic against the study netlist of the same sizes, with netgen."""

import json
import re
import shutil
import subprocess
from collections import Counter

import pytest

from kit import ROOT, kit_tech
from test_cell_bench import NETLISTS

STUDY = ROOT / "study"
SIZES = ROOT / "sizing" / "rowdec6_wl32.tcl"
CONSTANTS = ROOT / "sizing" / "sg13g2.tcl"
TOP = "emprow_rowdec6"
BLOCKS = ["emprow_rows8", "emprow_predec3_low", "emprow_predec3_high", "emprow_enbuf", "emprow_filter_half", TOP]
CANDIDATE = "c70"

# Properties that set each device, with the value that a missing one takes
PROPERTIES = {
    "sg13_lv_nmos": {"w": None, "l": None, "ng": 1, "m": 1},
    "sg13_lv_pmos": {"w": None, "l": None, "ng": 1, "m": 1},
    "rppd": {"w": None, "l": None, "b": 0, "m": 1},
    "cap_cmim": {"w": None, "l": None, "m": 1},
}
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

# Faults of the study netlist: a device, what is changed on it, what netgen must report and the
# device whose property error it names. netgen merges the parallel copies of a line driver into
# one device, which it names by the first copy.
FAULTS = {
    "width": ("xcore/xline_high3/XN", "w", "1.5u", "had property errors", "xcore/xline_high3/XN"),
    "copy_width": ("xcore/xline_low3_1/XN", "w", "1.5u", "had property errors", "xcore/xline_low3_0/XN"),
    "connection": ("xcore/xrow37/XN3", "gate", "xcore/low6", "Netlists do not match.", None),
}
CASES = ROOT / "tests" / "cases"


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk]?)", text.lower())
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def spice_lines(text):
    """Statements of a SPICE netlist, continuations joined and comments left out."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    return lines


def subcircuits(*texts):
    """Each subcircuit as its ports and the words of each of its statements."""
    found = {}
    for text in texts:
        current = None
        for line in spice_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = found[words[1]] = {"ports": words[2:], "lines": []}
            elif keyword == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
    return found


def element(words, circuits):
    """A statement as an instance, a device or a wire: (kind, name, nets, model, parameters)."""
    name = words[0]
    plain = [word for word in words[1:] if "=" not in word and not word.startswith("$")]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word and not word.startswith("$"))
    letter = name[0].upper()
    if letter == "X":
        model = plain[-1]
        if model in circuits:
            return "instance", name, plain[:-1], model, parameters
        if model not in TERMINALS or len(plain) - 1 != TERMINALS[model]:
            raise NetlistError(f"{name}: {model} with {len(plain) - 1} nets is no device of the kit")
        return "device", name, plain[:-1], model, parameters
    if letter == "M":
        return "device", name, plain[:4], plain[4], parameters
    if letter in "RC":
        kit = re.search(r"\$\[(\w+)\]", " ".join(words))
        if letter == "R" and kit:
            body = re.search(r"\$SUB=(\S+)", " ".join(words))
            if not body:
                raise NetlistError(f"{name}: kit resistor without its body node")
            return "device", name, [*plain[:2], body.group(1)], kit.group(1), parameters
        if letter == "C" and len(plain) >= 3 and plain[2] in TERMINALS:
            return "device", name, plain[:2], plain[2], parameters
        value = plain[2] if len(plain) >= 3 else ""
        if "m2_" not in value:
            raise NetlistError(f"{name}: {value or 'no value'} is no wire estimate of Metal2")
        return "wire", name, plain[:2], None, {}
    raise NetlistError(f"{name}: cannot read {' '.join(words)}")


def merged_nets(body, circuits):
    """Each net of a subcircuit to the net that it joins once every wire resistor is shorted.
    A group of joined nets takes its port, or else its shortest name."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for words in body["lines"]:
        kind, name, nets, _, _ = element(words, circuits)
        if kind == "wire" and name[0].upper() == "R":
            first, second = root(nets[0]), root(nets[1])
            if first == second:
                continue
            ports = [net for net in (first, second) if net in body["ports"]]
            if len(ports) == 2:
                raise NetlistError(f"{name} joins ports {first} and {second}")
            keep = ports[0] if ports else min(first, second, key=lambda net: (len(net), net))
            parent[second if keep == first else first] = keep
    return root


def flatten(circuits, top):
    """Devices of a subcircuit with every instance opened, each as its path, nets, model and
    parameters, and the count of wire resistors shorted and wire capacitors left out."""
    devices = []
    wires = Counter()

    def expand(name, nets, prefix):
        body = circuits[name]
        root = merged_nets(body, circuits)
        local = dict(zip(body["ports"], nets))

        def net(node):
            joined = root(node)
            return local[joined] if joined in local else prefix + joined

        for words in body["lines"]:
            kind, item, nodes, model, parameters = element(words, circuits)
            if kind == "wire":
                wires[item[0].upper()] += 1
            elif kind == "instance":
                inner = circuits[model]["ports"]
                if len(nodes) != len(inner):
                    raise NetlistError(f"{prefix}{item}: {len(nodes)} nets for the {len(inner)} ports of {model}")
                expand(model, [net(node) for node in nodes], f"{prefix}{item}/")
            else:
                devices.append({"name": prefix + item, "nets": [net(node) for node in nodes],
                                "model": model, "parameters": parameters})

    expand(top, list(circuits[top]["ports"]), "")
    return devices, wires


def device_key(device):
    """Model and the values of the properties that set it, in nm or as counts."""
    values = []
    for name, default in PROPERTIES[device["model"]].items():
        text = device["parameters"].get(name)
        if text is None and default is None:
            raise NetlistError(f"{device['name']}: no {name}")
        value = default if text is None else number(text)
        values.append((name, round(value * 1e9, 1) if name in ("w", "l") else value))
    return device["model"], tuple(values)


def write_flat(path, ports, devices):
    """A flat netlist in the forms that xschem writes for LVS, names kept and values as read."""
    lines = [f".subckt {TOP} {' '.join(ports)}"]
    for device in devices:
        model = device["model"]
        values = " ".join(f"{name}={device['parameters'][name]}" for name in PROPERTIES[model]
                          if name in device["parameters"])
        name = device["name"]
        nets = device["nets"]
        if model == "rppd":
            lines.append(f"R{name} {nets[0]} {nets[1]} $SUB={nets[2]} $[rppd] {values}")
        elif model == "cap_cmim":
            lines.append(f"C{name} {' '.join(nets)} cap_cmim {values}")
        else:
            lines.append(f"M{name} {' '.join(nets)} {model} {values}")
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")
    return path


def schematic_devices():
    """Open the decoder's LVS netlist of make netlist, with its blocks' netlists."""
    texts = []
    for block in BLOCKS:
        path = NETLISTS / f"{block}.spice"
        assert path.exists(), f"{path} is missing, run make netlist first"
        texts.append(path.read_text())
    circuits = subcircuits(*texts)
    devices, wires = flatten(circuits, TOP)
    assert not wires, f"the schematic holds wire elements: {dict(wires)}"
    return circuits[TOP]["ports"], devices


def study_devices(folder):
    """Write the study netlist of the chosen candidate, short its wires and open it."""
    options = subprocess.run(["tclsh", "-"], input=f"source {STUDY / 'filters.tcl'}\n"
                             f"puts [dict get [filters::candidates] {CANDIDATE}]\n",
                             capture_output=True, text=True)
    assert options.returncode == 0, options.stderr
    print(f"writing the study netlist with {CANDIDATE}: {options.stdout.strip()}")
    done = subprocess.run(["tclsh", str(STUDY / "write.tcl"), str(SIZES), str(CONSTANTS), str(folder),
                           *options.stdout.split(), "-benches", ""], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    circuits = subcircuits((folder / "rowdec6.spice").read_text())
    devices, wires = flatten(circuits, "rowdec6")
    print(f"shorted {wires['R']} wire resistors and left out {wires['C']} wire capacitors")
    assert wires["R"] > 0 and wires["C"] > 0

    # Name the complement pins as the schematic does
    rename = {port: re.sub(r"^ab(\d)$", r"a_b\1", port) for port in circuits["rowdec6"]["ports"]}
    for device in devices:
        device["nets"] = [rename.get(net, net) for net in device["nets"]]
    return [rename[port] for port in circuits["rowdec6"]["ports"]], devices


def run_netgen(folder, schematic, study):
    """Compare two flat netlists with the kit's netgen set-up and return the summary and the JSON result."""
    assert shutil.which("netgen"), "netgen is not on PATH"
    setup = kit_tech("netgen") / "ihp-sg13g2_setup.tcl"
    assert setup.is_file(), f"{setup} is missing"
    output = folder / "netgen.out"
    print(f"netgen: {schematic.name} against {study.name}")
    done = subprocess.run(["netgen", "-batch", "lvs", f"{schematic} {TOP}", f"{study} {TOP}", str(setup),
                           str(output), "-json"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=600)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    try:
        return netgen_result(folder / "netgen.json", done.stdout)
    except NetlistError as error:
        pytest.fail(str(error))


def netgen_result(path, printed):
    """The final result that netgen printed and its one flat circuit in the JSON file."""
    if not path.is_file():
        raise NetlistError(f"netgen wrote no {path.name}: {printed[-2000:]}")
    try:
        circuits = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} cannot be read: {error}") from None
    if not isinstance(circuits, list) or len(circuits) != 1 or not isinstance(circuits[0], dict):
        raise NetlistError(f"{path}: one flat circuit expected, not {str(circuits)[:200]}")
    if "Final result" not in printed:
        raise NetlistError(f"netgen printed no final result: {printed[-2000:]}")
    return printed[printed.rfind("Final result"):], circuits[0]


def clean_match(final, circuit):
    """A unique match with equal pins, no bad net or element and no property error."""
    return ("Circuits match uniquely." in final and "Property errors were found" not in final
            and "failed pin matching" not in final and not circuit.get("badnets") and not circuit.get("badelements")
            and not circuit.get("properties") and len(circuit.get("devices", [])) == 2
            and sorted(circuit["devices"][0]) == sorted(circuit["devices"][1])
            and sorted(circuit.get("pins", [[], []])[0]) == sorted(circuit.get("pins", [[], []])[1]))


@pytest.fixture(scope="module")
def flat(tmp_path_factory):
    folder = tmp_path_factory.mktemp("match")
    schematic_ports, schematic = schematic_devices()
    study_ports, study = study_devices(folder / "study")
    print(f"schematic: {len(schematic)} devices, study: {len(study)} devices")
    return {"folder": folder, "schematic": (schematic_ports, schematic), "study": (study_ports, study)}


def test_ports_are_the_same(flat):
    assert flat["schematic"][0] == flat["study"][0]


def test_devices_are_the_same_one_by_one(flat):
    counts = [Counter(device_key(device) for device in flat[side][1]) for side in ("schematic", "study")]
    for key in sorted(set(counts[0]) | set(counts[1])):
        print(f"{key[0]} {dict(key[1])}: schematic {counts[0][key]}, study {counts[1][key]}")
    assert counts[0] == counts[1]


def test_netgen_matches_the_two_uniquely(flat):
    folder = flat["folder"] / "netgen"
    folder.mkdir()
    schematic = write_flat(folder / "schematic.spice", *flat["schematic"])
    study = write_flat(folder / "study.spice", *flat["study"])
    final, circuit = run_netgen(folder, schematic, study)
    print(final.strip())
    print(f"devices: schematic {circuit['devices'][0]}, study {circuit['devices'][1]}; nets {circuit.get('nets')}")
    assert clean_match(final, circuit)


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_netgen_refuses_a_changed_study_netlist(flat, fault):
    folder = flat["folder"] / f"fault_{fault}"
    folder.mkdir()
    path, what, value, report, named = FAULTS[fault]
    ports, devices = flat["study"]
    changed = [dict(device, nets=list(device["nets"]), parameters=dict(device["parameters"])) for device in devices]
    target = [device for device in changed if device["name"] == path]
    assert len(target) == 1, f"the study netlist holds no device {path}"
    if what == "gate":
        assert value in {net for device in changed for net in device["nets"]}, f"no net {value}"
        print(f"{path}: gate from {target[0]['nets'][1]} to {value}")
        target[0]["nets"][1] = value
    else:
        print(f"{path}: {what} from {target[0]['parameters'][what]} to {value}")
        target[0]["parameters"][what] = value
    schematic = write_flat(folder / "schematic.spice", *flat["schematic"])
    study = write_flat(folder / "study.spice", ports, changed)
    final, circuit = run_netgen(folder, schematic, study)
    print(final.strip())
    assert not clean_match(final, circuit)
    assert report in final
    if named:
        assert named in (folder / "netgen.out").read_text(), f"netgen names no property error of {named}"


# Results that netgen may leave behind
@pytest.mark.parametrize("name, message", [
    ("netgen_garbled.json", "cannot be read"),
    ("netgen_two_circuits.json", "one flat circuit expected"),
    ("netgen_absent.json", "netgen wrote no"),
])
def test_unreadable_netgen_result_fails(name, message):
    print(f"reading tests/cases/{name}")
    with pytest.raises(NetlistError, match=message):
        netgen_result(CASES / name, "Final result: \nCircuits match uniquely.\n")


def test_netgen_result_without_its_final_line_fails():
    with pytest.raises(NetlistError, match="no final result"):
        netgen_result(CASES / "netgen_clean.json", "LVS Done.\n")


def test_clean_result_is_read_as_a_match():
    final, circuit = netgen_result(CASES / "netgen_clean.json", "Final result: \nCircuits match uniquely.\n")
    assert clean_match(final, circuit)
    assert not clean_match(final + "Property errors were found.\n", circuit)


@pytest.mark.parametrize("words, message", [
    (["Rwire", "a", "b", "10"], "no wire estimate of Metal2"),
    (["Xq", "a", "b", "c", "sg13_lv_nmos", "w=1u"], "is no device of the kit"),
    (["Rr", "a", "b", "$[rppd]", "w=1u"], "without its body node"),
])
def test_unknown_elements_are_refused(words, message):
    with pytest.raises(NetlistError, match=message):
        element(words, {})
