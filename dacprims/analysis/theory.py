import math
from dataclasses import dataclass

import numpy as np

from dacprims.analysis.thd import HARMONICS, distortion

# Currents are in units of 2 Iss and x is vIN / (2 (VGS - VT)), so g1 and the feedforward
# circuit's R = 1/g1 are both 1.

EDGE = math.sqrt(0.5)
SAMPLES = 4096


def pair(x):
    """Output current of a differential pair, equation (3), saturated beyond |x| = sqrt(2)/2."""
    x = np.clip(np.asarray(x, float), -EDGE, EDGE)
    return x * np.sqrt(1 - x**2)


def pair_slope(x):
    x = np.asarray(x, float)
    inner = np.clip(x, -EDGE, EDGE)
    return np.where(np.abs(x) < EDGE, (1 - 2 * inner**2) / np.sqrt(1 - inner**2), 0.0)


def feedforward(x):
    """Output current of the three-block circuit of Figure 3 with every term of equation (7) kept.

    G2 drives R = 1/g1, so G3 sees x - pair(x) and the closed form of each pair stands in for
    its whole series.
    """
    main = pair(x)
    return main + pair(x - main)


def feedforward_slope(x):
    main = pair_slope(x)
    return main + pair_slope(x - pair(x)) * (1 - main)


CIRCUITS = {
    "pair": (pair, pair_slope),
    "feedforward": (feedforward, feedforward_slope),
}


def coefficients(order):
    """Coefficients of x, x^2 ... x^order in equation (4)."""
    result = np.zeros(order)
    term = 1.0
    for k in range((order + 1) // 2):
        result[2 * k] = term
        term *= -(0.5 - k) / (k + 1)
    return result


def transfer(x, circuit):
    return CIRCUITS[circuit][0](x)


def transconductance(x, circuit):
    """Small-signal transconductance over g1 at the input x."""
    return CIRCUITS[circuit][1](x)


def thd(amplitude, circuit, harmonics=HARMONICS):
    """THD in percent of the output current for a sine of peak amplitude x."""
    angle = 2 * math.pi * np.arange(SAMPLES) / SAMPLES
    amplitudes = np.atleast_1d(np.asarray(amplitude, float))
    result = np.array([distortion(transfer(each * np.sin(angle), circuit), 1, harmonics) for each in amplitudes])
    return result if np.ndim(amplitude) else result[0]


@dataclass(frozen=True)
class Integrator:
    """Gain of the integrator of Figure 8, with its zeros and poles in rad/s."""
    gain: float
    zero1: float
    zero2: float
    pole1: float
    pole2: float
    pole1_large_load: float
    pole2_large_load: float

    def response(self, frequency):
        """H(j 2 pi f) of equation (9)."""
        s = 2j * math.pi * np.asarray(frequency, float)
        return (self.gain * (1 + s / self.zero1) * (1 + s / self.zero2)
                / ((1 + s / self.pole1) * (1 + s / self.pole2)))

    def excess_phase(self, frequency):
        """Phase in degrees beyond the dominant pole's."""
        frequency = np.asarray(frequency, float)
        lag = np.arctan(2 * math.pi * frequency / self.pole1)
        return np.degrees(np.unwrap(np.angle(self.response(frequency))) + lag)


def integrator(g1, go, ci, co, cc, cc_star, cl):
    """Equations (10) to (12) for transconductors of g1 and go with Ci, Co, Cc, the added C*c and load CL."""
    c1 = co + cc + ci
    c2 = 2 * co + cc
    return Integrator(
        gain=g1 / (2 * go),
        zero1=g1 / cc,
        zero2=g1 / (2 * c1 + 3 * cc_star),
        pole1=2 * go / (cl + c2 + 2 * cc_star),
        pole2=g1 / (c1 + cc_star * (cl + c2 - c1) / (cl + c2 + 2 * cc_star)),
        pole1_large_load=2 * go / cl,
        pole2_large_load=g1 / (c1 + cc_star),
    )
