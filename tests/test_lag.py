import numpy as np
import pytest

from measure.lag import read_lags

VDD = 1.8
# row 15 holds 0 in the odd columns and row 0 in the even ones
SCHEDULE = {
    "period_ns": 10.0, "first_edge_ns": 5.0, "sample_before_ns": 0.1,
    "reads": [{"edge": 1, "row": 15, "expect": 0x5555}, {"edge": 2, "row": 0, "expect": 0xAAAA}],
}


def falling(time, centre):
    """VDD to 0 over 0.4 ns, through VDD/2 at centre, back to VDD 5 ns later."""
    ramp = np.clip(VDD / 2 - (time - centre) * VDD / 0.4e-9, 0, VDD)
    return np.where(time > centre + 5e-9, VDD, ramp)


def record(strobe_ns=(2.5, 2.5), replica_ns=2.2, columns_ns=None, replica_falls=True):
    """Each read's STROBE rises through VDD/2 at strobe_ns into its cycle; every RBL that holds a 0 in the row read
    falls through VDD/2 at its own time into the cycle."""
    columns_ns = columns_ns or {}
    time = np.arange(0, 40e-9, 0.01e-9)
    out = {"time": time, "xm.strobe": np.zeros(time.size), "xm.xcore.xrep.rbl": np.full(time.size, VDD)}
    for bit in range(16):
        out[f"xm.xcore.xcol{bit}.rbl"] = np.full(time.size, VDD)
    for index, read in enumerate(SCHEDULE["reads"]):
        start = (5 + 10 * read["edge"]) * 1e-9
        rise = start + strobe_ns[index] * 1e-9
        pulse = np.clip((time - rise) * VDD / 0.1e-9 + VDD / 2, 0, VDD)
        out["xm.strobe"] = np.where((time > start) & (time < start + 6e-9), pulse, out["xm.strobe"])
        if read["row"] == 15 and replica_falls:
            out["xm.xcore.xrep.rbl"] = np.minimum(out["xm.xcore.xrep.rbl"], falling(time, start + replica_ns * 1e-9))
        for bit in range(16):
            if not (read["expect"] >> bit) & 1:
                centre = start + columns_ns.get((index, bit), 2.2) * 1e-9
                out[f"xm.xcore.xcol{bit}.rbl"] = np.minimum(out[f"xm.xcore.xcol{bit}.rbl"], falling(time, centre))
    return out


def test_known_lags():
    replica, columns = read_lags(record(), SCHEDULE, VDD)
    assert len(replica) == 1 and len(columns) == 16
    assert replica[0] == pytest.approx(300e-12, abs=2e-12)
    assert all(lag == pytest.approx(300e-12, abs=2e-12) for lag in columns)


def test_smallest_column_in_either_read():
    # a late column 3 (odd, row 15 read) and a late column 8 (even, row 0 read), in both orders
    _, columns = read_lags(record(columns_ns={(0, 3): 2.35, (1, 8): 2.45}), SCHEDULE, VDD)
    assert min(columns) == pytest.approx(50e-12, abs=2e-12)
    _, columns = read_lags(record(columns_ns={(0, 3): 2.45, (1, 8): 2.35}), SCHEDULE, VDD)
    assert min(columns) == pytest.approx(50e-12, abs=2e-12)


def test_strobe_before_crossing_is_negative():
    replica, _ = read_lags(record(strobe_ns=(2.0, 2.5)), SCHEDULE, VDD)
    assert replica[0] == pytest.approx(-200e-12, abs=2e-12)


def test_replica_that_never_falls_fails():
    with pytest.raises(ValueError):
        read_lags(record(replica_falls=False), SCHEDULE, VDD)


def test_missing_column_fails():
    broken = record()
    del broken["xm.xcore.xcol5.rbl"]
    with pytest.raises(KeyError):
        read_lags(broken, SCHEDULE, VDD)


def test_schedule_without_row_15_fails():
    schedule = SCHEDULE | {"reads": [SCHEDULE["reads"][1]]}
    with pytest.raises(ValueError):
        read_lags(record(), schedule, VDD)
