import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.butterfly import lobes, snm, write_trips
from measure.cell import margins
from measure.sweep import read_sweep

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def step_butterfly(a, c, vdd=VDD):
    """Ideal inverters: qn steps down at q = a, q steps down at qn = c (vertical edges as two points)."""
    forward = (np.array([0, a, a, vdd]), np.array([vdd, vdd, 0, 0]))
    backward = (np.array([vdd, vdd, 0, 0]), np.array([0, c, c, vdd]))
    return forward, backward


def tanh_inverter(x, trip, gain=12.0, vdd=VDD):
    return vdd / 2 * (1 - np.tanh(gain * (np.asarray(x) - trip)))


def tanh_inverse(x, trip, gain=12.0, vdd=VDD):
    return trip + np.arctanh(1 - 2 * np.asarray(x) / vdd) / gain


def brute_lobes(trip_forward, trip_backward, vdd=VDD):
    """Largest axis-aligned squares found corner by corner, without the rotated frame."""
    f_a = lambda x: tanh_inverter(x, trip_forward)
    f_b = lambda y: tanh_inverter(y, trip_backward)
    corners = np.linspace(0.001, vdd - 0.001, 1500)

    def largest(fits):
        best = 0.0
        for x0 in corners:
            low, high = 0.0, vdd
            if not fits(x0, 0.0):
                continue
            for _ in range(40):
                middle = (low + high) / 2
                low, high = (middle, high) if fits(x0, middle) else (low, middle)
            best = max(best, low)
        return best

    # upper-left lobe: lower-left corner on curve b, upper-right corner under curve a
    upper_left = largest(lambda x0, s: tanh_inverse(x0, trip_backward) + s <= f_a(x0 + s))
    # lower-right lobe: lower-left corner on curve a, upper-right corner left of curve b
    lower_right = largest(lambda x0, s: x0 + s <= f_b(f_a(x0) + s))
    return upper_left, lower_right


def test_symmetric_steps_give_half_vdd():
    assert snm(*step_butterfly(0.9, 0.9)) == pytest.approx(0.9, abs=1e-9)


@pytest.mark.parametrize("a, c, small, large", [(0.5, 0.9, 0.5, 0.9), (1.3, 0.9, 0.5, 0.9), (0.9, 1.4, 0.4, 0.9), (0.9, 0.4, 0.4, 0.9)])
def test_unequal_step_lobes_pick_the_smaller(a, c, small, large):
    found = lobes(*step_butterfly(a, c))
    assert sorted(found) == pytest.approx([small, large], abs=1e-9)
    assert snm(*step_butterfly(a, c)) == pytest.approx(small, abs=1e-9)


@pytest.mark.parametrize("trip_forward, trip_backward", [(0.75, 0.9), (0.9, 0.75), (0.7, 1.05)])
def test_smooth_curves_match_a_corner_search(trip_forward, trip_backward):
    q = np.linspace(0, VDD, 1801)
    forward = (q, tanh_inverter(q, trip_forward))
    backward = (tanh_inverter(q, trip_backward), q)
    expected = brute_lobes(trip_forward, trip_backward)
    assert expected[0] != pytest.approx(expected[1], abs=0.02)
    assert sorted(lobes(forward, backward)) == pytest.approx(sorted(expected), abs=3e-3)
    assert snm(forward, backward) == pytest.approx(min(expected), abs=3e-3)


def test_swapped_axes_are_not_a_butterfly():
    forward, backward = step_butterfly(0.5, 0.9)
    assert snm(forward, backward[::-1]) < 0.05


def write_record(trip_bl, trip_blb, vdd=1.62):
    """Slow write ramps: bl falls 0.5 to 20.5 ns, returns by 22 ns, then blb falls 23 to 43 ns."""
    time = np.linspace(0, 43e-9, 4301)
    bl = np.interp(time, [0, 0.5e-9, 20.5e-9, 21e-9, 22e-9, 43e-9], [vdd, vdd, 0, 0, vdd, vdd])
    blb = np.interp(time, [0, 23e-9, 43e-9], [vdd, vdd, 0])
    first = time[np.argmax((bl <= trip_bl) & (time < 21e-9))]
    second = time[np.argmax((blb <= trip_blb) & (time > 23e-9))]
    q = np.where((time >= first) & (time < second), 0.0, vdd)
    return {"time": time, "bl": bl, "blb": blb, "q": q, "qn": vdd - q}


@pytest.mark.parametrize("trip_bl, trip_blb", [(0.45, 0.62), (0.62, 0.45)])
def test_write_trips_of_both_sides(trip_bl, trip_blb):
    levels = write_trips(write_record(trip_bl, trip_blb), 1.62)
    assert levels["bl"] == pytest.approx(trip_bl, abs=3e-3)
    assert levels["blb"] == pytest.approx(trip_blb, abs=3e-3)
    assert min(levels.values()) == pytest.approx(0.45, abs=3e-3)


def test_write_without_a_flip_raises():
    columns = read_sweep(CASES / "cell_write_no_flip.txt", ["time", "v(bl)", "v(blb)", "v(xc.q)", "v(xc.qn)"], scale="time")
    record = dict(zip(["time", "bl", "blb", "q", "qn"], columns.values()))
    with pytest.raises(ValueError, match="never flips"):
        write_trips(record, 1.62)


def test_flip_with_the_other_bitline_low_raises():
    record = write_record(0.5, 0.5)
    record["blb"] = np.zeros_like(record["blb"])
    with pytest.raises(ValueError, match="other bitline"):
        write_trips(record, 1.62)


@pytest.mark.parametrize("name", ["cell_missing.txt", "cell_empty.txt", "cell_header_only.txt", "cell_truncated.txt", "cell_garbled.txt"])
def test_bad_records_raise(name):
    with pytest.raises((OSError, ValueError)):
        read_sweep(CASES / name, ["v(xc.q)", "v(xc.qn)"])


def test_a_missing_column_raises():
    with pytest.raises(KeyError):
        read_sweep(CASES / "cell_write_no_flip.txt", ["v(xc.q)", "v(wl)"], scale="time")


def write_folder(folder, a, c, trip_bl, trip_blb, vdd=1.62):
    header = " v-sweep  v(xc.q)  v(xc.qn)\n"
    forward, backward = step_butterfly(a, c, vdd)
    for mode in ("hold", "read"):
        with open(folder / f"{mode}_q.txt", "w") as stream:
            stream.write(header + "".join(f" {x} {x} {y}\n" for x, y in zip(*forward)))
        with open(folder / f"{mode}_qn.txt", "w") as stream:
            stream.write(header + "".join(f" {y} {x} {y}\n" for x, y in zip(*backward)))
    record = write_record(trip_bl, trip_blb, vdd)
    with open(folder / "write.txt", "w") as stream:
        stream.write(" time  v(bl)  v(blb)  v(xc.q)  v(xc.qn)  v(vddc)\n")
        for row in zip(record["time"], record["bl"], record["blb"], record["q"], record["qn"]):
            stream.write(" " + " ".join(f"{value:.6e}" for value in row) + f" {vdd}\n")


def test_margins_of_a_folder(tmp_path):
    write_folder(tmp_path, 0.5, 0.9, 0.58, 0.47)
    found = margins(tmp_path)
    assert found["hold_snm_mv"] == pytest.approx(500, abs=0.5)
    assert found["read_snm_mv"] == pytest.approx(500, abs=0.5)
    assert found["write_margin_mv"] == pytest.approx(470, abs=3)


def test_post_fails_on_an_empty_folder(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.cell"], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            cwd=Path(__file__).parent.parent, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
