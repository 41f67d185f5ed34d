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

    for name in ("thd.png", "transfer.png", "transconductance.png"):
        print(OUTPUT / name)


if __name__ == "__main__":
    main()
