#!/usr/bin/env python3
"""Draws the datasheet's plots from the run folders of signoff sim: make_plots.py CELL_RUN MACRO_RUN."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure.record import column, read_record  # noqa: E402
from measure.sweep import read_sweep  # noqa: E402

HERE = Path(__file__).parent


def butterfly(run):
    figure, axes = plt.subplots(figsize=(4, 4), dpi=100)
    for name, style in (("hold", "-"), ("read", "--")):
        forward = read_sweep(run / f"{name}_q.txt", ["v-sweep", "v(xc.q)", "v(xc.qn)"])
        backward = read_sweep(run / f"{name}_qn.txt", ["v-sweep", "v(xc.q)", "v(xc.qn)"])
        axes.plot(forward["v(xc.q)"], forward["v(xc.qn)"], "C0" + style, label=f"{name}, Q forced")
        axes.plot(backward["v(xc.q)"], backward["v(xc.qn)"], "C1" + style, label=f"{name}, QN forced")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QN (V)")
    axes.set_title("Butterfly at 1.62 V, tt, 27 C, no mismatch")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "butterfly.png")


def macro_read(run, schedule_path):
    record = read_record(run / "macro_record.txt")
    schedule = json.loads(Path(schedule_path).read_text())
    read = next(item for item in schedule["reads"] if item["row"] == 15)
    start = (schedule["first_edge_ns"] + schedule["period_ns"] * (read["edge"] - 1)) * 1e-9
    stop = start + 3 * schedule["period_ns"] * 1e-9
    inside = (record["time"] >= start) & (record["time"] <= stop)
    time = record["time"][inside] * 1e9
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.plot(time, column(record, "strobe")[inside], label="STROBE")
    for bit in (0, 1):
        axes.plot(time, column(record, f"dout{bit}")[inside] + 2.2 * (bit + 1), label=f"DOUT{bit} (offset)")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title("Macro bench, tt: read of row 15 after calibration")
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(HERE / "macro_read.png")


if __name__ == "__main__":
    butterfly(Path(sys.argv[1]))
    macro_read(Path(sys.argv[2]), Path(__file__).resolve().parents[2] / "benches/macro_schedule.json")
