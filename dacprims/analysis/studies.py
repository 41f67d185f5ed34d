import math
import re

import numpy as np

from dacprims.analysis import AnalysisError

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)
ECHO_MARGIN = re.compile(r"margin of (\S+) (\S+) mV at outp offset (\S+) V")

# a crossing fails with a device out of saturation, THD above 1 % or under 10 dB over plain_pair
THD_LIMIT_PCT = 1.0
MARGIN_LIMIT_DB = 10.0


def number(text):
    """A SPICE number with an optional scale suffix (2.5e-15, 1.5f, 2meg)."""
    found = SPICE_NUMBER.fullmatch(text.strip())
    if not found:
        raise AnalysisError(f"{text!r} is not a number")
    return float(found[1]) * SCALES.get((found[2] or "").lower(), 1.0)


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AnalysisError(f"{what} is {value!r}, not a finite number")
    return value


def readings(text, name):
    """Every value that an ngspice log prints as "name = value", in order."""
    values = []
    for line in re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=(.*)$", text, re.M):
        try:
            value = float(line.strip())
        except ValueError:
            raise AnalysisError(f"{name} is printed as {line.strip()!r}, not as one number") from None
        values.append(finite(value, name))
    return values


def reading(text, name):
    """The one value that an ngspice log prints as "name = value"."""
    values = readings(text, name)
    if len(values) != 1:
        raise AnalysisError(f"{name} is printed {len(values)} times, not once")
    return values[0]


def least(values):
    """The key of the least value of a mapping and that value, the first key on a tie."""
    if not values:
        raise AnalysisError("no value to take the least of")
    for key, value in values.items():
        finite(value, key)
    key = min(values, key=values.get)
    return key, values[key]


def below(values, limit):
    """The keys whose value lies below the limit, least first."""
    for key, value in values.items():
        finite(value, key)
    return sorted((key for key, value in values.items() if value < limit), key=values.get)


def least_by_name(rows):
    """The least value of each name among rows of (value, name, ...)."""
    found = {}
    for value, name, *_ in rows:
        finite(value, name)
        found[name] = min(value, found.get(name, value))
    return found


def saturation(margins, limit=0.0):
    """The devices below the limit, least first, and the device of least margin among the rest.

    The second is None when every device lies below the limit.
    """
    short = below(margins, limit)
    rest = {name: value for name, value in margins.items() if name not in short}
    return short, least(rest) if rest else None


def spread(values):
    """The greatest over the least of positive values."""
    values = list(values)
    if not values:
        raise AnalysisError("no value to take a spread of")
    for value in values:
        if finite(value, "a value") <= 0:
            raise AnalysisError(f"a value of {value} is not positive, so it has no spread")
    return max(values) / min(values)


def on_supply(voltage, vdd, slack=0.05):
    """Whether a node voltage lies between the rails, widened by slack on either side."""
    finite(voltage, "the node voltage")
    return -slack <= voltage <= vdd + slack


def crossing_faults(device, margin, thd_pct=None, plain_pct=None):
    """What fails at one crossing, and the THD margin over plain_pair in dB where THD is given.

    margin is the least |vds| less the saturation voltage in V, held by device, and must not
    be negative.
    """
    finite(margin, "the least margin")
    faults = [f"{device} out of saturation"] if margin < 0 else []
    if thd_pct is None:
        return faults, None
    for value, what in ((thd_pct, "THD"), (plain_pct, "THD of plain_pair")):
        if finite(value, what) <= 0:
            raise AnalysisError(f"{what} of {value} % is not positive")
    margin_db = 20 * math.log10(plain_pct / thd_pct)
    if thd_pct > THD_LIMIT_PCT:
        faults.append(f"thd above {THD_LIMIT_PCT:g} %")
    if margin_db < MARGIN_LIMIT_DB:
        faults.append(f"margin under {MARGIN_LIMIT_DB:g} dB")
    return faults, margin_db


def least_f1deg(results, sides, corners):
    """The corner and frequency in Hz of each side's least f1deg over the corners.

    results holds (corner, side, f1deg in Hz) for every corner and side, with None where the
    excess phase stays within 1 degree, which ranks above every frequency. A side on which
    no corner reaches 1 degree gives (None, None).
    """
    found = {}
    for corner, side, hertz in results:
        if side not in sides or corner not in corners:
            raise AnalysisError(f"a result of side {side} at {corner}, which the sweep does not run")
        if (side, corner) in found:
            raise AnalysisError(f"two results of side {side} at {corner}")
        if hertz is not None and finite(hertz, f"f1deg of side {side} at {corner}") <= 0:
            raise AnalysisError(f"f1deg of side {side} at {corner} is {hertz} Hz")
        found[side, corner] = hertz
    missing = [f"{side} at {corner}" for side in sides for corner in corners if (side, corner) not in found]
    if missing:
        raise AnalysisError(f"no result of side {', '.join(missing)}")
    picks = {}
    for side in sides:
        crossed = {corner: found[side, corner] for corner in corners if found[side, corner] is not None}
        picks[side] = least(crossed) if crossed else (None, None)
    return picks


def least_distortion(rows):
    """The row of least THD among rows of (unit length, g3 R, THD in %), the first on a tie."""
    if not rows:
        raise AnalysisError("no THD to take the least of")
    for length, g3r, distortion in rows:
        finite(g3r, f"g3 R at unit l {length}")
        if finite(distortion, f"THD at unit l {length}") <= 0:
            raise AnalysisError(f"THD at unit l {length} is {distortion} %, not positive")
    return min(rows, key=lambda row: row[2])


def at_frequency(frequency, values, target):
    """A curve's value at a frequency inside its table, interpolated linearly."""
    frequency = np.asarray(frequency, float)
    if not len(frequency) or not frequency[0] <= target <= frequency[-1]:
        span = f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz" if len(frequency) else "no frequency"
        raise AnalysisError(f"{target:.4g} Hz lies outside the table, {span}")
    return float(np.interp(target, frequency, values))


def capacitors(text):
    """Every capacitor line of a flat SPICE netlist as (node, node, value in F)."""
    found = []
    capacitor = False
    for line in text.splitlines():
        fields = line.split()
        if capacitor and fields and fields[0].startswith("+"):
            raise AnalysisError(f"a continuation line after a capacitor: {line}")
        capacitor = bool(fields) and fields[0][0] in "Cc"
        if not capacitor:
            continue
        if len(fields) != 4:
            raise AnalysisError(f"capacitor line not of the form NAME NODE NODE VALUE: {line}")
        try:
            value = number(fields[3])
        except AnalysisError as error:
            raise AnalysisError(f"capacitor line with no value: {line} ({error})") from None
        found.append((fields[1], fields[2], value))
    if not found:
        raise AnalysisError("no capacitor lines")
    return found


def coupling(found):
    """Total capacitance of each net and capacitance of each pair of nets, keyed by the sorted pair."""
    total, pairs = {}, {}
    for first, second, value in found:
        for net in (first, second):
            total[net] = total.get(net, 0.0) + value
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + value
    return total, pairs


def echo_margins(text, names, states):
    """The least margin in mV of each transistor over the output states, from plain_pair's echo lines."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        if not line.startswith("margin of "):
            continue
        match = ECHO_MARGIN.fullmatch(line.rstrip())
        if not match:
            raise AnalysisError(f"unreadable margin line: {line}")
        if match[1] not in found:
            raise AnalysisError(f"a margin of {match[1]}, which is no transistor of the deck")
        try:
            value = float(match[2])
        except ValueError:
            raise AnalysisError(f"the margin of {match[1]} is {match[2]!r}, not a number") from None
        found[match[1]].append(finite(value, f"the margin of {match[1]}"))
    wrong = [f"{name} {len(values)} times" for name, values in found.items() if len(values) != states]
    if wrong:
        raise AnalysisError(f"margins printed for {', '.join(wrong)}, not {states} times each")
    return {name: min(values) for name, values in found.items()}


def windows(least, limit, step):
    """Runs of consecutive vcm, step apart, where the least margin reaches the limit, as (first, last)."""
    runs = []
    for vcm in sorted(least):
        if finite(least[vcm], f"the least margin at {vcm} V") < limit:
            continue
        if runs and abs(vcm - runs[-1][1] - step) < step / 2:
            runs[-1][1] = vcm
        else:
            runs.append([vcm, vcm])
    return [tuple(run) for run in runs]


def nearest(time, moments, tolerance):
    """The index of the time point at each moment, which must lie within tolerance of it."""
    time = np.asarray(time, float)
    if not len(time):
        raise AnalysisError("the table has no time point")
    indices = []
    for moment in moments:
        index = int(np.abs(time - moment).argmin())
        if not abs(time[index] - moment) <= tolerance:
            raise AnalysisError(f"no time point within {tolerance:.3g} s of {moment:.6g} s")
        indices.append(index)
    return indices


def settled(middle, end, names, limit):
    """The largest move of the named values between two readings, which must not exceed the limit."""
    if not names:
        raise AnalysisError("no value to judge settled")
    moves = []
    for name in names:
        if name not in middle or name not in end:
            raise AnalysisError(f"no reading of {name}")
        moves.append(abs(finite(end[name], name) - finite(middle[name], name)))
    if max(moves) > limit:
        raise AnalysisError(f"still moves by {1000 * max(moves):.3g} mV, more than {1000 * limit:.3g} mV")
    return max(moves)
