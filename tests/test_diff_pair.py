import klayout.db as db
import pytest

from dacprims import kits
from dacprims.devices import Batch
from dacprims.primitives import diff_pair
from dacprims.primitives.diff_pair import pattern
from dacprims.route import Drawing

GRID = 5


def centroid(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def letters(rows, letter):
    return [(column, row) for row, text in enumerate(rows) for column, found in enumerate(text) if found == letter]


def draw(units, kit_name):
    kit = kits.load(kit_name)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("diff_pair")
    batch = Batch(kit_name)
    batch.ask("nmos", w=2.6, l=2.0)
    batch.generate()
    drawing = Drawing(layout, top, kit)
    diff_pair(drawing, batch, w=2.6, l=2.0, units=units)
    return drawing


def drain_nets(drawing):
    """Each unit's position and the strap its drain reaches through via1, a met2 track and via2."""
    layout, top, kit = drawing.layout, drawing.cell, drawing.kit

    def region(name):
        return db.Region(top.shapes(layout.layer(*kit.LAYERS[name])))

    tracks = region("met2").merged()
    via1 = region("via1")
    via2 = region("via2")
    reached = {}
    for net in ("da", "db"):
        (_, strap), = drawing.pins[net]
        reached[net] = tracks.interacting(via2.interacting(db.Region(strap)))

    result = {}
    for instance in top.each_inst():
        diff = db.Region(instance.cell.begin_shapes_rec(layout.layer(*kit.LAYERS["diff"]))).bbox()
        diff = diff.transformed(instance.trans)
        drain_side = db.Box(diff.center().x, diff.bottom, instance.bbox().right, diff.top)
        drain = via1.interacting(db.Region(drain_side))
        nets = [net for net, found in reached.items() if not found.interacting(drain).is_empty()]
        assert len(nets) <= 1
        position = instance.trans.disp
        result[(position.x, position.y)] = nets[0] if nets else None
    return result


@pytest.mark.parametrize("units", [2, 4])
def test_pattern_centroids_coincide(units):
    rows = pattern(units)
    assert len(letters(rows, "A")) == len(letters(rows, "B")) == units
    assert centroid(letters(rows, "A")) == centroid(letters(rows, "B"))


@pytest.mark.parametrize("units", [2, 4])
def test_pattern_dummies_around(units):
    rows = pattern(units)
    assert set(rows[0]) == set(rows[-1]) == {"D"}
    for row in rows:
        assert row[0] == row[-1] == "D"


@pytest.mark.parametrize("units", [2, 4])
def test_drawn_units_on_regular_grid(units, kit):
    rows = pattern(units)
    positions = drain_nets(draw(units, kit))
    xs = sorted({x for x, _ in positions})
    ys = sorted({y for _, y in positions})
    assert len(positions) == len(xs) * len(ys) == len(rows) * len(rows[0])
    assert len({b - a for a, b in zip(xs, xs[1:])}) == 1
    assert len({b - a for a, b in zip(ys, ys[1:])}) == 1


@pytest.mark.parametrize("units", [2, 4])
def test_drawn_common_centroid(units, kit):
    rows = pattern(units)
    positions = drain_nets(draw(units, kit))
    xs = sorted({x for x, _ in positions})
    ys = sorted({y for _, y in positions}, reverse=True)

    # units found by their drain strap sit where the pattern puts A and B
    for (x, y), net in positions.items():
        letter = rows[ys.index(y)][xs.index(x)]
        assert net == {"A": "da", "B": "db", "D": None}[letter]

    side_a = centroid([point for point, net in positions.items() if net == "da"])
    side_b = centroid([point for point, net in positions.items() if net == "db"])
    assert abs(side_a[0] - side_b[0]) < GRID
    assert abs(side_a[1] - side_b[1]) < GRID
