from pathlib import Path

import pytest

from dacprims import DacprimsError, kits
from dacprims.schematic import read_subckt, units

CASES = Path(__file__).resolve().parent / "cases"


def test_missing_netlist(tmp_path):
    with pytest.raises(DacprimsError, match="missing"):
        read_subckt(tmp_path / "diff_pair.spice", "diff_pair")


def test_missing_subckt():
    with pytest.raises(DacprimsError, match="no subcircuit diff_pair"):
        read_subckt(CASES / "mirror_unplaceable.spice", "diff_pair")


def test_garbled_width():
    with pytest.raises(DacprimsError, match=r"garbled_width.spice:\d+: unreadable w"):
        read_subckt(CASES / "garbled_width.spice", "diff_pair")


def test_instance_named_twice():
    path = CASES / "schematic" / "named_twice.spice"
    with pytest.raises(DacprimsError) as caught:
        read_subckt(path, "diff_pair")
    assert str(caught.value) == f"{path}:4: XA1 is named twice in subcircuit diff_pair"


def test_reads_sizes():
    ports, instances = read_subckt(CASES / "diff_pair_three.spice", "diff_pair")
    assert ports == ["da", "db", "ga", "gb", "s", "b"]
    assert sorted(instances) == ["XA1", "XA2", "XA3", "XB1", "XB2", "XB3"]
    assert instances["XA1"].params["w"] == 2.6
    assert instances["XA1"].params["l"] == 2.0
    assert instances["XA1"].model == "sky130_fd_pr__nfet_01v8"


@pytest.mark.parametrize("case, shown", [
    ("nan_width.spice", "w=nan"),
    ("inf_width.spice", "w=inf"),
    ("zero_width.spice", "w=0"),
    ("negative_length.spice", "l=-2"),
    ("nan_fingers.spice", "nf=nan"),
    ("zero_multiplier.spice", "m=0"),
    ("sg13g2_nan_width.spice", "w=nanu"),
])
def test_size_not_finite_positive(case, shown):
    path = CASES / "schematic" / case
    with pytest.raises(DacprimsError) as caught:
        read_subckt(path, "diff_pair")
    assert str(caught.value) == f"{path}:3: XA1 has {shown}, which is not a finite positive number"


def test_binary_netlist():
    path = CASES / "schematic" / "binary.spice"
    with pytest.raises(DacprimsError) as caught:
        read_subckt(path, "diff_pair")
    assert str(caught.value).startswith(f"{path} is not a text netlist")


def test_nul_byte_in_netlist():
    path = CASES / "schematic" / "nul_byte.spice"
    with pytest.raises(DacprimsError) as caught:
        read_subckt(path, "diff_pair")
    assert str(caught.value) == f"{path} is not a text netlist: it holds a NUL byte"


def test_netlist_is_a_folder(tmp_path):
    with pytest.raises(DacprimsError, match=f"cannot read netlist {tmp_path}: Is a directory"):
        read_subckt(tmp_path, "diff_pair")


def test_line_without_nets_or_model():
    path = CASES / "schematic" / "model_only.spice"
    with pytest.raises(DacprimsError) as caught:
        read_subckt(path, "diff_pair")
    assert str(caught.value) == f"{path}:3: XA1 has too few fields for a device line"


def sky130_units(case, prefix):
    _, instances = read_subckt(CASES / case, "diff_pair")
    return units(kits.load("sky130"), instances, prefix)


def test_units_of_absent_prefix():
    with pytest.raises(DacprimsError, match=r"no instance named XZ\* in the schematic"):
        sky130_units("diff_pair_three.spice", "XZ")


def test_units_of_two_models():
    with pytest.raises(DacprimsError) as caught:
        sky130_units("schematic/mixed_models.spice", "XA")
    assert str(caught.value) == (
        "instances XA* are not all one device of the kit: "
        "['sky130_fd_pr__nfet_01v8', 'sky130_fd_pr__pfet_01v8']"
    )


def test_units_without_width():
    with pytest.raises(DacprimsError, match="XA1 has no w in the schematic"):
        sky130_units("missing_width.spice", "XA")


def test_units_of_two_sizes():
    with pytest.raises(DacprimsError, match=r"instances XA\* differ in size: \[\(2.6, 2.0\), \(3.0, 2.0\)\]"):
        sky130_units("schematic/unequal_units.spice", "XA")


def test_units_of_one_size():
    assert sky130_units("diff_pair_three.spice", "XB") == ("nmos", {"w": 2.6, "l": 2.0}, 3)


# feedforward_ota netlists of the sky130 schematic with one line edited, and a diff_pair
# netlist with a .param card inside its subcircuit
@pytest.mark.parametrize("case, subckt, line, card", [
    ("blocks/feedforward_ota_garbled.spice", "feedforward_ota", 75, "tail"),
    ("blocks/feedforward_ota_m_card.spice", "feedforward_ota", 71, "MN1"),
    ("blocks/feedforward_ota_c_card.spice", "feedforward_ota", 232, "C2A"),
    ("blocks/feedforward_ota_r_card.spice", "feedforward_ota", 26, "RK1"),
    ("schematic/dot_card.spice", "diff_pair", 4, ".param"),
])
def test_card_the_netlister_never_writes(case, subckt, line, card):
    path = CASES / case
    with pytest.raises(DacprimsError) as caught:
        read_subckt(path, subckt)
    assert str(caught.value) == (
        f"{path}:{line}: subcircuit {subckt} holds the card {card!r}, "
        f"but the netlister writes there only X instances, comments and .ends"
    )


def test_file_cut_before_ends():
    path = CASES / "blocks" / "feedforward_ota_cut.spice"
    with pytest.raises(DacprimsError) as caught:
        read_subckt(path, "feedforward_ota")
    assert str(caught.value) == (
        f"{path}:231: the file ends inside subcircuit feedforward_ota, opened on line 2, "
        f"with no .ends, so it is cut short"
    )


def test_comments_and_continuation_inside_subckt():
    ports, instances = read_subckt(CASES / "schematic" / "comments_inside.spice", "diff_pair")
    assert ports == ["da", "db", "ga", "gb", "s", "b"]
    assert sorted(instances) == ["XA1", "XB1"]
    assert instances["XA1"].nets == ["da", "ga", "s", "b"]
    assert instances["XA1"].model == "sky130_fd_pr__nfet_01v8"


def test_other_subckt_is_not_read():
    _, instances = read_subckt(CASES / "schematic" / "other_subckt.spice", "diff_pair")
    assert sorted(instances) == ["XA1", "XB1"]
