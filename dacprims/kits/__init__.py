import hashlib
import importlib
import os
from pathlib import Path

from dacprims.errors import KitError

KITS = {"sky130": "dacprims.kits.sky130", "sg13g2": "dacprims.kits.sg13g2"}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds the process kits")
    path = Path(root)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={root} is not a folder")
    return path


def load(name):
    if name not in KITS:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit {name!r}; this library knows {known}")
    kit = importlib.import_module(KITS[name])
    root = pdk_root()
    if not (root / kit.PDK_FOLDER).is_dir():
        raise KitError(f"kit {name!r} is not installed: {root / kit.PDK_FOLDER} is missing")
    return kit


def identity(kit):
    """The kit's folder and a digest of its version files, which name the kit in the device cache."""
    folder = pdk_root().absolute() / kit.PDK_FOLDER
    digest = hashlib.sha256()
    for name in kit.VERSION_FILES:
        path = folder / name
        try:
            digest.update(path.read_bytes())
        except OSError as error:
            raise KitError(f"kit {kit.NAME} has no version file {path}") from error
    return [str(folder), digest.hexdigest()]
