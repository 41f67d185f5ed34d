from pathlib import Path

import pytest

from dacprims.analysis import AnalysisError, wrdata

CASES = Path(__file__).resolve().parent / "cases" / "analysis"


# the analysis needs no kit, so the session's layout build is left out
@pytest.fixture(scope="session")
def all_built():
    return {}


@pytest.mark.parametrize("column, words", [
    ("v(out)", ["no column v(out)", "v(in)"]),
    ("h", ["column h is complex"]),
])
def test_wrong_column(column, words, tmp_path):
    path = tmp_path / "table.txt"
    wrdata.write(path, ["time", "v(in)", "h", "h"], [[0, 1e-6], [0, 1], [0, 1], [0, 0]])
    with pytest.raises(AnalysisError) as caught:
        wrdata.read(path).real(column)
    for word in words:
        assert word in str(caught.value)


@pytest.mark.parametrize("case", ["short.txt", "integrator_ac.txt"])
def test_written_as_ngspice_writes(case, tmp_path):
    table = wrdata.read(CASES / case)
    wrdata.write(tmp_path / case, table.names, table.data.T)
    assert (tmp_path / case).read_text() == (CASES / case).read_text()


def test_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    wrdata.write(path, ["frequency", "h", "h", "real(g)", "imag(g)", "m"],
                 [[1e3, 1e4], [1, 0.5], [-0.1, -0.5], [2, 3], [4, 5], [1, 1]])
    table = wrdata.read(path)
    assert list(table.complex("h")) == [1 - 0.1j, 0.5 - 0.5j]
    assert list(table.complex("g")) == [2 + 4j, 3 + 5j]
    with pytest.raises(AnalysisError, match="column m is real"):
        table.complex("m")


# the first lines of a transient as ngspice writes it without one of the two settings
@pytest.mark.parametrize("text, words", [
    (" 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n", ["no header", "wr_vecnames"]),
    (" time            v(a)            time            v(b)           \n"
     " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n", ["repeated", "wr_singlescale"]),
    (" time            v(a)           \n", ["a header and no data"]),
    (" time            v(a)           \n 0.00000000e+00 \n", [":2", "1 values where the header names 2"]),
    (" time            v(a)           \n 0.00000000e+00  nan \n", [":2", "'nan'"]),
])
def test_refused(text, words, tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(AnalysisError) as caught:
        wrdata.read(path)
    for word in words:
        assert word in str(caught.value)


@pytest.mark.parametrize("names, method, column, words", [
    (["time", "a", "b", "a"], "real", "a", ["column a appears 2 times"]),
    (["frequency", "a", "b", "a", "a"], "complex", "a", ["column a appears 3 times"]),
    (["frequency", "a", "a", "b"], "complex", "g", ["no column g among a, b"]),
    (["frequency", "a", "a", "b"], "scale", "time", ["the scale is frequency, not time"]),
])
def test_refused_column(names, method, column, words, tmp_path):
    path = tmp_path / "table.txt"
    wrdata.write(path, names, [[1e3, 1e4]] * len(names))
    with pytest.raises(AnalysisError) as caught:
        getattr(wrdata.read(path), method)(column)
    assert str(caught.value).startswith(f"{path}: ")
    for word in words:
        assert word in str(caught.value)


@pytest.mark.parametrize("content, words", [
    (None, ["no such file"]),
    (b"\x00\x9f\x92\x96 binary\n", ["unreadable", "codec can't decode"]),
    (b" time           \n 0.00000000e+00 \n", ["no vector beside the scale time"]),
])
def test_refused_file(content, words, tmp_path):
    path = tmp_path / "table.txt"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(AnalysisError) as caught:
        wrdata.read(path)
    assert str(caught.value).startswith(f"{path}: ")
    for word in words:
        assert word in str(caught.value)
