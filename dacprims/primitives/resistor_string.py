from dataclasses import dataclass

import klayout.db as db

from dacprims.errors import PlacementError
from dacprims.primitives.array import (
    TRACK, TRACK_SPACE, Array, ceil_to, first_x, ring_inner, strap_positions, tracks_and_straps,
)
from dacprims.primitives.taps import tap_ring

UNIT_SPACE = 600
HEAD_GAP = 300


@dataclass
class Heads:
    bbox: db.Box
    top: db.Box
    bottom: db.Box


def heads(layout, cell, kit):
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["met1"]))).merged()
    boxes = sorted((polygon.bbox() for polygon in metal.each()), key=lambda b: b.center().y)
    if len(boxes) != 2:
        raise PlacementError(f"resistor {cell.name} does not have exactly two metal1 heads")
    return Heads(cell.bbox(), boxes[1], boxes[0])


def series(count, prefix="t"):
    """Units in a row joined end to end, top to top then bottom to bottom, with a tap at every joint."""
    units = []
    for i in range(count):
        low, high = f"{prefix}{i}", f"{prefix}{i + 1}"
        units.append((high, low) if i % 2 == 0 else (low, high))
    return units


def interleave(names):
    """Independent resistors of one unit each, mirrored about the centre: ABC becomes ABCCBA."""
    return list(names) + list(reversed(names))


def resistor_string(drawing, batch, sizes, units, body="b", kind="res", ring=True, dummies=1):
    """A row of equal resistor units with a dummy at each end.

    units lists the (top net, bottom net) of each unit from left to right. Units that
    share a net are joined by a track above or below the row; each net is brought out
    on a strap at the side nearer its units.
    """
    kit = drawing.kit
    layout = drawing.layout
    request = batch.ask(kind, **sizes)
    cell = batch.cell(layout, request)
    unit = heads(layout, cell, kit)
    pad = kit.RULES["via1"]["size"] + 2 * kit.RULES["enclosure"]["via1"][0]
    track_pitch = TRACK + TRACK_SPACE

    row = [(body, body)] * dummies + list(units) + [(body, body)] * dummies
    pitch_x = ceil_to(unit.bbox.width() + UNIT_SPACE, 10)
    origin_x = first_x(len(row), pitch_x, unit.bbox.center().x)

    # a track row for each net, above the heads for top nets and below for bottom nets
    top_nets, bottom_nets = [], []
    for top, bottom in row:
        if top not in top_nets:
            top_nets.append(top)
        if bottom not in bottom_nets:
            bottom_nets.append(bottom)
    first_top = ceil_to(unit.bbox.top + HEAD_GAP + TRACK // 2, 10)
    first_bottom = -ceil_to(-unit.bbox.bottom + HEAD_GAP + TRACK // 2, 10)
    top_y = {net: first_top + i * track_pitch for i, net in enumerate(top_nets)}
    bottom_y = {net: first_bottom - i * track_pitch for i, net in enumerate(bottom_nets)}

    vias = {}
    for c, (top, bottom) in enumerate(row):
        x0 = origin_x + c * pitch_x
        drawing.place(cell, x0, 0)
        for net, head, y in ((top, unit.top, top_y[top]), (bottom, unit.bottom, bottom_y[bottom])):
            x = x0 + head.center().x
            edge = head.top if y > 0 else head.bottom
            drawing.rect("met1", x - pad // 2, min(edge - pad // 2, y), x + pad // 2, max(edge + pad // 2, y))
            drawing.via("met1", "met2", x, y)
            vias.setdefault((0 if y > 0 else 1, net, y), []).append((x, y))

    for name in kit.ROW_COVER.get(kind, []):
        cover = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))).bbox()
        drawing.rect(name, origin_x + cover.left, cover.bottom,
                     origin_x + (len(row) - 1) * pitch_x + cover.right, cover.top)

    units_box = db.Box(origin_x + unit.bbox.left, min(bottom_y.values()) - pad,
                       origin_x + (len(row) - 1) * pitch_x + unit.bbox.right, max(top_y.values()) + pad)

    # each net's strap on the side of the centre of its units; nets centred on the axis alternate
    nets = [net for net in dict.fromkeys(top_nets + bottom_nets) if net != body]
    sides = {body: "ring"}
    centred = 0
    for net in nets:
        xs = [x for (_, n, _), points in vias.items() if n == net for x, _ in points]
        middle = sum(xs) / len(xs)
        if abs(middle) < pitch_x / 4:
            sides[net] = ("left", "right")[centred % 2]
            centred += 1
        else:
            sides[net] = "left" if middle < 0 else "right"
    strap_x = strap_positions(nets, sides, units_box)
    inner = ring_inner(units_box, strap_x)
    half = kit.TAP["width"] // 2
    ties, _ = tracks_and_straps(drawing, vias, sides, strap_x, (inner.left - half, inner.right + half),
                                "met2", "met3", pad)

    result = Array(units=units_box, inner=inner, ties=ties)
    if ring:
        result.ring = tap_ring(drawing, inner, "p", body)
        for x, y in ties:
            drawing.via("met1", "met2", x, y)
    return result
