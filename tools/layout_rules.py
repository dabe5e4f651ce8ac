"""Kit layout rules that the kit's KLayout deck reads more loosely, checked as written.

    python3 tools/layout_rules.py CONFIG:GDS ...

The deck's Mn.e and Mn.f take a line's own wide part as a shield between it and
its neighbour, so they pass two wide lines at any space. Its LU.b passes a whole
N+Activ area once any part of it lies near a tie. Here each pair of facing edges
and each part of the diffusion counts. One line a rule and layout, pass or MISS,
and the exit status is 1 on any miss.
"""
import math
import sys

import klayout.db as db

# gds layers
ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK, DIGISUB = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21), (60, 0)
# metal, then each rule as wide width, parallel run and space (layout rules, sections 5.16 and 5.17)
WIDE_PAIR = [("f", 10.0, 10.0, 0.60)]
METALS = [
    ("M1", (8, 0), [("e", 0.30, 1.0, 0.22)] + WIDE_PAIR),
    ("M2", (10, 0), [("e", 0.39, 1.0, 0.24)] + WIDE_PAIR),
    ("M3", (30, 0), [("e", 0.39, 1.0, 0.24)] + WIDE_PAIR),
    ("M4", (50, 0), [("e", 0.39, 1.0, 0.24)] + WIDE_PAIR),
    ("M5", (67, 0), [("e", 0.39, 1.0, 0.24)] + WIDE_PAIR),
]
LU_B = 20.0  # um from any part of N+Activ in the p-well to a p+ tie (section 7.2)
CIRCLE_SIDES = 64


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def wide_space(metal, dbu, wide, run, space):
    """Places where a line of merged metal wider than wide faces another closer than space over more than run."""
    half = int(round(wide / 2 / dbu))
    # the opening keeps only the parts wider than wide
    wide_part = metal.sized(-half).sized(half)
    pairs = metal.separation_check(
        wide_part, int(round(space / dbu)), False, db.Metrics.Euclidian, None,
        int(round(run / dbu)) + 1, None, False)
    return [pair.bbox().center() for pair in pairs.each()]


def latchup(layout, cell):
    """Parts of N+Activ in the p-well that lie more than LU_B from every p+ tie."""
    nwell, digisub = flat(layout, cell, NWELL), flat(layout, cell, DIGISUB)
    pwell = db.Region(cell.bbox()) - flat(layout, cell, PWELL_BLOCK) - nwell - (digisub - digisub.sized(-1))
    activ, psd = flat(layout, cell, ACTIV), flat(layout, cell, PSD)
    nactiv = activ - psd - flat(layout, cell, NSD_BLOCK)
    ptap = activ & psd & pwell
    # A polygon inside the circle, so that no tie reaches further than LU_B.
    radius = LU_B / layout.dbu
    circle = db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                  int(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                         for k in range(CIRCLE_SIDES)])
    far = (nactiv & pwell) - ptap.minkowski_sum(circle)
    return [part.bbox().center() for part in far.each()]


def check(layout, cell):
    """{rule: sorted places in um} for every rule, empty where it holds."""
    found = {}
    for name, layer, rules in METALS:
        metal = flat(layout, cell, layer)
        for suffix, wide, run, space in rules:
            found[f"{name}.{suffix}"] = wide_space(metal, layout.dbu, wide, run, space)
    found["LU.b"] = latchup(layout, cell)
    # a pair is found from each side, so one place a pair
    return {rule: sorted({(round(p.x * layout.dbu, 3), round(p.y * layout.dbu, 3)) for p in places})
            for rule, places in found.items()}


def report(config, cell, found):
    misses = 0
    for rule, places in found.items():
        where = ", ".join(f"({x:g}, {y:g})" for x, y in places[:3])
        if len(places) > 3:
            where += f" and {len(places) - 3} more"
        line = f"{config}:drc:{cell}/{rule}: {len(places)}" + (f" at {where}" if places else "")
        print(("MISS " if places else "pass ") + line)
        misses += bool(places)
    return misses


def main(args):
    if not args:
        raise SystemExit(__doc__)
    misses = 0
    for arg in args:
        config, _, gds = arg.partition(":")
        layout = db.Layout()
        layout.read(gds)
        top = layout.top_cell()
        misses += report(config, top.name, check(layout, top))
    print(f"layout rules: {misses} missed")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
