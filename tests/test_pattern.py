from pathlib import Path

import numpy as np
import pytest

from measure.pattern import calibrated_code, column_lag, read_errors, strobe_lag, untouched_errors
from measure.record import read_record

VDD = 1.8
SCHEDULE = {
    "period_ns": 10.0, "first_edge_ns": 5.0, "sample_before_ns": 0.1,
    "reads": [{"edge": 1, "row": 0, "expect": 0x5555}, {"edge": 2, "row": 1, "expect": 0xAAAA}],
    "untouched": {"row": 3, "word": 0x00F0, "edge": 3},
}


def record(words, strobes=(True, True, True), ready=True, late=0.0):
    """DOUT takes each read's word 3 ns into its cycle (plus late) and holds it; STROBE pulses at 2 ns."""
    time = np.arange(0, 50e-9, 0.05e-9)
    out = {"time": time, "ready": np.full(time.size, VDD if ready else 0.0), "strobe": np.zeros(time.size)}
    bits = np.zeros((16, time.size))
    for index, (word, strobe) in enumerate(zip(words, strobes)):
        start = (5 + 10 * (index + 1)) * 1e-9
        if strobe:
            out["strobe"][(time > start + 2e-9) & (time < start + 3e-9)] = VDD
        for bit in range(16):
            bits[bit, time >= start + 3e-9 + late] = VDD * ((word >> bit) & 1)
    for bit in range(16):
        out[f"dout{bit}"] = bits[bit]
    return out


def test_perfect_record_has_no_errors():
    assert read_errors(record([0x5555, 0xAAAA]), SCHEDULE, VDD) == 0


def test_one_flipped_bit_is_one_error():
    assert read_errors(record([0x5555, 0xAAAB]), SCHEDULE, VDD) == 1
    assert read_errors(record([0x5557, 0xAAAA]), SCHEDULE, VDD) == 1


def test_missing_strobe_counts_the_whole_read():
    assert read_errors(record([0x5555, 0xAAAA], strobes=(True, False)), SCHEDULE, VDD) == 16
    assert read_errors(record([0x5555, 0xAAAA], strobes=(False, True)), SCHEDULE, VDD) == 16


def test_ready_low_counts_every_read():
    assert read_errors(record([0x5555, 0xAAAA], ready=False), SCHEDULE, VDD) == 32


def test_sample_is_just_before_the_next_edge():
    # data 6.95 ns late lands after the sample point, so each read shows the word before it (0, then 0x5555)
    assert read_errors(record([0x5555, 0xAAAA], late=6.95e-9), SCHEDULE, VDD) == 8 + 16
    # data that arrives 6.8 ns late is still in time
    assert read_errors(record([0x5555, 0xAAAA], late=6.8e-9), SCHEDULE, VDD) == 0


def test_untouched_row_is_read_back_at_its_own_edge():
    assert untouched_errors(record([0x5555, 0xAAAA, 0x00F0]), SCHEDULE, VDD) == 0
    assert untouched_errors(record([0x5555, 0xAAAA, 0x0F0F]), SCHEDULE, VDD) == 16 - 4
    assert untouched_errors(record([0x5555, 0xAAAA, 0x00F1]), SCHEDULE, VDD) == 1
    # the read-back word sits in the third cycle, so the checkerboard reads before it are not taken for it
    assert untouched_errors(record([0x00F0, 0x00F0, 0x5555]), SCHEDULE, VDD) == 8
    assert untouched_errors(record([0x5555, 0xAAAA, 0x00F0], strobes=(True, True, False)), SCHEDULE, VDD) == 16


def test_missing_column_fails():
    broken = record([0x5555, 0xAAAA])
    del broken["dout7"]
    with pytest.raises(KeyError):
        read_errors(broken, SCHEDULE, VDD)


def test_read_outside_record_fails():
    short = {name: values[:200] for name, values in record([0x5555, 0xAAAA]).items()}
    with pytest.raises(ValueError):
        read_errors(short, SCHEDULE, VDD)


def test_record_file(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" time v(dout0) v(xm.xcol0_xc3_q)\n 0 0 1.8\n 1e-9 1.8 1.8\n 2e-9 1.8 0\n")
    columns = read_record(path)
    assert set(columns) == {"time", "dout0", "xm.xcol0_xc3_q"}
    assert columns["dout0"][1] == pytest.approx(1.8)


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1\n 1e-9 x\n", " time v(a)\n 0 1\n 1e-9\n",
                                  " v(a) time\n 0 1\n 1 2\n", " time v(a)\n 1e-9 0\n 0 1\n"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        read_record(tmp_path / "absent.txt")


def lag_record(rbl_cross_ns, strobe_rise_ns, rbl_falls=True):
    """Replica RBL ramps from VDD to 0 over 0.4 ns centred on its crossing; STROBE rises over 0.1 ns."""
    time = np.arange(0, 40e-9, 0.02e-9)
    centre = rbl_cross_ns * 1e-9
    rbl = np.clip(VDD / 2 - (time - centre) * VDD / 0.4e-9, 0, VDD) if rbl_falls else np.full(time.size, VDD)
    strobe = np.clip((time - strobe_rise_ns * 1e-9) * VDD / 0.1e-9 + VDD / 2, 0, VDD)
    return {"time": time, "xm.xcore.xrep.rbl": rbl, "xm.strobe": strobe}


LAG_SCHEDULE = {"period_ns": 10.0, "first_edge_ns": 5.0, "strobe_lag_edge": 1}


def test_strobe_lag_known_answer():
    assert strobe_lag(lag_record(16.0, 16.3), LAG_SCHEDULE, VDD) == pytest.approx(300e-12, abs=2e-12)
    assert strobe_lag(lag_record(16.0, 16.15), LAG_SCHEDULE, VDD) == pytest.approx(150e-12, abs=2e-12)


def test_strobe_before_crossing_is_negative():
    assert strobe_lag(lag_record(16.3, 16.0), LAG_SCHEDULE, VDD) == pytest.approx(-300e-12, abs=2e-12)


def test_replica_that_never_falls_fails():
    with pytest.raises(ValueError):
        strobe_lag(lag_record(16.0, 16.3, rbl_falls=False), LAG_SCHEDULE, VDD)


def test_strobe_lag_needs_its_columns():
    record = lag_record(16.0, 16.3)
    del record["xm.strobe"]
    with pytest.raises(KeyError):
        strobe_lag(record, LAG_SCHEDULE, VDD)


def code_record(code):
    time = np.arange(0, 40e-9, 0.5e-9)
    return {"time": time} | {f"code{bit}": np.full(time.size, VDD * ((code >> bit) & 1)) for bit in range(4)}


def test_calibrated_code_bit_order():
    assert calibrated_code(code_record(3), SCHEDULE, VDD) == 3
    assert calibrated_code(code_record(12), SCHEDULE, VDD) == 12


def test_calibrated_code_is_taken_at_the_first_read():
    record = code_record(5)
    record["code1"][record["time"] >= 20e-9] = VDD
    assert calibrated_code(record, SCHEDULE, VDD) == 5


def test_calibrated_code_needs_every_bit():
    record = code_record(3)
    del record["code2"]
    with pytest.raises(KeyError):
        calibrated_code(record, SCHEDULE, VDD)


CASES = Path(__file__).parent / "cases"
COLUMN_SCHEDULE = LAG_SCHEDULE | {"reads": [{"edge": 1, "row": 15, "expect": 0xAAAA}]}


def column_record(rbl_cross_ns, column_cross_ns, strobe_rise_ns, column_falls=True):
    record = lag_record(rbl_cross_ns, strobe_rise_ns)
    centre = column_cross_ns * 1e-9
    ramp = np.clip(VDD / 2 - (record["time"] - centre) * VDD / 0.4e-9, 0, VDD)
    record["xm.xcore.xcol0.rbl"] = ramp if column_falls else VDD - ramp
    return record


def test_column_lag_known_answer():
    record = column_record(16.0, 16.1, 16.3)
    assert column_lag(record, COLUMN_SCHEDULE, VDD) == pytest.approx(200e-12, abs=2e-12)
    assert strobe_lag(record, COLUMN_SCHEDULE, VDD) == pytest.approx(300e-12, abs=2e-12)
    record = column_record(16.1, 16.0, 16.3)
    assert column_lag(record, COLUMN_SCHEDULE, VDD) == pytest.approx(300e-12, abs=2e-12)
    assert strobe_lag(record, COLUMN_SCHEDULE, VDD) == pytest.approx(200e-12, abs=2e-12)


def test_column_lag_record_file():
    record = read_record(CASES / "pattern_column_lag.txt")
    assert column_lag(record, COLUMN_SCHEDULE, VDD) == pytest.approx(100e-12, abs=1e-13)
    assert strobe_lag(record, COLUMN_SCHEDULE, VDD) == pytest.approx(300e-12, abs=1e-13)


def test_column_strobe_before_crossing_is_negative():
    assert column_lag(column_record(16.0, 16.5, 16.3), COLUMN_SCHEDULE, VDD) == pytest.approx(-200e-12, abs=2e-12)


def test_column_rbl_rising_fails():
    with pytest.raises(ValueError):
        column_lag(column_record(16.0, 16.1, 16.3, column_falls=False), COLUMN_SCHEDULE, VDD)


def test_column_lag_needs_a_zero_in_bit_0():
    record = column_record(16.0, 16.1, 16.3)
    with pytest.raises(ValueError):
        column_lag(record, LAG_SCHEDULE | {"reads": [{"edge": 1, "row": 15, "expect": 0x5555}]}, VDD)
    with pytest.raises(ValueError):
        column_lag(record, LAG_SCHEDULE | {"reads": [{"edge": 2, "row": 15, "expect": 0xAAAA}]}, VDD)


def test_column_lag_needs_its_column():
    record = column_record(16.0, 16.1, 16.3)
    del record["xm.xcore.xcol0.rbl"]
    with pytest.raises(KeyError):
        column_lag(record, COLUMN_SCHEDULE, VDD)


def test_column_lag_garbled_record_fails():
    with pytest.raises(ValueError):
        read_record(CASES / "pattern_column_lag_garbled.txt")
