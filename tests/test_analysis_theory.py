import math

import numpy as np
import pytest

from dacprims.analysis import phase, theory

EDGE = math.sqrt(0.5)


# the analysis needs no kit, so the session's layout build is left out
@pytest.fixture(scope="session")
def all_built():
    return {}


def test_series_of_equation_4():
    assert list(theory.coefficients(9)) == [1, 0, -1 / 2, 0, -1 / 8, 0, -1 / 16, 0, -5 / 128]
    x = np.linspace(-0.6, 0.6, 13)
    assert np.polyval(theory.coefficients(201)[::-1], x) * x == pytest.approx(theory.pair(x), abs=1e-12)


def test_saturation():
    assert theory.pair([EDGE, 1.0, -3.0]) == pytest.approx([0.5, 0.5, -0.5])
    assert theory.transconductance([EDGE + 1e-9, 2.0], "pair") == pytest.approx([0, 0])
    edge = 0.5 + EDGE
    assert theory.feedforward([edge, edge + 0.3, -edge - 0.3]) == pytest.approx([1, 1, -1])
    assert theory.feedforward(edge - 0.01) < 1
    # once the main pair saturates only G3 is left, with its input x - 1/2
    x = np.array([EDGE + 0.1, edge - 0.01, edge + 1e-9])
    assert theory.transconductance(x, "feedforward") == pytest.approx(theory.pair_slope(x - 0.5), abs=1e-12)


@pytest.mark.parametrize("circuit", ["pair", "feedforward"])
def test_transconductance_against_differences(circuit):
    x = np.linspace(-1.5, 1.5, 301)
    x = x[np.abs(np.abs(x) - EDGE) > 1e-3]
    x = x[np.abs(np.abs(x) - 0.5 - EDGE) > 1e-3]
    step = 1e-6
    differences = (theory.transfer(x + step, circuit) - theory.transfer(x - step, circuit)) / (2 * step)
    assert theory.transconductance(x, circuit) == pytest.approx(differences, abs=1e-6)


def test_feedforward_residual():
    # the feedforward output is x less the pair's error of the pair's error
    x = np.linspace(-0.6, 0.6, 25)
    error = x - theory.pair(x)
    assert theory.feedforward(x) == pytest.approx(x - (error - theory.pair(error)), abs=1e-15)


def test_thd_at_small_amplitude():
    # x^3/2 and x^5/8 give an HD3 of x^2/8 (1 + 11 x^2/16), and x^9/16 gives harmonics 3 to 9 of sin^9
    assert theory.thd(0.05, "pair") == pytest.approx(100 * 0.05**2 / 8 * (1 + 11 * 0.05**2 / 16), rel=1e-4)
    sine9 = math.sqrt(84**2 + 36**2 + 9**2 + 1) / 256
    assert theory.thd(0.1, "feedforward") == pytest.approx(100 * 0.1**8 / 16 * sine9, rel=2e-2)
    assert list(theory.thd([0.05, 0.1], "pair")) == [theory.thd(0.05, "pair"), theory.thd(0.1, "pair")]


def nodal(g1, go, ci, co, cc, cc_star, cl):
    """Poles and zero of Figure 8 by nodal analysis, in rad/s.

    Each transconductor has Ci at its inputs, Co and go at its output, and Cc from its
    inverting input to its output. Only G3's inverting input is driven (by the replica
    node), so its Cc is C*c and the Cc of G1 and G2 go to ground.
    """
    c1, c2 = co + cc + ci, 2 * co + cc
    conductance = np.array([[g1 + go, 0], [g1, 2 * go]])
    capacitance = np.array([[c1 + cc_star, -cc_star], [-cc_star, c2 + cl + cc_star]])
    poles = np.sort(-np.linalg.eigvals(-np.linalg.solve(capacitance, conductance)).real)
    zero = (g1 + 2 * go) / (2 * c1 + 3 * cc_star)
    gain = g1 * (g1 + 2 * go) / ((g1 + go) * 2 * go)
    return gain, zero, poles


VALUES = dict(g1=40e-6, go=0.2e-6, ci=10e-15, co=8e-15, cc=2e-15, cl=1e-12)


@pytest.mark.parametrize("cc_star", [2e-15, 35e-15])
def test_integrator_against_nodal(cc_star):
    result = theory.integrator(cc_star=cc_star, **VALUES)
    gain, zero, poles = nodal(cc_star=cc_star, **VALUES)

    # equations (10) and (11) drop terms of order go/g1
    tolerance = 3 * VALUES["go"] / VALUES["g1"]
    assert result.gain == pytest.approx(gain, rel=tolerance)
    assert result.zero2 == pytest.approx(zero, rel=tolerance)
    assert [result.pole1, result.pole2] == pytest.approx(poles, rel=tolerance)
    assert result.pole1 < result.zero2 < result.pole2 < result.zero1
    assert 2 < result.pole2 / result.zero2 < 3


def test_integrator_large_load():
    result = theory.integrator(cc_star=10e-15, **{**VALUES, "cl": 1e-9})
    assert result.pole1_large_load == pytest.approx(result.pole1, rel=1e-3)
    assert result.pole2_large_load == pytest.approx(result.pole2, rel=1e-3)


def test_integrator_excess_phase():
    result = theory.integrator(cc_star=2e-15, **VALUES)
    frequency = np.logspace(1, 10, 901)
    expected = np.degrees(sum(np.arctan(2 * math.pi * frequency / zero) for zero in (result.zero1, result.zero2))
                          - np.arctan(2 * math.pi * frequency / result.pole2))
    assert result.excess_phase(frequency) == pytest.approx(expected, abs=1e-9)

    # the measurement finds the same first degree of lead
    measured = phase.measure(frequency, result.response(frequency))
    assert measured.dc_gain_db == pytest.approx(20 * math.log10(result.gain), abs=1e-4)
    first = frequency[np.nonzero(frequency >= 1e6)[0]]
    assert measured.f1deg_hz == pytest.approx(np.interp(1.0, result.excess_phase(first), first), rel=1e-3)
