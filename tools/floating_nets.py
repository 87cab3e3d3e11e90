#!/usr/bin/env python3
"""Find nets of an extracted netlist that are joined to nothing but capacitors.

Magic 8.3 keeps the body of every poly resistor as a node of its own, named after
a corner of the body and joined only to the body's capacitance. Given the GDS, such
nets are listed as resistor bodies and do not fail; every other one does.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# a resistor this large to ground is the simulator's leak on a floating node, not a connection
LEAK_OHMS = 1e12

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
GROUNDS = {"0", "gnd"}
NODE_COUNTS = {"m": 4, "q": 3, "e": 4, "g": 4}

# gds layer and datatype, from the kit's sg13g2.lyp
POLY = (5, 0)
POLYRES = (128, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


class NetlistError(Exception):
    pass


def spice_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text)
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(path):
    """Ports and attachments of each circuit, as {name: (ports, {net: set of kinds})}."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None

    circuits = {}
    name, ports, nets = "(top)", [], defaultdict(set)
    elements = 0
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            name, ports, nets = words[1], [word for word in words[2:] if "=" not in word], defaultdict(set)
            continue
        if words[0] == ".ends":
            circuits[name] = (ports, nets)
            name, ports, nets = "(top)", [], defaultdict(set)
            continue
        if words[0].startswith("."):
            continue

        elements += 1
        kind = words[0][0]
        if kind == "x":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
        else:
            nodes = words[1:1 + NODE_COUNTS.get(kind, 2)]
        if kind == "r" and len(words) > 3 and GROUNDS & set(nodes):
            value = spice_value(words[3])
            if value is not None and value >= LEAK_OHMS:
                kind = "leak"
        for node in nodes:
            nets[node].add(kind)
        for port in ports:
            nets.setdefault(port, set())

    if nets or name != "(top)":
        circuits[name] = (ports, nets)
    if elements == 0:
        raise NetlistError(f"{path} holds no element")
    return circuits


def floating(nets):
    return sorted(net for net, kinds in nets.items()
                  if net not in GROUNDS and not (kinds - {"c", "leak"}))


def name_points(net):
    """Points that a name such as net_183_3_174_38 can stand for, in um."""
    match = re.fullmatch(r"net_(n?\d+(?:_n?\d+)*)", net)
    if not match:
        return []
    parts = match.group(1).split("_")

    def number(tokens):
        if len(tokens) > 2 or not all(token.isdigit() for token in tokens[1:]):
            return None
        text = ".".join(tokens)
        return -float(text[1:]) if text.startswith("n") else float(text)

    points = []
    for cut in range(1, len(parts)):
        x, y = number(parts[:cut]), number(parts[cut:])
        if x is not None and y is not None:
            points.append((x, y))
    return points


def resistor_corners(gds, cell):
    try:
        import klayout.db as kdb
    except ImportError:
        raise NetlistError("this interpreter has no klayout.db module, so the GDS cannot be read") from None
    if not Path(gds).is_file():
        raise NetlistError(f"cannot read {gds}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise NetlistError(f"cannot read {gds} as GDS: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise NetlistError(f"{gds} has no cell named {cell}")

    def region(layer):
        index = layout.find_layer(*layer)
        return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))

    bodies = (region(POLY) + region(POLYRES)) & region(EXTBLOCK) & region(SALBLOCK)
    corners = set()
    for polygon in bodies.merged().each():
        for point in polygon.each_point_hull():
            corners.add((point.x, point.y))
    return corners, layout.dbu


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--gds", help="the layout, to tell resistor bodies from floating nets")
    parser.add_argument("--cell", help="top cell of the GDS (default: the netlist's file name)")
    args = parser.parse_args()

    try:
        circuits = read_netlist(args.netlist)
        corners, dbu = set(), 0.001
        if args.gds:
            corners, dbu = resistor_corners(args.gds, args.cell or Path(args.netlist).stem)
    except NetlistError as error:
        print(f"floating_nets: error: {error}", file=sys.stderr)
        return 1

    failures, bodies = 0, 0
    for name, (ports, nets) in circuits.items():
        for net in floating(nets):
            on_body = any((round(x / dbu), round(y / dbu)) in corners for x, y in name_points(net))
            if on_body:
                bodies += 1
                print(f"floating_nets: note: {name}/{net} is the body of a poly resistor")
            else:
                failures += 1
                where = "port" if net in ports else "net"
                print(f"{name}/{net}: {where} joined to nothing but capacitors")
    if bodies:
        print(f"floating_nets: note: {bodies} resistor bodies")
    print(f"floating_nets: {failures} floating nets")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
