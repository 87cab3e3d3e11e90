#!/usr/bin/env python3
"""Write an xschem schematic from a .cell source, a SPICE-like subcircuit body."""

import argparse
import ast
import operator
import os
import re
import shutil
import sys
import textwrap
from pathlib import Path

GENERATOR = "tools/xschem_cell.py"
KIT = "ihp-sg13g2"

# model: symbol, nodes in netlist order, nodes given as instance attributes
KIT_MODELS = {
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", ["D", "G", "S", "B"], []),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", ["D", "G", "S", "B"], []),
    "rppd": ("sg13g2_pr/rppd.sym", ["P", "M", "body"], ["body"]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", ["c0", "c1"], []),
}
CAPACITOR_SYMBOL = "devices/capa.sym"
PORT_SYMBOL = "devices/iopin.sym"
LABEL_SYMBOL = "devices/lab_pin.sym"
STDCELL_LIBRARY = "sg13g2_stdcells"
STDCELL_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
PARAMETER = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.I)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow,
             ast.USub: operator.neg, ast.UAdd: operator.pos}

# drawn sizes snap to the layout grid
GEOMETRY = ("w", "l")
GEOMETRY_GRID_UM = 0.005

# drawing, in xschem units
PORT_X = -400
PORT_PITCH = 40
COLUMN_PITCH = 760
ROW_GAP = 70
REASON_X = 140
REASON_WIDTH = 48
TEXT_SIZE = 0.25
LINE_HEIGHT = 14
HEADING_SIZE = 0.4


class CellError(Exception):
    def __init__(self, line_number, message):
        super().__init__(message)
        self.line_number = line_number
        self.message = message


class Symbol:
    def __init__(self, reference, path):
        self.reference = reference
        self.pins = {}
        self.pin_order = []
        self.format = ""
        self.box = [0.0, 0.0, 0.0, 0.0]
        self._read(path)

    def _read(self, path):
        text = path.read_text()
        block = re.search(r"^K \{(.*?)^V \{", text, re.S | re.M)
        found = re.search(r'(?<![A-Za-z_])format="((?:[^"\\]|\\.)*)"', block.group(1) if block else text)
        self.format = found.group(1) if found else ""
        numbers = {}
        xs, ys = [], []
        for line in text.splitlines():
            if not line.startswith(("L ", "B ")):
                continue
            fields = line.split(None, 6)
            try:
                x1, y1, x2, y2 = (float(value) for value in fields[2:6])
            except ValueError:
                continue
            xs += [x1, x2]
            ys += [y1, y2]
            if line.startswith("B 5 ") and len(fields) == 7:
                name = re.search(r"name=([^\s}]+)", fields[6])
                if name:
                    pin = name.group(1)
                    self.pins[pin] = ((x1 + x2) / 2, (y1 + y2) / 2)
                    self.pin_order.append(pin)
                    number = re.search(r"sim_pinnumber=(\d+)", fields[6])
                    if number:
                        numbers[pin] = int(number.group(1))
        if numbers and len(numbers) == len(self.pin_order):
            self.pin_order.sort(key=lambda pin: numbers[pin])
        if xs:
            self.box = [min(xs), min(ys), max(xs), max(ys)]

    def netlist_order(self, node_attributes):
        """Pins and node attributes in the order in which the format string writes them."""
        order = []
        for token in self.format.split():
            if token == "@pinlist":
                order += self.pin_order
            elif token.startswith("@@"):
                order.append(token[2:])
            elif token.startswith("@") and token[1:] in node_attributes:
                order.append(token[1:])
        return order


class Device:
    def __init__(self, line_number, name, model, nodes, parameters, reason, group):
        self.line_number = line_number
        self.name = name
        self.model = model
        self.nodes = nodes
        self.parameters = parameters
        self.reason = reason
        self.group = group


class Cell:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.parameters = {}
        self.notes = []
        self.groups = []
        self.devices = []


def find_xschem_library():
    if os.environ.get("XSCHEM_SHAREDIR"):
        return Path(os.environ["XSCHEM_SHAREDIR"]) / "xschem_library"
    binary = shutil.which("xschem")
    if not binary:
        raise FileNotFoundError("xschem is not on PATH and XSCHEM_SHAREDIR is not set")
    return Path(binary).resolve().parent.parent / "share" / "xschem" / "xschem_library"


def find_kit():
    if not os.environ.get("PDK_ROOT"):
        raise FileNotFoundError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / KIT
    if not kit.is_dir():
        raise FileNotFoundError(f"{kit} is not a folder")
    return kit


class Library:
    def __init__(self):
        self.kit = find_kit()
        self.roots = [find_xschem_library(), self.kit / "libs.tech" / "xschem"]
        self.symbols = {}
        self.stdcells = None

    def symbol(self, reference):
        if reference not in self.symbols:
            for root in self.roots:
                path = root / reference
                if path.is_file():
                    self.symbols[reference] = Symbol(reference, path)
                    break
            else:
                raise FileNotFoundError(f"symbol {reference} not found")
        return self.symbols[reference]

    def stdcell_ports(self, model):
        if self.stdcells is None:
            self.stdcells = {}
            for line in (self.kit / STDCELL_SPICE).read_text().splitlines():
                fields = line.split()
                if len(fields) > 1 and fields[0].lower() == ".subckt":
                    self.stdcells[fields[1]] = fields[2:]
        return self.stdcells.get(model)


def number(text):
    found = NUMBER.match(text)
    if not found:
        raise ValueError(f"'{text}' is not a number")
    scale = SUFFIXES[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def evaluate(expression, parameters):
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in parameters:
                raise ValueError(f"unknown parameter '{node.id}'")
            return parameters[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError(f"'{expression}' is not plain arithmetic")

    spice_numbers = re.sub(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|[tgkmunpf]))(?!\w)",
                           lambda found: repr(number(found.group(1))), expression, flags=re.I)
    try:
        return walk(ast.parse(spice_numbers, mode="eval"))
    except SyntaxError:
        raise ValueError(f"'{expression}' is not plain arithmetic") from None
    except ZeroDivisionError:
        raise ValueError(f"'{expression}' divides by zero") from None


def format_value(key, value):
    if key in GEOMETRY:
        steps = round(value * 1e6 / GEOMETRY_GRID_UM)
        if steps <= 0:
            raise ValueError(f"{key} = {value:g} is not a positive size")
        return f"{steps * GEOMETRY_GRID_UM:.3f}".rstrip("0").rstrip(".") + "u"
    return f"{value:.6g}"


def parse_cell(path, library):
    cell = Cell(path.stem)
    group = ""
    seen = set()
    for line_number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue

        if line.startswith("*"):
            group = line.lstrip("*").strip() or group
            if group and group not in cell.groups:
                cell.groups.append(group)
            continue

        body, _, reason = line.partition(";")
        reason = reason.strip()
        fields = body.split()
        directive = fields[0].lower()

        if directive == ".ports":
            if cell.ports:
                raise CellError(line_number, ".ports given twice")
            cell.ports = fields[1:]
            if not cell.ports:
                raise CellError(line_number, ".ports lists no port")
            for port in cell.ports:
                if not NAME.match(port):
                    raise CellError(line_number, f"bad port name '{port}'")
            if len(set(cell.ports)) != len(cell.ports):
                raise CellError(line_number, "a port is listed twice")
            continue

        if directive == ".param":
            if len(fields) < 2:
                raise CellError(line_number, ".param defines nothing")
            for field in fields[1:]:
                found = PARAMETER.match(field)
                if not found:
                    raise CellError(line_number, f"'{field}' is not name=value")
                try:
                    value = found.group(2)
                    cell.parameters[found.group(1)] = (
                        evaluate(value[1:-1], cell.parameters) if value.startswith("{") and value.endswith("}")
                        else number(value))
                except ValueError as error:
                    raise CellError(line_number, str(error)) from None
            cell.notes.append(" ".join(fields[1:]) + (f"  ({reason})" if reason else ""))
            continue

        if directive.startswith("."):
            raise CellError(line_number, f"unknown directive '{fields[0]}'")

        name = fields[0]
        if name.lower() in seen:
            raise CellError(line_number, f"device {name} is defined twice")
        seen.add(name.lower())
        if not reason:
            raise CellError(line_number, f"{name} has no reason after ';'")
        if not group:
            group = "devices"
            cell.groups.append(group)
        cell.devices.append(parse_device(line_number, fields, reason, group, cell.parameters, library))

    if not cell.ports:
        raise CellError(0, "no .ports line")
    if not cell.devices:
        raise CellError(0, "no device")
    used = {node for device in cell.devices for node in device.nodes}
    for port in cell.ports:
        if port not in used:
            raise CellError(0, f"port {port} connects to no device")
    return cell


def parse_device(line_number, fields, reason, group, cell_parameters, library):
    name = fields[0]
    if not NAME.match(name):
        raise CellError(line_number, f"bad device name '{name}'")

    if name[0] in "Cc":
        if len(fields) < 4 or any("=" in field for field in fields[1:4]):
            raise CellError(line_number, f"{name} needs two nodes and a value")
        if "wire load" not in reason.lower():
            raise CellError(line_number, f"plain capacitor {name} must be marked as an estimated wire load")
        nodes = fields[1:3]
        check_nodes(line_number, nodes)
        parameters = [("value", fields[3])] + parse_parameters(line_number, fields[4:], cell_parameters)
        return Device(line_number, name, "C", nodes, parameters, reason, group)

    if name[0] not in "Xx":
        raise CellError(line_number, f"{name} must be a subcircuit instance (X...) or a capacitor (C...)")
    positional = [field for field in fields[1:] if "=" not in field]
    if not positional:
        raise CellError(line_number, f"{name} has no nodes and no model")
    model = positional[-1]
    if model not in KIT_MODELS and not model.startswith("sg13g2_"):
        raise CellError(line_number, f"unknown model '{model}'")
    model_index = fields.index(model, 1)
    if any("=" in field for field in fields[1:model_index]):
        raise CellError(line_number, f"{name} has a parameter among its nodes")
    nodes = fields[1:model_index]
    check_nodes(line_number, nodes)
    parameters = parse_parameters(line_number, fields[model_index + 1:], cell_parameters)

    if model in KIT_MODELS:
        expected = KIT_MODELS[model][1]
    else:
        expected = library.stdcell_ports(model)
        if expected is None:
            raise CellError(line_number, f"unknown model '{model}'")
        if parameters:
            raise CellError(line_number, f"standard cell {name} takes no parameters")
    if len(nodes) != len(expected):
        raise CellError(line_number, f"{name} ({model}) needs {len(expected)} nodes "
                        f"({' '.join(expected)}), got {len(nodes)}")
    return Device(line_number, name, model, nodes, parameters, reason, group)


def parse_parameters(line_number, fields, cell_parameters):
    parameters = []
    for field in fields:
        found = PARAMETER.match(field)
        if not found:
            raise CellError(line_number, f"'{field}' is neither a node nor name=value here")
        key, value = found.groups()
        if value.startswith("{") and value.endswith("}"):
            try:
                value = format_value(key, evaluate(value[1:-1], cell_parameters))
            except ValueError as error:
                raise CellError(line_number, str(error)) from None
        parameters.append((key, value))
    return parameters


def check_nodes(line_number, nodes):
    for node in nodes:
        if not NAME.match(node):
            raise CellError(line_number, f"bad node name '{node}'")


def snap(value, grid=20):
    return grid * -(-value // grid)


def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def attribute(key, value):
    if re.search(r'[\s"{}\\]', value):
        value = '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    return f"{key}={value}"


def symbol_reference(device):
    if device.model == "C":
        return CAPACITOR_SYMBOL
    if device.model in KIT_MODELS:
        return KIT_MODELS[device.model][0]
    return f"{STDCELL_LIBRARY}/{device.model}.sym"


def instance(device, symbol, library):
    """Attributes of the instance, and its pins mapped to nets."""
    if device.model == "C":
        order, node_attributes = ["p", "m"], []
        attributes = [("name", device.name)]
    elif device.model in KIT_MODELS:
        order, node_attributes = KIT_MODELS[device.model][1:]
        # the kit's format writes @spiceprefix@name
        attributes = [("name", device.name[1:]), ("model", device.model), ("spiceprefix", "X")]
    else:
        order = library.stdcell_ports(device.model)
        node_attributes = [port for port in order if port not in symbol.pins]
        attributes = [("name", device.name)]

    written = symbol.netlist_order(node_attributes)
    if written != order:
        raise CellError(device.line_number, f"symbol {symbol.reference} writes its nodes as "
                        f"{' '.join(written)}, expected {' '.join(order)}")
    connections = dict(zip(order, device.nodes))
    for key in node_attributes:
        attributes.append((key, connections.pop(key)))
    missing = set(connections) - set(symbol.pins)
    if missing:
        raise CellError(device.line_number, f"symbol {symbol.reference} has no pin {' '.join(sorted(missing))}")
    return attributes + device.parameters, connections


def draw(cell, library, source_name):
    banner = f"generated by {GENERATOR} from {source_name}, do not edit by hand"
    lines = [
        "v {xschem version=3.4.7 file_version=1.2",
        f"* {banner}",
        "}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
    ]
    top = -200
    lines.append(f"T {{{escape(banner)}}} {PORT_X} {top - 80} 0 0 {HEADING_SIZE} {HEADING_SIZE} {{}}")

    lines.append(f"T {{ports}} {PORT_X} {top} 0 0 {HEADING_SIZE} {HEADING_SIZE} {{}}")
    for index, port in enumerate(cell.ports):
        y = top + 60 + index * PORT_PITCH
        # sim_pinnumber fixes the order of the .subckt line
        lines.append(f"C {{{PORT_SYMBOL}}} {PORT_X} {y} 0 0 "
                     f"{{name=p{index + 1} lab={port} sim_pinnumber={index + 1}}}")
    if cell.notes:
        y = top + 100 + len(cell.ports) * PORT_PITCH
        notes = [wrapped for note in cell.notes for wrapped in textwrap.wrap(note, REASON_WIDTH)]
        lines.append(f"T {{parameters}} {PORT_X} {y} 0 0 {HEADING_SIZE} {HEADING_SIZE} {{}}")
        lines.append(f"T {{{escape(chr(10).join(notes))}}} {PORT_X} {y + 40} 0 0 "
                     f"{TEXT_SIZE} {TEXT_SIZE} {{layer=8}}")

    names = set()
    labels = 0
    for column, group in enumerate(cell.groups):
        x = column * COLUMN_PITCH
        lines.append(f"T {{{escape(group)}}} {x - 40} {top} 0 0 {HEADING_SIZE} {HEADING_SIZE} {{}}")
        y = top + 60
        for device in (device for device in cell.devices if device.group == group):
            reference = symbol_reference(device)
            try:
                symbol = library.symbol(reference)
            except FileNotFoundError as error:
                raise CellError(device.line_number, str(error)) from None
            attributes, connections = instance(device, symbol, library)
            if attributes[0][1].lower() in names:
                raise CellError(device.line_number, f"instance name {attributes[0][1]} is taken")
            names.add(attributes[0][1].lower())

            reason = textwrap.wrap(device.reason, REASON_WIDTH)
            origin_y = snap(y - symbol.box[1])
            properties = " ".join(attribute(key, value) for key, value in attributes)
            lines.append(f"C {{{reference}}} {x} {origin_y:g} 0 0 {{{properties}}}")

            middle = (symbol.box[0] + symbol.box[2]) / 2
            for pin, net in connections.items():
                pin_x, pin_y = symbol.pins[pin]
                labels += 1
                lines.append(f"C {{{LABEL_SYMBOL}}} {x + pin_x:g} {origin_y + pin_y:g} 0 {int(pin_x > middle)} "
                             f"{{name=l{labels} sig_type=std_logic lab={net}}}")

            lines.append(f"T {{{escape(chr(10).join(reason))}}} {x + REASON_X + max(symbol.box[2], 0):g} "
                         f"{origin_y + symbol.box[1]:g} 0 0 {TEXT_SIZE} {TEXT_SIZE} {{layer=8}}")
            height = max(symbol.box[3] - symbol.box[1], len(reason) * LINE_HEIGHT)
            y = snap(origin_y + symbol.box[1] + height + ROW_GAP)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="the .cell file")
    parser.add_argument("-o", "--output", type=Path, help="the .sch file (default: xschem/NAME.sch)")
    arguments = parser.parse_args(argv)

    try:
        source_name = arguments.source.resolve().relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        source_name = arguments.source.name
    try:
        library = Library()
        cell = parse_cell(arguments.source, library)
        schematic = draw(cell, library, source_name)
    except CellError as error:
        where = f"{arguments.source}:{error.line_number}" if error.line_number else str(arguments.source)
        print(f"{where}: error: {error.message}", file=sys.stderr)
        return 1
    except (OSError, ValueError) as error:
        print(f"{arguments.source}: error: {error}", file=sys.stderr)
        return 1

    output = arguments.output or Path("xschem") / f"{cell.name}.sch"
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(schematic)
    partial.replace(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
