"""A block laid out whole: parts in tiers, a wiring channel above each tier, one guard ring.

Each part is drawn in its own cell, with its nets brought out on vertical straps of the
strap metal (the primitives' third metal). The block runs each strap up into the channel
above its tier, where every net has one horizontal track on the next metal. A net found
in more than one channel, or tied to the guard ring, also gets a riser of the strap metal
in the spine right of the tiers, which joins its tracks. Straps, risers and tracks never
share a metal with one another's crossings, so the wiring holds by construction: a strap
crosses only tracks, a track crosses only straps and risers, and a cut is drawn only where
a net meets itself.
"""
from dataclasses import dataclass, field

import klayout.db as db

from dacprims.errors import PlacementError
from dacprims.primitives.array import ceil_to
from dacprims.primitives.guard_ring import guard_ring
from dacprims.route import Drawing

PART_GAP = 3000
TIER_GAP = 1500
TRACK = 400
SUPPLY_TRACK = 1000
TRACK_SPACE = 400
RISER = 400
RISER_SPACE = 500
SPINE_GAP = 2000
CONTENTS_MARGIN = 1500
MIN_TRACK = 1000
# from a quiet track to the next track, and between two quiet tracks
QUIET_SPACE = 2000
QUIET_BETWEEN = 3600


@dataclass
class Placed:
    name: str
    cell: object
    result: object
    pins: dict
    offset: tuple = (0, 0)


@dataclass
class Contents:
    """What guard_ring needs of the block: the box it surrounds and no ties of its own."""
    inner: db.Box
    ties: list = field(default_factory=list)


@dataclass
class Wiring:
    """Where each net was drawn, for reports and tests: lengths in nm, cuts by kind."""
    tracks: dict = field(default_factory=dict)
    risers: dict = field(default_factory=dict)
    length: dict = field(default_factory=dict)
    cuts: dict = field(default_factory=dict)


def _moved(box, dx, dy):
    return db.Box(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)


def draw_parts(drawing, batch, parts):
    """Each part in a cell of its own, named BLOCK_PART."""
    placed = {}
    for part in parts:
        cell = drawing.layout.create_cell(f"{drawing.cell.name}_{part.name}")
        inner = Drawing(drawing.layout, cell, drawing.kit, labels=False)
        result = part.draw(inner, batch)
        placed[part.name] = Placed(part.name, cell, result, inner.pins)
    return placed


def _strap_pins(kit, placed):
    """(net, box) of each vertical strap of a placed part, in the part's own coordinates."""
    metal = kit.BLOCK["strap"]
    straps = []
    for net, found in placed.pins.items():
        for layer, box in found:
            if layer == metal:
                straps.append((net, box))
    return straps


def assemble(drawing, batch, parts, tiers, ports, matched=(), labelled=(), quiet=(), shield="vss", loud=(),
             supplies=("vdd", "vss"), guard_nets=("vss", "vdd", "vsub")):
    """Place the parts in tiers (bottom tier first), wire them and ring the block.

    ports are labelled on their tracks; matched lists pairs of nets drawn with equal length
    and equal cuts. In each channel the quiet nets take the lowest tracks, so no other net's
    strap runs beside them; the shield's track lies above them, and the loud nets take the
    highest tracks, furthest from the quiet ones.
    """
    kit = drawing.kit
    strap_metal, track_metal = kit.BLOCK["strap"], kit.BLOCK["track"]
    placed = draw_parts(drawing, batch, parts)
    names = [name for tier in tiers for name in tier]
    missing = [p.name for p in parts if p.name not in names]
    if missing:
        raise PlacementError(f"parts {', '.join(missing)} are in no tier")
    # a tier names parts of every cell that uses it; those that the cell lacks are left out
    tiers = [tier for tier in ([n for n in tier if n in placed] for tier in tiers) if tier]

    # tiers bottom first; each tier is followed by its channel
    y = 0
    channels = []
    right = 0
    tier_boxes = []
    for tier in tiers:
        x = 0
        top = y
        for name in tier:
            part = placed[name]
            box = part.cell.bbox()
            dx, dy = x - box.left, y - box.bottom
            dx, dy = dx // 10 * 10, dy // 10 * 10
            drawing.place(part.cell, dx, dy)
            part.offset = (dx, dy)
            x = dx + box.right + PART_GAP
            top = max(top, dy + box.top)
        right = max(right, x - PART_GAP)
        tier_boxes.append(db.Box(0, y, x - PART_GAP, top))
        channels.append({"bottom": top + TIER_GAP, "parts": tier})
        y = top + TIER_GAP

    # the nets that each channel serves
    def width_of(net):
        return SUPPLY_TRACK if net in supplies else TRACK

    served = []
    for channel in channels:
        nets = []
        for name in channel["parts"]:
            part = placed[name]
            for net, _ in _strap_pins(kit, part):
                if net not in nets:
                    nets.append(net)
            ring = getattr(part.result, "ring", None)
            if ring is not None and ring.net not in nets:
                nets.append(ring.net)
        served.append(nets)

    # a net in two channels, or a net of the guard ring's vss and vdd rings, needs the spine
    rows_of = {}
    for i, nets in enumerate(served):
        for net in nets:
            rows_of.setdefault(net, []).append(i)
    spine_nets = [n for n in rows_of if len(rows_of[n]) > 1 or n in guard_nets[:2]]
    for net in ports:
        if net not in rows_of and net not in guard_nets:
            raise PlacementError(f"port {net} reaches no part of the block")

    wiring = Wiring()
    spine_x = {}
    x = right + SPINE_GAP
    for net in spine_nets:
        w = width_of(net)
        spine_x[net] = ceil_to(x + w // 2, 10)
        x = spine_x[net] + w // 2 + RISER_SPACE
    spine_right = x
    track_y = []
    for i, (channel, nets) in enumerate(zip(channels, served)):
        order = _ordered(nets, list(quiet), shield, list(loud))
        y = channel["bottom"]
        ys = {}
        previous = None
        for net in order:
            w = width_of(net)
            # a quiet net keeps a wider space to its neighbours, which cuts its coupling to them
            if previous in quiet:
                y += QUIET_BETWEEN if net in quiet else QUIET_SPACE
            elif previous is not None:
                y += QUIET_SPACE if net in quiet else TRACK_SPACE
            ys[net] = ceil_to(y + w // 2, 10)
            y = ys[net] + w // 2
            previous = net
        if previous is not None:
            y += QUIET_SPACE if previous in quiet else TRACK_SPACE
        track_y.append(ys)
        # the next tier starts above this channel
        shift = y + TIER_GAP - (tier_boxes[i + 1].bottom if i + 1 < len(tier_boxes) else y + TIER_GAP)
        if shift > 0 and i + 1 < len(tiers):
            _shift_tiers(drawing, placed, channels, tier_boxes, i + 1, shift)

    # straps up into the channel, tracks, risers
    reach = {}
    for i, channel in enumerate(channels):
        ys = track_y[i]
        for name in channel["parts"]:
            part = placed[name]
            dx, dy = part.offset
            for net, box in _strap_pins(kit, part):
                box = _moved(box, dx, dy)
                x = box.center().x
                y = ys[net]
                drawing.rect(strap_metal, box.left, box.top - 10, box.right, y + TRACK // 2)
                drawing.via(strap_metal, track_metal, x, y)
                _count(wiring, net, "strap", y + TRACK // 2 - box.bottom, "cut", 1)
                reach.setdefault((i, net), []).append(x)
            ring = getattr(part.result, "ring", None)
            if ring is not None:
                _ring_tie(drawing, kit, ring, dx, dy, ys[ring.net], reach.setdefault((i, ring.net), []), wiring)

    # risers join each spine net's tracks
    for net in spine_nets:
        rows = rows_of[net]
        x = spine_x[net]
        for i in rows:
            reach[(i, net)].append(x)
        if len(rows) > 1:
            w = width_of(net)
            ys = [track_y[i][net] for i in rows]
            wiring.risers[net] = drawing.rect(strap_metal, x - w // 2, min(ys) - w // 2, x + w // 2, max(ys) + w // 2)
            _count(wiring, net, "riser", max(ys) - min(ys))

    for (i, net), xs in reach.items():
        y = track_y[i][net]
        w = width_of(net)
        x1, x2 = min(xs) - w // 2, max(xs) + w // 2
        # a track that joins one strap to nothing else still has the metal's least area
        x2 = max(x2, x1 + MIN_TRACK)
        box = drawing.rect(track_metal, x1, y - w // 2, x2, y + w // 2)
        wiring.tracks.setdefault(net, []).append(box)
        _count(wiring, net, "track", box.width())
        if net in spine_x and len(rows_of[net]) > 1:
            drawing.via(strap_metal, track_metal, spine_x[net], y)
            _count(wiring, net, "cut", 1)

    _equalise(drawing, kit, wiring, matched, track_metal, strap_metal, (0, right + SPINE_GAP // 2))

    # the guard ring round everything drawn so far, its vss and vdd rings joined to their risers
    contents = drawing.cell.bbox().enlarged(CONTENTS_MARGIN, CONTENTS_MARGIN)
    contents = db.Box(contents.left // 10 * 10, contents.bottom // 10 * 10,
                      ceil_to(contents.right, 10), ceil_to(contents.top, 10))
    rings = []
    rings += guard_ring(drawing, Contents(contents), nets=guard_nets)
    for ring in rings[:2]:
        net = ring.net
        if net not in spine_x:
            raise PlacementError(f"guard ring net {net} reaches no part of the block")
        x = spine_x[net]
        w = width_of(net)
        bottom = ring.centre.bottom
        top = min(track_y[i][net] for i in rows_of[net])
        drawing.stack("met1", strap_metal, x, bottom)
        drawing.rect(strap_metal, x - w // 2, bottom - w // 2, x + w // 2, top)
        if len(rows_of[net]) == 1:
            drawing.via(strap_metal, track_metal, x, top)

    for net in ports:
        if net in wiring.tracks:
            drawing.pin(track_metal, net, wiring.tracks[net][-1])
    # inner nets named on their tracks; a plain_pair has no replica, so a missing one is left out
    for net in labelled:
        if net in wiring.tracks:
            drawing.label(track_metal, net, wiring.tracks[net][-1])
    return placed, wiring, contents


def _ordered(nets, quiet, shield, loud):
    """Tracks from the channel's bottom: quiet nets, the shield, the rest, then the loud nets."""
    def rank(net):
        if net in quiet:
            return 0, quiet.index(net)
        if net == shield:
            return 1, 0
        if net in loud:
            return 3, loud.index(net)
        return 2, 0
    return sorted(nets, key=rank)


def _shift_tiers(drawing, placed, channels, tier_boxes, first, shift):
    shift = ceil_to(shift, 10)
    for i in range(first, len(tier_boxes)):
        for name in channels[i]["parts"]:
            part = placed[name]
            dx, dy = part.offset
            for inst in drawing.cell.each_inst():
                if inst.cell_index == part.cell.cell_index():
                    inst.transform(db.Trans(0, shift))
            part.offset = (dx, dy + shift)
        tier_boxes[i] = _moved(tier_boxes[i], 0, shift)
        channels[i]["bottom"] += shift


def _ring_tie(drawing, kit, ring, dx, dy, y, xs, wiring):
    """A part's own tap ring joined up to its net's track, from the ring's top left corner."""
    strap_metal = kit.BLOCK["strap"]
    x = ring.centre.left + dx
    corner = ring.centre.top + dy
    drawing.stack("met1", strap_metal, x, corner)
    drawing.rect(strap_metal, x - RISER // 2, corner - RISER // 2, x + RISER // 2, y + TRACK // 2)
    drawing.via(strap_metal, kit.BLOCK["track"], x, y)
    xs.append(x)
    _count(wiring, ring.net, "strap", y - corner, "cut", 1)


def _count(wiring, net, *pairs):
    for what, amount in zip(pairs[::2], pairs[1::2]):
        if what == "cut":
            wiring.cuts[net] = wiring.cuts.get(net, 0) + amount
        else:
            wiring.length[net] = wiring.length.get(net, 0) + amount


def _equalise(drawing, kit, wiring, matched, metal, riser_metal="met3", room=None):
    """Lengthen the shorter net of each matched pair by a stub, so both nets have equal length.

    A net with a riser gets the stub below its riser, in the spine where no other net runs at
    that x; a net of one channel gets it on its track, to the right up to room's right end and
    then to the left down to room's left end.
    """
    for first, second in matched:
        found = [net for net in (first, second) if net in wiring.length]
        if not found:
            # a pair of a part the block leaves out
            continue
        if len(found) == 1:
            raise PlacementError(f"of the matched nets {first} and {second} only {found[0]} is wired")
        if wiring.cuts.get(first) != wiring.cuts.get(second):
            raise PlacementError(
                f"matched nets {first} and {second} have {wiring.cuts.get(first)} and "
                f"{wiring.cuts.get(second)} cuts"
            )
        short, long_ = sorted((first, second), key=lambda n: wiring.length[n])
        extra = ceil_to(wiring.length[long_] - wiring.length[short], 10)
        if extra <= 0:
            continue
        if short in wiring.risers:
            riser = wiring.risers[short]
            stub = drawing.rect(riser_metal, riser.left, riser.bottom - extra, riser.right, riser.bottom + 10)
            wiring.risers[short] = riser + stub
        else:
            track = wiring.tracks[short][0]
            low, high = room if room else (None, None)
            right = extra if high is None else max(0, min(extra, high - track.right))
            left = extra - right
            if left and (low is None or track.left - left < low):
                raise PlacementError(f"no room in its channel to lengthen {short} by {extra} nm")
            if right:
                track += drawing.rect(metal, track.right - 10, track.bottom, track.right + right, track.top)
            if left:
                track += drawing.rect(metal, track.left - left, track.bottom, track.left + 10, track.top)
            wiring.tracks[short][0] = track
        wiring.length[short] += extra
