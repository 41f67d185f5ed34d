import klayout.db as db
import pytest

from dacprims import DacprimsError, PlacementError, kits
from dacprims.build import build
from dacprims.devices import Batch
from dacprims.primitives import current_mirror
from dacprims.primitives.array import Unit, gate_head, mos_array, spread, terminals
from dacprims.primitives.current_mirror import interleave
from dacprims.primitives.diff_pair import pattern
from dacprims.primitives.mim_pair import PATTERNS, mim_pair, plates
from dacprims.primitives.resistor_string import heads
from dacprims.route import Drawing

CAP = {"w": 4.0, "l": 4.0}


def drawing(kit_name):
    layout = db.Layout()
    layout.dbu = 0.001
    return Drawing(layout, layout.create_cell("top"), kits.load(kit_name))


def generated(kit_name, kind, **sizes):
    batch = Batch(kit_name)
    batch.ask(kind, **sizes)
    batch.generate()
    return batch


def fake(target, shapes):
    """A device cell holding only the given boxes, keyed by kit layer name."""
    cell = target.layout.create_cell("fake")
    for name, boxes in shapes.items():
        for box in boxes:
            cell.shapes(target.layer(name)).insert(db.Box(*box))
    return cell


def refused(call, words, error=DacprimsError):
    with pytest.raises(error) as caught:
        call()
    for word in words:
        assert word in str(caught.value)


# refusals of the build's cell functions, through a schematic case of each kit
BUILD_CASES = {
    "mirror_three_outputs": ("current_mirror_n", DacprimsError,
                             ["3 output units are no whole multiple of 2 reference units"]),
    "mirror_two_outputs": ("current_mirror_p", DacprimsError,
                           ["2 output units are no whole multiple of 3 reference units"]),
    "mirror_output_size": ("current_mirror_n", DacprimsError,
                           ["current_mirror takes one device at one size", "'w': 2.0, 'l': 1.0", "'w': 2.6, 'l': 2.0"]),
    "mirror_output_kind": ("current_mirror_n", DacprimsError,
                           ["current_mirror takes one device at one size", "('nmos'", "('pmos'"]),
    "guard_ring_unequal": ("guard_ring", DacprimsError,
                           ["guard_ring takes one device at one size", "'w': 2.6, 'l': 2.0", "'w': 2.0, 'l': 1.0"]),
    "resistor_array_three": ("resistor_array", DacprimsError,
                             ["resistor_array takes two parallel units for each resistor, not 3 for rc"]),
    "resistor_array_one": ("resistor_array", DacprimsError,
                           ["resistor_array takes two parallel units for each resistor, not 1 for ra"]),
    "mim_pair_three": ("mim_pair", DacprimsError, ["a mim_pair needs an even number of units, not 3"]),
    "mim_pair_six": ("mim_pair", PlacementError, ["a mim_pair takes 1, 2 or 4 units a side, not 3"]),
    "mim_pair_series_three": ("mim_pair_series", DacprimsError, ["a series mim_pair has four units, not 3"]),
    "mim_pair_series_five": ("mim_pair_series", DacprimsError, ["a series mim_pair has four units, not 5"]),
}

# the sky130 versions of these are in tests/test_errors.py
SG13G2_CASES = {
    "mirror_unplaceable": ("current_mirror_n", PlacementError,
                           ["1 reference and 1 output units cannot be placed symmetrically in one row"]),
    "diff_pair_three": ("diff_pair", PlacementError, ["a diff_pair takes 2 or 4 units a side, not 3"]),
    "diff_pair_unequal": ("diff_pair", DacprimsError,
                          ["diff_pair takes one device at one size", "'w': 2.6, 'l': 2.0", "'w': 2.0, 'l': 1.0"]),
    "resistor_array_mixed": ("resistor_array", DacprimsError,
                             ["resistor_array takes one device at one size", "('rhigh'", "('res'"]),
}


def refused_build(kit, case, table, tmp_path, case_netlists):
    cell, error, words = table[case]
    out = tmp_path / "gds"
    netlists = case_netlists(cell, f"primitives/{kit}/{case}.spice")
    refused(lambda: build(kit, [cell], out, netlists), words, error)
    assert not list(out.rglob("*.gds"))


@pytest.mark.parametrize("case", list(BUILD_CASES))
def test_build_refuses(case, kit, tmp_path, case_netlists):
    refused_build(kit, case, BUILD_CASES, tmp_path, case_netlists)


@pytest.mark.parametrize("kit", ["sg13g2"], indirect=True)
@pytest.mark.parametrize("case", list(SG13G2_CASES))
def test_sg13g2_build_refuses(case, kit, tmp_path, case_netlists):
    refused_build(kit, case, SG13G2_CASES, tmp_path, case_netlists)


# current_mirror
@pytest.mark.parametrize("reference, output", [(1, 1), (1, 3), (3, 1), (3, 5), (5, 3)])
def test_interleave_refusal_names_counts(reference, output):
    words = [f"{reference} reference and {output} output units cannot be placed symmetrically in one row"]
    refused(lambda: interleave(reference, output), words, PlacementError)


@pytest.mark.parametrize("reference, ratio", [(0, 2), (2, 0)])
def test_mirror_refuses_no_reference_or_ratio(reference, ratio, kit):
    batch = generated(kit, "nmos", w=2.0, l=1.0)
    words = ["a current_mirror needs at least one reference unit and a ratio of 1 or more"]
    refused(lambda: current_mirror(drawing(kit), batch, 2.0, 1.0, reference=reference, ratio=ratio),
            words, PlacementError)


@pytest.mark.parametrize("reference, ratio", [(1, 2), (2, 1)])
def test_mirror_draws_one_reference_or_ratio_one(reference, ratio, kit):
    batch = generated(kit, "nmos", w=2.0, l=1.0)
    target = drawing(kit)
    current_mirror(target, batch, 2.0, 1.0, reference=reference, ratio=ratio)
    assert {"in", "out", "s", "b"} <= set(target.pins)


# diff_pair
@pytest.mark.parametrize("units", [0, 1, 3, 5])
def test_diff_pair_pattern_refusal(units):
    refused(lambda: pattern(units), [f"a diff_pair takes 2 or 4 units a side, not {units}"], PlacementError)


# array
def test_spread_at_its_limit():
    assert spread(0, 1100, 3, 550) == [0, 550, 1100]


def test_spread_just_under_its_limit():
    words = ["the unit is too narrow for 3 tracks: 1095 nm between the outer ones"]
    refused(lambda: spread(0, 1095, 3, 550), words, PlacementError)


ARRAY_MEANING = {"A": Unit(gate="g", left="s", right="d"), "D": Unit(gate="b", left="b", right="b")}
ARRAY_SIDES = {"g": "left", "s": "axis", "d": "right", "b": "ring"}


@pytest.mark.parametrize("rows, meaning, sides, words", [
    (["DAD", "DD"], ARRAY_MEANING, ARRAY_SIDES, ["every row of an array must hold the same number of units"]),
    (["DXD"], ARRAY_MEANING, ARRAY_SIDES, ["unit letter 'X' has no meaning"]),
    (["DAD"], ARRAY_MEANING, {net: side for net, side in ARRAY_SIDES.items() if net != "d"},
     ["net d has no side for its strap"]),
], ids=["ragged", "letter", "side"])
def test_mos_array_refusals(rows, meaning, sides, words, kit):
    batch = generated(kit, "nmos", w=2.6, l=2.0)
    refused(lambda: mos_array(drawing(kit), batch, "nmos", 2.6, 2.0, rows, meaning, sides, "b"),
            words, PlacementError)


def test_mos_array_draws_the_plain_row(kit):
    batch = generated(kit, "nmos", w=2.6, l=2.0)
    target = drawing(kit)
    mos_array(target, batch, "nmos", 2.6, 2.0, ["DAD"], ARRAY_MEANING, ARRAY_SIDES, "b")
    assert {"g", "s", "d", "b"} <= set(target.pins)


TERMINALS = {
    "diff": [(0, 0, 1000, 2000)],
    "met1": [(-100, 500, 200, 1500), (800, 500, 1100, 1500), (300, 2100, 700, 2400)],
    "poly": [(400, -200, 600, 2200)],
}


@pytest.mark.parametrize("left_out", [0, 1, 2], ids=["source", "drain", "gate"])
def test_terminals_refuses_missing_contact(left_out, kit):
    target = drawing(kit)
    shapes = dict(TERMINALS, met1=[box for i, box in enumerate(TERMINALS["met1"]) if i != left_out])
    cell = fake(target, shapes)
    words = ["device fake does not have one source, one drain and one gate contact"]
    refused(lambda: terminals(target.layout, cell, target.kit), words, PlacementError)


def test_terminals_reads_complete_device(kit):
    target = drawing(kit)
    found = terminals(target.layout, fake(target, TERMINALS), target.kit)
    assert (found.left.left, found.right.left, found.gate.left) == (-100, 800, 300)


# a cut of 160 nm with 70 nm of poly on each side needs a gate 300 nm wide
@pytest.mark.parametrize("width, fits", [(290, False), (300, True)])
def test_gate_head_contact_limit(width, fits):
    target = drawing("sg13g2")
    cell = fake(target, {"diff": [(-500, 0, 800, 1000)], "poly": [(0, -200, width, 1200)]})
    if fits:
        head = gate_head(target.layout, cell, target.kit)
        assert not head.shapes(target.layer("cont")).is_empty()
    else:
        refused(lambda: gate_head(target.layout, cell, target.kit), ["gate of fake is too short for a contact"],
                PlacementError)


# mim_pair
@pytest.mark.parametrize("units", [0, 3, 5])
def test_mim_pair_refuses_unit_count(units, kit):
    batch = generated(kit, "cap", **CAP)
    words = [f"a mim_pair takes 1, 2 or 4 units a side, not {units}"]
    refused(lambda: mim_pair(drawing(kit), batch, CAP, units=units), words, PlacementError)


@pytest.mark.parametrize("units", [1, 4])
def test_mim_pair_draws_one_or_four_units(units, kit):
    batch = generated(kit, "cap", **CAP)
    target = drawing(kit)
    mim_pair(target, batch, CAP, units=units)
    assert set(target.pins) == {"ta", "ba", "tb", "bb"}


@pytest.mark.parametrize("units", [1, 4])
def test_series_mim_pair_refuses_unit_count(units, kit):
    batch = generated(kit, "cap", **CAP)
    refused(lambda: mim_pair(drawing(kit), batch, CAP, units=units, series=True),
            ["a series mim_pair takes two units a side"], PlacementError)


# arrangements outside PATTERNS, which put two nets' wiring on one metal in one gap
@pytest.mark.parametrize("rows, words", [
    (["AB", "AB"], ["the tracks of b2 and b1 would touch"]),
    (["AAB", "ABB"], ["the tracks of a2 and a1 would touch"]),
    (["AAB", "BBA"], ["the strap of a2 would touch the track of b1"]),
])
def test_mim_pair_refuses_touching_wiring(rows, words, kit, monkeypatch):
    monkeypatch.setitem(PATTERNS, 2, rows)
    batch = generated(kit, "cap", **CAP)
    refused(lambda: mim_pair(drawing(kit), batch, CAP, units=2, series=True), words, PlacementError)


def test_plates_refuse_missing_metal(kit):
    cap = kits.load(kit).CAP
    cases = [
        ({}, cap["top"]),
        ({cap["top"]: [(0, 0, 4000, 4000)]}, cap["top"]),
        ({cap["marker"]: [(0, 0, 4000, 4000)], cap["top"]: [(0, 0, 4000, 4000)]}, cap["bottom"]),
    ]
    for shapes, metal in cases:
        target = drawing(kit)
        cell = fake(target, shapes)
        refused(lambda: plates(target.layout, cell, target.kit), [f"capacitor fake has no {metal} over its plate"],
                PlacementError)


# resistor_string
@pytest.mark.parametrize("count", [1, 3])
def test_heads_refuse_other_than_two(count, kit):
    target = drawing(kit)
    boxes = [(0, i * 1000, 500, i * 1000 + 300) for i in range(count)]
    cell = fake(target, {"met1": boxes})
    refused(lambda: heads(target.layout, cell, target.kit),
            ["resistor fake does not have exactly two metal1 heads"], PlacementError)


def test_heads_reads_two(kit):
    target = drawing(kit)
    found = heads(target.layout, fake(target, {"met1": [(0, 5000, 500, 5300), (0, 0, 500, 300)]}), target.kit)
    assert (found.top.bottom, found.bottom.bottom) == (5000, 0)


# route
@pytest.mark.parametrize("call, value", [
    (lambda target: target.rect("met1", 0, 0, 101, 100), 101),
    (lambda target: target.rect("met1", 0, -3, 100, 100), -3),
    (lambda target: target.place(target.layout.create_cell("child"), 5, 2), 2),
], ids=["rect right", "rect bottom", "place"])
def test_drawing_refuses_off_grid(call, value, kit):
    refused(lambda: call(drawing(kit)), [f"{value} nm is off the 5 nm grid"], PlacementError)


def test_drawing_takes_on_grid(kit):
    target = drawing(kit)
    target.rect("met1", 0, -5, 105, 100)
    target.place(target.layout.create_cell("child"), 5, -5)
    assert target.cell.child_cells() == 1
