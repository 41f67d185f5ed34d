import klayout.db as db

from dacprims.errors import PlacementError
from dacprims.primitives.array import ceil_to, first_x

PATTERNS = {
    1: ["AB"],
    2: ["AB", "BA"],
    4: ["ABBA", "BAAB"],
}


def plates(layout, cell, kit):
    """Top and bottom plate shapes of one unit, on the metals they are reached on."""
    def largest(name):
        region = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))).merged()
        marker = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[kit.CAP["marker"]])))
        shapes = sorted(region.interacting(marker).each(), key=lambda p: p.area(), reverse=True)
        if not shapes:
            raise PlacementError(f"capacitor {cell.name} has no {name} over its plate")
        return shapes[0].bbox()

    return largest(kit.CAP["top"]), largest(kit.CAP["bottom"])


def mim_pair(drawing, batch, sizes, units=2, series=False, nets=None):
    """Two equal capacitors of unit cells in common centroid.

    Each unit's top plate is reached on the cap's top metal and its bottom plate on
    the bottom metal, by a stub into the gap above or below its row. Side A takes
    the gaps that side B leaves, so the two sides see the same wiring. With series,
    each side is two units whose bottom plates meet in a middle node brought out as
    its own port, for values below one unit.
    """
    kit = drawing.kit
    layout = drawing.layout
    cell = batch.cell(layout, batch.ask("cap", **sizes))
    top_plate, bottom_plate = plates(layout, cell, kit)
    if series and units != 2:
        raise PlacementError("a series mim_pair takes two units a side")
    if units not in PATTERNS:
        raise PlacementError(f"a mim_pair takes 1, 2 or 4 units a side, not {units}")
    rows = PATTERNS[units]
    if nets is None:
        nets = ("a1", "a2", "am", "b1", "b2", "bm") if series else ("ta", "ba", "tb", "bb")

    # nets of each unit: (top, bottom), counted per side in placement order
    seen = {"A": 0, "B": 0}
    unit_nets = {}
    for r, row in enumerate(rows):
        for c, letter in enumerate(row):
            index = seen[letter]
            seen[letter] += 1
            if series:
                first, second, middle = nets[:3] if letter == "A" else nets[3:]
                unit_nets[(r, c)] = ((first if index == 0 else second), middle)
            else:
                top, bottom = nets[:2] if letter == "A" else nets[2:]
                unit_nets[(r, c)] = (top, bottom)

    track = kit.CAP["track"]
    space = kit.CAP["space"]
    box = cell.bbox()
    pitch_x = ceil_to(box.width() + space, 10)
    gap = ceil_to(track + 2 * space, 10)
    pitch_y = box.height() + gap
    origin_x = first_x(len(rows[0]), pitch_x, box.center().x)

    def gap_y(g):
        """Centre of gap g, which lies above row g."""
        return -g * pitch_y + box.top + gap // 2

    # side A's top goes up from even rows, side B's from odd ones
    tracks = {}
    for (r, c), (top, bottom) in unit_nets.items():
        letter = rows[r][c]
        x0 = origin_x + c * pitch_x
        y0 = -r * pitch_y
        drawing.place(cell, x0, y0)
        up = (r % 2 == 0) == (letter == "A")
        for net, plate, metal, goes_up in ((top, top_plate, kit.CAP["top"], up),
                                           (bottom, bottom_plate, kit.CAP["bottom"], not up)):
            g = r if goes_up else r + 1
            y = gap_y(g)
            x = x0 + plate.center().x
            width = min(plate.width(), track) // 10 * 10
            edge = y0 + (plate.top if goes_up else plate.bottom)
            drawing.rect(metal, x - width // 2, min(edge, y), x + width // 2, max(edge, y))
            tracks.setdefault((g, metal, net), []).append(x)

    units_box = db.Box(origin_x + box.left, -(len(rows) - 1) * pitch_y + box.bottom,
                       origin_x + (len(rows[0]) - 1) * pitch_x + box.right, box.top)
    # each net leaves on the side of its stubs; a net centred on the axis leaves on its own side's
    side = {}
    for i, net in enumerate(nets):
        xs = [x for (_, _, n), found in tracks.items() if n == net for x in found]
        middle = sum(xs) / len(xs)
        if abs(middle) < pitch_x / 4:
            side[net] = "left" if i < len(nets) // 2 else "right"
        else:
            side[net] = "left" if middle < 0 else "right"
    outward = {"left": units_box.left - space - track // 2, "right": units_box.right + space + track // 2}

    # tracks run from their stubs to the strap side; a net on two gaps gets a strap
    spans = {}
    for (g, metal, net), xs in tracks.items():
        x_end = outward[side[net]]
        x1, x2 = min(xs + [x_end]) - track // 2, max(xs + [x_end]) + track // 2
        y = gap_y(g)
        found = db.Box(x1, y - track // 2, x2, y + track // 2)
        for (other_metal, other), boxes in spans.items():
            if other_metal == metal and any(b.touches(found) for _, b in boxes):
                raise PlacementError(f"the tracks of {net} and {other} would touch")
        drawing.rect(metal, x1, y - track // 2, x2, y + track // 2)
        spans.setdefault((metal, net), []).append((y, found))

    for (metal, net), found in spans.items():
        ys = [y for y, _ in found]
        if len(found) == 1:
            drawing.pin(metal, net, found[0][1])
            continue
        x = outward[side[net]]
        strap = drawing.rect(metal, x - track // 2, min(ys) - track // 2, x + track // 2, max(ys) + track // 2)
        for (other_metal, other), boxes in spans.items():
            if other != net and other_metal == metal and any(b.touches(strap) for _, b in boxes):
                raise PlacementError(f"the strap of {net} would touch the track of {other}")
        drawing.pin(metal, net, strap)
    return units_box


def mim_unit(drawing, batch, sizes, top_net="top", bottom_net="bottom", strap_metal=None):
    """One MiM unit whose two plates leave upward on the bottom plate's metal, as two straps.

    The bottom plate's strap rises from its left half; the top plate's stub rises on its own
    metal past the bottom plate and drops by a cut to a strap of the bottom plate's metal.
    Where strap_metal is another metal, both straps end in a stack down to it.
    """
    kit = drawing.kit
    layout = drawing.layout
    cell = batch.cell(layout, batch.ask("cap", **sizes))
    top_plate, bottom_plate = plates(layout, cell, kit)
    drawing.place(cell, 0, 0)
    track = kit.CAP["track"]
    space = kit.CAP["space"]
    top_metal, bottom_metal = kit.CAP["top"], kit.CAP["bottom"]
    box = cell.bbox()
    rise = box.top + space + track
    # bottom plate: a strap from its top edge at its left quarter
    x_bottom = (bottom_plate.left + track // 2 + 100) // 10 * 10
    bottom = drawing.rect(bottom_metal, x_bottom - track // 2, bottom_plate.top - track,
                          x_bottom + track // 2, rise)
    if strap_metal is None or strap_metal == bottom_metal:
        drawing.pin(bottom_metal, bottom_net, bottom)
    # top plate: its own metal up past the bottom plate, a cut, then the bottom plate's metal
    x_top = (top_plate.right - track // 2) // 10 * 10
    if x_top - track // 2 - (x_bottom + track // 2) < space:
        raise PlacementError(f"capacitor {cell.name} is too narrow for two straps")
    y_cut = box.top + space
    drawing.rect(top_metal, x_top - track // 2, top_plate.top - track, x_top + track // 2, y_cut + track // 2)
    drawing.via(bottom_metal, top_metal, x_top, y_cut)
    top = drawing.rect(bottom_metal, x_top - track // 2, y_cut - track // 2, x_top + track // 2, rise)
    if strap_metal is None or strap_metal == bottom_metal:
        drawing.pin(bottom_metal, top_net, top)
        return db.Box(box.left, box.bottom, box.right, rise)
    # both straps end in a stack down to the block's strap metal, where the block takes them up
    end = rise - track // 2
    for net, x in ((bottom_net, x_bottom), (top_net, x_top)):
        drawing.stack(strap_metal, bottom_metal, x, end)
        width = kit.RULES["width"][strap_metal] * 2
        drawing.pin(strap_metal, net, drawing.rect(strap_metal, x - width // 2, end - width, x + width // 2, end + width // 2))
    return db.Box(box.left, box.bottom, box.right, rise)
