#!/usr/bin/env python3
"""Type out xschem/z_lowpass.sch, the Rg string and Cg bank that set tau_z of the copy.

The schematic is typed out by this script, so edit the script and run it again
rather than editing the .sch in xschem.
"""

import sys
from pathlib import Path

from drawing import (CAP_PINS, CMIM_TURNED, PMOS_TURNED, PMOS_UPRIGHT, Schematic, cmim_side, draw_string,
                     draw_switch_row)

OUTPUT = Path(__file__).resolve().with_suffix(".sch")
BANNER = "typed out by xschem/z_lowpass.py, edit the script and run it again"

# design values
R0 = 2.007e6
FIXED = 0.76
STEP = 0.015484
SECTIONS = 4
CFIX = 1.341e-12
CSTEP = 67.88e-15
FIXED_UNITS = 4

# switches, inverters and wire loads
SWITCH_NMOS = "w=1u l=0.13u ng=1 m=1"
SWITCH_PMOS = "w=1u l=0.13u ng=1 m=1"
BANK_PMOS = "w=0.3u l=4u ng=1 m=1"
WIRE_LOADS = [("za", "3f"), ("k5", "2f")]

BITS = [4, 3, 2, 1, 0]
PORTS = ["cc", "za", "t4", "t3", "t2", "t1", "t0", "vdd", "vss"]


def segment_bottom(bit):
    return f"k{bit}" if bit else "za"


# string from cc down to za: resistance, net below the section, reason
SECTION_FIXED = FIXED * R0 / SECTIONS
FIXED_NETS = [f"f{index}" for index in range(1, SECTIONS)] + ["k5"]
FIXED_REASONS = [f"one of {SECTIONS} equal sections of the fixed part"] + ["same section"] * (SECTIONS - 1)
SEGMENT_REASONS = {4: "segment 4, 16 steps", 3: "segment 3, 8 steps", 2: "segment 2, 4 steps",
                   1: "segment 1, 2 steps", 0: "segment 0, 1 step, at the copy gate"}
STRING = ([(SECTION_FIXED, net, reason) for net, reason in zip(FIXED_NETS, FIXED_REASONS)]
          + [(2 ** bit * STEP * R0, segment_bottom(bit), SEGMENT_REASONS[bit]) for bit in BITS])

# bypass switch of each bit: nets above and below its segment
SWITCHES = [(bit, f"k{bit + 1}", segment_bottom(bit)) for bit in BITS]

DESIGN_NOTE = f"""r0 = {R0 / 1e6:g} mohm, a quarter of the filter resistor
Rg(code) = r0 ({FIXED:g} + {STEP:g} code)
Cg(code) = cfix + cstep code, cfix = {CFIX * 1e12:g} pf, cstep = {CSTEP * 1e15:g} ff
tau_z follows Rg times a bank trimmed by the same code
cmim units are square, side = sqrt(C / 1.5 ff/um2) on the 5 nm grid"""
SWITCH_REASON = """m1: ron stays under 100 kohm beside a 500 kohm
segment, and no dc current flows through it
m2: the string sits near vdd - 0.3 v,
where the pmos conducts"""
INVERTER_REASON = "smallest kit inverter"
WIRE_LOAD_REASON = "cw1, cw2: estimated wire loads"
FIXED_BANK_REASON = f"xc1 to xc{FIXED_UNITS}: cfix in {FIXED_UNITS} equal units\nto vdd, the source rail of the copy"
BANK_SWITCH_REASON = f"""xc{FIXED_UNITS + 1} to xc{FIXED_UNITS + len(BITS)} are in circuit when their bit is 1
m{2 * len(BITS) + 1} to m{3 * len(BITS)}: long, because a short switch leaks
enough at 85 c to keep an open unit in circuit,
and its 1 mohm of ron is nothing against the unit's reactance"""

# drawing, in xschem units
STRING_X = 0
STRING_TOP = 0
NMOS_X = -220
PMOS_X = 420
CAP_X = -80
INVERTER_X = -560
PORT_X = -700
REASON_X = 140
SWITCH_REASON_X = 540
BANK_X = 900
FIXED_PITCH = 200
UNIT_PITCH = 220


def z_lowpass():
    schematic = Schematic(BANNER, PORTS)
    schematic.text(BANNER, PORT_X, STRING_TOP - 200, 0.3)
    schematic.text(DESIGN_NOTE, REASON_X, STRING_TOP - 140, 0.25)

    # rg string
    taps = draw_string(schematic, STRING, "cc", STRING_X, STRING_TOP)
    schematic.port("devices/iopin.sym", PORT_X, STRING_TOP - 40, "cc", flip=1)
    schematic.wire(PORT_X, STRING_TOP - 40, STRING_X, STRING_TOP - 40, "cc")
    schematic.wire(STRING_X, STRING_TOP - 40, STRING_X, STRING_TOP, "cc")
    switched, centres = draw_switch_row(schematic, STRING, SWITCHES, "za", taps,
                                        (STRING_X, NMOS_X, PMOS_X, CAP_X, INVERTER_X, PORT_X, SWITCH_REASON_X),
                                        (SWITCH_NMOS, SWITCH_PMOS), (SWITCH_REASON, INVERTER_REASON))

    # wire loads where the lines leave the string
    schematic.text(WIRE_LOAD_REASON, NMOS_X - 60, taps[switched[0]] - 70)
    for index, (net, value) in enumerate(WIRE_LOADS):
        y = taps[net] - CAP_PINS["p"][1]
        schematic.place("devices/capa.sym", CAP_X, y, f"name=CW{index + 1} value={value} m=1")
        schematic.label(CAP_X, y + CAP_PINS["m"][1], "vss")

    # cg bank beside the za end, vdd line on top at the level of the last switch
    rail = centres[-1]
    switch_y = rail + 60
    cap_y = rail + 150
    bus = cap_y + 90
    rail_stops = [PMOS_X + PMOS_TURNED["b"][0] + 10]
    bus_stops = [PORT_X, STRING_X]
    schematic.wire(STRING_X, taps["za"], STRING_X, bus, "za")
    schematic.port("devices/iopin.sym", PORT_X, bus, "za", flip=1)

    # fixed units
    for index in range(FIXED_UNITS):
        x = BANK_X + index * FIXED_PITCH
        side = cmim_side(CFIX / FIXED_UNITS)
        schematic.place("sg13g2_pr/cap_cmim.sym", x, cap_y,
                        f"name=C{index + 1} model=cap_cmim w={side} l={side} m=1 spiceprefix=X", rotation=2, flip=1)
        schematic.wire(x, rail, x, cap_y + CMIM_TURNED["c1"][1], "vdd")
        schematic.wire(x, cap_y + CMIM_TURNED["c0"][1], x, bus, "za")
        rail_stops.append(x)
        bus_stops.append(x)
    schematic.text(FIXED_BANK_REASON, BANK_X - 20, rail - 60)

    # binary units, each with its switch to vdd
    first_unit = BANK_X + FIXED_UNITS * FIXED_PITCH + UNIT_PITCH // 2
    schematic.text(BANK_SWITCH_REASON, first_unit - 80, rail - 80)
    for index, bit in enumerate(BITS):
        x = first_unit + index * UNIT_PITCH
        side = cmim_side(2 ** bit * CSTEP)
        number = FIXED_UNITS + index + 1
        schematic.place("sg13g2_pr/cap_cmim.sym", x, cap_y,
                        f"name=C{number} model=cap_cmim w={side} l={side} m=1 spiceprefix=X", rotation=2, flip=1)
        schematic.wire(x, cap_y + CMIM_TURNED["c0"][1], x, bus, "za")
        schematic.text(f"{2 ** bit} step{'s' if bit else ''}", x - 20, bus + 20)

        device_x = x - PMOS_UPRIGHT["d"][0]
        schematic.place("sg13g2_pr/sg13_lv_pmos.sym", device_x, switch_y,
                        f"name=M{2 * len(BITS) + index + 1} {BANK_PMOS} model=sg13_lv_pmos spiceprefix=X")
        schematic.wire(x, rail, x, switch_y + PMOS_UPRIGHT["s"][1], "vdd")
        schematic.wire(x, switch_y + PMOS_UPRIGHT["d"][1], x, cap_y + CMIM_TURNED["c1"][1], f"c{bit}")
        schematic.label(x, cap_y + CMIM_TURNED["c1"][1], f"c{bit}", symbol="devices/lab_wire.sym")
        schematic.wire(x, switch_y, x + 20, switch_y, "vdd")
        schematic.wire(x + 20, switch_y, x + 20, rail, "vdd")
        gate = device_x + PMOS_UPRIGHT["g"][0]
        schematic.wire(gate, switch_y, gate - 20, switch_y, f"t{bit}_n")
        schematic.label(gate - 20, switch_y, f"t{bit}_n")
        rail_stops += [x, x + 20]
        bus_stops.append(x)

    for x1, x2 in zip(rail_stops, rail_stops[1:]):
        schematic.wire(x1, rail, x2, rail, "vdd")
    for x1, x2 in zip(bus_stops, bus_stops[1:]):
        schematic.wire(x1, bus, x2, bus, "za")
    return schematic


def main():
    z_lowpass().write(OUTPUT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
