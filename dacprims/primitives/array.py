from dataclasses import dataclass, field

import klayout.db as db

from dacprims.errors import PlacementError
from dacprims.primitives.taps import contacts_along, tap_column, tap_ring
from dacprims.route import Drawing

TRACK = 300
TRACK_SPACE = 250
STRAP = 400
STRAP_PITCH = 800
ROW_GAP = 400
STRAP_MIN_LENGTH = 600
RING_MARGIN = 600


@dataclass(frozen=True)
class Unit:
    """Nets of one unit device: gate, left diffusion, right diffusion."""
    gate: str
    left: str
    right: str


@dataclass
class Terminals:
    bbox: db.Box
    diff: db.Box
    left: db.Box
    right: db.Box
    gate: db.Box
    poly: db.Box


@dataclass
class Array:
    units: db.Box
    inner: db.Box
    ring: object = None
    ties: list = field(default_factory=list)


def terminals(layout, cell, kit):
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))).merged()

    diff = region("diff").bbox()
    metal = [polygon.bbox() for polygon in region("met1").each()]
    middle = diff.center().y
    strips = sorted((b for b in metal if b.bottom < middle < b.top), key=lambda b: b.left)
    gates = [b for b in metal if b.bottom >= diff.top]
    if len(strips) != 2 or len(gates) != 1:
        raise PlacementError(f"device {cell.name} does not have one source, one drain and one gate contact")
    return Terminals(cell.bbox(), diff, strips[0], strips[1], gates[0], region("poly").bbox())


def gate_head(layout, device, kit):
    """The device with a poly head, contacts and a metal1 bar above its gate."""
    name = f"{device.name}_head"
    if layout.has_cell(name):
        return layout.cell(name)
    unit = layout.create_cell(name)
    unit.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    drawing = Drawing(layout, unit, kit)
    rules = kit.RULES
    poly = db.Region(device.begin_shapes_rec(layout.layer(*kit.LAYERS["poly"]))).bbox()
    diff = db.Region(device.begin_shapes_rec(layout.layer(*kit.LAYERS["diff"]))).bbox()
    size = rules["cont"]["size"]
    enclosure = rules["cont_poly_enclosure"]
    bottom = max(poly.top, diff.top + rules["cont_poly_diff_space"]) + enclosure
    bottom = ceil_to(bottom, 5)
    y = bottom + size // 2
    drawing.rect("poly", poly.left, poly.top - 10, poly.right, bottom + size + enclosure)
    xs = contacts_along(poly.left + enclosure, poly.right - enclosure, size + rules["cont"]["space"], size)
    if not xs:
        raise PlacementError(f"gate of {device.name} is too short for a contact")
    for x in xs:
        drawing.cut("cont", x, y)
    endcap = rules["met1_cont_endcap"]
    half = size // 2
    drawing.rect("met1", xs[0] - half - endcap, y - half - endcap, xs[-1] + half + endcap, y + half + endcap)
    return unit


def strap_positions(nets, sides, units, width=STRAP, pitch=STRAP_PITCH):
    """x of each net's strap: beside the units on its side, or on the axis x = 0."""
    strap_x = {}
    left = [n for n in nets if sides[n] == "left"]
    right = [n for n in nets if sides[n] == "right"]
    for i, net in enumerate(left):
        strap_x[net] = units.left - pitch // 2 - width // 2 - i * pitch
    for i, net in enumerate(right):
        strap_x[net] = units.right + pitch // 2 + width // 2 + i * pitch
    for net in nets:
        if sides[net] == "axis":
            strap_x[net] = 0
    return strap_x


def ring_inner(units, strap_x, width=STRAP, margin=RING_MARGIN):
    contents = db.Box(units)
    for x in strap_x.values():
        contents += db.Box(x - width // 2, units.bottom, x + width // 2, units.top)
    inner = contents.enlarged(margin, margin)
    return db.Box(inner.left // 5 * 5, inner.bottom // 5 * 5, ceil_to(inner.right, 5), ceil_to(inner.top, 5))


def tracks_and_straps(drawing, vias, sides, strap_x, ring_x, track, strap, pad,
                      track_width=TRACK, strap_width=STRAP, label=True):
    """One track a row and net through its via points, joined across rows by a strap.

    vias maps (row, net, y) to the points already joined to the track layer. A net on
    the "ring" side runs to both ring_x ends instead, where the caller ties it down.
    """
    ties = []
    span = {}
    for (r, net, y), points in vias.items():
        xs = [x for x, _ in points]
        side = sides[net]
        if side == "ring":
            x1, x2 = ring_x
            ties += [(ring_x[0], y), (ring_x[1], y)]
        else:
            x1, x2 = min(xs + [strap_x[net]]), max(xs + [strap_x[net]])
        drawing.rect(track, x1 - pad // 2, y - track_width // 2, x2 + pad // 2, y + track_width // 2)
        if side != "ring":
            drawing.via(*drawing.kit_pair(track, strap), strap_x[net], y)
            low, high = span.get(net, (y, y))
            span[net] = (min(low, y), max(high, y))

    straps = {}
    for net, (y1, y2) in span.items():
        x = strap_x[net]
        short = STRAP_MIN_LENGTH - (y2 - y1 + strap_width)
        if short > 0:
            y1 -= ceil_to(short, 10) // 2
            y2 += ceil_to(short, 10) // 2
        box = drawing.rect(strap, x - strap_width // 2, y1 - strap_width // 2, x + strap_width // 2, y2 + strap_width // 2)
        if label:
            drawing.pin(strap, net, box)
        straps[net] = box
    return ties, straps


def first_x(count, pitch, centre):
    """x of the first of count units at pitch whose centres are mirrored about x = 0."""
    return -(count - 1) * pitch // 2 - round(centre / 5) * 5


def ceil_to(value, step):
    return -(-value // step) * step


def spread(low, high, count, pitch):
    """Centres of count tracks between low and high, at least pitch apart."""
    if count == 1:
        return [(low + high) // 2 // 5 * 5]
    step = (high - low) // (count - 1) // 5 * 5
    if step < pitch:
        raise PlacementError(
            f"the unit is too narrow for {count} tracks: {high - low} nm between the outer ones"
        )
    return [low + i * step for i in range(count)]


COLUMN_SPACE = 500


def column_gaps(kit, kind, unit, width):
    """Gaps (before unit c) that take a tap column: every second gap of the left half, mirrored,
    when the middle of a unit's diffusion lies further than 4/5 of the latch-up distance from
    the ring above and below it; none otherwise."""
    distance = kit.LATCHUP.get(kind)
    if distance is None or width < 2:
        return []
    reach = unit.diff.height() // 2 + RING_MARGIN
    if reach <= distance * 4 // 5:
        return []
    left = [c for c in range(2, width // 2 + 1, 2)]
    return sorted(set(left) | {width - c for c in left})


def segments(width, gaps):
    """(first, last) units of each run between tap columns."""
    edges = [0] + list(gaps) + [width]
    return [(a, b - 1) for a, b in zip(edges, edges[1:])]


def mos_array(drawing, batch, kind, w, l, rows, meaning, sides, body, well=None, ring=True):
    """Rows of unit devices, one track per net over every row, straps beside the rows.

    rows are strings of unit letters, top row first; meaning maps each letter to a Unit.
    sides maps every net to "left", "right", "axis" or "ring" (the body net, strapped to the tap ring).
    """
    kit = drawing.kit
    layout = drawing.layout
    request = batch.ask(kind, w=w, l=l)
    cell = batch.cell(layout, request)
    if kit.GATE_HEAD:
        cell = gate_head(layout, cell, kit)
    unit = terminals(layout, cell, kit)
    rules = kit.RULES
    pad = rules["via1"]["size"] + 2 * rules["enclosure"]["via1"][0]

    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise PlacementError("every row of an array must hold the same number of units")
    for letter in set("".join(rows)):
        if letter not in meaning:
            raise PlacementError(f"unit letter {letter!r} has no meaning")

    # horizontal pitch: diffusion space, via pad space, poly space
    strip_left = unit.left.center().x
    strip_right = unit.right.center().x
    pitch_x = max(
        unit.diff.width() + rules["diff_tap_space"],
        strip_right - strip_left + pad + rules["space"]["met1"],
        unit.poly.width() + 210,
        unit.bbox.width(),
    )
    pitch_x = ceil_to(pitch_x, 10)

    diffusion_nets = []
    gate_nets = []
    for row in rows:
        for letter in row:
            u = meaning[letter]
            for net in (u.left, u.right):
                if net not in diffusion_nets:
                    diffusion_nets.append(net)
            if u.gate not in gate_nets:
                gate_nets.append(u.gate)
    for net in diffusion_nets + gate_nets:
        if net not in sides:
            raise PlacementError(f"net {net} has no side for its strap")

    track_pitch = TRACK + TRACK_SPACE
    low = max(unit.left.bottom, unit.right.bottom) + pad // 2
    high = min(unit.left.top, unit.right.top) - pad // 2
    # over the diffusion where the unit is wide enough for a track a net, else below the unit,
    # reached by the source and drain metal run down
    below = (len(diffusion_nets) - 1) * track_pitch > high - low
    if below:
        first_low = -ceil_to(-(unit.bbox.bottom - TRACK_SPACE - TRACK // 2), 10)
        diffusion_y = {net: first_low - i * track_pitch for i, net in enumerate(diffusion_nets)}
    else:
        diffusion_y = dict(zip(diffusion_nets, spread(low, high, len(diffusion_nets), track_pitch)))
    row_bottom = min([unit.bbox.bottom] + [y - pad // 2 for y in diffusion_y.values()])
    first_gate = max(unit.bbox.top, unit.gate.top) + TRACK_SPACE + TRACK // 2
    first_gate = ceil_to(first_gate, 10)
    gate_y = {net: first_gate + i * track_pitch for i, net in enumerate(gate_nets)}
    row_top = first_gate + (len(gate_nets) - 1) * track_pitch + pad // 2
    pitch_y = ceil_to(row_top - row_bottom + ROW_GAP, 10)

    # units, top row first, centred on x = 0
    # tap columns between units where a tall diffusion lies too far from the ring for latch-up
    gaps = column_gaps(kit, kind, unit, width)
    column_pitch = ceil_to(kit.TAP["width"] + 2 * COLUMN_SPACE, 10) if gaps else 0
    origin_x = first_x(width, pitch_x, unit.diff.center().x) - len(gaps) * column_pitch // 2 // 10 * 10

    def x_of(c):
        return origin_x + c * pitch_x + column_pitch * sum(1 for g in gaps if g <= c)

    # on sky130 below L = 0.17 um the source and drain pads of a unit are closer than the metal
    # space. A unit with one net on both sides then gets one bar across its gate, and runs down to
    # tracks below the unit keep the width of its own strip.
    tight = strip_right - strip_left - pad < max(rules["space"]["met1"], rules["space"]["met2"])

    vias = {}
    row_y = []
    for r, row in enumerate(rows):
        y0 = (len(rows) - 1 - r) * pitch_y
        row_y.append(y0)
        for c, letter in enumerate(row):
            x0 = x_of(c)
            drawing.place(cell, x0, y0)
            u = meaning[letter]
            for net, strip in ((u.left, unit.left), (u.right, unit.right)):
                x = x0 + strip.center().x
                y = y0 + diffusion_y[net]
                if below:
                    x1, x2 = (x0 + strip.left, x0 + strip.right) if tight else (x - pad // 2, x + pad // 2)
                    drawing.rect("met1", x1, y - pad // 2, x2, y0 + strip.bottom + pad // 2)
                drawing.via("met1", "met2", x, y)
                vias.setdefault((r, net, y), []).append((x, y))
            if tight and u.left == u.right:
                x1, x2 = x0 + strip_left - pad // 2, x0 + strip_right + pad // 2
                y = y0 + diffusion_y[u.left]
                drawing.rect("met1", x1, y - pad // 2, x2, y + pad // 2)
                drawing.rect("met2", x1, y - pad // 2, x2, y + pad // 2)
            x = x0 + unit.gate.center().x
            y = y0 + gate_y[u.gate]
            drawing.rect("met1", x - pad // 2, y0 + unit.gate.bottom, x + pad // 2, y + pad // 2)
            drawing.via("met1", "met2", x, y)
            vias.setdefault((r, u.gate, y), []).append((x, y))

    # one implant or oxide marker over each row, so the units' own leave no narrow gaps
    for name in kit.ROW_COVER[kind]:
        cover = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))).bbox()
        for y0 in row_y:
            for first, last in segments(width, gaps):
                drawing.rect(name, x_of(first) + cover.left, y0 + cover.bottom,
                             x_of(last) + cover.right, y0 + cover.top)

    units = db.Box()
    for r in range(len(rows)):
        units += db.Box(x_of(0) + unit.bbox.left, row_y[r] + row_bottom,
                        x_of(width - 1) + unit.bbox.right, row_y[r] + row_top)

    nets = diffusion_nets + gate_nets
    strap_x = strap_positions(nets, sides, units)
    inner = ring_inner(units, strap_x)
    half = kit.TAP["width"] // 2
    ties, straps = tracks_and_straps(
        drawing, vias, sides, strap_x, (inner.left - half, inner.right + half), "met2", "met3", pad)
    result = Array(units=units, inner=inner, ties=ties)
    if well:
        enclosure = kit.RULES["nwell_tap_enclosure"]
        outer = inner.enlarged(kit.TAP["width"] + enclosure, kit.TAP["width"] + enclosure)
        drawing.rect(well, outer.left, outer.bottom, outer.right, outer.top)
    for g in gaps:
        x = (x_of(g - 1) + unit.diff.right + x_of(g) + unit.diff.left) // 2 // 5 * 5
        tap_column(drawing, x, inner.bottom, inner.top, "n" if kind == "pmos" else "p")
    if ring:
        result.ring = tap_ring(drawing, inner, "n" if kind == "pmos" else "p", body)
        for x, y in ties:
            drawing.via("met1", "met2", x, y)
    return result
