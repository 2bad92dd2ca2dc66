import math
from pathlib import Path

import pytest

from measure.model import (Trial, capacitance, crossing_after_start, effective_current, error_pct, fit_step, fit_t0,
                           marginal_trial, mean_step, parse_model, parse_read, search, transistor_trials)

CASES = Path(__file__).parent / "cases"
PS = 1e-12


def test_effective_current_is_the_harmonic_mean():
    # 100 uA at vdd and 50 uA at vdd/2: the mean of 1/I is 0.015 per uA, so 66.7 uA, not the arithmetic 75
    assert effective_current([1.8, 0.9], [100e-6, 50e-6]) == pytest.approx(66.667e-6, rel=1e-4)
    assert effective_current([0.9, 1.8], [50e-6, 100e-6]) == pytest.approx(66.667e-6, rel=1e-4)
    # a flat current is itself, over unequal steps
    assert effective_current([0.0, 0.2, 1.0, 1.7], [80e-6] * 4) == pytest.approx(80e-6)


def test_effective_current_weights_by_the_level():
    # 0.1 V at 10 uA and 0.9 V at 100 uA: the slow part holds the charge 10 times longer
    fast_then_slow = effective_current([0.0, 0.9, 1.0], [100e-6, 100e-6, 10e-6])
    slow_then_fast = effective_current([0.0, 0.1, 1.0], [10e-6, 10e-6, 100e-6])
    assert fast_then_slow == pytest.approx(1.0 / (0.9 / 100e-6 + 0.1 * (1 / 100e-6 + 1 / 10e-6) / 2))
    assert slow_then_fast == pytest.approx(1.0 / (0.1 / 10e-6 + 0.9 * (1 / 10e-6 + 1 / 100e-6) / 2))
    assert slow_then_fast < fast_then_slow


def test_capacitance_from_charge():
    assert capacitance(62.3e-15, 0.9) == pytest.approx(69.22e-15, rel=1e-3)
    with pytest.raises(ValueError):
        capacitance(-62.3e-15, 0.9)
    with pytest.raises(ValueError):
        capacitance(62.3e-15, 0.0)


def test_delay_line_fits_recover_their_coefficients():
    biases = [8.5e-6, 10e-6, 11.5e-6]
    t0_a, t0_b = fit_t0(biases, [250e-12 + 1e-15 / bias for bias in biases])
    assert t0_a == pytest.approx(250e-12)
    assert t0_b == pytest.approx(1e-15)
    step_g0, step_g1 = fit_step(biases, [1 / (3e9 + 2.5e14 * bias) for bias in biases])
    assert step_g0 == pytest.approx(3e9)
    assert step_g1 == pytest.approx(2.5e14)
    # a step that grows with the bias current has a negative slope
    assert fit_step(biases, [1 / (5e9 - 1e14 * bias) for bias in biases])[1] == pytest.approx(-1e14)


def test_mean_step():
    strobes = [300e-12 + 240e-12 * code for code in range(16)]
    assert mean_step(strobes) == pytest.approx(240e-12)
    with pytest.raises(ValueError):
        mean_step(list(reversed(strobes)))
    with pytest.raises(ValueError):
        mean_step(strobes[:15])


def test_error_is_relative_to_the_transistors():
    assert error_pct(1.1e-9, 1.0e-9) == pytest.approx(10.0)
    assert error_pct(0.9e-9, 1.0e-9) == pytest.approx(10.0)
    assert error_pct(1.0e-9, 1.1e-9) == pytest.approx(9.0909, rel=1e-4)
    with pytest.raises(ValueError):
        error_pct(1.0e-9, 0.0)
    with pytest.raises(ValueError):
        error_pct(math.nan, 1.0e-9)


def trials(*items):
    return [Trial(code, margin, margin >= 0) for code, margin in items]


def test_search_follows_the_controller():
    assert search(trials((7, 900), (3, 250), (1, -100), (2, 70))) == 3
    assert search(trials((7, -900), (11, -100), (13, -50), (14, -10))) == 15
    assert search(trials((7, 900), (3, 500), (1, 300), (0, 100))) == 1
    with pytest.raises(ValueError):
        search(trials((7, 900), (3, 250), (2, -100), (2, 70)))
    with pytest.raises(ValueError):
        search(trials((7, 900), (3, 250)))


def test_marginal_trial_in_both_orders():
    model = trials((7, 900), (3, 40), (1, -100), (2, 5))
    transistor = trials((7, 880), (3, -10), (5, 300), (4, 60))
    text = marginal_trial(model, transistor)
    assert "trial 2 at code 3" in text
    assert "model margin 40.0 ps (reads 0)" in text
    assert "transistor margin -10.0 ps (reads 1)" in text
    text = marginal_trial(transistor, model)
    assert "trial 2 at code 3" in text
    assert "model margin -10.0 ps (reads 1)" in text


def test_closest_trial_when_no_decision_differs():
    near_model = trials((7, 900), (3, 250), (1, -100), (2, 12))
    near_transistor = trials((7, 900), (3, 250), (1, -9), (2, 70))
    assert "model trial 4 at code 2, margin 12.0 ps" in marginal_trial(near_model, trials((7, 900), (3, 250),
                                                                                          (1, -100), (2, 70)))
    assert "transistor trial 3 at code 1, margin -9.0 ps" in marginal_trial(trials((7, 900), (3, 250), (1, -100),
                                                                                   (2, 70)), near_transistor)
    with pytest.raises(ValueError):
        marginal_trial([], near_model)


def test_parse_model():
    run = parse_model((CASES / "model_access_tt.txt").read_text())
    assert run.code == 3
    assert run.calfail == 0
    assert run.access == pytest.approx(1.5499e-9)
    assert run.crossing == pytest.approx(0.5349e-9)
    assert run.lag == pytest.approx(306.9e-12)
    assert [(trial.code, trial.reads_zero) for trial in run.trials] == [(7, True), (3, True), (1, False), (2, True)]
    assert search(run.trials) == run.code


@pytest.mark.parametrize("case", ["model_access_garbled.txt", "model_access_missing.txt"])
def test_parse_model_fails_on_bad_input(case):
    with pytest.raises(ValueError):
        parse_model((CASES / case).read_text())


def test_parse_model_fails_on_empty_or_repeated():
    text = (CASES / "model_access_tt.txt").read_text()
    with pytest.raises(ValueError):
        parse_model("")
    with pytest.raises(ValueError):
        parse_model(text + "code = 4\n")


def test_parse_read():
    run = parse_read((CASES / "model_read_tt.txt").read_text(), 1.8)
    assert run.ready and not run.calfail
    assert run.code == 3
    assert run.access == pytest.approx(126.592e-9 - 125.003e-9)
    assert run.column_lag == pytest.approx(126.26e-9 - 126.054e-9)
    assert [read.code for read in run.reads] == [7, 3, 3, 1, 1, 2, 2, 3]
    # read 7: start 95.4055 ns, crossing 96.0035 ns
    assert crossing_after_start(run) == pytest.approx(0.598e-9, abs=1e-12)
    found = transistor_trials(run, 60.69 * PS, 1.8)
    assert [trial.code for trial in found] == [7, 3, 1, 2]
    assert [trial.reads_zero for trial in found] == [True, True, False, True]
    # trial 4: strobe 96.0716 ns against the crossing at 96.0035 ns and a 60.69 ps lag
    assert found[3].margin_ps == pytest.approx(68.1 - 60.69, abs=0.05)
    assert search(found) == run.code


@pytest.mark.parametrize("case", ["model_read_missing.txt", "model_read_midrail.txt"])
def test_parse_read_fails_on_bad_input(case):
    with pytest.raises(ValueError):
        parse_read((CASES / case).read_text(), 1.8)


def test_parse_read_fails_without_a_falling_dout():
    text = (CASES / "model_read_tt.txt").read_text()
    with pytest.raises(ValueError):
        parse_read(text.replace("access 1.25003E-07 1.26592E-07 1.80018", "access 1.25003E-07 1.26592E-07 0.0001"), 1.8)
    with pytest.raises(ValueError):
        parse_read(text.replace("access 1.25003E-07 1.26592E-07", "access 1.25003E-07 nan"), 1.8)
    with pytest.raises(ValueError):
        parse_read("", 1.8)
