"""A datasheet table of signoff's spec/values.csv: each row's figure at each corner, its limit and margin.

The margin is the distance to the nearer bound, in the row's unit, negative where the bound
is missed. Where a corner gives a row several values (the two ramps of the start-up bench)
the table shows the one of least margin; mismatch samples are shown as their range.
"""
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from dacprims.analysis import AnalysisError
from dacprims.errors import DacprimsError

COLUMNS = ("row", "where", "value", "unit", "netlist")


def margin(value, low, high):
    """Distance of value inside the nearer of its bounds; negative outside."""
    if low is None and high is None:
        raise AnalysisError("a row with neither a lower nor an upper bound has no margin")
    found = []
    if low is not None:
        found.append(value - low)
    if high is not None:
        found.append(high - value)
    return min(found)


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise AnalysisError(f"{path}: the header is not {','.join(COLUMNS)}")
        values = []
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(COLUMNS):
                raise AnalysisError(f"{path}:{number}: {len(fields)} fields where {len(COLUMNS)} were expected")
            row, where, value, unit, netlist = fields
            try:
                number_value = float(value)
            except ValueError:
                raise AnalysisError(f"{path}:{number}: {value!r} is no number") from None
            if not math.isfinite(number_value):
                raise AnalysisError(f"{path}:{number}: {value} is not a finite number")
            values.append((row, where, number_value, unit, netlist))
    if not values:
        raise AnalysisError(f"{path}: no values")
    return values


def read_rows(paths):
    """Every [[spec]] row of the configuration files, by name."""
    rows = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise AnalysisError(f"{path}: unreadable ({error})") from None
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def table(values, rows, corners, netlist="layout"):
    """Lines of an RST table of every row that has values, in the order of rows."""
    found = {}
    for row, where, value, unit, kind in values:
        if kind != netlist:
            raise AnalysisError(f"{row} at {where} is of the {kind} netlist, not of the {netlist}")
        if row not in rows:
            raise AnalysisError(f"values name a row {row} that no configuration holds")
        found.setdefault(row, []).append((where, value))
    lines = []
    header = ("row", "limit", *corners, "worst margin")
    body = []
    for name, row in rows.items():
        if name not in found:
            continue
        low, high = row.get("min"), row.get("max")
        unit = row.get("unit", "")
        limit = " to ".join(f"{b:g}" for b in (low, high) if b is not None)
        limit = (f"at least {low:g}" if high is None else f"at most {high:g}" if low is None else limit)
        limit = f"{limit} {unit}".strip()
        cells = []
        if "samples" in row or any(w.startswith("tt sample") for w, _ in found[name]):
            drawn = [v for _, v in found[name]]
            worst = min(margin(v, low, high) for v in drawn)
            cells = [f"{min(drawn):.4g} to {max(drawn):.4g} ({len(drawn)} samples)"] + [""] * (len(corners) - 1)
        elif len(found[name]) == 1 and found[name][0][0] not in corners:
            value = found[name][0][1]
            worst = margin(value, low, high)
            cells = [f"{value:.5g}"] + [""] * (len(corners) - 1)
        else:
            worst = None
            for corner in corners:
                at = [v for w, v in found[name] if w == corner]
                if not at:
                    raise AnalysisError(f"row {name} has no value at {corner}")
                value = min(at, key=lambda v: margin(v, low, high))
                cells.append(f"{value:.4g}")
                here = margin(value, low, high)
                worst = here if worst is None else min(worst, here)
            unknown = {w for w, _ in found[name]} - set(corners)
            if unknown:
                raise AnalysisError(f"row {name} has values at {', '.join(sorted(unknown))}, which is no corner")
        state = "" if worst >= 0 else " (missed)"
        if row.get("stretch"):
            state += " (stretch)"
        body.append((name, limit, *cells, f"{worst:.4g}{state}"))
    widths = [max(len(str(r[i])) for r in [header, *body]) for i in range(len(header))]
    rule = " ".join("=" * w for w in widths)
    lines.append(rule)
    lines.append(" ".join(str(c).ljust(w) for c, w in zip(header, widths)).rstrip())
    lines.append(rule)
    for r in body:
        lines.append(" ".join(str(c).ljust(w) for c, w in zip(r, widths)).rstrip())
    lines.append(rule)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dacprims.analysis.spec_table",
                                     description="an RST table of each spec row's figure, limit and margin")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--config", nargs="+", required=True, help="the configuration and limits files")
    parser.add_argument("--corners", default="tt,slow_hot,fast_cold,slow_cold,fast_hot")
    args = parser.parse_args(argv)
    try:
        lines = table(read_values(args.values), read_rows(args.config), args.corners.split(","))
    except DacprimsError as error:
        print(f"spec_table: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
