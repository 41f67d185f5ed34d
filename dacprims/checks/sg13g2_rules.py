import math
import sys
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
# A p-tap is the pSD part of Activ over p-well, where it holds at least one
# Cont. The kit's deck also counts P+ Activ without Cont, which ties nothing.
# A hole of NWell that lies wholly over nBuLay is an isolated p-well. Its N+
# Activ is served only by p-taps in the same hole. The rest of the p-well is
# the substrate, served by any p-tap outside the isolated p-wells.
# The distance of LU.b is Euclidean, from any point of N+ Activ to the nearest
# point of a p-tap. It is exact along x and y and may read up to 2 nm short on
# a slant, so a point within 20 um is never reported.
#
# The wide part of a metal is what is left after shrinking it by half the
# width limit and growing it back, which is the metal wider than the limit.
# A space rule is broken where an edge of the wide part faces another edge of
# the same metal (another shape or a notch) closer than the limit, measured
# square to the edges, and the two straight edges project onto each other over
# more than the run limit.
# The wide part of TopMetal2 leaves out IND, which the kit's rule also exempts.

LAYERS = {
    "activ": (1, 0),
    "cont": (6, 0),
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


def _order(violation):
    return RULES.index(violation.rule), -violation.excess, violation.x, violation.y


def worst(violations):
    """The violation furthest from its limit, for each rule that has one."""
    result = {}
    for violation in sorted(violations, key=_order):
        result.setdefault(violation.rule, violation)
    return result


def read(path):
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

    # the rules are written for a 1 nm grid
    scale = db.ICplxTrans(layout.dbu / 0.001)
    shapes = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index), scale)
        shapes[name] = region.merged()
    return shapes


def check(path):
    shapes = read(path)
    found = []
    for x, y, value, limit in latchup(shapes):
        found.append(Violation(LATCHUP_RULE, str(path), x / 1000, y / 1000, value / 1000, limit / 1000))
    for rule in SPACE_RULES:
        metal = shapes[rule.layer]
        source = metal - shapes["ind"] if rule.layer == "topmetal2" else metal
        for x, y, space, run in spacing(metal, source, rule):
            found.append(Violation(rule.name, str(path), x / 1000, y / 1000, space / 1000, rule.space / 1000, run / 1000))
    return sorted(found, key=_order)


# latch-up

def disk(radius):
    """A polygon holding the disk of this radius, exact where it meets the axes."""
    count = 4 * math.ceil(math.pi * math.sqrt(radius) / 4)
    reach = radius / math.cos(math.pi / count)
    points = []
    for step in range(count):
        angle = 2 * math.pi * (step + 0.5) / count
        x, y = reach * math.cos(angle), reach * math.sin(angle)
        # round away from the centre, so the polygon never falls short
        points.append(db.Point(int(math.copysign(math.ceil(abs(x) - 1e-6), x)), int(math.copysign(math.ceil(abs(y) - 1e-6), y))))
    return db.Polygon(points)


def uncovered(region, taps, radius):
    """The part of region further than radius from every tap."""
    # an octagon grown with cut corners stays inside the true reach, so it
    # settles most of the area before the slow exact sum
    rest = region - taps.sized(radius, 0)
    if rest.is_empty():
        return rest
    near = taps.interacting(rest.sized(radius))
    return rest - near.minkowski_sum(disk(radius))


def farthest(piece, taps):
    """Largest distance from piece to the taps, and the place where it is found."""
    region = db.Region(piece)
    box = piece.bbox()

    def rest(radius):
        local = taps.interacting(db.Region(box.enlarged(radius, radius)))
        return uncovered(region, local, radius)

    low, high = LATCHUP_DISTANCE, 2 * LATCHUP_DISTANCE
    left = rest(low)
    while True:
        remainder = rest(high)
        if remainder.is_empty():
            break
        low, high, left = high, 2 * high, remainder
    while high - low > 1:
        middle = (low + high) // 2
        remainder = rest(middle)
        if remainder.is_empty():
            high = middle
        else:
            low, left = middle, remainder
    if left.is_empty():
        return high, box.center()
    return high, left.bbox().center()


def latchup(shapes):
    outside = shapes["nwell"] + shapes["pwell_block"]
    nplus = shapes["activ"] - shapes["psd"] - shapes["nsd_block"] - outside
    taps = ((shapes["activ"] & shapes["psd"]) - outside).overlapping(shapes["cont"])

    # isolated p-wells, then the substrate
    nwell = shapes["nwell"]
    isolated = (nwell.holes() - nwell).inside(shapes["nbulay"])
    wells = [(nplus & well, taps & well) for well in (db.Region(polygon) for polygon in isolated.each())]
    wells.append((nplus - isolated, taps - isolated))

    found = []
    for devices, ties in wells:
        if devices.is_empty():
            continue
        if ties.is_empty():
            for piece in devices.each():
                center = piece.bbox().center()
                found.append((center.x, center.y, math.inf, LATCHUP_DISTANCE))
            continue
        for piece in uncovered(devices, ties, LATCHUP_DISTANCE).each():
            distance, place = farthest(piece, ties)
            found.append((place.x, place.y, distance, LATCHUP_DISTANCE))
    return found


# wide metal space

def spacing(metal, source, rule):
    """Spaces below rule.space beside the part of source wider than rule.width."""
    half = rule.width // 2
    wide = source.sized(-half).sized(half) & source
    if wide.is_empty():
        return []
    near = metal.interacting(wide.sized(rule.space))
    pairs = near.space_check(rule.space, False, db.Metrics.Projection, None, rule.run + 1, None)

    found = {}
    for pair in pairs.each():
        for edge, facing in ((pair.first, pair.second), (pair.second, pair.first)):
            for piece in (db.Edges([edge]) & wide).each():
                if piece.length() <= rule.run or piece in found:
                    continue
                space = db.EdgePair(piece, facing).distance()
                found[piece] = (*middle(piece, facing), space, piece.length())
    return list(found.values())


def middle(piece, facing):
    """The point halfway between the centre of piece and its foot on the facing edge."""
    x, y = (piece.p1.x + piece.p2.x) / 2, (piece.p1.y + piece.p2.y) / 2
    dx, dy = facing.dx(), facing.dy()
    along = ((x - facing.p1.x) * dx + (y - facing.p1.y) * dy) / (dx * dx + dy * dy)
    return (x + facing.p1.x + along * dx) / 2, (y + facing.p1.y + along * dy) / 2


# command line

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
            violations = check(path)
        except LayoutError as error:
            print(error, file=sys.stderr)
            status = 2
            continue
        for violation in violations:
            print(violation)
        print(summary(path, violations))
        if violations and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
