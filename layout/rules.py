# ==============================================================================
# rules.py : latch-up and wide-metal spacing measured on a GDS
# ==============================================================================
# Usage: python3 layout/rules.py GDS [CELL]
# Exits 1 on a violation and 2 when the GDS can't be read.

import math
import sys
from dataclasses import dataclass

import klayout.db as db

# ------------------------------------------------------------------------------
# Rules, um
# ------------------------------------------------------------------------------
# SG13G2 layers, (number, datatype)
ACTIV, PSD, NSD_BLOCK, NWELL = (1, 0), (14, 0), (7, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH = 20.0            # LU.b, N+ outside NWell to a substrate tie
CIRCLE_POINTS = 64          # the reach is an inscribed polygon, so it errs short

#  rule     layers                                          wider  run   space
SPACING = [
    ("M1.e", ["Metal1"],                                     0.30,  1.0,  0.22),
    ("M1.f", ["Metal1"],                                     10.0,  10.0, 0.60),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"],       0.39,  1.0,  0.24),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"],       10.0,  10.0, 0.60),
    ("TM2.bR", ["TopMetal2"],                                5.0,   50.0, 5.00),
]


@dataclass
class Finding:
    rule: str
    layer: str
    count: int
    worst: float            # smallest space found, or the N+ area out of reach in um2
    where: list


class Unreadable(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: {error}") from error
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise Unreadable(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Unreadable(f"{path}: {len(tops)} top cells, name one")
        cell = tops[0]
    if cell.bbox().empty():
        raise Unreadable(f"{path}: cell {cell.name} is empty")
    return layout, cell


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def tie_reach(layout, cell):
    """N+ outside NWell that lies farther than TIE_REACH from every substrate tie."""
    activ = region(layout, cell, ACTIV)
    nwell = region(layout, cell, NWELL)
    nplus = activ - region(layout, cell, PSD) - region(layout, cell, NSD_BLOCK) - nwell
    ties = (activ & region(layout, cell, PSD)) - nwell
    radius = TIE_REACH / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle, False))
    beyond = (nplus - reach.merged()).merged()
    where = [(box.left * layout.dbu, box.bottom * layout.dbu) for box in (p.bbox() for p in beyond.each())]
    return Finding("LU.b", "Activ", beyond.count(), beyond.area() * layout.dbu ** 2, where)


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def wide_spacing(layout, cell, rule, layer, wider, run, space):
    """Spaces under space beside a line wider than wider, over a parallel run above run."""
    metal = region(layout, cell, METALS[layer])
    half = round(wider / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Region.Euclidian, None,
                                   round(run / layout.dbu) + 1, None)
    spaces = [pair.distance() * layout.dbu for pair in pairs.each()]
    where = [(pair.bbox().left * layout.dbu, pair.bbox().bottom * layout.dbu) for pair in pairs.each()]
    return Finding(rule, layer, len(spaces), min(spaces) if spaces else math.inf, where)


def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    findings = [tie_reach(layout, cell)]
    for rule, layers, wider, run, space in SPACING:
        findings += [wide_spacing(layout, cell, rule, layer, wider, run, space) for layer in layers]
    return findings


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        findings = measure(*argv[1:])
    except Unreadable as error:
        print(f"rules: can't read {error}", file=sys.stderr)
        return 2
    failed = [finding for finding in findings if finding.count]
    for finding in findings:
        if finding.rule == "LU.b":
            figure = f"{finding.worst:.3f} um2 of N+ beyond {TIE_REACH:g} um of a tie"
        else:
            figure = f"worst space {finding.worst:.3f} um" if finding.count else "no space too small"
        where = ", ".join(f"({x:.2f}, {y:.2f})" for x, y in finding.where[:3])
        print(f"{finding.rule:7} {finding.layer:9} {finding.count:4} violations, {figure}"
              + (f" at {where}" if where else ""))
    print(f"rules: {'FAIL' if failed else 'PASS'} on {argv[1]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
