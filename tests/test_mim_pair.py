import klayout.db as db
import pytest

from dacprims import PlacementError, kits
from dacprims.devices import Batch
from dacprims.primitives.mim_pair import PATTERNS, mim_pair
from dacprims.route import Drawing


def draw(kit_name, **options):
    kit = kits.load(kit_name)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mim_pair")
    batch = Batch(kit_name)
    batch.ask("cap", w=4.0, l=4.0)
    batch.generate()
    drawing = Drawing(layout, top, kit)
    mim_pair(drawing, batch, {"w": 4.0, "l": 4.0}, **options)
    return drawing


@pytest.mark.parametrize("units", [2, 4])
def test_pattern_centroids_coincide(units):
    rows = PATTERNS[units]
    places = {letter: [(c, r) for r, row in enumerate(rows) for c, found in enumerate(row) if found == letter]
              for letter in "AB"}
    assert len(places["A"]) == len(places["B"]) == units
    centroid = {letter: (sum(c for c, _ in p) / len(p), sum(r for _, r in p) / len(p)) for letter, p in places.items()}
    assert centroid["A"] == centroid["B"]


@pytest.mark.parametrize("series", [False, True])
def test_every_port_labelled_once(kit, series):
    drawing = draw(kit, units=2, series=series)
    expected = {"a1", "a2", "am", "b1", "b2", "bm"} if series else {"ta", "ba", "tb", "bb"}
    assert set(drawing.pins) == expected
    assert all(len(pins) == 1 for pins in drawing.pins.values())


def test_units_mirrored_about_the_axis(kit):
    drawing = draw(kit, units=2)
    xs = sorted(instance.bbox().center().x for instance in drawing.cell.each_inst())
    assert xs[0] == -xs[-1]


@pytest.mark.parametrize("options, words", [
    ({"units": 3}, "1, 2 or 4"),
    ({"units": 4, "series": True}, "two units a side"),
])
def test_refused_arrangements(options, words):
    with pytest.raises(PlacementError, match=words):
        draw("sky130", **options)
