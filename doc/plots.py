import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import model  # noqa: E402

TUNING_CORNERS = ("ss_cold", "tt", "ff_hot")
PD_FALL = 10e-9
STEADY_WINDOW = (45e-9, 46.5e-9)


def rows(path):
    with open(path) as stream:
        return list(csv.DictReader(stream))


def frequency_against_vtune(run, output):
    figure, axes = plt.subplots(1, len(TUNING_CORNERS), figsize=(10, 3.6), sharey=True)
    for axis, corner in zip(axes, TUNING_CORNERS):
        folder = run / "tuning" / corner
        points = rows(folder / "model_points.csv")
        for code in range(8):
            mine = [row for row in points if int(row["code"]) == code]
            line, = axis.plot([float(row["vtune"]) for row in mine], [float(row["model_hz"]) / 1e9 for row in mine], lw=1)
            ends = [row for row in rows(folder / "model_comparison.csv") if int(row["code"]) == code]
            axis.plot([0.1 if row["end"] == "lo" else 1.1 for row in ends], [float(row["transistor_hz"]) / 1e9 for row in ends],
                      "o", color=line.get_color(), ms=4)
        axis.axhspan(2.40, 2.80, color="0.9", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("vtune (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    axes[0].plot([], [], "k-", lw=1, label="model, codes 0 (top) to 7")
    axes[0].plot([], [], "ko", ms=4, label="transistors, extracted core")
    axes[0].legend(loc="upper left", fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "frequency_vtune.png", dpi=110)


def startup(run, output, corner="tt"):
    waves = measure.read_raw(run / "startup" / corner / "startup_c7.raw")
    time = measure.vector(waves, "time")
    figure, axis = plt.subplots(figsize=(8, 3.4))
    axis.plot(time * 1e9, measure.differential(waves, "v(xdut.ip)", "v(xdut.in)"), lw=0.5, label="I tank, extracted core")
    axis.plot(time * 1e9, measure.differential(waves, "v(xdut.qp)", "v(xdut.qn)"), lw=0.5, label="Q tank, extracted core")
    model_ns = model.printed((run / "tuning" / corner / "command.log").read_text(), "model_startup_c7_lo_ns")
    axis.axvline(PD_FALL * 1e9 + model_ns, color="k", ls="--", lw=1, label="model reaches 90 % of its amplitude")
    axis.axvline(PD_FALL * 1e9, color="0.5", lw=0.8)
    axis.text(PD_FALL * 1e9 + 1, 0.9 * axis.get_ylim()[1], "pd falls", fontsize=8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential tank voltage (V)")
    axis.set_title(f"start-up at {corner}, code 7, vtune 0.1 V, pd falling at {PD_FALL * 1e9:.0f} ns")
    axis.legend(loc="lower left", fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "startup.png", dpi=110)


def outputs(run, output, corner="tt"):
    waves = measure.read_raw(run / "quadrature" / corner / "quadrature.raw")
    time = measure.vector(waves, "time")
    inside = measure.window(time, *STEADY_WINDOW)
    figure, axis = plt.subplots(figsize=(8, 3.0))
    for name, plus, minus in (("I", "v(outip)", "v(outin)"), ("Q", "v(outqp)", "v(outqn)")):
        axis.plot(time[inside] * 1e9, measure.differential(waves, plus, minus)[inside], label=f"{name} output ({plus[2:-1]} - {minus[2:-1]})")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential output (V)")
    axis.set_title(f"outputs in steady state at {corner}, code 3, vtune 0.6 V, 100 fF per side")
    axis.legend(loc="upper right", fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "outputs.png", dpi=110)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="spec folder of a signoff run of signoff/gantank.toml")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    arguments = parser.parse_args()
    frequency_against_vtune(arguments.run, arguments.out)
    startup(arguments.run, arguments.out)
    outputs(arguments.run, arguments.out)


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, StopIteration, measure.MeasureError, model.ModelError) as error:
        sys.exit(f"plots: {error}")
