import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def timing_log(setup, hold):
    return f"Startpoint: acc[0]\nworst slack max {setup}\nworst slack min {hold}\n"


ROUTE_LOG = "[INFO DRT-0199]   Number of violations = 23.\n[INFO DRT-0199]   Number of violations = {}.\n"
VIOLATION = "violation type: Short\n\tsrcs: net12 net40\n\tbbox = ( 20.1, 31.6 ) - ( 20.3, 31.8 ) on Layer met1\n"


# SLACK

def test_slacks_are_read_with_their_sign():
    assert figures.slacks(timing_log("22.2576", "-0.7895")) == (22.2576, -0.7895)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_over_both_corners(order):
    logs = [timing_log("22.25", "0.79"), timing_log("28.40", "0.31")][::order]
    result = figures.figures(logs, "", ROUTE_LOG.format(0))
    assert result["setup_slack_ns"] == 22.25
    assert result["hold_slack_ns"] == 0.31


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 22.2\n",
    "worst slack max 22.2\nworst slack min INF\n",
    "worst slack max 1e+30\nworst slack min 0.8\n",
    "worst slack max 22.2\nworst slack min 0.8\nworst slack min 0.9\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(ValueError):
        figures.slacks(text)


def test_no_timing_log_fails():
    with pytest.raises(ValueError):
        figures.figures([], "", ROUTE_LOG.format(0))


# ROUTING

def test_violations_are_counted_from_the_report():
    assert figures.route_violations(VIOLATION * 3, ROUTE_LOG.format(3)) == 3
    assert figures.route_violations("", ROUTE_LOG.format(0)) == 0


@pytest.mark.parametrize("report, log", [
    ("", "detailed routing stopped\n"),
    (VIOLATION, ROUTE_LOG.format(0)),
    ("", ROUTE_LOG.format(2)),
])
def test_unread_or_disagreeing_route_fails(report, log):
    with pytest.raises(ValueError):
        figures.route_violations(report, log)
