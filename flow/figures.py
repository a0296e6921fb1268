import re
import sys
from pathlib import Path

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
ITERATION = re.compile(r"Number of violations = (\d+)")


def slacks(text):
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise ValueError(f"two {kind} slacks in one timing log")
        found[kind] = float(value)
    if set(found) != {"max", "min"}:
        raise ValueError("a timing log lacks its setup or hold slack")
    for value in found.values():
        if not abs(value) < 1e6:
            raise ValueError("a slack is not finite, so no path was timed")
    return found["max"], found["min"]


def route_violations(report, log):
    counts = ITERATION.findall(log)
    if not counts:
        raise ValueError("the detailed router's log holds no violation count")
    # The report lists what the last iteration left and is empty when nothing is left.
    listed = report.count("violation type:")
    if int(counts[-1]) != listed:
        raise ValueError(f"the router's log ends on {counts[-1]} violations, its report lists {listed}")
    return listed


def figures(timing_logs, report, log):
    pairs = [slacks(text) for text in timing_logs]
    if not pairs:
        raise ValueError("no timing log")
    return {
        "setup_slack_ns": min(setup for setup, _ in pairs),
        "hold_slack_ns": min(hold for _, hold in pairs),
        "route_violations": route_violations(report, log),
    }


def main(arguments):
    *timing, report, log = [Path(argument) for argument in arguments]
    result = figures([path.read_text() for path in timing], report.read_text(), log.read_text())
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    print(f"route_violations = {result['route_violations']}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"flow figures: {error}")
