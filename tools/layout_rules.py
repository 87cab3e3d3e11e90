#!/usr/bin/env python3
"""Check latch-up tie distance (LU.b) and wide-line spacing on a drawn SG13G2 cell."""

import argparse
import sys
from collections import namedtuple
from pathlib import Path

try:
    import klayout.db as kdb
except ImportError:
    sys.exit("layout_rules: error: this interpreter has no klayout.db module, run it with $PYTHON_EXE")

# gds layer and datatype, from the kit's sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD:block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# limits in um from SG13G2 Layout Rules, sections 5.16, 5.17, 5.25 and 7.2.2
LU_B = 20.0

WideLineRule = namedtuple("WideLineRule", "name space width run")
M1_E = WideLineRule("M1.e", 0.22, 0.3, 1.0)
M1_F = WideLineRule("M1.f", 0.60, 10.0, 10.0)
MN_E = WideLineRule("Mn.e", 0.24, 0.39, 1.0)
MN_F = WideLineRule("Mn.f", 0.60, 10.0, 10.0)
TM2_BR = WideLineRule("TM2.bR", 5.0, 5.0, 50.0)

WIDE_LINE_RULES = {
    "Metal1": (M1_E, M1_F),
    "Metal2": (MN_E, MN_F),
    "Metal3": (MN_E, MN_F),
    "Metal4": (MN_E, MN_F),
    "Metal5": (MN_E, MN_F),
    "TopMetal2": (TM2_BR,),
}

CIRCLE_POINTS = 64


class LayoutError(Exception):
    pass


def read_layers(gds, top):
    path = Path(gds)
    if not path.is_file():
        raise LayoutError(f"cannot read {gds}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {gds} as GDS: {error}") from None
    cell = layout.cell(top)
    if cell is None:
        raise LayoutError(f"{gds} has no cell named {top}")

    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            regions[name] = kdb.Region()
        else:
            regions[name] = kdb.Region(cell.begin_shapes_rec(index))
    if all(region.is_empty() for region in regions.values()):
        raise LayoutError(f"cell {top} has no shapes on any SG13G2 layer this check reads")
    return layout, regions


def to_dbu(value, dbu):
    return round(value / dbu)


def where(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def check_latchup(layers, dbu):
    # n+ and p+ in the p-well, derived as the kit's drc deck does
    wells = layers["NWell"] + layers["PWell:block"]
    nplus = layers["Activ"] - layers["pSD"] - layers["nSD:block"] - wells
    pplus = (layers["Activ"] & layers["pSD"]) - wells

    # a tie counts only with a contact under metal1
    ties = pplus.overlapping(layers["Cont"] & layers["Metal1"])

    # the inscribed polygon falls short of the true circle by 0.024 um,
    # so an N+ area within that margin of the limit is flagged rather than passed
    reach = to_dbu(LU_B, dbu)
    circle = kdb.Polygon.ellipse(kdb.Box(-reach, -reach, reach, reach), CIRCLE_POINTS)
    far = nplus - ties.merged().minkowski_sum(circle)

    return [f"LU.b Activ {where(polygon.bbox(), dbu)}: N+ active more than {LU_B:g} um from every substrate tie"
            for polygon in far.merged().each()]


def check_wide_spacing(metal, layer, rule, dbu):
    half = to_dbu(rule.width / 2, dbu)
    # the opening keeps only the parts wider than the rule width
    wide = metal.sized(-half).sized(half)

    # shielding is off because each wide line's own edge would hide it from the neighbouring wide line
    pairs = metal.separation_check(wide, to_dbu(rule.space, dbu), False, kdb.Metrics.Euclidian,
                                   None, to_dbu(rule.run, dbu) + 1, None, False)

    # a gap between two wide lines is found once from each side
    lines, seen = [], set()
    for pair in pairs.each():
        box = pair.bbox()
        key = (box.left, box.bottom, box.right, box.top)
        if key in seen:
            continue
        seen.add(key)
        centre = box.center()
        lines.append(f"{rule.name} {layer} at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}): "
                     f"space {pair.distance() * dbu:.3f} um, needs {rule.space:g} um beside lines "
                     f"wider than {rule.width:g} um over a run above {rule.run:g} um")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args()

    # keep the layout alive, because the regions read its shapes lazily
    try:
        layout, layers = read_layers(args.gds, args.cell)
    except LayoutError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 1
    dbu = layout.dbu

    for name, region in layers.items():
        if region.is_empty():
            number, datatype = LAYERS[name]
            print(f"layout_rules: note: no shapes on {name} ({number}/{datatype}) in {args.cell}")

    violations = check_latchup(layers, dbu)
    for layer, rules in WIDE_LINE_RULES.items():
        metal = layers[layer]
        if layer == "TopMetal2":
            # TM2.bR is not checked inside inductors
            metal = metal - layers["IND"]
        for rule in rules:
            violations += check_wide_spacing(metal, layer, rule, dbu)

    for line in violations:
        print(line)
    print(f"layout_rules: {len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
