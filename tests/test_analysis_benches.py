import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from dacprims.analysis import wrdata

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "analysis"

# the start-up file and the option that signoff gives ngspice for sky130
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
OPTIONS = ".option seed=1"

VALUE = re.compile(r"(?m)^(\w+) = (\S+)$")
ERROR = re.compile(r"(?m)^\s*(?:Error|ERROR|Fatal|FATAL)\b.*$|^.*Timestep too small.*$")
CORE = "@m.xdut.xmk2_1.msky130_fd_pr__nfet_01v8[id]"
FREQUENCY = 1e6


# the benches need the kit's models and xschem, not the session's layout build
@pytest.fixture(scope="session")
def all_built():
    return {}


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    path = folder / "feedforward_ota.spice"
    subprocess.run([str(ROOT / "xschem" / "netlist"), "sky130", "feedforward_ota", str(path)],
                   env={**os.environ, "HOME": str(home)}, check=True, capture_output=True)
    return path.read_text()


@dataclass
class Run:
    folder: Path
    errors: list
    figures: dict
    log: str


def simulate(folder, cells, deck, extra=()):
    """A bench deck at tt on the given cells, assembled as signoff assembles it, with extra lines after its own."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    body = [line for line in deck.read_text().splitlines()[1:] if line.strip().lower() != ".end"]
    header = [f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt", OPTIONS, ".temp 27",
              ".param vdd=1.8", f'.include "{ROOT / "benches" / "sky130.param"}"']
    (folder / "run.sp").write_text("\n".join([f"* {deck.name} at tt", *header, ".include cells.spice", *body, *extra,
                                              ".end", ""]))
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "HOME": str(folder), "SPICE_USERINIT_DIR": str(folder),
                                 "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    figures = {}
    for name, value in VALUE.findall(result.stdout):
        figures.setdefault(name, []).append(float(value))
    errors = ERROR.findall(log) + [f"exit code {result.returncode}"] * (result.returncode != 0)
    return Run(folder, errors, figures, log)


def clean(run):
    assert not run.errors, f"{run.folder}: {run.errors}"
    return run.figures


def fundamental(path, column, periods=2):
    """Amplitude at FREQUENCY of the last whole periods of a wrdata column."""
    table = wrdata.read(path)
    time, value = table.scale("time"), table.real(column)
    grid = time[-1] - periods / FREQUENCY + np.arange(periods * 1024) / (1024 * FREQUENCY)
    samples = np.interp(grid, time, value)
    return 2 * abs(np.fft.rfft(samples)[periods]) / len(samples)


def test_gm_against_replica_resistor(netlist, tmp_path):
    # a copy of the three units from rc to ra, held at the voltages of their ends and with the
    # same terminal order, gives R as the model simulates it at that bias
    names = {"rc": "copyc", "rm1": "copy1", "rm2": "copy2", "ra": "copya", "vss": "0"}
    units = [" ".join([f"x{words[0].lower()}copy", *(names[node] for node in words[1:4]), *words[4:]])
             for words in (line.split() for line in netlist.splitlines()) if re.fullmatch(r"XRA\d", words[0] if words else "")]
    assert len(units) == 3
    extra = ["bcopyc copy 0 v = v(xdut.rc)", "bcopya copya 0 v = v(xdut.ra)", "vmeter copy copyc 0", *units,
             ".control", "op", "let r_ohm = (v(copyc) - v(copya)) / i(vmeter)", "print r_ohm", ".endc"]
    figures = clean(simulate(tmp_path, netlist, BENCHES / "gm.sp", extra))

    # gm is (g1 + g3 (1 - g2 R)) / 2, which is 1/(2R) where g R = 1; the draft read 0.982 at tt
    gm, resistance = figures["gm_uav"][0] * 1e-6, figures["r_ohm"][0]
    assert 0.97 < gm * 2 * resistance < 1.03


def test_psrr_against_transient(netlist, tmp_path):
    # one output source unit narrowed from 63.5 to 50 um gives a supply path that the bench reads within 40 to 70 dB
    source = "XMO1B1 outp n2 vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=63.5 "
    assert netlist.count(source) == 1
    cells = netlist.replace(source, source.replace("W=63.5", "W=50"))
    figures = clean(simulate(tmp_path / "ac", cells, BENCHES / "psrr.sp"))
    clean(simulate(tmp_path / "tran", cells, CASES / "psrr_tran.sp"))

    # both transients drive 10 mV at 1 MHz
    gdd = fundamental(tmp_path / "tran" / "supply.txt", "supply") / 0.01
    gm = fundamental(tmp_path / "tran" / "input.txt", "input") / 0.01
    psrr_db = figures["psrr_db"][0]
    assert 40 < psrr_db < 70
    assert psrr_db == pytest.approx(20 * math.log10(gm / gdd), abs=0.1)


@pytest.mark.parametrize("dead", [False, True])
def test_startup_against_core_current(netlist, tmp_path, dead):
    # without its start-up device the core stays off through both ramps
    cells = netlist
    if dead:
        cells = "\n".join(line for line in netlist.splitlines() if not line.startswith("XMU3 "))
        assert len(cells.splitlines()) == len(netlist.splitlines()) - 1
    extra = [f".save all {CORE}", ".control", "setplot op1", f"let core_op = {CORE}", "print core_op"]
    for plot in ("tran1", "tran2"):
        extra += [f"setplot {plot}", f"let core_end = {CORE}[length({CORE}) - 1]", "print core_end"]
    figures = clean(simulate(tmp_path, cells, BENCHES / "startup.sp", extra + [".endc"]))

    assert len(figures["bias_ratio"]) == 2
    for ratio, core_end in zip(figures["bias_ratio"], figures["core_end"]):
        assert ratio == pytest.approx(core_end / figures["core_op"][0], rel=0.1)
        assert (ratio < 0.01) if dead else (0.9 < ratio < 1.1)


@pytest.mark.parametrize("gain", [1e-5, -1e-5])
def test_swing_common_mode_either_side(gain, tmp_path):
    # the stand-in's common mode crosses vcm and reaches further on one side, which the sign
    # of cm_gain chooses, and the figure must be the larger excursion in both orders
    extra = [f".param cm_gain={gain}", ".control", "let cm = (v(outp) + v(outn)) / 2 - v(vcm)", "wrdata cm.txt cm",
             ".endc"]
    run = simulate(tmp_path, (CASES / "swing_standin.spice").read_text(), BENCHES / "swing.sp", extra)
    figures = clean(run)

    table = wrdata.read(tmp_path / "cm.txt")
    measured = table.real("cm")[table.scale("time") >= 3e-6]
    high, low = 1000 * measured.max(), -1000 * measured.min()
    assert high > 5 and low > 5
    assert abs(high - low) > 5
    assert (high > low) == (gain < 0)
    assert figures["swing_cm_mv"] == [pytest.approx(max(high, low), rel=1e-6)]

    # the drive is sized from the ac gain, and the output starts centred
    swing = float(re.search(r"differential output of (\S+) Vpp", run.log)[1])
    assert swing == pytest.approx(0.4, rel=0.01)
    vod = wrdata.read(tmp_path / "swing.txt")
    assert abs(np.mean(vod.real("vod")[vod.scale("time") >= 3e-6])) < 0.005


@pytest.mark.parametrize("deck, renamed, words, figure", [
    ("gm.sp", "ra", "v(xdut.ra)", "replica_cm_mv"),
    ("supply.sp", "rb", "v(xdut.rb)", "replica_cm_mv"),
    ("sky130/replica.sp", "XM3A1", "xm3a1", "g3r"),
])
def test_missing_probe_fails(netlist, tmp_path, deck, renamed, words, figure):
    # an extracted netlist without the label, or with renumbered devices, must void the run
    cells = re.sub(rf"(?m)(?<=[ \n]){renamed}(?= )", f"{renamed}_gone", netlist)
    assert cells != netlist
    run = simulate(tmp_path, cells, BENCHES / deck)
    assert run.errors
    assert words in run.log.lower()
    assert figure not in run.figures
