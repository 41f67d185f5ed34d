from dataclasses import dataclass

import klayout.db as db


# from a strap's end to its first cut, enough for every cut's enclosure on both kits
CUT_MARGIN = 70


@dataclass
class Ring:
    inner: db.Box
    outer: db.Box
    centre: db.Box
    net: str


def snap(value, grid=5):
    return int(round(value / grid)) * grid


def contacts_along(start, stop, pitch, size):
    """Centres of cuts spread evenly between two ends, at least one pitch apart."""
    room = stop - start - size
    if room < 0:
        return []
    count = room // pitch + 1
    if count == 1:
        return [snap((start + stop) / 2)]
    step = room / (count - 1)
    return [snap(start + size / 2 + i * step) for i in range(count)]


def tap_ring(drawing, inner, kind, net, width=None, label=True):
    """A closed tap ring whose inside edge is the given box, strapped up to metal1."""
    kit = drawing.kit
    width = width or kit.TAP["width"]
    half = width // 2
    outer = inner.enlarged(width, width)
    centre = inner.enlarged(half, half)

    sides = [
        (outer.left, outer.bottom, outer.right, inner.bottom),
        (outer.left, inner.top, outer.right, outer.top),
        (outer.left, inner.bottom, inner.left, inner.top),
        (inner.right, inner.bottom, outer.right, inner.top),
    ]
    for layer, enclosure in kit.TAP["layers"][kind]:
        for x1, y1, x2, y2 in sides:
            drawing.rect(layer, x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure)

    for cut, metal, strap in kit.TAP["straps"]:
        w = strap // 2
        start = CUT_MARGIN - w
        drawing.rect(metal, centre.left - w, centre.bottom - w, centre.right + w, centre.bottom + w)
        drawing.rect(metal, centre.left - w, centre.top - w, centre.right + w, centre.top + w)
        drawing.rect(metal, centre.left - w, centre.bottom - w, centre.left + w, centre.top + w)
        drawing.rect(metal, centre.right - w, centre.bottom - w, centre.right + w, centre.top + w)

        size = kit.RULES[cut]["size"]
        pitch = size + kit.RULES[cut]["space"]
        # corners belong to the horizontal runs
        for y in (centre.bottom, centre.top):
            for x in contacts_along(centre.left + start, centre.right - start, pitch, size):
                drawing.cut(cut, x, y)
        for x in (centre.left, centre.right):
            for y in contacts_along(centre.bottom + half + 200, centre.top - half - 200, pitch, size):
                drawing.cut(cut, x, y)

    if label:
        w = kit.TAP["straps"][-1][2] // 2
        drawing.pin("met1", net, db.Box(centre.left - w, centre.bottom - w, centre.right + w, centre.bottom + w))
    return Ring(inner=inner, outer=outer, centre=centre, net=net)


def tap_column(drawing, x, y1, y2, kind, width=None):
    """A vertical tap strip centred on x from y1 to y2, strapped up to metal1 like a ring's side.

    Its ends meet a tap ring whose inside edges lie at y1 and y2, so it takes the ring's net.
    """
    kit = drawing.kit
    width = width or kit.TAP["width"]
    half = width // 2
    for layer, enclosure in kit.TAP["layers"][kind]:
        drawing.rect(layer, x - half - enclosure, y1 - enclosure, x + half + enclosure, y2 + enclosure)
    for cut, metal, strap in kit.TAP["straps"]:
        w = strap // 2
        drawing.rect(metal, x - w, y1 - half - w, x + w, y2 + half + w)
        size = kit.RULES[cut]["size"]
        pitch = size + kit.RULES[cut]["space"]
        for y in contacts_along(y1 + 200, y2 - 200, pitch, size):
            drawing.cut(cut, x, y)
