import math
import re
from dataclasses import dataclass
from pathlib import Path

from dacprims.errors import DacprimsError


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict


TOKEN = re.compile(r"""[^\s=]+='[^']*'|[^\s=]+="[^"]*"|\S+""")

# sizes, finger and gate counts and multipliers, each a finite positive number
COUNTS = ("w", "l", "nf", "ng", "m", "mult", "mf")


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    text = text.strip().lower().strip("'\"{}")
    for suffix in sorted(scale, key=len, reverse=True):
        if text.endswith(suffix):
            try:
                return float(text[: -len(suffix)]) * scale[suffix]
            except ValueError:
                break
    return float(text)


def _instance(where, words):
    """The instance of one X card, its words split; where is the file and line for messages."""
    positional = [w for w in words[1:] if "=" not in w]
    if len(positional) < 2:
        raise DacprimsError(f"{where}: {words[0]} has too few fields for a device line")
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
    for key in COUNTS:
        if key in params:
            given = params[key]
            try:
                params[key] = number(given)
            except ValueError as error:
                raise DacprimsError(f"{where}: unreadable {key}={given!r} on {words[0]}") from error
            if not math.isfinite(params[key]) or params[key] <= 0:
                raise DacprimsError(
                    f"{where}: {words[0]} has {key}={given}, which is not a finite positive number"
                )
    return Instance(words[0], positional[:-1], positional[-1], params)


def read_subckt(path, cell):
    """Ports and X instances of one subcircuit in a SPICE netlist."""
    path = Path(path)
    if not path.exists():
        raise DacprimsError(f"netlist {path} is missing; build it from the schematic first")
    try:
        text = path.read_bytes().decode()
    except UnicodeDecodeError as error:
        raise DacprimsError(f"{path} is not a text netlist: byte {error.start} is no UTF-8") from error
    except OSError as error:
        raise DacprimsError(f"cannot read netlist {path}: {error.strerror}") from error
    if "\0" in text:
        raise DacprimsError(f"{path} is not a text netlist: it holds a NUL byte")
    # a continuation line (+) joins the last card before it, past comments and blank lines,
    # as in SPICE, and the card keeps the number of its first line for messages
    cards = []
    for line_number, raw in enumerate(text.split("\n"), 1):
        if raw.startswith("+") and cards:
            cards[-1][1] += " " + raw[1:]
        elif raw.strip() and not raw.split()[0].startswith("*"):
            cards.append([line_number, raw])
    ports = None
    instances = {}
    opened = None
    for line_number, card in cards:
        words = TOKEN.findall(card)
        head = words[0].lower()
        if opened is None:
            if head == ".subckt" and len(words) > 1 and words[1] == cell:
                opened = line_number
                ports = [w for w in words[2:] if "=" not in w]
            continue
        if head == ".ends":
            break
        # xschem writes only X instances, comments and .ends here
        if not head.startswith("x"):
            raise DacprimsError(
                f"{path}:{line_number}: subcircuit {cell} holds the card {words[0]!r}, "
                f"but the netlister writes there only X instances, comments and .ends"
            )
        if words[0] in instances:
            raise DacprimsError(f"{path}:{line_number}: {words[0]} is named twice in subcircuit {cell}")
        instances[words[0]] = _instance(f"{path}:{line_number}", words)
    else:
        if opened is not None:
            last = text.rstrip("\n").count("\n") + 1
            raise DacprimsError(
                f"{path}:{last}: the file ends inside subcircuit {cell}, opened on line {opened}, "
                f"with no .ends, so it is cut short"
            )
    if ports is None:
        raise DacprimsError(f"{path} has no subcircuit {cell}")
    return ports, instances


def check_devices(kit, instances, path):
    """Every instance is a device of the kit, with one net for each of its terminals."""
    devices = {device["model"]: device for device in kit.DEVICES.values()}
    for instance in instances.values():
        device = devices.get(instance.model)
        if device is None:
            raise DacprimsError(
                f"{path}: {instance.name} ends in {instance.model!r}, which is no device model of {kit.NAME}, "
                f"so its line is cut short or names a foreign device"
            )
        if len(instance.nets) != device["pins"]:
            raise DacprimsError(
                f"{path}: {instance.name} has {len(instance.nets)} nets, but {instance.model} takes {device['pins']}"
            )


def units(kit, instances, prefix):
    """Kind, sizes and count of the kit devices whose instance names start with prefix.

    Every one of them must be the same device at the same size.
    """
    chosen = [i for name, i in instances.items() if name.upper().startswith(prefix.upper())]
    if not chosen:
        raise DacprimsError(f"no instance named {prefix}* in the schematic")
    kinds = {device["model"]: kind for kind, device in kit.DEVICES.items()}
    models = {i.model for i in chosen}
    if len(models) != 1 or not models <= set(kinds):
        raise DacprimsError(f"instances {prefix}* are not all one device of the kit: {sorted(models)}")
    kind = kinds[models.pop()]
    names = kit.DEVICES[kind]["sizes"]
    for instance in chosen:
        missing = [name for name in names if name not in instance.params]
        if missing:
            raise DacprimsError(f"{instance.name} has no {' or '.join(missing)} in the schematic")
    found = {tuple(round(i.params[name], 4) for name in names) for i in chosen}
    if len(found) != 1:
        raise DacprimsError(f"instances {prefix}* differ in size: {sorted(found)}")
    return kind, dict(zip(names, found.pop())), len(chosen)
