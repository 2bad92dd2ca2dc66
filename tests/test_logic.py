import pytest

from logic import CASES, BenchError, parse_controller, parse_reset

FINISH = "tests/glert_ctrl_reset_tb.sv:55: $finish called at 240000 (1ps)"


def bench_output(failed=(), checks=857, failures=None, cases=CASES):
    lines = [f"case first pass at code {index}: code {min(index + 1, 15)}, READY at edge 10, CALFAIL 0"
             for index in range(cases)]
    lines += [f"FAIL at {101.5 + index:.1f} ns: {what}" for index, what in enumerate(failed)]
    lines.append(f"checks = {checks}")
    lines.append(f"failures = {len(failed) if failures is None else failures}")
    return "\n".join(lines) + "\n"


def test_clean_bench():
    assert parse_controller(bench_output()) == (0, 857)


def test_failures_are_counted():
    assert parse_controller(bench_output(failed=["code 0, expected 15", "READY at edge 10, expected 12"])) == (2, 857)


def test_unknown_code_is_a_failure_not_a_crash():
    text = bench_output(failed=["first pass at code 3: code x, expected 4"])
    text = text.replace("code 3: code 4, READY at edge 10, CALFAIL 0", "code 3: code x, READY at edge 10, CALFAIL x")
    assert parse_controller(text) == (1, 857)


def test_failure_count_must_match_its_lines():
    with pytest.raises(BenchError):
        parse_controller(bench_output(failed=["code 0, expected 15"], failures=0))
    with pytest.raises(BenchError):
        parse_controller(bench_output(failures=1))


def test_missing_case_or_figure_fails():
    with pytest.raises(BenchError):
        parse_controller(bench_output(cases=CASES - 1))
    with pytest.raises(BenchError):
        parse_controller(bench_output().replace("failures = 0\n", ""))
    with pytest.raises(BenchError):
        parse_controller(bench_output().replace("checks = 857\n", ""))
    with pytest.raises(BenchError):
        parse_controller("")


def test_garbled_bench_line_fails():
    with pytest.raises(BenchError):
        parse_controller(bench_output() + "FATAL: glert_macro_model: cannot open parameter file\n")
    with pytest.raises(BenchError):
        parse_controller(bench_output().replace("failures = 0", "failures = zero"))


def test_reset_test():
    assert parse_reset(f"unknown_outputs = 0\n{FINISH}\n") == 0
    unknown = "unknown output at 1000: cal=x ready=0 calfail=0 code=xxxx\n"
    assert parse_reset(unknown * 2 + "unknown_outputs = 2\n") == 2


def test_reset_test_garbled_or_missing_fails():
    with pytest.raises(BenchError):
        parse_reset(f"{FINISH}\n")
    with pytest.raises(BenchError):
        parse_reset("unknown_outputs = 1\n")
    with pytest.raises(BenchError):
        parse_reset("unknown_outputs = 0\nsegmentation fault\n")
