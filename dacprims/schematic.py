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


def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    text = text.strip().lower().strip("'\"{}")
    for suffix in sorted(scale, key=len, reverse=True):
        if text.endswith(suffix):
            try:
                return float(text[: -len(suffix)]) * scale[suffix]
            except ValueError:
                break
    return float(text)


def read_subckt(path, cell):
    """Ports and X instances of one subcircuit in a SPICE netlist."""
    path = Path(path)
    if not path.exists():
        raise DacprimsError(f"netlist {path} is missing; build it from the schematic first")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports = None
    instances = {}
    inside = False
    for line in lines:
        words = TOKEN.findall(line)
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            ports = [w for w in words[2:] if "=" not in w]
            continue
        if head == ".ends" and inside:
            break
        if inside and head.startswith("x"):
            positional = [w for w in words[1:] if "=" not in w]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    params[key.lower()] = value
            for key in ("w", "l", "nf", "m"):
                if key in params:
                    try:
                        params[key] = _number(params[key])
                    except ValueError as error:
                        raise DacprimsError(f"{path}: unreadable {key}={params[key]!r} on {words[0]}") from error
            instances[words[0]] = Instance(words[0], positional[:-1], positional[-1], params)
    if ports is None:
        raise DacprimsError(f"{path} has no subcircuit {cell}")
    return ports, instances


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
