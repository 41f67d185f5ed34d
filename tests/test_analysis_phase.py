import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dacprims.analysis import AnalysisError, wrdata
from dacprims.analysis.phase import main, measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "analysis"
FREQUENCY = np.logspace(1, 9, 801)
TAN_1DEG = math.tan(math.radians(1))


# the analysis needs no kit, so the session's layout build is left out
@pytest.fixture(scope="session")
def all_built():
    return {}


def integrator(frequency=FREQUENCY, gain_db=45.0, pole=2e4, extra_pole=None, excess_deg=None):
    response = 10 ** (gain_db / 20) / (1 + 1j * frequency / pole)
    if extra_pole:
        response /= 1 + 1j * frequency / extra_pole
    if excess_deg:
        response *= np.exp(1j * np.radians(excess_deg(frequency)))
    return response


def bump(centre, peak, width=0.15):
    """An excess phase in degrees that peaks at centre, width in decades."""
    return lambda frequency: peak * np.exp(-((np.log10(frequency / centre)) / width) ** 2)


def table(path, frequency, response):
    wrdata.write(path, ["frequency", "h", "h"], [frequency, response.real, response.imag])
    return path


@pytest.mark.parametrize("extra_pole", [2e8, 5e8])
def test_extra_pole(extra_pole):
    result = measure(FREQUENCY, integrator(extra_pole=extra_pole))
    assert result.f1deg_hz == pytest.approx(extra_pole * TAN_1DEG, rel=1e-4)
    assert result.pole_hz == pytest.approx(2e4, rel=1e-3)


def test_ngspice_table(printed):
    status, values, _ = printed(main, CASES / "integrator_ac.txt", "--column", "h")
    assert status == 0
    assert values["dc_gain_db"] == pytest.approx(40, abs=1e-3)
    assert values["f1deg_mhz"] == pytest.approx(500 * TAN_1DEG, rel=1e-4)


@pytest.mark.parametrize("megahertz", [9.9, 10.1])
def test_either_side_of_ten_megahertz(megahertz, tmp_path, printed):
    path = table(tmp_path / "ac.txt", FREQUENCY, integrator(extra_pole=megahertz * 1e6 / TAN_1DEG))
    status, values, _ = printed(main, path, "--column", "h")
    assert status == 0
    assert values["f1deg_mhz"] == pytest.approx(megahertz, abs=2e-3)


@pytest.mark.parametrize("gain_db", [39.9, 40.1])
def test_either_side_of_forty_db(gain_db, tmp_path, printed):
    path = table(tmp_path / "ac.txt", FREQUENCY, integrator(gain_db=gain_db, extra_pole=5e8))
    status, values, _ = printed(main, path, "--column", "h")
    assert status == 0
    assert values["dc_gain_db"] == pytest.approx(gain_db, abs=2e-3)


# a lead or lag of 1.5 degrees near 8 MHz, then the other sense, larger, near 80 MHz;
# a bump of 3 degrees at 300 kHz lies below 1 MHz and is not looked at
@pytest.mark.parametrize("first, second", [(1.5, -6.0), (-1.5, 6.0)])
def test_first_crossing_either_way(first, second):
    def excess(frequency):
        return bump(3e5, 3.0)(frequency) + bump(8e6, first)(frequency) + bump(8e7, second)(frequency)

    result = measure(FREQUENCY, integrator(excess_deg=excess))
    expected = 8e6 * 10 ** (-0.15 * math.sqrt(math.log(1.5)))
    assert result.f1deg_hz == pytest.approx(expected, rel=1e-3)


def test_past_the_limit_at_one_megahertz():
    result = measure(FREQUENCY, integrator(excess_deg=bump(1e6, -2.0, width=0.3)))
    assert result.f1deg_hz == 1e6


def test_inverted_with_lead_of_feedback():
    # a DC feedback closing at 0.1 Hz adds 5.7 degrees of lead and loses 0.04 dB at the
    # first point, so the raw phase starts at -174 degrees and wraps through 180
    frequency = np.logspace(0, 9, 901)
    plain = integrator(frequency, extra_pole=5e8)
    fed_back = -plain * (1j * frequency / 0.1) / (1 + 1j * frequency / 0.1)
    assert np.any(np.abs(np.diff(np.angle(fed_back, deg=True))) > 180)
    result = measure(frequency, fed_back)
    assert result.f1deg_hz == pytest.approx(5e8 * TAN_1DEG, rel=1e-4)
    assert result.dc_gain_db == pytest.approx(45, abs=1e-4)
    assert result.pole_hz == pytest.approx(2e4, rel=1e-4)


@pytest.mark.parametrize("gigahertz, stop, expected", [(0.95, 1e9, 950), (1.05, 2e9, 1000), (1000, 1e9, 1000)])
def test_one_gigahertz(gigahertz, stop, expected, tmp_path, printed):
    frequency = np.logspace(1, math.log10(stop), round(100 * math.log10(stop / 10)) + 1)
    path = table(tmp_path / "ac.txt", frequency, integrator(frequency, extra_pole=gigahertz * 1e9 / TAN_1DEG))
    status, values, error = printed(main, path, "--column", "h")
    assert status == 0
    assert values["f1deg_mhz"] == pytest.approx(expected, rel=1e-4)
    assert ("1000" in error) == (expected == 1000)


def test_refused_from_the_command_line():
    result = subprocess.run([sys.executable, "-m", "dacprims.analysis.phase", str(CASES / "absent.txt"),
                             "--column", "h"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "absent.txt: no such file" in result.stderr


@pytest.mark.parametrize("case, words", [
    ("absent", ["absent.txt", "no such file"]),
    ("empty", ["empty.txt", "empty file"]),
    ("garbled", ["garbled.txt:32", "7.1505#577e-01"]),
    ("transient", ["short.txt", "scale is time"]),
    ("real", ["column h is real"]),
    ("ends early", ["stays within 1 degree", "below 1e+09 Hz"]),
    ("starts late", ["starts at", "above 1e+06 Hz"]),
    ("flat", ["never falls 3 dB"]),
])
def test_refused(case, words, tmp_path, printed):
    paths = {"absent": CASES / "absent.txt", "empty": CASES / "empty.txt", "garbled": CASES / "garbled.txt",
             "transient": CASES / "short.txt"}
    if case == "real":
        paths[case] = tmp_path / "ac.txt"
        wrdata.write(paths[case], ["frequency", "h"], [FREQUENCY, np.abs(integrator())])
    if case == "ends early":
        paths[case] = table(tmp_path / "ac.txt", FREQUENCY[:601], integrator(FREQUENCY[:601], extra_pole=1e12))
    if case == "starts late":
        paths[case] = table(tmp_path / "ac.txt", FREQUENCY[510:], integrator(FREQUENCY[510:]))
    if case == "flat":
        paths[case] = table(tmp_path / "ac.txt", FREQUENCY, integrator(pole=1e12))

    with pytest.raises(AnalysisError) as caught:
        read = wrdata.read(paths[case])
        measure(read.scale("frequency"), read.complex("h"))
    for word in words:
        assert word in str(caught.value)

    status, values, error = printed(main, paths[case], "--column", "h")
    assert status == 2
    assert not values
    assert str(caught.value) in error


def start_for_span(span_db, pole):
    """The start frequency at which one pole's gain falls span_db over the first decade."""
    ratio = 10 ** (span_db / 10)
    return pole * math.sqrt((ratio - 1) / (100 - ratio))


# the low end must be flat to 0.1 dB over its first decade
@pytest.mark.parametrize("span_db, accepted", [(0.099, True), (0.101, False)])
def test_flat_low_end(span_db, accepted, tmp_path, printed):
    start = start_for_span(span_db, 2e4)
    frequency = start * 10 ** (np.arange(math.ceil(100 * math.log10(1e9 / start)) + 1) / 100)
    path = table(tmp_path / "ac.txt", frequency, integrator(frequency, extra_pole=5e8))
    status, values, error = printed(main, path, "--column", "h")
    if accepted:
        assert status == 0, error
        assert values["dc_gain_db"] == pytest.approx(45, abs=2e-3)
        assert values["f1deg_mhz"] == pytest.approx(500 * TAN_1DEG, rel=1e-4)
    else:
        assert status == 2
        assert not values
        assert f"the gain changes 0.101 dB over the decade from {start:.4g} Hz, more than the 0.1 dB" in error


def test_table_from_above_the_pole(tmp_path, printed):
    frequency = np.logspace(6, 9, 301)
    path = table(tmp_path / "ac.txt", frequency, integrator(frequency, extra_pole=5e8))
    status, values, error = printed(main, path, "--column", "h")
    assert status == 2
    assert not values
    assert "the gain changes 20 dB over the decade from 1e+06 Hz, more than the 0.1 dB" in error


# the bench's DC feedback lifts the gain over the first decade, and a rise is judged as a fall is
@pytest.mark.parametrize("span_db, accepted", [(0.099, True), (0.101, False)])
def test_rise_at_the_low_end(span_db, accepted):
    ratio = 10 ** (span_db / 10)
    corner = math.sqrt((ratio - 1) / (1 - ratio / 100))
    frequency = np.logspace(0, 9, 901)
    fed_back = integrator(frequency, extra_pole=5e8) * (1j * frequency / corner) / (1 + 1j * frequency / corner)
    if accepted:
        assert measure(frequency, fed_back).dc_gain_db == pytest.approx(45, abs=1e-3)
    else:
        with pytest.raises(AnalysisError, match="the gain changes 0.101 dB over the decade from 1 Hz"):
            measure(frequency, fed_back)


@pytest.mark.parametrize("frequency, response, words", [
    ([1e3], [1], ["frequency is not positive and increasing"]),
    ([0, 1e3, 1e4], [1, 1, 1], ["frequency is not positive and increasing"]),
    ([1e3, 1e3, 1e4], [1, 1, 1], ["frequency is not positive and increasing"]),
    ([1e4, 1e3, 1e5], [1, 1, 1], ["frequency is not positive and increasing"]),
    ([1e3, math.nan, 1e5], [1, 1, 1], ["frequency holds a value that is not a finite number"]),
    ([1e3, 1e4, math.inf], [1, 1, 1], ["frequency holds a value that is not a finite number"]),
    ([1e3, 1e4, 1e5], [1, math.nan, 1], ["the response holds a value that is not a finite number"]),
    ([1e3, 1e4, 1e5], [1, 1], ["frequency has 3 points and the response 2"]),
    ([1e3, 1e4, 1e5], [1, 0, 1], ["the response is zero at some frequency"]),
    ([5e5, 1e6, 4.99e6], [1, 1, 1], ["the table spans less than a decade, from 5e+05 to 4.99e+06 Hz"]),
])
def test_refused_arguments(frequency, response, words):
    with pytest.raises(AnalysisError) as caught:
        measure(frequency, response)
    for word in words:
        assert word in str(caught.value)


def test_zero_from_the_command_line(tmp_path, printed):
    response = integrator(extra_pole=5e8)
    response[400] = 0
    path = table(tmp_path / "ac.txt", FREQUENCY, response)
    status, values, error = printed(main, path, "--column", "h")
    assert status == 2
    assert not values
    assert f"phase: {path}: the response is zero at some frequency" in error
