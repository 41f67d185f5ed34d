"""Parts of a block: groups of schematic instances, each drawn by one primitive.

A part names its instances by prefix and takes every net, size and count from the
schematic, so a changed schematic gives a changed layout and nothing here repeats it.
"""
import math
from dataclasses import dataclass, field

from dacprims.errors import DacprimsError
from dacprims.primitives.current_mirror import device_row, mirror_bank
from dacprims.primitives.diff_pair import diff_pair
from dacprims.primitives.mim_pair import mim_unit
from dacprims.primitives.resistor_string import resistor_string
from dacprims.schematic import number, units

# the build holds these to one value on every instance, as it does each device's fixed options
MULTIPLIERS = ("m", "mult", "mf")


@dataclass
class Part:
    """One primitive's worth of a block.

    shape is "pair" (prefixes: side A, side B), "bank" (units on one gate, grouped by drain and
    source), "row" (units in the order of the prefixes), "string" (resistor units, alternating
    in the order of the prefixes) or "cap" (one MiM unit).
    """
    name: str
    shape: str
    prefixes: tuple
    claimed: list = field(default_factory=list)
    kind: str = ""
    sizes: dict = field(default_factory=dict)
    draw: object = None


def _chosen(instances, prefix):
    return [i for name, i in sorted(instances.items()) if name.upper().startswith(prefix.upper())]


def _single(values, what, part):
    found = set(values)
    if len(found) != 1:
        raise DacprimsError(f"part {part} takes one {what}, the schematic gives {sorted(found)}")
    return found.pop()


def _every(part, chosen):
    """The part's instances present in the schematic, in the order of its prefixes."""
    return [i for p in part.prefixes if p in chosen for i in chosen[p]]


def _value(given):
    if isinstance(given, float):
        return given
    try:
        return number(given)
    except ValueError:
        return given


def _alike(first, second):
    if isinstance(first, float) and isinstance(second, float):
        return math.isclose(first, second, rel_tol=1e-9)
    return first == second


def _shown(instance, names):
    words = []
    for name in names:
        if name not in instance.params:
            words.append(f"no {name}")
            continue
        value = _value(instance.params[name])
        words.append(f"{name}={value:.10g}" if isinstance(value, float) else f"{name}={value}")
    return " ".join(words)


def _compare(kit, cell, first, second):
    if first.model != second.model:
        raise DacprimsError(
            f"{cell}: the matched halves {first.name} and {second.name} differ, "
            f"{first.name} is {first.model} and {second.name} is {second.model}"
        )
    devices = {device["model"]: device for device in kit.DEVICES.values()}
    pinned = set(devices.get(first.model, {}).get("options", {})) | set(MULTIPLIERS)
    names = list(first.params) + [name for name in second.params if name not in first.params]
    differing = [
        name for name in names
        if name not in pinned and (
            name not in first.params or name not in second.params
            or not _alike(_value(first.params[name]), _value(second.params[name]))
        )
    ]
    if differing:
        raise DacprimsError(
            f"{cell}: the matched halves {first.name} and {second.name} differ, "
            f"{first.name} has {_shown(first, differing)} and {second.name} has {_shown(second, differing)}"
        )


def matched_halves(kit, cell, instances):
    """Refuse a matched pair whose halves differ; return the pairs compared, side A first.

    Two instances are the halves of a pair when their names differ only by A against B in
    one place (XC2A and XC2B, XM3A1 and XM3B1, XRA1 and XRB1), whichever parts draw them.
    The halves must be the same model with equal values of every parameter on the card.
    The kit's fixed options and the multipliers are left to the build's check of each
    instance, which refuses any value but the one the part draws.

    A name holding an A or B whose other half is not in the schematic is refused, because
    in these schematics the two letters mark only the sides of a pair, so a lone half is a
    side left out or given one unit more. A pair that a cell leaves out altogether (plain_pair
    has no C*c, error pairs or replica) has no half to compare.
    """
    named = {name.upper(): instance for name, instance in instances.items()}
    swapped = {"A": "B", "B": "A", "a": "b", "b": "a"}
    compared = []
    for upper, instance in sorted(named.items()):
        name = instance.name
        others = [name[:index] + swapped[letter] + name[index + 1:]
                  for index, letter in enumerate(name) if letter in swapped]
        found = [other.upper() for other in others if other.upper() in named]
        if others and not found:
            raise DacprimsError(
                f"{cell}: {name} is named as one half of a matched pair, "
                f"but the schematic has no {' or '.join(others)}"
            )
        for other in found:
            # the names differ in one letter only, so side A sorts first
            if upper < other:
                _compare(kit, cell, instance, named[other])
                compared.append((name, named[other].name))
    return compared


def prepare(kit, part, instances, pairs=()):
    """Fill in the part's instances, kind, sizes and drawing, or return None when none is drawn.

    A part whose instances are all absent is left out (plain_pair has no error pairs); one
    that is partly present is drawn as found.
    """
    found = {prefix: _chosen(instances, prefix) for prefix in part.prefixes}
    present = [p for p in part.prefixes if found[p]]
    if not present:
        return None
    if part.shape == "pair" and len(present) != 2:
        raise DacprimsError(f"part {part.name} needs both sides {part.prefixes} in the schematic")
    kinds = []
    for prefix in present:
        kind, sizes, _ = units(kit, instances, prefix)
        kinds.append((kind, tuple(sorted(sizes.items()))))
    kind, sizes = _single(kinds, "device at one size", part.name)
    part.kind, part.sizes = kind, dict(sizes)
    part.claimed = [i.name for p in present for i in found[p]]
    chosen = {p: found[p] for p in present}
    part.draw = _DRAWERS[part.shape](part, chosen, pairs)
    return part


def _pair(part, chosen, pairs):
    side_a, side_b = (chosen[p] for p in part.prefixes)
    if len(side_a) != len(side_b):
        raise DacprimsError(f"part {part.name} has {len(side_a)} and {len(side_b)} units a side")
    da, ga, sa, body = _single([tuple(i.nets) for i in side_a], "set of nets on side A", part.name)
    db_, gb, sb, body_b = _single([tuple(i.nets) for i in side_b], "set of nets on side B", part.name)
    if sa != sb or body != body_b:
        raise DacprimsError(f"part {part.name} is no pair: its sides meet at {sa} and {sb}")
    count = len(side_a)

    def draw(drawing, batch):
        return diff_pair(drawing, batch, units=count, kind=part.kind, body=body,
                         nets=(da, db_, ga, gb, sa), **part.sizes)
    return draw


def _bank(part, chosen, pairs):
    every = _every(part, chosen)
    gate = _single([i.nets[1] for i in every], "gate net", part.name)
    body = _single([i.nets[3] for i in every], "body net", part.name)
    groups = {}
    for instance in every:
        drain, _, source, _ = instance.nets
        groups[(drain, source)] = groups.get((drain, source), 0) + 1
    # the diode first, then the outputs in schematic order
    outputs = sorted(((d, s, n) for (d, s), n in groups.items()), key=lambda g: g[0] != gate)

    def draw(drawing, batch):
        return mirror_bank(drawing, batch, gate=gate, outputs=outputs, kind=part.kind, body=body, pairs=pairs,
                           **part.sizes)
    return draw


def _row(part, chosen, pairs):
    every = _every(part, chosen)
    body = _single([i.nets[3] for i in every], "body net", part.name)
    row = [(i.nets[1], i.nets[2], i.nets[0]) for i in every]

    def draw(drawing, batch):
        return device_row(drawing, batch, units=row, kind=part.kind, body=body, pairs=pairs, **part.sizes)
    return draw


def _string(part, chosen, pairs):
    every = _every(part, chosen)
    body = _single([i.nets[2] for i in every], "body net", part.name)
    row = []
    for index, instance in enumerate(every):
        first, second = instance.nets[:2]
        row.append((first, second) if index % 2 == 0 else (second, first))

    def draw(drawing, batch):
        return resistor_string(drawing, batch, part.sizes, row, body=body, kind=part.kind)
    return draw


def _cap(part, chosen, pairs):
    every = _every(part, chosen)
    if len(every) != 1:
        raise DacprimsError(f"part {part.name} draws one MiM unit, the schematic gives {len(every)}")
    # the top plate is the first terminal
    top, bottom = every[0].nets[:2]

    def draw(drawing, batch):
        return mim_unit(drawing, batch, part.sizes, top_net=top, bottom_net=bottom,
                        strap_metal=drawing.kit.BLOCK["strap"])
    return draw


_DRAWERS = {"pair": _pair, "bank": _bank, "row": _row, "string": _string, "cap": _cap}
