from pathlib import Path

import pytest

from flow.run import ReportError, klayout_violations, parse_corner, route_violations, worse

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_corner_report_figures():
    slow = parse_corner(case("flow_report_slow.txt"))
    assert slow["setup_slack_ns"] == pytest.approx(2.9498)
    assert slow["hold_slack_ns"] == pytest.approx(0.6086)
    assert slow["area_um2"] == pytest.approx(3389.5008)
    assert slow["cell_area_um2"] == pytest.approx(997)
    assert slow["antenna_nets"] == 0
    # taps and fill are left out of the count
    assert slow["cells"] == 97


def test_power_in_microwatts():
    assert parse_corner(case("flow_report_typical.txt"))["power_uw"] == pytest.approx(126.62)
    assert parse_corner(case("flow_report_slow.txt"))["power_uw"] == pytest.approx(99.171)


def test_worse_corner_in_both_orders():
    slow = parse_corner(case("flow_report_slow.txt"))
    fast = parse_corner(case("flow_report_fast.txt"))
    for first, second in ((slow, fast), (fast, slow)):
        figures = worse(first, second)
        assert figures["setup_slack_ns"] == pytest.approx(2.9498)
        assert figures["hold_slack_ns"] == pytest.approx(0.2968)


def test_worse_of_four_corners():
    corners = [{"setup_slack_ns": setup, "hold_slack_ns": hold}
               for setup, hold in ((2.9, 0.6), (4.1, 0.3), (2.7, 0.62), (4.1, 0.31))]
    assert worse(*corners) == {"setup_slack_ns": 2.7, "hold_slack_ns": 0.3}
    assert worse(*reversed(corners)) == {"setup_slack_ns": 2.7, "hold_slack_ns": 0.3}


def test_worse_keeps_the_sign():
    early = {"setup_slack_ns": 0.4, "hold_slack_ns": -0.05}
    late = {"setup_slack_ns": -0.3, "hold_slack_ns": 0.02}
    for first, second in ((early, late), (late, early)):
        assert worse(first, second) == {"setup_slack_ns": -0.3, "hold_slack_ns": -0.05}


def edited(text, old, new):
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("old, new", [
    ("worst slack max 2.9498\n", ""),
    ("worst slack min 0.6086", "worst slack min INF"),
    ("worst slack min 0.6086", "worst slack min"),
    ("worst slack max 2.9498\n", "worst slack max 2.9498\nworst slack max 3.1000\n"),
    ("constraints_complete 1", "constraints_complete 0"),
    ("100.0%\n", "\n"),
    ("instances CORE 97\n", ""),
])
def test_garbled_corner_report_fails(old, new):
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
