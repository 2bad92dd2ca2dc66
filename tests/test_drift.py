import math

import pytest

from measure.drift import Extreme, codes_in_reach, drift, found_code, judge, worst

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
