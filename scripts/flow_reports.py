#!/usr/bin/env python3
# ============================================================================
# flow_reports.py             Figures from the OpenROAD flow's reports
# ============================================================================
"""Slack, router violations, area, die, cells, power and CPU time of a flow run.

Every figure comes from a report or log that the flow wrote in its run
folder. A missing file, section or number stops the reader with an error,
so that no figure is printed in its place.
"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

PLATFORM_PATH = Path("sky130hd") / "belq_logic" / "base"
CORNERS = ("slow", "fast")
RULE = "-" * 20

TITLES = {"corner":     re.compile(r"^Corner:\s*(\S+)\s*$"),
          "lock power": re.compile(r"^Power in lock:\s*(\S+)\s*$")}
VIOLATIONS = re.compile(r"Number of violations\s*=\s*(\S+?)\.?\s*$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s")
DIE_AREA    = "finish__design__die__area"
UTILIZATION = "finish__design__instance__utilization"


class ReportError(RuntimeError):
    pass


def number(text, where):
    """A finite float from text, or a ReportError naming where it was read."""
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: unreadable number '{text}'") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: number '{text}' is not finite")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None


# ----------------------------------------------------------------------------
# Slack and power at each corner
# ----------------------------------------------------------------------------
def worst_slack(lines, where):
    """Worst slack of a slack_only table: 'Group  Slack', a rule, then rows."""
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or not lines[1].startswith(RULE):
        raise ReportError(f"{where}: no slack table")
    slacks = []
    for line in lines[2:]:
        if not line.strip():
            break
        fields = line.split()
        if len(fields) < 2:
            raise ReportError(f"{where}: unreadable row '{line}'")
        slacks.append(number(fields[-1], where))
    if not slacks:
        raise ReportError(f"{where}: slack table without rows")
    return min(slacks)


def total_power_mw(lines, where):
    """The Total row's last power column, in mW, from a report_power table."""
    for line in lines:
        match = POWER_TOTAL.match(line.strip())
        if match:
            return number(match.group(4), where) * 1e3
    raise ReportError(f"{where}: no Total row")


def titled_blocks(text, where="corner report"):
    """{(title, corner): lines} of the corner report. A block runs from its
    title line ('Corner: slow', 'Power in lock: fast') to the next title."""
    blocks = {}
    lines = None
    for line in text.splitlines():
        for title, pattern in TITLES.items():
            match = pattern.match(line)
            if match:
                key = (title, match.group(1))
                if key in blocks:
                    owner = "" if title == "corner" else f"{title} of "
                    raise ReportError(f"{where}: {owner}corner {key[1]} appears twice")
                lines = blocks[key] = []
                break
        else:
            if lines is not None:
                lines.append(line)
    return blocks


def corner_sections(text, where="corner report"):
    """{corner: {heading: lines}} from the corner report's 'Corner:' blocks."""
    sections = {}
    for (title, corner), lines in titled_blocks(text, where).items():
        if title != "corner":
            continue
        sections[corner] = {}
        heading = None
        for line in lines:
            if line.strip() in ("setup slack", "hold slack", "power"):
                heading = line.strip()
                sections[corner][heading] = []
            elif heading:
                sections[corner][heading].append(line)
    return sections


def corner_figures(text, where="corner report"):
    """{corner: (setup slack, hold slack, power in mW)} for each corner."""
    sections = corner_sections(text, where)
    figures = {}
    for corner in CORNERS:
        if corner not in sections:
            raise ReportError(f"{where}: no section for corner {corner}")
        parts = sections[corner]
        for heading in ("setup slack", "hold slack", "power"):
            if heading not in parts:
                raise ReportError(f"{where}: corner {corner} has no {heading}")
        label = f"{where}, {corner}"
        figures[corner] = (worst_slack(parts["setup slack"], f"{label} setup"),
                           worst_slack(parts["hold slack"], f"{label} hold"),
                           total_power_mw(parts["power"], f"{label} power"))
    return figures


def lock_power(text, where="corner report"):
    """{corner: power in mW} from the blocks titled 'Power in lock: CORNER'."""
    blocks = titled_blocks(text, where)
    power = {}
    for corner in CORNERS:
        if ("lock power", corner) not in blocks:
            raise ReportError(f"{where}: no lock power for corner {corner}")
        power[corner] = total_power_mw(blocks[("lock power", corner)], f"{where}, {corner} lock power")
    return power


# ----------------------------------------------------------------------------
# Router, cells, area and die
# ----------------------------------------------------------------------------
def route_violations(text, where="detailed route log"):
    """The violation count after the detailed router's last iteration."""
    counts = [match.group(1) for match in map(VIOLATIONS.search, text.splitlines()) if match]
    if not counts:
        raise ReportError(f"{where}: no violation count")
    value = number(counts[-1], where)
    if value < 0 or value != int(value):
        raise ReportError(f"{where}: violation count '{counts[-1]}' is not a count")
    return int(value)


def cell_usage(text, where="final report log"):
    """{kind: (count, area)} from the last 'Cell type report' of the log."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not starts:
        raise ReportError(f"{where}: no cell type report")
    usage = {}
    for line in lines[starts[-1] + 1:]:
        if not line.startswith("  ") or not line.strip():
            break
        fields = line.split()
        if len(fields) < 3:
            raise ReportError(f"{where}: unreadable cell row '{line}'")
        kind = " ".join(fields[:-2])
        count = number(fields[-2], where)
        if count != int(count):
            raise ReportError(f"{where}: cell count '{fields[-2]}' is not a count")
        usage[kind] = (int(count), number(fields[-1], where))
    if "Total" not in usage:
        raise ReportError(f"{where}: cell type report without a Total row")
    return usage


def logic_cells(usage):
    """Cells and their area without the fill and tap cells."""
    physical = [usage.get(kind, (0, 0.0)) for kind in ("Fill cell", "Tap cell")]
    count, area = usage["Total"]
    return count - sum(item[0] for item in physical), area - sum(item[1] for item in physical)


def die_figures(text, where="final report metrics"):
    """(die area in um2, core utilization in percent) from the metrics that
    the flow's final report writes as JSON. The flow gives the utilization
    as a fraction: the area of every cell but the fill cells over the core's."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{where}: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{where}: not a table of metrics")
    values = []
    for key in (DIE_AREA, UTILIZATION):
        if key not in metrics:
            raise ReportError(f"{where}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{where}: {key} is '{value}', not a number")
        values.append(number(str(value), where))
    area, utilization = values
    if area <= 0 or not 0 < utilization <= 1:
        raise ReportError(f"{where}: die area {area} or utilization {utilization} out of range")
    return area, utilization * 100.0


def cpu_time(text, where="time file"):
    """(wall, CPU) minutes from a line of wall, user and system seconds."""
    fields = text.split()
    if len(fields) != 3:
        raise ReportError(f"{where}: expected wall, user and system seconds, found '{text.strip()}'")
    wall, user, system = (number(field, where) for field in fields)
    return wall / 60.0, (user + system) / 60.0


# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------
def figures(work, time_file):
    """[(name, value, format)] of a flow run in the folder work.

    The names are the bench's own; signoff adds the bench name flow. Power is
    the fast corner's, the higher of the two, with the slow corner's beside it,
    first at the constraints' clocks and then in lock.
    """
    logs = Path(work) / "logs" / PLATFORM_PATH
    reports = Path(work) / "reports" / PLATFORM_PATH
    corner_text = read_text(reports / "6_corners.rpt")
    corners = corner_figures(corner_text, str(reports / "6_corners.rpt"))
    lock = lock_power(corner_text, str(reports / "6_corners.rpt"))
    violations = route_violations(read_text(logs / "5_2_route.log"), str(logs / "5_2_route.log"))
    cells, area = logic_cells(cell_usage(read_text(logs / "6_report.log"), str(logs / "6_report.log")))
    die, utilization = die_figures(read_text(logs / "6_report.json"), str(logs / "6_report.json"))
    wall, cpu = cpu_time(read_text(time_file), str(time_file))
    return [
        ("setup_slack_slow_ns",  corners["slow"][0],  ".3f"),
        ("hold_slack_slow_ns",   corners["slow"][1],  ".3f"),
        ("setup_slack_fast_ns",  corners["fast"][0],  ".3f"),
        ("hold_slack_fast_ns",   corners["fast"][1],  ".3f"),
        ("route_violations",     violations,          "d"),
        ("cells",                cells,               "d"),
        ("area_um2",             area,                ".1f"),
        ("die_area_um2",         die,                 ".1f"),
        ("core_utilization_pct", utilization,         ".1f"),
        ("power_mw",             corners["fast"][2],  ".3f"),
        ("power_slow_mw",        corners["slow"][2],  ".3f"),
        ("power_lock_mw",        lock["fast"],        ".3f"),
        ("power_lock_slow_mw",   lock["slow"],        ".3f"),
        ("wall_minutes",         wall,                ".2f"),
        ("cpu_minutes",          cpu,                 ".2f"),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", required=True, help="the flow's WORK_HOME")
    parser.add_argument("--time", required=True, help="wall, user and system seconds on one line")
    args = parser.parse_args(argv)
    try:
        found = figures(args.work, args.time)
    except ReportError as error:
        print(f"flow_reports: {error}", file=sys.stderr)
        return 1
    for name, value, form in found:
        print(f"{name} = {value:{form}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
