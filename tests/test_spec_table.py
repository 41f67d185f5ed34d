import pytest

from dacprims.analysis import AnalysisError
from dacprims.analysis.spec_table import main, margin, read_rows, read_values, table

from conftest import CASES

FOLDER = CASES / "spec_table"
CORNERS = ["tt", "slow"]


def rows_of(lines):
    """Cells of each row, cut at the columns of the table's rule."""
    spans, start = [], 0
    for part in lines[0].split(" "):
        spans.append((start, start + len(part)))
        start += len(part) + 1
    return {line.split()[0]: [line[a:b].strip() for a, b in spans] for line in lines[3:-1]}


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


@pytest.mark.parametrize("order", [(1.05, 0.92), (0.92, 1.05)])
def test_worst_of_two_values_in_either_order(tmp_path, order):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(
        f"startup_ratio,{corner},{value},,layout\n" for corner in CORNERS for value in order))
    found = rows_of(table(read_values(path), read_rows([FOLDER / "rows.toml"]), CORNERS))
    assert found["startup_ratio"][2:4] == ["0.92", "0.92"]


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
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnokit_row,tt,1,,layout\n")
    with pytest.raises(AnalysisError, match="no configuration holds"):
        table(read_values(path), read_rows([FOLDER / "rows.toml"]), CORNERS)


def test_schematic_values_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nthd_pct,tt,0.5,%,schematic\n")
    with pytest.raises(AnalysisError, match="schematic netlist, not of the layout"):
        table(read_values(path), read_rows([FOLDER / "rows.toml"]), CORNERS)


def test_command_exits_2_on_a_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "none.csv"), "--config", str(FOLDER / "rows.toml")]) == 2
    assert "no such file" in capsys.readouterr().err
