"""Drawing helpers shared by the scripts that type out regular cells."""

import math

# rppd sections, l = (R - rends) weff / rsh on the 5 nm grid
RPPD_W = "0.5u"
RSH = 260.0
RENDS = 140.0
WEFF = 0.512e-6
GRID_UM = 0.005

# cmim units are square, side = sqrt(C / 1.5 fF/um2)
CMIM_DENSITY = 1.5e-3

# drawing, in xschem units
PITCH = 100
REASON_X = 140
TEXT_SIZE = 0.2

# pin offsets of the kit symbols in the orientations used here
RPPD_PINS = {"p": (0, -30), "m": (0, 30)}
NMOS_FLIPPED = {"d": (-20, -30), "g": (20, 0), "s": (-20, 30), "b": (-20, 0)}
PMOS_TURNED = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
PMOS_UPRIGHT = {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)}
CAP_PINS = {"p": (0, -30), "m": (0, 30)}
CMIM_TURNED = {"c1": (0, -30), "c0": (0, 30)}
INVERTER_PINS = {"a": (-40, 0), "y": (40, 0)}


def on_grid(metres, unit="u"):
    steps = round(metres * 1e6 / GRID_UM)
    return f"{steps * GRID_UM:.3f}".rstrip("0").rstrip(".") + unit


def rppd_length(resistance):
    return on_grid((resistance - RENDS) * WEFF / RSH)


def cmim_side(capacitance):
    # the kit symbol works out C from w and l with tcl expr, which cannot read the u suffix
    # of the spice value, so the side is written in e-6
    return on_grid(math.sqrt(capacitance / CMIM_DENSITY), "e-6")


def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


class Schematic:
    def __init__(self, banner, ports):
        self.banner = banner
        self.ports = ports
        self.texts = []
        self.wires = []
        self.instances = []
        self.labels = 0

    def text(self, text, x, y, size=TEXT_SIZE):
        self.texts.append(f"T {{{escape(text)}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, x1, y1, x2, y2, net):
        self.wires.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def place(self, symbol, x, y, attributes, rotation=0, flip=0):
        self.instances.append(f"C {{{symbol}}} {x} {y} {rotation} {flip} {{{attributes}}}")

    def port(self, symbol, x, y, net, flip=0):
        number = self.ports.index(net) + 1
        self.place(symbol, x, y, f"name=p{number} lab={net} sim_pinnumber={number}", flip=flip)

    def label(self, x, y, net, right=False, symbol="devices/lab_pin.sym"):
        self.labels += 1
        self.place(symbol, x, y, f"name=l{self.labels} sig_type=std_logic lab={net}", flip=int(right))

    def write(self, path):
        lines = ["v {xschem version=3.4.7 file_version=1.2", f"* {self.banner}", "}",
                 "G {}", "K {}", "V {}", "S {}", "E {}"]
        path.write_text("\n".join(lines + self.texts + self.wires + self.instances) + "\n")


def draw_string(schematic, sections, top_net, x, top, first=1):
    """Draw the sections from top_net downwards, return the y of every net between them."""
    taps = {top_net: top}
    net_above = top_net
    for index, (resistance, net_below, reason) in enumerate(sections):
        centre = top + PITCH // 2 + index * PITCH
        bottom = centre + PITCH // 2
        schematic.place("sg13g2_pr/rppd.sym", x, centre,
                        f"name=R{first + index} w={RPPD_W} l={rppd_length(resistance)} b=0 m=1 "
                        f"body=vss model=rppd spiceprefix=X value={resistance / 1e3:.1f}k")
        schematic.wire(x, centre - PITCH // 2, x, centre + RPPD_PINS["p"][1], net_above)
        schematic.wire(x, centre + RPPD_PINS["m"][1], x, bottom, net_below)
        schematic.text(reason, x + REASON_X, centre - 10)
        taps[net_below] = bottom
        net_above = net_below
    return taps


def draw_switch(schematic, number, bit, net_above, net_below, taps, nmos_x, pmos_x, nmos, pmos):
    """Transmission gate beside the segment it bypasses, nmos left of the string, pmos right."""
    above, below = taps[net_above], taps[net_below]
    centre = (above + below) // 2

    schematic.place("sg13g2_pr/sg13_lv_nmos.sym", nmos_x, centre,
                    f"name=M{number} {nmos} model=sg13_lv_nmos spiceprefix=X", flip=1)
    schematic.place("sg13g2_pr/sg13_lv_pmos.sym", pmos_x, centre,
                    f"name=M{number + 1} {pmos} model=sg13_lv_pmos spiceprefix=X", rotation=2, flip=1)

    for device_x, pins in ((nmos_x, NMOS_FLIPPED), (pmos_x, PMOS_TURNED)):
        lead = device_x + pins["d"][0]
        schematic.wire(lead, above, lead, centre + pins["d"][1], net_above)
        schematic.wire(lead, centre + pins["s"][1], lead, below, net_below)

    gate = nmos_x + NMOS_FLIPPED["g"][0]
    schematic.wire(gate, centre, gate + 20, centre, f"t{bit}_n")
    schematic.label(gate + 20, centre, f"t{bit}_n", right=True)
    gate = pmos_x + PMOS_TURNED["g"][0]
    schematic.wire(gate, centre, gate - 20, centre, f"t{bit}")
    schematic.label(gate - 20, centre, f"t{bit}")

    # bodies on the supply lines beside each column
    body = nmos_x + NMOS_FLIPPED["b"][0]
    schematic.wire(body, centre, body - 10, centre, "vss")
    body = pmos_x + PMOS_TURNED["b"][0]
    schematic.wire(body, centre, body + 10, centre, "vdd")


def draw_taps(schematic, nets, taps, stops):
    """Lines from the string out to both switch columns, broken at every x in stops."""
    for net in nets:
        y = taps[net]
        for x1, x2 in zip(stops, stops[1:]):
            schematic.wire(x1, y, x2, y, net)


def draw_body_lines(schematic, top, centres, nmos_x, pmos_x):
    """vss down the nmos column and vdd down the pmos column, each with its port on top."""
    for x, net in ((nmos_x + NMOS_FLIPPED["b"][0] - 10, "vss"), (pmos_x + PMOS_TURNED["b"][0] + 10, "vdd")):
        schematic.port("devices/iopin.sym", x, top, net)
        for y1, y2 in zip([top] + centres, centres):
            schematic.wire(x, y1, x, y2, net)


def draw_inverter(schematic, number, bit, y, port_x, inverter_x):
    schematic.port("devices/ipin.sym", port_x, y, f"t{bit}")
    schematic.place("sg13g2_stdcells/sg13g2_inv_1.sym", inverter_x, y, f"name=XU{number} VDD=vdd VSS=vss")
    schematic.wire(port_x, y, inverter_x + INVERTER_PINS["a"][0], y, f"t{bit}")
    schematic.wire(inverter_x + INVERTER_PINS["y"][0], y, inverter_x + 80, y, f"t{bit}_n")
    schematic.label(inverter_x + 80, y, f"t{bit}_n", right=True)


def draw_switch_row(schematic, string, switches, last_net, taps, columns, sizes, reasons):
    """Labels of the string's inner nets, the bypass switch and bit inverter of every segment, and the body
    lines; columns holds the x of the string, nmos, pmos, wire loads, inverters and ports, and reasons the
    texts beside the first switch and inverter."""
    string_x, nmos_x, pmos_x, cap_x, inverter_x, port_x, reason_x = columns
    for _, net, _ in string[:-1]:
        schematic.label(string_x, taps[net], net, symbol="devices/lab_wire.sym")

    # bypass switches, one per bit
    switched = [above for _, above, _ in switches]
    stops = [nmos_x + NMOS_FLIPPED["d"][0], cap_x, string_x, pmos_x + PMOS_TURNED["d"][0]]
    draw_taps(schematic, switched + [last_net], taps, stops)
    for index, (bit, net_above, net_below) in enumerate(switches):
        draw_switch(schematic, 2 * index + 1, bit, net_above, net_below, taps, nmos_x, pmos_x, *sizes)
        centre = (taps[net_above] + taps[net_below]) // 2
        schematic.text(reasons[0] if index == 0 else f"m{2 * index + 1}, m{2 * index + 2}: as m1, m2",
                       reason_x, centre - 30)
        draw_inverter(schematic, index + 1, bit, centre, port_x, inverter_x)
        schematic.text(reasons[1] if index == 0 else "same inverter", inverter_x - 40, centre + 30)

    # body lines, vss on the nmos column, vdd on the pmos column
    centres = [(taps[above] + taps[below]) // 2 for _, above, below in switches]
    draw_body_lines(schematic, taps[switched[0]] - 40, centres, nmos_x, pmos_x)
    return switched, centres
