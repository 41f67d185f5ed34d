import importlib.machinery
import importlib.util
import math
import os
import re
import subprocess
import sys

import pytest

from dacprims.analysis import AnalysisError
from dacprims.analysis.studies import (MARGIN_LIMIT_DB, THD_LIMIT_PCT, capacitors, coupling, crossing_faults,
                                       least, least_distortion, least_f1deg, number, on_supply, reading)

from conftest import CASES, ROOT

SIDES = [6, 9]
CORNERS = ["tt", "slow_cold"]
STUDIES = ["coupling", "crossings", "cstar_sweep", "plain_pair", "resistor_corners", "thd_amplitude", "thd_null",
           "unit_values", "vcm_window"]
KIT_FREE = {"coupling"}
# the interpreter the venv was made from, which lacks its packages
BASE_PYTHON = os.path.join(sys.base_prefix, "bin", "python3")


# cstar_sweep worst pick

def sweep(tt_9, cold_9):
    return [("tt", 6, 9.4e6), ("slow_cold", 6, 7.7e6), ("tt", 9, tt_9), ("slow_cold", 9, cold_9)]


def test_least_f1deg_takes_the_lower_corner_in_both_orders():
    assert least_f1deg(sweep(32.1e6, 21.3e6), SIDES, CORNERS) == {6: ("slow_cold", 7.7e6), 9: ("slow_cold", 21.3e6)}
    assert least_f1deg(sweep(21.3e6, 32.1e6), SIDES, CORNERS)[9] == ("tt", 21.3e6)


def test_least_f1deg_ranks_no_crossing_above_every_frequency():
    assert least_f1deg(sweep(None, 21.3e6), SIDES, CORNERS)[9] == ("slow_cold", 21.3e6)
    assert least_f1deg(sweep(None, None), SIDES, CORNERS)[9] == (None, None)


@pytest.mark.parametrize("results", [
    sweep(32.1e6, 21.3e6)[:-1],
    sweep(32.1e6, 21.3e6) + [("tt", 9, 30e6)],
    sweep(32.1e6, 21.3e6) + [("fast_hot", 9, 42e6)],
    sweep(32.1e6, float("nan")),
    sweep(32.1e6, -1.0),
    sweep(32.1e6, "21.3"),
])
def test_least_f1deg_refuses_a_missing_repeated_or_garbled_result(results):
    with pytest.raises(AnalysisError):
        least_f1deg(results, SIDES, CORNERS)


# thd_null best pick

def test_least_distortion_takes_the_lower_thd_in_both_orders():
    rows = [(1.335, 0.9994, 0.0553), (1.36, 1.0182, 0.0546)]
    assert least_distortion(rows) == (1.36, 1.0182, 0.0546)
    assert least_distortion(rows[::-1]) == (1.36, 1.0182, 0.0546)
    rows = [(1.335, 0.9994, 0.0546), (1.36, 1.0182, 0.0553)]
    assert least_distortion(rows) == (1.335, 0.9994, 0.0546)
    assert least_distortion(rows[::-1]) == (1.335, 0.9994, 0.0546)


def test_least_distortion_takes_the_first_row_on_a_tie():
    assert least_distortion([(1.31, 0.98, 0.05), (1.36, 1.02, 0.05)])[0] == 1.31


@pytest.mark.parametrize("rows", [
    [],
    [(1.335, 0.9994, float("nan"))],
    [(1.335, 0.9994, 0.0)],
    [(1.335, 0.9994, -0.05)],
    [(1.335, float("inf"), 0.05)],
    [(1.335, 0.9994, None)],
])
def test_least_distortion_refuses_missing_or_garbled_rows(rows):
    with pytest.raises(AnalysisError):
        least_distortion(rows)


# crossings saturation reading

LOG = "idd_ua = 144.31\nmargin_mp5 = 0.0124\nmargin_m1a = 0.1782\n"


def test_reading_takes_the_printed_value():
    assert reading(LOG, "margin_mp5") == pytest.approx(0.0124)
    assert reading("  margin_mp5 =  -4.72e-02\n", "margin_mp5") == pytest.approx(-0.0472)


@pytest.mark.parametrize("log", [
    "",
    "margin_m1a = 0.1782\n",
    "margin_mp5 = 0.0124\nmargin_mp5 = 0.0125\n",
    "margin_mp5 = nan\n",
    "margin_mp5 = 12.4m\n",
    "margin_mp5 = 0.0124 V\n",
    "margin_mp5 =\n",
])
def test_reading_refuses_a_missing_repeated_or_garbled_value(log):
    with pytest.raises(AnalysisError):
        reading(log, "margin_mp5")


def test_least_margin_in_both_orders():
    assert least({"MP5": -0.0472, "M1A": 0.1782}) == ("MP5", -0.0472)
    assert least({"M1A": 0.1782, "MP5": -0.0472}) == ("MP5", -0.0472)
    assert least({"MP5": 0.1782, "M1A": -0.0472}) == ("M1A", -0.0472)


@pytest.mark.parametrize("margins", [{}, {"MP5": float("nan")}, {"MP5": 0.01, "M1A": None}])
def test_least_margin_refuses_missing_or_garbled_margins(margins):
    with pytest.raises(AnalysisError):
        least(margins)


def test_saturation_just_past_zero_margin():
    assert crossing_faults("MP5", 0.0) == ([], None)
    assert crossing_faults("MP5", -1e-6) == (["MP5 out of saturation"], None)


def test_thd_just_past_its_limit():
    faults, _ = crossing_faults("M1A", 0.1, THD_LIMIT_PCT, 10 * THD_LIMIT_PCT)
    assert faults == []
    faults, _ = crossing_faults("M1A", 0.1, THD_LIMIT_PCT + 1e-6, 10 * THD_LIMIT_PCT)
    assert faults == [f"thd above {THD_LIMIT_PCT:g} %"]


def test_thd_margin_just_past_its_limit():
    plain = 0.1 * 10 ** (MARGIN_LIMIT_DB / 20)
    faults, margin_db = crossing_faults("M1A", 0.1, 0.1, plain * 1.0001)
    assert faults == [] and margin_db == pytest.approx(MARGIN_LIMIT_DB, abs=1e-3)
    faults, margin_db = crossing_faults("M1A", 0.1, 0.1, plain * 0.9999)
    assert faults == [f"margin under {MARGIN_LIMIT_DB:g} dB"] and margin_db < MARGIN_LIMIT_DB


def test_thd_margin_in_both_orders():
    assert crossing_faults("M1A", 0.1, 0.1, 3.12)[1] == pytest.approx(20 * math.log10(31.2))
    assert crossing_faults("M1A", 0.1, 3.12, 0.1)[1] == pytest.approx(-20 * math.log10(31.2))


@pytest.mark.parametrize("values", [(float("nan"), None, None), (0.1, 0.0, 3.12), (0.1, 0.121, -1.0),
                                    (0.1, 0.121, None), (0.1, float("inf"), 3.12)])
def test_crossing_faults_refuse_garbled_figures(values):
    with pytest.raises(AnalysisError):
        crossing_faults("M1A", *values)


def test_node_just_past_the_supply():
    assert on_supply(-0.05, 1.8) and on_supply(1.85, 1.8)
    assert not on_supply(-0.0501, 1.8) and not on_supply(1.8501, 1.8)
    with pytest.raises(AnalysisError):
        on_supply(float("nan"), 1.8)


# coupling capacitors

def test_capacitors_of_the_extracted_case():
    found = capacitors((CASES / "studies/extracted.spice").read_text())
    assert len(found) == 7
    total, pairs = coupling(found)
    assert pairs["inp", "vss"] == pytest.approx(33.5796e-15)
    assert pairs["ra", "rb"] == pytest.approx(6.66468e-15)
    assert total["inp"] == pytest.approx((0.08826 + 2.50828 + 2.13515 + 33.5796 + 4.8542 + 0.35795) * 1e-15)


def test_number_reads_scale_suffixes():
    assert number("1.5f") == pytest.approx(1.5e-15)
    assert number("2meg") == pytest.approx(2e6)
    assert number("3.35796e-14") == pytest.approx(3.35796e-14)


@pytest.mark.parametrize("text", ["X0 a b c d nfet w=1 l=1\n", "C1 inp vss\n", "C1 inp vss 1.5x\n",
                                  "C1 inp vss 1f\n+ m=2\n", "C1 inp vss 1f 2f\n"])
def test_capacitors_refuse_a_netlist_without_readable_capacitors(text):
    with pytest.raises(AnalysisError):
        capacitors(text)


# launch

@pytest.mark.parametrize("study", STUDIES)
def test_study_without_pdk_root_stops_with_one_line(study, tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    arguments = [str(tmp_path / "missing.spice")] if study in KIT_FREE else []
    result = subprocess.run([BASE_PYTHON, str(ROOT / "studies" / study / "run"), *arguments],
                            cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    if study not in KIT_FREE:
        assert lines[0].startswith("PDK_ROOT is not set")


def test_study_runs_again_under_the_project_venv(tmp_path):
    probe = tmp_path / "probe"
    probe.write_text(f"import sys\nsys.path.insert(0, {str(ROOT)!r})\n"
                     "from studies.launch import start\nstart(pdk=False)\nprint(sys.prefix)\n")
    result = subprocess.run([BASE_PYTHON, str(probe)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert os.path.realpath(result.stdout.strip()) == os.path.realpath(ROOT / ".venv")


# plain_pair's decks are the OTA's with the replica taken out

def plain_pair_study():
    loader = importlib.machinery.SourceFileLoader("plain_pair_run", str(ROOT / "studies" / "plain_pair" / "run"))
    study = importlib.util.module_from_spec(importlib.util.spec_from_loader(loader.name, loader))
    loader.exec_module(study)
    return study


def test_plain_pair_decks_keep_no_replica_nodeset():
    study = plain_pair_study()
    for bench in study.BENCHES:
        text = study.derive(bench, (ROOT / "benches" / f"{bench}.sp").read_text())
        assert not re.search(r"xdut\.r[abc]\b", text)
        assert "plain_pair" in text


def test_plain_pair_deck_with_an_unknown_nodeset_is_refused():
    study = plain_pair_study()
    with pytest.raises(SystemExit, match="still reads the OTA"):
        study.derive("gm", "xdut a b feedforward_ota\n.nodeset v(xdut.rd)={vcm}\nprint v(xdut.ra)\n")
