import klayout.db as db
import pytest

from dacprims import kits
from dacprims.blocks import feedforward_ota as block
from dacprims.blocks.layout import Wiring, _equalise, _ordered
from dacprims.blocks.parts import Part, prepare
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
    # the inner nets that the benches probe, where the cell has them
    if cell == "feedforward_ota":
        assert set(block.PROBED) <= labels
    # no label below the top cell, so no net of a part is named apart from the block's
    for cell_index in top.each_child_cell():
        child = layout.cell(cell_index)
        for _, text in module.PIN_LAYERS.values():
            assert child.shapes(layout.layer(*text)).is_empty()


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("cell", list(BLOCKS))
def test_every_schematic_instance_drawn_once(kit_name, cell, blocks):
    _, built = blocks[(kit_name, cell)]
    module = kits.load(kit_name)
    instances = sizes_of(module, cell, built.netlists)
    chosen = block.plan(module, cell, instances)
    claimed = [name for part in chosen for name in part.claimed]
    assert sorted(claimed) == sorted(instances)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_one_isolation_round_the_block(kit_name, blocks):
    layout, _ = blocks[(kit_name, "feedforward_ota")]
    module = kits.load(kit_name)
    top = layout.top_cell()
    well = db.Region(top.begin_shapes_rec(layout.layer(*module.LAYERS[module.ISOLATION]))).merged()
    assert well.count() == 1
    # every part lies inside it
    assert all(inst.bbox().inside(well.bbox()) for inst in top.each_inst())
