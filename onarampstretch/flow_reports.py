"""Figures of the controller's OpenROAD flow, from its route reports and the sign-off timing and power reports."""

import argparse
import json
import pathlib
import re
import sys

from .measure import finite_number

DRC_METRIC = "detailedroute__route__drc_errors"
ANTENNA_METRIC = "detailedroute__antenna__violating__nets"

DRC_ENTRY = re.compile(r"^violation type:", re.M)
ANTENNA_ENTRY = re.compile(r"^Net:", re.M)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
POWER_TOTAL = re.compile(r"^Total((?:\s+\S+){4})\s+[\d.]+%\s*$", re.M)
ANNOTATION = re.compile(r"^(vcd|unannotated)\s+(\d+)\s*$", re.M)


class FlowReportError(Exception):
    """A report is missing, garbled or disagrees with another."""


def read_report(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowReportError(f"no report {path}")
    return path.read_text(errors="replace")


def _number(text, what):
    return finite_number(text, what, FlowReportError)


def _entries(text, pattern, name):
    """Entries of a report that lists one entry for each violation and is empty when clean."""
    count = len(pattern.findall(text))
    if text.strip() and count == 0:
        raise FlowReportError(f"{name}: text but no entries")
    if count and not pattern.match(text.lstrip()):
        raise FlowReportError(f"{name}: text ahead of the first entry")
    return count


def route_metric(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowReportError(f"route metrics: {key} is {value!r}, not a count")
    return value


def violations(metrics_path, drc_path, antenna_path):
    """Routing DRC plus antenna violations; each report must agree with the router's own count."""
    try:
        metrics = json.loads(read_report(metrics_path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{metrics_path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{metrics_path}: not a table of metrics")

    total = 0
    for key, path, pattern in ((DRC_METRIC, drc_path, DRC_ENTRY), (ANTENNA_METRIC, antenna_path, ANTENNA_ENTRY)):
        counted = route_metric(metrics, key)
        listed = _entries(read_report(path), pattern, pathlib.Path(path).name)
        if listed != counted:
            raise FlowReportError(f"{pathlib.Path(path).name} lists {listed}, the route metrics {counted}")
        total += counted
    return total


def worst_slacks(text, name="timing report"):
    """Setup (max) and hold (min) worst slack in ns, from report_worst_slack."""
    found = {}
    for side, value in WORST_SLACK.findall(text):
        if side in found:
            raise FlowReportError(f"{name}: worst slack {side} given twice")
        found[side] = _number(value, f"{name}: worst slack {side}")
    for side in ("max", "min"):
        if side not in found:
            raise FlowReportError(f"{name}: no worst slack {side}")
    return found["max"], found["min"]


def worst_over_corners(paths):
    """Worst setup and hold slack over the corners' reports, and each corner's pair."""
    if not paths:
        raise FlowReportError("no corner reports")
    corners = {corner: worst_slacks(read_report(path), corner) for corner, path in paths.items()}
    setup = min(pair[0] for pair in corners.values())
    hold = min(pair[1] for pair in corners.values())
    return setup, hold, corners


def total_power_mw(text, name="power report"):
    """Total power in mW from report_power, once every pin's activity came from the simulation."""
    annotation = dict(ANNOTATION.findall(text))
    if "vcd" not in annotation or "unannotated" not in annotation:
        raise FlowReportError(f"{name}: no activity annotation")
    if int(annotation["vcd"]) == 0 or int(annotation["unannotated"]) != 0:
        raise FlowReportError(f"{name}: {annotation['vcd']} pins annotated, {annotation['unannotated']} not")
    totals = POWER_TOTAL.findall(text)
    if len(totals) != 1:
        raise FlowReportError(f"{name}: {len(totals)} Total rows")
    watts = _number(totals[0].split()[3], f"{name}: total power")
    if watts <= 0:
        raise FlowReportError(f"{name}: total power {watts} W")
    return watts * 1e3


def _corner_path(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"CORNER=REPORT expected, got {text!r}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--antennas", required=True)
    parser.add_argument("--timing", type=_corner_path, action="append", required=True)
    parser.add_argument("--power", required=True)
    arguments = parser.parse_args(argv)

    try:
        count = violations(arguments.route_metrics, arguments.drc, arguments.antennas)
        setup, hold, corners = worst_over_corners(dict(arguments.timing))
        power = total_power_mw(read_report(arguments.power))
    except FlowReportError as error:
        sys.exit(f"flow_reports: {error}")

    print(f"violations = {count}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"controller_mw = {power:.4f}")


if __name__ == "__main__":
    main()
