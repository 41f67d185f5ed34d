import heapq
import math
import os
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from dacprims.errors import DacprimsError

# Every layout is scaled to a 1 nm grid when it is read, and lengths here are
# in nm.
#
# N+ Activ is Activ outside pSD and nSD:block, as the kit's deck has it. The
# p-well is everything outside NWell and PWell:block, and LU.b looks only at
# the N+ Activ over it.
# A p-tap is the pSD part of Activ over p-well, with or without Cont, as in
# the kit's deck. The kit's bipolar cells ring the device with P+ Activ that
# has no Cont, and the kit counts that ring as the tie.
# A hole of NWell that lies wholly over nBuLay is an isolated p-well. Its N+
# Activ is served only by p-taps in the same hole. The rest of the p-well is
# the substrate, served by any p-tap outside the isolated p-wells.
# The distance of LU.b is Euclidean, from any point of N+ Activ to the nearest
# point of a p-tap, and is found to within 1 nm.
#
# The wide part of a metal is what is left after shrinking it by half the
# width limit and growing it back, which is the metal wider than the limit.
# A space rule is broken where an edge of the wide part faces another edge of
# the same metal (another shape or a notch) closer than the limit, measured
# square to the edges, and the two straight edges project onto each other over
# more than the run limit.
# The wide part of TopMetal2 leaves out IND, which the kit's rule also exempts.
#
# A rule is measured only on a layout that holds its layer. LU.b needs N+
# Activ over p-well, and a space rule needs its metal. A cell may lack some of
# them (a MiM pair has no Activ), and such a rule is reported as not measured.
# A layout that holds none of them, or an empty top cell, is refused, because
# nothing on it could be checked.

LAYERS = {
    "activ": (1, 0),
    "nsd_block": (7, 21),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "ind": (27, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "nbulay": (32, 0),
    "pwell_block": (46, 21),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

LATCHUP_RULE = "LU.b"
LATCHUP_DISTANCE = 20000

NAMES = {
    "metal1": "Metal1",
    "metal2": "Metal2",
    "metal3": "Metal3",
    "metal4": "Metal4",
    "metal5": "Metal5",
    "topmetal2": "TopMetal2",
}


@dataclass(frozen=True)
class SpaceRule:
    name: str
    layer: str
    width: int
    run: int
    space: int


SPACE_RULES = [
    SpaceRule("M1.e", "metal1", 300, 1000, 220),
    SpaceRule("M1.f", "metal1", 10000, 10000, 600),
    *(rule for number in range(2, 6) for rule in (
        SpaceRule(f"M{number}.e", f"metal{number}", 390, 1000, 240),
        SpaceRule(f"M{number}.f", f"metal{number}", 10000, 10000, 600),
    )),
    SpaceRule("TM2.bR", "topmetal2", 5000, 50000, 5000),
]

RULES = [LATCHUP_RULE] + [rule.name for rule in SPACE_RULES]


class LayoutError(DacprimsError):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    file: str
    x: float
    y: float
    value: float
    limit: float
    run: float | None = None

    @property
    def excess(self):
        return abs(self.value - self.limit)

    def measure(self):
        if self.rule == LATCHUP_RULE:
            if math.isinf(self.value):
                return "no p-tap in its p-well"
            return f"distance to p-tap {self.value:.3f} um > {self.limit:.3f} um"
        return f"space {self.value:.3f} um < {self.limit:.3f} um over run {self.run:.3f} um"

    def __str__(self):
        return f"{self.rule} {self.file} ({self.x:.3f}, {self.y:.3f}) {self.measure()}"


@dataclass(frozen=True)
class Report:
    """The violations of one layout, the rules measured on it and why the others were not."""
    path: str
    violations: list
    measured: list
    unmeasured: dict


def _order(violation):
    return RULES.index(violation.rule), -violation.excess, violation.x, violation.y


def worst(violations):
    """The violation furthest from its limit, for each rule that has one."""
    result = {}
    for violation in sorted(violations, key=_order):
        result.setdefault(violation.rule, violation)
    return result


def read(path):
    """The layers of the single top cell of a layout, on a 1 nm grid.

    The store that holds the regions is returned beside them and must be kept
    as long as they are used, because a region outliving it raises.
    """
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable layout ({str(error).split(' in Layout.read')[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells where one is expected")
    if tops[0].bbox().empty():
        raise LayoutError(f"{path}: the top cell {tops[0].name} is empty")

    # hierarchical regions give the flat result many times faster on arrays
    store = db.DeepShapeStore()
    store.threads = os.cpu_count() or 1
    scale = db.ICplxTrans(layout.dbu / 0.001)
    shapes = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        shapes[name] = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index), store, scale)
    return shapes, store, tops[0].name


def flat(region):
    return db.Region(list(region.each_merged()))


def examine(path):
    """Every violation of a layout, with the rules that it holds the layers to measure.

    A rule whose layer is absent is not measured, and a layout on which no rule can be
    measured is refused.
    """
    shapes, store, top = read(path)
    found = []
    measured = []
    unmeasured = {}

    # latch-up
    pwells = wells(shapes)
    if any(not devices.is_empty() for devices, _ in pwells):
        measured.append(LATCHUP_RULE)
        for x, y, value, limit in latchup(pwells):
            found.append(Violation(LATCHUP_RULE, str(path), x / 1000, y / 1000, value / 1000, limit / 1000))
    else:
        unmeasured[LATCHUP_RULE] = "N+ Activ over p-well"

    # wide metal space
    for rule in SPACE_RULES:
        metal = shapes[rule.layer]
        if metal.is_empty():
            unmeasured[rule.name] = NAMES[rule.layer]
            continue
        measured.append(rule.name)
        source = metal - shapes["ind"] if rule.layer == "topmetal2" else metal
        for x, y, space, run in spacing(metal, source, rule):
            found.append(Violation(rule.name, str(path), x / 1000, y / 1000, space / 1000, rule.space / 1000, run / 1000))

    if not measured:
        raise LayoutError(f"{path}: no rule can be measured, because the top cell {top} holds no N+ Activ over "
                          f"p-well and none of Metal1 to Metal5 and TopMetal2")
    return Report(str(path), sorted(found, key=_order), measured, unmeasured)


def check(path):
    return examine(path).violations


# latch-up

class Taps:
    """The edges of the p-taps of one p-well, sorted into square buckets."""

    BUCKET = LATCHUP_DISTANCE

    def __init__(self, taps):
        self.polygons = []
        self.buckets = defaultdict(list)
        for polygon in taps.each():
            box = polygon.bbox()
            for column in range(box.left // self.BUCKET, box.right // self.BUCKET + 1):
                for row in range(box.bottom // self.BUCKET, box.top // self.BUCKET + 1):
                    self.buckets[column, row].append(len(self.polygons))
            self.polygons.append([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in polygon.each_edge()])

    def within(self, box):
        chosen = set()
        for column in range(box.left // self.BUCKET, box.right // self.BUCKET + 1):
            for row in range(box.bottom // self.BUCKET, box.top // self.BUCKET + 1):
                chosen.update(self.buckets.get((column, row), ()))
        return [edge for index in sorted(chosen) for edge in self.polygons[index]]

    def near(self, box):
        """Every tap edge that can be the nearest one to some point of box."""
        margin = 2 * LATCHUP_DISTANCE
        while not (found := self.within(box.enlarged(margin, margin))):
            margin *= 2
        corners = [(box.left, box.bottom), (box.left, box.top), (box.right, box.bottom), (box.right, box.top)]
        margin = math.ceil(bound(corners, found)) + 1
        return self.within(box.enlarged(margin, margin))


def distance(x, y, edge):
    left, bottom, right, top = edge
    dx, dy = right - left, top - bottom
    along = max(0.0, min(1.0, ((x - left) * dx + (y - bottom) * dy) / (dx * dx + dy * dy)))
    return math.hypot(left + along * dx - x, bottom + along * dy - y)


def reach(x, y, edges):
    return min(distance(x, y, edge) for edge in edges)


def bound(corners, edges):
    """An upper limit of the distance to the edges over the box with these corners."""
    # the distance to one edge is convex, so over a box it peaks at a corner
    return min(max(distance(x, y, edge) for x, y in corners) for edge in edges)


def plane(edge, corners):
    """The distance to edge as a x + b y + c, where that holds over all corners."""
    left, bottom, right, top = edge
    length = math.hypot(right - left, top - bottom)
    ux, uy = (right - left) / length, (top - bottom) / length
    sides = [(x - left) * -uy + (y - bottom) * ux for x, y in corners]
    spans = [(x - left) * ux + (y - bottom) * uy for x, y in corners]
    if min(spans) < 0 or max(spans) > length or (min(sides) < 0 < max(sides)):
        return None
    sign = 1 if max(sides) > 0 else -1
    return -uy * sign, ux * sign, (left * uy - bottom * ux) * sign


def ridge(first, second, corners):
    """Highest point of the lower of two planes over the box, which lies on its outline."""
    def value(x, y):
        return min(a * x + b * y + c for a, b, c in (first, second))

    def gap(x, y):
        return sum(sign * (a * x + b * y + c) for sign, (a, b, c) in ((1, first), (-1, second)))

    candidates = list(corners)
    outline = [corners[0], corners[1], corners[3], corners[2]]
    for (x0, y0), (x1, y1) in zip(outline, outline[1:] + outline[:1]):
        g0, g1 = gap(x0, y0), gap(x1, y1)
        if g0 * g1 < 0:
            t = g0 / (g0 - g1)
            candidates.append((x0 + t * (x1 - x0), y0 + t * (y1 - y0)))
    return max((value(x, y), (x, y)) for x, y in candidates)


def farthest(piece, edges, limit):
    """The point of piece furthest from the edges, searched to 1 nm where it lies beyond limit."""
    shape = piece.to_dtype(1.0)
    best, place = -1.0, None

    def visit(x, y):
        nonlocal best, place
        if shape.inside(db.DPoint(x, y)):
            length = reach(x, y, edges)
            if length > best:
                best, place = length, (x, y)

    def square(x, y, half):
        """The upper limit of the distance over the square, after trying its likely peaks."""
        corners = [(x - half, y - half), (x - half, y + half), (x + half, y - half), (x + half, y + half)]
        visit(x, y)
        upper = bound(corners, edges)
        # between two edges the peak lies on the crease, which the corner
        # bound misses, so the two nearest edges are solved exactly
        if len(edges) > 1:
            first, second = sorted(edges, key=lambda edge: distance(x, y, edge))[:2]
            planes = plane(first, corners), plane(second, corners)
            if None not in planes:
                height, (px, py) = ridge(*planes, corners)
                visit(px, py)
                upper = min(upper, height)
        return upper

    for point in piece.each_point_hull():
        visit(point.x, point.y)

    # branch and bound over squares that touch the piece
    box = piece.bbox()
    x, y, half = box.center().x, box.center().y, max(box.width(), box.height()) / 2
    squares = [(-square(x, y, half), x, y, half)]
    while squares:
        upper, x, y, half = heapq.heappop(squares)
        if -upper <= max(best + 1, limit):
            break
        if half < 0.25:
            continue
        half /= 2
        for cx, cy in ((x - half, y - half), (x - half, y + half), (x + half, y - half), (x + half, y + half)):
            if shape.touches(db.DBox(cx - half, cy - half, cx + half, cy + half)):
                upper = square(cx, cy, half)
                if upper > max(best + 1, limit):
                    heapq.heappush(squares, (-upper, cx, cy, half))
    return best, place


def wells(shapes):
    """The N+ Activ and p-taps of each isolated p-well, then of the substrate."""
    # the 20 um reach spans many cells, which is faster flat
    outside = shapes["nwell"] + shapes["pwell_block"]
    nplus = flat(shapes["activ"] - shapes["psd"] - shapes["nsd_block"] - outside)
    taps = flat((shapes["activ"] & shapes["psd"]) - outside)

    # isolated p-wells one by one, then the substrate
    nwell = flat(shapes["nwell"])
    isolated = (nwell.holes() - nwell).inside(flat(shapes["nbulay"]))
    result = []
    if not isolated.is_empty():
        inner_devices, inner_taps = nplus & isolated, taps & isolated
        for polygon in isolated.each():
            well = db.Region(polygon)
            result.append((inner_devices & well, inner_taps & well))
        nplus, taps = nplus - isolated, taps - isolated
    result.append((nplus, taps))
    return result


def latchup(pwells):
    found = []
    for devices, ties in pwells:
        if devices.is_empty():
            continue
        if ties.is_empty():
            for piece in devices.each():
                center = piece.bbox().center()
                found.append((center.x, center.y, math.inf, LATCHUP_DISTANCE))
            continue

        # an octagon grown with cut corners stays inside the true reach, so
        # it clears most of the N+ Activ before the exact search
        rest = devices - ties.sized(LATCHUP_DISTANCE, 0).merged()
        if rest.is_empty():
            continue
        index = Taps(ties)
        for piece in rest.each():
            length, (x, y) = farthest(piece, index.near(piece.bbox()), LATCHUP_DISTANCE)
            if length > LATCHUP_DISTANCE:
                found.append((x, y, length, LATCHUP_DISTANCE))
    return found


# wide metal space

def spacing(metal, source, rule):
    """Spaces below rule.space beside the part of source wider than rule.width."""
    half = rule.width // 2
    wide = source.sized(-half).sized(half) & source
    if wide.is_empty():
        return []

    # the space check runs on the metal alone, so that other metal shields
    # and notches count. It sees only the metal near the wide part, because
    # every edge and shield that matters lies within the space limit of it.
    near = metal & wide.sized(rule.space + 1)
    pairs = near.space_check(rule.space, False, db.Metrics.Projection, None, rule.run + 1, None).interacting(wide)
    if pairs.is_empty():
        return []
    beside = list(flat(wide.interacting(pairs.polygons(1))).each())

    found = {}
    for pair in pairs.each():
        # a gap between two wide parts is one violation, not one for each side
        taken = []
        for edge, facing in ((pair.first, pair.second), (pair.second, pair.first)):
            touching = db.Region([polygon for polygon in beside if polygon.bbox().touches(edge.bbox())])
            for piece in (db.Edges([edge]) & touching).each():
                if piece.length() <= rule.run or piece in found:
                    continue
                span = along(pair.first, piece)
                if any(min(span[1], other[1]) > max(span[0], other[0]) for other in taken):
                    continue
                taken.append(span)
                found[piece] = (*middle(piece, facing), db.EdgePair(piece, facing).distance(), piece.length())
    return list(found.values())


def along(reference, edge):
    """The interval that edge covers along the direction of reference."""
    dx, dy = reference.dx(), reference.dy()
    ends = [(point.x - reference.p1.x) * dx + (point.y - reference.p1.y) * dy for point in (edge.p1, edge.p2)]
    return min(ends), max(ends)


def middle(piece, facing):
    """The point halfway between the centre of piece and its foot on the facing edge."""
    x, y = (piece.p1.x + piece.p2.x) / 2, (piece.p1.y + piece.p2.y) / 2
    dx, dy = facing.dx(), facing.dy()
    along = ((x - facing.p1.x) * dx + (y - facing.p1.y) * dy) / (dx * dx + dy * dy)
    return (x + facing.p1.x + along * dx) / 2, (y + facing.p1.y + along * dy) / 2


# command line

def coverage(report):
    """Lines that name the rules measured on a layout and the layer each other rule lacks."""
    lines = [f"{report.path}: measured {', '.join(report.measured)}"]
    lacking = {}
    for rule, layer in report.unmeasured.items():
        lacking.setdefault(layer, []).append(rule)
    for layer, rules in lacking.items():
        lines.append(f"{report.path}: {', '.join(rules)} not measured, as the layout holds no {layer}")
    return lines


def summary(path, violations):
    if not violations:
        return f"{path}: clean"
    counts = {}
    for violation in violations:
        counts[violation.rule] = counts.get(violation.rule, 0) + 1
    rules = ", ".join(
        f"{rule} {counts[rule]} (worst {violation.measure()})" for rule, violation in worst(violations).items()
    )
    noun = "violation" if len(violations) == 1 else "violations"
    return f"{path}: {len(violations)} {noun}, {rules}"


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python3 -m dacprims.checks.sg13g2_rules FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            report = examine(path)
        except LayoutError as error:
            print(error, file=sys.stderr)
            status = 2
            continue
        for violation in report.violations:
            print(violation)
        for line in coverage(report):
            print(line)
        print(summary(path, report.violations))
        if report.violations and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
