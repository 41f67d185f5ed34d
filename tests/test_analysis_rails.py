import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from dacprims.analysis import AnalysisError
from dacprims.analysis.rails import TOLERANCE, outside, read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "analysis"
VDD = 1.8
KITS = ["sky130", "sg13g2"]
CHECK = ".venv/bin/python -m dacprims.analysis.rails $SIGNOFF_DIR/op.raw"


# the analysis needs no kit, so the session's layout build is left out
@pytest.fixture(scope="session")
def all_built():
    return {}


def raw(path, variables, plot="Operating Point", flags="real"):
    """An operating point as ngspice's write leaves it with filetype=ascii, from (name, kind, value) triples."""
    lines = ["Title: rail check case", "Date: Thu Dec 24 00:00:00  2026", f"Plotname: {plot}", f"Flags: {flags}",
             f"No. Variables: {len(variables)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(variables)]
    lines += ["Values:"]
    lines += [f"{' 0' if index == 0 else ''}\t{value:.15e}" for index, (_, _, value) in enumerate(variables)]
    path.write_text("\n".join(lines) + "\n\n")
    return path


def nodes(path, **volts):
    """An operating point of vdd at VDD, an inner node and a current, with the given nodes added in order."""
    variables = [("v(vdd)", "voltage", VDD), ("v(xdut.rc)", "voltage", 1.25), ("i(vdd)", "current", -1.4e-4)]
    variables += [(f"v({name.replace('__', '.')})", "voltage", value) for name, value in volts.items()]
    return raw(path, variables)


def run(path, vdd=str(VDD)):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "-m", "dacprims.analysis.rails", str(path)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("volts, accepted", [
    (VDD + TOLERANCE + 1e-3, False),
    (VDD + TOLERANCE - 1e-3, True),
    (-TOLERANCE - 1e-3, False),
    (-TOLERANCE + 1e-3, True),
])
def test_either_side_of_each_rail(volts, accepted, tmp_path):
    result = run(nodes(tmp_path / "op.raw", outp=1.1, xdut__da=volts))
    if accepted:
        assert result.returncode == 0, result.stderr
        assert "4 nodes within the rails of 0 and 1.8 V" in result.stdout
        assert result.stderr == ""
    else:
        assert result.returncode == 1
        assert f"xdut.da at {volts:.6g} V" in result.stderr
        assert "below 0 V" in result.stderr if volts < 0 else "above vdd of 1.8 V" in result.stderr
        assert result.stdout == ""


# the node past a rail by more is named first, whichever rail it passes and wherever it lies in the file
@pytest.mark.parametrize("high, low", [(VDD + 0.3, -0.2), (VDD + 0.2, -0.3)])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_named_first(high, low, reverse, tmp_path):
    pair = [("xdut__rc2", high), ("xdut__tail", low)]
    if reverse:
        pair.reverse()
    result = run(nodes(tmp_path / "op.raw", **dict(pair)))
    assert result.returncode == 1
    first, second = result.stderr.splitlines()
    worst, other = ("xdut.rc2", "xdut.tail") if high - VDD > -low else ("xdut.tail", "xdut.rc2")
    assert f": {worst} at " in first and "and 1 more" in first
    assert second.startswith(f"rails: also {other} at ")
    beyond = outside(read(tmp_path / "op.raw"), VDD)
    assert [node.name for node in beyond] == [worst, other]


def test_highest_and_lowest_printed(tmp_path):
    result = run(nodes(tmp_path / "op.raw", outp=1.1, outn=0.4, xdut__x=-0.01))
    assert result.returncode == 0, result.stderr
    assert result.stdout == ("rails: 5 nodes within the rails of 0 and 1.8 V, the highest vdd at 1.8 V "
                             "and the lowest xdut.x at -0.01 V\n")


@pytest.mark.parametrize("case, words", [
    ("absent", ["absent.raw: no such file"]),
    ("empty", ["rails_empty.raw: empty file"]),
    ("empty op", ["rails_empty_op.raw: an operating point of no variables"]),
    ("no values", ["rails_no_values.raw: the file ends after 0 of 6 values"]),
    ("garbled", ["rails_garbled.raw:21", "'1.3500000#0000000e+00' is not a number"]),
    ("currents only", ["no node voltages among 1 variables"]),
    ("cut short", ["the last line is cut short"]),
    ("values missing", ["the file ends after 3 of 4 values"]),
    ("value added", ["after the last value"]),
    ("variable garbled", ["op.raw:9", "is not variable 1"]),
    ("not a number", ["v(xdut.da) is nan"]),
    ("binary", ["a binary raw file", "filetype=ascii"]),
    ("transient", ["the plot is Transient Analysis, not an operating point"]),
    ("complex", ["flags complex"]),
    ("no vdd", ["no node vdd"]),
    ("other vdd", ["node vdd reads 1.62 V where the supply is 1.8 V"]),
])
def test_refused(case, words, tmp_path):
    path = tmp_path / "op.raw"
    named = {"absent": CASES / "absent.raw", "empty": CASES / "rails_empty.raw",
             "empty op": CASES / "rails_empty_op.raw", "no values": CASES / "rails_no_values.raw",
             "garbled": CASES / "rails_garbled.raw"}
    if case in named:
        path = named[case]
    if case == "currents only":
        raw(path, [("i(vdd)", "current", -1e-4)])
    if case == "cut short":
        path.write_text(nodes(path).read_text().rstrip("\n"))
    if case == "values missing":
        path.write_text(nodes(path, outp=1.1).read_text().rstrip("\n").rsplit("\n", 1)[0] + "\n")
    if case == "value added":
        path.write_text(nodes(path).read_text() + "\t1.0e+00\n")
    if case == "variable garbled":
        path.write_text(nodes(path).read_text().replace("\t1\tv(xdut.rc)", "1 v(xdut.rc)"))
    if case == "not a number":
        path.write_text(nodes(path, xdut__da=0.5).read_text().replace("5.000000000000000e-01", "nan"))
    if case == "binary":
        path.write_text(nodes(path).read_text().replace("Values:\n", "Binary:\n").split("Binary:\n")[0]
                        + "Binary:\n\0\0\0\0\n")
    if case == "transient":
        raw(path, [("v(vdd)", "voltage", VDD)], plot="Transient Analysis")
    if case == "complex":
        raw(path, [("v(vdd)", "voltage", VDD)], flags="complex")
    if case == "no vdd":
        raw(path, [("v(outp)", "voltage", 1.1)])
    if case == "other vdd":
        raw(path, [("v(vdd)", "voltage", 1.62)])

    result = run(path)
    assert result.returncode == 2
    assert result.stdout == ""
    for word in words:
        assert word in result.stderr


@pytest.mark.parametrize("vdd, words", [
    (None, "SIGNOFF_VDD is not set"),
    ("1.8V", "SIGNOFF_VDD of '1.8V' is not a number"),
    ("0", "SIGNOFF_VDD of '0' is not a positive supply"),
    ("nan", "SIGNOFF_VDD of 'nan' is not a positive supply"),
])
def test_supply_refused(vdd, words, tmp_path):
    result = run(nodes(tmp_path / "op.raw"), vdd=vdd)
    assert result.returncode == 2
    assert words in result.stderr


def test_against_ngspice(tmp_path, ngspice_case):
    # the divider's voltages follow from Ohm's law, and ngspice's own raw file must read the same
    ngspice_case("rails_divider.sp")

    path = tmp_path / "rails_divider.raw"
    volts = {node.name: node.volts for node in read(path)}
    expected = {"vdd": 1.8, "x1.mid": 1.35, "out": 0.9, "x1.high": 2.0, "low": -0.15}
    assert volts == pytest.approx(expected, abs=1e-12)

    result = run(path)
    assert result.returncode == 1
    assert result.stderr.splitlines() == [
        f"rails: {path}: x1.high at 2 V, 0.2 V above vdd of 1.8 V, past the {TOLERANCE:g} V tolerance, and 1 more",
        "rails: also low at -0.15 V, 0.15 V below 0 V",
    ]


# OSDI devices (the sg13g2 resistors) list branch currents as voltages, which are no nodes
@pytest.mark.parametrize("suffix, accepted", [("#flow(b_re1)", True), ("#i1", False)])
def test_branch_flow_left_out(suffix, accepted, tmp_path):
    path = raw(tmp_path / "op.raw", [("v(vdd)", "voltage", VDD), (f"v(n.xdut.x98.nr1{suffix})", "voltage", -2.5)])
    result = run(path)
    assert result.returncode == (0 if accepted else 1), result.stderr
    if accepted:
        assert "1 node within the rails" in result.stdout


@pytest.mark.parametrize("kit", KITS)
def test_every_bench_checks_the_rails(kit):
    # each deck writes its operating point before its first analysis after op, and signoff runs the
    # check on it first, so a failure stops the bench's own script
    configuration = tomllib.loads((ROOT / "signoff" / f"{kit}.toml").read_text())
    for bench in configuration["bench"]:
        # a deck that the Makefile writes under build/benches is its source under benches with
        # the cell renamed, so the source is read and the test needs no build
        deck = (ROOT / re.sub(r"^build/benches/(\w+)_rc\.sp$", r"benches/\1.sp", bench["deck"])).read_text()
        control = deck[deck.index(".control"):]
        assert re.search(r"\nop\n(?:\*.*\n)?(?:unlet [\w ]+\n)?set filetype=ascii\nwrite op\.raw\n", control), bench["name"]
        assert bench.get("post", "").split(" && ")[0] == CHECK, bench["name"]


def test_against_ngspice_with_osdi_devices(tmp_path, ngspice_case):
    # sg13g2's resistors and transistors are OSDI modules, whose inner nodes are nodes and whose
    # branch flows are listed as voltages and left out
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    assert kit.is_dir(), f"{kit} is missing"
    modules = kit / "libs.tech" / "ngspice" / "osdi"
    deck = (CASES / "rails_sg13g2.sp").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    ngspice_case("rails_sg13g2.sp", text=deck, init=[f"osdi {modules / 'psp103.osdi'}", f"osdi {modules / 'r3_cmc.osdi'}"],
                 timeout=120)

    path = tmp_path / "rails_sg13g2.raw"
    text = path.read_text()
    assert text.count("#flow(") == 2
    volts = {node.name: node.volts for node in read(path)}
    assert not [name for name in volts if "#flow(" in name]
    assert "n.xm.nsg13_hv_nmos#di" in volts and "n.xr.nr1#i1" in volts
    assert volts["vdd"] == pytest.approx(3.3)
    assert 0.5 < volts["gate"] < 3.3

    result = run(path, vdd="3.3")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith(f"rails: {len(volts)} nodes within the rails of 0 and 3.3 V")
