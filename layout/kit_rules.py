#!/usr/bin/env python3
"""Substrate-tie distance and wide-line spacing of a drawn layout."""

import argparse
import heapq
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

# Layers as (GDS layer, datatype), from the layer definitions of the SG13G2 KLayout DRC
# deck (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METALN = {"Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
TOPMETAL2 = (134, 0)

# Rule values from the kit's DRC rule table (drc/rule_decks/sg13g2_tech_default.json), keys
# LU_b, M1_e and M1_f, Mn_e and Mn_f, TM2_bR, each with its _w (width) and _cr (run) limits
LU_B = 20.0  # um


@dataclass(frozen=True)
class SpacingRule:
    name: str
    width: float  # a line wider than this
    run: float  # over a parallel run longer than this
    space: float  # needs at least this space


M1_RULES = (SpacingRule("M1.e", 0.30, 1.0, 0.22), SpacingRule("M1.f", 10.0, 10.0, 0.60))
MN_RULES = (SpacingRule("Mn.e", 0.39, 1.0, 0.24), SpacingRule("Mn.f", 10.0, 10.0, 0.60))
TM2_RULES = (SpacingRule("TM2.bR", 5.0, 50.0, 5.0),)

TOLERANCE = 0.001  # um, of the tie distance


class RulesError(ValueError):
    pass


@dataclass
class Violation:
    rule: str
    layer: str
    x: float
    y: float
    value: float
    limit: float

    def __str__(self):
        if self.rule == "LU.b":
            return (f"{self.rule} on {self.layer} at ({self.x:.3f}, {self.y:.3f}): {self.value:.3f} um from a "
                    f"substrate tie, at most {self.limit:g} um")
        return (f"{self.rule} on {self.layer} at ({self.x:.3f}, {self.y:.3f}): space {self.value:.3f} um, "
                f"at least {self.limit:g} um")


def load(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: unreadable layout ({str(error).splitlines()[0]})") from None
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise RulesError(f"{path}: no cell {cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RulesError(f"{path}: {len(tops)} top cells, name one with --cell")
        top = tops[0]
    return layout, top


def region_of(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# wide-line spacing

def wide_spacing(metal, rule, layer, dbu):
    """Gaps next to lines wider than the rule's width, with a parallel run longer than its run.

    Shielding is off: with it, the copy of a wide line in the metal itself hid the gap
    between two wide lines. Edge pairs whose markers touch form one violation. Returns the
    violations and the number of wide lines.
    """
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return [], 0
    pairs = metal.separation_check(wide, round(rule.space / dbu), False, db.Metrics.Euclidian, None,
                                   round(rule.run / dbu) + 1, None, False)
    markers = [(pair.polygon(1), pair.distance() * dbu) for pair in pairs.each()]
    islands = db.Region([marker for marker, _ in markers]).merged()
    found = []
    for island in islands.each():
        inside = db.Region(island)
        spaces = [space for marker, space in markers if not (db.Region(marker) & inside).is_empty()]
        centre = island.bbox().center()
        found.append(Violation(rule.name, layer, centre.x * dbu, centre.y * dbu, min(spaces), rule.space))
    return found, wide.merged().count()


# substrate-tie distance

class Segments:
    """Edges of the substrate ties, for distances from many points at once."""

    def __init__(self, ties, dbu):
        edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()]
        self.edges = np.array(edges, dtype=float).reshape(-1, 4) * dbu

    def to_each(self, points):
        """Distances from every point (rows) to every edge (columns)."""
        points = np.asarray(points, dtype=float).reshape(-1, 2)
        ax, ay, bx, by = (self.edges[:, index][None, :] for index in range(4))
        px, py = points[:, 0:1], points[:, 1:2]
        dx, dy = bx - ax, by - ay
        length = dx * dx + dy * dy
        t = np.clip(((px - ax) * dx + (py - ay) * dy) / np.where(length > 0, length, 1), 0, 1)
        return np.hypot(px - ax - t * dx, py - ay - t * dy)

    def distance(self, points):
        return self.to_each(points).min(axis=1)

    def bound(self, corners):
        """Upper bound of the distance over the box with these corners.

        The distance to one edge is convex, so over a box it peaks at a corner; the
        distance to the ties is the least of those, so it stays under the least peak.
        """
        return float(self.to_each(corners).max(axis=0).min())


def farthest_point(polygon, segments, dbu, tolerance=TOLERANCE):
    """Largest distance from a point of the polygon to the ties, within the tolerance.

    Cells of the polygon's box are split until no cell can hold a point farther than the
    best found, by the bound of Segments.bound.
    """
    if len(segments.edges) == 0:
        centre = polygon.bbox().center()
        return math.inf, (centre.x * dbu, centre.y * dbu)
    shape = db.Region(polygon)
    best = (-1.0, None)

    def visit(box):
        nonlocal best
        piece = shape & db.Region(box)
        if piece.is_empty():
            return None
        points = [(point.x * dbu, point.y * dbu) for part in piece.each() for point in part.each_point_hull()]
        distances = segments.distance(points)
        index = int(np.argmax(distances))
        if distances[index] > best[0]:
            best = (float(distances[index]), points[index])
        corners = [(x * dbu, y * dbu) for x in (box.left, box.right) for y in (box.bottom, box.top)]
        return segments.bound(corners)

    queue = []
    start = polygon.bbox()
    bound = visit(start)
    heapq.heappush(queue, (-bound, 0, start))
    order = 1
    while queue:
        negative_bound, _, box = heapq.heappop(queue)
        if -negative_bound <= best[0] + tolerance:
            break
        if box.width() <= 1 and box.height() <= 1:
            continue
        middle = box.center()
        for part in (db.Box(box.left, box.bottom, middle.x, middle.y), db.Box(middle.x, box.bottom, box.right, middle.y),
                     db.Box(box.left, middle.y, middle.x, box.top), db.Box(middle.x, middle.y, box.right, box.top)):
            if part.empty() or part.area() == 0:
                continue
            bound = visit(part)
            if bound is not None and bound > best[0] + tolerance:
                heapq.heappush(queue, (-bound, order, part))
                order += 1
    return best


def substrate_ties(layout, top):
    """N+ areas outside a well, and contacted substrate ties.

    N+ is Activ outside pSD and nSD:block, and a well is NWell, as in the derivations of
    the kit's DRC deck (libs.tech/klayout/tech/drc/ihp-sg13g2.drc). A tie is Activ under
    pSD outside NWell and PWell:block, which the deck calls ptap, and must have a contact
    on it here, where the deck takes any ptap.
    """
    activ = region_of(layout, top, ACTIV)
    psd = region_of(layout, top, PSD)
    extent = db.Region(top.bbox())
    pwell = extent - region_of(layout, top, NWELL) - region_of(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - region_of(layout, top, NSD_BLOCK)) & pwell
    ties = ((activ & psd) & pwell).merged().interacting(region_of(layout, top, CONT))
    return nplus.merged(), ties


def tie_distances(layout, top):
    """Violations of LU.b and the largest distance from N+ outside a well to a tie."""
    dbu = layout.dbu
    nplus, ties = substrate_ties(layout, top)
    print(f"kit_rules: LU.b: {nplus.count()} N+ areas outside a well, {ties.count()} contacted substrate ties")
    segments = Segments(ties, dbu)
    found = []
    largest = 0.0
    for polygon in nplus.each():
        distance, point = farthest_point(polygon, segments, dbu)
        largest = max(largest, distance)
        if distance > LU_B:
            found.append(Violation("LU.b", "Activ", point[0], point[1], distance, LU_B))
    return found, largest


def check(path, cell=None):
    layout, top = load(path, cell)
    dbu = layout.dbu
    layers = [("Metal1", METAL1, M1_RULES)] + [(name, spec, MN_RULES) for name, spec in METALN.items()]
    layers.append(("TopMetal2", TOPMETAL2, TM2_RULES))
    metals = {name: region_of(layout, top, spec) for name, spec, _ in layers}
    if all(shapes.is_empty() for shapes in metals.values()) and region_of(layout, top, ACTIV).is_empty():
        raise RulesError(f"{path}: no Activ and no metal in {top.name}")
    print(f"kit_rules: {path} cell {top.name}")

    violations = []
    for name, _, rules in layers:
        for rule in rules:
            found, lines = wide_spacing(metals[name], rule, name, dbu)
            violations += found
            print(f"kit_rules: {rule.name} on {name}: {lines} lines wider than {rule.width:g} um, {len(found)} violations")
    found, largest = tie_distances(layout, top)
    violations += found
    return violations, largest


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules of SG13G2 on a GDS.")
    parser.add_argument("gds", help="layout to measure")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    arguments = parser.parse_args(argv)
    try:
        violations, largest = check(arguments.gds, arguments.cell)
    except RulesError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2
    for violation in violations:
        print(f"kit_rules: {violation}")
    print(f"violations = {len(violations)}")
    print(f"lub_max_um = {largest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
