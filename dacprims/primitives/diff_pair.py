from dacprims.errors import PlacementError
from dacprims.primitives.array import Unit, mos_array

PATTERNS = {
    2: ["AB", "BA"],
    4: ["ABBA", "BAAB"],
}


def pattern(units):
    """Common-centroid rows with a dummy at each end and a dummy row above and below."""
    if units not in PATTERNS:
        raise PlacementError(f"a diff_pair takes 2 or 4 units a side, not {units}")
    core = ["D" + row + "D" for row in PATTERNS[units]]
    edge = "D" * len(core[0])
    return [edge] + core + [edge]


def diff_pair(drawing, batch, w, l, units=4, kind="nmos", body="b", ring=True,
              nets=("da", "db", "ga", "gb", "s")):
    da, db_, ga, gb, s = nets
    meaning = {
        "A": Unit(gate=ga, left=s, right=da),
        "B": Unit(gate=gb, left=s, right=db_),
        "D": Unit(gate=body, left=body, right=body),
    }
    sides = {da: "left", ga: "left", db_: "right", gb: "right", s: "axis", body: "ring"}
    well = "nwell" if kind == "pmos" else None
    return mos_array(drawing, batch, kind, w, l, pattern(units), meaning, sides, body, well=well, ring=ring)
