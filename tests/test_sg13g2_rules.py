import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from dacprims.checks.sg13g2_rules import LayoutError, check, worst

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tests" / "cases" / "sg13g2_rules" / "make_cases.py"

spec = importlib.util.spec_from_file_location("make_cases", SCRIPT)
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)

# rule and measured value of every violation each case must give
EXPECTED = {
    "lu_19_99": [],
    "lu_20_01": [("LU.b", 20.01)],
    "lu_isolated": [("LU.b", math.inf)],
    "lu_isolated_tap": [],
    "m1_width_0_30": [],
    "m1_width_0_31": [("M1.e", 0.215)],
    "m1_space_0_220": [],
    "m1_run_1_00": [],
    "m1_run_1_01": [("M1.e", 0.215)],
    "m1_wide_0_595": [("M1.f", 0.595)],
    "m1_wide_0_600": [],
    "m1_wide_width_10_00": [],
    "m1_wide_run_10_00": [],
    "m1_wide_run_10_01": [("M1.f", 0.595)],
    "m2_width_0_39": [],
    "m2_width_0_395": [("M2.e", 0.235)],
    "m2_space_0_240": [],
    "m2_run_1_00": [],
    "m2_run_1_01": [("M2.e", 0.235)],
    "m2_wide_0_595": [("M2.f", 0.595)],
    "m2_wide_0_600": [],
    "m2_wide_width_10_00": [],
    "m2_wide_run_10_00": [],
    "m2_wide_run_10_01": [("M2.f", 0.595)],
    "m3_width_0_395": [("M3.e", 0.235)],
    "m4_space_0_240": [],
    "m4_width_0_395": [("M4.e", 0.235)],
    "m5_wide_0_595": [("M5.f", 0.595)],
    "m5_width_0_39": [],
    "tm2_space_4_99": [("TM2.bR", 4.99)],
    "tm2_space_5_00": [],
    "tm2_width_5_00": [],
    "tm2_run_50_00": [],
    "tm2_inductor": [],
    "hierarchy": [("LU.b", 20.01), ("M1.e", 0.215), ("M1.e", 0.215)],
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return make_cases.write(tmp_path_factory.mktemp("sg13g2_rules"))


@pytest.mark.parametrize("name", EXPECTED)
def test_case(cases, name):
    found = [(violation.rule, round(violation.value, 3)) for violation in check(cases / f"{name}.gds")]
    assert found == EXPECTED[name]


def test_every_case_is_expected():
    assert set(make_cases.CASES) - {"two_larger_first", "two_smaller_first", "several_tops"} == set(EXPECTED)


@pytest.mark.parametrize("name, x", [("two_larger_first", 3), ("two_smaller_first", 13)])
def test_worst_does_not_depend_on_drawing_order(cases, name, x):
    violation = worst(check(cases / f"{name}.gds"))["M1.e"]
    assert violation.value == pytest.approx(0.205)
    assert violation.x == pytest.approx(x)


def test_space_and_run_by_hand(tmp_path):
    wide = (0, 0, 5, 0.31)
    neighbour = (1.5, 0.525, 3.5, 0.725)
    drawing = make_cases.Drawing()
    for box in (wide, neighbour):
        drawing.box(make_cases.METAL1, *box)
    drawing.write(tmp_path / "pair.gds")

    space = neighbour[1] - wide[3]
    run = neighbour[2] - neighbour[0]
    place = ((neighbour[0] + neighbour[2]) / 2, (wide[3] + neighbour[1]) / 2)
    (violation,) = check(tmp_path / "pair.gds")
    assert violation.rule == "M1.e"
    assert violation.value == pytest.approx(space)
    assert violation.run == pytest.approx(run)
    assert (violation.x, violation.y) == pytest.approx(place)


def test_slanted_distance_by_hand(tmp_path):
    drawing = make_cases.Drawing()
    make_cases.ptap(drawing, 0, 0)
    drawing.box(make_cases.ACTIV, 10, 16, 13, 18)
    drawing.write(tmp_path / "corner.gds")

    # the far corner of the N+ Activ against the near corner of the p-tap
    (violation,) = check(tmp_path / "corner.gds")
    assert violation.value == pytest.approx(math.hypot(13 - 1, 18 - 1), abs=0.001)
    assert (violation.x, violation.y) == pytest.approx((13, 18))


@pytest.mark.parametrize("name", ["missing", "garbled", "truncated", "no_top", "several_tops"])
def test_bad_layout_is_refused(cases, name):
    with pytest.raises(LayoutError):
        check(cases / f"{name}.gds")


@pytest.mark.parametrize("names, status", [
    (["lu_19_99"], 0),
    (["lu_19_99", "lu_20_01"], 1),
    (["lu_20_01", "missing"], 2),
    (["garbled", "lu_19_99"], 2),
])
def test_command_line(cases, names, status):
    result = subprocess.run(
        [sys.executable, "-m", "dacprims.checks.sg13g2_rules", *(str(cases / f"{name}.gds") for name in names)],
        cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True,
    )
    assert result.returncode == status
    closing = [line for line in result.stdout.splitlines() if ".gds: " in line]
    assert len(closing) + len(result.stderr.splitlines()) == len(names)
