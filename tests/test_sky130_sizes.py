import klayout.db as db
import pytest

from dacprims import DeviceError, kits
from dacprims.build import build
from dacprims.devices import Batch

SKY130 = kits.load("sky130")
METALS = ("met1", "met2")


def spacing_faults(path, kit, layers=METALS):
    """Edge pairs closer than the kit's space on each layer, inside a polygon or between two."""
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path.name} has {len(tops)} top cells")
    faults = {}
    for name in layers:
        space = kit.RULES["space"].get(name)
        if space is None:
            raise ValueError(f"{kit.NAME} has no space rule for {name}")
        region = db.Region(tops[0].begin_shapes_rec(layout.layer(*kit.LAYERS[name])))
        if region.is_empty():
            raise ValueError(f"{path.name} has nothing on {name}")
        pairs = region.space_check(round(space * 0.001 / layout.dbu))
        faults[name] = [pair.bbox() for pair in pairs.each()]
    return faults


def gate_lengths(path, kit):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[name])))

    return {gate.bbox().width() for gate in (region("poly") & region("diff")).each()}


def drawn(tmp_path, shapes):
    """A GDS of one cell holding the given boxes, keyed by kit layer name."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for name, boxes in shapes.items():
        for box in boxes:
            cell.shapes(layout.layer(*SKY130.LAYERS[name])).insert(db.Box(*box))
    path = tmp_path / "top.gds"
    layout.write(str(path))
    return path


def pair(gap):
    return [(0, 0, 300, 300), (300 + gap, 0, 600 + gap, 300)]


# own spacing check
@pytest.mark.parametrize("layer", METALS)
def test_pair_just_too_close_fails(layer, tmp_path):
    space = SKY130.RULES["space"][layer]
    shapes = {name: pair(space - 5 if name == layer else space) for name in METALS}
    faults = spacing_faults(drawn(tmp_path, shapes), SKY130)
    assert len(faults[layer]) == 1
    assert all(not found for name, found in faults.items() if name != layer)


@pytest.mark.parametrize("layer", METALS)
def test_pair_just_far_enough_passes(layer, tmp_path):
    space = SKY130.RULES["space"][layer]
    faults = spacing_faults(drawn(tmp_path, {name: pair(space) for name in METALS}), SKY130)
    assert faults == {"met1": [], "met2": []}


def test_joined_pair_too_close_fails(tmp_path):
    space = SKY130.RULES["space"]["met1"]
    shapes = {"met1": pair(space - 5) + [(0, -300, 600 + space - 5, 0)], "met2": pair(space)}
    assert len(spacing_faults(drawn(tmp_path, shapes), SKY130)["met1"]) == 1


def test_missing_layout_fails(tmp_path):
    with pytest.raises(RuntimeError):
        spacing_faults(tmp_path / "absent.gds", SKY130)


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(RuntimeError):
        spacing_faults(path, SKY130)


def test_empty_layer_fails(tmp_path):
    with pytest.raises(ValueError, match="nothing on met2"):
        spacing_faults(drawn(tmp_path, {"met1": pair(200)}), SKY130)


def test_layer_without_rule_fails(tmp_path):
    with pytest.raises(ValueError, match="no space rule for capm"):
        spacing_faults(drawn(tmp_path, {"capm": pair(200)}), SKY130, layers=("capm",))


# short units
@pytest.mark.parametrize("kit", ["sky130"], indirect=True)
@pytest.mark.parametrize("cell, case, length", [
    ("diff_pair", "sizes/diff_pair_l015.spice", 150),
    ("diff_pair", "sizes/diff_pair_l017.spice", 170),
    ("current_mirror_n", "sizes/current_mirror_n_l015.spice", 150),
])
def test_short_units_keep_metal_space(cell, case, length, tmp_path, case_netlists):
    out = tmp_path / "gds"
    build("sky130", [cell], out, case_netlists(cell, case))
    path = out / f"{cell}.gds"
    assert gate_lengths(path, SKY130) == {length}
    assert spacing_faults(path, SKY130) == {"met1": [], "met2": []}


# short resistors
@pytest.mark.parametrize("kit", ["sky130"], indirect=True)
@pytest.mark.parametrize("case, length", [
    ("sizes/resistor_string_l050.spice", 0.5),
    ("sizes/resistor_string_l0505.spice", 0.505),
])
def test_short_resistor_refused(case, length, tmp_path, case_netlists):
    out = tmp_path / "gds"
    batch = Batch("sky130")
    with pytest.raises(DeviceError) as caught:
        build("sky130", ["resistor_string"], out, case_netlists("resistor_string", case), batch=batch)
    assert f"sky130 res (l={length}): l is below the kit's minimum of 0.51 um" in str(caught.value)
    assert batch.processes == 0
    assert not list(tmp_path.rglob("*.gds"))


@pytest.mark.parametrize("kit", ["sky130"], indirect=True)
@pytest.mark.parametrize("case", ["sizes/resistor_string_l051.spice", "sizes/resistor_string_l052.spice"])
def test_resistor_at_and_above_least_drawn(case, tmp_path, case_netlists):
    out = tmp_path / "gds"
    build("sky130", ["resistor_string"], out, case_netlists("resistor_string", case))
    layout = db.Layout()
    layout.read(str(out / "resistor_string.gds"))
    generator = SKY130.DEVICES["res"]["generator"]
    units = [inst for inst in layout.top_cell().each_inst() if inst.cell.name.startswith(generator)]
    assert len(units) == 6
