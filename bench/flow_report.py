"""Routed logic report reader"""

import argparse
import math
import os
import re
import sys


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}")


# OpenSTA path reports

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack\s+\((MET|VIOLATED)\)\s*$")
STARTPOINT_LINE = re.compile(r"^Startpoint:\s+(\S+)")
ENDPOINT_LINE = re.compile(r"^Endpoint:\s+(\S+)")


def path_slacks(text, source="report"):
    """Every path of a report_checks listing as (startpoint, endpoint, slack)."""
    if re.search(r"^No paths found\.", text, re.MULTILINE):
        raise ReportError(f"{source}: no paths found")
    paths = []
    start = end = None
    for number, line in enumerate(text.splitlines(), 1):
        match = STARTPOINT_LINE.match(line)
        if match:
            if start is not None:
                raise ReportError(f"{source}:{number}: path of {start} has no slack line")
            start, end = match.group(1), None
            continue
        match = ENDPOINT_LINE.match(line)
        if match:
            end = match.group(1)
            continue
        if "slack" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match or start is None or end is None:
            raise ReportError(f"{source}:{number}: unreadable slack line: {line.strip()}")
        try:
            slack = float(match.group(1))
        except ValueError:
            raise ReportError(f"{source}:{number}: unreadable slack {match.group(1)}")
        violated = match.group(2) == "VIOLATED"
        if (violated and slack > 0) or (not violated and slack < 0):
            raise ReportError(f"{source}:{number}: slack {slack} is marked {match.group(2)}")

        # Keep a violation that rounds to zero below zero, one digit of the
        # report's three.
        if violated and slack == 0:
            slack = -0.001
        paths.append((start, end, slack))
        start = end = None
    if start is not None:
        raise ReportError(f"{source}: path of {start} has no slack line")
    if not paths:
        raise ReportError(f"{source}: no path")
    return paths


def worst_path(reports):
    """The path of least slack over {corner: report path} as (slack, corner, start, end)."""
    if not reports:
        raise ReportError("no timing report")
    worst = None
    for corner, path in sorted(reports.items()):
        for start, end, slack in path_slacks(read_text(path), path):
            if worst is None or slack < worst[0]:
                worst = (slack, corner, start, end)
    return worst


# Detailed routing and antenna reports

def drc_count(text):
    """Violations in the detailed router's DRC report, which is empty when clean."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def final_router_count(text, source="route log"):
    """The detailed router's last reported violation count."""
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise ReportError(f"{source}: the detailed router reports no violation count")
    return int(counts[-1])


def antenna_count(log_text, report_text, source="route log"):
    """Nets that break the antenna rule after detailed routing.

    The count is the route log's last check_antennas summary. Its report file
    lists only violations, so it must be empty exactly when the count is 0.
    """
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log_text)
    if not counts:
        raise ReportError(f"{source}: no antenna summary")
    count = int(counts[-1])
    if (count == 0) != (report_text.strip() == ""):
        raise ReportError(f"{source}: {count} antenna violations, but the antenna report disagrees")
    return count


# Liberty drive strength

def liberty_group(text, kind, name, start=0, source="liberty"):
    """Text inside the braces of the group `kind ("name")`, searched from start."""
    pattern = re.compile(r'\b%s\s*\(\s*"?%s"?\s*\)\s*\{' % (re.escape(kind), re.escape(name)))
    match = pattern.search(text, start)
    if not match:
        raise ReportError(f"{source}: no {kind} {name}")
    depth = 1
    position = match.end()
    while depth:
        next_open = text.find("{", position)
        next_close = text.find("}", position)
        if next_close < 0:
            raise ReportError(f"{source}: {kind} {name} is not closed")
        if 0 <= next_open < next_close:
            depth += 1
            position = next_open + 1
        else:
            depth -= 1
            position = next_close + 1
    return text[match.end():position - 1]


def numbers(text, source):
    try:
        return [float(value) for value in text.replace("\\", " ").replace('"', " ").replace(",", " ").split()]
    except ValueError:
        raise ReportError(f"{source}: unreadable numbers")


def delay_tables(cell_text, source):
    """Every cell_rise and cell_fall table of the cell's output pins."""
    tables = []
    for table in re.finditer(r"\bcell_(rise|fall)\s*\([^)]*\)\s*\{(.*?)\}", cell_text, re.DOTALL):
        body = table.group(2)
        parts = {}
        for key in ("index_1", "index_2", "values"):
            match = re.search(r"\b%s\s*\((.*?)\)\s*;" % key, body, re.DOTALL)
            if not match:
                raise ReportError(f"{source}: a cell_{table.group(1)} table has no {key}")
            parts[key] = numbers(match.group(1), source)
        slews, loads, values = parts["index_1"], parts["index_2"], parts["values"]
        if len(values) != len(slews) * len(loads) or len(slews) < 2 or len(loads) < 2:
            raise ReportError(f"{source}: a cell_{table.group(1)} table has the wrong size")
        rows = [values[row * len(loads):(row + 1) * len(loads)] for row in range(len(slews))]
        tables.append((slews, loads, rows))
    if not tables:
        raise ReportError(f"{source}: no delay table")
    return tables


def interpolate(axis, value):
    """Index and weight of value between two neighbours of axis (clamped to its ends)."""
    index = 0
    while index < len(axis) - 2 and value > axis[index + 1]:
        index += 1
    weight = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, weight


def table_delay(table, slew, load):
    slews, loads, rows = table
    row, row_weight = interpolate(slews, slew)
    column, column_weight = interpolate(loads, load)

    def along(values):
        return values[column] + column_weight * (values[column + 1] - values[column])

    low, high = along(rows[row]), along(rows[row + 1])
    return low + row_weight * (high - low)


# Drive is read as the slope of delay against load, in ns/pF (kohm), between
# two loads around a control's own, at one input slew.
DRIVE_SLEW = 0.2
DRIVE_LOADS = (0.01, 0.06)


def drive_resistance(liberty_text, cell, source="liberty"):
    """The cell's weakest edge as a delay slope in kohm."""
    tables = delay_tables(liberty_group(liberty_text, "cell", cell, source=source), f"{source} {cell}")
    low, high = DRIVE_LOADS
    return max((table_delay(table, DRIVE_SLEW, high) - table_delay(table, DRIVE_SLEW, low)) / (high - low)
               for table in tables)


def read_drivers(text, source="drivers"):
    """Output port drivers as {port: cell}, one 'port cell pin' a line."""
    drivers = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise ReportError(f"{source}:{number}: unreadable line: {line.strip()}")
        port, cell, _ = fields
        if cell == "none":
            raise ReportError(f"{source}:{number}: port {port} has no single driving cell")
        if port in drivers:
            raise ReportError(f"{source}:{number}: port {port} is listed twice")
        drivers[port] = cell
    if not drivers:
        raise ReportError(f"{source}: no output port")
    return drivers


def weakest_driver(drivers, liberty_text, source="liberty"):
    """The weakest output driver as (kohm, port, cell)."""
    cache = {}
    weakest = None
    for port, cell in sorted(drivers.items()):
        if cell not in cache:
            cache[cell] = drive_resistance(liberty_text, cell, source)
        if weakest is None or cache[cell] > weakest[0]:
            weakest = (cache[cell], port, cell)
    return weakest


def resistor_slope(value, source="resistor"):
    """A resistor's 50% delay slope in kohm (ns/pF), 0.693 R, from a SPICE
    value such as 6.8k or 2200."""
    text = value.strip().lower()
    scale = {"k": 1e3, "meg": 1e6}
    multiplier = 1.0
    for suffix in ("meg", "k"):
        if text.endswith(suffix):
            text, multiplier = text[:-len(suffix)], scale[suffix]
            break
    try:
        ohms = float(text) * multiplier
    except ValueError:
        raise ReportError(f"{source}: unreadable resistance {value}")
    if ohms <= 0:
        raise ReportError(f"{source}: resistance {value} is not positive")
    return math.log(2) * ohms / 1e3


# Bench figures

def main(argv=None):
    parser = argparse.ArgumentParser(description="read the routed logic's reports")
    parser.add_argument("--timing", required=True, help="folder of setup_CORNER.rpt and hold_CORNER.rpt")
    parser.add_argument("--corners", required=True, help="comma-separated corner names")
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="detailed routing log")
    parser.add_argument("--antenna", required=True, help="check_antennas report after detailed routing")
    parser.add_argument("--drivers", required=True, help="output port drivers")
    parser.add_argument("--drive-check", action="append", required=True, metavar="LIBERTY=OHMS",
                        help="a Liberty file and the co-simulated output resistance that every driver must beat there")
    options = parser.parse_args(argv)

    try:
        corners = [corner for corner in options.corners.split(",") if corner]
        figures = {}
        for check in ("setup", "hold"):
            reports = {corner: os.path.join(options.timing, f"{check}_{corner}.rpt") for corner in corners}
            slack, corner, start, end = worst_path(reports)
            print(f"flow: worst {check} path {start} to {end} at {corner}, {slack:.3f} ns")
            figures[check] = slack

        drc = drc_count(read_text(options.drc))
        router = final_router_count(read_text(options.route_log), options.route_log)
        if drc != router:
            raise ReportError(f"the DRC report lists {drc} violations and the router's log {router}")
        antennas = antenna_count(read_text(options.route_log), read_text(options.antenna), options.route_log)
        print(f"flow: {drc} routing violations, {antennas} antenna violations")

        drivers = read_drivers(read_text(options.drivers), options.drivers)
        margins = []
        for check in options.drive_check:
            liberty_path, separator, ohms = check.rpartition("=")
            if not separator or not liberty_path:
                raise ReportError(f"--drive-check {check}: expected LIBERTY=OHMS")
            reference = resistor_slope(ohms, f"--drive-check {check}")
            kohm, port, cell = weakest_driver(drivers, read_text(liberty_path), liberty_path)
            name = os.path.basename(liberty_path)
            print(f"flow: weakest output driver at {name}: {cell} on {port}, {kohm:.2f} kohm against "
                  f"{reference:.2f} kohm of the co-simulated {ohms} ohm drive")
            margins.append((reference - kohm, port, cell, name))
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {figures['setup']:.4f}")
    print(f"hold_slack_ns = {figures['hold']:.4f}")
    print(f"route_violations = {drc + antennas}")
    margin, port, cell, name = min(margins)
    print(f"output_drive_margin_kohm = {margin:.4f}")
    if margin < 0:
        print(f"flow_report: {port} is driven by {cell}, weaker than the co-simulated drive at {name}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
