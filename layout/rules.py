#!/usr/bin/env python3
"""Latch-up and wide-metal spacing check."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# Drawing layers of the kit's layer map
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LU_B_UM = 20.0

# Circle used for Euclidean distance. Its corners lie on the circle, so the
# covered area is slightly too small and a distance reads at most 0.008 %
# high, never low.
CIRCLE_POINTS = 256


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: tuple
    width_um: float
    run_um: float
    space_um: float
    exclude: tuple = None


# Wide-line spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR. A line is wide
# where an opening by half the width leaves it, and the run is the projection
# of one edge on the other, as in the kit's deck.
SPACING_RULES = [
    SpacingRule("M1.e", METAL1, 0.3, 1.0, 0.22),
    SpacingRule("M1.f", METAL1, 10.0, 10.0, 0.6),
]
for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    SPACING_RULES.append(SpacingRule(f"M{number}.e", layer, 0.39, 1.0, 0.24))
    SPACING_RULES.append(SpacingRule(f"M{number}.f", layer, 10.0, 10.0, 0.6))
# TM2.bR is only a recommended rule in the kit's deck, and is always held here
SPACING_RULES.append(SpacingRule("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0, exclude=IND))


class LayoutError(Exception):
    pass


@dataclass
class Result:
    cell: str
    rule: str
    value: float
    limit: float
    passed: bool
    text: str


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def covered(targets, ties, radius):
    """True when every point of targets lies within radius of ties."""
    return uncovered(targets, ties, radius).is_empty()


def uncovered(targets, ties, radius):
    reach = ties.minkowski_sum(circle(radius)) + ties if radius > 0 else ties
    return targets - reach


def farthest_distance(targets, ties):
    """Largest distance in database units from a point of targets to ties."""
    box = targets.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height())) + 1
    if covered(targets, ties, low):
        return 0, None
    while high - low > 1:
        middle = (low + high) // 2
        if covered(targets, ties, middle):
            high = middle
        else:
            low = middle
    farthest = next(uncovered(targets, ties, low).each())
    return high, farthest.bbox().center()


def check_lu_b(layout, cell):
    """LU.b: every point of N+ Activ in the p-well within 20 um of a p-well tie.

    The kit's deck flags only an N+ area with no part inside ties grown by
    20 um in octagon steps. Here the farthest point of every area counts, at
    its Euclidean distance, so a long strip that starts near a tie fails.
    """
    dbu = layout.dbu

    # Derive p-well, N+ Activ and ties as the kit's deck does
    extent = db.Region(cell.bbox())
    digisub = region(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = extent - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL) - digisub_gap
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nactiv = activ - (psd + region(layout, cell, NSD_BLOCK))
    n_active = nactiv & pwell
    ties = (activ & psd) & pwell

    if n_active.is_empty():
        return Result(cell.name, "LU.b", 0.0, LU_B_UM, True, "no N+ Activ in the p-well")
    if ties.is_empty():
        return Result(cell.name, "LU.b", math.inf, LU_B_UM, False,
                      "N+ Activ in the p-well but no substrate tie")
    distance, where = farthest_distance(n_active, ties)
    value = distance * dbu
    passed = value <= LU_B_UM
    text = f"farthest N+ point {value:.3f} um from a substrate tie (at most {LU_B_UM:g})"
    if where is not None:
        text += f" near ({where.x * dbu:.3f}, {where.y * dbu:.3f})"
    return Result(cell.name, "LU.b", value, LU_B_UM, passed, text)


def check_spacing(layout, cell, rule):
    """Smallest space beside a wide line with a long enough run."""
    dbu = layout.dbu
    metal = region(layout, cell, rule.layer)
    base = metal - region(layout, cell, rule.exclude) if rule.exclude else metal
    half = round(rule.width_um / 2 / dbu)
    wide = base.sized(-half).sized(half)
    if wide.is_empty():
        return Result(cell.name, rule.name, math.inf, rule.space_um, True,
                      f"no line wider than {rule.width_um:g} um")

    # Look up to twice the required space, so that a passing space is shown too
    search = 2 * round(rule.space_um / dbu)
    run = round(rule.run_um / dbu) + 1
    pairs = metal.separation_check(wide, search, False, db.Region.Euclidian, None, run, None)
    if pairs.is_empty():
        return Result(cell.name, rule.name, math.inf, rule.space_um, True,
                      f"no space under {2 * rule.space_um:g} um beside a wide line")
    smallest = min(pairs.each(), key=lambda pair: pair.distance())
    value = smallest.distance() * dbu
    where = smallest.bbox().center()
    passed = value >= rule.space_um - dbu / 2
    text = (f"smallest space {value:.3f} um beside a wide line (at least {rule.space_um:g})"
            f" near ({where.x * dbu:.3f}, {where.y * dbu:.3f})")
    return Result(cell.name, rule.name, value, rule.space_um, passed, text)


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})") from error
    tops = []
    for cell in layout.top_cells():
        if cell.bbox().empty():
            print(f"rules: {path}: cell {cell.name} is empty, not checked", flush=True)
        else:
            tops.append(cell)
    if not tops:
        raise LayoutError(f"{path}: empty layout")
    return layout, tops


def check_file(path):
    layout, tops = read_layout(path)
    results = []
    for cell in tops:
        print(f"rules: {path}: cell {cell.name}", flush=True)
        results.append(check_lu_b(layout, cell))
        for rule in SPACING_RULES:
            results.append(check_spacing(layout, cell, rule))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    errors = 0
    violations = 0
    for path in args.gds:
        print(f"rules: reading {path}", flush=True)
        try:
            results = check_file(path)
        except LayoutError as error:
            print(f"rules: ERROR {error}", flush=True)
            errors += 1
            continue
        for result in results:
            status = "ok" if result.passed else "VIOLATION"
            print(f"rules: {result.cell:24s} {result.rule:7s} {status:9s} {result.text}", flush=True)
            violations += not result.passed

    print(f"rules: {violations} violations, {errors} unreadable layouts")
    return 1 if violations or errors else 0


if __name__ == "__main__":
    sys.exit(main())
