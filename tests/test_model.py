import math
from pathlib import Path

import pytest

from measure.model import (Trial, broken_line, capacitance, crossing_after_start, effective_current, error_pct, fit_step,
                           fit_t0, marginal_trial, mean_step, nearest_trial, parse_model, parse_read, search,
                           transistor_trials)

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


def test_broken_line():
    strobes = [300e-12 + 240e-12 * code for code in range(16)]
    assert broken_line(strobes) is None
    missing = strobes[:9] + [math.nan] + strobes[10:]
    assert broken_line(missing) == "no strobe at code 9"
    # codes 13 to 15 early, as a line whose late stages fire before START
    early = strobes[:13] + [1.17e-9, 0.14e-9, 0.17e-9]
    assert "code 13 (1.170 ns after START) is not later than at code 12 (3.180 ns)" in broken_line(early)
    # a repeated time is no step, and the first fault in the line is the one named
    flat = strobes[:5] + [strobes[4]] + strobes[6:]
    assert "code 5" in broken_line(flat)
    assert "code 5" in broken_line(flat[:12] + [math.nan] * 4)
    assert "code 0" in broken_line([-10e-12] + strobes[1:])


@pytest.mark.parametrize("strobes", [[], [1e-9] * 15, [1e-9 * code for code in range(1, 16)] + ["1e-9"],
                                     [1e-9 * code for code in range(1, 16)] + [math.inf]])
def test_broken_line_fails_on_garbled_input(strobes):
    with pytest.raises(ValueError):
        broken_line(strobes)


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


def test_nearest_trial_in_both_orders():
    # a passing and a failing trial, each the nearest in turn; the sign is kept
    assert nearest_trial(trials((7, 900), (3, 250), (1, -100), (2, 21))) == Trial(2, 21, True)
    assert nearest_trial(trials((7, 900), (3, 250), (1, -20), (2, 21))) == Trial(1, -20, False)
    assert nearest_trial(trials((7, 900), (3, 250), (1, -22), (2, 21))) == Trial(2, 21, True)
    assert nearest_trial(trials((2, 21), (1, -22), (3, 250), (7, 900))) == Trial(2, 21, True)
    assert nearest_trial(trials((2, 23), (1, -22), (3, 250), (7, 900))) == Trial(1, -22, False)
    with pytest.raises(ValueError):
        nearest_trial([])
    with pytest.raises(ValueError):
        nearest_trial(trials((7, 900), (3, math.nan)))


def test_parse_model():
    run = parse_model((CASES / "model_access_tt.txt").read_text())
    assert run.code == 3
    assert run.calfail == 0
    assert run.access == pytest.approx(1.5294e-9)
    assert run.crossing == pytest.approx(0.6035e-9)
    assert run.lag == pytest.approx(238.3e-12)
    assert run.column_lag == pytest.approx(82.3e-12)
    assert [(trial.code, trial.reads_zero) for trial in run.trials] == [(7, True), (3, True), (1, False), (2, True)]
    assert search(run.trials) == run.code
    assert nearest_trial(run.trials) == Trial(2, 5.2, True)


def test_parse_model_needs_the_column_lag():
    text = (CASES / "model_access_tt.txt").read_text()
    with pytest.raises(ValueError):
        parse_model(text.replace("column_lag_ps = 82.3\n", ""))
    with pytest.raises(ValueError):
        parse_model(text.replace("column_lag_ps = 82.3", "column_lag_ps = nan"))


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


READ_LINES = (CASES / "model_read_known.txt").read_text()


def test_parse_read():
    run = parse_read(READ_LINES, 1.8)
    assert run.ready and not run.calfail
    assert run.code == 3
    assert run.access == pytest.approx(126.681e-9 - 125.003e-9)
    assert run.column_lag == pytest.approx(126.226e-9 - 126.147e-9)
    assert run.strobe_after_start == pytest.approx(126.226e-9 - 125.386e-9)
    assert [read.code for read in run.reads] == [0, 7, 0, 3, 0, 1, 0, 2]
    # read 8: start 105.395 ns, crossing 105.998 ns
    assert crossing_after_start(run) == pytest.approx(0.603e-9, abs=1e-12)
    found = transistor_trials(run, 60.69 * PS, 1.8)
    assert [trial.code for trial in found] == [7, 3, 1, 2]
    assert [trial.reads_zero for trial in found] == [True, True, False, True]
    # trial 3: strobe 85.8349 ns, 167.2 ps ahead of the crossing at 86.0021 ns
    assert found[2].margin_ps == pytest.approx(-167.2 - 60.69, abs=0.05)
    # trial 4: strobe 106.063 ns against the crossing at 105.998 ns and a 60.69 ps lag
    assert found[3].margin_ps == pytest.approx(65.0 - 60.69, abs=0.05)
    assert search(found) == run.code
    assert nearest_trial(found) is found[3]


def test_parse_recorded_read():
    # the model bench's transistor read path at tt: trials at 7, 3, 1 and 2 keep code 3
    run = parse_read((CASES / "model_read_tt.txt").read_text(), 1.8)
    assert run.ready and not run.calfail and run.code == 3
    found = transistor_trials(run, 60.69 * PS, 1.8)
    assert [(trial.code, trial.reads_zero) for trial in found] == [(7, True), (3, True), (1, False), (2, True)]
    assert search(found) == run.code
    assert run.access == pytest.approx(126.747e-9 - 125.004e-9)


def test_trials_need_a_code_0_read_ahead():
    # the recorded deck of a search that read each trial at the edge that set it
    run = parse_read((CASES / "model_read_edge_set.txt").read_text(), 1.8)
    with pytest.raises(ValueError):
        transistor_trials(run, 60.69 * PS, 1.8)
    # one read at code 1 where the search reads code 0
    text = READ_LINES.replace("7.57498E-08 0.0003", "7.57498E-08 1.8")
    with pytest.raises(ValueError):
        transistor_trials(parse_read(text, 1.8), 60.69 * PS, 1.8)


@pytest.mark.parametrize("case", ["model_read_missing.txt", "model_read_midrail.txt"])
def test_parse_read_fails_on_bad_input(case):
    with pytest.raises(ValueError):
        parse_read((CASES / case).read_text(), 1.8)


def test_parse_read_fails_without_a_falling_dout():
    text = READ_LINES
    with pytest.raises(ValueError):
        parse_read(text.replace("access 1.25003E-07 1.26681E-07 1.8", "access 1.25003E-07 1.26681E-07 0.0001"), 1.8)
    with pytest.raises(ValueError):
        parse_read(text.replace("access 1.25003E-07 1.26681E-07", "access 1.25003E-07 nan"), 1.8)
    with pytest.raises(ValueError):
        parse_read(text.replace("access 1.25003E-07 1.26681E-07", "access 1.25003E-07 1.26001E-07"), 1.8)
    # START after the strobe, or a line without START
    with pytest.raises(ValueError):
        parse_read(text.replace("1.26226E-07 1.25386E-07", "1.26226E-07 1.26386E-07"), 1.8)
    with pytest.raises(ValueError):
        parse_read(text.replace("1.26226E-07 1.25386E-07", "1.26226E-07"), 1.8)
    with pytest.raises(ValueError):
        parse_read("", 1.8)


def fit_module():
    import sys
    sys.path.insert(0, str(Path(__file__).parent.parent / "model"))
    import fit
    return fit


def test_fit_takes_a_broken_line_as_a_reason(monkeypatch):
    fit = fit_module()
    line = tuple(300e-12 + 240e-12 * code for code in range(16))
    missing = line[:14] + (math.nan, math.nan)
    monkeypatch.setattr(fit.drift, "delay_line", lambda *args: [line, missing, line])
    values, extras = fit.delay(Path("."), "1v8_27", 1.8, 27, 10e-6)
    assert values == {}
    assert extras["broken"] == "IBIAS nominal (10 uA): no strobe at code 14"
    assert extras["strobes"] == missing

    monkeypatch.setattr(fit.drift, "delay_line", lambda *args: [line, line, line[:3] + (line[1],) + line[4:]])
    assert "IBIAS high (11.5 uA): the strobe at code 3" in fit.delay(Path("."), "1v8_27", 1.8, 27, 10e-6)[1]["broken"]

    monkeypatch.setattr(fit.drift, "delay_line", lambda *args: [line, line, line])
    values, extras = fit.delay(Path("."), "1v8_27", 1.8, 27, 10e-6)
    assert extras == {}
    assert 1 / (values["step_g0"] + values["step_g1"] * 10e-6) == pytest.approx(240e-12)


def test_fit_stops_on_a_failed_or_garbled_delay_bench(monkeypatch):
    fit = fit_module()

    def stop(message):
        def delay_line(*args):
            raise SystemExit(message)
        return delay_line

    # every stop of the bench is a failed run, never a broken line
    for message in ("drift: ngspice failed on delay_1v8_27.sp (exit 1), see delay_1v8_27.log",
                    "drift: unparsed strobe record at 1v8_27: 0 1e-05 strobe_wave_0 x",
                    "drift: 'Error' in delay_1v8_27.log"):
        monkeypatch.setattr(fit.drift, "delay_line", stop(message))
        with pytest.raises(SystemExit):
            fit.delay(Path("."), "1v8_27", 1.8, 27, 10e-6)

    line = tuple(300e-12 + 240e-12 * code for code in range(16))
    monkeypatch.setattr(fit.drift, "delay_line", lambda *args: [line, line])
    with pytest.raises(SystemExit):
        fit.delay(Path("."), "1v8_27", 1.8, 27, 10e-6)
    monkeypatch.setattr(fit.drift, "delay_line", lambda *args: [line, line, line[:15]])
    with pytest.raises(SystemExit):
        fit.delay(Path("."), "1v8_27", 1.8, 27, 10e-6)
