import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "benches" / "flow_figures.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def figures(slack="slack_slow_setup.rpt", report="6_report.json", route="5_2_route.json"):
    return flow.figures(CASES / route, CASES / report, CASES / slack, "107")


def test_worst_setup_at_slow_and_hold_at_fast():
    assert figures("slack_slow_setup.rpt") == [
        "slow corner: setup slack 0.0780 ns, hold slack 0.3012 ns",
        "fast corner: setup slack 1.9021 ns, hold slack 0.1150 ns",
        "standard cells: 184, cell area 2941.3 um^2, flow run time 107 s",
        "route_violations = 3",
        "setup_slack_ns = 0.0780",
        "hold_slack_ns = 0.1150",
    ]


def test_worst_setup_at_fast_and_hold_at_slow():
    # the fast corner comes first in this report, and its setup slack is negative
    assert figures("slack_fast_setup.rpt") == [
        "slow corner: setup slack 0.2500 ns, hold slack 0.1900 ns",
        "fast corner: setup slack -0.0600 ns, hold slack 0.4100 ns",
        "standard cells: 184, cell area 2941.3 um^2, flow run time 107 s",
        "route_violations = 3",
        "setup_slack_ns = -0.0600",
        "hold_slack_ns = 0.1900",
    ]


@pytest.mark.parametrize(
    "slack, message",
    [
        ("slack_no_fast_hold.rpt", "no hold slack at the fast corner"),
        ("slack_unconstrained.rpt", "setup slack at the fast corner is 1.0000000150474662e+39 ns, no path timed"),
        ("slack_inf.rpt", "hold slack at the slow corner is inf ns, no path timed"),
        ("slack_garbled.rpt", "slack_garbled.rpt:2: 'hold slow 0.30.12' is not 'check corner slack'"),
        ("slack_short_line.rpt", "slack_short_line.rpt:2: 'hold slow' is not 'check corner slack'"),
        ("slack_repeated.rpt", "slack_repeated.rpt:5: second setup slack at the slow corner"),
        ("slack_unknown_corner.rpt", "slack_unknown_corner.rpt:3: unknown corner 'typical'"),
        ("slack_unknown_check.rpt", "slack_unknown_check.rpt:3: unknown check 'recovery'"),
        ("missing.rpt", "No such file"),
    ],
)
def test_bad_slack_report(slack, message):
    with pytest.raises(flow.FlowError, match=re.escape(message)):
        figures(slack)


def test_missing_metric():
    with pytest.raises(flow.FlowError, match="finish__design__instance__area__stdcell missing from .*6_report_no_area.json"):
        figures(report="6_report_no_area.json")
    with pytest.raises(flow.FlowError, match="No such file"):
        figures(report="6_report_missing.json")


@pytest.mark.parametrize(
    "route, report, message",
    [
        ("5_2_route_false.json", "6_report.json", "detailedroute__route__drc_errors in .*_false.json is false"),
        ("5_2_route.json", "6_report_nan_area.json", "area__stdcell in .*_nan_area.json is NaN"),
        ("5_2_route.json", "6_report_infinite_cells.json", "count__stdcell in .*_infinite_cells.json is Infinity"),
    ],
)
def test_metric_not_a_number(route, report, message):
    with pytest.raises(flow.FlowError, match=message + ", not a number"):
        figures(report=report, route=route)


def flow_tree(folder, slack):
    logs = folder / "logs" / flow.RUN
    reports = folder / "reports" / flow.RUN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "5_2_route.json", logs)
    shutil.copy(CASES / "6_report.json", logs)
    shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")


def run(folder):
    command = [sys.executable, str(ROOT / "benches" / "flow_figures.py"), str(folder), "107"]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def test_command_line(tmp_path):
    flow_tree(tmp_path / "good", "slack_fast_setup.rpt")
    result = run(tmp_path / "good")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == figures("slack_fast_setup.rpt")

    flow_tree(tmp_path / "bad", "slack_no_fast_hold.rpt")
    result = run(tmp_path / "bad")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.strip() == "no hold slack at the fast corner"
