# ------------------------------------------------------------------------
# merge_bodies.py   rppd body capacitance moved onto the resistor ends
# ------------------------------------------------------------------------

import argparse
import re
import shlex
import sys
from collections import defaultdict

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)

# The kit's MOS models add their own estimate of the gate overlap wiring
# unless pre_layout is 0, and the extraction already holds that wiring.
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class MergeError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES[(match.group(2) or "").lower()]


# ---------------------------------------------------------------- Magic's .ext
def read_ext(text):
    """Resistor subcircuits of a .ext file, each with its body and its ends,
    and the other names of each node.

    Magic writes a resistor's identifier region (the rppd body) where a
    transistor's gate goes: substrate, body, then the two ends, each end
    followed by its length and attributes.
    """
    if not re.search(r"^tech ", text, re.MULTILINE):
        raise MergeError("not a .ext file from Magic (no tech line)")
    aliases = {}
    resistors = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("equiv "):
            names = shlex.split(line)[1:]
            if len(names) != 2:
                raise MergeError(f"line {number} of the .ext: equiv needs two names")
            aliases[names[1]] = names[0]
        if not line.startswith("device rsubckt "):
            continue
        try:
            words = shlex.split(line)
        except ValueError as error:
            raise MergeError(f"line {number} of the .ext: {error}")
        if len(words) < 7:
            raise MergeError(f"line {number} of the .ext: device line too short")
        model = words[2]
        rest = words[7:]
        while rest and "=" in rest[0]:
            rest = rest[1:]
        if len(rest) != 10:
            raise MergeError(f"line {number} of the .ext: resistor {model} has {len(rest)} fields "
                             "after its parameters, not a substrate, a body and two ends")
        substrate, body, first, second = rest[0], rest[1], rest[4], rest[7]
        resistors.append({"model": model, "substrate": substrate, "body": body, "ends": (first, second),
                          "line": number})

    def resolve(name):
        seen = set()
        while name in aliases and name not in seen:
            seen.add(name)
            name = aliases[name]
        return name

    for resistor in resistors:
        resistor["substrate"] = resolve(resistor["substrate"])
        resistor["body"] = resolve(resistor["body"])
        resistor["ends"] = tuple(resolve(end) for end in resistor["ends"])
    names = {name: resolve(name) for name in aliases}
    return resistors, names


# ---------------------------------------------------------------- SPICE
def read_spice(text):
    """Devices and capacitors of one flat subcircuit written by ext2spice."""
    lines = []
    for line in text.splitlines():
        # ext2spice marks some substrate capacitors with "$ **FLOATING"
        line = line.split(" $", 1)[0]
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())

    devices, capacitors = [], []
    opened = closed = False
    for line in lines:
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if opened:
                raise MergeError("more than one .subckt in the netlist")
            opened = True
        elif key == ".ends":
            closed = True
        elif key.startswith("c"):
            if len(words) != 4:
                raise MergeError(f"capacitor line not understood: {line}")
            capacitors.append((words[1], words[2], value(words[3])))
        elif key.startswith("x"):
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    break
                nodes.append(word)
            if len(nodes) < 2:
                raise MergeError(f"device line not understood: {line}")
            params = words[1 + len(nodes):]
            devices.append({"name": words[0], "nodes": nodes[:-1], "model": nodes[-1], "params": params})
        else:
            raise MergeError(f"line not understood: {line}")
    if not (opened and closed):
        raise MergeError("the netlist holds no complete .subckt")
    if not devices:
        raise MergeError("the netlist holds no device")
    return devices, capacitors


def schematic_ports(text, cell):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise MergeError(f"the schematic has no .subckt {cell}")


def port_nodes(ports, devices, capacitors, aliases):
    """The node of each port, in the schematic's order.

    A port whose label landed on another port's net is listed under that
    net's name, so that the short reaches LVS rather than stopping here.
    """
    known = {node for device in devices for node in device["nodes"]}
    known |= {node for first, second, _ in capacitors for node in (first, second)}
    nodes = []
    for port in ports:
        node = port if port in known else aliases.get(port)
        if node not in known:
            raise MergeError(f"port {port} is missing from the extraction")
        if node != port:
            print(f"merge_bodies.py: port {port} is shorted to {node} in the layout", file=sys.stderr)
        nodes.append(node)
    return nodes


def floating(devices, capacitors, ports):
    """Nodes that only capacitors reach"""
    wired = set(ports)
    for device in devices:
        wired.update(device["nodes"])
    return sorted({node for first, second, _ in capacitors for node in (first, second)} - wired)


# ---------------------------------------------------------------- merge
def merge(devices, capacitors, resistors, ports):
    """Capacitors with every rppd body replaced by its two ends, half each.

    A body's capacitance to its own substrate terminal is dropped, because
    the kit's rppd model already holds it between the ends and that
    terminal. Returns the capacitors by node pair, the bodies with their
    ends, the capacitance that landed between a node and itself (a body's
    share to an end of its own resistor, or a dummy bar with both ends on
    one net) and the capacitance left to the model.
    """
    wired = set(ports)
    for device in devices:
        wired.update(device["nodes"])

    owners = defaultdict(list)
    for resistor in resistors:
        owners[resistor["body"]].append(resistor)

    ends = {}
    substrates = {}
    for node in floating(devices, capacitors, ports):
        found = owners.get(node, [])
        if len(found) != 1:
            raise MergeError(f"node {node} is reached only by capacitors and is the body of "
                             f"{len(found)} resistors, not exactly one")
        resistor = found[0]
        for end in resistor["ends"]:
            if end not in wired:
                raise MergeError(f"resistor body {node} (.ext line {resistor['line']}) has an end "
                                 f"{end} that no device or port reaches")
        ends[node] = resistor["ends"]
        substrates[node] = resistor["substrate"]

    # The .ext and the netlist must come from one extraction.
    for model in {resistor["model"] for resistor in resistors}:
        counted = sum(1 for resistor in resistors if resistor["model"] == model)
        listed = sum(1 for device in devices if device["model"] == model)
        if counted != listed:
            raise MergeError(f"the .ext holds {counted} {model} resistors and the netlist {listed}")

    def spread(node):
        if node in ends:
            first, second = ends[node]
            return [(first, 0.5), (second, 0.5)]
        return [(node, 1.0)]

    # ext2spice lists the capacitors in no fixed order, so they are sorted
    # to make the sums and the output the same on every run.
    pairs = {}
    shorted = 0.0
    modelled = 0.0
    for first, second, capacitance in sorted(capacitors):
        if substrates.get(first) == second or substrates.get(second) == first:
            modelled += capacitance
            continue
        for one, share in spread(first):
            for other, part in spread(second):
                amount = capacitance * share * part
                if one == other:
                    shorted += amount
                    continue
                key = tuple(sorted((one, other)))
                pairs[key] = pairs.get(key, 0.0) + amount
    return dict(sorted(pairs.items())), ends, shorted, modelled


# ---------------------------------------------------------------- output
def node_name(name):
    return name[:-1] if name.endswith("#") else name


def write(path, cell, ports, devices, pairs, source):
    nodes = {node for device in devices for node in device["nodes"]} | {node for pair in pairs for node in pair}
    names = {node: node_name(node) for node in nodes}
    if len(set(names.values())) != len(names):
        raise MergeError("two nodes would get one name once their # is dropped")

    lines = [f"* {cell}, extracted by Magic from {source}, rppd bodies merged onto their ends",
             f".subckt {cell} {' '.join(ports)}"]
    for device in devices:
        params = list(device["params"])
        if device["model"] in MOS_MODELS and not any(p.startswith("pre_layout=") for p in params):
            params.append("pre_layout=0")
        nodes = " ".join(names[node] for node in device["nodes"])
        lines.append(f"{device['name']} {nodes} {device['model']} {' '.join(params)}".rstrip())
    kept = [(pair, capacitance) for pair, capacitance in pairs.items() if capacitance > 0]
    for index, ((first, second), capacitance) in enumerate(kept):
        lines.append(f"C{index} {names[first]} {names[second]} {capacitance * 1e15:.6g}f")
    lines.append(f".ends {cell}")
    with open(path, "w") as output:
        output.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Move rppd body capacitance onto the resistor ends")
    parser.add_argument("ext", help=".ext file that Magic wrote for the flat cell")
    parser.add_argument("spice", help="netlist that ext2spice wrote from it")
    parser.add_argument("schematic", help="schematic holding the cell's .subckt line")
    parser.add_argument("output")
    parser.add_argument("--cell", default="forvel_core")
    parser.add_argument("--source", default="the drawn GDS")
    args = parser.parse_args(argv)

    try:
        with open(args.ext) as file:
            resistors, aliases = read_ext(file.read())
        with open(args.spice) as file:
            devices, capacitors = read_spice(file.read())
        with open(args.schematic) as file:
            ports = schematic_ports(file.read(), args.cell)
        ports = port_nodes(ports, devices, capacitors, aliases)

        pairs, ends, shorted, modelled = merge(devices, capacitors, resistors, ports)
        merged = [(first, second, capacitance) for (first, second), capacitance in pairs.items()]
        left = floating(devices, merged, ports)
        if left:
            raise MergeError(f"nodes still reached only by capacitors: {' '.join(left)}")
        write(args.output, args.cell, ports, devices, pairs, args.source)
    except (OSError, MergeError) as error:
        print(f"merge_bodies.py: {error}", file=sys.stderr)
        return 1

    total = sum(capacitance for _, _, capacitance in capacitors)
    written = sum(1 for capacitance in pairs.values() if capacitance > 0)
    print(f"{args.output}: {len(devices)} devices, {len(ends)} rppd bodies merged, "
          f"{written} capacitors, {sum(pairs.values()) * 1e15:.2f} fF "
          f"of {total * 1e15:.2f} fF extracted ({modelled * 1e15:.2f} fF from the bodies to their substrate "
          f"left to the rppd model, {shorted * 1e15:.2f} fF now between a node and itself)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
