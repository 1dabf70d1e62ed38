"""Sign-off figures of the offset_search flow, read from its route DRC report and the log of figures.tcl."""

import math
import re
import sys

CORNERS = ("slow", "fast")
MARKER = "figures: "

TIME_UNITS_NS = {"1ns": 1.0, "1ps": 1e-3}

VIOLATION = re.compile(r"violation type: \S.*")
VIOLATION_DETAIL = re.compile(r"\s+\S")
BBOX = re.compile(r"\s+bbox = \(.*\) - \(.*\) on Layer \S+")
SLACK_HEADER = re.compile(r"Group\s+Slack")
DASHES = re.compile(r"-{10,}")
SLACK_ROW = re.compile(r"(\S+)\s+(-?\d+(?:\.\d+)?)")
ANTENNA = re.compile(r"\[INFO ANT-000[12]\] Found (\d+) (net|pin) violations\.")
UNIT = re.compile(r"\s*(\w+)\s+(\S+)")


class FigureError(Exception):
    pass


def route_drc_count(text):
    """Violations in a detailed-route DRC report; the router leaves it empty when it is clean."""
    count = 0
    has_bbox = True
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.fullmatch(line):
            if not has_bbox:
                raise FigureError(f"route DRC report: violation before line {number} has no bbox")
            count += 1
            has_bbox = False
        elif count and VIOLATION_DETAIL.match(line):
            has_bbox = has_bbox or bool(BBOX.fullmatch(line))
        else:
            raise FigureError(f"route DRC report: line {number} not understood: {line.strip()!r}")
    if not has_bbox:
        raise FigureError("route DRC report: last violation has no bbox")
    return count


def sections(text):
    """Lines of the log of figures.tcl, by the marker above them."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith(MARKER):
            current = line[len(MARKER):].strip()
            if current in found:
                raise FigureError(f"figures log: section {current!r} appears twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    if "end" not in found:
        raise FigureError("figures log: no end marker, so openroad stopped early")
    return found


def section(found, name):
    if name not in found:
        raise FigureError(f"figures log: no section {name!r}")
    return found[name]


def time_unit_ns(lines):
    for line in lines:
        match = UNIT.fullmatch(line)
        if match and match.group(1) == "time":
            if match.group(2) not in TIME_UNITS_NS:
                raise FigureError(f"figures log: unknown time unit {match.group(2)!r}")
            return TIME_UNITS_NS[match.group(2)]
    raise FigureError("figures log: no time unit")


def worst_slack(lines, unit_ns, name):
    """Worst slack over the path groups of a slack_only report_checks, in ns."""
    rows = [line for line in lines if line.strip()]
    if len(rows) < 3 or not SLACK_HEADER.fullmatch(rows[0].strip()) or not DASHES.fullmatch(rows[1].strip()):
        raise FigureError(f"figures log: {name} has no slack table")
    slacks = []
    for row in rows[2:]:
        match = SLACK_ROW.fullmatch(row.strip())
        if not match:
            raise FigureError(f"figures log: {name} line not understood: {row.strip()!r}")
        slacks.append(float(match.group(2)) * unit_ns)
    worst = min(slacks)
    if not math.isfinite(worst):
        raise FigureError(f"figures log: {name} slack is not finite")
    return worst


def antenna_violations(lines):
    """Nets that break an antenna rule, from check_antennas."""
    counts = {}
    for line in lines:
        if not line.strip():
            continue
        match = ANTENNA.fullmatch(line.strip())
        if not match:
            raise FigureError(f"figures log: antenna line not understood: {line.strip()!r}")
        counts[match.group(2)] = int(match.group(1))
    if set(counts) != {"net", "pin"}:
        raise FigureError("figures log: check_antennas gave no net and pin counts")
    return counts["net"]


def figures(drc_text, log_text):
    found = sections(log_text)
    unit_ns = time_unit_ns(section(found, "units"))
    slacks = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            name = f"{check} {corner}"
            slacks[name] = worst_slack(section(found, name), unit_ns, name)
    drc = route_drc_count(drc_text)
    antennas = antenna_violations(section(found, "antennas"))
    return {
        "violations": drc + antennas,
        "setup_slack_ns": min(slacks[f"setup {corner}"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[f"hold {corner}"] for corner in CORNERS),
        "route_drc": drc,
        "antenna_nets": antennas,
        "corners": slacks,
    }


def read(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"{what}: {error}") from error


def main(arguments):
    if len(arguments) != 2:
        print("usage: flow_figures.py ROUTE_DRC_REPORT FIGURES_LOG", file=sys.stderr)
        return 2
    try:
        result = figures(read(arguments[0], "route DRC report"), read(arguments[1], "figures log"))
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result["corners"].items():
        print(f"{name}: {value:.4f} ns", file=sys.stderr)
    print(f"route DRC: {result['route_drc']}, antenna nets: {result['antenna_nets']}", file=sys.stderr)
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
