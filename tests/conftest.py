import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from dacprims import KitError, devices, kits
from dacprims.build import CELLS, build

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
KITS = list(CELLS)


# every test uses the session build of both kits, so a missing kit or tool stops the run
# here with its own message instead of failing each test on a netlister error
def pytest_sessionstart(session):
    try:
        for kit in KITS:
            kits.load(kit)
    except KitError as error:
        pytest.exit(f"dacprims: {error}", returncode=pytest.ExitCode.USAGE_ERROR)
    for tool in ("xschem", "magic", "klayout"):
        if shutil.which(tool) is None:
            pytest.exit(f"dacprims: {tool} is not on PATH", returncode=pytest.ExitCode.USAGE_ERROR)


@dataclass
class Built:
    batch: devices.Batch
    gds: Path
    netlists: Path


@pytest.fixture(scope="session")
def all_netlists(tmp_path_factory):
    home = tmp_path_factory.mktemp("home")
    result = {}
    for kit in KITS:
        folder = tmp_path_factory.mktemp(f"netlist-{kit}")
        for cell in CELLS[kit]:
            subprocess.run(
                [str(ROOT / "xschem" / "netlist"), kit, cell, str(folder / f"{cell}.spice")],
                env={**os.environ, "HOME": str(home)}, check=True, capture_output=True,
            )
        result[kit] = folder
    return result


# One device cache for the whole session. The first build of each kit fills it
# from empty, so both are done here before any test can ask for a device.
@pytest.fixture(scope="session", autouse=True)
def all_built(tmp_path_factory, all_netlists):
    folder = tmp_path_factory.mktemp("build")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("DACPRIMS_BUILD", str(folder))
        patch.setattr(devices, "CACHE", folder / "devices")
        result = {}
        for kit in KITS:
            gds = folder / "gds" / kit
            batch, _, _ = build(kit, list(CELLS[kit]), gds, all_netlists[kit])
            result[kit] = Built(batch, gds, all_netlists[kit])
        yield result


@pytest.fixture(scope="session", params=KITS)
def kit(request):
    return request.param


@pytest.fixture(scope="session")
def built(all_built, kit):
    return all_built[kit]


@pytest.fixture(scope="session")
def netlists(all_netlists, kit):
    return all_netlists[kit]


@pytest.fixture(scope="session")
def layouts(built, kit):
    result = {}
    for cell in CELLS[kit]:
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
        (folder / path.name).write_bytes(path.read_bytes())

    def use(cell, case):
        (folder / f"{cell}.spice").write_bytes((CASES / case).read_bytes())
        return folder

    return use


# a command line's printed "name = value" lines, for the analysis tests
@pytest.fixture
def printed(capsys):
    def run(main, *arguments):
        status = main([str(argument) for argument in arguments])
        captured = capsys.readouterr()
        values = dict(line.split(" = ") for line in captured.out.splitlines())
        return status, {name: float(value) for name, value in values.items()}, captured.err
    return run


# one deck of tests/cases/analysis run by ngspice in batch in its own folder, one thread,
# with HOME there so that no user .spiceinit joins; the deck's text may be given instead
@pytest.fixture
def ngspice_case(tmp_path):
    def run(name, text=None, init=(), timeout=60):
        assert shutil.which("ngspice"), "ngspice is not on PATH"
        deck = (CASES / "analysis" / name).read_text() if text is None else text
        (tmp_path / name).write_text(deck)
        (tmp_path / ".spiceinit").write_text("\n".join(["set num_threads=1", *init]) + "\n")
        result = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True,
                                env={**os.environ, "HOME": str(tmp_path), "OMP_NUM_THREADS": "1"}, timeout=timeout)
        assert result.returncode == 0, result.stdout + result.stderr
        return result
    return run
