import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from dacprims.checks import gm_generic
from dacprims.checks.gm_generic import (CORNERS, CROSSINGS, GM_BENCH, ROWS, SUPPLY_LIMITS, UNIT_RATIOS,
                                        UNIT_TOLERANCE, WIDTHS, CheckError, Resistor, Verdict, cell_resistors,
                                        corner_models, gm_deck, judge, judge_rows, judge_unit, main, map_resistors,
                                        parameter_lines, pending_rows, read_figure, read_log, resistor, row_states,
                                        simulate, unit_resistances)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gm_generic"
CORNER = {corner.name: corner for corner in [*CORNERS, *CROSSINGS]}


# the check's own tests need no layout, so the session's build is left out
@pytest.fixture(scope="session")
def all_built():
    return {}


# judging gm

@pytest.mark.parametrize("value, passed", [(29.99, False), (30.0, True), (50.0, True), (50.01, False)])
def test_gm_limits(value, passed):
    verdict = judge({"tt": 40.0, "fast_hot": value})
    assert verdict.passed is passed
    assert verdict.worst == "fast_hot"
    assert verdict.value == value


@pytest.mark.parametrize("figures, worst", [
    ({"tt": 40.0, "fast_hot": 49.0}, "fast_hot"),
    ({"tt": 49.0, "fast_hot": 40.0}, "tt"),
    ({"slow_cold": 30.5, "fast_hot": 49.0}, "slow_cold"),
    ({"slow_cold": 31.0, "fast_hot": 49.5}, "fast_hot"),
])
def test_gm_worst_in_both_orders(figures, worst):
    verdict = judge(figures)
    assert verdict.passed
    assert verdict.worst == worst
    assert verdict.margin == pytest.approx(min(min(value - 30, 50 - value) for value in figures.values()))


@pytest.mark.parametrize("figures", [{"tt": 40.0, "slow_cold": 29.0, "fast_hot": 51.5},
                                     {"tt": 40.0, "slow_cold": 28.5, "fast_hot": 51.0}])
def test_gm_worst_failure_is_the_farthest_out(figures):
    verdict = judge(figures)
    assert not verdict.passed
    assert verdict.worst == min(figures, key=lambda corner: min(figures[corner] - 30, 50 - figures[corner]))
    assert verdict.margin == pytest.approx(-1.5)


@pytest.mark.parametrize("figures", [{}, {"tt": math.nan}, {"tt": 40.0, "fast_hot": None}, {"tt": math.inf}])
def test_gm_without_a_number_cannot_be_judged(figures):
    with pytest.raises(CheckError):
        judge(figures)


# judging the supply

@pytest.mark.parametrize("value, passed", [(250.0, True), (250.01, False)])
def test_supply_limit(value, passed):
    verdict = judge({"tt": 142.7, "ss_low_r_85c_1v62": value}, SUPPLY_LIMITS, "idd_ua", positive=True)
    assert verdict.passed is passed
    assert verdict.worst == "ss_low_r_85c_1v62"


@pytest.mark.parametrize("figures, worst", [({"tt": 142.7, "fast_hot": 247.2}, "fast_hot"),
                                            ({"tt": 247.2, "fast_hot": 142.7}, "tt")])
def test_supply_worst_in_both_orders(figures, worst):
    verdict = judge(figures, SUPPLY_LIMITS, "idd_ua")
    assert verdict == Verdict(True, worst, 247.2, pytest.approx(2.8))


@pytest.mark.parametrize("figures", [{"tt": math.nan}, {"tt": True}, {"tt": "142.7"}, {"tt": -142.7}, {"tt": 0.0}])
def test_supply_without_a_number_cannot_be_judged(figures):
    with pytest.raises(CheckError, match="idd_ua at tt"):
        judge(figures, SUPPLY_LIMITS, "idd_ua", positive=True)


def test_supply_read_the_wrong_way_round_cannot_be_judged():
    with pytest.raises(CheckError, match="not a positive number"):
        judge_rows(case_figures(tt={"idd_ua": -142.7}))


# rows

def case_figures(gm=40.0, idd=150.0, **changed):
    figures = {corner.name: {"gm_uav": gm, "idd_ua": idd} for corner in [*CORNERS, *CROSSINGS]}
    for name, values in changed.items():
        figures[name] = {**figures[name], **values}
    return figures


def test_rows_split_corners_from_crossings():
    verdicts = judge_rows(case_figures(ss_low_r_85c_1v98={"idd_ua": 297.3}, ff_high_r_m40c_1v98={"gm_uav": 29.2}))
    assert {name: verdict.passed for name, verdict in verdicts.items()} == {
        "gm_uav": True, "gm_crossings_uav": False, "supply_ua": True, "supply_crossings_ua": False}
    assert verdicts["supply_crossings_ua"].worst == "ss_low_r_85c_1v98"
    assert verdicts["gm_crossings_uav"].worst == "ff_high_r_m40c_1v98"


def test_corner_miss_is_not_hidden_by_the_crossings():
    verdicts = judge_rows(case_figures(fast_hot={"idd_ua": 250.1}))
    assert not verdicts["supply_ua"].passed
    assert verdicts["supply_crossings_ua"].passed


@pytest.mark.parametrize("missing", ["tt", "ss_high_r_m40c_1v98"])
def test_row_without_a_case_cannot_be_judged(missing):
    figures = case_figures()
    del figures[missing]["idd_ua"]
    with pytest.raises(CheckError, match=f"no idd_ua at {missing}"):
        judge_rows(figures)


def test_every_crossing_is_judged_for_both_figures():
    crossings = tuple(corner.name for corner in CROSSINGS)
    assert {(row.figure, row.cases) for row in ROWS if row.cases == crossings} == {
        ("gm_uav", crossings), ("idd_ua", crossings)}
    assert {(corner.process, corner.vdd, corner.temp, corner.res) for corner in CROSSINGS} == {
        ("ss", 1.62, 85, "low"), ("ss", 1.98, 85, "low"), ("ff", 1.98, -40, "high"), ("ff", 1.62, -40, "high"),
        ("ss", 1.98, -40, "high")}


# the pending list

def pending(folder, text):
    path = folder / "pending"
    path.write_text(text)
    return path


def test_pending_rows_of_this_check(tmp_path):
    path = pending(tmp_path, "dacprims:cell:filter   not built yet\n\n"
                             "dacprims:gm_generic:supply_crossings_ua   288.1 uA at ss_low_r_85c_1v62\n")
    assert pending_rows(path) == {"supply_crossings_ua": "288.1 uA at ss_low_r_85c_1v62"}


@pytest.mark.parametrize("text, message", [
    ("dacprims:gm_generic:supply_crossings_ua\n", "without a reason"),
    ("dacprims:gm_generic:supply_crossings_ua   \n", "without a reason"),
    ("dacprims:gm_generic:nokit_ua   a row\n", "no row of this check"),
    ("dacprims:gm_generic:gm_uav   a\ndacprims:gm_generic:gm_uav   b\n", "a second time"),
])
def test_garbled_pending_list_is_refused(tmp_path, text, message):
    with pytest.raises(CheckError, match=message):
        pending_rows(pending(tmp_path, text))


def test_missing_pending_list_is_refused(tmp_path):
    with pytest.raises(CheckError, match="cannot read the pending list"):
        pending_rows(tmp_path / "nokit")


def test_project_pending_list_is_read():
    assert set(pending_rows()) <= {row.name for row in ROWS}


def test_row_states():
    verdicts = {"gm_uav": Verdict(True, "tt", 40.0, 10.0), "gm_crossings_uav": Verdict(False, "tt", 29.0, -1.0),
                "supply_ua": Verdict(True, "tt", 150.0, 100.0), "supply_crossings_ua": Verdict(False, "tt", 260.0, -10.0)}
    assert row_states(verdicts, {"gm_crossings_uav": "listed", "supply_ua": "listed"}) == {
        "gm_uav": "pass", "gm_crossings_uav": "open", "supply_ua": "LISTED BUT MET", "supply_crossings_ua": "FAIL"}


# judging the unit

def unit(slow_cold, fast_hot, typical=4209.0):
    return {"tt": typical, "slow_cold": slow_cold * typical, "fast_hot": fast_hot * typical}


def test_unit_generic_model_passes():
    verdict = judge_unit(unit(1.270, 0.785))
    assert verdict.passed
    assert verdict.worst == "slow_cold"
    assert verdict.margin == pytest.approx(UNIT_TOLERANCE - 0.005)


@pytest.mark.parametrize("slow_cold, fast_hot, passed", [
    (UNIT_RATIOS["slow_cold"] + 0.0199, 0.785, True),
    (UNIT_RATIOS["slow_cold"] + 0.0201, 0.785, False),
    (UNIT_RATIOS["slow_cold"] - 0.0201, 0.785, False),
    (1.275, UNIT_RATIOS["fast_hot"] - 0.0199, True),
    (1.275, UNIT_RATIOS["fast_hot"] - 0.0201, False),
    (1.275, UNIT_RATIOS["fast_hot"] + 0.0201, False),
])
def test_unit_just_past_the_tolerance(slow_cold, fast_hot, passed):
    assert judge_unit(unit(slow_cold, fast_hot)).passed is passed


# signoff's combined library, the fixed-width model of libs.tech/ngspice, and the corners swapped
@pytest.mark.parametrize("slow_cold, fast_hot", [(1.149, 0.849), (1.150, 0.888), (0.785, 1.275)])
def test_unit_catches_a_narrow_spread_and_a_swap(slow_cold, fast_hot):
    assert not judge_unit(unit(slow_cold, fast_hot)).passed


@pytest.mark.parametrize("slow_cold, fast_hot, worst", [(1.265, 0.770, "fast_hot"), (1.260, 0.780, "slow_cold")])
def test_unit_worst_in_both_orders(slow_cold, fast_hot, worst):
    verdict = judge_unit(unit(slow_cold, fast_hot))
    assert verdict.passed
    assert verdict.worst == worst
    assert verdict.margin == pytest.approx(UNIT_TOLERANCE - 0.015)


@pytest.mark.parametrize("resistances", [
    {"slow_cold": 5346.0, "fast_hot": 3305.0},
    {"tt": 4209.0, "fast_hot": 3305.0},
    {"tt": 0.0, "slow_cold": 5346.0, "fast_hot": 3305.0},
    {"tt": 4209.0, "slow_cold": math.nan, "fast_hot": 3305.0},
])
def test_unit_without_a_number_cannot_be_judged(resistances):
    with pytest.raises(CheckError):
        judge_unit(resistances)


# mapping to the generic model

@pytest.mark.parametrize("suffix, width", sorted(WIDTHS.items()))
def test_fixed_width_maps_to_its_width(suffix, width):
    card = f"XR7 a b sub sky130_fd_pr__res_xhigh_po_{suffix} L=4.1 mult=1 m=1"
    mapped, found = map_resistors(card)
    assert mapped == f"XR7 a b sub sky130_fd_pr__res_xhigh_po w={width:g} l=4.1 mult=1 m=1"
    assert found[0].width == width
    assert found[0].length == 4.1


def kit_widths(library, section="tt"):
    """{suffix: w} of the fixed-width res_xhigh_po subcircuits that a section of the library reaches."""
    widths, seen, pending = {}, set(), [(Path(library).resolve(), section)]
    while pending:
        path, name = pending.pop()
        if (path, name) in seen:
            continue
        seen.add((path, name))
        text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
        if name:
            found = re.search(rf"^\.lib\s+{name}\s*$(.*?)^\.endl", text, re.S | re.M | re.I)
            assert found, f"{path} has no section {name}"
            text = found[1]
        for called in re.finditer(r"^\.include\s+[\"']?([^\"'\s]+)", text, re.M | re.I):
            pending.append(((path.parent / called[1]).resolve(), None))
        for called in re.finditer(r"^\.lib\s+[\"']?([^\"'\s]+)[\"']?\s+(\w+)", text, re.M | re.I):
            pending.append(((path.parent / called[1]).resolve(), called[2]))
        pattern = rf"^\.subckt\s+{gm_generic.GENERIC}_(\d+p\d+)\s(.*?)^\.ends"
        for block in re.finditer(pattern, text, re.M | re.S | re.I):
            # header and .param lines only, since the call of the base model passes {w} on
            lines = block[2].split("\n")
            lines = [lines[0]] + [line for line in lines if line.lower().startswith(".param")]
            values = re.findall(r"\bw\s*=\s*([0-9.]+)", " ".join(lines), re.I)
            assert len(values) == 1, f"{path}: {gm_generic.GENERIC}_{block[1]} gives w {values}"
            assert block[1] not in widths, f"{gm_generic.GENERIC}_{block[1]} is defined twice"
            widths[block[1]] = float(values[0])
    return widths


def fixed_width(suffix, header="", param=None):
    param = f".param  w = {param} l = 5 mult = 1.0\n" if param else ""
    return (f".subckt {gm_generic.GENERIC}_{suffix} r0 r1 b {header}\n+\n{param}"
            f"X1 r0 r1 b {gm_generic.GENERIC}__base w = {{w}} l = {{l}} mult = {{mult}}\n.ends\n")


def library(folder, models):
    (folder / "models").mkdir()
    (folder / "models" / "fixed.spice").write_text(models)
    (folder / "lib.spice").write_text(".lib tt\n.include \"models/fixed.spice\"\n.endl tt\n"
                                      ".lib ff\n.include \"models/other.spice\"\n.endl ff\n")
    return folder / "lib.spice"


def test_kit_widths_read_from_a_library(tmp_path):
    models = fixed_width("0p35", param=0.35) + fixed_width("7p00", header="w=7.0 l=1")
    models += f".subckt {gm_generic.GENERIC}__base r0 r1 b w=1 l=1\n.ends\n"
    assert kit_widths(library(tmp_path, models)) == {"0p35": 0.35, "7p00": 7.0}


@pytest.mark.parametrize("models, message", [
    (fixed_width("0p35"), r"gives w \[\]"),
    (fixed_width("0p35", header="w=0.35", param=0.36), r"gives w \['0.35', '0.36'\]"),
    (fixed_width("0p35", param=0.35) * 2, "defined twice"),
])
def test_kit_widths_refuse_a_garbled_model(tmp_path, models, message):
    with pytest.raises(AssertionError, match=message):
        kit_widths(library(tmp_path, models))


def test_kit_widths_refuse_a_missing_section_or_file(tmp_path):
    path = library(tmp_path, fixed_width("0p35", param=0.35))
    with pytest.raises(AssertionError, match="has no section ss"):
        kit_widths(path, "ss")
    with pytest.raises(FileNotFoundError):
        kit_widths(path, "ff")


def test_widths_are_the_kits():
    # a wrong or missing width, or a fixed width of the kit that WIDTHS lacks, fails here
    assert WIDTHS == kit_widths(gm_generic.library_path())


def test_netlist_maps_every_instance_and_nothing_else():
    text = (CASES / "every_width.spice").read_text()
    mapped, found = map_resistors(text)
    assert [(unit.name, unit.width, unit.length) for unit in found] == [
        ("XRU1", 5.73, 2.0), ("XR1", 0.35, 4.1), ("XR2", 0.69, 4.1), ("XR3", 1.41, 4.1), ("XR4", 2.85, 4.1),
        ("XR5", 5.73, 4.1), ("XR6", 1.0, 3.0)]
    assert not re.search(r"res_xhigh_po_\dp\d\d", mapped)
    assert "XR5 n4 n5 vss sky130_fd_pr__res_xhigh_po w=5.73 l=4.1 mult=1 m=1" in mapped.split("\n")
    assert "XR6 n5 outn vss sky130_fd_pr__res_xhigh_po w=1 l=3 mult=1 m=1" in mapped.split("\n")
    transistor = [line for line in text.split("\n") if line.startswith(("XM1", "+ ps"))]
    assert transistor == [line for line in mapped.split("\n") if line.startswith(("XM1", "+ ps"))]


def test_cell_resistors_follow_the_hierarchy():
    ports, found = cell_resistors((CASES / "every_width.spice").read_text(), "every_width")
    assert ports == ["inp", "inn", "outp", "outn", "vcm", "vdd", "vss", "vsub"]
    assert sorted(unit.name for unit in found) == ["XR1", "XR2", "XR3", "XR4", "XR5", "XR6", "XRU1"]


@pytest.mark.parametrize("case, cell, message", [
    ("no_resistor", "no_resistor", "holds no res_xhigh_po"),
    ("every_width", "nokit_cell", "no .subckt nokit_cell"),
    ("garbled_length", "garbled_length", "no length"),
    ("missing_length", "missing_length", "no length"),
    ("wrong_width", "wrong_width", "gives w=1"),
])
def test_netlist_that_cannot_be_checked(case, cell, message):
    with pytest.raises(CheckError, match=re.escape(message)):
        cell_resistors((CASES / f"{case}.spice").read_text(), cell)


@pytest.mark.parametrize("card", ["XR1 a b sky130_fd_pr__res_xhigh_po_0p69 L=4.1",
                                  "XR1 a b c sky130_fd_pr__res_xhigh_po W=abc L=4.1",
                                  "XR1 a b c sky130_fd_pr__res_xhigh_po_0p69 L=4.1 stray"])
def test_garbled_instance_is_refused(card):
    with pytest.raises(CheckError):
        resistor(card)


# the extracted form

def test_extracted_netlist_maps_every_instance_and_nothing_else():
    text = (CASES / "extracted.spice").read_text()
    mapped, found = map_resistors(text)
    assert [(unit.name, unit.width, unit.length) for unit in found] == [
        ("X1", 0.69, 1.34), ("X3", 0.69, 1.34), ("X5", 1.41, 2.5), ("X7", 1.0, 3.0)]
    assert "X3 ra net_112_5_37_17 vss sky130_fd_pr__res_xhigh_po w=0.69 l=1.34" in mapped.split("\n")
    assert "X5 net_112_5_37_17 rb vss sky130_fd_pr__res_xhigh_po w=1.41 l=2.5" in mapped.split("\n")
    assert not re.search(r"res_xhigh_po_", mapped)
    kept = [line for line in text.split("\n") if not re.search(r"res_xhigh_po", line)]
    assert kept == [line for line in mapped.split("\n") if not re.search(r"res_xhigh_po", line)]


def test_extracted_cell_resistors_and_ports():
    ports, found = cell_resistors((CASES / "extracted.spice").read_text(), "extracted")
    assert ports == ["inp", "inn", "outp", "outn", "vcm", "vdd", "vss", "vsub"]
    assert [unit.name for unit in found] == ["X1", "X3", "X5", "X7"]


@pytest.mark.parametrize("cell, message", [
    ("no_resistor", "holds no res_xhigh_po"),
    ("r_card", "R0 names res_xhigh_po in a form that cannot be mapped"),
    ("unknown_width", "X0 names res_xhigh_po in a form that cannot be mapped"),
    ("missing_length", "no length"),
    ("garbled_length", "no length"),
    ("zero_length", "no length"),
    ("wrong_width", "gives w=1"),
])
def test_extracted_netlist_that_cannot_be_checked(cell, message):
    with pytest.raises(CheckError, match=re.escape(message)):
        cell_resistors((CASES / "extracted_faults.spice").read_text(), cell)


@pytest.mark.parametrize("card", ["R0 ra rb sky130_fd_pr__res_xhigh_po_0p69 l=1.34",
                                  "X0 ra rb vss sky130_fd_pr__res_xhigh_po_0p70 l=1.34",
                                  "XR1 ra rb vss sky130_fd_pr__res_xhigh_po_0p69_x L=1.335 mult=1 m=1"])
def test_resistor_the_mapping_misses_is_refused(card):
    with pytest.raises(CheckError, match="cannot be mapped"):
        map_resistors(f"* res_xhigh_po in a comment is left alone\n{card}\n")


@pytest.mark.parametrize("width, passed", [(0.6949, True), (0.6951, False), (0.6851, True), (0.6849, False)])
@pytest.mark.parametrize("form", ["XR1 a b c sky130_fd_pr__res_xhigh_po_0p69 W={width} L=1.335 mult=1 m=1",
                                  "X3 a b c sky130_fd_pr__res_xhigh_po_0p69 l=1.34 w={width}"])
def test_drawn_width_just_past_the_tolerance(form, width, passed):
    card = form.format(width=width)
    if passed:
        assert resistor(card).width == 0.69
    else:
        with pytest.raises(CheckError, match=f"gives w={width}"):
            resistor(card)


# bench and inputs

def test_bench_matches_the_project_gm_bench():
    configuration = (ROOT / "signoff" / "sky130.toml").read_text()
    deck = re.search(r'^name = "gm"\s*\ndeck = "([^"]+)"', configuration, re.M)[1]
    lines = [line.strip() for line in (ROOT / deck).read_text().split("\n")]
    wanted = [line for line in lines if line.split()[:1] and line.split()[0].lower() in
              ("vdd", "vvcm", "vinp", "vinn", "voutp", "voutn", "ac")]
    wanted += [line for line in lines if re.match(r"(let|print) gm_uav\b", line)]
    assert len(wanted) == 9
    for line in wanted:
        assert line in GM_BENCH.split("\n")


def test_bench_reads_the_supply_as_the_project_supply_bench():
    lines = [line.strip() for line in (ROOT / "benches" / "supply.sp").read_text().split("\n")]
    wanted = [line for line in lines if re.match(r"(let|print) idd_ua\b|\.nodeset|op$", line)]
    assert len(wanted) == 4
    for line in wanted:
        assert line in GM_BENCH.split("\n")


def test_deck_ties_the_ports_to_the_bench():
    ports, _ = cell_resistors((CASES / "every_width.spice").read_text(), "every_width")
    deck = gm_deck("every_width", ports, "", "* models", CORNER["slow_cold"], ".param vcm=1.12")
    assert "xdut inp inn outp outn vcm vdd 0 0 every_width" in deck.split("\n")
    assert ".nodeset v(xdut.rc)={vcm + 0.13} v(xdut.ra)={vcm} v(xdut.rb)={vcm}" in deck.split("\n")
    assert ".temp -40" in deck.split("\n")
    assert ".param vdd=1.62" in deck.split("\n")


def test_port_without_a_bench_net_is_refused():
    ports, _ = cell_resistors((CASES / "bias_pin.spice").read_text(), "bias_pin")
    with pytest.raises(CheckError, match="port ibias"):
        gm_deck("bias_pin", ports, "", "* models", CORNER["tt"], ".param vcm=1.12")


def test_vcm_is_read_from_the_parameter_file():
    cards, vcm = parameter_lines(ROOT / "benches" / "sky130.param")
    assert cards.startswith(".param")
    assert 0.5 < vcm < 1.5


@pytest.mark.parametrize("case", ["no_vcm.param", "garbled_vcm.param", "nokit.param"])
def test_parameter_file_without_vcm_is_refused(case):
    with pytest.raises(CheckError):
        parameter_lines(CASES / case)


def test_resistor_corner_files_are_moved(tmp_path):
    library = Path(gm_generic.library_path())
    typical = corner_models(library, "ss", "typ")
    high = corner_models(library, "ss", "high")
    assert "res_typical__cap_typical" in typical
    assert "res_high__cap_high" in high and "res_typical" not in high
    with pytest.raises(CheckError, match="no section nokit"):
        corner_models(library, "nokit", "typ")
    empty = tmp_path / "empty.lib.spice"
    empty.write_text(".lib ss\n.param mc_mm_switch=0\n.endl ss\n")
    with pytest.raises(CheckError, match="no typical resistor"):
        corner_models(empty, "ss", "high")


# logs

def test_good_log_gives_its_figure():
    assert read_log((CASES / "good.log").read_text(), "gm_uav") == pytest.approx(38.906317207)


@pytest.mark.parametrize("case, message", [("no_figure", "no gm_uav"), ("garbled_figure", "is no number"),
                                           ("twice", "printed 2 times"), ("error", "unknown subckt"),
                                           ("aborted", "aborted")])
def test_bad_log_is_refused(case, message):
    with pytest.raises(CheckError, match=re.escape(message)):
        read_log((CASES / f"{case}.log").read_text(), "gm_uav")


def test_figure_of_another_name_is_not_taken():
    with pytest.raises(CheckError):
        read_figure("gm_uav_old = 40\n", "gm_uav")


# runs that fail

def test_ngspice_error_is_refused(tmp_path):
    with pytest.raises(CheckError, match="nokit_resistor"):
        simulate(tmp_path / "run", (CASES / "unknown_model.sp").read_text(), "gm_uav", timeout=60)


def test_time_out_is_refused(tmp_path):
    with pytest.raises(CheckError, match="took over 1 s"):
        simulate(tmp_path / "run", (CASES / "slow.sp").read_text(), "gm_uav", timeout=1)


def test_missing_ngspice_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="ngspice is not on PATH"):
        simulate(tmp_path / "run", (CASES / "unknown_model.sp").read_text(), "gm_uav", timeout=60)


def stand_in_ngspice(folder, status):
    path = folder / "bin" / "ngspice"
    path.parent.mkdir()
    path.write_text(f"#!/bin/sh\necho 'gm_uav = 4.0e+01'\nexit {status}\n")
    path.chmod(0o755)
    return path.parent


def test_crash_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(stand_in_ngspice(tmp_path, 139)))
    with pytest.raises(CheckError, match="exited with 139"):
        simulate(tmp_path / "run", "crash\n.end\n", "gm_uav", timeout=60)


def test_clean_exit_gives_the_figure(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(stand_in_ngspice(tmp_path, 0)))
    assert simulate(tmp_path / "run", "clean\n.end\n", "gm_uav", timeout=60) == 40.0


def test_figures_of_one_log(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(stand_in_ngspice(tmp_path, 0)))
    with pytest.raises(CheckError, match="no idd_ua in the log"):
        simulate(tmp_path / "run", "clean\n.end\n", ("gm_uav", "idd_ua"), timeout=60)
    log = "idd_ua = 1.4270e+02\ngm_uav = 3.8906e+01\n"
    assert read_log(log, ("gm_uav", "idd_ua")) == {"gm_uav": 38.906, "idd_ua": 142.70}


@pytest.mark.parametrize("arguments", [
    [str(CASES / "nokit.spice")],
    [str(CASES / "no_resistor.spice"), "--cell", "no_resistor"],
    [str(CASES / "every_width.spice"), "--cell", "every_width", "--parameters", str(CASES / "no_vcm.param")],
])
def test_main_cannot_run(arguments, tmp_path, capsys):
    assert main([*arguments, "--out", str(tmp_path)]) == 2
    error = capsys.readouterr().err.strip()
    assert error.startswith("gm_generic: cannot run:")
    assert "\n" not in error


def test_main_with_an_unwritable_output(tmp_path, capsys):
    blocked = tmp_path / "blocked"
    blocked.write_text("")
    assert main([str(CASES / "every_width.spice"), "--cell", "every_width", "--out", str(blocked)]) == 2
    error = capsys.readouterr().err.strip()
    assert error.startswith("gm_generic: cannot run:")
    assert "\n" not in error


def test_main_without_the_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert main([str(CASES / "every_width.spice"), "--cell", "every_width", "--out", str(tmp_path)]) == 2
    assert "model library" in capsys.readouterr().err


def result(figures, resistances):
    units = [Resistor("XR1", ("a", "b", "c"), "sky130_fd_pr__res_xhigh_po_0p69", 0.69, 1.335, ())]
    return {"cell": "feedforward_ota", "library": "libs.tech/ngspice", "vcm": 1.12, "units": units,
            "figures": figures, "resistances": resistances, "rows": judge_rows(figures),
            "unit": judge_unit(resistances)}


NO_ROWS = "dacprims:cell:filter   not built yet\n"


@pytest.mark.parametrize("low, slow_cold, status", [(30.19, 1.270, 0), (29.99, 1.270, 1), (30.19, 1.149, 1)])
def test_main_exit_status(low, slow_cold, status, tmp_path, monkeypatch, capsys):
    figures = case_figures(slow_cold={"gm_uav": low})
    monkeypatch.setattr(gm_generic, "check", lambda *arguments: result(figures, unit(slow_cold, 0.785)))
    assert main(["draft.spice", "--pending", str(pending(tmp_path, NO_ROWS))]) == status
    table = capsys.readouterr().out
    assert re.search(rf"^slow_cold +ss +1\.62 +-40 +high +{low:.2f}( +out)? +150\.0$", table, re.M)
    assert ("out" in table) is (low < 30)
    assert ("FAIL" in table) is (status == 1)


@pytest.mark.parametrize("idd, listed, status, state", [
    (250.0, "", 0, "supply_crossings_ua pass"),
    (250.1, "", 1, "supply_crossings_ua FAIL"),
    (250.1, "dacprims:gm_generic:supply_crossings_ua   over\n", 0, "supply_crossings_ua open"),
    (250.0, "dacprims:gm_generic:supply_crossings_ua   over\n", 1, "supply_crossings_ua LISTED BUT MET"),
    (250.1, "dacprims:gm_generic:supply_ua   over\n", 1, "supply_crossings_ua FAIL"),
])
def test_main_with_the_pending_list(idd, listed, status, state, tmp_path, monkeypatch, capsys):
    figures = case_figures(ss_low_r_85c_1v98={"idd_ua": idd})
    monkeypatch.setattr(gm_generic, "check", lambda *arguments: result(figures, unit(1.270, 0.785)))
    assert main(["draft.spice", "--pending", str(pending(tmp_path, NO_ROWS + listed))]) == status
    table = capsys.readouterr().out
    assert re.search(rf"^{state}: at most 250 uA at the crossings, least margin", table, re.M)
    assert re.search(rf"^ss_low_r_85c_1v98 +ss +1\.98 +85 +low +40\.00 +{idd:.1f}{' out' if idd > 250 else ''}$",
                     table, re.M)


def test_main_refuses_a_garbled_pending_list(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gm_generic, "check", lambda *arguments: pytest.fail("ran before the pending list was read"))
    assert main(["draft.spice", "--pending", str(pending(tmp_path, "dacprims:gm_generic:gm_uav\n"))]) == 2
    assert "without a reason" in capsys.readouterr().err


def stand_in_runs(figures, resistances, decks):
    def run_all(jobs, timeout):
        decks.update({key: deck for key, _, deck, _ in jobs})
        return {key: (figures if key[0] == "gm" else resistances)[key[1]] for key, *_ in jobs}
    return run_all


@pytest.mark.parametrize("low, slow_cold, status", [(30.01, 1.270, 0), (29.99, 1.270, 1), (30.01, 1.149, 1)])
def test_main_on_the_extracted_form(low, slow_cold, status, tmp_path, monkeypatch, capsys):
    figures = case_figures(slow_cold={"gm_uav": low})
    decks = {}
    monkeypatch.setattr(gm_generic, "run_all", stand_in_runs(figures, unit(slow_cold, 0.785), decks))
    assert main([str(CASES / "extracted.spice"), "--cell", "extracted", "--out", str(tmp_path),
                 "--pending", str(pending(tmp_path, NO_ROWS))]) == status
    table = capsys.readouterr().out
    assert "4 res_xhigh_po instances mapped, w 0.69 1 1.41 um" in table
    assert "unit X1 as sky130_fd_pr__res_xhigh_po w=0.69 l=1.34" in table
    assert re.search(rf"^slow_cold +ss +1\.62 +-40 +high +{low:.2f}( +out)? +150\.0$", table, re.M)
    assert ("FAIL" in table) is (status == 1)
    assert set(decks) == {*(("gm", corner.name) for corner in [*CORNERS, *CROSSINGS]),
                          ("unit", "tt"), ("unit", "slow_cold"), ("unit", "fast_hot")}

    deck = decks[("gm", "slow_cold")].split("\n")
    assert "xdut inp inn outp outn vcm vdd 0 0 extracted" in deck
    assert "X3 ra net_112_5_37_17 vss sky130_fd_pr__res_xhigh_po w=0.69 l=1.34" in deck
    assert "X4 da vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in deck
    assert "Cw0 cr1 cr2 9.49056e-15" in deck
    assert not any(re.search(r"res_xhigh_po_\dp", line) for line in deck)


@pytest.mark.parametrize("cell, message", [("no_resistor", "holds no res_xhigh_po"), ("r_card", "cannot be mapped")])
def test_main_cannot_run_on_an_extracted_netlist_without_a_mapped_resistor(cell, message, tmp_path, monkeypatch,
                                                                           capsys):
    monkeypatch.setattr(gm_generic, "run_all", stand_in_runs({}, {}, {}))
    assert main([str(CASES / "extracted_faults.spice"), "--cell", cell, "--out", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("gm_generic: cannot run:")
    assert message in error


# one real unit run at two corners

def test_unit_run_on_the_kit(tmp_path):
    text = (CASES / "every_width.spice").read_text()
    _, found = map_resistors(text)
    unit = next(unit for unit in found if unit.name == "XR2")
    values = unit_resistances(unit, [CORNER["tt"], CORNER["slow_cold"]], tmp_path, timeout=120)
    assert values["tt"] == pytest.approx(12931, rel=0.002)
    assert abs(values["slow_cold"] / values["tt"] - UNIT_RATIOS["slow_cold"]) <= UNIT_TOLERANCE


# the supply figure against the currents of the devices on vdd, at tt on the schematic

def test_supply_against_the_device_currents(tmp_path):
    netlist = tmp_path / "feedforward_ota.spice"
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    subprocess.run([str(ROOT / "xschem" / "netlist"), "sky130", "feedforward_ota", str(netlist)],
                   env={**os.environ, "HOME": str(home)}, check=True, capture_output=True)
    text = netlist.read_text()
    ports, _ = cell_resistors(text, "feedforward_ota")
    mapped, _ = map_resistors(text)
    cards, _ = parameter_lines(ROOT / "benches" / "sky130.param")
    deck = gm_deck("feedforward_ota", ports, mapped, corner_models(gm_generic.library_path(), "tt", "typ"),
                   CORNER["tt"], cards)

    on_vdd = re.findall(r"^(XM\w+) (\S+) \S+ (\S+) \S+ (sky130_fd_pr__[np]fet_01v8)", text, re.M)
    terms = [f"abs(@m.xdut.{name.lower()}.m{model}[id])" for name, drain, source, model in on_vdd
             if "vdd" in (drain, source)]
    assert len(terms) > 20
    sum_lines = [f"let idd_devices = 1e6 * ({' + '.join(terms)})", "print idd_devices"]
    deck = deck.replace("print idd_ua\n", "print idd_ua\n" + "\n".join(sum_lines) + "\n")
    values = simulate(tmp_path / "run", deck, ("idd_ua", "idd_devices"), timeout=120)
    assert 100 < values["idd_ua"] < 250
    assert values["idd_ua"] == pytest.approx(values["idd_devices"], rel=0.002)
