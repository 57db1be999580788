# ----------------------------------------------------------------------------
# flow_reports.py   figures from the sequencer flow's reports
# ----------------------------------------------------------------------------

import json
import re

SWITCHES = ["fb", "sin", "sout"] + [f"sel[{bit}]" for bit in range(16)]
DELAYS = ("max", "min")
EDGES = ("rise", "fall")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.MULTILINE)
SECTION = re.compile(r"^==== (.+?)\s*$", re.MULTILINE)
SLACK = re.compile(rf"^worst slack (max|min) ({NUMBER})\s*$", re.MULTILINE)
ENDPOINT = re.compile(rf"^(\S+) \(output\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((?:MET|VIOLATED)\)\s*$")
POWER_TOTAL = re.compile(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+{NUMBER}%\s*$", re.MULTILINE)
DERATE = re.compile(rf"^set_timing_derate\s+(.*?)\s*({NUMBER})\s*(\S.*)?$")


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Route log
# ----------------------------------------------------------------------------

def route_violations(text):
    """Violations left after the router's last iteration."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise ReportError("the route log has no count of violations")
    return int(counts[-1])


# ----------------------------------------------------------------------------
# Timing report of one corner
# ----------------------------------------------------------------------------

def sections(text):
    """{title: body} of a report written by flow/report.tcl."""
    found = {}
    marks = list(SECTION.finditer(text))
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        found[mark.group(1)] = text[mark.end():end]
    return found


def section(parts, title):
    if title not in parts:
        raise ReportError(f"the report has no section '{title}'")
    return parts[title]


def worst_slacks(parts):
    """(setup, hold) worst slack in ns."""
    found = dict(SLACK.findall(section(parts, "worst slack")))
    for delay in DELAYS:
        if delay not in found:
            raise ReportError(f"no worst {delay} slack in the report")
    return float(found["max"]), float(found["min"])


def derate_pct(parts):
    """Smallest early and late derate on cell and net delays, in percent.

    Only derates that cover every edge and both clock and data paths of the
    whole design count, so a missing or partial one reads as zero."""
    factors = {}
    for line in section(parts, "timing derate").strip().splitlines():
        match = DERATE.match(line.strip())
        if not match:
            raise ReportError(f"cannot read the derate line '{line.strip()}'")
        flags = match.group(1).split()
        if match.group(3):
            continue
        if any(flag in ("-rise", "-fall", "-clock", "-data") for flag in flags):
            continue
        kinds = [flag[1:] for flag in flags if flag in ("-cell_delay", "-net_delay", "-cell_check")]
        unknown = [flag for flag in flags if flag not in ("-early", "-late", "-cell_delay", "-net_delay", "-cell_check")]
        if unknown or ("-early" in flags) == ("-late" in flags):
            raise ReportError(f"cannot read the derate line '{line.strip()}'")
        timing = "early" if "-early" in flags else "late"
        for kind in kinds or ["cell_delay", "net_delay"]:
            factors[(timing, kind)] = float(match.group(2))

    margins = []
    for kind in ("cell_delay", "net_delay"):
        early = factors.get(("early", kind), 1.0)
        late = factors.get(("late", kind), 1.0)
        margins += [(1.0 - early) * 100.0, (late - 1.0) * 100.0]
    return round(max(0.0, min(margins)), 6)


def arrivals(parts, delay, edge):
    """{port: arrival in ns} of the switch lines for one delay and edge."""
    found = {}
    for line in section(parts, f"arrival {delay} {edge}").splitlines():
        match = ENDPOINT.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(3))
    missing = [port for port in SWITCHES if port not in found]
    if missing:
        raise ReportError(f"no {delay} {edge} arrival at {', '.join(missing)}")
    return {port: found[port] for port in SWITCHES}


def output_skew(parts):
    """Largest spread of the switch lines' arrivals, rising and falling
    edges together, within the late and within the early analysis."""
    spreads = []
    for delay in DELAYS:
        times = [time for edge in EDGES for time in arrivals(parts, delay, edge).values()]
        spreads.append(max(times) - min(times))
    return round(max(spreads), 6)


def power_uw(parts):
    """Total power in uW."""
    match = POWER_TOTAL.search(section(parts, "power"))
    if not match:
        raise ReportError("the power report has no total")
    return float(match.group(1)) * 1e6


# ----------------------------------------------------------------------------
# Flow metrics
# ----------------------------------------------------------------------------

def cell_area(text):
    """Standard-cell area in um2 from the flow's final metrics, fill excluded."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"the final metrics are not JSON: {error}") from None
    value = metrics.get("finish__design__instance__area") if isinstance(metrics, dict) else None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
        raise ReportError("the final metrics hold no cell area")
    return float(value)
