import klayout.db as db
import pytest

from dacprims import PlacementError, kits
from dacprims.primitives.current_mirror import interleave


@pytest.mark.parametrize("reference, output", [(2, 4), (1, 2), (2, 6), (3, 6)])
def test_interleave_symmetric(reference, output):
    row = interleave(reference, output)
    assert row == row[::-1]
    assert row.count("R") == reference
    assert row.count("O") == output
    assert set(row) == {"R", "O"}


@pytest.mark.parametrize("reference, output", [(1, 1), (1, 3), (3, 5)])
def test_interleave_refuses_two_odd_counts(reference, output):
    with pytest.raises(PlacementError):
        interleave(reference, output)


def test_interleave_places_odd_total():
    assert interleave(2, 3) == "ORORO"


# units too short for a track a net over the diffusion bring their tracks out below it
def test_narrow_units_take_their_tracks_below(kit, tmp_path, case_netlists):
    from dacprims.build import build
    netlists = case_netlists("current_mirror_n", f"primitives/{kit}/mirror_narrow_units.spice")
    build(kit, ["current_mirror_n"], tmp_path, netlists)
    layout = db.Layout()
    layout.read(str(tmp_path / "current_mirror_n.gds"))
    module = kits.load(kit)
    top = layout.top_cell()
    # the units' own diffusion, apart from any tap that the ring draws on the same layer
    diff = db.Box()
    for inst in top.each_inst():
        child = db.Region(inst.cell.begin_shapes_rec(layout.layer(*module.LAYERS["diff"]))).bbox()
        diff += child.transformed(inst.trans)
    cuts = [shape.bbox() for shape in top.each_shape(layout.layer(*module.LAYERS["via1"]))]
    below = [cut for cut in cuts if cut.top < diff.bottom]
    # source, drain and body tracks of the row, one cut a strip
    assert len(below) >= 10
