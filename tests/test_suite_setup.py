import os
import subprocess
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent


@pytest.mark.parametrize("root, message", [
    (None, "PDK_ROOT is not set; it must name the folder that holds the process kits"),
    ("empty", "kit 'sky130' is not installed"),
])
def test_suite_stops_without_kits(root, message, tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    if root:
        environment["PDK_ROOT"] = str(tmp_path)
    run = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(TESTS / "test_schematic.py")],
        cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=300,
    )
    output = run.stdout + run.stderr
    assert run.returncode != 0
    assert message in output
    assert "CalledProcessError" not in output
    assert " passed" not in output and " error" not in output
