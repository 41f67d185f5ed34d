import re
from pathlib import Path

import numpy as np

from dacprims.analysis import AnalysisError

NUMBER = re.compile(r"-?\d\.\d+e[+-]\d{2,3}")


class Table:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    def scale(self, name):
        if self.names[0] != name:
            raise AnalysisError(f"{self.path}: the scale is {self.names[0]}, not {name}")
        return self.data[:, 0]

    def _indices(self, name):
        return [index for index, each in enumerate(self.names) if index and each == name]

    def _missing(self, name):
        names = ", ".join(dict.fromkeys(self.names[1:]))
        return AnalysisError(f"{self.path}: no column {name} among {names}")

    def real(self, name):
        indices = self._indices(name)
        if not indices:
            raise self._missing(name)
        if len(indices) == 2 and indices[1] == indices[0] + 1:
            raise AnalysisError(f"{self.path}: column {name} is complex where a real one is needed")
        if len(indices) > 1:
            raise AnalysisError(f"{self.path}: column {name} appears {len(indices)} times")
        return self.data[:, indices[0]]

    def complex(self, name):
        # ngspice writes a complex vector as two columns of one name, the real part first
        indices = self._indices(name)
        if len(indices) == 2 and indices[1] == indices[0] + 1:
            return self.data[:, indices[0]] + 1j * self.data[:, indices[1]]
        if len(indices) == 1:
            raise AnalysisError(f"{self.path}: column {name} is real where the complex vector is needed")
        if indices:
            raise AnalysisError(f"{self.path}: column {name} appears {len(indices)} times")
        if f"real({name})" in self.names and f"imag({name})" in self.names:
            return self.real(f"real({name})") + 1j * self.real(f"imag({name})")
        raise self._missing(name)


def read_text(path):
    """The text of a file that a simulation wrote, or an AnalysisError naming the file."""
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"{path}: no such file")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AnalysisError(f"{path}: unreadable ({error})") from None


def read(path):
    """A table as ngspice's wrdata writes it with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    text = read_text(path)
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise AnalysisError(f"{path}: empty file")

    # a run killed while writing leaves the last line without its newline
    if not text.endswith("\n"):
        raise AnalysisError(f"{path}:{lines[-1][0]}: the last line is cut short")

    # header
    names = lines[0][1]
    if NUMBER.fullmatch(names[0]):
        raise AnalysisError(f"{path}: no header of vector names (set wr_vecnames before wrdata)")
    if names[0] in names[1:]:
        raise AnalysisError(f"{path}: the scale {names[0]} is repeated (set wr_singlescale before wrdata)")
    if len(names) < 2:
        raise AnalysisError(f"{path}: no vector beside the scale {names[0]}")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise AnalysisError(f"{path}:{number}: {len(fields)} values where the header names {len(names)}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise AnalysisError(f"{path}:{number}: {field!r} is not a number as ngspice writes one")
        rows.append([float(field) for field in fields])
    if not rows:
        raise AnalysisError(f"{path}: a header and no data")
    return Table(path, names, np.array(rows))


def write(path, names, columns):
    """Writes columns in the form that read accepts, spaced exactly as ngspice spaces them."""
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(lines) + "\n")

