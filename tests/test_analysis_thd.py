import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dacprims.analysis import AnalysisError, wrdata
from dacprims.analysis.thd import HARMONICS, distortion, main, thd

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "analysis"
FREQUENCY = 1e6


# the analysis needs no kit, so the session's layout build is left out
@pytest.fixture(scope="session")
def all_built():
    return {}


def waveform(harmonics, periods=5, settling=3, seed=1):
    """A sine with the given harmonic amplitudes on an uneven time grid, after settling periods
    that carry far more distortion."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, 700 * (periods + settling))
    time = np.concatenate([[0], np.cumsum(steps)])
    time *= (periods + settling) / FREQUENCY / time[-1]
    angle = 2 * math.pi * FREQUENCY * time
    value = 0.3 + np.sin(angle)
    for harmonic, amplitude in harmonics.items():
        value += amplitude * np.sin(harmonic * angle + generator.uniform(0, 2 * math.pi))
    value += np.where(time < settling / FREQUENCY, 0.5 * np.sin(2 * angle), 0)
    return time, value


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "dacprims.analysis.thd", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_known_harmonics():
    # harmonic 10 lies outside 2 to 9 and must not count
    harmonics = {2: 0.004, 3: 0.012, 5: 0.003, 9: 0.002, 10: 0.05}
    time, value = waveform(harmonics, periods=2)
    expected = 100 * math.sqrt(sum(amplitude**2 for harmonic, amplitude in harmonics.items() if harmonic < 10))
    assert thd(time, value, FREQUENCY, 2) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("percent", [0.99, 1.01])
def test_either_side_of_one_percent(percent, tmp_path, capsys):
    time, value = waveform({2: 0.6 * percent / 100, 3: 0.8 * percent / 100})
    path = tmp_path / "thd.txt"
    wrdata.write(path, ["time", "v(out)"], [time, value])
    assert main([str(path), "--column", "v(out)", "--frequency", "1e6", "--periods", "5", "--label", "thd_plain_pct"]) == 0
    name, printed = capsys.readouterr().out.split(" = ")
    assert name == "thd_plain_pct"
    assert float(printed) == pytest.approx(percent, abs=2e-4)


def test_against_ngspice_fourier(tmp_path, ngspice_case):
    result = ngspice_case("fourier.sp")
    reference = float(re.search(r"THD: (\S+) %", result.stdout)[1])

    # fourier takes the last period
    measured = run(tmp_path / "fourier.txt", "--column", "v(out)", "--frequency", FREQUENCY, "--periods", 1)
    assert measured.returncode == 0, measured.stderr
    assert float(measured.stdout.split(" = ")[1]) == pytest.approx(reference, rel=1e-3)


@pytest.mark.parametrize("case, words", [
    ("absent.txt", ["absent.txt", "no such file"]),
    ("empty.txt", ["empty.txt", "empty file"]),
    ("garbled.txt", ["garbled.txt:32", "7.1505#577e-01"]),
    ("truncated.txt", ["truncated.txt:70", "cut short"]),
    ("short.txt", ["spans 0.8 periods, shorter than the 1 to be measured"]),
])
def test_refused(case, words):
    path = CASES / case
    with pytest.raises(AnalysisError) as caught:
        table = wrdata.read(path)
        thd(table.scale("time"), table.real("v(in)"), FREQUENCY, 1)
    for word in words:
        assert word in str(caught.value)

    result = run(path, "--column", "v(in)", "--frequency", FREQUENCY, "--periods", 1)
    assert result.returncode == 2
    assert result.stdout == ""
    assert case in result.stderr
    assert str(caught.value) in result.stderr


def sine(periods, count=200):
    time = np.linspace(0, periods / FREQUENCY, count)
    return time, np.sin(2 * math.pi * FREQUENCY * time) + 0.01 * np.sin(6 * math.pi * FREQUENCY * time)


# the record may fall short of the asked periods by 1e-9 of a period, for rounding, and
# the table gives its end time to 1e-8 of 2 us
@pytest.mark.parametrize("end, accepted", [("2.00000000e-06", True), ("1.99999999e-06", False)])
def test_record_of_the_asked_periods(end, accepted, tmp_path):
    time, value = sine(float(end) * FREQUENCY, count=2001)
    path = tmp_path / "record.txt"
    wrdata.write(path, ["time", "v(out)"], [time, value])
    assert path.read_text().splitlines()[-1].split()[0] == end
    result = run(path, "--column", "v(out)", "--frequency", FREQUENCY, "--periods", 2)
    if accepted:
        assert result.returncode == 0, result.stderr
        assert float(result.stdout.split(" = ")[1]) == pytest.approx(1, abs=1e-3)
    else:
        assert result.returncode == 2
        assert result.stdout == ""
        assert "record.txt: the waveform spans 1.99999999 periods, shorter than the 2 to be measured" in result.stderr


# 4 periods at 3 MHz end at 1.3333333333 us, which the table rounds down to 1.33333333 us,
# 1e-8 of a period short
@pytest.mark.xfail(strict=True, reason="the allowance of 1e-9 of a period is finer than the 9 digits of the "
                                       "table's times, and widening it would loosen the record-length limit")
def test_record_rounded_down_in_the_table(tmp_path):
    time = np.linspace(0, 4 / 3e6, 4001)
    path = tmp_path / "record.txt"
    wrdata.write(path, ["time", "v(out)"], [time, np.sin(2 * math.pi * 3e6 * time)])
    assert path.read_text().splitlines()[-1].split()[0] == "1.33333333e-06"
    result = run(path, "--column", "v(out)", "--frequency", 3e6, "--periods", 4)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("shortfall, accepted", [(0.5e-9, True), (2e-9, False)])
def test_rounding_allowed_to_the_record(shortfall, accepted):
    time, value = sine(2 - shortfall, count=2001)
    if accepted:
        assert thd(time, value, FREQUENCY, 2) == pytest.approx(1, abs=1e-3)
    else:
        with pytest.raises(AnalysisError, match="spans 1.999999998 periods, shorter than the 2 to be measured"):
            thd(time, value, FREQUENCY, 2)


# harmonic 9 of one period needs more than 18 samples, as 18 put it on the Nyquist bin,
# where its sine part is lost
@pytest.mark.parametrize("count, accepted", [(19, True), (18, False)])
def test_samples_for_the_highest_harmonic(count, accepted):
    angle = 2 * math.pi * np.arange(count) / count
    samples = np.sin(angle) + 0.01 * np.sin(9 * angle + 0.3)
    if accepted:
        assert distortion(samples) == pytest.approx(1, rel=1e-9)
    else:
        with pytest.raises(AnalysisError, match="18 samples over 1 periods cannot resolve harmonic 9"):
            distortion(samples)
    assert max(HARMONICS) == 9


@pytest.mark.parametrize("arguments, words", [
    ({"frequency": 0}, ["frequency 0 is not a finite positive number"]),
    ({"frequency": -1e6}, ["frequency -1000000.0 is not a finite positive number"]),
    ({"frequency": math.nan}, ["frequency nan is not a finite positive number"]),
    ({"frequency": math.inf}, ["frequency inf is not a finite positive number"]),
    ({"periods": 0}, ["periods 0 is not a whole number of at least 1"]),
    ({"periods": 1.5}, ["periods 1.5 is not a whole number of at least 1"]),
    ({"periods": math.nan}, ["periods nan is not a whole number of at least 1"]),
    ({"periods": math.inf}, ["periods inf is not a whole number of at least 1"]),
    ({"time": [0.0], "value": [0.0]}, ["the waveform has fewer than 2 points"]),
    ({"time": [1e-6, 0.0]}, ["time is not increasing"]),
    ({"time": [0.0, math.nan]}, ["time holds a value that is not a finite number"]),
    ({"value": [0.0, math.inf]}, ["the waveform holds a value that is not a finite number"]),
    ({"value": [0.0, 0.0, 0.0]}, ["time has 2 points and the waveform 3"]),
])
def test_refused_arguments(arguments, words):
    given = {"time": [0.0, 2e-6], "value": [0.0, 0.0], "frequency": FREQUENCY, "periods": 1, **arguments}
    with pytest.raises(AnalysisError) as caught:
        thd(given["time"], given["value"], given["frequency"], given["periods"])
    for word in words:
        assert word in str(caught.value)


def test_no_fundamental(tmp_path):
    time = np.linspace(0, 2 / FREQUENCY, 101)
    path = tmp_path / "flat.txt"
    wrdata.write(path, ["time", "v(out)"], [time, np.full(len(time), 0.7)])
    result = run(path, "--column", "v(out)", "--frequency", FREQUENCY, "--periods", 2)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "flat.txt: the waveform has no fundamental" in result.stderr


@pytest.mark.parametrize("arguments, words", [
    (["--column", "v(out)", "--frequency", FREQUENCY, "--periods", 1], ["no column v(out) among v(in)"]),
    (["--column", "v(in)", "--frequency", 0, "--periods", 1], ["short.txt: frequency 0.0 is not a finite positive number"]),
    (["--column", "v(in)", "--frequency", FREQUENCY, "--periods", 0], ["short.txt: periods 0 is not a whole number"]),
    (["--column", "v(in)", "--frequency", FREQUENCY, "--periods", 1.5], ["--periods", "invalid int value"]),
    (["--column", "v(in)", "--periods", 1], ["--frequency"]),
])
def test_refused_from_the_command_line(arguments, words):
    result = run(CASES / "short.txt", *arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    for word in words:
        assert word in result.stderr


def test_frequency_table_refused():
    result = run(CASES / "integrator_ac.txt", "--column", "h", "--frequency", FREQUENCY, "--periods", 1)
    assert result.returncode == 2
    assert "integrator_ac.txt: the scale is frequency, not time" in result.stderr
