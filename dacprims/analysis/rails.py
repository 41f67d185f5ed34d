import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from dacprims.analysis import AnalysisError, wrdata
from dacprims.errors import DacprimsError

# Every source of a bench lies between the rails, so at DC a node passes one only by the leakage
# of a reversed junction, far under a millivolt. 0.1 V stays below the 0.3 V or so at which a
# junction to the rail would conduct, and is a tenth of the 1.07 V by which a false point of the
# sky130 replica has stood above vdd.
TOLERANCE = 0.1

SUPPLY = "vdd"
VARIABLE = re.compile(r"\t(\d+)\t(\S+)\t(\S+)")
VALUE = re.compile(r"(?:\s*0)?\t(\S+)")


@dataclass(frozen=True)
class Node:
    name: str
    volts: float

    def excess(self, vdd):
        """How far the node lies past the nearer rail, negative when inside."""
        return max(-self.volts, self.volts - vdd)


def field(path, lines, index, key):
    number, line = lines[index]
    if not line.startswith(f"{key}:"):
        raise AnalysisError(f"{path}:{number}: {line.strip()!r} where {key}: is expected")
    return line[len(key) + 1:].strip()


def read(path):
    """Node voltages of an operating point that ngspice's write put in an ASCII raw file."""
    path = Path(path)
    text = wrdata.read_text(path)
    if not text.strip():
        raise AnalysisError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise AnalysisError(f"{path}: the last line is cut short")
    lines = [(number, line) for number, line in enumerate(text.split("\n")[:-1], 1)]

    # header
    index = 0
    if lines[0][1].startswith("Binary:") or "\0" in text:
        raise AnalysisError(f"{path}: a binary raw file (set filetype=ascii before write)")
    field(path, lines, index, "Title")
    index += 1
    field(path, lines, index, "Date")
    index += 1
    while index < len(lines) and lines[index][1].startswith("Command:"):
        index += 1
    plot = field(path, lines, index, "Plotname")
    if plot != "Operating Point":
        raise AnalysisError(f"{path}:{lines[index][0]}: the plot is {plot}, not an operating point "
                            f"(write right after op)")
    flags = field(path, lines, index + 1, "Flags")
    if flags != "real":
        raise AnalysisError(f"{path}:{lines[index + 1][0]}: flags {flags}, where an operating point is real")
    counts = []
    for offset, key in ((2, "No. Variables"), (3, "No. Points")):
        value = field(path, lines, index + offset, key)
        if not value.isdigit():
            raise AnalysisError(f"{path}:{lines[index + offset][0]}: {key} of {value!r} is not a count")
        counts.append(int(value))
    variables, points = counts
    if points != 1:
        raise AnalysisError(f"{path}: {points} points, where an operating point has 1")
    if variables == 0:
        raise AnalysisError(f"{path}: an operating point of no variables")
    field(path, lines, index + 4, "Variables")
    index += 5

    # names
    names, kinds = [], []
    for position in range(variables):
        if index >= len(lines):
            raise AnalysisError(f"{path}: the file ends after {position} of {variables} variables")
        number, line = lines[index]
        match = VARIABLE.fullmatch(line)
        if not match or int(match[1]) != position:
            raise AnalysisError(f"{path}:{number}: {line.strip()!r} is not variable {position}")
        names.append(match[2])
        kinds.append(match[3])
        index += 1
    field(path, lines, index, "Values")
    index += 1

    # values, the first after the point's index
    values = []
    for position in range(variables):
        if index >= len(lines):
            raise AnalysisError(f"{path}: the file ends after {position} of {variables} values")
        number, line = lines[index]
        match = VALUE.fullmatch(line)
        if not match or (position == 0) != (not line.startswith("\t")):
            raise AnalysisError(f"{path}:{number}: {line.strip()!r} is not value {position}")
        try:
            value = float(match[1])
        except ValueError:
            raise AnalysisError(f"{path}:{number}: {match[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise AnalysisError(f"{path}:{number}: {names[position]} is {match[1]}")
        values.append(value)
        index += 1
    # ngspice closes the point with an empty line
    while index < len(lines) and not lines[index][1]:
        index += 1
    if index != len(lines):
        number, line = lines[index]
        raise AnalysisError(f"{path}:{number}: {line.strip()!r} after the last value")

    # OSDI devices list their branch currents among the voltages, as v(DEVICE#flow(BRANCH))
    nodes = []
    for name, kind, value in zip(names, kinds, values):
        if kind != "voltage" or "#flow(" in name:
            continue
        if not (name.startswith("v(") and name.endswith(")")):
            raise AnalysisError(f"{path}: voltage {name} is not named v(node)")
        nodes.append(Node(name[2:-1], value))
    if not nodes:
        raise AnalysisError(f"{path}: no node voltages among {variables} variables")
    return nodes


def supply():
    """The corner's vdd, which signoff gives a post script as SIGNOFF_VDD."""
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise AnalysisError("SIGNOFF_VDD is not set, so the upper rail is unknown")
    try:
        vdd = float(text)
    except ValueError:
        raise AnalysisError(f"SIGNOFF_VDD of {text!r} is not a number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise AnalysisError(f"SIGNOFF_VDD of {text!r} is not a positive supply")
    return vdd


def outside(nodes, vdd, tolerance=TOLERANCE):
    """The nodes past either rail by more than the tolerance, the farthest first.

    The file's own vdd node must read the supply, so that the rails are those of the run.
    """
    named = {node.name: node for node in nodes}
    if SUPPLY not in named:
        raise AnalysisError(f"no node {SUPPLY}, so the file's supply cannot be compared with {vdd:g} V")
    if abs(named[SUPPLY].volts - vdd) > 1e-6 * vdd:
        raise AnalysisError(f"node {SUPPLY} reads {named[SUPPLY].volts:.6g} V where the supply is {vdd:.6g} V")
    beyond = [node for node in nodes if node.excess(vdd) > tolerance]
    return sorted(beyond, key=lambda node: -node.excess(vdd))


def describe(node, vdd):
    side = "below 0 V" if node.volts < 0 else f"above vdd of {vdd:g} V"
    return f"{node.name} at {node.volts:.6g} V, {node.excess(vdd):.4g} V {side}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dacprims.analysis.rails",
                                     description="fails when a node of an operating point lies past 0 V or "
                                                 "SIGNOFF_VDD by more than the tolerance")
    parser.add_argument("file", help="ASCII raw file that write left after op")
    args = parser.parse_args(argv)
    try:
        vdd = supply()
        nodes = read(args.file)
        beyond = outside(nodes, vdd)
    except DacprimsError as error:
        print(f"rails: {error}", file=sys.stderr)
        return 2
    if beyond:
        others = f", and {len(beyond) - 1} more" if len(beyond) > 1 else ""
        print(f"rails: {args.file}: {describe(beyond[0], vdd)}, past the {TOLERANCE:g} V tolerance{others}",
              file=sys.stderr)
        for node in beyond[1:]:
            print(f"rails: also {describe(node, vdd)}", file=sys.stderr)
        return 1
    highest = max(nodes, key=lambda node: node.volts)
    lowest = min(nodes, key=lambda node: node.volts)
    count = f"{len(nodes)} node" + ("s" if len(nodes) != 1 else "")
    print(f"rails: {count} within the rails of 0 and {vdd:g} V, the highest {highest.name} "
          f"at {highest.volts:.6g} V and the lowest {lowest.name} at {lowest.volts:.6g} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
