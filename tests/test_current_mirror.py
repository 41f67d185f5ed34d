import pytest

from dacprims import PlacementError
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
