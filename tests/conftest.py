import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from dacprims import devices
from dacprims.build import CELLS as KIT_CELLS, build

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELLS = list(KIT_CELLS["sky130"])


@dataclass
class Built:
    batch: devices.Batch
    gds: Path
    netlists: Path


@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    home = tmp_path_factory.mktemp("home")
    for cell in CELLS:
        subprocess.run(
            [str(ROOT / "xschem" / "netlist"), "sky130", cell, str(folder / f"{cell}.spice")],
            env={**os.environ, "HOME": str(home)}, check=True, capture_output=True,
        )
    return folder


# One device cache for the whole session. The first build fills it from empty,
# so it is done here before any test can ask for a device.
@pytest.fixture(scope="session", autouse=True)
def built(tmp_path_factory, netlists):
    folder = tmp_path_factory.mktemp("build")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("DACPRIMS_BUILD", str(folder))
        patch.setattr(devices, "CACHE", folder / "devices")
        gds = folder / "gds"
        batch, _, _ = build("sky130", CELLS, gds, netlists)
        yield Built(batch, gds, netlists)


@pytest.fixture(scope="session")
def layouts(built):
    result = {}
    for cell in CELLS:
        layout = db.Layout()
        layout.read(str(built.gds / f"{cell}.gds"))
        result[cell] = layout
    return result


@pytest.fixture
def case_netlists(tmp_path, netlists):
    """A netlist folder holding the session's netlists, with chosen cells replaced by cases."""
    folder = tmp_path / "netlist"
    folder.mkdir()
    for path in netlists.iterdir():
        (folder / path.name).write_text(path.read_text())

    def use(cell, case):
        (folder / f"{cell}.spice").write_text((CASES / case).read_text())
        return folder

    return use
