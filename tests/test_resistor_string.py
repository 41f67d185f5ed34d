import pytest

from dacprims.primitives.resistor_string import interleave, series


def test_series_joins_ends_alternately():
    units = series(4)
    assert units == [("t1", "t0"), ("t1", "t2"), ("t3", "t2"), ("t3", "t4")]
    # each inner tap joins exactly two units, on the same side
    for tap in ("t1", "t2", "t3"):
        sides = [side for unit in units for side, net in enumerate(unit) if net == tap]
        assert len(sides) == 2 and len(set(sides)) == 1


@pytest.mark.parametrize("names", [["ra"], ["ra", "rb"], ["ra", "rb", "rc"]])
def test_interleave_mirrors(names):
    row = interleave(names)
    assert row == row[::-1]
    assert sorted(set(row)) == sorted(names)
    for name in names:
        positions = [i for i, found in enumerate(row) if found == name]
        assert sum(positions) / len(positions) == (len(row) - 1) / 2
