import math
from pathlib import Path

import numpy as np
import pytest

from dacprims.analysis import AnalysisError, wrdata
from dacprims.analysis.peak import main, measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "analysis"
FREQUENCY = np.logspace(3, 9, 1201)


# the analysis needs no kit, so the session's layout build is left out
@pytest.fixture(scope="session")
def all_built():
    return {}


def second_order(q, f0=5e6, frequency=FREQUENCY):
    x = frequency / f0
    return 1 / (1 - x ** 2 + 1j * x / q)


def peak_of(q):
    """Hand formula: the resonant peak of a second-order low-pass over its DC value."""
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))) if q > 1 / math.sqrt(2) else 0.0


def table(path, frequency, response):
    wrdata.write(path, ["frequency", "cm", "cm"], [frequency, response.real, response.imag])
    return path


@pytest.mark.parametrize("q", [0.5, 0.9, 1.5, 4.0])
def test_hand_formula(q):
    assert measure(FREQUENCY, second_order(q)).peak_db == pytest.approx(peak_of(q), abs=0.01)


# 3 dB is the project's limit; Q of 1.302 and 1.312 lie either side of it
@pytest.mark.parametrize("q, above", [(1.302, False), (1.312, True)])
def test_either_side_of_three_db(q, above):
    assert (measure(FREQUENCY, second_order(q)).peak_db > 3) == above


def test_second_simulation(printed):
    # a series RLC of Q 1.5 at 5.033 MHz run by ngspice (cmloop_rlc.sp beside the table)
    status, values, _ = printed(main, CASES / "cmloop_rlc.txt", "--column", "cm", "--label", "cmloop_peak_db")
    assert status == 0
    q = math.sqrt(1e-6 / 1e-9) / 21.0819
    assert values["cmloop_peak_db"] == pytest.approx(peak_of(q), abs=0.02)
    resonance = math.sqrt(1 - 1 / (2 * q * q)) / (2 * math.pi * math.sqrt(1e-15))
    assert values["cmloop_peak_mhz"] * 1e6 == pytest.approx(resonance, rel=0.05)


def bump(centre, height, width=0.1):
    return (height - 1) * np.exp(-((np.log10(FREQUENCY / centre)) / width) ** 2)


@pytest.mark.parametrize("first, second", [(1.5, 2.0), (2.0, 1.5)])
def test_greater_of_two_peaks(first, second):
    found = measure(FREQUENCY, 1 + bump(1e6, first) + bump(50e6, second))
    assert found.frequency_hz == pytest.approx(1e6 if first > second else 50e6, rel=0.02)
    assert found.peak_db == pytest.approx(20 * math.log10(max(first, second)), abs=1e-3)


def test_reference_sets_the_level():
    # a response that falls 6 dB below the reference before it peaks reads against the reference
    response = second_order(2.0) * np.where(FREQUENCY < 1e5, 1.0, 0.5)
    assert measure(FREQUENCY, response).peak_db == pytest.approx(peak_of(2.0) - 20 * math.log10(2), abs=0.02)


def test_no_peak_reads_zero():
    assert measure(FREQUENCY, 1 / (1 + 1j * FREQUENCY / 1e6)).peak_db == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("frequency, response, words", [
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, 1.0), "the response holds a value that is not a finite number"),
    (FREQUENCY[::-1], second_order(1.0), "frequency is not positive and increasing"),
    (FREQUENCY[FREQUENCY > 2e4], second_order(1.0, frequency=FREQUENCY[FREQUENCY > 2e4]), "outside"),
    (FREQUENCY[:2], np.ones(2), "three"),
    (FREQUENCY, np.zeros_like(FREQUENCY), "zero"),
])
def test_refused_arguments(frequency, response, words):
    with pytest.raises(AnalysisError, match=words):
        measure(frequency, response)


@pytest.mark.parametrize("case, arguments", [
    ("missing.txt", ["--column", "cm"]),
    ("garbled.txt", ["--column", "cm"]),
    ("empty.txt", ["--column", "cm"]),
    ("cmloop_rlc.txt", ["--column", "out"]),
])
def test_refused_from_the_command_line(case, arguments, printed):
    status, values, error = printed(main, CASES / case, *arguments, "--label", "cmloop_peak_db")
    assert status == 2
    assert not values
    assert error.startswith("peak: ")
