from dataclasses import dataclass

import klayout.db as db

TAP_WIDTH = 410
METAL_WIDTH = 400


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


def tap_ring(drawing, inner, kind, net, label=True):
    """A closed tap ring whose inside edge is the given box, strapped in li and metal1."""
    rules = drawing.kit.RULES
    implant = "psdm" if kind == "p" else "nsdm"
    half = TAP_WIDTH // 2
    outer = db.Box(inner.left - TAP_WIDTH, inner.bottom - TAP_WIDTH,
                   inner.right + TAP_WIDTH, inner.top + TAP_WIDTH)
    centre = db.Box(inner.left - half, inner.bottom - half, inner.right + half, inner.top + half)

    sides = [
        (outer.left, outer.bottom, outer.right, inner.bottom),
        (outer.left, inner.top, outer.right, outer.top),
        (outer.left, inner.bottom, inner.left, inner.top),
        (inner.right, inner.bottom, outer.right, inner.top),
    ]
    enclosure = rules["implant_tap_enclosure"]
    for x1, y1, x2, y2 in sides:
        drawing.rect("tap", x1, y1, x2, y2)
        drawing.rect(implant, x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure)

    li_width = rules["licon"]["size"] + 2 * rules["li_licon_enclosure"]
    for metal, width in (("li", li_width), ("met1", METAL_WIDTH)):
        w = width // 2
        drawing.rect(metal, centre.left - w, centre.bottom - w, centre.right + w, centre.bottom + w)
        drawing.rect(metal, centre.left - w, centre.top - w, centre.right + w, centre.top + w)
        drawing.rect(metal, centre.left - w, centre.bottom - w, centre.left + w, centre.top + w)
        drawing.rect(metal, centre.right - w, centre.bottom - w, centre.right + w, centre.top + w)

    for cut in ("licon", "mcon"):
        size = rules[cut]["size"]
        pitch = size + rules[cut]["space"]
        # corners belong to the horizontal runs
        for y in (centre.bottom, centre.top):
            for x in contacts_along(centre.left - half + 60, centre.right + half - 60, pitch, size):
                drawing.cut(cut, x, y)
        for x in (centre.left, centre.right):
            for y in contacts_along(centre.bottom + half + 200, centre.top - half - 200, pitch, size):
                drawing.cut(cut, x, y)

    if label:
        w = METAL_WIDTH // 2
        drawing.pin("met1", net, db.Box(centre.left - w, centre.bottom - w, centre.right + w, centre.bottom + w))
    return Ring(inner=inner, outer=outer, centre=centre, net=net)
