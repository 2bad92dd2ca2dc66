from pathlib import Path

import pytest

from flow.run import ReportError, klayout_violations, parse_corner, route_violations, worse

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_corner_report_figures():
    slow = parse_corner(case("flow_report_slow.txt"))
    assert slow["setup_slack_ns"] == pytest.approx(2.2354)
    assert slow["hold_slack_ns"] == pytest.approx(0.5553)
    assert slow["area_um2"] == pytest.approx(3363.2256)
    assert slow["cell_area_um2"] == pytest.approx(997)
    assert slow["antenna_nets"] == 0
    # taps and fill are left out of the count
    assert slow["cells"] == 98


def test_code_path_figures():
    cold = parse_corner(case("flow_report_slow_cold.txt"))
    assert cold["code_setup_slack_ns"] == pytest.approx(7.1844)
    assert cold["code_hold_slack_ns"] == pytest.approx(1.2903)
    assert cold["clk_to_code_max_ns"] == pytest.approx(1.8156)
    assert cold["clk_to_code_min_ns"] == pytest.approx(1.4903)
    fast = parse_corner(case("flow_report_fast.txt"))
    assert fast["code_setup_slack_ns"] == pytest.approx(8.3988)
    assert fast["code_hold_slack_ns"] == pytest.approx(0.3021)
    assert fast["clk_to_code_max_ns"] == pytest.approx(0.6012)
    assert fast["clk_to_code_min_ns"] == pytest.approx(0.5021)


def test_power_in_microwatts():
    assert parse_corner(case("flow_report_typical.txt"))["power_uw"] == pytest.approx(124.11)
    assert parse_corner(case("flow_report_slow.txt"))["power_uw"] == pytest.approx(96.923)


def test_worse_corner_in_both_orders():
    slow = parse_corner(case("flow_report_slow.txt"))
    fast = parse_corner(case("flow_report_fast.txt"))
    for first, second in ((slow, fast), (fast, slow)):
        figures = worse(first, second)
        assert figures["setup_slack_ns"] == pytest.approx(2.2354)
        assert figures["hold_slack_ns"] == pytest.approx(0.2465)
        assert figures["code_setup_slack_ns"] == pytest.approx(7.2374)
        assert figures["code_hold_slack_ns"] == pytest.approx(0.3021)


def slacks(setup, hold, code_setup, code_hold):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold,
            "code_setup_slack_ns": code_setup, "code_hold_slack_ns": code_hold}


def test_worse_of_four_corners():
    corners = [slacks(2.9, 0.6, 7.2, 1.2), slacks(4.1, 0.3, 8.4, 0.3),
               slacks(2.7, 0.62, 7.1, 1.3), slacks(4.1, 0.31, 8.3, 0.33)]
    assert worse(*corners) == slacks(2.7, 0.3, 7.1, 0.3)
    assert worse(*reversed(corners)) == slacks(2.7, 0.3, 7.1, 0.3)


def test_worse_keeps_the_sign():
    early = slacks(0.4, -0.05, 0.2, -0.1)
    late = slacks(-0.3, 0.02, -0.6, 0.04)
    for first, second in ((early, late), (late, early)):
        assert worse(first, second) == slacks(-0.3, -0.05, -0.6, -0.1)


def edited(text, old, new):
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("old, new", [
    ("worst slack max 2.2354\n", ""),
    ("worst slack min 0.5553", "worst slack min INF"),
    ("worst slack min 0.5553", "worst slack min"),
    ("worst slack max 2.2354\n", "worst slack max 2.2354\nworst slack max 3.1000\n"),
    ("constraints_complete 1", "constraints_complete 0"),
    ("100.0%\n", "\n"),
    ("instances CORE 98\n", ""),
])
def test_garbled_corner_report_fails(old, new):
    with pytest.raises(ReportError):
        parse_corner(edited(case("flow_report_slow.txt"), old, new))


@pytest.mark.parametrize("old, new", [
    ("code_slack max 7.2374\n", ""),
    ("code_slack min 1.2180\n", ""),
    ("clk_to_code max 1.7626\n", ""),
    ("clk_to_code min 1.4180\n", ""),
    ("clk_to_code max 1.7626", "clk_to_code max 1.76.26"),
    ("code_slack min 1.2180", "code_slack min nan"),
    ("code_slack max 7.2374", "code_slack max"),
    ("clk_to_code min 1.4180\n", "clk_to_code min 1.4180\nclk_to_code min 0.9000\n"),
])
def test_garbled_code_path_fails(old, new):
    with pytest.raises(ReportError):
        parse_corner(edited(case("flow_report_slow.txt"), old, new))


def test_empty_corner_report_fails():
    with pytest.raises(ReportError):
        parse_corner("")


def test_route_violations():
    assert route_violations(case("flow_route_15.log"), case("flow_route_15_drc.rpt")) == 15
    assert route_violations(case("flow_route_clean.log"), "") == 0


def test_route_report_that_disagrees_fails():
    with pytest.raises(ReportError):
        route_violations(case("flow_route_clean.log"), case("flow_route_15_drc.rpt"))
    with pytest.raises(ReportError):
        route_violations(case("flow_route_15.log"), "")


def test_route_log_without_count_fails():
    with pytest.raises(ReportError):
        route_violations("", "")
    with pytest.raises(ReportError):
        route_violations(case("flow_route_15.log").replace("DRT-0199", "DRT-0198"), case("flow_route_15_drc.rpt"))


def test_klayout_violations():
    assert klayout_violations(case("flow_drc_two.lyrdb")) == 2
    assert klayout_violations(case("flow_drc_clean.lyrdb")) == 0


def test_garbled_klayout_report_fails():
    text = case("flow_drc_two.lyrdb")
    for broken in ("", text[: len(text) // 2], text.replace("<items>", "<item_list>").replace("</items>", "</item_list>")):
        with pytest.raises(ReportError):
            klayout_violations(broken)
