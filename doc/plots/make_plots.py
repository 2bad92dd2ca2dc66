#!/usr/bin/env python3
"""Draws the datasheet's plots from run folders.

    make_plots.py butterfly CELL_RUN LABEL      one run folder of the cell bench (signoff sim ... cell)
    make_plots.py corners SPEC_FOLDER           spec/ of a signoff run or sim that holds macro runs
    make_plots.py model GRID_CSV                the model's grid record (make model-grid)
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure.sweep import read_sweep  # noqa: E402

HERE = Path(__file__).parent
CORNERS = ["tt", "ss", "ff", "sf", "fs"]


def butterfly(run, label):
    figure, axes = plt.subplots(figsize=(4, 4), dpi=100)
    for name, style in (("hold", "-"), ("read", "--")):
        forward = read_sweep(run / f"{name}_q.txt", ["v-sweep", "v(xc.q)", "v(xc.qn)"])
        backward = read_sweep(run / f"{name}_qn.txt", ["v-sweep", "v(xc.q)", "v(xc.qn)"])
        axes.plot(forward["v(xc.q)"], forward["v(xc.qn)"], "C0" + style, label=f"{name}, Q forced")
        axes.plot(backward["v(xc.q)"], backward["v(xc.qn)"], "C1" + style, label=f"{name}, QN forced")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QN (V)")
    axes.set_title(f"Butterfly, {label}", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "butterfly.png")


def post_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        found = re.match(r"^(\w+) = (\S+)$", line.strip())
        if found:
            figures[found[1]] = float(found[2])
    return figures


def corners(spec):
    runs = {corner: post_figures(spec / "macro" / corner / "post.log") for corner in CORNERS}
    missing = [corner for corner, figures in runs.items() if not {"code", "strobe_lag_ps"} <= figures.keys()]
    if missing:
        raise SystemExit(f"make_plots: no code or strobe lag in the macro runs at {', '.join(missing)}")

    figure, lag_axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    positions = range(len(CORNERS))
    lag_axes.bar(positions, [runs[corner]["strobe_lag_ps"] for corner in CORNERS], color="C0", width=0.5)
    lag_axes.axhspan(150, 800, color="C2", alpha=0.12, label="specified lag, 150 to 800 ps")
    lag_axes.set_xticks(list(positions), CORNERS)
    lag_axes.set_ylabel("strobe after replica crossing (ps)")
    lag_axes.set_ylim(0, 900)
    for position, corner in zip(positions, CORNERS):
        lag_axes.annotate(f"code {runs[corner]['code']:.0f}", (position, runs[corner]["strobe_lag_ps"] + 15),
                          ha="center", fontsize=8)
    lag_axes.set_title("Calibrated code and strobe lag, macro bench, extracted columns", fontsize=9)
    lag_axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(HERE / "corners.png")


def model(grid):
    rows = list(csv.DictReader(open(grid)))
    if not rows:
        raise SystemExit(f"make_plots: {grid} holds no rows")
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100, sharey=True)
    for corner_index, corner in enumerate(CORNERS):
        chosen = [row for row in rows if row["corner"] == corner and abs(float(row["ibias"]) - 10e-6) < 1e-9
                  and row["vdd"] == row["use_vdd"] and row["temp"] == row["use_temp"] and row["read"] == "ok"]
        if not chosen:
            raise SystemExit(f"make_plots: no rows at {corner} and nominal IBIAS in {grid}")
        for axis, key, fixed_key, fixed in ((axes[0], "vdd", "temp", 27.0), (axes[1], "temp", "vdd", 1.8)):
            points = sorted((float(row[key]), float(row["access_ns"])) for row in chosen
                            if abs(float(row[fixed_key]) - fixed) < 1e-6)
            axis.plot([x for x, _ in points], [y for _, y in points], "o-", color=f"C{corner_index}", label=corner)
    axes[0].set_xlabel("VDD (V), 27 C")
    axes[1].set_xlabel("temperature (C), 1.8 V")
    axes[0].set_ylabel("access (ns)")
    axes[1].legend(fontsize=7)
    figure.suptitle("Read access from the model at its calibrated code, IBIAS 10 uA", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "model_access.png")


if __name__ == "__main__":
    commands = {"butterfly": (butterfly, 2), "corners": (corners, 1), "model": (model, 1)}
    if len(sys.argv) < 2 or sys.argv[1] not in commands or len(sys.argv) - 2 != commands[sys.argv[1]][1]:
        raise SystemExit(__doc__)
    function, count = commands[sys.argv[1]]
    arguments = [Path(sys.argv[2])] + sys.argv[3:]
    function(*arguments)
