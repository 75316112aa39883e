"""Flow figures of dll_ctrl: routing violations and the worst slack over the timing corners."""

import argparse
import json
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text()


def count_route_violations(drc_report):
    """Markers in the detailed router's final DRC report. An empty report means a clean route."""
    count = 0
    text = _read(drc_report)
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line[0] in " \t" and count > 0:
            continue
        else:
            raise ReportError(f"{drc_report}:{number}: unexpected line {line!r}")
    return count


def _metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{path}: {key} is {value!r}")
    return value


def read_route_metrics(metrics_file):
    """Final DRC count and antenna-violating nets from the detailed-route metrics."""
    try:
        metrics = json.loads(_read(metrics_file))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_file}: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{metrics_file}: not a table of metrics")
    drc = _metric(metrics, "detailedroute__route__drc_errors", metrics_file)
    antenna = _metric(metrics, "detailedroute__antenna__violating__nets", metrics_file)
    return drc, antenna


def route_violations(drc_report, metrics_file):
    markers = count_route_violations(drc_report)
    drc, antenna = read_route_metrics(metrics_file)
    if markers != drc:
        raise ReportError(f"{drc_report} holds {markers} violations, the router counted {drc}")
    return markers + antenna


_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")


def read_slack(slack_report):
    """Worst setup (max) and hold (min) slack in ns from report_worst_slack."""
    found = {}
    for number, line in enumerate(_read(slack_report).splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = _SLACK.match(line)
        if not match:
            raise ReportError(f"{slack_report}:{number}: unexpected line {line!r}")
        kind, text = match.groups()
        if kind in found:
            raise ReportError(f"{slack_report}:{number}: second '{kind}' slack")
        try:
            value = float(text)
        except ValueError as error:
            raise ReportError(f"{slack_report}:{number}: slack {text!r}") from error
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"{slack_report}:{number}: no constrained path ({text})")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"{slack_report}: no '{kind}' slack")
    return found["max"], found["min"]


_UNCLOCKED = re.compile(r"^Warning: There (?:is|are) (\d+) unclocked register/latch pins?\.$")


def unclocked_registers(check_setup_report):
    """Register clock pins that no clock reaches, from check_setup -verbose."""
    count = 0
    for line in _read(check_setup_report).splitlines():
        match = _UNCLOCKED.match(line.strip())
        if match:
            count += int(match.group(1))
    return count


def worst_slack(corners):
    """Worst setup and hold slack over a {corner: (setup, hold)} table."""
    if not corners:
        raise ReportError("no timing corner")
    setup = min(value[0] for value in corners.values())
    hold = min(value[1] for value in corners.values())
    return setup, hold


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--slack", nargs="+", required=True, metavar="CORNER=REPORT")
    parser.add_argument("--check-setup", nargs="+", required=True, metavar="REPORT")
    arguments = parser.parse_args(argv)

    try:
        violations = route_violations(arguments.drc_report, arguments.route_metrics)
        corners = {}
        for item in arguments.slack:
            corner, separator, path = item.partition("=")
            if not separator or not corner or not path or corner in corners:
                raise ReportError(f"bad corner argument {item!r}")
            corners[corner] = read_slack(path)
        setup, hold = worst_slack(corners)
        for report in arguments.check_setup:
            unclocked = unclocked_registers(report)
            if unclocked:
                raise ReportError(f"{report}: {unclocked} register clock pins have no clock")
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"{corner}: setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns", file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
