"""Figures read from the OpenROAD flow's reports."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def reports(folder, slack="corner_slack.rpt", route="route_drc_clean.rpt"):
    """A report folder as the flow leaves it, from two of the cases."""
    for case, name in ((slack, figures.SLACK_REPORT), (route, figures.ROUTE_REPORT)):
        if case is not None:
            shutil.copy(CASES / case, folder / name)
    return folder


def test_figures_of_a_run(tmp_path):
    # Slack report of a flow run: setup worst at slow (1.3711 against 2.2307),
    # hold worst at fast (0.0979 against 0.3810)
    values = figures.figures(reports(tmp_path))
    assert values == {"route_violations": 0, "setup_slack_ns": 1.3711, "hold_slack_ns": 0.0979}


def test_each_corner_and_check_is_read():
    slacks = figures.corner_slacks((CASES / "corner_slack.rpt").read_text())
    assert slacks == {("slow", "max"): 1.3711, ("slow", "min"): 0.3810,
                      ("fast", "max"): 2.2307, ("fast", "min"): 0.0979}


def test_worst_corner_in_the_other_order(tmp_path):
    # Setup worst at fast and negative in its second group, hold worst at slow
    values = figures.figures(reports(tmp_path, slack="corner_slack_swapped.rpt"))
    assert values["setup_slack_ns"] == -0.125
    assert values["hold_slack_ns"] == 0.05


def test_route_violations_are_counted():
    assert figures.route_violations((CASES / "route_drc_five.rpt").read_text()) == 5
    assert figures.route_violations("") == 0


def test_printed_figures(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"),
                           str(reports(tmp_path, route="route_drc_five.rpt"))],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["route_violations = 5", "setup_slack_ns = 1.3711", "hold_slack_ns = 0.0979"]


@pytest.mark.parametrize("missing", ["slack", "route"])
def test_missing_report_fails(tmp_path, missing):
    folder = reports(tmp_path, **{missing: None})
    with pytest.raises(figures.ReportError, match="cannot read"):
        figures.figures(folder)
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), str(folder)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("old, new, message", [
    ("clk                                     0.0979", "clk                                     0.09x9", "unread line"),
    ("clk                                     0.0979", "No paths found.", "no min slack at fast"),
    ("-scenes fast -format slack_only\n", "-scenes typical -format slack_only\n", "no (max|min) slack at fast"),
    ("Group                                    Slack\n", "Group Slack Path\n", "unread line"),
])
def test_garbled_slack_report_fails(old, new, message):
    text = (CASES / "corner_slack.rpt").read_text()
    assert old in text
    with pytest.raises(figures.ReportError, match=message):
        slacks = figures.corner_slacks(text.replace(old, new))
        figures.worst(slacks, "max")
        figures.worst(slacks, "min")


def test_truncated_slack_report_fails():
    text = (CASES / "corner_slack.rpt").read_text()
    cut = text.rindex("finish report_checks -path_delay min -scenes fast")
    with pytest.raises(figures.ReportError, match="no min slack at fast"):
        figures.worst(figures.corner_slacks(text[:cut]), "min")


def test_garbled_route_report_fails():
    text = (CASES / "route_drc_five.rpt").read_text()
    with pytest.raises(figures.ReportError, match="unread line"):
        figures.route_violations(text.replace("violation type: Short", "violation: Short", 1))
    with pytest.raises(figures.ReportError, match="unread line"):
        figures.route_violations("[ERROR DRT-0073] No access point\n")
