import re
from collections import Counter

import klayout.db as db
import pytest

from dacprims import kits
from dacprims.blocks import feedforward_ota as block
from dacprims.blocks.layout import Wiring, _equalise, _ordered
from dacprims.blocks.parts import Part, matched_halves, prepare
from dacprims.build import BLOCKS, sizes_of
from dacprims.errors import DacprimsError, PlacementError
from dacprims.primitives.array import column_gaps, segments
from dacprims.primitives.current_mirror import bank_row
from dacprims.schematic import Instance

SKY130 = kits.load("sky130")


def nmos(name, drain, gate, source, w=1.0, l=1.0, body="vss"):
    return Instance(name, [drain, gate, source, body], SKY130.DEVICES["nmos"]["model"], {"w": w, "l": l})


def instances(*found):
    return {i.name: i for i in found}


# --- bank_row: each group split evenly about the centre, odd units in the middle

def test_bank_row_is_mirrored_and_keeps_every_unit():
    counts = {"A": 1, "B": 4, "C": 2, "F": 6}
    row = bank_row(counts)
    assert row == row[::-1]
    assert {letter: row.count(letter) for letter in counts} == counts


def test_bank_row_puts_odd_units_together_in_the_middle():
    counts = {"A": 1, "B": 4, "C": 2, "E": 1, "F": 3}
    row = bank_row(counts)
    assert {letter: row.count(letter) for letter in counts} == counts
    # the odd units of A, E and F in the given order, between two mirrored halves
    assert row[4:7] == "AEF"
    assert row[:4] == row[7:][::-1]


def test_bank_row_refuses_an_empty_group():
    with pytest.raises(PlacementError, match="group B of a mirror bank has 0 units"):
        bank_row({"A": 1, "B": 0})


# --- tap columns

class Unit:
    def __init__(self, height):
        self.diff = db.Box(0, 0, 1000, height)


def test_tap_columns_only_where_the_diffusion_is_tall():
    # the middle of a 32 um PMOS lies 16.6 um from the ring, past 4/5 of 15 um; 4 um lies 2.6 um
    assert column_gaps(SKY130, "pmos", Unit(32000), 6) == [2, 4]
    assert column_gaps(SKY130, "pmos", Unit(4000), 6) == []
    assert column_gaps(SKY130, "nmos", Unit(32000), 6) == []
    # just past and just inside 4/5 of the distance
    assert column_gaps(SKY130, "pmos", Unit(2 * (12000 - 600) + 2), 4) == [2]
    assert column_gaps(SKY130, "pmos", Unit(2 * (12000 - 600)), 4) == []


def test_tap_columns_are_mirrored_about_the_centre():
    gaps = column_gaps(SKY130, "pmos", Unit(62500), 7)
    assert gaps == sorted(7 - g for g in gaps) == [2, 5]
    assert segments(7, gaps) == [(0, 1), (2, 4), (5, 6)]
    assert column_gaps(SKY130, "pmos", Unit(62500), 15) == [2, 4, 6, 9, 11, 13]


# --- parts read from the schematic

def test_pair_takes_its_nets_from_the_schematic():
    found = instances(*[nmos(f"XM1A{i}", "da", "inp", "tail") for i in range(2)],
                      *[nmos(f"XM1B{i}", "db", "inn", "tail") for i in range(2)])
    part = prepare(SKY130, Part("main", "pair", ("XM1A", "XM1B")), found)
    assert part.kind == "nmos" and part.sizes == {"w": 1.0, "l": 1.0}
    assert sorted(part.claimed) == sorted(found)


def test_pair_with_unequal_sides_refused():
    found = instances(*[nmos(f"XM1A{i}", "da", "inp", "tail") for i in range(2)],
                      nmos("XM1B1", "db", "inn", "tail"))
    with pytest.raises(DacprimsError, match="2 and 1 units a side"):
        prepare(SKY130, Part("main", "pair", ("XM1A", "XM1B")), found)


def test_pair_with_one_side_missing_refused():
    found = instances(nmos("XM1A1", "da", "inp", "tail"))
    with pytest.raises(DacprimsError, match="needs both sides"):
        prepare(SKY130, Part("main", "pair", ("XM1A", "XM1B")), found)


def test_pair_whose_sides_meet_nowhere_refused():
    found = instances(nmos("XM1A1", "da", "inp", "tail"), nmos("XM1B1", "db", "inn", "other"))
    with pytest.raises(DacprimsError, match="no pair"):
        prepare(SKY130, Part("main", "pair", ("XM1A", "XM1B")), found)


def test_part_of_two_sizes_refused():
    found = instances(nmos("XMN1", "nb", "nb", "vss", w=8), nmos("XMN2", "tail", "nb", "vss", w=4))
    with pytest.raises(DacprimsError, match="one device at one size"):
        prepare(SKY130, Part("nsources", "bank", ("XMN1", "XMN2")), found)


def test_bank_of_two_gates_refused():
    found = instances(nmos("XMN1", "nb", "nb", "vss"), nmos("XMN2", "tail", "ncm", "vss"))
    with pytest.raises(DacprimsError, match="one gate net"):
        prepare(SKY130, Part("nsources", "bank", ("XMN",)), found)


def test_absent_part_left_out():
    assert prepare(SKY130, Part("error_a", "pair", ("XM3A", "XM3B")), {}) is None


def test_instance_of_no_part_refused():
    found = instances(nmos("XMN1", "nb", "nb", "vss"), nmos("XQ1", "a", "b", "vss"))
    with pytest.raises(DacprimsError, match="no part draws XQ1"):
        block.plan(SKY130, "feedforward_ota", found)


def test_instance_of_two_parts_refused(monkeypatch):
    twice = [Part("one", "bank", ("XMN",)), Part("two", "bank", ("XMN1",))]
    monkeypatch.setattr(block, "parts", lambda: twice)
    with pytest.raises(DacprimsError, match="XMN1 is claimed by parts one and two"):
        block.plan(SKY130, "feedforward_ota", instances(nmos("XMN1", "nb", "nb", "vss")))


# --- matched halves, named alike but for A and B

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("cell", list(BLOCKS))
def test_halves_of_the_schematics_compared(kit_name, cell, all_built):
    module = kits.load(kit_name)
    pairs = matched_halves(module, cell, sizes_of(module, cell, all_built[kit_name].netlists))
    assert ("XMX1A", "XMX1B") in pairs and ("XMS2A", "XMS2B") in pairs
    # C*c on sky130; on sg13g2 the error gate strings take its place
    assert (("XC2A", "XC2B") in pairs) == (cell == "feedforward_ota" and kit_name == "sky130")
    assert (("XRGA1", "XRGB1") in pairs) == (cell == "feedforward_ota" and kit_name == "sg13g2")


def test_half_without_its_other_half_refused():
    found = instances(nmos("XMN3A1", "ct1", "nb", "vss"), nmos("XMN3B1", "ct2", "nb", "vss"),
                      nmos("XMN3B2", "ct2", "nb", "vss"))
    with pytest.raises(DacprimsError, match="XMN3B2 is named as one half of a matched pair, "
                                            "but the schematic has no XMN3A2"):
        matched_halves(SKY130, "feedforward_ota", found)


def test_half_without_a_size_refused():
    found = instances(nmos("XMS1A", "vdd", "outp", "ct1"), nmos("XMS1B", "ncm", "vcm", "ct1"))
    del found["XMS1B"].params["w"]
    with pytest.raises(DacprimsError, match="XMS1A has w=1 and XMS1B has no w"):
        matched_halves(SKY130, "feedforward_ota", found)


def test_multiplier_of_one_half_left_to_the_check_of_each_instance():
    # the build refuses it by the value the part draws (the sg13g2 case XM1A1 m=2)
    found = instances(nmos("XM1A1", "da", "inp", "tail"), nmos("XM1B1", "db", "inn", "tail"))
    found["XM1A1"].params["m"] = 2.0
    assert matched_halves(SKY130, "feedforward_ota", found) == [("XM1A1", "XM1B1")]


# --- channel order and matched lengths

def test_quiet_nets_lowest_then_shield_then_loud_highest():
    order = _ordered(["vdd", "tail", "outp", "vss", "rb", "inp"], ["inp", "inn", "ra", "rb"], "vss",
                     ["outp", "outn", "vdd"])
    assert order == ["inp", "rb", "vss", "tail", "outp", "vdd"]


class Recorder:
    def __init__(self):
        self.boxes = []

    def rect(self, metal, x1, y1, x2, y2):
        box = db.Box(x1, y1, x2, y2)
        self.boxes.append(box)
        return box


def wiring_box_right(found, net):
    return found.tracks[net][0].right


def wiring(first_length, second_length, first_cuts=3, second_cuts=3):
    found = Wiring()
    found.length = {"outp": first_length, "outn": second_length}
    found.cuts = {"outp": first_cuts, "outn": second_cuts}
    found.tracks = {"outp": [db.Box(0, 0, 1000, 400)], "outn": [db.Box(0, 1000, 1000, 1400)]}
    return found


@pytest.mark.parametrize("lengths", [(5000, 7300), (7300, 5000)])
def test_shorter_of_a_matched_pair_lengthened_in_either_order(lengths):
    found = wiring(*lengths)
    drawing = Recorder()
    _equalise(drawing, SKY130, found, [("outp", "outn")], "met4")
    assert found.length["outp"] == found.length["outn"] == 7300
    assert [box.width() for box in drawing.boxes] == [2300 + 10]
    short = "outp" if lengths[0] < lengths[1] else "outn"
    assert wiring_box_right(found, short) == 1000 + 2300


def test_stub_of_a_net_with_a_riser_hangs_below_the_riser():
    found = wiring(5000, 7300)
    found.risers = {"outp": db.Box(0, 20000, 400, 60000)}
    drawing = Recorder()
    _equalise(drawing, SKY130, found, [("outp", "outn")], "met4")
    assert drawing.boxes == [db.Box(0, 17700, 400, 20010)]
    assert found.length["outp"] == 7300


def test_stub_runs_right_up_to_its_room_then_left():
    found = wiring(5000, 7300)
    drawing = Recorder()
    _equalise(drawing, SKY130, found, [("outp", "outn")], "met4", room=(-5000, 2000))
    assert found.tracks["outp"][0] == db.Box(-1300, 0, 2000, 400)


def test_stub_without_room_refused():
    with pytest.raises(PlacementError, match="no room in its channel to lengthen outp by 2300 nm"):
        _equalise(Recorder(), SKY130, wiring(5000, 7300), [("outp", "outn")], "met4", room=(-1000, 2000))


def test_matched_pair_of_unequal_cuts_refused():
    with pytest.raises(PlacementError, match="3 and 4 cuts"):
        _equalise(Recorder(), SKY130, wiring(5000, 5000, 3, 4), [("outp", "outn")], "met4")


def test_matched_pair_with_one_net_unwired_refused():
    found = wiring(5000, 5000)
    del found.length["outn"]
    with pytest.raises(PlacementError, match="only outp is wired"):
        _equalise(Recorder(), SKY130, found, [("outp", "outn")], "met4")


# --- the blocks as built in the session, on both kits

@pytest.fixture(scope="module")
def blocks(all_built):
    result = {}
    for kit_name, built in all_built.items():
        for cell in BLOCKS:
            layout = db.Layout()
            layout.read(str(built.gds / f"{cell}.gds"))
            result[(kit_name, cell)] = (layout, built)
    return result


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("cell", list(BLOCKS))
def test_every_port_labelled_on_metal_in_the_top_cell(kit_name, cell, blocks):
    layout, _ = blocks[(kit_name, cell)]
    module = kits.load(kit_name)
    top = layout.top_cell()
    labels = set()
    for _, text in module.PIN_LAYERS.values():
        for shape in top.shapes(layout.layer(*text)).each():
            labels.add(shape.text_string)
    assert set(block.PORTS) <= labels
    # the inner nets that the benches probe, where the cell has them; only sg13g2 has the
    # error gate strings and their ends dinp and dinn
    if cell == "feedforward_ota":
        gate_ends = {"dinp", "dinn"}
        assert set(block.PROBED) - gate_ends <= labels
        assert (gate_ends & labels) == (gate_ends if kit_name == "sg13g2" else set())
    # no label below the top cell, so no net of a part is named apart from the block's
    for cell_index in top.each_child_cell():
        child = layout.cell(cell_index)
        for _, text in module.PIN_LAYERS.values():
            assert child.shapes(layout.layer(*text)).is_empty()


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_one_isolation_round_the_block(kit_name, blocks):
    layout, _ = blocks[(kit_name, "feedforward_ota")]
    module = kits.load(kit_name)
    top = layout.top_cell()
    well = db.Region(top.begin_shapes_rec(layout.layer(*module.LAYERS[module.ISOLATION]))).merged()
    assert well.count() == 1
    # every part lies inside it
    assert all(inst.bbox().inside(well.bbox()) for inst in top.each_inst())


# --- devices read back from the block GDS

# Layers are taken from each kit's own layer map, not from dacprims.kits, so that a wrong
# layer there cannot hide a wrong device.
READ_BACK = {
    "sky130": {
        "diff": (65, 20), "poly": (66, 20), "nwell": (64, 20), "thick_oxide": None,
        "res_body": (66, 13), "res_kinds": {"res": ([(79, 20)], [])},
        "cap": (89, 44),
    },
    "sg13g2": {
        "diff": (1, 0), "poly": (5, 0), "nwell": (31, 0), "thick_oxide": (44, 0),
        # rppd lies under pSD alone, rhigh under pSD and nSD
        "res_body": (128, 0), "res_kinds": {"res": ([(14, 0)], [(7, 0)]), "rhigh": ([(14, 0), (7, 0)], [])},
        "cap": (36, 0),
    },
}
TRANSISTORS = ("nmos", "pmos", "nmos thin oxide", "pmos thin oxide")
RESISTORS = ("res", "rhigh", "unknown resistor")

# dummies beside a part's units: a pair's two rows of n units a side have one at each end and
# a dummy row above and below, so 4 (n + 2) places hold 2 n units
DUMMIES = {"pair": lambda units: 4 * (units // 2 + 2) - units, "bank": lambda units: 2,
           "row": lambda units: 2, "string": lambda units: 2, "cap": lambda units: 0}


def _flat(layout, pair):
    if pair is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*pair))).merged()


def _meets(region, box):
    return not (region & db.Region(box)).is_empty()


def _covers(region, box):
    return (db.Region(box) - region).is_empty()


def _across(region, box):
    """Length and width of a box that region continues past on two opposite sides."""
    sides = [db.Box(box.left - 5, box.bottom + 1, box.left, box.top - 1),
             db.Box(box.right, box.bottom + 1, box.right + 5, box.top - 1),
             db.Box(box.left + 1, box.bottom - 5, box.right - 1, box.bottom),
             db.Box(box.left + 1, box.top, box.right - 1, box.top + 5)]
    beside = [_meets(region, side) for side in sides]
    if beside == [True, True, False, False]:
        return box.width(), box.height()
    if beside == [False, False, True, True]:
        return box.height(), box.width()
    return None


def drawn_devices(layout, kit_name):
    """(kind, W, L) in nm of every transistor, resistor body and MiM unit, counted."""
    layers = READ_BACK[kit_name]
    diff, poly = _flat(layout, layers["diff"]), _flat(layout, layers["poly"])
    nwell, thick = _flat(layout, layers["nwell"]), _flat(layout, layers["thick_oxide"])
    found = Counter()

    # gates, source and drain on two opposite sides
    for gate in (diff & poly).each():
        box = gate.bbox()
        sizes = _across(diff, box) if gate.is_box() else None
        assert sizes, f"gate at {box} is no rectangle between source and drain"
        kind = "pmos" if _covers(nwell, box) else "nmos"
        if layers["thick_oxide"] and not _covers(thick, box):
            kind += " thin oxide"
        found[(kind, sizes[1], sizes[0])] += 1

    # resistor bodies, poly on past both ends
    kinds = {name: ([_flat(layout, pair) for pair in over], [_flat(layout, pair) for pair in apart])
             for name, (over, apart) in layers["res_kinds"].items()}
    for body in _flat(layout, layers["res_body"]).each():
        box = body.bbox()
        sizes = _across(poly, box) if body.is_box() else None
        assert sizes, f"resistor body at {box} is no rectangle between two poly heads"
        named = [name for name, (over, apart) in kinds.items()
                 if all(_covers(layer, box) for layer in over) and not any(_meets(layer, box) for layer in apart)]
        found[(named[0] if len(named) == 1 else "unknown resistor", sizes[1], sizes[0])] += 1

    # mim units
    for plate in _flat(layout, layers["cap"]).each():
        box = plate.bbox()
        assert plate.is_box(), f"MiM plate at {box} is no rectangle"
        found[("cap", *sorted((box.width(), box.height())))] += 1
    return found


def schematic_devices(kit_name, cell, netlists):
    """(kind, W, L) in nm of the schematic's instances and the dummies beside them, counted."""
    module = kits.load(kit_name)
    instances = sizes_of(module, cell, netlists)
    kinds = {device["model"]: kind for kind, device in module.DEVICES.items()}

    def key(instance):
        kind = kinds[instance.model]
        width = instance.params.get("w")
        if width is None:
            # fixed-width resistor, the width in its model name (res_xhigh_po_0p69)
            width = float(re.search(r"_(\d+)p(\d+)$", instance.model).expand(r"\1.\2"))
        sizes = (round(width * 1000), round(instance.params["l"] * 1000))
        return ("cap", *sorted(sizes)) if kind == "cap" else (kind, *sizes)

    found = Counter(key(instance) for instance in instances.values())
    for part in block.plan(module, cell, instances):
        found[key(instances[part.claimed[0]])] += DUMMIES[part.shape](len(part.claimed))
    return found


def _shown(counter, kinds, length=True):
    shown = Counter()
    for (kind, width, long), count in counter.items():
        if kind in kinds:
            sizes = [width, long] if length or kind == "cap" else [width]
            shown[f"{kind} {' x '.join(f'{size / 1000:g}' for size in sizes)}"] += count
    return dict(sorted(shown.items()))


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("cell", list(BLOCKS))
def test_drawn_transistors_and_mim_units_are_the_schematics(kit_name, cell, blocks):
    layout, built = blocks[(kit_name, cell)]
    drawn, expected = drawn_devices(layout, kit_name), schematic_devices(kit_name, cell, built.netlists)
    assert _shown(drawn, TRANSISTORS) == _shown(expected, TRANSISTORS)
    assert _shown(drawn, ("cap",)) == _shown(expected, ("cap",))


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("cell", list(BLOCKS))
def test_drawn_resistors_are_the_schematics_in_count_and_width(kit_name, cell, blocks):
    layout, built = blocks[(kit_name, cell)]
    drawn, expected = drawn_devices(layout, kit_name), schematic_devices(kit_name, cell, built.netlists)
    assert _shown(drawn, RESISTORS, length=False) == _shown(expected, RESISTORS, length=False)


# Magic centres a res_xhigh_po body on its origin with each half on the 5 nm grid, so the
# schematic's L = 1.335 um is drawn 1.34 um long.
MAGIC_LENGTH = pytest.mark.xfail(strict=True, reason="sky130 res_xhigh_po L=1.335 um is drawn 1.34 um long")


@pytest.mark.parametrize("kit_name", [pytest.param("sky130", marks=MAGIC_LENGTH), "sg13g2"])
@pytest.mark.parametrize("cell", list(BLOCKS))
def test_drawn_resistor_lengths_are_the_schematics(kit_name, cell, blocks):
    layout, built = blocks[(kit_name, cell)]
    drawn, expected = drawn_devices(layout, kit_name), schematic_devices(kit_name, cell, built.netlists)
    assert _shown(drawn, RESISTORS) == _shown(expected, RESISTORS)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_one_gate_drawn_longer_is_found(kit_name, blocks):
    layout, built = blocks[(kit_name, "feedforward_ota")]
    changed = layout.dup()
    changed.top_cell().flatten(-1, True)
    diff, poly = READ_BACK[kit_name]["diff"], READ_BACK[kit_name]["poly"]
    gate = next((_flat(changed, diff) & _flat(changed, poly)).each()).bbox()
    changed.top_cell().shapes(changed.layer(*poly)).insert(gate.enlarged(10, 10))
    drawn = drawn_devices(changed, kit_name)
    expected = schematic_devices(kit_name, "feedforward_ota", built.netlists)
    assert _shown(drawn, TRANSISTORS) != _shown(expected, TRANSISTORS)
    assert sum(drawn.values()) == sum(drawn_devices(layout, kit_name).values())


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_read_back_tells_one_block_from_the_other(kit_name, blocks):
    layout, built = blocks[(kit_name, "plain_pair")]
    drawn, other = drawn_devices(layout, kit_name), schematic_devices(kit_name, "feedforward_ota", built.netlists)
    assert _shown(drawn, TRANSISTORS) != _shown(other, TRANSISTORS)


# read-back of hand-drawn layouts

def _hand_drawn(shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("hand")
    for pair, box in shapes:
        top.shapes(layout.layer(*pair)).insert(box)
    return layout


def test_read_back_of_transistors_in_either_direction():
    layers = READ_BACK["sg13g2"]
    diff, poly, nwell, thick = (layers[name] for name in ("diff", "poly", "nwell", "thick_oxide"))
    layout = _hand_drawn([
        # channel along x, W 2 um, L 0.5 um
        (diff, db.Box(0, 0, 3000, 2000)), (poly, db.Box(1250, -500, 1750, 2500)),
        # channel along y in an n-well, W 1 um, L 3 um
        (diff, db.Box(10000, 0, 11000, 7000)), (poly, db.Box(9500, 2000, 11500, 5000)),
        (nwell, db.Box(9000, -1000, 12000, 8000)),
        # two gates on one diffusion, the second on thin oxide
        (diff, db.Box(20000, 0, 26000, 4000)), (poly, db.Box(21000, -500, 22000, 4500)),
        (poly, db.Box(24000, -500, 25000, 4500)),
        (thick, db.Box(-1000, -1000, 23000, 9000)),
    ])
    assert drawn_devices(layout, "sg13g2") == Counter({("nmos", 2000, 500): 1, ("pmos", 1000, 3000): 1,
                                                       ("nmos", 4000, 1000): 1, ("nmos thin oxide", 4000, 1000): 1})


def test_read_back_of_resistors_and_mim_units():
    layers = READ_BACK["sky130"]
    urpm = layers["res_kinds"]["res"][0][0]
    layout = _hand_drawn([
        # 0.69 um wide, 4.1 um long along y
        (layers["poly"], db.Box(0, -1000, 690, 5100)), (layers["res_body"], db.Box(0, 0, 690, 4100)),
        (urpm, db.Box(-300, -1300, 990, 5400)),
        # along x, without urpm
        (layers["poly"], db.Box(5000, 0, 9000, 1410)), (layers["res_body"], db.Box(6000, 0, 8000, 1410)),
        (layers["cap"], db.Box(20000, 0, 29000, 12000)),
    ])
    assert drawn_devices(layout, "sky130") == Counter({("res", 690, 4100): 1, ("unknown resistor", 1410, 2000): 1,
                                                       ("cap", 9000, 12000): 1})


@pytest.mark.parametrize("shapes, message", [
    # poly ends on the diffusion
    ([((1, 0), db.Box(0, 0, 3000, 2000)), ((5, 0), db.Box(1250, 1000, 1750, 2500))], "gate at"),
    # an L-shaped gate
    ([((1, 0), db.Box(0, 0, 3000, 2000)), ((5, 0), db.Box(1250, -500, 1750, 2500)),
      ((5, 0), db.Box(1250, 1500, 2500, 2500))], "gate at"),
    # a resistor body with poly at one end only
    ([((5, 0), db.Box(0, -1000, 1000, 4000)), ((128, 0), db.Box(0, 0, 1000, 4000))], "resistor body at"),
])
def test_read_back_refuses_a_device_it_cannot_size(shapes, message):
    with pytest.raises(AssertionError, match=message):
        drawn_devices(_hand_drawn(shapes), "sg13g2")
