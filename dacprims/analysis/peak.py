import argparse
import sys
from dataclasses import dataclass

import numpy as np

from dacprims.analysis import AnalysisError, wrdata
from dacprims.analysis.phase import checked
from dacprims.errors import DacprimsError

# the closed-loop response of a common-mode loop in the cmloop bench, taken above and against
# its value at a low frequency where the loop holds its full gain
REFERENCE_HZ = 1e4


@dataclass
class Peak:
    peak_db: float
    frequency_hz: float


def measure(frequency, response, reference_hz=REFERENCE_HZ):
    frequency, response = checked(frequency, response)
    if len(frequency) < 3:
        raise AnalysisError("the response needs one value at each of three or more frequencies")
    magnitude = np.abs(response)
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise AnalysisError(f"the reference {reference_hz:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")

    # magnitude at the reference, interpolated in log frequency
    reference = np.interp(np.log10(reference_hz), np.log10(frequency), magnitude)
    if reference <= 0:
        raise AnalysisError(f"the response is zero at the reference {reference_hz:g} Hz")
    above = frequency >= reference_hz
    top = int(np.argmax(np.where(above, magnitude, -np.inf)))
    return Peak(20 * np.log10(max(magnitude[top], reference) / reference), float(frequency[top]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dacprims.analysis.peak",
                                     description="peak of an AC response over its value at a reference frequency")
    parser.add_argument("file")
    parser.add_argument("--column", required=True, help="complex vector of the response")
    parser.add_argument("--reference", type=float, default=REFERENCE_HZ, help="reference frequency in Hz")
    parser.add_argument("--label", required=True, help="name of the printed figure in dB")
    args = parser.parse_args(argv)
    try:
        table = wrdata.read(args.file)
        result = measure(table.scale("frequency"), table.complex(args.column), args.reference)
    except DacprimsError as error:
        print(f"peak: {args.file}: {error}", file=sys.stderr)
        return 2
    print(f"{args.label} = {result.peak_db:.6g}")
    print(f"{args.label.removesuffix('_db')}_mhz = {result.frequency_hz / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
