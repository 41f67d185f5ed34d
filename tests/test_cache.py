import pytest

from dacprims.build import CELLS, build
from dacprims.devices import Batch


# the test cells use three MOS sizes and one resistor and one capacitor unit a kit,
# with one more resistor unit (rhigh beside rppd) on sg13g2
DEVICES = {"sky130": 5, "sg13g2": 6}


def test_first_build_runs_one_generator(kit, built):
    assert built.batch.processes == 1
    assert len(built.batch.requests) == DEVICES[kit]
    assert built.batch.hits == 0


def test_second_build_hits_cache(kit, built, tmp_path):
    batch, _, _ = build(kit, list(CELLS[kit]), tmp_path / "gds", built.netlists)
    assert batch.processes == 0
    assert batch.hits == len(batch.requests) == DEVICES[kit]


def test_same_size_same_request(kit):
    batch = Batch(kit)
    batch.ask("nmos", w=2, l=1)
    batch.ask("nmos", w=2.0, l=1.0)
    assert len(batch.requests) == 1
