#!/usr/bin/env python3
# Kokarev layout rule check

import argparse
import dataclasses
import math
import pathlib
import sys

import klayout.db as db
import numpy

# kit layers (sg13g2.lyp)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)

LATCHUP_REACH = 20.0

# layer name, layer, then kit rule, wider than, run above, least space (um)
WIDE_SPACING = [
    ("Metal1", (8, 0), [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)]),
    ("Metal2", (10, 0), [("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.6)]),
    ("Metal3", (30, 0), [("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.6)]),
    ("Metal4", (50, 0), [("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.6)]),
    ("Metal5", (67, 0), [("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.6)]),
    ("TopMetal2", (134, 0), [("TM2.bR", 5.0, 50.0, 5.0)]),
]

# The kit's deck passes an N+ polygon when any part of it touches the tie grown by 20 um,
# runs TM2.bR only as a recommended rule and outside IND, and shields its sep check, so two
# lines that are both wide are never compared. Here every part of N+ must be in reach, TM2.bR
# always applies, and every pair of facing edges is measured.

EXAMPLES = 3


class CheckError(Exception):
    pass


@dataclasses.dataclass
class Violation:
    rule: str
    x: float
    y: float
    measured: float | None
    required: float

    def shortfall(self):
        if self.measured is None:
            return math.inf
        return abs(self.measured - self.required)


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


# layout access

def load_cell(path, cell_name=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {str(error).splitlines()[0]}")
    if layout.cells() == 0:
        raise CheckError(f"{path} holds no cell")
    if cell_name is None:
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells ({', '.join(tops)}), pick one with --cell")
        cell_name = tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path} has no cell {cell_name}")
    if cell.bbox().empty():
        raise CheckError(f"cell {cell_name} in {path} is empty")
    return layout, cell


def layer_region(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# LU.b derivations (layout rules 4.2, deck ihp-sg13g2.drc)

def in_pwell(region, nwell, pwell_block, pwell):
    return (region - (nwell + pwell_block)) + (region & pwell)


def n_plus_outside_well(activ, psd, nsd_block, nwell, pwell_block, pwell):
    # The collector Activ of npn13G2 counts, as in the kit's deck, and its own pSD ring is its tie.
    n_plus = activ - (psd + nsd_block)
    return in_pwell(n_plus, nwell, pwell_block, pwell).merged()


def substrate_ties(activ, psd, nwell, pwell_block, pwell):
    return in_pwell(activ & psd, nwell, pwell_block, pwell).merged()


def disk(radius, sides):
    # Vertices lie on the circle, so the reach is overstated by grid rounding at most.
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / sides)),
                                round(radius * math.sin(2 * math.pi * step / sides)))
                       for step in range(sides)])


def distances_to_edges(points, edges):
    starts = edges[:, 0:2][None, :, :]
    spans = (edges[:, 2:4] - edges[:, 0:2])[None, :, :]
    offsets = points[:, None, :] - starts
    lengths = numpy.maximum((spans ** 2).sum(axis=2), 1e-12)
    along = numpy.clip((offsets * spans).sum(axis=2) / lengths, 0.0, 1.0)
    gaps = offsets - along[:, :, None] * spans
    return numpy.sqrt((gaps ** 2).sum(axis=2)).min(axis=1)


def latchup_violations(n_plus, ties, dbu, reach=LATCHUP_REACH):
    reach_dbu = round(reach / dbu)
    if ties.is_empty():
        return [Violation("LU.b", polygon.bbox().center().x * dbu, polygon.bbox().center().y * dbu,
                          None, reach) for polygon in n_plus.each()]

    # screen with a coarse disk, then grow only the ties near what is left
    candidates = n_plus - ties.minkowski_sum(disk(reach_dbu, 16))
    if candidates.is_empty():
        return []
    nearby = ties.interacting(candidates.sized(reach_dbu + 1))
    uncovered = (candidates - nearby.minkowski_sum(disk(reach_dbu, 128))).merged()

    # report the corner of each piece farthest from any tie
    edges = numpy.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in ties.edges().each()],
                        dtype=float)
    violations = []
    for polygon in uncovered.each():
        points = numpy.array([[point.x, point.y] for point in polygon.each_point_hull()], dtype=float)
        distances = distances_to_edges(points, edges)
        far = int(distances.argmax())
        violations.append(Violation("LU.b", float(points[far][0] * dbu), float(points[far][1] * dbu),
                                    float(distances[far] * dbu), reach))
    return violations


# wide metal spacing

def wide_spacing_pairs(metal, dbu, width, run, space):
    half = round(width / dbu / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return db.EdgePairs()
    return metal.separation_check(wide, round(space / dbu), False, db.Metrics.Projection, None,
                                  round(run / dbu) + 1, None, False)


def wide_spacing_violations(metal, dbu, rules):
    found = []
    for rule, width, run, space in rules:
        for pair in wide_spacing_pairs(metal, dbu, width, run, space).each():
            first, second = pair.first, pair.second
            centre = db.Point((first.p1.x + first.p2.x + second.p1.x + second.p2.x) // 4,
                              (first.p1.y + first.p2.y + second.p1.y + second.p2.y) // 4)
            found.append((Violation(rule, centre.x * dbu, centre.y * dbu, pair.distance() * dbu, space),
                          centre, pair.polygon(1)))
    markers = db.Region()
    for _, _, marker in found:
        markers.insert(marker)

    # index the merged markers on a coarse grid
    tile = round(10.0 / dbu)
    spots = list(markers.merged().each())
    grid = {}
    for index, spot in enumerate(spots):
        box = spot.bbox()
        for column in range(box.left // tile, box.right // tile + 1):
            for row in range(box.bottom // tile, box.top // tile + 1):
                grid.setdefault((column, row), []).append(index)

    # A spot flagged by several pairs or rules counts once, under its worst pair.
    worst = {}
    for violation, centre, _ in found:
        near = grid.get((centre.x // tile, centre.y // tile), [])
        spot = next((index for index in near if spots[index].inside(centre)), (centre.x, centre.y))
        if spot not in worst or violation.shortfall() > worst[spot].shortfall():
            worst[spot] = violation
    return list(worst.values())


# whole cell

@dataclasses.dataclass
class RuleResult:
    name: str
    violations: list
    problem: str | None = None


def say(line):
    print(line, flush=True)


def check_latchup(layout, cell):
    activ = layer_region(layout, cell, ACTIV)
    if activ.is_empty():
        return RuleResult("LU.b", [], f"no Activ {ACTIV[0]}/{ACTIV[1]} in cell {cell.name}")
    psd = layer_region(layout, cell, PSD)
    nwell = layer_region(layout, cell, NWELL)
    pwell_block = layer_region(layout, cell, PWELL_BLOCK)
    pwell = layer_region(layout, cell, PWELL)
    n_plus = n_plus_outside_well(activ, psd, layer_region(layout, cell, NSD_BLOCK), nwell, pwell_block, pwell)
    ties = substrate_ties(activ, psd, nwell, pwell_block, pwell)
    say(f"LU.b: {plural(n_plus.count(), 'N+ area')} outside NWell, {plural(ties.count(), 'substrate tie')}")

    violations = latchup_violations(n_plus, ties, layout.dbu)
    violations.sort(key=lambda violation: -violation.shortfall())
    return RuleResult("LU.b", violations)


def check_wide_spacing(layout, cell):
    violations = []
    checked = 0
    for name, layer, rules in WIDE_SPACING:
        metal = layer_region(layout, cell, layer)
        label = f"{', '.join(rule[0] for rule in rules)} on {name} {layer[0]}/{layer[1]}"
        if metal.is_empty():
            say(f"{label}: no shapes")
            continue
        found = wide_spacing_violations(metal, layout.dbu, rules)
        say(f"{label}: {plural(len(found), 'violation')}")
        violations += found
        checked += 1
    if not checked:
        return RuleResult("wide metal spacing", [], f"no Metal1 to Metal5 or TopMetal2 in cell {cell.name}")
    violations.sort(key=lambda violation: -violation.shortfall())
    return RuleResult("wide metal spacing", violations)


def describe(violation):
    where = f"({violation.x:.3f}, {violation.y:.3f})"
    if violation.rule == "LU.b":
        if violation.measured is None:
            return f"{where} no substrate tie in the layout"
        return f"{where} {violation.measured:.3f} um from a substrate tie"
    return f"{violation.rule} {where} space {violation.measured:.3f} um, needs {violation.required:.3f} um"


def summary(result):
    if result.problem:
        return f"{result.name}: not checked, {result.problem}"
    line = f"{result.name}: {plural(len(result.violations), 'violation')}"
    if result.violations:
        line += ", worst first: " + "; ".join(describe(violation) for violation in result.violations[:EXAMPLES])
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and the wide metal spacing rules of IHP SG13G2 on a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, flattened (default: the top cell)")
    arguments = parser.parse_args(argv)

    # read the layout
    say(f"reading {arguments.gds}")
    try:
        layout, cell = load_cell(arguments.gds, arguments.cell)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        say("rules: not checked")
        return 2
    say(f"cell {cell.name}, database unit {layout.dbu:g} um")

    # check both rules
    results = [check_latchup(layout, cell), check_wide_spacing(layout, cell)]
    for result in results:
        say(summary(result))

    total = sum(len(result.violations) for result in results)
    unchecked = sum(1 for result in results if result.problem)
    if unchecked:
        say(f"rules: {plural(total, 'violation')}, {unchecked} not checked")
        return 2
    say(f"rules: {plural(total, 'violation')}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
