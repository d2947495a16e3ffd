"""Figures from the stock flow's reports"""
import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA reports a slack of 1e30 where no path is constrained
NO_PATH = 1e29

TIME_UNITS = {"ps": 1e-3, "ns": 1.0}


class ReportError(Exception):
    """A flow report that is missing, garbled or incomplete."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def last_number(text, pattern, path):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"{path} has no line matching {pattern!r}")
    return found[-1]


def route_violations(drc_report, route_log):
    """Violations left by the detailed router: its report and its log's last count must agree."""
    listed = 0
    for line in read(drc_report).splitlines():
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise ReportError(f"{drc_report}: unexpected line {line!r}")
    counted = int(last_number(read(route_log), r"Number of violations = (\d+)\.", route_log))
    if counted != listed:
        raise ReportError(f"{drc_report} lists {listed} violations, {route_log} counts {counted}")
    return listed


def antenna_violations(route_log):
    """Nets and pins that break the antenna rule at the last check of the routed design."""
    text = read(route_log)
    nets = int(last_number(text, r"Found (\d+) net violations\.", route_log))
    pins = int(last_number(text, r"Found (\d+) pin violations\.", route_log))
    if nets > pins:
        raise ReportError(f"{route_log}: {nets} antenna nets but only {pins} pins")
    return nets


def corner_slacks(slack_report):
    """Worst slack in ns for each (corner, check) of the flow's own slack report."""
    scale = None
    slacks = {}
    for line in read(slack_report).splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "time_unit" and len(fields) == 2 and fields[1] in TIME_UNITS and scale is None:
            scale = TIME_UNITS[fields[1]]
            continue
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS or scale is None:
            raise ReportError(f"{slack_report}: unexpected line {line!r}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise ReportError(f"{slack_report}: {fields[0]} {fields[1]} given twice")
        try:
            value = float(fields[2])
        except ValueError:
            raise ReportError(f"{slack_report}: no number in {line!r}") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH:
            raise ReportError(f"{slack_report}: no constrained {fields[1]} path at {fields[0]}")
        slacks[key] = value * scale
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{slack_report} lacks {', '.join(missing)}")
    return slacks


def worst_slack(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def design_area(report_log):
    """Cell area in um2 and core utilisation in % from the last area line of the final report."""
    text = read(report_log)
    found = re.findall(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization\.$", text, re.MULTILINE)
    if not found:
        raise ReportError(f"{report_log} has no design area line")
    area, utilisation = (float(value) for value in found[-1])
    if area <= 0 or not 0 < utilisation <= 100:
        raise ReportError(f"{report_log}: area {area} um2 at {utilisation}% is not a placed design")
    return area, utilisation


def figures(logs, reports):
    """Bench figures from the flow's log and report folders."""
    logs, reports = Path(logs), Path(reports)
    route_log = logs / "5_2_route.log"
    slacks = corner_slacks(reports / "corner_slack.rpt")
    area, utilisation = design_area(logs / "6_report.log")
    found = {
        "violations": float(route_violations(reports / "5_route_drc.rpt", route_log)
                            + antenna_violations(route_log)),
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
    }
    for (corner, check), value in slacks.items():
        found[f"{check}_slack_{corner}_ns"] = value
    found["area_um2"] = area
    found["utilisation_pct"] = utilisation
    return found


def stop_report(path):
    """Worst setup slack and fastest period in ns from the hook that stopped the flow after the tree."""
    scale = None
    values = {}
    for line in read(path).splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ReportError(f"{path}: unexpected line {line!r}")
        name, text = fields
        if name == "time_unit" and text in TIME_UNITS and scale is None:
            scale = TIME_UNITS[text]
            continue
        if name not in ("worst_setup", "fastest_period") or name in values or scale is None:
            raise ReportError(f"{path}: unexpected line {line!r}")
        try:
            values[name] = float(text) * scale
        except ValueError:
            raise ReportError(f"{path}: no number in {line!r}") from None
        if not math.isfinite(values[name]):
            raise ReportError(f"{path}: no number in {line!r}")
    if len(values) != 2:
        raise ReportError(f"{path} lacks the worst setup slack or the fastest period")
    worst, period = values["worst_setup"], values["fastest_period"]
    if period <= 0 or worst >= -0.25 * period:
        raise ReportError(f"{path}: setup slack {worst} ns is no reason to stop at a period of {period} ns")
    return worst, period


def stopped_figures(logs, reports):
    """Slacks after the clock tree of a flow that stopped there; a routed design must not be found too."""
    logs, reports = Path(logs), Path(reports)
    if (logs / "6_report.log").exists() or (reports / "corner_slack.rpt").exists():
        raise ReportError(f"{reports} holds a stop after the clock tree and a finished design")
    worst, period = stop_report(reports / "cts_stop.rpt")
    slacks = corner_slacks(reports / "cts_slack.rpt")
    if abs(worst_slack(slacks, "setup") - worst) > 1e-5:
        raise ReportError(f"{reports}: the stop's setup slack {worst} ns is not the stage's worst")
    found = {
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
    }
    for (corner, check), value in slacks.items():
        found[f"{check}_slack_{corner}_ns"] = value
    return found, period
