import os
import shutil
import subprocess

import pytest

from conftest import ROOT

KITS = ("sky130", "sg13g2")
CELL = "diff_pair"


def tree(folder):
    """The Makefile over stand-in sources, netlists and stamps, each older than the next."""
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    shutil.copy(ROOT / "pyproject.toml", folder / "pyproject.toml")
    sources = [folder / "pyproject.toml", folder / "xschem" / "netlist", folder / "dacprims" / "route.py"]
    netlists, stamps = [], []
    for kit in KITS:
        sources.append(folder / "xschem" / kit / f"{CELL}.sch")
        netlists.append(folder / "build" / "netlist" / kit / f"{CELL}.spice")
        stamps.append(folder / "build" / "gds" / kit / "drawn")
    # ordered by age
    for age, path in enumerate([*sources, folder / ".venv" / "ready", *netlists, *stamps]):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.touch()
        os.utime(path, (1_000_000 + age, 1_000_000 + age))
    return folder


def make(folder, *arguments):
    run = subprocess.run(
        ["make", "-C", str(folder), f"CELLS_sky130={CELL}", f"CELLS_sg13g2={CELL}", "PYTHON=true", *arguments],
        capture_output=True, text=True, timeout=60,
    )
    assert run.returncode == 0, run.stderr
    return run.stdout


@pytest.fixture
def folder(tmp_path):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    return tree(tmp_path)


def test_layouts_up_to_date_build_nothing(folder):
    assert "dacprims.build" not in make(folder, "-n", "layouts")


def test_one_kit_build_leaves_the_other_kit_stale(folder):
    os.utime(folder / "dacprims" / "route.py", None)
    make(folder, "KITS=sg13g2", "layouts")
    planned = make(folder, "-n", "KITS=sky130", "layouts")
    assert "--kit sky130" in planned
    assert "--kit sg13g2" not in make(folder, "-n", "KITS=sg13g2", "layouts")


def test_a_changed_netlist_rebuilds_its_own_kit_only(folder):
    os.utime(folder / "build" / "netlist" / "sky130" / f"{CELL}.spice", None)
    planned = make(folder, "-n", "layouts")
    assert "--kit sky130" in planned
    assert "--kit sg13g2" not in planned
