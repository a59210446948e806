# ----------------------------------------------------------------------------
# report.py  Figures from the flow's timing and DRC reports
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE = Path("sky130hd") / "etalon_ctrl" / "base"

SECTION = re.compile(r"^==== corner (\S+) (\S+)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER_LINE = re.compile(r"^Corner: (\S+)\s*$")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    pass


# ---- Slack per corner --------------------------------------------------------

def corner_slacks(text):
    """Worst slack of each (corner, check) section of the corner report."""
    sections = {}
    current = None
    for line in text.splitlines():
        header = SECTION.match(line)
        if header:
            current = (header.group(1), header.group(2))
            if current in sections:
                raise ReportError(f"section {current[0]} {current[1]} appears twice")
            sections[current] = []
            continue
        if current is None:
            continue
        corner = CORNER_LINE.match(line)
        if corner and corner.group(1) != current[0]:
            raise ReportError(f"a path of corner {corner.group(1)} stands in section {current[0]}")
        slack = SLACK.match(line)
        if slack:
            value = float(slack.group(1))
            if (value < 0) != (slack.group(2) == "VIOLATED"):
                raise ReportError(f"slack {value} is marked {slack.group(2)}")
            sections[current].append(value)

    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = sections.get((corner, check))
            if not values:
                raise ReportError(f"no {check} path at corner {corner}")
            worst[(corner, check)] = min(values)
    return worst


def worst_slack(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


# ---- Derate ------------------------------------------------------------------

def derate_pct(sdc_text):
    """Smallest early or late derate, in percent, over every delay it covers."""
    factors = {}
    for line in _joined(sdc_text):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = words[1:-1]
        if any(not flag.startswith("-") for flag in flags) or "[" in line:
            raise ReportError(f"derate on named objects is not read: {line}")
        try:
            value = float(words[-1])
        except ValueError:
            raise ReportError(f"derate line without a value: {line}") from None
        sides = _pick(flags, ("-early", "-late"))
        kinds = _pick(flags, ("-cell_delay", "-net_delay"), extra=("-cell_check",))
        paths = _pick(flags, ("-data", "-clock"))
        edges = _pick(flags, ("-rise", "-fall"))
        for side in sides:
            for kind in kinds:
                for path in paths:
                    for edge in edges:
                        factors[(side, kind, path, edge)] = value

    worst = None
    for side in ("-early", "-late"):
        for kind in ("-cell_delay", "-net_delay"):
            for path in ("-data", "-clock"):
                for edge in ("-rise", "-fall"):
                    value = factors.get((side, kind, path, edge))
                    if value is None:
                        return 0.0
                    pct = 100 * (1 - value) if side == "-early" else 100 * (value - 1)
                    worst = pct if worst is None else min(worst, pct)
    return round(worst, 6)


def _joined(text):
    """SDC lines with backslash continuations joined."""
    lines, pending = [], ""
    for line in text.splitlines():
        if line.rstrip().endswith("\\"):
            pending += line.rstrip()[:-1] + " "
            continue
        lines.append(pending + line)
        pending = ""
    if pending:
        raise ReportError("SDC ends inside a continued line")
    return lines


def _pick(flags, choices, extra=()):
    named = [flag for flag in flags if flag in choices + extra]
    if any(flag in extra for flag in named):
        return []
    return named or list(choices)


# ---- Routing DRC -------------------------------------------------------------

def drc_violations(report_text, log_text):
    """Violations in the router's DRC report, checked against its own log."""
    entries = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if report_text.strip() and not entries:
        raise ReportError("DRC report holds no violation entries it can read")
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise ReportError("detailed routing log gives no violation count")
    if int(counts[-1]) != entries:
        raise ReportError(f"DRC report lists {entries} violations, the router's log {counts[-1]}")
    return entries


# ---- Cells and area ----------------------------------------------------------

PHYSICAL = ("Tap cell", "Endcap cell", "Fill cell", "Decap cell", "Antenna cell")


def logic_cells(log_text):
    """Count and area of the logic from report_cell_usage, without physical-only cells."""
    block = log_text.split("Cell type report:")
    if len(block) < 2:
        raise ReportError("final report gives no cell usage")
    rows = {}
    for line in block[-1].splitlines()[1:]:
        row = re.match(rf"^\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*$", line)
        if not row:
            break
        rows[row.group(1)] = (int(row.group(2)), float(row.group(3)))
    if "Total" not in rows:
        raise ReportError("cell usage has no total")
    count, area = rows["Total"]
    for name, (physical_count, physical_area) in rows.items():
        if name.startswith(PHYSICAL):
            count -= physical_count
            area -= physical_area
    if count <= 0 or area <= 0:
        raise ReportError("cell usage leaves no logic cells")
    return count, round(area, 2)


# ---- Run ---------------------------------------------------------------------

def figures(work):
    work = Path(work)
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    try:
        slacks = corner_slacks((reports / "6_corners.rpt").read_text())
        derate = derate_pct((reports / "6_timed.sdc").read_text())
        violations = drc_violations((reports / "5_route_drc.rpt").read_text(),
                                    (logs / "5_2_route.log").read_text())
        cells, area = logic_cells((logs / "6_report.log").read_text())
    except OSError as failure:
        raise ReportError(str(failure)) from None

    result = {}
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]
    result["setup_slack_ns"] = worst_slack(slacks, "setup")
    result["hold_slack_ns"] = worst_slack(slacks, "hold")
    result["violations"] = violations
    result["derate_pct"] = derate
    result["cells"] = cells
    result["area_um2"] = area
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m flow.report WORK_HOME", file=sys.stderr)
        return 2
    try:
        values = figures(argv[0])
    except ReportError as failure:
        print(f"flow: {failure}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
