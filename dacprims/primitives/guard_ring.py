from dacprims.primitives.taps import TAP_WIDTH, tap_ring

WELL_GAP = 600
WELL_WIDTH = 1600
ISOLATION_INSIDE = 1100
SUBSTRATE_GAP = 400


def guard_ring(drawing, group, nets=("vss", "iso", "vsub")):
    """Isolate a placed group: inner p-tap ring, n-well ring over the isolation edge, outer p-tap ring.

    group is the Array of a primitive drawn without its own ring; its body ties land on the inner ring.
    """
    vss, iso, vsub = nets
    inner = tap_ring(drawing, group.inner, "p", vss)
    for x, y in group.ties:
        drawing.via("met1", "met2", x, y)

    well_inner = inner.outer.enlarged(WELL_GAP, WELL_GAP)
    well_outer = well_inner.enlarged(WELL_WIDTH, WELL_WIDTH)
    for x1, y1, x2, y2 in (
        (well_outer.left, well_outer.bottom, well_outer.right, well_inner.bottom),
        (well_outer.left, well_inner.top, well_outer.right, well_outer.top),
        (well_outer.left, well_inner.bottom, well_inner.left, well_inner.top),
        (well_inner.right, well_inner.bottom, well_outer.right, well_inner.top),
    ):
        drawing.rect("nwell", x1, y1, x2, y2)
    isolation = well_inner.enlarged(ISOLATION_INSIDE, ISOLATION_INSIDE)
    drawing.rect(drawing.kit.ISOLATION, isolation.left, isolation.bottom, isolation.right, isolation.top)

    offset = (WELL_WIDTH - TAP_WIDTH) // 2
    well_tap = tap_ring(drawing, well_inner.enlarged(offset, offset), "n", iso)
    substrate = tap_ring(drawing, well_outer.enlarged(SUBSTRATE_GAP, SUBSTRATE_GAP), "p", vsub)
    return inner, well_tap, substrate
