#!/usr/bin/env python3
"""Type out xschem/trim_res.sch, the trim string with its binary bypass switches.

The schematic is typed out by this script, so edit the script and run it again
rather than editing the .sch in xschem.
"""

import sys
from pathlib import Path

from drawing import CAP_PINS, RENDS, RSH, WEFF, Schematic, draw_string, draw_switch_row

OUTPUT = Path(__file__).resolve().with_suffix(".sch")
BANNER = "typed out by xschem/trim_res.py, edit the script and run it again"

# design values
R0 = 8.028e6
FIXED = 0.76
STEP = 0.015484
FIXED_SECTIONS = 10

# switches and inverters
SWITCH_NMOS = "w=8u l=0.13u ng=2 m=1"
SWITCH_PMOS = "w=8u l=0.13u ng=2 m=1"
WIRE_LOAD = "3f"

# string from a down to b: resistance, net below the section, reason
SECTION_FIXED = FIXED * R0 / FIXED_SECTIONS
PIECE = 4 * STEP * R0
STRING = [
    (SECTION_FIXED, "f1", "one tenth of the fixed part, ten equal\nsections spread the body capacitance"),
    (SECTION_FIXED, "f2", "same section"),
    (SECTION_FIXED, "f3", "same section"),
    (SECTION_FIXED, "f4", "same section"),
    (SECTION_FIXED, "f5", "same section"),
    (SECTION_FIXED, "f6", "same section"),
    (SECTION_FIXED, "f7", "same section"),
    (SECTION_FIXED, "f8", "same section"),
    (SECTION_FIXED, "f9", "same section"),
    (SECTION_FIXED, "k5", "same section"),
    (PIECE, "g1", "segment 4, 16 steps, in pieces of 4 steps\nthat keep every section near 0.06 r0"),
    (PIECE, "g2", "same piece"),
    (PIECE, "g3", "same piece"),
    (PIECE, "k4", "same piece"),
    (PIECE, "h1", "segment 3, 8 steps, same piece as segment 4"),
    (PIECE, "k3", "same piece"),
    (PIECE, "k2", "segment 2, 4 steps"),
    (2 * STEP * R0, "k1", "segment 1, 2 steps"),
    (STEP * R0, "b", "segment 0, 1 step, at the vcm end"),
]

# bypass switch of each bit: nets above and below its segment
SWITCHES = [(4, "k5", "k4"), (3, "k4", "k3"), (2, "k3", "k2"), (1, "k2", "k1"), (0, "k1", "b")]

# subcircuit pins in order
PORTS = ["a", "b", "t4", "t3", "t2", "t1", "t0", "vdd", "vss"]

SWITCH_REASON = """m1: 8 um keeps ron under 20 kohm at ss,
-20 c and vdd/2 with margin, five in series
at code 0 add about 0.1% at tt
m2: same width as the nmos, both are
near threshold at vdd/2 in the slow corner"""
INVERTER_REASON = "smallest kit inverter, each\nswitch gate is about 10 ff"
WIRE_LOAD_REASON = "cw1 to cw5: estimated wire loads,\nlines to the switch row"
LENGTH_NOTE = f"""r0 = {R0 / 1e6:g} mohm, sized so that the typical corner trims to code 13
R(code) = r0 ({FIXED:g} + {STEP:g} code)
each section: l = (R - rends) weff / rsh with rsh = {RSH:g} ohm,
rends = {RENDS:g} ohm and weff = {WEFF * 1e6:g}u, because the rppd model
widens w by 12 nm and adds 70 ohm at each end"""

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


def trim_res():
    schematic = Schematic(BANNER, PORTS)
    schematic.text(BANNER, PORT_X, STRING_TOP - 200, 0.3)
    schematic.text(LENGTH_NOTE, REASON_X, STRING_TOP - 140, 0.25)

    # string
    taps = draw_string(schematic, STRING, "a", STRING_X, STRING_TOP)
    schematic.port("devices/iopin.sym", PORT_X, STRING_TOP - 40, "a", flip=1)
    schematic.wire(PORT_X, STRING_TOP - 40, STRING_X, STRING_TOP - 40, "a")
    schematic.wire(STRING_X, STRING_TOP - 40, STRING_X, STRING_TOP, "a")
    end = taps["b"] + 60
    schematic.wire(STRING_X, taps["b"], STRING_X, end, "b")
    schematic.wire(PORT_X, end, STRING_X, end, "b")
    schematic.port("devices/iopin.sym", PORT_X, end, "b", flip=1)

    # internal nets keep their names, then the switch row
    switched, _ = draw_switch_row(schematic, STRING, SWITCHES, SWITCHES[-1][2], taps,
                                  (STRING_X, NMOS_X, PMOS_X, CAP_X, INVERTER_X, PORT_X, SWITCH_REASON_X),
                                  (SWITCH_NMOS, SWITCH_PMOS), (SWITCH_REASON, INVERTER_REASON))

    # wire loads where the lines leave the string
    schematic.text(WIRE_LOAD_REASON, NMOS_X - 60, taps[switched[0]] - 90)
    for index, net in enumerate(switched):
        y = taps[net]
        schematic.place("devices/capa.sym", CAP_X, y - CAP_PINS["p"][1], f"name=CW{index + 1} value={WIRE_LOAD} m=1")
        schematic.label(CAP_X, y - CAP_PINS["p"][1] + CAP_PINS["m"][1], "vss")
    return schematic


def main():
    trim_res().write(OUTPUT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
