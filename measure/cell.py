"""Hold SNM, read SNM and write margin of one glert_bitcell from the records of benches/cell.sp."""

import os
import sys
from pathlib import Path

from measure.butterfly import snm, write_trips
from measure.sweep import read_sweep

STORAGE = ["v(xc.q)", "v(xc.qn)"]


def butterfly(folder, name):
    forward = read_sweep(folder / f"{name}_q.txt", ["v-sweep"] + STORAGE)
    backward = read_sweep(folder / f"{name}_qn.txt", ["v-sweep"] + STORAGE)
    return snm((forward["v(xc.q)"], forward["v(xc.qn)"]), (backward["v(xc.q)"], backward["v(xc.qn)"]))


def write_margin(folder):
    names = ["time", "v(bl)", "v(blb)", "v(xc.q)", "v(xc.qn)", "v(vddc)"]
    columns = read_sweep(folder / "write.txt", names, scale="time")
    record = dict(zip(["time", "bl", "blb", "q", "qn"], (columns[name] for name in names)))
    return min(write_trips(record, float(columns["v(vddc)"][0])).values())


def margins(folder):
    folder = Path(folder)
    return {
        "hold_snm_mv": 1e3 * butterfly(folder, "hold"),
        "read_snm_mv": 1e3 * butterfly(folder, "read"),
        "write_margin_mv": 1e3 * write_margin(folder),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    for name, value in margins(folder).items():
        print(f"{name} = {value:.1f}")


if __name__ == "__main__":
    sys.exit(main())
