import klayout.db as db
import pytest

from dacprims import kits
from dacprims.build import CELLS, TEST_CELLS
from dacprims.schematic import read_subckt

GRID = 5


def region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).merged()


@pytest.mark.parametrize("cell", list(TEST_CELLS))
def test_one_unit_per_schematic_device(cell, layouts, netlists):
    _, instances = read_subckt(netlists / f"{cell}.spice", cell)
    actives = [name for name in instances if not name.upper().startswith("XD")]
    dummies = [name for name in instances if name.upper().startswith("XD")]
    assert actives
    # every array has its dummies but the MiM pair, whose units sit in common centroid alone
    assert dummies or cell.startswith("mim_pair")
    units = sum(instance.size() for instance in layouts[cell].top_cell().each_inst())
    assert units == len(actives) + len(dummies)


@pytest.mark.parametrize("cell", list(TEST_CELLS))
def test_shapes_on_grid(cell, layouts):
    layout = layouts[cell]
    off = []
    for index in layout.layer_indexes():
        shapes = layout.top_cell().begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                polygon = shape.polygon.transformed(shapes.trans())
                points = list(polygon.each_point_hull())
                for hole in range(polygon.holes()):
                    points += list(polygon.each_point_hole(hole))
                off += [(layout.get_info(index).to_s(), point) for point in points if point.x % GRID or point.y % GRID]
            elif shape.is_text():
                point = shapes.trans() * shape.text_pos
                if point.x % GRID or point.y % GRID:
                    off.append((layout.get_info(index).to_s(), shape.text_string, point))
            shapes.next()
    assert not off, off[:5]


def test_guard_ring_closed(kit, layouts):
    layout = layouts["guard_ring"]
    kit = kits.load(kit)

    # the rings are the only tap shapes with a hole
    tap_layer = kit.TAP["layers"]["p"][0][0]
    rings = [polygon for polygon in region(layout, kit.LAYERS[tap_layer]).each() if polygon.holes()]
    assert len(rings) == 3
    assert all(polygon.holes() == 1 for polygon in rings)

    wells = list(region(layout, kit.LAYERS["nwell"]).each())
    assert len(wells) == 1 and wells[0].holes() == 1
    outer = db.Region(db.Polygon(list(wells[0].each_point_hull())))
    hole = db.Region(db.Polygon(list(wells[0].each_point_hole(0))))

    # the isolation ends under the n-well ring, inside its outer edge and past its inner edge
    isolation = region(layout, kit.LAYERS[kit.ISOLATION])
    assert (isolation - outer).is_empty()
    assert (hole.sized(kit.GUARD["isolation_inside"]) - isolation).is_empty()


def test_sky130_deep_nwell_rules(all_built):
    layout = db.Layout()
    layout.read(str(all_built["sky130"].gds / "guard_ring.gds"))
    kit = kits.load("sky130")
    wells = list(region(layout, kit.LAYERS["nwell"]).each())
    outer = db.Region(db.Polygon(list(wells[0].each_point_hull())))
    hole = db.Region(db.Polygon(list(wells[0].each_point_hole(0))))
    isolation = region(layout, kit.LAYERS["dnwell"])
    assert (isolation.sized(kit.RULES["nwell_dnwell_outside"]) - outer).is_empty()
    assert (hole.sized(kit.RULES["nwell_dnwell_inside"]) - isolation).is_empty()
