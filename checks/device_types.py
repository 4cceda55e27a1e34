"""Device types of the block's SPICE netlists."""

import re
import sys
from pathlib import Path

# Kit devices that the block may hold, with their number of nodes
TRANSISTORS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4}
KIT_DEVICES = {**TRANSISTORS, "cap_cmim": 2, "rppd": 3, "rsil": 3, "rhigh": 3}

# Wires, sources and parasitics, with their fewest tokens
ELEMENTS = {"r": 3, "c": 3, "v": 3, "i": 3, "e": 4, "b": 4}

# Devices of kinds that the block does not hold, first those that name a model
MODELLED_KINDS = {
    "d": "a diode", "q": "a bipolar transistor", "j": "a JFET", "z": "a MESFET",
    "n": "a compiled model",
}
OTHER_KINDS = {
    "l": "an inductor", "k": "an inductor coupling", "g": "a controlled source",
    "f": "a controlled source", "h": "a controlled source", "t": "a transmission line",
    "o": "a transmission line", "u": "a transmission line", "p": "a transmission line",
    "y": "a transmission line", "s": "a switch", "w": "a switch", "a": "an XSPICE model",
}

DIRECTIVES = {
    ".subckt", ".ends", ".include", ".inc", ".lib", ".endl", ".param", ".model", ".global",
    ".option", ".options", ".end", ".control", ".endc", ".tran", ".ac", ".dc", ".op", ".noise",
    ".meas", ".measure", ".ic", ".nodeset", ".temp", ".save", ".print", ".plot", ".func",
    ".csparam", ".if", ".elseif", ".else", ".endif", ".title", ".width", ".probe", ".four",
    ".sens", ".tf", ".pz", ".disto", ".sp", ".data", ".enddata",
}

NAME = re.compile(r"^[A-Za-z][^\s={}'\"()]*$")
NODE = re.compile(r"^[^\s={}'\"()]+$")
MODEL = re.compile(r"^[A-Za-z_][\w.\-+]*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[A-Za-z]*$")


class Netlist:
    def __init__(self, path):
        self.path = path
        self.read = False
        self.failures = []
        self.subckts = {}
        self.instances = []
        self.elements = dict.fromkeys("rcvieb", 0)
        self.includes = 0

    def fail(self, number, message):
        where = f"{self.path}:{number}" if number else str(self.path)
        self.failures.append((number or float("inf"), f"{where}: {message}"))


def tokens_of(text):
    """Split a line on blanks, keeping braces and quotes whole."""
    text = re.sub(r"\s*=\s*", "=", text)
    tokens, current, depth, quote = [], "", 0, None
    for character in text:
        if quote:
            current += character
            if character == quote:
                quote = None
        elif character in "'\"":
            quote = character
            current += character
        elif character in "{}":
            depth += 1 if character == "{" else -1
            current += character
        elif character.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if current:
        tokens.append(current)
    if depth != 0 or quote:
        return None
    return tokens


# xschem's LVS netlists write a kit resistor as an R element whose model and
# body node follow in a comment that netgen reads ($SUB=vss $[rppd])
LVS_MODEL = re.compile(r"(?:^|\s)\$\[([A-Za-z_][\w.\-+]*)\]")
LVS_BODY = re.compile(r"(?:^|\s)\$SUB=\S+")


def logical_lines(netlist, text):
    """Lines with their continuations, each with the number of its first line and the model
    that an LVS comment names."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"(^|\s)(\$|;|//).*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                netlist.fail(number, "continuation line with no line before it")
                continue
            lines[-1][1] += " " + line[1:]
            continue
        model = LVS_MODEL.search(raw)
        annotation = (model[1], 3 if LVS_BODY.search(raw) else 2) if model else None
        lines.append([number, line, annotation])
    return lines


def positional(tokens):
    """Tokens ahead of the parameters, or None when a bare token follows a parameter."""
    for index, token in enumerate(tokens):
        if "=" in token or token.lower() == "params:":
            rest = tokens[index + 1:] if token.lower() == "params:" else tokens[index:]
            if any("=" not in item for item in rest):
                return None
            return tokens[:index]
    return tokens


def element_parses(kind, tokens):
    if len(tokens) < ELEMENTS[kind] or not all(NODE.match(node) for node in tokens[1:3]):
        return False

    # R and C need a value, a model or a parameter after the two nodes
    if kind in "rc":
        fields = positional(tokens)
        return fields is not None and len(fields) >= 3 and len(tokens) > 3
    if kind == "b":
        return any(token.lower().startswith(("v=", "i=")) for token in tokens[3:])
    return True


def element_model(tokens):
    """Model that an R or C element names in place of a value."""
    fields = positional(tokens)
    if len(fields) >= 4 and MODEL.match(fields[3]) and not NUMBER.match(fields[3]):
        return fields[3]
    return None


def read_directive(netlist, number, line, tokens, open_subckts):
    first = tokens[0].lower()
    if first not in DIRECTIVES:
        netlist.fail(number, f"cannot parse \"{line}\", unknown directive {tokens[0]}")
    elif first == ".subckt":
        ports = positional(tokens[2:])
        if len(tokens) < 2 or not MODEL.match(tokens[1]) or ports is None:
            netlist.fail(number, f"cannot parse \"{line}\"")
            return
        name = tokens[1].lower()
        netlist.subckts.setdefault(name, set()).add(len(ports))
        open_subckts.append(name)
    elif first == ".ends":
        if open_subckts:
            open_subckts.pop()
        else:
            netlist.fail(number, ".ends with no .subckt open")

    # A .lib line of one name opens a library section, which is read in place
    elif first in (".include", ".inc", ".lib") and len(tokens) > (2 if first == ".lib" else 1):
        netlist.includes += 1


def read_element(netlist, number, line, tokens, annotation=None):
    name = tokens[0]
    kind = name[0].lower()
    if not NAME.match(name):
        netlist.fail(number, f"cannot parse \"{line}\"")
        return

    # Wires, sources and parasitics
    if kind in ELEMENTS:
        if not element_parses(kind, tokens):
            netlist.fail(number, f"cannot parse \"{line}\"")
        elif kind in "rc" and annotation:
            netlist.instances.append((number, name, kind, *annotation))
        elif kind in "rc" and element_model(tokens):
            netlist.instances.append((number, name, kind, element_model(tokens), 2))
        else:
            netlist.elements[kind] += 1
        return

    # Devices that name no model
    if kind in OTHER_KINDS:
        netlist.instances.append((number, name, kind, f"{kind.upper()} element", 0))
        return

    # Devices and subcircuits: nodes, then the model or subcircuit, then parameters
    if kind in "mx" or kind in MODELLED_KINDS:
        fields = positional(tokens)
        if fields is None or len(fields) < 3 or not MODEL.match(fields[-1]) \
                or not all(NODE.match(node) for node in fields[1:-1]):
            netlist.fail(number, f"cannot parse \"{line}\"")
        elif kind == "m" and len(fields) < 6:
            netlist.fail(number, f"cannot parse \"{line}\", a MOSFET needs four nodes and a model")
        else:
            netlist.instances.append((number, name, kind, fields[-1], len(fields) - 2))
        return
    netlist.fail(number, f"cannot parse \"{line}\"")


def read_netlist(path):
    """Subcircuits, instances and elements of one file."""
    netlist = Netlist(path)
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        netlist.fail(None, f"cannot read the netlist ({error})")
        return netlist
    netlist.read = True

    open_subckts = []
    in_control = False
    for number, line, annotation in logical_lines(netlist, text):
        # Skip control blocks, which hold commands and no elements
        if in_control:
            in_control = line.split()[0].lower() != ".endc"
            continue

        tokens = tokens_of(line)
        if not tokens:
            netlist.fail(number, f"cannot parse \"{line}\", unbalanced braces or quotes")
            continue
        first = tokens[0].lower()
        if first == ".control":
            in_control = True
        elif first == ".end":
            break
        elif first.startswith("."):
            read_directive(netlist, number, line, tokens, open_subckts)
        else:
            read_element(netlist, number, line, tokens, annotation)

    if in_control:
        netlist.fail(None, ".control with no .endc")
    for name in open_subckts:
        netlist.fail(None, f".subckt {name} has no .ends")
    return netlist


def classify(netlist, subckts):
    """Count each device by type and fail every one that is not accepted."""
    devices = {}
    hierarchy = 0
    for number, name, kind, model, nodes in netlist.instances:
        key = model.lower()

        # Instances of subcircuits defined in the netlists given
        if kind == "x" and key in subckts:
            if nodes not in subckts[key]:
                ports = " or ".join(str(count) for count in sorted(subckts[key]))
                netlist.fail(number, f"{name} has {nodes} nodes, subcircuit {model} has {ports}")
            hierarchy += 1
            continue

        # Devices
        devices[key] = devices.get(key, 0) + 1
        if kind == "m":
            if key not in TRANSISTORS:
                netlist.fail(number, f"{name} is a MOSFET of model {model}, not sg13_lv_nmos or sg13_lv_pmos")
            elif nodes != 4:
                netlist.fail(number, f"{name} has {nodes} nodes, {model} has 4")
        elif kind == "x":
            if key not in KIT_DEVICES:
                netlist.fail(number, f"{name} is {model}, which is neither a subcircuit of the "
                                     "netlists given nor an accepted kit device")
            elif nodes != KIT_DEVICES[key]:
                netlist.fail(number, f"{name} has {nodes} nodes, {model} has {KIT_DEVICES[key]}")
        elif kind in "rc":
            if key not in KIT_DEVICES or key in TRANSISTORS:
                netlist.fail(number, f"{name} is a {kind.upper()} element of model {model}, not an accepted device")
            elif nodes != KIT_DEVICES[key]:
                netlist.fail(number, f"{name} has {nodes} nodes, {model} has {KIT_DEVICES[key]}")
        elif kind in MODELLED_KINDS:
            netlist.fail(number, f"{name} is {MODELLED_KINDS[kind]} ({model}), not an accepted device")
        else:
            netlist.fail(number, f"{name} is {OTHER_KINDS[kind]}, not an accepted device")

    if netlist.read and not devices and not hierarchy:
        netlist.fail(None, "no device found")
    return devices, hierarchy


def summary(netlist, devices, hierarchy):
    found = ", ".join(f"{name} {count}" for name, count in sorted(devices.items())) or "none"
    elements = ", ".join(f"{kind.upper()} {count}" for kind, count in netlist.elements.items())
    line = f"{netlist.path}: devices {found}; elements {elements}; subcircuit instances {hierarchy}"
    if netlist.includes:
        line += f"; includes not followed {netlist.includes}"
    return line


def main(paths):
    if not paths:
        print("usage: python3 checks/device_types.py NETLIST [NETLIST ...]", file=sys.stderr)
        return 1

    # Read every file ahead of the counts, because a subcircuit may be defined in another one
    netlists = [read_netlist(path) for path in paths]
    subckts = {}
    for netlist in netlists:
        for name, ports in netlist.subckts.items():
            subckts.setdefault(name, set()).update(ports)

    failures = 0
    for netlist in netlists:
        devices, hierarchy = classify(netlist, subckts)
        for _, failure in sorted(netlist.failures, key=lambda item: item[0]):
            print(failure)
        if netlist.read:
            print(summary(netlist, devices, hierarchy))
        failures += len(netlist.failures)
    print(f"device_types: {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
