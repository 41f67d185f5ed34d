import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from dacprims.checks.sg13g2_rules import LayoutError, check, examine, main, worst

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tests" / "cases" / "sg13g2_rules" / "make_cases.py"

spec = importlib.util.spec_from_file_location("make_cases", SCRIPT)
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)


# the check needs no kit, so the session's layout build is left out
@pytest.fixture(scope="session")
def all_built():
    return {}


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
    "lu_two_taps_near_first": [("LU.b", 20.01)],
    "lu_two_taps_far_first": [("LU.b", 20.01)],
    "lu_two_taps_mirrored_near_first": [("LU.b", 20.01)],
    "lu_two_taps_mirrored_far_first": [("LU.b", 20.01)],
    "lu_two_taps_clean": [],
    "lu_two_taps_clean_mirrored": [],
    "lu_two_larger_first": [("LU.b", 20.5), ("LU.b", 20.01)],
    "lu_two_smaller_first": [("LU.b", 20.5), ("LU.b", 20.01)],
}

# the words of the refusal of each case that no rule can be measured on
REFUSED = {
    "empty_top": ["the top cell top is empty"],
    "sky130_only": ["no rule can be measured", "holds no N+ Activ over p-well and none of Metal1 to Metal5"],
    "labels_only": ["no rule can be measured"],
    "taps_only": ["no rule can be measured"],
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return make_cases.write(tmp_path_factory.mktemp("sg13g2_rules"))


@pytest.mark.parametrize("name", EXPECTED)
def test_case(cases, name):
    found = [(violation.rule, round(violation.value, 3)) for violation in check(cases / f"{name}.gds")]
    assert found == EXPECTED[name]


def test_every_case_is_expected():
    assert set(make_cases.CASES) - {"two_larger_first", "two_smaller_first", "several_tops"} - set(REFUSED) == set(EXPECTED)


@pytest.mark.parametrize("name, x", [("two_larger_first", 3), ("two_smaller_first", 13)])
def test_worst_does_not_depend_on_drawing_order(cases, name, x):
    violation = worst(check(cases / f"{name}.gds"))["M1.e"]
    assert violation.value == pytest.approx(0.205)
    assert violation.x == pytest.approx(x)


def test_space_and_run_from_the_drawing(tmp_path):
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


def test_slanted_distance_from_the_drawing(tmp_path):
    drawing = make_cases.Drawing()
    make_cases.ptap(drawing, 0, 0)
    drawing.box(make_cases.ACTIV, 10, 16, 13, 18)
    drawing.write(tmp_path / "corner.gds")

    # the far corner of the N+ Activ against the near corner of the p-tap
    (violation,) = check(tmp_path / "corner.gds")
    assert violation.value == pytest.approx(math.hypot(13 - 1, 18 - 1), abs=0.001)
    assert (violation.x, violation.y) == pytest.approx((13, 18))


# the nearest tap lies 20.01 um from the right end of the N+ Activ and the other 20.5 um
@pytest.mark.parametrize("name, x", [
    ("lu_two_taps_near_first", 21.01),
    ("lu_two_taps_far_first", 21.01),
    ("lu_two_taps_mirrored_near_first", -21.01),
    ("lu_two_taps_mirrored_far_first", -21.01),
])
def test_nearest_of_two_taps(cases, name, x):
    (violation,) = check(cases / f"{name}.gds")
    assert violation.value == pytest.approx(20.01, abs=0.001)
    assert violation.x == pytest.approx(x, abs=0.001)


@pytest.mark.parametrize("name, worse, other", [
    ("lu_two_larger_first", 0, 100),
    ("lu_two_smaller_first", 100, 0),
])
def test_two_latchup_violations(cases, name, worse, other, capsys):
    path = cases / f"{name}.gds"
    first, second = check(path)
    assert (first.value, first.x) == pytest.approx((20.5, 21.5), abs=0.001)
    assert worse <= first.y <= worse + 1
    assert (second.value, second.x) == pytest.approx((20.01, 21.01), abs=0.001)
    assert other <= second.y <= other + 1
    assert worst([second, first])["LU.b"] == first

    assert main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == str(first) and lines[1] == str(second)
    assert "distance to p-tap 20.500 um > 20.000 um" in lines[0]
    assert "distance to p-tap 20.010 um > 20.000 um" in lines[1]
    assert lines[-1] == f"{path}: 2 violations, LU.b 2 (worst distance to p-tap 20.500 um > 20.000 um)"


@pytest.mark.parametrize("name, measured", [
    ("lu_19_99", ["LU.b"]),
    ("m1_width_0_31", ["M1.e", "M1.f"]),
    ("m3_width_0_395", ["M3.e", "M3.f"]),
    ("tm2_inductor", ["TM2.bR"]),
    ("hierarchy", ["LU.b", "M1.e", "M1.f"]),
])
def test_rules_measured(cases, name, measured):
    report = examine(cases / f"{name}.gds")
    assert report.measured == measured
    layers = {"LU.b": "N+ Activ over p-well", "TM2.bR": "TopMetal2"}
    for number in range(1, 6):
        layers.update({f"M{number}.e": f"Metal{number}", f"M{number}.f": f"Metal{number}"})
    assert report.unmeasured == {rule: layer for rule, layer in layers.items() if rule not in measured}


@pytest.mark.parametrize("name, words", [
    ("missing", ["no such file"]),
    ("garbled", ["unreadable layout"]),
    ("truncated", ["unreadable layout"]),
    ("no_top", ["0 top cells where one is expected"]),
    ("several_tops", ["2 top cells where one is expected"]),
    *REFUSED.items(),
])
def test_bad_layout_is_refused(cases, name, words):
    with pytest.raises(LayoutError) as caught:
        check(cases / f"{name}.gds")
    assert str(caught.value).startswith(f"{cases / name}.gds: ")
    for word in words:
        assert word in str(caught.value)


def verdicts(output):
    return [line for line in output.splitlines() if line.endswith(": clean") or " violation" in line]


@pytest.mark.parametrize("names, status", [
    (["lu_19_99"], 0),
    (["lu_19_99", "lu_20_01"], 1),
    (["lu_20_01", "missing"], 2),
    (["garbled", "lu_19_99"], 2),
    (["sky130_only"], 2),
    (["lu_19_99", "empty_top"], 2),
])
def test_command_line(cases, names, status):
    result = subprocess.run(
        [sys.executable, "-m", "dacprims.checks.sg13g2_rules", *(str(cases / f"{name}.gds") for name in names)],
        cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True,
    )
    assert result.returncode == status
    assert len(verdicts(result.stdout)) + len(result.stderr.splitlines()) == len(names)


def test_report_names_the_rules(cases, capsys):
    path = cases / "m1_width_0_30.gds"
    assert main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        f"{path}: measured M1.e, M1.f",
        f"{path}: LU.b not measured, as the layout holds no N+ Activ over p-well",
        *(f"{path}: M{number}.e, M{number}.f not measured, as the layout holds no Metal{number}" for number in range(2, 6)),
        f"{path}: TM2.bR not measured, as the layout holds no TopMetal2",
        f"{path}: clean",
    ]
