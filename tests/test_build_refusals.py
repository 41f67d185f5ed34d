from pathlib import Path

import pytest

from dacprims import DacprimsError, DeviceError, kits
from dacprims import build as building
from dacprims.build import BLOCKS, CELLS, build, main
from dacprims.devices import Batch


def written(out):
    return sorted(out.rglob("*.gds"))


def refused(kit, cell, case, case_netlists, tmp_path):
    """The message of a build refused before any device generator ran, with nothing written."""
    out = tmp_path / "gds"
    batch = Batch(kit)
    with pytest.raises(DacprimsError) as caught:
        build(kit, [cell], out, case_netlists(cell, case), batch=batch)
    assert batch.processes == 0
    assert not written(out)
    return str(caught.value)


# each schematic differs in one instance from what the primitive draws
@pytest.mark.parametrize("kit", ["sky130"], indirect=True)
@pytest.mark.parametrize("cell, case, words", [
    ("diff_pair", "cells/diff_pair_b_short.spice", ["diff_pair", "3 instances XB*", "the primitive draws 4"]),
    ("diff_pair", "cells/diff_pair_nf3.spice", ["diff_pair", "XA2 has nf=3", "the primitive draws nf=1"]),
    ("diff_pair", "cells/diff_pair_m2.spice", ["diff_pair", "XB1 has m=2", "one device for each instance"]),
    ("diff_pair", "cells/diff_pair_no_dummy.spice", ["diff_pair", "15 instances XD*", "the primitive draws 16"]),
    ("diff_pair", "cells/diff_pair_wide_dummy.spice",
     ["diff_pair", "XD3 has w=3 l=2", "the primitive draws w=2.6 l=2"]),
    ("diff_pair", "cells/diff_pair_stray.spice", ["diff_pair", "XE1 is no unit or dummy", "XA*, XB*, XD*"]),
    ("diff_pair", "cells/diff_pair_pmos_dummy.spice",
     ["diff_pair: XD5 is sky130_fd_pr__pfet_01v8, the primitive draws sky130_fd_pr__nfet_01v8"]),
    ("diff_pair", "cells/diff_pair_dummy_no_width.spice", ["diff_pair: XD7 has no w"]),
    ("current_mirror_n", "cells/current_mirror_n_mult2.spice", ["current_mirror_n", "XO3 has mult=2"]),
    ("current_mirror_p", "cells/current_mirror_p_no_dummy.spice", ["current_mirror_p", "1 instance XD*", "draws 2"]),
    ("resistor_string", "cells/resistor_string_long_dummy.spice", ["resistor_string", "XD1 has l=8.2", "draws l=4.1"]),
    ("mim_pair", "cells/mim_pair_mf2.spice", ["mim_pair", "XC2 has mf=2"]),
    ("mim_pair", "cells/mim_pair_dummy.spice", ["mim_pair", "XD1 is no unit or dummy", "XC*"]),
])
def test_sky130_schematic_unlike_primitive(cell, case, words, tmp_path, case_netlists):
    message = refused("sky130", cell, case, case_netlists, tmp_path)
    for word in words:
        assert word in message


@pytest.mark.parametrize("kit", ["sg13g2"], indirect=True)
@pytest.mark.parametrize("cell, case, words", [
    ("diff_pair", "cells/sg13g2_diff_pair_ng2.spice", ["diff_pair", "XB2 has ng=2", "the primitive draws ng=1"]),
    ("current_mirror_n", "cells/sg13g2_current_mirror_n_m2.spice", ["current_mirror_n", "XR1 has m=2"]),
    ("resistor_array", "cells/sg13g2_resistor_array_bends.spice", ["resistor_array", "XC2 has b=1", "draws b=0"]),
])
def test_sg13g2_schematic_unlike_primitive(cell, case, words, tmp_path, case_netlists):
    message = refused("sg13g2", cell, case, case_netlists, tmp_path)
    for word in words:
        assert word in message


# netlists of the blocks' schematics with one instance line edited, or cut short
@pytest.mark.parametrize("kit", ["sky130"], indirect=True)
@pytest.mark.parametrize("cell, case, words", [
    ("feedforward_ota", "blocks/feedforward_ota_m2.spice",
     ["feedforward_ota: XMN1 has m=2", "part nsources draws one device for each instance"]),
    ("feedforward_ota", "blocks/feedforward_ota_nf2.spice",
     ["feedforward_ota: XMN1 has nf=2", "part nsources draws nf=1"]),
    ("plain_pair", "blocks/plain_pair_mult2.spice",
     ["plain_pair: XMP3 has mult=2", "part psources draws one device for each instance"]),
])
def test_sky130_block_unlike_primitive(cell, case, words, tmp_path, case_netlists):
    message = refused("sky130", cell, case, case_netlists, tmp_path)
    for word in words:
        assert word in message


@pytest.mark.parametrize("kit", ["sg13g2"], indirect=True)
@pytest.mark.parametrize("cell, case, words", [
    ("feedforward_ota", "blocks/sg13g2_feedforward_ota_ng2.spice",
     ["feedforward_ota: XMN1 has ng=2", "part nsources draws ng=1"]),
    ("feedforward_ota", "blocks/sg13g2_feedforward_ota_m2.spice",
     ["feedforward_ota: XM1A1 has m=2", "part main draws one device for each instance"]),
    ("feedforward_ota", "blocks/sg13g2_feedforward_ota_bends.spice",
     ["feedforward_ota: XRA1 has b=1", "part replica_r draws b=0"]),
])
def test_sg13g2_block_unlike_primitive(cell, case, words, tmp_path, case_netlists):
    message = refused("sg13g2", cell, case, case_netlists, tmp_path)
    for word in words:
        assert word in message


# the halves of a matched pair differ, C2A and C2B in either order and the others by one 5 nm grid step
@pytest.mark.parametrize("kit", ["sky130"], indirect=True)
@pytest.mark.parametrize("cell, case, words", [
    ("feedforward_ota", "blocks/feedforward_ota_c2b_wide.spice",
     ["feedforward_ota: the matched halves XC2A and XC2B differ", "XC2A has w=9 l=9 and XC2B has w=12 l=12"]),
    ("feedforward_ota", "blocks/feedforward_ota_c2a_wide.spice",
     ["feedforward_ota: the matched halves XC2A and XC2B differ", "XC2A has w=12 l=12 and XC2B has w=9 l=9"]),
    ("feedforward_ota", "blocks/feedforward_ota_c2b_step.spice",
     ["feedforward_ota: the matched halves XC2A and XC2B differ", "XC2A has w=9 and XC2B has w=9.005"]),
    ("feedforward_ota", "blocks/feedforward_ota_rb1_step.spice",
     ["feedforward_ota: the matched halves XRA1 and XRB1 differ", "XRA1 has l=1.335 and XRB1 has l=1.34"]),
    ("plain_pair", "blocks/plain_pair_mn3b2_step.spice",
     ["plain_pair: the matched halves XMN3A2 and XMN3B2 differ", "XMN3A2 has l=2 and XMN3B2 has l=2.005"]),
    ("feedforward_ota", "blocks/feedforward_ota_no_c2b.spice",
     ["feedforward_ota: XC2A is named as one half of a matched pair, but the schematic has no XC2B"]),
])
def test_sky130_matched_halves_differ(cell, case, words, tmp_path, case_netlists):
    message = refused("sky130", cell, case, case_netlists, tmp_path)
    for word in words:
        assert word in message


@pytest.mark.parametrize("kit", ["sg13g2"], indirect=True)
@pytest.mark.parametrize("case, words", [
    ("blocks/sg13g2_feedforward_ota_ms1b_step.spice",
     ["feedforward_ota: the matched halves XMS1A and XMS1B differ", "XMS1A has w=2 and XMS1B has w=2.005"]),
    ("blocks/sg13g2_feedforward_ota_rb1_rhigh.spice",
     ["feedforward_ota: the matched halves XRA1 and XRB1 differ", "XRA1 is rppd and XRB1 is rhigh"]),
])
def test_sg13g2_matched_halves_differ(case, words, tmp_path, case_netlists):
    message = refused("sg13g2", "feedforward_ota", case, case_netlists, tmp_path)
    for word in words:
        assert word in message


@pytest.mark.parametrize("kit", ["sky130"], indirect=True)
def test_matched_halves_in_command_line(tmp_path, case_netlists, capsys):
    folder = case_netlists("feedforward_ota", "blocks/feedforward_ota_c2b_wide.spice")
    out = tmp_path / "gds"
    status = main(["--kit", "sky130", "--out", str(out), "--netlists", str(folder), "feedforward_ota"])
    error = capsys.readouterr().err
    assert status == 1
    assert error == ("dacprims: feedforward_ota: the matched halves XC2A and XC2B differ, "
                     "XC2A has w=9 l=9 and XC2B has w=12 l=12\n")
    assert not written(out)


# a line the netlister never writes inside the subcircuit, named by file and line
@pytest.mark.parametrize("kit", ["sky130"], indirect=True)
@pytest.mark.parametrize("case, line, words", [
    ("blocks/feedforward_ota_garbled.spice", 75, ["holds the card 'tail'"]),
    ("blocks/feedforward_ota_m_card.spice", 71, ["holds the card 'MN1'"]),
    ("blocks/feedforward_ota_c_card.spice", 232, ["holds the card 'C2A'"]),
    ("blocks/feedforward_ota_r_card.spice", 26, ["holds the card 'RK1'"]),
    ("blocks/feedforward_ota_cut.spice", 231, ["no .ends", "cut short"]),
])
def test_block_netlist_card_refused(case, line, words, tmp_path, case_netlists):
    path = case_netlists("feedforward_ota", case) / "feedforward_ota.spice"
    message = refused("sky130", "feedforward_ota", case, case_netlists, tmp_path)
    assert message.startswith(f"{path}:{line}: ")
    for word in words:
        assert word in message


@pytest.mark.parametrize("kit", ["sky130"], indirect=True)
def test_cut_block_netlist_in_command_line(tmp_path, case_netlists, capsys):
    folder = case_netlists("feedforward_ota", "blocks/feedforward_ota_cut.spice")
    out = tmp_path / "gds"
    status = main(["--kit", "sky130", "--out", str(out), "--netlists", str(folder), "feedforward_ota"])
    error = capsys.readouterr().err
    assert status == 1
    assert error.count("\n") == 1
    assert error.startswith(f"dacprims: {folder / 'feedforward_ota.spice'}:231: the file ends inside")
    assert not written(out)


@pytest.mark.parametrize("kit", ["sky130"], indirect=True)
def test_cut_line_refused(tmp_path, case_netlists):
    message = refused("sky130", "diff_pair", "cells/diff_pair_cut.spice", case_netlists, tmp_path)
    assert "diff_pair.spice: XA1 ends in 's', which is no device model of sky130" in message


@pytest.mark.parametrize("kit", ["sky130"], indirect=True)
def test_too_few_nets_refused(tmp_path, case_netlists):
    message = refused("sky130", "diff_pair", "cells/diff_pair_few_nets.spice", case_netlists, tmp_path)
    assert "diff_pair.spice: XA1 has 2 nets, but sky130_fd_pr__nfet_01v8 takes 4" in message


@pytest.mark.parametrize("kit", ["sky130"], indirect=True)
def test_binary_netlist_refused(tmp_path, case_netlists):
    message = refused("sky130", "diff_pair", "schematic/binary.spice", case_netlists, tmp_path)
    assert "diff_pair.spice is not a text netlist" in message


@pytest.mark.parametrize("kit", ["sky130"], indirect=True)
def test_unknown_cell_refused(tmp_path, netlists):
    with pytest.raises(DacprimsError, match="no cell comparator on sky130"):
        build("sky130", ["comparator"], tmp_path / "gds", netlists)


# a cached device is refused once the kit's minimum rises above it
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"], indirect=True)
def test_raised_minimum_refuses_cached_build(kit, tmp_path, netlists, monkeypatch):
    module = kits.load(kit)
    devices = dict(module.DEVICES)
    devices["nmos"] = dict(devices["nmos"], least={"w": 3.0, "l": devices["nmos"]["least"]["l"]})
    monkeypatch.setattr(module, "DEVICES", devices)
    out = tmp_path / "gds"
    with pytest.raises(DeviceError, match="w is below the kit's minimum of 3.0 um"):
        build(kit, ["diff_pair"], out, netlists)
    assert not written(out)


def output_cases(tmp_path):
    plain = tmp_path / "plain"
    plain.write_text("not a folder\n")
    return {
        "a file": (plain, f"the output folder {plain} is a file\n"),
        "under a file": (plain / "gds", f"cannot write the output folder {plain / 'gds'}: Not a directory\n"),
        # sysfs takes no new folder, even from root, with a reason that depends on the user
        "not writable": (Path("/sys"), "cannot write the output folder /sys: "),
    }


@pytest.mark.parametrize("kit", ["sky130"], indirect=True)
@pytest.mark.parametrize("case", ["a file", "under a file", "not writable"])
def test_bad_output_folder(case, tmp_path, netlists, capsys):
    out, message = output_cases(tmp_path)[case]
    status = main(["--kit", "sky130", "--out", str(out), "--netlists", str(netlists), "diff_pair"])
    error = capsys.readouterr().err
    assert status == 1
    assert error.count("\n") == 1
    assert error.startswith(f"dacprims: {message}")


@pytest.mark.parametrize("kit", ["sky130"], indirect=True)
def test_binary_netlist_in_command_line(tmp_path, case_netlists, capsys):
    folder = case_netlists("diff_pair", "schematic/binary.spice")
    status = main(["--kit", "sky130", "--out", str(tmp_path / "gds"), "--netlists", str(folder), "diff_pair"])
    error = capsys.readouterr().err
    assert status == 1
    assert error.count("\n") == 1
    assert error.startswith(f"dacprims: {folder / 'diff_pair.spice'} is not a text netlist")


def test_help_describes_options_and_cells(capsys):
    with pytest.raises(SystemExit) as caught:
        main(["--help"])
    assert caught.value.code == 0
    text = capsys.readouterr().out
    for action in building.parser()._actions:
        assert action.help, action.dest
    for option in ("--kit", "--out", "--netlists", "CELL"):
        assert option in text
    for kit, cells in CELLS.items():
        line = next(line for line in text.splitlines() if line.strip().startswith(f"{kit}:"))
        for cell in cells:
            assert cell in line


def test_help_says_it_draws_blocks(capsys):
    with pytest.raises(SystemExit):
        main(["--help"])
    text = capsys.readouterr().out
    # the usage line and the description, before the arguments and the epilog's list of cells
    description = text.split("positional arguments:")[0]
    assert "blocks" in description
    for block in BLOCKS:
        assert block in description
