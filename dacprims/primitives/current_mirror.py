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
