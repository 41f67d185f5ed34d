import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dacprims.analysis import AnalysisError, wrdata
from dacprims.analysis.margin import main, margin_db

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "analysis"
FREQUENCY = 1e6


# the analysis needs no kit, so the session's layout build is left out
@pytest.fixture(scope="session")
def all_built():
    return {}


def table(path, harmonics):
    """A wrdata table of two sines of 5 periods, each with its own harmonic amplitudes."""
    time = np.linspace(0, 5 / FREQUENCY, 5001)
    angle = 2 * math.pi * FREQUENCY * time
    columns = []
    for each in harmonics:
        value = np.sin(angle)
        for harmonic, amplitude in each.items():
            value += amplitude * np.sin(harmonic * angle + 0.4)
        columns.append(value)
    wrdata.write(path, ["time", "ota", "plain"], [time, *columns])
    return path


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "dacprims.analysis.margin", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def printed(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_both_cells_and_their_margin(tmp_path):
    path = table(tmp_path / "thd.txt", [{3: 0.001}, {2: 0.006, 3: 0.008}])
    result = run(path, "--column", "ota", "--reference", "plain", "--frequency", FREQUENCY, "--periods", 2)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert list(figures) == ["thd_pct", "thd_plain_pct", "margin_db"]
    assert figures["thd_pct"] == pytest.approx(0.1, rel=1e-3)
    assert figures["thd_plain_pct"] == pytest.approx(1, rel=1e-3)
    assert figures["margin_db"] == pytest.approx(20, abs=0.01)


def test_columns_swapped(tmp_path):
    # the reference cleaner than the cell must read as a negative margin
    path = table(tmp_path / "thd.txt", [{3: 0.001}, {3: 0.01}])
    result = run(path, "--column", "plain", "--reference", "ota", "--frequency", FREQUENCY, "--periods", 2,
                 "--label", "a_pct", "--reference-label", "b_pct", "--margin-label", "c_db")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["a_pct"] == pytest.approx(1, rel=1e-3)
    assert figures["b_pct"] == pytest.approx(0.1, rel=1e-3)
    assert figures["c_db"] == pytest.approx(-20, abs=0.01)


@pytest.mark.parametrize("reference, above", [(0.3163, True), (0.3162, False)])
def test_either_side_of_10_db(reference, above):
    assert (margin_db(0.1, reference) > 10) == above


@pytest.mark.parametrize("thd_pct, reference_pct, words", [
    (0, 1, "the THD of 0 % is not a finite positive number"),
    (-0.1, 1, "the THD of -0.1 % is not a finite positive number"),
    (math.nan, 1, "the THD of nan % is not a finite positive number"),
    (0.1, 0, "the reference THD of 0 % is not a finite positive number"),
    (0.1, math.inf, "the reference THD of inf % is not a finite positive number"),
])
def test_refused_values(thd_pct, reference_pct, words):
    with pytest.raises(AnalysisError, match=words):
        margin_db(thd_pct, reference_pct)


def test_flat_cell(tmp_path):
    time = np.linspace(0, 2 / FREQUENCY, 2001)
    path = tmp_path / "flat.txt"
    wrdata.write(path, ["time", "ota", "plain"], [time, np.full(len(time), 0.7), np.sin(2 * math.pi * FREQUENCY * time)])
    result = run(path, "--column", "ota", "--reference", "plain", "--frequency", FREQUENCY, "--periods", 2)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "flat.txt: the waveform has no fundamental" in result.stderr


@pytest.mark.parametrize("case, arguments, words", [
    ("absent.txt", ["--column", "v(in)", "--reference", "v(in)"], ["absent.txt: no such file"]),
    ("empty.txt", ["--column", "v(in)", "--reference", "v(in)"], ["empty.txt: empty file"]),
    ("garbled.txt", ["--column", "v(in)", "--reference", "v(in)"], ["garbled.txt:32", "7.1505#577e-01"]),
    ("truncated.txt", ["--column", "v(in)", "--reference", "v(in)"], ["truncated.txt:70", "cut short"]),
    ("short.txt", ["--column", "v(in)", "--reference", "plain"], ["no column plain among v(in)"]),
    ("short.txt", ["--column", "ota", "--reference", "v(in)"], ["no column ota among v(in)"]),
    ("short.txt", ["--column", "v(in)", "--reference", "v(in)"], ["spans 0.8 periods, shorter than the 1 to be measured"]),
    ("integrator_ac.txt", ["--column", "h", "--reference", "h"], ["the scale is frequency, not time"]),
])
def test_refused_tables(case, arguments, words):
    result = run(CASES / case, *arguments, "--frequency", FREQUENCY, "--periods", 1)
    assert result.returncode == 2
    assert result.stdout == ""
    assert case in result.stderr
    for word in words:
        assert word in result.stderr


def test_reference_required(tmp_path):
    path = table(tmp_path / "thd.txt", [{3: 0.001}, {3: 0.01}])
    result = run(path, "--column", "ota", "--frequency", FREQUENCY, "--periods", 2)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "--reference" in result.stderr


def test_main_in_process(tmp_path, capsys):
    path = table(tmp_path / "thd.txt", [{5: 0.002}, {5: 0.02}])
    assert main([str(path), "--column", "ota", "--reference", "plain", "--frequency", "1e6", "--periods", "5"]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["margin_db"] == pytest.approx(20, abs=0.01)
