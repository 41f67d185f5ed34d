import argparse
import math
import sys

from dacprims.analysis import AnalysisError
from dacprims.analysis import wrdata
from dacprims.analysis.thd import thd
from dacprims.errors import DacprimsError


def margin_db(thd_pct, reference_pct):
    """20 log10 of the reference's THD over the measured one, so a cell cleaner than its reference reads positive."""
    for name, value in (("THD", thd_pct), ("reference THD", reference_pct)):
        if not (math.isfinite(value) and value > 0):
            raise AnalysisError(f"the {name} of {value} % is not a finite positive number, so no margin can be taken")
    return 20 * math.log10(reference_pct / thd_pct)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dacprims.analysis.margin",
                                     description="THD of two columns of one wrdata table and the margin of the first "
                                                 "over the second, in dB")
    parser.add_argument("file")
    parser.add_argument("--column", required=True, help="vector name of the measured cell")
    parser.add_argument("--reference", required=True, help="vector name of the reference cell")
    parser.add_argument("--frequency", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods at the end of the run")
    parser.add_argument("--label", default="thd_pct")
    parser.add_argument("--reference-label", default="thd_plain_pct")
    parser.add_argument("--margin-label", default="margin_db")
    args = parser.parse_args(argv)
    try:
        table = wrdata.read(args.file)
        time, measured, reference = table.scale("time"), table.real(args.column), table.real(args.reference)
    except DacprimsError as error:
        print(f"margin: {error}", file=sys.stderr)
        return 2
    try:
        thd_pct = thd(time, measured, args.frequency, args.periods)
        reference_pct = thd(time, reference, args.frequency, args.periods)
        margin = margin_db(thd_pct, reference_pct)
    except DacprimsError as error:
        print(f"margin: {args.file}: {error}", file=sys.stderr)
        return 2
    print(f"{args.label} = {thd_pct:.6g}")
    print(f"{args.reference_label} = {reference_pct:.6g}")
    print(f"{args.margin_label} = {margin:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
