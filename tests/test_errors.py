import pytest

from dacprims import DacprimsError, DeviceError, KitError, PlacementError
from dacprims.build import build
from dacprims.devices import Batch

# the cases are sky130 netlists
pytestmark = pytest.mark.parametrize("kit", ["sky130"], indirect=True)


def written(out):
    return sorted(out.rglob("*.gds"))


def test_unknown_kit(tmp_path, netlists):
    out = tmp_path / "gds"
    with pytest.raises(KitError, match="nokit"):
        build("nokit", ["diff_pair"], out, netlists)
    assert not written(out)


def test_pdk_root_unset(tmp_path, netlists, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    out = tmp_path / "gds"
    with pytest.raises(KitError, match="PDK_ROOT"):
        build("sky130", ["diff_pair"], out, netlists)
    assert not written(out)


# the good cell comes first, so it is drawn before the bad one fails
@pytest.mark.parametrize("cells, case, error, words", [
    (["diff_pair", "current_mirror_n"], "mirror_narrow.spice", DeviceError, ["nmos", "w=0.3", "l=1.0"]),
    (["diff_pair", "current_mirror_n"], "mirror_short.spice", DeviceError, ["nmos", "w=2.0", "l=0.1"]),
    (["diff_pair", "current_mirror_n"], "mirror_unplaceable.spice", PlacementError, ["1 reference", "1 output"]),
    (["current_mirror_n", "diff_pair"], "diff_pair_three.spice", PlacementError, ["diff_pair", "not 3"]),
    (["current_mirror_n", "diff_pair"], "diff_pair_unequal.spice", DacprimsError, ["diff_pair", "one size"]),
    (["diff_pair", "resistor_array"], "resistor_array_mixed.spice", DacprimsError, ["resistor_array", "one size"]),
])
def test_refused_build_writes_nothing(cells, case, error, words, tmp_path, case_netlists):
    out = tmp_path / "gds"
    with pytest.raises(error) as caught:
        build("sky130", cells, out, case_netlists(cells[1], case))
    for word in words:
        assert word in str(caught.value)
    assert not written(out)


def test_missing_width(tmp_path, case_netlists):
    out = tmp_path / "gds"
    with pytest.raises(DacprimsError):
        build("sky130", ["diff_pair"], out, case_netlists("diff_pair", "missing_width.spice"))
    assert not written(out)


def test_generator_refuses_unknown_parameter(kit):
    batch = Batch(kit)
    batch.ask("nmos", w=2.0, l=1.0, bogus=1)
    with pytest.raises(DeviceError, match="refused .*bogus"):
        batch.generate()
