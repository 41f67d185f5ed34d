import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VENV = ROOT / ".venv"
AGAIN = "DACPRIMS_STUDY_VENV"


def start(pdk=True):
    """Runs the calling study again under the project's .venv unless it runs there, and returns PDK_ROOT.

    Only the standard library may be imported before this call, because the study may have
    started under any python3.
    """
    if not (VENV / "ready").is_file():
        sys.exit(f"{VENV} is not built, run make .venv/ready")
    if Path(sys.prefix).resolve() != VENV.resolve():
        if os.environ.get(AGAIN):
            sys.exit(f"{VENV}/bin/python does not run in {VENV}, run make .venv/ready again")
        python = str(VENV / "bin/python")
        os.environ[AGAIN] = "1"
        try:
            os.execv(python, [python, os.path.abspath(sys.argv[0]), *sys.argv[1:]])
        except OSError as error:
            sys.exit(f"cannot run {python}: {error.strerror}, run make .venv/ready")
    os.environ.pop(AGAIN, None)
    if not pdk:
        return None
    folder = os.environ.get("PDK_ROOT")
    if not folder:
        sys.exit("PDK_ROOT is not set, it must name the folder that holds sky130A and ihp-sg13g2")
    if not Path(folder).is_dir():
        sys.exit(f"PDK_ROOT names no folder: {folder}")
    return Path(folder)
