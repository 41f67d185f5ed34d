import argparse
import os
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from dacprims import kits
from dacprims.blocks import feedforward_ota
from dacprims.devices import Batch
from dacprims.errors import DacprimsError
from dacprims.primitives import current_mirror, diff_pair, guard_ring
from dacprims.primitives.current_mirror import interleave
from dacprims.primitives.diff_pair import pattern
from dacprims.primitives.mim_pair import mim_pair
from dacprims.primitives.resistor_string import resistor_string, series
from dacprims.route import Drawing
from dacprims.schematic import check_devices, number, read_subckt, units


@dataclass
class Plan:
    """What a cell's primitive draws: one device at one size, and how many instances of each name prefix."""
    kind: str
    sizes: dict
    groups: dict
    draw: object


def _same(first, second, cell):
    if first[:2] != second[:2]:
        raise DacprimsError(f"{cell} takes one device at one size for all its units, not {first[:2]} and {second[:2]}")


def _diff_pair(kit, instances):
    kind, sizes, count = units(kit, instances, "XA")
    _same((kind, sizes), units(kit, instances, "XB"), "diff_pair")
    dummies = sum(row.count("D") for row in pattern(count))
    return Plan(kind, sizes, {"XA": count, "XB": count, "XD": dummies},
                lambda drawing, batch: diff_pair(drawing, batch, units=count, kind=kind, **sizes))


def _mirror(kit, instances):
    kind, sizes, reference = units(kit, instances, "XR")
    other = units(kit, instances, "XO")
    _same((kind, sizes), other, "current_mirror")
    output = other[2]
    if output % reference:
        raise DacprimsError(f"{output} output units are no whole multiple of {reference} reference units")
    # the primitive's row, with a dummy at each end
    row = "D" + interleave(reference, output) + "D"
    return Plan(kind, sizes, {"XR": reference, "XO": output, "XD": row.count("D")},
                lambda drawing, batch: current_mirror(drawing, batch, reference=reference,
                                                      ratio=output // reference, kind=kind, **sizes))


def _guard_ring(kit, instances):
    kind, sizes, count = units(kit, instances, "XA")
    _same((kind, sizes), units(kit, instances, "XB"), "guard_ring")
    dummies = sum(row.count("D") for row in pattern(count))

    def draw(drawing, batch):
        group = diff_pair(drawing, batch, units=count, kind=kind, body="vss", ring=False, **sizes)
        guard_ring(drawing, group)

    return Plan(kind, sizes, {"XA": count, "XB": count, "XD": dummies}, draw)


def _resistor_string(kit, instances):
    kind, sizes, count = units(kit, instances, "XR")
    # one dummy at each end of the row
    return Plan(kind, sizes, {"XR": count, "XD": 2},
                lambda drawing, batch: resistor_string(drawing, batch, sizes, series(count), kind=kind))


def _resistor_array(kit, instances):
    found = [units(kit, instances, prefix) for prefix in ("XA", "XB", "XC")]
    for other in found[1:]:
        _same(found[0], other, "resistor_array")
    groups = []
    for (_, _, count), name in zip(found, ("ra", "rb", "rc")):
        if count != 2:
            raise DacprimsError(f"resistor_array takes two parallel units for each resistor, not {count} for {name}")
        groups.append((f"{name}1", f"{name}2"))
    kind, sizes, _ = found[0]
    return Plan(kind, sizes, {"XA": 2, "XB": 2, "XC": 2, "XD": 2},
                lambda drawing, batch: resistor_string(drawing, batch, sizes, groups + groups[::-1], kind=kind))


def _mim_pair(kit, instances):
    _, sizes, count = units(kit, instances, "XC")
    if count % 2:
        raise DacprimsError(f"a mim_pair needs an even number of units, not {count}")
    return Plan("cap", sizes, {"XC": count},
                lambda drawing, batch: mim_pair(drawing, batch, sizes, units=count // 2))


def _mim_pair_series(kit, instances):
    _, sizes, count = units(kit, instances, "XC")
    if count != 4:
        raise DacprimsError(f"a series mim_pair has four units, not {count}")
    return Plan("cap", sizes, {"XC": 4},
                lambda drawing, batch: mim_pair(drawing, batch, sizes, units=2, series=True))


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
@dataclass
class BlockPlan:
    """A block's parts, each asking the generator for its own device."""
    parts: list
    draw: object


def _block(module):
    def plan(kit, instances, cell):
        chosen = module.plan(kit, cell, instances)
        return BlockPlan(chosen, lambda drawing, batch: module.draw(drawing, batch, chosen))
    return plan


BLOCKS = {"feedforward_ota": _block(feedforward_ota), "plain_pair": _block(feedforward_ota)}
CELLS = {"sky130": {**TEST_CELLS, **BLOCKS}, "sg13g2": {**TEST_CELLS, **BLOCKS}}

# instance parameters that repeat a device, which the primitives never do
MULTIPLIERS = ("m", "mult", "mf")


def _text(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def _shown(values):
    return " ".join(f"{name}={_text(value)}" for name, value in values.items())


def _same_value(given, option):
    try:
        return number(_text(given)) == number(str(option))
    except ValueError:
        return False


def check_instance(kit, cell, instance, kind, sizes, drawer):
    """The instance is one device as drawer draws it, with the kit's fixed options and no multiplier."""
    device = kit.DEVICES[kind]
    if instance.model != device["model"]:
        raise DacprimsError(f"{cell}: {instance.name} is {instance.model}, {drawer} draws {device['model']}")
    missing = [name for name in device["sizes"] if name not in instance.params]
    if missing:
        raise DacprimsError(f"{cell}: {instance.name} has no {' or '.join(missing)}")
    found = {name: round(instance.params[name], 4) for name in device["sizes"]}
    if found != sizes:
        raise DacprimsError(f"{cell}: {instance.name} has {_shown(found)}, {drawer} draws {_shown(sizes)}")
    for name, value in device["options"].items():
        if name in instance.params and not _same_value(instance.params[name], value):
            raise DacprimsError(
                f"{cell}: {instance.name} has {name}={_text(instance.params[name])}, {drawer} draws {name}={value}"
            )
    for name in MULTIPLIERS:
        if instance.params.get(name, 1) != 1:
            raise DacprimsError(
                f"{cell}: {instance.name} has {name}={_text(instance.params[name])}, "
                f"{drawer} draws one device for each instance"
            )


def check_plan(kit, cell, instances, plan):
    """Every instance of the schematic is one the primitive draws, and the primitive draws no other."""
    found = dict.fromkeys(plan.groups, 0)
    for instance in instances.values():
        prefix = next((p for p in plan.groups if instance.name.upper().startswith(p)), None)
        if prefix is None:
            drawn = ", ".join(f"{p}*" for p in plan.groups)
            raise DacprimsError(f"{cell}: {instance.name} is no unit or dummy of the primitive, which draws {drawn}")
        found[prefix] += 1
        check_instance(kit, cell, instance, plan.kind, plan.sizes, "the primitive")
    for prefix, count in plan.groups.items():
        if found[prefix] != count:
            noun = "instance" if found[prefix] == 1 else "instances"
            raise DacprimsError(f"{cell} has {found[prefix]} {noun} {prefix}*, the primitive draws {count}")


def check_block(kit, cell, instances, plan):
    """Every instance of the block's schematic is one its part draws, as check_plan asks of a test cell.

    The block's own plan has already given each instance to exactly one part.
    """
    for part in plan.parts:
        for name in part.claimed:
            check_instance(kit, cell, instances[name], part.kind, part.sizes, f"part {part.name}")


def sizes_of(kit, cell, netlists):
    """Instances of the cell's schematic, with W and L in um."""
    path = Path(netlists) / f"{cell}.spice"
    instances = read_subckt(path, cell)[1]
    check_devices(kit, instances, path)
    for instance in instances.values():
        for key in ("w", "l"):
            if key in instance.params:
                instance.params[key] = round(instance.params[key] * kit.NETLIST_SCALE, 4)
    return instances


def output_folder(out):
    """The output folder, made if missing, and a scratch folder inside it."""
    out = Path(out)
    if out.exists() and not out.is_dir():
        raise DacprimsError(f"the output folder {out} is a file")
    try:
        out.mkdir(parents=True, exist_ok=True)
        return out, tempfile.TemporaryDirectory(dir=out, prefix=".part-")
    except OSError as error:
        raise DacprimsError(f"cannot write the output folder {out}: {error.strerror}") from error


def build(kit_name, cells, out, netlists, batch=None):
    """Draw each cell into out/CELL.gds. Either every cell is written or none is."""
    kit = kits.load(kit_name)
    known = CELLS[kit_name]
    for cell in cells:
        if cell not in known:
            raise DacprimsError(f"no cell {cell} on {kit_name}")
    batch = batch or Batch(kit_name)
    plans = {}
    for cell in cells:
        instances = sizes_of(kit, cell, netlists)
        if cell in BLOCKS:
            plans[cell] = BLOCKS[cell](kit, instances, cell)
            check_block(kit, cell, instances, plans[cell])
            for part in plans[cell].parts:
                batch.ask(part.kind, **part.sizes)
            continue
        plans[cell] = known[cell](kit, instances)
        batch.ask(plans[cell].kind, **plans[cell].sizes)
        check_plan(kit, cell, instances, plans[cell])
    out, scratch = output_folder(out)

    with scratch:
        # every device of the cells in one generator run
        start = time.monotonic()
        batch.generate()
        generated = time.monotonic()

        written = []
        for cell in cells:
            layout = db.Layout()
            layout.dbu = 0.001
            top = layout.create_cell(cell)
            plans[cell].draw(Drawing(layout, top, kit), batch)
            path = Path(scratch.name) / f"{cell}.gds"
            layout.write(str(path))
            written.append(path)
        for path in written:
            os.replace(path, out / path.name)
    drawn = time.monotonic()
    return batch, generated - start, drawn - generated


def parser():
    cells = "\n".join(f"  {kit}: {' '.join(known)}" for kit, known in CELLS.items())
    result = argparse.ArgumentParser(
        prog="python -m dacprims.build",
        description=f"Draw the layout of test cells and of blocks ({', '.join(BLOCKS)}) from their schematic\n"
                    "netlists, one GDS file a cell.\n"
                    "Either every cell is written or none is.",
        epilog=f"cells of each kit:\n{cells}",
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    result.add_argument("--kit", required=True, help=f"process kit under PDK_ROOT ({' or '.join(CELLS)})")
    result.add_argument("--out", required=True, metavar="FOLDER",
                        help="folder for CELL.gds, made if missing")
    result.add_argument("--netlists", required=True, metavar="FOLDER",
                        help="folder holding CELL.spice, the netlist of each cell's schematic")
    result.add_argument("cells", nargs="*", metavar="CELL", help="cells to draw (default: every cell of the kit)")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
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
