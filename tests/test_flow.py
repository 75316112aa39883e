import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

_spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(figures)


# Routing violations

def test_drc_markers_counted_once_each():
    assert figures.count_route_violations(CASES / "route_drc_three.rpt") == 3


def test_empty_drc_report_is_a_clean_route():
    assert figures.count_route_violations(CASES / "route_drc_clean.rpt") == 0


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(figures.ReportError):
        figures.count_route_violations(tmp_path / "5_route_drc.rpt")


def test_garbled_drc_report_fails():
    with pytest.raises(figures.ReportError):
        figures.count_route_violations(CASES / "route_drc_garbled.rpt")


def test_antenna_nets_add_to_drc_markers():
    total = figures.route_violations(CASES / "route_drc_three.rpt", CASES / "route_metrics_three.json")
    assert total == 5


def test_clean_route_gives_zero():
    assert figures.route_violations(CASES / "route_drc_clean.rpt", CASES / "route_metrics_clean.json") == 0


def test_report_and_router_count_must_agree():
    with pytest.raises(figures.ReportError):
        figures.route_violations(CASES / "route_drc_clean.rpt", CASES / "route_metrics_three.json")


def test_metrics_without_final_count_fail():
    with pytest.raises(figures.ReportError):
        figures.read_route_metrics(CASES / "route_metrics_no_drc.json")


def test_garbled_metrics_fail(tmp_path):
    broken = tmp_path / "5_2_route.json"
    broken.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(figures.ReportError):
        figures.read_route_metrics(broken)


# Slack

def test_setup_and_hold_slack_known_values():
    assert figures.read_slack(CASES / "slack_slow.rpt") == (0.2185, 0.0412)
    assert figures.read_slack(CASES / "slack_fast.rpt") == (0.6310, -0.0173)


@pytest.mark.parametrize("case", ["slack_unconstrained.rpt", "slack_no_hold.rpt",
                                  "slack_garbled.rpt", "slack_twice.rpt"])
def test_unreadable_slack_fails(case):
    with pytest.raises(figures.ReportError):
        figures.read_slack(CASES / case)


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(figures.ReportError):
        figures.read_slack(tmp_path / "slow_slack.rpt")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_either_order(order):
    table = {"slow": (0.2185, 0.0412), "fast": (0.6310, -0.0173)}
    corners = {name: table[name] for name in order}
    assert figures.worst_slack(corners) == (0.2185, -0.0173)


def test_no_corner_fails():
    with pytest.raises(figures.ReportError):
        figures.worst_slack({})


# Unclocked registers

def test_unclocked_register_pins_counted():
    assert figures.unclocked_registers(CASES / "check_setup_unclocked.rpt") == 2
    assert figures.unclocked_registers(CASES / "check_setup_one_unclocked.rpt") == 1


def test_clocked_design_has_no_unclocked_pins():
    assert figures.unclocked_registers(CASES / "check_setup_clocked.rpt") == 0


def test_missing_check_setup_report_fails(tmp_path):
    with pytest.raises(figures.ReportError):
        figures.unclocked_registers(tmp_path / "slow_check_setup.rpt")


# Command

def test_command_prints_exactly_three_figures(capsys):
    status = figures.main([
        "--drc-report", str(CASES / "route_drc_three.rpt"),
        "--route-metrics", str(CASES / "route_metrics_three.json"),
        "--slack", f"fast={CASES / 'slack_fast.rpt'}", f"slow={CASES / 'slack_slow.rpt'}",
        "--check-setup", str(CASES / "check_setup_clocked.rpt"),
    ])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 5",
        "setup_slack_ns = 0.2185",
        "hold_slack_ns = -0.0173",
    ]


def test_command_prints_nothing_when_a_corner_is_unreadable(capsys):
    status = figures.main([
        "--drc-report", str(CASES / "route_drc_clean.rpt"),
        "--route-metrics", str(CASES / "route_metrics_clean.json"),
        "--slack", f"slow={CASES / 'slack_slow.rpt'}", f"fast={CASES / 'slack_garbled.rpt'}",
        "--check-setup", str(CASES / "check_setup_clocked.rpt"),
    ])
    assert status != 0
    assert capsys.readouterr().out == ""


def test_command_prints_nothing_when_a_register_has_no_clock(capsys):
    status = figures.main([
        "--drc-report", str(CASES / "route_drc_clean.rpt"),
        "--route-metrics", str(CASES / "route_metrics_clean.json"),
        "--slack", f"slow={CASES / 'slack_slow.rpt'}", f"fast={CASES / 'slack_fast.rpt'}",
        "--check-setup", str(CASES / "check_setup_clocked.rpt"), str(CASES / "check_setup_unclocked.rpt"),
    ])
    assert status != 0
    assert capsys.readouterr().out == ""
