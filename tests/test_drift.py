import importlib.util
import math
import pathlib

import pytest

from measure.drift import (BROKEN_PS, Extreme, codes_in_reach, drift, faults, found_code, judge, pair_strobes, rising,
                           worst)

CASES = pathlib.Path(__file__).parent / "cases"

PS = 1e-12


def line(name, crossing_ps, lag_ps, t0_ps, steps_ps, fall_ps=4500.0):
    """An extreme whose strobe starts at t0 and advances by the given steps (one value, or 15)."""
    if not isinstance(steps_ps, (list, tuple)):
        steps_ps = [steps_ps] * 15
    strobes = [t0_ps]
    for step in steps_ps:
        strobes.append(strobes[-1] + step)
    return Extreme(name, crossing_ps * PS, lag_ps * PS, tuple(value * PS for value in strobes), fall_ps * PS)


def test_found_code_is_first_pass_plus_one():
    # strobes at 300, 540, 780 ps against a crossing at 450 ps: code 1 leads by 90 ps, so with t = 50 ps
    # the search stops at 1 and keeps 2
    assert found_code(line("a", 450, 50, 300, 240)) == 2
    # with t = 100 ps code 1 fails, code 2 passes, and 3 is kept
    assert found_code(line("a", 450, 100, 300, 240)) == 3


def test_found_code_saturates_at_15():
    # no code reads 0, and a first pass at 15 itself
    assert found_code(line("a", 450, 50, 300, 10)) == 15
    assert found_code(line("a", 450, 50, 300, 14)) == 15
    assert codes_in_reach(line("a", 450, 50, 300, 10)) == [14, 15]


def test_drift_sign_and_size():
    cold = line("cold", 400, 40, 300, 240)
    hot = line("hot", 700, 40, 450, 240)
    # crossing 300 ps later, strobe only 150 ps later: every code lands 150 ps earlier after the crossing
    assert drift(cold, hot, 2) == pytest.approx(-150 * PS)
    assert drift(hot, cold, 2) == pytest.approx(150 * PS)


def test_drift_follows_the_steps():
    cold = line("cold", 400, 40, 300, 200)
    hot = line("hot", 400, 40, 300, 230)
    assert drift(cold, hot, 1) == pytest.approx(30 * PS)
    assert drift(cold, hot, 3) == pytest.approx(90 * PS)


def test_window_without_drift():
    figures = judge([line("a", 400, 40, 300, 240), line("b", 400, 100, 300, 250)])
    assert figures["window_low_ps"] == pytest.approx(40 + 240)
    assert figures["window_high_ps"] == pytest.approx(100 + 2 * 250)
    assert figures["drift_ps"] == pytest.approx(10 * 3)


def test_lag_after_drift_at_the_ends_of_the_range():
    cold = line("cold", 400, 40, 300, 240)
    hot = line("hot", 700, 40, 450, 240)
    figures = judge([cold, hot])
    # cold finds code 2 (strobes 300, 540), so codes 1 to 3 are judged; every code drifts by -150 ps to hot
    assert found_code(cold) == 2
    assert figures["drift_ps"] == pytest.approx(150)
    assert figures["lag_low_ps"] == pytest.approx(40 + 240 - 150)
    assert figures["lag_high_ps"] == pytest.approx(40 + 480 + 150)


def test_worst_pair_in_both_orders():
    steady = line("steady", 400, 40, 300, 240)
    slower = line("slower", 500, 40, 300, 240)
    early = line("early", 350, 40, 300, 240)
    for extremes in ([steady, slower, early], [early, slower, steady], [slower, early, steady]):
        figures = judge(extremes)
        # the largest drift is between early and slower: the crossing moves by 150 ps and the strobe stays
        assert figures["drift_ps"] == pytest.approx(150)
        assert figures["lag_low_ps"] == pytest.approx(40 + 240 - 150)


def test_unequal_steps_pick_the_smallest_and_largest():
    steps = [240] * 15
    steps[7] = 180
    steps[11] = 310
    figures = judge([line("a", 400, 40, 300, steps), line("b", 400, 40, 300, 240)])
    assert figures["window_low_ps"] == pytest.approx(40 + 180)
    assert figures["window_high_ps"] == pytest.approx(40 + 620)
    assert figures["step_min_ps"] == pytest.approx(180)
    assert figures["step_max_ps"] == pytest.approx(310)


def test_code_limits():
    # code 0 at 300 ps against crossings at 400 and 380 ps; code 14 at 300 + 14 x 240; code 15 at 3900 ps
    figures = judge([line("a", 400, 40, 300, 240, fall_ps=4200), line("b", 380, 40, 300, 240, fall_ps=4000)])
    assert figures["code0_lead_ps"] == pytest.approx(80)
    assert figures["code14_lag_ps"] == pytest.approx(300 + 14 * 240 - 400)
    assert figures["code15_margin_ps"] == pytest.approx(4000 - 3900)


def test_worst_over_currents_takes_each_direction():
    small = judge([line("a", 400, 40, 300, 220), line("b", 400, 40, 300, 230)])
    large = judge([line("a", 400, 40, 300, 260), line("b", 400, 40, 300, 270)])
    for order in ([small, large], [large, small]):
        combined = worst(order)
        assert combined["window_low_ps"] == pytest.approx(40 + 220)
        assert combined["window_high_ps"] == pytest.approx(40 + 540)
        assert combined["step_min_ps"] == pytest.approx(220)


def test_missing_or_garbled_input_fails():
    with pytest.raises(ValueError):
        Extreme("a", 400 * PS, 40 * PS, tuple([300 * PS] * 15), 4500 * PS)
    with pytest.raises(ValueError):
        Extreme("a", math.nan, 40 * PS, tuple(300 * PS + index * 240 * PS for index in range(16)), 4500 * PS)
    with pytest.raises(ValueError):
        Extreme("a", 400 * PS, None, tuple(300 * PS + index * 240 * PS for index in range(16)), 4500 * PS)
    with pytest.raises(ValueError):
        judge([line("a", 400, 40, 300, 240)])
    with pytest.raises(ValueError):
        judge([line("a", 400, 40, 300, 240), line("a", 500, 40, 300, 240)])
    with pytest.raises(ValueError):
        worst([])


def test_rising_interpolates_and_skips_falls():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 0.2, 1.8]
    # rises through 0.9 at 0.9 and at 3.4375; the fall between 1 and 2 is not counted
    assert rising(times, values, 0.9) == pytest.approx([0.9, 3.4375])
    with pytest.raises(ValueError):
        rising([0.0, 1.0], [0.0], 0.5)


def starts_and_strobes():
    starts = [1e-9 + 4e-9 * code for code in range(16)]
    strobes = [start + 0.5e-9 + 0.2e-9 * code for code, start in enumerate(starts)]
    return starts, strobes


def test_pair_strobes_known_answer():
    starts, strobes = starts_and_strobes()
    paired = pair_strobes(starts, strobes)
    assert paired == pytest.approx([0.5e-9 + 0.2e-9 * code for code in range(16)])


def test_pair_strobes_keeps_codes_after_a_missing_or_doubled_strobe():
    starts, strobes = starts_and_strobes()
    missing = strobes[:6] + strobes[7:]
    paired = pair_strobes(starts, missing)
    assert math.isnan(paired[6])
    assert paired[7] == pytest.approx(0.5e-9 + 1.4e-9)
    doubled = sorted(strobes + [starts[3] + 3.9e-9])
    paired = pair_strobes(starts, doubled)
    assert math.isnan(paired[3])
    assert paired[2] == pytest.approx(0.9e-9) and paired[4] == pytest.approx(1.3e-9)


def test_pair_strobes_needs_sixteen_ordered_starts():
    starts, strobes = starts_and_strobes()
    with pytest.raises(ValueError):
        pair_strobes(starts[:15], strobes)
    with pytest.raises(ValueError):
        pair_strobes(starts[:7] + [starts[8], starts[7]] + starts[9:], strobes)


def bench():
    spec = importlib.util.spec_from_file_location("drift_bench", pathlib.Path(__file__).parent.parent / "benches" / "drift.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_pulses(path, vdd=1.8, missing=9, garble_at=None):
    """16 START pulses 4 ns apart, a strobe 0.5 ns + 0.2 ns a code after each START at half VDD, none at code missing.

    Edges are linear over 100 ps and the samples 20 ps apart, so interpolation finds every half-VDD time exactly.
    """
    def ramp(time, centre, high_until):
        rise = min(max((time - centre + 50e-12) / 100e-12, 0.0), 1.0)
        fall = min(max((high_until + 50e-12 - time) / 100e-12, 0.0), 1.0)
        return vdd * min(rise, fall)

    starts = [1e-9 + 4e-9 * code for code in range(16)]
    lines = ["time v(start) v(strobe)"]
    for step in range(3300):
        time = 7e-12 + 20e-12 * step
        start = max(ramp(time, centre, centre + 3.7e-9) for centre in starts)
        strobe = max([ramp(time, centre + 0.5e-9 + 0.2e-9 * code, centre + 3.7e-9)
                      for code, centre in enumerate(starts) if code != missing] + [0.0])
        words = [f"{time:.10e}", f"{start:.10e}", f"{strobe:.10e}"]
        if step == garble_at:
            words[2] = "garbled"
        lines.append("  ".join(words))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_waveform_with_a_missing_strobe(tmp_path):
    paired = bench().strobe_times(write_pulses(tmp_path / "missing.data"), 1.8, "case")
    assert math.isnan(paired[9])
    expected = [0.5e-9 + 0.2e-9 * code for code in range(16)]
    assert [value for code, value in enumerate(paired) if code != 9] == pytest.approx(
        [value for code, value in enumerate(expected) if code != 9], abs=1e-12)


def test_garbled_or_absent_waveform_stops_the_bench(tmp_path):
    with pytest.raises(SystemExit):
        bench().strobe_times(write_pulses(tmp_path / "garbled.data", garble_at=500), 1.8, "case")
    with pytest.raises(SystemExit):
        bench().strobe_times(tmp_path / "absent.data", 1.8, "case")


def test_broken_line_fails_every_row_in_either_order():
    sound = line("sound", 400, 40, 300, 240)
    strobes = list(line("gap", 500, 40, 300, 240).strobes)
    strobes[15] = math.nan
    gap = Extreme("gap", 500 * PS, 40 * PS, tuple(strobes), 4500 * PS)
    assert faults(gap) == "no strobe at code 15"
    assert faults(sound) == ""
    for extremes in ([sound, gap], [gap, sound]):
        figures = judge(extremes)
        assert figures["lag_low_ps"] == -BROKEN_PS
        assert figures["code15_margin_ps"] == -BROKEN_PS
        assert figures["code0_lead_ps"] == -BROKEN_PS
        assert figures["lag_high_ps"] == BROKEN_PS
        assert figures["window_high_ps"] == BROKEN_PS
    combined = worst([judge([sound, gap]), judge([sound, line("other", 400, 40, 300, 240)])])
    assert combined["lag_low_ps"] == -BROKEN_PS and combined["lag_high_ps"] == BROKEN_PS


def test_line_out_of_order_is_named():
    steps = [240] * 15
    steps[4] = -30
    steps[10] = 0
    crossed = line("crossed", 400, 40, 300, steps)
    assert faults(crossed) == "codes out of order: 4 to 5, 10 to 11"
    assert judge([crossed, line("sound", 400, 40, 300, 240)])["code15_margin_ps"] == -BROKEN_PS
    early = line("early", 400, 40, -20, 240)
    assert faults(early) == "code 0 strobe before START"


def test_strobe_that_is_not_a_number_fails():
    strobes = [300 * PS + index * 240 * PS for index in range(16)]
    for bad in (math.inf, None, "300p"):
        garbled = strobes[:]
        garbled[4] = bad
        with pytest.raises(ValueError):
            Extreme("a", 400 * PS, 40 * PS, tuple(garbled), 4500 * PS)
