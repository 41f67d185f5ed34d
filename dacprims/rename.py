"""A drawn cell and its schematic under a second name.

signoff takes one extraction a cell, so feedforward_ota_rc, the same layout and netlist under
its own name, is extracted with wire resistance beside feedforward_ota, which keeps "c".
"""
import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from dacprims.errors import DacprimsError


def layout(source, old, new, target):
    source = Path(source)
    if not source.is_file():
        raise DacprimsError(f"{source}: no such layout")
    drawing = db.Layout()
    drawing.read(str(source))
    tops = drawing.top_cells()
    if len(tops) != 1 or tops[0].name != old:
        raise DacprimsError(f"{source}: the top cells are {sorted(top.name for top in tops)}, not {old} alone")
    if drawing.has_cell(new):
        raise DacprimsError(f"{source}: a cell is already named {new}")
    tops[0].name = new
    drawing.write(str(target))


def netlist(source, old, new, target):
    source = Path(source)
    if not source.is_file():
        raise DacprimsError(f"{source}: no such netlist")
    lines = source.read_text().splitlines()
    heads = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(old)}\s", line, re.I)]
    ends = [index for index, line in enumerate(lines) if re.fullmatch(rf"\.ends(\s+{re.escape(old)})?\s*", line, re.I)]
    if len(heads) != 1 or not ends or ends[-1] < heads[0]:
        raise DacprimsError(f"{source}: no single .subckt {old} with its .ends")
    if any(re.match(rf"\.subckt\s+{re.escape(new)}\s", line, re.I) for line in lines):
        raise DacprimsError(f"{source}: a subcircuit is already named {new}")
    lines[heads[0]] = re.sub(rf"^(\.subckt\s+){re.escape(old)}", rf"\g<1>{new}", lines[heads[0]], flags=re.I)
    end = [index for index in ends if index > heads[0]][0]
    lines[end] = f".ends {new}"
    Path(target).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dacprims.rename",
                                     description="copy a drawn cell's GDS or its netlist under a second name")
    parser.add_argument("what", choices=["layout", "netlist"])
    parser.add_argument("source")
    parser.add_argument("old", help="the cell's name")
    parser.add_argument("new", help="the second name")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        if args.what == "layout":
            layout(args.source, args.old, args.new, args.target)
        else:
            netlist(args.source, args.old, args.new, args.target)
    except (DacprimsError, RuntimeError) as error:
        print(f"rename: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
