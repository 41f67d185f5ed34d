from dacprims.primitives.taps import tap_ring


def guard_ring(drawing, group, nets=("vss", "iso", "vsub")):
    """Isolate a placed group: inner p-tap ring, n-well ring over the isolation edge, outer p-tap ring.

    group is the Array of a primitive drawn without its own ring; its body ties land on the inner ring.
    """
    kit = drawing.kit
    sizes = kit.GUARD
    vss, iso, vsub = nets
    inner = tap_ring(drawing, group.inner, "p", vss)
    for x, y in group.ties:
        drawing.via("met1", "met2", x, y)

    well_inner = inner.outer.enlarged(sizes["well_gap"], sizes["well_gap"])
    well_outer = well_inner.enlarged(sizes["well_width"], sizes["well_width"])
    for x1, y1, x2, y2 in (
        (well_outer.left, well_outer.bottom, well_outer.right, well_inner.bottom),
        (well_outer.left, well_inner.top, well_outer.right, well_outer.top),
        (well_outer.left, well_inner.bottom, well_inner.left, well_inner.top),
        (well_inner.right, well_inner.bottom, well_outer.right, well_inner.top),
    ):
        drawing.rect("nwell", x1, y1, x2, y2)
    isolation = well_inner.enlarged(sizes["isolation_inside"], sizes["isolation_inside"])
    drawing.rect(kit.ISOLATION, isolation.left, isolation.bottom, isolation.right, isolation.top)

    tap_width = sizes["well_tap_width"]
    offset = (sizes["well_width"] - tap_width) // 2
    well_tap = tap_ring(drawing, well_inner.enlarged(offset, offset), "n", iso, width=tap_width)
    gap = sizes["substrate_gap"]
    substrate = tap_ring(drawing, well_outer.enlarged(gap, gap), "p", vsub)
    return inner, well_tap, substrate
