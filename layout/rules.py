#!/usr/bin/env python3
"""LU.b tie distance and wide-line metal spacing, measured on a flattened GDS."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_MAP = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
GDS_HEADER = b"\x00\x06\x00\x02"

# LU.b, in um
TIE_DISTANCE = 20.0

# a disk of this many sides stands in for the circle of the Euclidean distance
SIDES = 512


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


# spacing beside a line wider than width, over a parallel run longer than run, in um
WIDE_RULES = [
    WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for number in range(2, 6):
    WIDE_RULES += [
        WideRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        WideRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6),
    ]
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

TIE_LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
              "DigiSub.drawing"]
METAL_LAYERS = [f"{name}.drawing" for name in dict.fromkeys(rule.layer for rule in WIDE_RULES)]


class RuleError(Exception):
    pass


@dataclass
class Violation:
    rule: str
    layer: str
    x: float
    y: float
    text: str

    def __str__(self):
        return f"{self.rule} {self.layer} at ({self.x:.3f}, {self.y:.3f}) um: {self.text}"


@dataclass
class Edge:
    x0: int
    y0: int
    x1: int
    y1: int
    nx: float
    ny: float

    def __post_init__(self):
        self.length = math.hypot(self.x1 - self.x0, self.y1 - self.y0)
        self.ux = (self.x1 - self.x0) / self.length
        self.uy = (self.y1 - self.y0) / self.length
        self.key = line_key(self.x0, self.y0, self.x1, self.y1)

    def along(self, x, y):
        return (x - self.x0) * self.ux + (y - self.y0) * self.uy

    def beyond(self, x, y):
        return (x - self.x0) * self.nx + (y - self.y0) * self.ny


# kit layers and the layout

def kit_layers():
    try:
        tree = ElementTree.parse(LAYER_MAP)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"can't read the kit's layer map {LAYER_MAP}: {error}") from None

    layers = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))

    missing = [name for name in TIE_LAYERS + METAL_LAYERS + ["IND.drawing"] if name not in layers]
    if missing:
        raise RuleError(f"the kit's layer map {LAYER_MAP} has no {', '.join(missing)}")
    return layers


def read_top(path, top=None):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            start = stream.read(4)
    except OSError as error:
        raise RuleError(f"can't open GDS {path}: {error.strerror}") from None
    if start != GDS_HEADER:
        raise RuleError(f"unreadable GDS {path}: no GDS header")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"unreadable GDS {path}: {error}") from None

    if top:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"GDS {path} has no cell {top}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"GDS {path} has {len(tops)} top cells ({names}), name one")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# LU.b

def disk(radius):
    # The polygon lies just outside the circle, so that a point at exactly the limit
    # counts as covered; the excess is under 2 nm at 20 um.
    outer = radius / math.cos(math.pi / SIDES) + 1
    points = []
    for k in range(SIDES):
        angle = 2 * math.pi * k / SIDES
        points.append(db.Point(round(outer * math.cos(angle)), round(outer * math.sin(angle))))
    return db.Polygon(points)


def uncovered(area, ties, radius):
    box = area.bbox().enlarged(radius + 2, radius + 2)
    near = ties & db.Region(box)
    return area - near.minkowski_sum(disk(radius))


def tie_edges(ties, box):
    near = ties & db.Region(box)
    return [edge for polygon in near.each() for edge in polygon.each_edge()]


def distance(point, edges):
    return min((edge.euclidian_distance(point) for edge in edges), default=math.inf)


def farthest(area, ties, low):
    # no point of the area is farther from a tie than its centre plus half the diagonal
    box = area.bbox()
    reach = low
    while (centre := distance(box.center(), tie_edges(ties, box.enlarged(reach, reach)))) > reach:
        reach *= 2
    high = math.ceil(centre + math.hypot(box.width(), box.height()) / 2) + 2

    rest = uncovered(area, ties, low)
    while high - low > 1:
        middle = (low + high) // 2
        trial = uncovered(area, ties, middle)
        if trial.is_empty():
            high = middle
        else:
            low, rest = middle, trial

    # The disk is a polygon, so the last radius is only a bracket. The corners and centre
    # of what it leaves uncovered are measured to the ties exactly.
    edges = tie_edges(ties, box.enlarged(high + 2, high + 2))
    points = []
    for polygon in rest.each():
        points += [polygon.bbox().center(), *polygon.each_point_hull()]
    point = max(points, key=lambda point: distance(point, edges))
    return max(low, distance(point, edges)), point


def tie_violations(layout, cell, layers):
    shapes = {name: flat(layout, cell, layers[name]) for name in TIE_LAYERS}
    activ, psd = shapes["Activ.drawing"], shapes["pSD.drawing"]
    digisub = shapes["DigiSub.drawing"]

    # substrate (PWell) and the derived N+ and tie areas, as the kit's deck defines them
    step = max(1, round(0.001 / layout.dbu))
    chip = db.Region(cell.bbox())
    pwell = chip - shapes["PWell.block"] - shapes["NWell.drawing"] - (digisub - digisub.sized(-step))
    nplus = (activ - psd - shapes["nSD.block"]) & pwell
    ties = activ & psd & pwell

    limit = round(TIE_DISTANCE / layout.dbu)
    if ties.is_empty():
        far = nplus
    else:
        far = nplus.interacting(nplus - ties.minkowski_sum(disk(limit)))

    found = []
    for polygon in far.each():
        area = db.Region(polygon)
        if ties.is_empty():
            place = polygon.bbox().center()
            text = "no substrate tie in the layout"
        else:
            distance, place = farthest(area, ties, limit)
            text = (f"{distance * layout.dbu:.3f} um from the nearest substrate tie, "
                    f"{TIE_DISTANCE:g} um allowed")
        found.append(Violation("LU.b", "Activ", place.x * layout.dbu, place.y * layout.dbu, text))
    return found


# wide-line spacing

def line_key(x0, y0, x1, y1):
    dx, dy = x1 - x0, y1 - y0
    divisor = math.gcd(dx, dy)
    dx, dy = dx // divisor, dy // divisor
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dx * y0 - dy * x0


def boundary(region):
    edges = []
    for polygon in region.each():
        contours = [(list(polygon.each_point_hull()), False)]
        contours += [(list(polygon.each_point_hole(n)), True) for n in range(polygon.holes())]
        for points, hole in contours:
            twice_area = sum(p.x * q.y - q.x * p.y for p, q in zip(points, points[1:] + points[:1]))
            # metal lies left of a counter-clockwise hull and right of a counter-clockwise hole
            outward_right = (twice_area > 0) != hole
            for p, q in zip(points, points[1:] + points[:1]):
                dx, dy = q.x - p.x, q.y - p.y
                length = math.hypot(dx, dy)
                if length == 0:
                    continue
                if outward_right:
                    normal = (dy / length, -dx / length)
                else:
                    normal = (-dy / length, dx / length)
                edges.append(Edge(p.x, p.y, q.x, q.y, *normal))
    return edges


@dataclass
class Gap:
    """Edge f seen from edge e: f's height beyond e is linear in the position along e."""
    first: int
    second: int
    t0: float
    t1: float
    h0: float
    h1: float
    length: float

    def height(self, t):
        return self.h0 + (t - self.t0) * (self.h1 - self.h0) / (self.t1 - self.t0)

    def closer_than(self, space):
        low = max(0.0, min(self.t0, self.t1))
        high = min(self.length, max(self.t0, self.t1))
        if self.h0 == self.h1:
            return (low, high) if high > low and 0 < self.h0 < space else None

        rising = (self.h1 - self.h0) / (self.t1 - self.t0) > 0
        for level, keep_below in ((0.0, False), (space, True)):
            crossing = self.t0 + (level - self.h0) * (self.t1 - self.t0) / (self.h1 - self.h0)
            if rising == keep_below:
                high = min(high, crossing)
            else:
                low = max(low, crossing)
        return (low, high) if high > low else None


def facing(e, f, reach, first, second):
    if e.nx * f.nx + e.ny * f.ny >= 0:
        return None
    t0, t1 = e.along(f.x0, f.y0), e.along(f.x1, f.y1)
    if abs(t1 - t0) < 1e-9:
        return None
    gap = Gap(first, second, t0, t1, e.beyond(f.x0, f.y0), e.beyond(f.x1, f.y1), e.length)
    return gap if gap.closer_than(reach) else None


def facing_pairs(edges, reach):
    size = max(reach, 2000)
    grid = defaultdict(list)
    for index, edge in enumerate(edges):
        columns = range(math.floor((min(edge.x0, edge.x1) - reach) / size),
                        math.floor((max(edge.x0, edge.x1) + reach) / size) + 1)
        rows = range(math.floor((min(edge.y0, edge.y1) - reach) / size),
                     math.floor((max(edge.y0, edge.y1) + reach) / size) + 1)
        for column in columns:
            for row in rows:
                grid[column, row].append(index)

    seen = set()
    for members in grid.values():
        for a, first in enumerate(members):
            for second in members[a + 1:]:
                if (first, second) in seen:
                    continue
                seen.add((first, second))
                gap = facing(edges[first], edges[second], reach, first, second)
                if gap:
                    yield gap


def wide_spans(e, edge, pieces):
    """Spans along e where the line behind edge (e itself or the one facing it) is wide."""
    spans = []
    for piece in pieces.get(edge.key, []):
        low, high = sorted((edge.along(piece.p1.x, piece.p1.y), edge.along(piece.p2.x, piece.p2.y)))
        low, high = max(low, 0.0), min(high, edge.length)
        if high <= low:
            continue
        ends = [(edge.x0 + edge.ux * t, edge.y0 + edge.uy * t) for t in (low, high)]
        spans.append(sorted(e.along(x, y) for x, y in ends))
    return spans


def spacing_violations(layout, cell, layers):
    dbu = layout.dbu
    inductor = flat(layout, cell, layers["IND.drawing"])
    found = []
    for name in METAL_LAYERS:
        metal = flat(layout, cell, layers[name])
        if metal.is_empty():
            continue
        layer = name.split(".")[0]
        rules = [rule for rule in WIDE_RULES if rule.layer == layer]
        edges = boundary(metal)
        reach = max(rule.space for rule in rules) / dbu
        gaps = list(facing_pairs(edges, reach))

        for rule in rules:
            # the wide part is what survives an opening by the width; inductor turns are
            # left out on TopMetal2, as in the kit's deck
            source = metal - inductor if layer == "TopMetal2" else metal
            half = round(rule.width / 2 / dbu)
            wide = source.sized(-half).sized(half)
            pieces = defaultdict(list)
            for piece in (wide.edges() & metal.edges()).each():
                pieces[line_key(piece.p1.x, piece.p1.y, piece.p2.x, piece.p2.y)].append(piece)

            for gap in gaps:
                e, f = edges[gap.first], edges[gap.second]
                window = gap.closer_than(rule.space / dbu)
                if window is None:
                    continue
                worst = None
                for low, high in wide_spans(e, e, pieces) + wide_spans(e, f, pieces):
                    low, high = max(low, window[0]), min(high, window[1])
                    run = high - low
                    if run > rule.run / dbu and (worst is None or run > worst[1] - worst[0]):
                        worst = (low, high)
                if worst is None:
                    continue

                low, high = worst
                space = min(gap.height(low), gap.height(high))
                middle = (low + high) / 2
                x = e.x0 + e.ux * middle + e.nx * gap.height(middle) / 2
                y = e.y0 + e.uy * middle + e.ny * gap.height(middle) / 2
                text = (f"space {space * dbu:.3f} um over a run of {(high - low) * dbu:.3f} um, "
                        f"{rule.space:g} um needed")
                found.append(Violation(rule.name, layer, x * dbu, y * dbu, text))
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line metal spacing on a GDS.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("top", nargs="?", help="top cell, if the file has more than one")
    options = parser.parse_args(arguments)

    try:
        layers = kit_layers()
        layout, cell = read_top(options.gds, options.top)
        ties = tie_violations(layout, cell, layers)
        spacing = spacing_violations(layout, cell, layers)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"{cell.name} from {options.gds}")
    for violation in ties + spacing:
        print(violation)
    print(f"violations: LU.b {len(ties)}, wide-metal spacing {len(spacing)}")
    return 1 if ties or spacing else 0


if __name__ == "__main__":
    sys.exit(main())
