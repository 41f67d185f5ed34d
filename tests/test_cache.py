import pytest

from dacprims import DeviceError
from dacprims.build import CELLS, build
from dacprims.devices import Batch


# the test cells use three MOS sizes and one resistor and one capacitor unit a kit,
# with one more resistor unit (rhigh beside rppd) on sg13g2; the two blocks add 13 sizes
# of their own on sky130 and 15 on sg13g2 (which has no C*c)
DEVICES = {"sky130": 20, "sg13g2": 21}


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


def test_unknown_kind_refused(kit):
    with pytest.raises(DeviceError, match="no device kind"):
        Batch(kit).ask("varactor", w=1.0, l=1.0)


def test_changed_recipe_changes_key(kit, monkeypatch):
    from dacprims import kits
    before = Batch(kit).ask("nmos", w=2.0, l=1.0).key
    devices = dict(kits.load(kit).DEVICES)
    devices["nmos"] = dict(devices["nmos"], options={**devices["nmos"]["options"], "extra": 1})
    monkeypatch.setattr(kits.load(kit), "DEVICES", devices)
    assert Batch(kit).ask("nmos", w=2.0, l=1.0).key != before
