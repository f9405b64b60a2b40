#!/usr/bin/env python3
# =============================================================================
# flow_figures.py  Violations, slack and size of the routed controller
# =============================================================================
import json
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Slack the final metrics and the corner report may differ by, from rounding
METRIC_TOLERANCE_NS = 0.002

# A corner with no constrained path reports an infinite slack
LARGEST_SLACK_NS = 1000.0


class ReportError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


# -----------------------------------------------------------------------------
# Detailed route and antennas
# -----------------------------------------------------------------------------

def route_violations(route_log, drc_report):
    """Violations left by the last detailed route iteration."""
    log = read_text(route_log)
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise ReportError(f"{route_log} does not show a finished detailed route")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError(f"{route_log} gives no violation count")
    count = int(counts[-1])

    # The DRC report lists each violation the log counts
    listed = len(re.findall(r"(?m)^\s*violation type:", read_text(drc_report)))
    if listed != count:
        raise ReportError(f"{route_log} counts {count} violations, {drc_report} lists {listed}")
    return count


def antenna_violations(route_log, antenna_report):
    """Nets that the check after detailed route finds in violation."""
    read_text(antenna_report)
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", read_text(route_log))
    if not counts:
        raise ReportError(f"{route_log} gives no antenna check")
    return int(counts[-1])


# -----------------------------------------------------------------------------
# Final report
# -----------------------------------------------------------------------------

def final_metrics(metrics_file):
    try:
        metrics = json.loads(read_text(metrics_file))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_file} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{metrics_file} holds no metrics")
    return metrics


def metric(metrics, key, metrics_file):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{metrics_file} has no number for {key}")
    return value


def rule_violations(metrics, metrics_file):
    found = {}
    for name, key in (("max_slew_violations", "finish__timing__drv__max_slew"),
                      ("max_cap_violations", "finish__timing__drv__max_cap"),
                      ("max_fanout_violations", "finish__timing__drv__max_fanout")):
        value = metric(metrics, key, metrics_file)
        if value < 0 or value != int(value):
            raise ReportError(f"{metrics_file} gives {key} = {value}")
        found[name] = int(value)
    return found


# -----------------------------------------------------------------------------
# Slack at each corner
# -----------------------------------------------------------------------------

def corner_slack(slack_report):
    """Worst slack of each check at each corner, in ns."""
    slack = {}
    pattern = re.compile(rf"^(\w+)\.(\w+)_slack_ns = ({NUMBER})$")
    for line in read_text(slack_report).splitlines():
        if not line.strip():
            continue
        found = pattern.match(line.strip())
        if not found:
            raise ReportError(f"{slack_report}: unread line '{line.strip()}'")
        corner, check, value = found.group(1), found.group(2), float(found.group(3))
        if corner not in CORNERS or check not in CHECKS:
            raise ReportError(f"{slack_report}: unknown figure '{line.strip()}'")
        if (corner, check) in slack:
            raise ReportError(f"{slack_report}: {corner} {check} slack given twice")
        if abs(value) >= LARGEST_SLACK_NS:
            raise ReportError(f"{slack_report}: {corner} has no constrained {check} path")
        slack[(corner, check)] = value
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slack:
                raise ReportError(f"{slack_report} gives no {check} slack at {corner}")
    return slack


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(logs, reports):
    route_log = logs / "5_2_route.log"
    metrics_file = logs / "6_report.json"
    metrics = final_metrics(metrics_file)

    found = {
        "route_drc_violations": route_violations(route_log, reports / "5_route_drc.rpt"),
        "antenna_violations": antenna_violations(route_log, reports / "drt_antennas.log"),
    }
    found.update(rule_violations(metrics, metrics_file))
    found["violations"] = sum(found.values())

    slack = corner_slack(reports / "el_cal_slack.rpt")
    for check in CHECKS:
        for corner in CORNERS:
            found[f"{check}_slack_{corner}_ns"] = slack[(corner, check)]
        worst = min(slack[(corner, check)] for corner in CORNERS)

        # The flow's own figure covers both corners and must agree
        flow_worst = metric(metrics, f"finish__timing__{check}__ws", metrics_file)
        if abs(flow_worst - worst) > METRIC_TOLERANCE_NS:
            raise ReportError(f"worst {check} slack {worst} ns against {flow_worst} ns in {metrics_file}")
        found[f"{check}_slack_ns"] = worst

    found["cells"] = int(metric(metrics, "finish__design__instance__count__stdcell", metrics_file))
    found["core_area_um2"] = metric(metrics, "finish__design__core__area", metrics_file)
    return found


def main(arguments):
    if len(arguments) != 2:
        print("usage: flow_figures.py LOG_DIR REPORTS_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(Path(arguments[0]), Path(arguments[1]))
    except ReportError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if name.endswith("_um2"):
            print(f"{name} = {value:.2f}")
        elif name.endswith("_ns"):
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
