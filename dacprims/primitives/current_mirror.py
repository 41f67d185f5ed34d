from dacprims.errors import PlacementError
from dacprims.primitives.array import Unit, mos_array


def interleave(reference, output):
    """One row, mirror-symmetric about its centre, with the two kinds spread evenly."""
    total = reference + output
    odd = [count for count in (reference, output) if count % 2]
    if (total % 2 == 0 and odd) or len(odd) > 1:
        raise PlacementError(
            f"{reference} reference and {output} output units cannot be placed symmetrically in one row"
        )
    half = total // 2
    half_reference = reference // 2
    row = []
    placed = 0
    for i in range(half):
        # spread the reference units evenly over the half
        due = ((2 * i + 1) * half_reference + half) // (2 * half)
        if due > placed:
            row.append("R")
            placed += 1
        else:
            row.append("O")
    middle = []
    if total % 2:
        middle = ["R" if reference % 2 else "O"]
    return "".join(row + middle + row[::-1])


def current_mirror(drawing, batch, w, l, reference=2, ratio=2, kind="nmos", body="b", ring=True,
                   nets=("in", "out", "s")):
    if reference < 1 or ratio < 1:
        raise PlacementError("a current_mirror needs at least one reference unit and a ratio of 1 or more")
    net_in, net_out, s = nets
    row = "D" + interleave(reference, reference * ratio) + "D"
    meaning = {
        "R": Unit(gate=net_in, left=s, right=net_in),
        "O": Unit(gate=net_in, left=s, right=net_out),
        "D": Unit(gate=body, left=body, right=body),
    }
    sides = {net_in: "left", net_out: "right", s: "axis", body: "ring"}
    well = "nwell" if kind == "pmos" else None
    return mos_array(drawing, batch, kind, w, l, [row], meaning, sides, body, well=well, ring=ring)


def bank_row(groups):
    """One row of units for several groups, each split evenly about the centre.

    groups maps a letter to its unit count. Each group puts half its units on each side,
    mirrored; the odd units left over stand together in the middle, in the given order.
    """
    half, middle = [], []
    for letter, count in groups.items():
        if count < 1:
            raise PlacementError(f"group {letter} of a mirror bank has {count} units")
        half += [letter] * (count // 2)
        if count % 2:
            middle.append(letter)
    # spread each group over the half instead of keeping it in one block
    spread = sorted(range(len(half)), key=lambda i: (half[:i + 1].count(half[i]) / half.count(half[i]), i))
    side = [half[i] for i in spread]
    return "".join(side + middle + side[::-1])


def strap_sides(nets, pairs=()):
    """Side of each net's strap, alternating left and right; the two nets of a matched pair
    share one side, side by side."""
    groups, placed = [], set()
    for net in nets:
        if net in placed:
            continue
        mate = next((b if a == net else a for a, b in pairs if net in (a, b)), None)
        group = [net] + ([mate] if mate in nets and mate not in placed else [])
        placed.update(group)
        groups.append(group)
    return {net: ("left", "right")[i % 2] for i, group in enumerate(groups) for net in group}


def mirror_bank(drawing, batch, w, l, gate, outputs, kind="nmos", body="b", ring=True, pairs=()):
    """Units of one size on one gate net, in one row with a dummy at each end.

    outputs lists (drain, source, count) for each group; a group whose drain is the gate
    net is a diode. Nets are strapped alternately left and right of the row, but the two
    nets of each of pairs share a side.
    """
    if not outputs:
        raise PlacementError("a mirror bank needs at least one group of units")
    letters = "ABCEFGHIJKLMNOPQSTUVWXYZ"
    if len(outputs) > len(letters):
        raise PlacementError(f"a mirror bank takes at most {len(letters)} groups, not {len(outputs)}")
    meaning = {"D": Unit(gate=body, left=body, right=body)}
    counts = {}
    for letter, (drain, source, count) in zip(letters, outputs):
        meaning[letter] = Unit(gate=gate, left=source, right=drain)
        counts[letter] = count
    row = "D" + bank_row(counts) + "D"
    units = [(gate, source, drain) for drain, source, _ in outputs]
    return _one_row(drawing, batch, kind, w, l, row, meaning, units, body, ring, pairs)


def _one_row(drawing, batch, kind, w, l, row, meaning, units, body, ring, pairs):
    """The row drawn by mos_array, each net strapped on the side that strap_sides gives it."""
    nets = []
    for gate, source, drain in units:
        for net in (gate, source, drain):
            if net not in nets and net != body:
                nets.append(net)
    sides = strap_sides(nets, pairs)
    sides[body] = "ring"
    well = "nwell" if kind == "pmos" else None
    return mos_array(drawing, batch, kind, w, l, [row], meaning, sides, body, well=well, ring=ring)


def device_row(drawing, batch, w, l, units, kind="nmos", body="b", ring=True, pairs=()):
    """Units of one size in one row, in the given order, with a dummy at each end.

    units lists (gate, source, drain) of each unit: the cascodes, sense pairs and start-up
    devices of a block, whose gates differ. Nets are strapped alternately left and right, but
    the two nets of each of pairs share a side.
    """
    if not units:
        raise PlacementError("a device row needs at least one unit")
    meaning = {"D": Unit(gate=body, left=body, right=body)}
    kinds = {}
    row = "D"
    for gate, source, drain in units:
        key = (gate, source, drain)
        if key not in kinds:
            letter = chr(ord("a") + len(kinds))
            kinds[key] = letter
            meaning[letter] = Unit(gate=gate, left=source, right=drain)
        row += kinds[key]
    row += "D"
    return _one_row(drawing, batch, kind, w, l, row, meaning, units, body, ring, pairs)
