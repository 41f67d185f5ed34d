from pathlib import Path

import pytest

from dacprims import DacprimsError
from dacprims.schematic import read_subckt

CASES = Path(__file__).resolve().parent / "cases"


def test_missing_netlist(tmp_path):
    with pytest.raises(DacprimsError, match="missing"):
        read_subckt(tmp_path / "diff_pair.spice", "diff_pair")


def test_missing_subckt():
    with pytest.raises(DacprimsError, match="no subcircuit diff_pair"):
        read_subckt(CASES / "mirror_unplaceable.spice", "diff_pair")


def test_garbled_width():
    with pytest.raises(DacprimsError, match="unreadable w"):
        read_subckt(CASES / "garbled_width.spice", "diff_pair")


def test_reads_sizes():
    ports, instances = read_subckt(CASES / "diff_pair_three.spice", "diff_pair")
    assert ports == ["da", "db", "ga", "gb", "s", "b"]
    assert sorted(instances) == ["XA1", "XA2", "XA3", "XB1", "XB2", "XB3"]
    assert instances["XA1"].params["w"] == 2.6
    assert instances["XA1"].params["l"] == 2.0
    assert instances["XA1"].model == "sky130_fd_pr__nfet_01v8"
