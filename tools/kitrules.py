#!/usr/bin/env python3
"""Latch-up and wide-metal spacing checks"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 drawing layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# Derived layers as in the kit's KLayout deck (IHP-SG13G2 DRC rule deck,
# common derivations and table 7.2 Latch-up):
#   PWell     = layout minus NWell minus PWell:block
#   N+ Activ  = Activ not (pSD or nSD:block), and an N+ FET area is N+ in PWell
#   ptap      = Activ and pSD, in PWell
# The deck grows the ptaps in forty 0.5 um octagon steps and flags an N+ FET
# area only when the grown ptaps miss it entirely. This check flags an area
# with any part farther than 20 um from a ptap, measured as a true distance,
# so it is the stricter of the two. The deck's 1 nm cut of PWell along DigiSub
# edges only splits areas and is left out.
LATCHUP_REACH = 20.0

# Wide-line spacing, as rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR of the deck:
# (rule, layer, line wider than, parallel run above, minimum space) in um
WIDE_METAL_RULES = [("M1.e", METAL1, 0.3, 1.0, 0.22), ("M1.f", METAL1, 10.0, 10.0, 0.6)]
for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    WIDE_METAL_RULES += [(f"M{number}.e", layer, 0.39, 1.0, 0.24), (f"M{number}.f", layer, 10.0, 10.0, 0.6)]
WIDE_METAL_RULES.append(("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0))

CIRCLE_SIDES = 64


class CheckError(RuntimeError):
    pass


class Design:
    def __init__(self, path, cell_name=None):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except (RuntimeError, OSError) as error:
            raise CheckError(f"{path}: not a readable layout ({error})") from error

        if cell_name:
            self.cell = self.layout.cell(cell_name)
            if self.cell is None:
                raise CheckError(f"{path}: no cell {cell_name}")
        else:
            tops = [self.layout.cell(index).name for index in self.layout.each_top_cell()]
            if not tops:
                raise CheckError(f"{path}: no cell")
            if len(tops) > 1:
                names = ", ".join(tops[:4]) + (f" and {len(tops) - 4} more" if len(tops) > 4 else "")
                raise CheckError(f"{path}: give --cell, the top cells are {names}")
            self.cell = self.layout.cell(tops[0])
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def units(self, microns):
        return round(microns / self.dbu)

    def box_text(self, box):
        box = box.to_dtype(self.dbu)
        return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def circle(radius):
    # Corners lie on the circle, so reach is short by at most 25 nm off the axes
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                       for k in range(CIRCLE_SIDES)])


def latchup_violations(design):
    activ = design.region(ACTIV)
    outside_pwell = design.region(NWELL) + design.region(PWELL_BLOCK)
    nplus = (activ - (design.region(PSD) + design.region(NSD_BLOCK)) - outside_pwell).merged()
    ptap = ((activ & design.region(PSD)) - outside_pwell).merged()
    print(f"latch-up: {nplus.count()} N+ and {ptap.count()} ptap areas outside NWell")

    # Grow the ptaps and find N+ beyond them
    reach = ptap.minkowski_sum(circle(design.units(LATCHUP_REACH))).merged()
    beyond = nplus - reach

    # Report each failing N+ area once
    violations = []
    for area in nplus.interacting(beyond).each():
        part = beyond & db.Region(area)
        violations.append(("LU.b", part.bbox(),
                           f"N+ farther than {LATCHUP_REACH:g} um from a substrate tie"))
    return violations


def wide_metal_violations(design):
    violations = []
    for rule, layer, width, run, space in WIDE_METAL_RULES:
        metal = design.region(layer).merged()
        if metal.is_empty():
            continue

        # Find the wide parts
        # A line exactly at the width limit vanishes in the opening, and
        # TopMetal2 inside IND is never wide, both as in the deck.
        half = design.units(width / 2)
        source = metal - design.region(IND) if rule == "TM2.bR" else metal
        wide = source.sized(-half).sized(half) & metal
        narrow = metal - wide

        # Check wide against wide, then wide against narrow
        # The deck's single separation of metal against its own wide part is
        # shielded by their coincident edges and misses a gap between two wide
        # lines, so the two checks are made apart.
        distance = design.units(space)
        projection = design.units(run) + 1  # run strictly above the limit
        pairs = wide.space_check(distance, min_projection=projection)
        pairs += wide.separation_check(narrow, distance, min_projection=projection,
                                       zero_distance_mode=db.Region.NeverIncludeZeroDistance)

        found = {}
        for pair in pairs.each():
            found[pair.bbox()] = pair.distance() * design.dbu
        for box, gap in found.items():
            violations.append((rule, box, f"space {gap:.3f} um beside a line wider than {width:g} um"))
    return violations


def check(path, cell_name=None):
    design = Design(path, cell_name)
    print(f"checking cell {design.cell.name} of {path}")

    # Refuse a layout with nothing the rules read
    read = [ACTIV] + sorted({rule[1] for rule in WIDE_METAL_RULES})
    if all(design.region(layer).is_empty() for layer in read):
        raise CheckError(f"{path}: cell {design.cell.name} holds no Activ and no metal on SG13G2 layers")

    latchup = latchup_violations(design)
    metal = wide_metal_violations(design)
    return design, latchup, metal


def main():
    parser = argparse.ArgumentParser(description="SG13G2 latch-up (LU.b) and wide-metal spacing checks")
    parser.add_argument("layout", help="GDS or OASIS file")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    arguments = parser.parse_args()

    try:
        design, latchup, metal = check(arguments.layout, arguments.cell)
    except CheckError as error:
        print(f"kitrules: {error}", file=sys.stderr)
        return 1

    # List violations, then the counts
    order = {rule[0]: index for index, rule in enumerate(WIDE_METAL_RULES)}
    order["LU.b"] = -1
    listed = sorted(latchup + metal, key=lambda item: (order[item[0]], item[1].left, item[1].bottom,
                                                        item[1].right, item[1].top))
    for rule, box, text in listed:
        print(f"{rule} {design.box_text(box)}: {text}")
    print(f"kitrules.lub_violations = {len(latchup)}")
    print(f"kitrules.metal_space_violations = {len(metal)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
