import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from dacprims.analysis import AnalysisError
from dacprims.analysis import wrdata
from dacprims.errors import DacprimsError

START = 1e6
FLAT_DB = 0.1
STOP = 1e9
LIMIT_DEG = 1.0
NONE_MHZ = 1000


@dataclass(frozen=True)
class Phase:
    dc_gain_db: float
    pole_hz: float
    f1deg_hz: float | None


def flat(frequency, response):
    """Refuses a table whose gain is not flat to FLAT_DB over its first decade.

    For a single pole, 0.1 dB over the first decade puts the table's start below fp1 / 65,
    where the gain lies within 0.001 dB of its DC value.
    """
    # one part in 1e6 either way lets a log-spaced decade end on a point
    if frequency[-1] < 10 * frequency[0] * (1 - 1e-6):
        raise AnalysisError(f"the table spans less than a decade, from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                            f"so its low-frequency end cannot be judged flat")
    gain = 20 * np.log10(np.abs(response[frequency <= 10 * frequency[0] * (1 + 1e-6)]))
    span = gain.max() - gain.min()
    if span > FLAT_DB:
        raise AnalysisError(f"the gain changes {span:.3g} dB over the decade from {frequency[0]:.4g} Hz, "
                            f"more than the {FLAT_DB:g} dB of a flat low-frequency end, so the table does "
                            f"not start on its plateau")


def plateau(frequency, response):
    """Index and gain in dB of the low-frequency plateau, and the -3 dB frequency above it.

    The plateau is the largest gain of the table, so the gain that a DC feedback loses at
    the first points does not count. The -3 dB point is interpolated in dB over log frequency.
    """
    gain = 20 * np.log10(np.abs(response))
    peak = int(np.argmax(gain))
    target = gain[peak] - 10 * math.log10(2)
    below = peak + np.nonzero(gain[peak:] <= target)[0]
    if not len(below):
        raise AnalysisError(f"the gain never falls 3 dB below its {gain[peak]:.4g} dB at {frequency[peak]:.4g} Hz")
    index = below[0]
    low, high = np.log10(frequency[index - 1:index + 1])
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    return peak, gain[peak], 10 ** (low + fraction * (high - low))


def excess_phase(frequency, response, peak, dominant):
    """Phase in degrees beyond the dominant pole's, with the low-frequency phase taken as 0.

    The low-frequency phase is the multiple of 180 degrees nearest the plateau's phase less
    the dominant pole's, so an inverting table reads the same as its inverse.
    """
    lag = np.degrees(np.arctan(frequency / dominant))
    phase = np.degrees(np.unwrap(np.angle(response)))
    phase -= 180 * round((phase[peak] + lag[peak]) / 180)
    return phase + lag


def crossing(frequency, excess, start=START, limit=LIMIT_DEG):
    """The first frequency at or above start where the excess phase reaches the limit either way.

    The table must begin at or below start.
    """
    inside = np.nonzero(frequency > start)[0]
    if not len(inside):
        return None
    first = inside[0]
    at_start = np.interp(start, frequency[first - 1:first + 1], excess[first - 1:first + 1])
    points = np.concatenate([[start], frequency[first:]])
    values = np.concatenate([[at_start], excess[first:]])
    beyond = np.nonzero(np.abs(values) >= limit)[0]
    if not len(beyond):
        return None
    index = beyond[0]
    if index == 0:
        return start
    target = math.copysign(limit, values[index])
    fraction = (target - values[index - 1]) / (values[index] - values[index - 1])
    return points[index - 1] + fraction * (points[index] - points[index - 1])


def checked(frequency, response):
    """A complex AC response and its frequencies as arrays, refused unless finite, of equal
    length and at two or more positive, rising frequencies."""
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise AnalysisError(f"frequency has {frequency.size} points and the response {response.size}")
    if not np.all(np.isfinite(frequency)):
        raise AnalysisError("frequency holds a value that is not a finite number")
    if not np.all(np.isfinite(response)):
        raise AnalysisError("the response holds a value that is not a finite number")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise AnalysisError("frequency is not positive and increasing")
    return frequency, response


def measure(frequency, response):
    """DC gain, dominant pole and the frequency of 1 degree excess phase of a complex AC response."""
    frequency, response = checked(frequency, response)
    if frequency[0] > START:
        raise AnalysisError(f"the table starts at {frequency[0]:.4g} Hz, above {START:.4g} Hz")
    if np.any(response == 0):
        raise AnalysisError("the response is zero at some frequency")
    flat(frequency, response)

    peak, gain, dominant = plateau(frequency, response)
    found = crossing(frequency, excess_phase(frequency, response, peak, dominant))
    if found is None and frequency[-1] < STOP:
        raise AnalysisError(f"the excess phase stays within {LIMIT_DEG:g} degree up to {frequency[-1]:.4g} Hz, "
                            f"where the table ends below {STOP:.4g} Hz")
    if found is not None and found >= STOP:
        found = None
    return Phase(gain, dominant, found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dacprims.analysis.phase",
                                     description="DC gain and the frequency of 1 degree excess phase of a wrdata AC table")
    parser.add_argument("file")
    parser.add_argument("--column", required=True, help="complex vector of v_od/v_id")
    args = parser.parse_args(argv)
    try:
        table = wrdata.read(args.file)
        frequency, response = table.scale("frequency"), table.complex(args.column)
    except DacprimsError as error:
        print(f"phase: {error}", file=sys.stderr)
        return 2
    try:
        result = measure(frequency, response)
    except DacprimsError as error:
        print(f"phase: {args.file}: {error}", file=sys.stderr)
        return 2
    print(f"dc_gain_db = {result.dc_gain_db:.6g}")
    if result.f1deg_hz is None:
        print(f"phase: the excess phase stays within {LIMIT_DEG:g} degree below {STOP:.4g} Hz, "
              f"f1deg_mhz given as {NONE_MHZ}", file=sys.stderr)
        print(f"f1deg_mhz = {NONE_MHZ}")
    else:
        print(f"f1deg_mhz = {result.f1deg_hz / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
