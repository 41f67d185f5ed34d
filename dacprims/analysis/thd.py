import argparse
import sys

import numpy as np

from dacprims.analysis import AnalysisError
from dacprims.analysis import wrdata
from dacprims.errors import DacprimsError

HARMONICS = range(2, 10)
SAMPLES = 1024


def distortion(samples, periods=1, harmonics=HARMONICS):
    """THD in percent of samples spaced uniformly over whole periods, the closing point left out."""
    # a harmonic on the Nyquist bin loses its sine part, so it must lie below it
    if 2 * max(harmonics) * periods >= len(samples):
        raise AnalysisError(f"{len(samples)} samples over {periods} periods cannot resolve harmonic {max(harmonics)}, "
                            f"which needs more than {2 * max(harmonics) * periods}")
    spectrum = np.abs(np.fft.rfft(samples))
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise AnalysisError("the waveform has no fundamental")
    return 100 * np.sqrt(sum(spectrum[harmonic * periods] ** 2 for harmonic in harmonics)) / fundamental


def thd(time, value, frequency, periods, harmonics=HARMONICS):
    """THD in percent of the last whole periods of a waveform, resampled uniformly by linear interpolation."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if not (np.isfinite(frequency) and frequency > 0):
        raise AnalysisError(f"frequency {frequency} is not a finite positive number")
    if not (np.isfinite(periods) and periods >= 1 and periods == int(periods)):
        raise AnalysisError(f"periods {periods} is not a whole number of at least 1")
    periods = int(periods)
    if time.ndim != 1 or time.shape != value.shape:
        raise AnalysisError(f"time has {time.size} points and the waveform {value.size}")
    if not np.all(np.isfinite(time)):
        raise AnalysisError("time holds a value that is not a finite number")
    if not np.all(np.isfinite(value)):
        raise AnalysisError("the waveform holds a value that is not a finite number")
    if len(time) < 2:
        raise AnalysisError("the waveform has fewer than 2 points")
    if np.any(np.diff(time) < 0):
        raise AnalysisError("time is not increasing")

    # a record short of the periods by 1e-9 of a period is taken as rounding
    period = 1 / frequency
    start = time[-1] - periods * period
    if start < time[0] - 1e-9 * period:
        span = (time[-1] - time[0]) / period
        raise AnalysisError(f"the waveform spans {span:.10g} periods, shorter than the {periods} to be measured")
    grid = max(start, time[0]) + np.arange(periods * SAMPLES) * (period / SAMPLES)
    return distortion(np.interp(grid, time, value), periods, harmonics)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dacprims.analysis.thd",
                                     description="THD over harmonics 2 to 9 of the last whole periods of a wrdata table")
    parser.add_argument("file")
    parser.add_argument("--column", required=True, help="vector name in the header")
    parser.add_argument("--frequency", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods at the end of the run")
    parser.add_argument("--label", default="thd_pct")
    args = parser.parse_args(argv)
    try:
        table = wrdata.read(args.file)
        time, waveform = table.scale("time"), table.real(args.column)
    except DacprimsError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 2
    try:
        value = thd(time, waveform, args.frequency, args.periods)
    except DacprimsError as error:
        print(f"thd: {args.file}: {error}", file=sys.stderr)
        return 2
    print(f"{args.label} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
