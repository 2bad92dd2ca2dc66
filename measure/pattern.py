"""Bit errors of the macro bench: every expected bit of the schedule's reads, sampled just before the next edge."""

import json
import os
import sys
from pathlib import Path

from measure.record import at, column, crossing, read_record, rises_between

BITS = 16


def edge_time(schedule, edge):
    return (schedule["first_edge_ns"] + schedule["period_ns"] * edge) * 1e-9


def read_errors(record, schedule, vdd):
    """Wrong bits over the schedule's reads. A read without READY high or without a strobe counts every bit."""
    half, errors = vdd / 2, 0
    period, before = schedule["period_ns"] * 1e-9, schedule["sample_before_ns"] * 1e-9
    ready, strobe = column(record, "ready"), column(record, "strobe")
    douts = [column(record, f"dout{bit}") for bit in range(BITS)]
    if not schedule["reads"]:
        raise ValueError("the schedule has no reads")
    for read in schedule["reads"]:
        start = edge_time(schedule, read["edge"])
        sample = start + period - before
        if at(record, ready, start) < half or not rises_between(record, strobe, half, start, sample):
            errors += BITS
            continue
        word = sum((at(record, douts[bit], sample) > half) << bit for bit in range(BITS))
        errors += bin(word ^ read["expect"]).count("1")
    return errors


def untouched_errors(record, schedule, vdd):
    """Wrong bits in the read-back of the row that an access issued during calibration would have changed."""
    check = schedule["untouched"]
    read = {"edge": check["edge"], "row": check["row"], "expect": check["word"]}
    return read_errors(record, schedule | {"reads": [read]}, vdd)


def calibrated_code(record, schedule, vdd):
    """The controller's code at the first read of the schedule, CODE[3] the most significant bit."""
    time = edge_time(schedule, schedule["reads"][0]["edge"])
    return sum((at(record, column(record, f"code{bit}"), time) > vdd / 2) << bit for bit in range(4))


def strobe_lag(record, schedule, vdd, rbl="xrep.rbl"):
    """Time from an RBL (the replica's unless named) falling through VDD/2 to STROBE rising through it, at the
    schedule's row 15 read."""
    start = edge_time(schedule, schedule["strobe_lag_edge"])
    stop = start + schedule["period_ns"] * 1e-9
    falling = crossing(record, column(record, rbl), vdd / 2, start, stop, rising=False)
    strobe = crossing(record, column(record, "strobe"), vdd / 2, start, stop, rising=True)
    return strobe - falling


def column_lag(record, schedule, vdd):
    """Strobe lag after data column 0's RBL at the same read, which must expect 0 in bit 0."""
    read = [read for read in schedule["reads"] if read["edge"] == schedule["strobe_lag_edge"]]
    if len(read) != 1 or read[0]["expect"] & 1:
        raise ValueError("the strobe lag read does not expect a 0 in bit 0")
    return strobe_lag(record, schedule, vdd, rbl="xcol0.rbl")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    schedule = json.loads(Path(os.environ.get("GLERT_SCHEDULE", "benches/macro_schedule.json")).read_text())
    record = read_record(folder / "macro_record.txt")
    print(f"errors = {read_errors(record, schedule, vdd)}")
    print(f"cal_write_bits = {untouched_errors(record, schedule, vdd)}")
    print(f"strobe_lag_ps = {1e12 * strobe_lag(record, schedule, vdd):.1f}")
    print(f"column_lag_ps = {1e12 * column_lag(record, schedule, vdd):.1f}")
    print(f"code = {calibrated_code(record, schedule, vdd)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
