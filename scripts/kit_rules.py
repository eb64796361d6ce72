#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B = 20.0


@dataclass
class SpacingRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


SPACING = [
    SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for number in range(2, 6):
    SPACING.append(SpacingRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24))
    SPACING.append(SpacingRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6))
SPACING.append(SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# the tie is grown by an inscribed polygon, so a distance off the axes reads
# high by at most 1 - cos(pi/256), 1.5 nm at 20 um
DISC_VERTICES = 256
LISTED = 20


class MeasureError(Exception):
    pass


@dataclass
class Result:
    rule: str
    checked: bool
    figure: float | None = None
    place: tuple | None = None
    violations: list = field(default_factory=list)
    note: str = ""


def load(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError("no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"unreadable GDS ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{len(tops)} top cells, expected exactly one")
    top = tops[0]

    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
    return layout.dbu, regions


def disc(radius):
    points = []
    for k in range(DISC_VERTICES):
        angle = 2 * math.pi * k / DISC_VERTICES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(nplus, ties, reach):
    # grow the tie edge by edge, which is far faster than the region's own
    # minkowski sum once the tie is a ring
    grown = ties.dup()
    cap = db.Region(disc(reach))
    for edge in ties.edges().each():
        grown += cap.minkowski_sum(edge)
    return nplus - grown


def farthest(nplus, ties, low, high):
    # bisection in database units: everything is covered at high, not at low
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    remains = uncovered(nplus, ties, low) if low > 0 else nplus
    return high, next(remains.each()).bbox().center()


def measure_latchup(dbu, regions):
    result = Result("LU.b", checked=False)

    # N+ is every Activ outside pSD, as the kit derives it, so nSD is not read.
    # A tie must carry a contact, which the kit's deck does not ask for.
    chip = db.Region((regions["Activ"] + regions["NWell"]).bbox())
    pwell = chip - regions["NWell"] - regions["PWell.block"]
    nplus = (regions["Activ"] - regions["pSD"] - regions["nSD.block"]) & pwell
    ties = (regions["Activ"] & regions["pSD"] & pwell).interacting(regions["Cont"])

    if nplus.is_empty():
        result.note = "nothing to check, no N+ outside an NWell"
        return result
    if ties.is_empty():
        raise MeasureError("LU.b: N+ outside an NWell but no contacted substrate tie")
    result.checked = True

    limit = round(LU_B / dbu)
    box = nplus.bbox() + ties.bbox()
    reach = math.ceil(1.001 * math.hypot(box.width(), box.height())) + 1
    worst, spot = farthest(nplus, ties, 0, reach)
    result.figure = worst * dbu
    result.place = (spot.x * dbu, spot.y * dbu)

    if worst > limit:
        beyond = uncovered(nplus, ties, limit)
        for shape in nplus.interacting(beyond).each():
            piece = db.Region(shape)
            distance, spot = farthest(piece, ties, limit, worst)
            result.violations.append((spot.x * dbu, spot.y * dbu, distance * dbu, None))
    return result


def projection(pair):
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0.0
    ux, uy = first.dx() / length, first.dy() / length
    ends = [(point.x - first.p1.x) * ux + (point.y - first.p1.y) * uy for point in (second.p1, second.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def measure_spacing(rule, dbu, regions):
    result = Result(rule.name, checked=False)
    metal = regions[rule.layer]
    candidates = metal - regions["IND"] if rule.name == "TM2.bR" else metal

    # wide part, strictly wider than the rule width
    half = rule.width / 2 / dbu
    if abs(half - round(half)) > 1e-6:
        raise MeasureError(f"{rule.name}: half width {rule.width / 2} um is off the {dbu} um grid")
    wide = candidates.sized(-round(half)).sized(round(half))
    if wide.is_empty():
        result.note = f"nothing to check, no {rule.layer} wider than {rule.width:g} um"
        return result
    result.checked = True

    # sides of the wide part against every edge of the layer
    sides = wide.edges() & metal.edges()
    window = round(2 * rule.space / dbu)
    run = round(rule.run / dbu) + 1
    pairs = sides.separation_check(metal.edges(), window, False, db.Edges.Euclidian, None, run, None)

    seen = set()
    found = []
    for pair in pairs.each():
        key = frozenset(
            (min((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)), max((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)))
            for e in (pair.first, pair.second)
        )
        if key in seen:
            continue
        seen.add(key)
        found.append(pair)

    if not found:
        result.note = (f"0 violations, no neighbour within {2 * rule.space:g} um of a wide line "
                       f"over a run above {rule.run:g} um")
        return result

    closest = min(found, key=lambda pair: pair.distance())
    result.figure = closest.distance() * dbu
    centre = closest.bbox().center()
    result.place = (centre.x * dbu, centre.y * dbu)
    limit = round(rule.space / dbu)
    for pair in sorted(found, key=lambda pair: pair.distance()):
        if pair.distance() < limit:
            centre = pair.bbox().center()
            result.violations.append((centre.x * dbu, centre.y * dbu, pair.distance() * dbu,
                                      projection(pair) * dbu))
    return result


def measure(path):
    dbu, regions = load(path)
    results = [measure_latchup(dbu, regions)]
    for rule in SPACING:
        results.append(measure_spacing(rule, dbu, regions))
    return results


def describe(result):
    if result.note and result.figure is None:
        return result.note
    count = len(result.violations)
    noun = "violation" if count == 1 else "violations"
    x, y = result.place
    if result.rule == "LU.b":
        return (f"{count} {noun}, farthest N+ {result.figure:.3f} um from a substrate tie "
                f"at ({x:.3f}, {y:.3f}) um (limit {LU_B:g} um)")
    rule = next(rule for rule in SPACING if rule.name == result.rule)
    return (f"{count} {noun}, smallest space {result.figure:.3f} um beside a wide line "
            f"at ({x:.3f}, {y:.3f}) um (limit {rule.space:g} um)")


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules of IHP SG13G2 on GDS files "
                    "(exit 1 on a violation, 2 when something cannot be measured).")
    parser.add_argument("paths", nargs="+", metavar="GDS")
    paths = parser.parse_args(arguments).paths

    status = 0
    for path in paths:
        try:
            results = measure(path)
        except MeasureError as error:
            print(f"{path}: cannot measure, {error}")
            status = 2
            continue
        for result in results:
            print(f"{path} {result.rule}: {describe(result)}")
            for x, y, figure, run in result.violations[:LISTED]:
                if run is None:
                    print(f"  {result.rule} at ({x:.3f}, {y:.3f}) um: {figure:.3f} um from a tie")
                else:
                    print(f"  {result.rule} at ({x:.3f}, {y:.3f}) um: space {figure:.3f} um over {run:.3f} um")
            if len(result.violations) > LISTED:
                print(f"  and {len(result.violations) - LISTED} more")
            if result.violations and status == 0:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
