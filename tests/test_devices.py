import importlib
import math

import klayout.db as db
import pytest

from dacprims import DeviceError, KitError, kits
from dacprims.devices import Batch, Request, check_not_empty

STEP = 0.0001


def least_sizes():
    """Every least size of every device kind of both kits."""
    cases = []
    for name, module in kits.KITS.items():
        for kind, device in importlib.import_module(module).DEVICES.items():
            for size, least in device["least"].items():
                cases.append(pytest.param(name, kind, size, id=f"{name}-{kind}-{size}"))
    return cases


def at_least(kit, kind):
    return dict(kits.load(kit).DEVICES[kind]["least"])


@pytest.mark.parametrize("kit, kind, size", least_sizes())
def test_at_and_above_minimum_accepted(kit, kind, size):
    sizes = at_least(kit, kind)
    batch = Batch(kit)
    batch.ask(kind, **sizes)
    batch.ask(kind, **dict(sizes, **{size: round(sizes[size] + STEP, 4)}))
    assert len(batch.requests) == 2


@pytest.mark.parametrize("kit, kind, size", least_sizes())
def test_below_minimum_refused(kit, kind, size):
    sizes = at_least(kit, kind)
    below = round(sizes[size] - STEP, 4)
    sizes[size] = below
    if kit == "sg13g2" and kind in ("nmos", "pmos") and size == "w":
        # the finger rule is met first on a one-finger device
        expected = f"a finger of {below} um under 0.3 um must be a multiple of 10 nm"
    else:
        expected = f"{size} is below the kit's minimum of {at_least(kit, kind)[size]} um"
    with pytest.raises(DeviceError) as caught:
        Batch(kit).ask(kind, **sizes)
    assert f"{kit} {kind} (" in str(caught.value)
    assert expected in str(caught.value)


def test_sg13g2_width_on_step_below_minimum_refused():
    with pytest.raises(DeviceError, match="w is below the kit's minimum of 0.3 um"):
        Batch("sg13g2").ask("pmos", w=0.29, l=0.4)


# the kit's generator must draw every device kind at its least sizes
def test_least_sizes_are_drawn(kit):
    batch = Batch(kit)
    requests = [batch.ask(kind, **device["least"]) for kind, device in kits.load(kit).DEVICES.items()]
    batch.generate()
    layout = db.Layout()
    for request in requests:
        assert not batch.cell(layout, request).bbox().empty()


def test_cached_device_below_raised_minimum_refused(kit, monkeypatch):
    # the diff_pair unit, drawn and cached by the session build
    batch = Batch(kit)
    assert batch.path(batch.ask("nmos", w=2.6, l=2.0)).exists()
    module = kits.load(kit)
    devices = dict(module.DEVICES)
    devices["nmos"] = dict(devices["nmos"], least={"w": 3.0, "l": 0.5})
    monkeypatch.setattr(module, "DEVICES", devices)
    with pytest.raises(DeviceError, match=r"nmos \(l=2.0 w=2.6\): w is below the kit's minimum of 3.0 um"):
        Batch(kit).ask("nmos", w=2.6, l=2.0)


@pytest.mark.parametrize("value, shown", [
    (math.nan, "nan"), (math.inf, "inf"), (-math.inf, "-inf"), (0.0, "0.0"), (-2.0, "-2.0"), ("2u", "'2u'"),
])
def test_size_not_finite_positive_refused(kit, value, shown):
    with pytest.raises(DeviceError) as caught:
        Batch(kit).ask("nmos", w=value, l=1.0)
    assert f"w={shown} is not a finite positive size" in str(caught.value)


def test_unknown_kind_names_the_kinds(kit):
    with pytest.raises(DeviceError) as caught:
        Batch(kit).ask("varactor", w=1.0, l=1.0)
    assert f"{kit} has no device kind 'varactor'; it has nmos, pmos" in str(caught.value)


def fresh(kit):
    """A batch holding one request that no test draws."""
    batch = Batch(kit)
    return batch, batch.ask("nmos", w=7.77, l=3.33)


def runner(kit):
    return "_run_magic" if kits.load(kit).GENERATOR == "magic" else "_run_klayout"


def test_no_layout_came_back(kit, monkeypatch):
    batch, request = fresh(kit)
    monkeypatch.setattr(Batch, runner(kit), lambda self, kit, requests, scratch: None)
    with pytest.raises(DeviceError) as caught:
        batch.generate()
    assert str(caught.value) == f"no layout came back for {request.describe()}"


def write_gds(path, dbu=0.001, box=True):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("device")
    if box:
        top.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(path))


def test_empty_device_refused(kit, tmp_path):
    write_gds(tmp_path / "empty.gds", box=False)
    request = Request.make(kit, "nmos", w=7.77, l=3.33)
    with pytest.raises(DeviceError, match=r"the device generator gave an empty cell for .*nmos \(l=3.33 w=7.77\)"):
        check_not_empty(tmp_path / "empty.gds", request)


def test_coarse_database_unit_refused(kit, tmp_path):
    write_gds(tmp_path / "coarse.gds", dbu=0.005)
    request = Request.make(kit, "nmos", w=7.77, l=3.33)
    with pytest.raises(DeviceError, match=r"unexpected database unit 0.005 in the layout of .*nmos"):
        check_not_empty(tmp_path / "coarse.gds", request)


def test_generator_not_on_path(kit, tmp_path, monkeypatch):
    batch, _ = fresh(kit)
    monkeypatch.setenv("PATH", str(tmp_path))
    tool = kits.load(kit).GENERATOR
    with pytest.raises(DeviceError, match=f"{tool} is not on PATH; device generation needs it"):
        batch.generate()


def test_generator_exit_status(kit, tmp_path, monkeypatch):
    batch, _ = fresh(kit)
    tool = kits.load(kit).GENERATOR
    fake = tmp_path / tool
    fake.write_text("#!/bin/sh\necho crashed\nexit 3\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DeviceError, match=f"{tool} exited with 3:\ncrashed"):
        batch.generate()


def test_cell_asked_before_generation(kit):
    batch, request = fresh(kit)
    with pytest.raises(DeviceError, match=r"nmos \(l=3.33 w=7.77\) was asked for after the batch was generated"):
        batch.cell(db.Layout(), request)


# kit identity in the cache key
def copy_of_kit(root, kit):
    """A kit folder under root that links every entry of the installed kit but its version files."""
    module = kits.load(kit)
    source = kits.pdk_root() / module.PDK_FOLDER
    folder = root / module.PDK_FOLDER
    folder.mkdir(parents=True)
    owned = {name.split("/")[0] for name in module.VERSION_FILES}
    for entry in source.iterdir():
        if entry.name not in owned:
            (folder / entry.name).symlink_to(entry)
    for name in module.VERSION_FILES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_bytes((source / name).read_bytes())
    return folder, module.VERSION_FILES


def test_key_changes_with_pdk_root(kit, tmp_path, monkeypatch):
    installed = Batch(kit).ask("nmos", w=2.0, l=1.0).key
    copy_of_kit(tmp_path, kit)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert Batch(kit).ask("nmos", w=2.0, l=1.0).key != installed


def test_key_changes_with_kit_version(kit, tmp_path, monkeypatch):
    folder, names = copy_of_kit(tmp_path, kit)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    before = Batch(kit).ask("nmos", w=2.0, l=1.0).key
    assert Batch(kit).ask("nmos", w=2.0, l=1.0).key == before
    for name in names:
        with open(folder / name, "a") as version:
            version.write("\n")
        assert Batch(kit).ask("nmos", w=2.0, l=1.0).key != before
        before = Batch(kit).ask("nmos", w=2.0, l=1.0).key


def test_missing_version_file_refused(kit, tmp_path, monkeypatch):
    folder, names = copy_of_kit(tmp_path, kit)
    (folder / names[0]).unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=f"kit {kit} has no version file {folder / names[0]}"):
        Batch(kit).ask("nmos", w=2.0, l=1.0)


# kit refusals
def test_pdk_root_not_a_folder(tmp_path, monkeypatch):
    (tmp_path / "file").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "file"))
    with pytest.raises(KitError, match=f"PDK_ROOT={tmp_path / 'file'} is not a folder"):
        kits.load("sky130")


def test_kit_not_installed(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=f"kit 'sg13g2' is not installed: {tmp_path / 'ihp-sg13g2'} is missing"):
        kits.load("sg13g2")


def test_unknown_kit_names_the_kits():
    with pytest.raises(KitError, match="unknown kit 'nokit'; this library knows sg13g2, sky130"):
        kits.load("nokit")
