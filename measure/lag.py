"""Smallest strobe lags of the lag bench: the replica at every read of row 15, and every data column at every read
of the row that holds its 0."""

import json
import os
import sys
from pathlib import Path

from measure.pattern import calibrated_code, edge_time, read_errors
from measure.record import column, crossing, read_record

BITS = 16
REPLICA_ROW = 15


def read_lags(record, schedule, vdd):
    """Replica lags and data column lags in seconds, STROBE rising through VDD/2 after each RBL falls through it,
    within each read's own cycle up to DOUT's sample point."""
    half, period = vdd / 2, schedule["period_ns"] * 1e-9
    before = schedule["sample_before_ns"] * 1e-9
    strobe = column(record, "strobe")
    replica, columns = [], []
    for read in schedule["reads"]:
        start = edge_time(schedule, read["edge"])
        stop = start + period - before
        fire = crossing(record, strobe, half, start, stop, rising=True)
        if read["row"] == REPLICA_ROW:
            replica.append(fire - crossing(record, column(record, "xrep.rbl"), half, start, stop, rising=False))
        for bit in range(BITS):
            if not (read["expect"] >> bit) & 1:
                rbl = column(record, f"xcol{bit}.rbl")
                columns.append(fire - crossing(record, rbl, half, start, stop, rising=False))
    if not replica or not columns:
        raise ValueError("the schedule reads no row 15 or no 0")
    return replica, columns


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    schedule = json.loads(Path("benches/lag_schedule.json").read_text())
    record = read_record(folder / "lag_record.txt")
    replica, columns = read_lags(record, schedule, vdd)
    print(f"errors = {read_errors(record, schedule, vdd)}")
    print(f"code = {calibrated_code(record, schedule, vdd)}")
    print(f"strobe_lag_ps = {1e12 * min(replica):.1f}")
    print(f"column_lag_ps = {1e12 * min(columns):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
