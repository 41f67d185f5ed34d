import shutil
import subprocess

import klayout.db as db
import pytest

from dacprims.errors import DacprimsError
from conftest import ROOT
from dacprims.rename import layout, main, netlist


# renaming needs no kit, so the session's layout build is left out
@pytest.fixture(scope="session")
def all_built():
    return {}


def drawn(path, *names):
    drawing = db.Layout()
    for name in names:
        cell = drawing.create_cell(name)
        cell.shapes(drawing.layer(68, 20)).insert(db.Box(0, 0, 100, 200))
    drawing.write(str(path))
    return path


def read(path):
    drawing = db.Layout()
    drawing.read(str(path))
    return drawing


NETLIST = """* header
.subckt feedforward_ota inp inn vdd vss
XM1 vdd inp vss vss nfet w=1 l=1
.ends
"""


def test_layout(tmp_path):
    target = tmp_path / "feedforward_ota_rc.gds"
    layout(drawn(tmp_path / "feedforward_ota.gds", "feedforward_ota"), "feedforward_ota", "feedforward_ota_rc", target)
    copy = read(target)
    assert [cell.name for cell in copy.top_cells()] == ["feedforward_ota_rc"]
    assert copy.top_cells()[0].bbox() == db.Box(0, 0, 100, 200)


@pytest.mark.parametrize("names", [("plain_pair",), ("feedforward_ota", "plain_pair"), ("feedforward_ota", "feedforward_ota_rc")])
def test_layout_refused(tmp_path, names):
    with pytest.raises(DacprimsError):
        layout(drawn(tmp_path / "in.gds", *names), "feedforward_ota", "feedforward_ota_rc", tmp_path / "out.gds")


def test_netlist(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(NETLIST)
    netlist(source, "feedforward_ota", "feedforward_ota_rc", tmp_path / "out.spice")
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert lines[1] == ".subckt feedforward_ota_rc inp inn vdd vss"
    assert lines[2] == "XM1 vdd inp vss vss nfet w=1 l=1"
    assert lines[3] == ".ends feedforward_ota_rc"


@pytest.mark.parametrize("text", [
    NETLIST.replace(".ends\n", ""),
    NETLIST.replace("feedforward_ota", "plain_pair"),
    NETLIST + NETLIST,
    NETLIST + ".subckt feedforward_ota_rc a b\n.ends\n",
])
def test_netlist_refused(tmp_path, text):
    source = tmp_path / "in.spice"
    source.write_text(text)
    with pytest.raises(DacprimsError):
        netlist(source, "feedforward_ota", "feedforward_ota_rc", tmp_path / "out.spice")


@pytest.mark.parametrize("what", ["layout", "netlist"])
def test_missing_from_the_command_line(tmp_path, what, capsys):
    status = main([what, str(tmp_path / "missing"), "feedforward_ota", "feedforward_ota_rc", str(tmp_path / "out")])
    assert status == 1
    assert capsys.readouterr().err.startswith("rename: ")
    assert not (tmp_path / "out").exists()


def bench_copy(folder, deck):
    """The Makefile's rule for build/benches/integrator_rc.sp, run on the given deck."""
    (folder / "benches").mkdir()
    (folder / "benches" / "integrator.sp").write_text(deck)
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    return subprocess.run(["make", "-C", str(folder), "PYTHON=true", "build/benches/integrator_rc.sp"],
                          capture_output=True, text=True, timeout=60)


def test_bench_copy_names_the_rc_cell(tmp_path):
    source = (ROOT / "benches" / "integrator.sp").read_text()
    result = bench_copy(tmp_path, source)
    assert result.returncode == 0, result.stderr
    copy = (tmp_path / "build" / "benches" / "integrator_rc.sp").read_text().splitlines()
    original = source.splitlines()
    assert len(copy) == len(original)
    changed = [(old, new) for old, new in zip(original, copy) if old != new]
    assert changed[0] == (original[0], "generated from benches/integrator.sp by the Makefile: " + original[0])
    assert len(changed) == 2
    old, new = changed[1]
    assert old.startswith("xdut ") and old.endswith(" feedforward_ota") and new == old + "_rc"


def test_bench_copy_refuses_a_deck_without_the_cell(tmp_path):
    result = bench_copy(tmp_path, "integrator\nxdut inp inn outp outn vcm vdd 0 0 plain_pair\n.end\n")
    assert result.returncode != 0
    assert not (tmp_path / "build" / "benches" / "integrator_rc.sp").exists()
