import os

import pytest

from dacprims.analysis import AnalysisError, spec_table
from dacprims.analysis.spec_table import main, margin, read_rows, read_values, table

from conftest import CASES

FOLDER = CASES / "spec_table"
CORNERS = ["tt", "slow"]
ARGS = [str(FOLDER / "values.csv"), "--config", str(FOLDER / "rows.toml"), "--corners", "tt,slow", "--cell", "ota",
        "--run", str(FOLDER / "run.json")]


def rows_of(lines):
    """Cells of each row, cut at the columns of the table's rule."""
    spans, start = [], 0
    for part in lines[0].split(" "):
        spans.append((start, start + len(part)))
        start += len(part) + 1
    return {line.split()[0]: [line[a:b].strip() for a, b in spans] for line in lines[3:-1]}


def values_with(tmp_path, drop=(), add=()):
    """The case's values without the lines that start with any of drop, and with the lines add."""
    lines = [line for line in (FOLDER / "values.csv").read_text().splitlines() if not line.startswith(tuple(drop))]
    (tmp_path / "values.csv").write_text("\n".join([*lines, *add]) + "\n")
    return read_values(tmp_path / "values.csv")


def test_margin_to_the_nearer_bound():
    assert margin(0.3314, None, 1.0) == pytest.approx(0.6686)
    assert margin(33.33, 30, 50) == pytest.approx(3.33)
    assert margin(46.0, 30, 50) == pytest.approx(4.0)


def test_margin_just_past_a_limit_is_negative():
    assert margin(1.0001, None, 1.0) == pytest.approx(-0.0001)
    assert margin(29.999, 30, 50) == pytest.approx(-0.001)


def test_margin_without_bounds_refused():
    with pytest.raises(AnalysisError, match="neither a lower nor an upper bound"):
        margin(1.0, None, None)


def test_table_shows_the_corner_value_of_least_margin_and_the_missed_corner():
    found = rows_of(table(read_values(FOLDER / "values.csv"), read_rows([FOLDER / "rows.toml"]), CORNERS))
    # 0.92 lies 0.02 inside 0.9, 1.05 lies 0.05 inside 1.1, so 0.92 is shown
    assert found["startup_ratio"][2] == "0.92"
    assert float(found["startup_ratio"][4]) == pytest.approx(0.02)
    assert found["thd_pct"][4] == "-0.0001 (missed)"
    assert found["area_um2"][2:] == ["120", "", "-20 (missed) (stretch)"]


@pytest.mark.parametrize("order", [(1.05, 0.92), (0.92, 1.05)])
def test_worst_of_two_values_in_either_order(tmp_path, order):
    add = [f"startup_ratio,{corner},{value},,layout" for corner in CORNERS for value in order]
    found = rows_of(table(values_with(tmp_path, ["startup_ratio,"], add), read_rows([FOLDER / "rows.toml"]), CORNERS))
    assert found["startup_ratio"][2:4] == ["0.92", "0.92"]


@pytest.mark.parametrize("order", [(0.9, 0.2, 0.3), (0.2, 0.3, 0.9)])
def test_samples_shown_as_their_range_with_the_least_margin_in_either_order(tmp_path, order):
    add = [f"thd_mismatch_pct,tt sample {number},{value},%,layout" for number, value in enumerate(order, 1)]
    found = rows_of(table(values_with(tmp_path, ["thd_mismatch_pct,"], add), read_rows([FOLDER / "rows.toml"]), CORNERS))
    assert found["thd_mismatch_pct"][2:4] == ["0.2 to 0.9 (3 samples)", ""]
    assert float(found["thd_mismatch_pct"][4]) == pytest.approx(0.1)


def test_row_without_values_fails(tmp_path):
    with pytest.raises(AnalysisError, match="rows without values: startup_ratio"):
        table(values_with(tmp_path, ["startup_ratio,"]), read_rows([FOLDER / "rows.toml"]), CORNERS)


def test_row_given_as_absent_is_shown_not_built(tmp_path):
    found = rows_of(table(values_with(tmp_path, ["startup_ratio,"]), read_rows([FOLDER / "rows.toml"]), CORNERS,
                          absent=["startup_ratio"]))
    assert found["startup_ratio"][2:] == ["not built", "", ""]


@pytest.mark.parametrize("absent, message", [("startup_ratio", "not built, and has values"),
                                             ("comparator_delay_ns", "not built, and is no row of the table")])
def test_absent_row_with_values_or_of_no_table_fails(absent, message):
    rows = read_rows([FOLDER / "rows.toml", FOLDER / "comparator.toml"])
    with pytest.raises(AnalysisError, match=message):
        table(read_values(FOLDER / "values.csv"), rows, CORNERS, cell="ota", absent=[absent])


def test_rows_of_another_cell_are_left_out():
    rows = read_rows([FOLDER / "rows.toml", FOLDER / "comparator.toml"])
    assert "comparator_delay_ns" not in rows_of(table(read_values(FOLDER / "values.csv"), rows, CORNERS, cell="ota"))
    with pytest.raises(AnalysisError, match="rows without values: comparator_delay_ns"):
        table(read_values(FOLDER / "values.csv"), rows, CORNERS)


@pytest.mark.parametrize("drop, add, message", [
    (["thd_pct,"], ["thd_pct,tx,0.5,%,layout"], "a value at 'tx', which is no place of it"),
    ([], ["thd_pct,tt sample 1,0.5,%,layout"], "a value at 'tt sample 1'"),
    (["area_um2,"], ["area_um2,tt,120,um2,layout"], "a value at 'tt'"),
    (["thd_mismatch_pct,tt sample 3"], ["thd_mismatch_pct,slow sample 3,0.25,%,layout"], "'slow sample 3'"),
    (["thd_mismatch_pct,tt sample 3"], [], "2 samples at tt, numbered 1 to 2, where samples = 3 asks for 3"),
])
def test_value_at_a_place_signoff_never_writes_or_too_few_samples_fail(tmp_path, drop, add, message):
    with pytest.raises(AnalysisError, match=message):
        table(values_with(tmp_path, drop, add), read_rows([FOLDER / "rows.toml"]), CORNERS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(AnalysisError, match="no such file"):
        read_values(tmp_path / "values.csv")


def test_garbled_value_fails():
    with pytest.raises(AnalysisError, match="is no number"):
        read_values(FOLDER / "garbled.csv")


def test_wrong_header_fails():
    with pytest.raises(AnalysisError, match="the header is not"):
        read_values(FOLDER / "header.csv")


def test_corner_without_a_value_fails():
    with pytest.raises(AnalysisError, match="no value at fast"):
        table(read_values(FOLDER / "values.csv"), read_rows([FOLDER / "rows.toml"]), ["tt", "slow", "fast"])


def test_value_of_an_unknown_row_fails(tmp_path):
    with pytest.raises(AnalysisError, match="no configuration holds"):
        table(values_with(tmp_path, add=["nokit_row,tt,1,,layout"]), read_rows([FOLDER / "rows.toml"]), CORNERS)


def test_schematic_values_refused(tmp_path):
    with pytest.raises(AnalysisError, match="schematic netlist, not of the layout"):
        table(values_with(tmp_path, add=["thd_pct,tt,0.5,%,schematic"]), read_rows([FOLDER / "rows.toml"]), CORNERS)


def test_command_exits_2_on_a_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "none.csv"), *ARGS[1:]]) == 2
    assert "no such file" in capsys.readouterr().err


def test_command_writes_the_table_under_a_header_naming_the_run(tmp_path):
    assert main([*ARGS, "--out", str(tmp_path / "table.rst")]) == 0
    assert os.listdir(tmp_path) == ["table.rst"]
    text = (tmp_path / "table.rst").read_text().splitlines()
    assert "at commit 0bbaf86 on 2026-12-24T21:06:00+00:00" in text[2]
    assert text[4].startswith("====") and "thd_pct" in text[7]


@pytest.mark.parametrize("record, message", [
    (None, "no such file"),
    ('{"date": "2026-12-24T21:06:00+00:00", "commit": ', "unreadable"),
    ('["2026-12-24T21:06:00+00:00", "0bbaf86"]', "no run record"),
    ('{"date": "2026-12-24T21:06:00+00:00"}', "names no commit of the run"),
    ('{"verdict": "PASS"}', "names no date and no commit of the run"),
    ('{"date": "yesterday", "commit": "0bbaf86"}', "'yesterday' is no date"),
    ('{"date": "2026-12-24T21:06:00+00:00", "commit": "main"}', "'main' is no commit"),
])
def test_run_record_without_a_date_or_commit_fails(tmp_path, capsys, record, message):
    if record is not None:
        (tmp_path / "run.json").write_text(record)
    assert main([*ARGS[:-1], str(tmp_path / "run.json")]) == 2
    assert message in capsys.readouterr().err


def test_failed_table_leaves_the_old_one_and_no_file_behind(tmp_path):
    out = tmp_path / "table.rst"
    out.write_text("the old table\n")
    values_with(tmp_path, ["startup_ratio,"])
    assert main([str(tmp_path / "values.csv"), *ARGS[1:], "--out", str(out)]) == 2
    assert out.read_text() == "the old table\n"
    assert sorted(os.listdir(tmp_path)) == ["table.rst", "values.csv"]


def test_failed_write_leaves_the_old_table_and_no_file_behind(tmp_path, monkeypatch):
    out = tmp_path / "table.rst"
    out.write_text("the old table\n")

    def refuse(*_):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(spec_table.os, "replace", refuse)
    assert main([*ARGS, "--out", str(out)]) == 2
    assert out.read_text() == "the old table\n"
    assert os.listdir(tmp_path) == ["table.rst"]
