import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dacprims import DacprimsError
from dacprims.analysis import AnalysisError, wrdata
from dacprims.analysis.thd import main, thd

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


def test_against_ngspice_fourier(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "fourier.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "fourier.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(tmp_path), "OMP_NUM_THREADS": "1"}, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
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
    ("short.txt", ["short.txt", "0.8 periods", "shorter"]),
])
def test_refused(case, words):
    path = CASES / case
    with pytest.raises(AnalysisError) as caught:
        table = wrdata.read(path)
        thd(table.scale("time"), table.real("v(in)"), FREQUENCY, 1)
    assert isinstance(caught.value, DacprimsError)

    result = run(path, "--column", "v(in)", "--frequency", FREQUENCY, "--periods", 1)
    assert result.returncode == 2
    assert result.stdout == ""
    for word in words:
        assert word in result.stderr
