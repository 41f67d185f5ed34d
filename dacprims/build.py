import argparse
import os
import sys
import tempfile
import time
from pathlib import Path

import klayout.db as db

from dacprims import kits
from dacprims.devices import Batch
from dacprims.errors import DacprimsError
from dacprims.primitives import current_mirror, diff_pair, guard_ring
from dacprims.primitives.mim_pair import mim_pair
from dacprims.primitives.resistor_string import resistor_string, series
from dacprims.route import Drawing
from dacprims.schematic import read_subckt, units


def _same(first, second, cell):
    if first[:2] != second[:2]:
        raise DacprimsError(f"{cell} takes one device at one size for all its units, not {first[:2]} and {second[:2]}")


def _diff_pair(drawing, batch, instances):
    kind, sizes, count = units(drawing.kit, instances, "XA")
    _same((kind, sizes), units(drawing.kit, instances, "XB"), "diff_pair")
    diff_pair(drawing, batch, units=count, kind=kind, **sizes)


def _mirror(drawing, batch, instances):
    kind, sizes, reference = units(drawing.kit, instances, "XR")
    other = units(drawing.kit, instances, "XO")
    _same((kind, sizes), other, "current_mirror")
    output = other[2]
    if output % reference:
        raise DacprimsError(f"{output} output units are no whole multiple of {reference} reference units")
    current_mirror(drawing, batch, reference=reference, ratio=output // reference, kind=kind, **sizes)


def _guard_ring(drawing, batch, instances):
    kind, sizes, count = units(drawing.kit, instances, "XA")
    _same((kind, sizes), units(drawing.kit, instances, "XB"), "guard_ring")
    group = diff_pair(drawing, batch, units=count, kind=kind, body="vss", ring=False, **sizes)
    guard_ring(drawing, group)


def _resistor_string(drawing, batch, instances):
    kind, sizes, count = units(drawing.kit, instances, "XR")
    resistor_string(drawing, batch, sizes, series(count), kind=kind)


def _resistor_array(drawing, batch, instances):
    found = [units(drawing.kit, instances, prefix) for prefix in ("XA", "XB", "XC")]
    for other in found[1:]:
        _same(found[0], other, "resistor_array")
    groups = []
    for (_, _, count), name in zip(found, ("ra", "rb", "rc")):
        if count != 2:
            raise DacprimsError(f"resistor_array takes two parallel units for each resistor, not {count} for {name}")
        groups.append((f"{name}1", f"{name}2"))
    kind, sizes, _ = found[0]
    resistor_string(drawing, batch, sizes, groups + groups[::-1], kind=kind)


def _mim_pair(drawing, batch, instances):
    _, sizes, count = units(drawing.kit, instances, "XC")
    if count % 2:
        raise DacprimsError(f"a mim_pair needs an even number of units, not {count}")
    mim_pair(drawing, batch, sizes, units=count // 2)


def _mim_pair_series(drawing, batch, instances):
    _, sizes, count = units(drawing.kit, instances, "XC")
    if count != 4:
        raise DacprimsError(f"a series mim_pair has four units, not {count}")
    mim_pair(drawing, batch, sizes, units=2, series=True)


TEST_CELLS = {
    "diff_pair": _diff_pair,
    "current_mirror_n": _mirror,
    "current_mirror_p": _mirror,
    "guard_ring": _guard_ring,
    "resistor_string": _resistor_string,
    "resistor_array": _resistor_array,
    "mim_pair": _mim_pair,
    "mim_pair_series": _mim_pair_series,
}
CELLS = {"sky130": TEST_CELLS, "sg13g2": TEST_CELLS}


def sizes_of(kit, cell, netlists):
    """Instances of the cell's schematic, with W and L in um."""
    instances = read_subckt(Path(netlists) / f"{cell}.spice", cell)[1]
    for instance in instances.values():
        for key in ("w", "l"):
            if key in instance.params:
                instance.params[key] = round(instance.params[key] * kit.NETLIST_SCALE, 4)
    return instances


def build(kit_name, cells, out, netlists, batch=None):
    """Draw each cell into out/CELL.gds. Either every cell is written or none is."""
    kit = kits.load(kit_name)
    known = CELLS[kit_name]
    for cell in cells:
        if cell not in known:
            raise DacprimsError(f"no cell {cell} on {kit_name}")
    batch = batch or Batch(kit_name)
    instances = {cell: sizes_of(kit, cell, netlists) for cell in cells}

    # every device the schematics name, in one generator run
    start = time.monotonic()
    kinds = {device["model"]: kind for kind, device in kit.DEVICES.items()}
    for cell in cells:
        for instance in instances[cell].values():
            if instance.model in kinds:
                kind = kinds[instance.model]
                sizes = kit.DEVICES[kind]["sizes"]
                missing = [key for key in sizes if key not in instance.params]
                if missing:
                    raise DacprimsError(f"{cell}: {instance.name} has no {' or '.join(missing)}")
                batch.ask(kind, **{key: instance.params[key] for key in sizes})
    batch.generate()
    generated = time.monotonic()

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out, prefix=".part-") as scratch:
        written = []
        for cell in cells:
            layout = db.Layout()
            layout.dbu = 0.001
            top = layout.create_cell(cell)
            known[cell](Drawing(layout, top, kit), batch, instances[cell])
            path = Path(scratch) / f"{cell}.gds"
            layout.write(str(path))
            written.append(path)
        for path in written:
            os.replace(path, out / path.name)
    drawn = time.monotonic()
    return batch, generated - start, drawn - generated


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dacprims.build")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--netlists", required=True)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        cells = args.cells or list(CELLS.get(args.kit, {}))
        batch, generation, drawing = build(args.kit, cells, args.out, args.netlists)
    except DacprimsError as error:
        print(f"dacprims: {error}", file=sys.stderr)
        return 1
    print(f"devices: {len(batch.requests)} asked, {batch.hits} cached, "
          f"{batch.processes} generator run(s), {generation:.1f} s")
    print(f"layout: {len(cells)} cell(s) drawn in {drawing:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
