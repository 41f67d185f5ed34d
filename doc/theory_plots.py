#!/usr/bin/env python3
import datetime
import math
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dacprims.analysis import theory

OUTPUT = ROOT / "doc" / "theory"
RUN = f"python3 doc/theory_plots.py, {datetime.date.today().isoformat()}"
CIRCUITS = [("pair", "(1) simple differential pair"), ("feedforward", "(2) linearized transconductor")]
SATURATION = {"pair": math.sqrt(0.5), "feedforward": 0.5 + math.sqrt(0.5)}
STATED = {"pair": 0.7, "feedforward": 1.2}

# Simulated on sky130 at tt by studies/thd_amplitude/run. OVERDRIVE is the vgs - vth of XM1A1 in
# plain_pair that the same run prints, and must be copied again whenever the table is remade.
SIMULATED = ROOT / "doc" / "theory" / "thd_amplitude_sky130.csv"
COLUMNS = ("amplitude_vpp", "thd_plain_pct", "thd_ota_pct")
CELLS = [("pair", "plain pair", "plain_pair", "thd_plain_pct"),
         ("feedforward", "linearized circuit", "feedforward_ota", "thd_ota_pct")]
OVERDRIVE = 0.2111


def figure(title, ylabel):
    fig, axes = plt.subplots(figsize=(6.4, 4.4))
    axes.set_title(title)
    axes.set_xlabel("x = vIN / (2 (VGS - VT))")
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    fig.text(0.99, 0.01, RUN, ha="right", va="bottom", fontsize=7, color="0.4")
    return fig, axes


def stated(axes, values):
    """The reference's stated saturation points, beside the recomputed ones on the curves."""
    for (circuit, _), color in zip(CIRCUITS, ["C0", "C1"]):
        axes.axvline(STATED[circuit], color=color, linestyle=":", linewidth=1)
        axes.plot([SATURATION[circuit]], [values(circuit, SATURATION[circuit])], "o", color=color, markersize=5)
    axes.plot([], [], "k:", linewidth=1, label="saturation stated in the reference")
    axes.plot([], [], "ko", markersize=5, label="saturation recomputed")


def save(fig, axes, name):
    axes.legend(fontsize=8)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(OUTPUT / name, dpi=110)
    plt.close(fig)


def main():
    plt.switch_backend("Agg")
    OUTPUT.mkdir(parents=True, exist_ok=True)
    x = np.linspace(0, 1.5, 1501)

    # thd
    amplitude = np.logspace(math.log10(0.05), math.log10(1.5), 200)
    fig, axes = figure("THD against amplitude, harmonics 2 to 9 (reference Figure 4)", "THD (%)")
    for circuit, label in CIRCUITS:
        axes.loglog(amplitude, theory.thd(amplitude, circuit), label=label)
    stated(axes, lambda circuit, value: theory.thd(value, circuit))
    axes.set_xlabel("peak amplitude x")
    save(fig, axes, "thd.png")

    # transfer characteristic
    fig, axes = figure("Transfer characteristic (reference Figure 5)", "iOUT / (2 ISS)")
    for circuit, label in CIRCUITS:
        axes.plot(x, theory.transfer(x, circuit), label=label)
    stated(axes, lambda circuit, value: theory.transfer(value, circuit))
    save(fig, axes, "transfer.png")

    # transconductance
    fig, axes = figure("Transconductance (reference Figure 6)", "gm / g1")
    for circuit, label in CIRCUITS:
        axes.plot(x, theory.transconductance(x, circuit), label=label)
    stated(axes, lambda circuit, value: theory.transconductance(value, circuit))
    save(fig, axes, "transconductance.png")

    # thd simulated on sky130, with x = (Vpp / 2) / (2 (VGS - VT))
    table = np.genfromtxt(SIMULATED, delimiter=",", names=True)
    if table.dtype.names != COLUMNS or not all(np.all(np.isfinite(table[column])) for column in COLUMNS):
        sys.exit(f"{SIMULATED} is not a table of {', '.join(COLUMNS)}")
    peak = np.logspace(math.log10(0.04), math.log10(1.0), 200)
    fig, axes = figure("THD against amplitude, sky130 tt, harmonics 2 to 9", "THD (%)")
    for (circuit, name, cell, column), color in zip(CELLS, ["C0", "C1"]):
        axes.loglog(peak, theory.thd(peak / (4 * OVERDRIVE), circuit), color=color, label=f"equation (3), {name}")
        axes.loglog(table["amplitude_vpp"], table[column], "o--", color=color, markersize=5, label=f"simulated, {cell}")
    axes.set_xlabel(f"differential input amplitude (Vpp), VGS - VT = {1000 * OVERDRIVE:.1f} mV")
    axes.set_ylim(1e-5, 30)
    top = axes.secondary_xaxis("top", functions=(lambda vpp: vpp / (4 * OVERDRIVE), lambda x: 4 * OVERDRIVE * x))
    top.set_xlabel("peak amplitude x")
    save(fig, axes, "thd_sky130.png")

    for name in ("thd.png", "transfer.png", "transconductance.png", "thd_sky130.png"):
        print(OUTPUT / name)


if __name__ == "__main__":
    main()
