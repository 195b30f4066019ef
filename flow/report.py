"""Worst slack and violation count of a finished sequencer flow run."""

import json
import math
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "nampulse_sequencer"
VARIANT = "base"
CORNERS = ("slow", "fast")

SETUP_SECTION = "finish report_checks -path_delay max"
HOLD_SECTION = "finish report_checks -path_delay min"
POWER_SECTION = "finish report_power"

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?([eE][-+]?\d+)?$")

# report_checks prints two decimals
ROUNDING_NS = 0.006


class ReportError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from error


def number(text, where):
    if not NUMBER.match(text):
        raise ReportError(f"{where}: {text!r} is not a number")
    return float(text)


def metric(metrics, key, where):
    if key not in metrics:
        raise ReportError(f"{where} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{where}: {key} is {value!r}, not a number")
    return float(value)


def count(metrics, key, where):
    value = metric(metrics, key, where)
    if value != int(value) or value < 0:
        raise ReportError(f"{where}: {key} is {value!r}, not a count")
    return int(value)


def sections(text):
    """Bodies of an ORFS metrics report by title, each title standing between a rule of = and a rule of -."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if lines[index].startswith("=====") and index + 2 < len(lines) and lines[index + 2].startswith("-----"):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and not lines[index].startswith("====="):
                body.append(lines[index])
                index += 1
            found[title] = "\n".join(body)
        else:
            index += 1
    return found


def section(found, title, where):
    if title not in found:
        raise ReportError(f"{where} has no section '{title}'")
    return found[title]


def worst_path_slack(body, title):
    """Least slack among the paths of one report_checks section."""
    slacks = []
    for line in body.splitlines():
        if "slack (" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"'{title}': cannot read {line.strip()!r}")
        value = number(match.group(1), title)
        status = match.group(2)
        if (status == "VIOLATED" and value > 0) or (status == "MET" and value < 0):
            raise ReportError(f"'{title}': {line.strip()!r} contradicts itself")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"'{title}' holds no path")
    return min(slacks)


def worst_slack(reports, logs):
    """Worst setup and hold slack over both corners, from the metadata, checked against 6_finish.rpt."""
    report_path = reports / "6_finish.rpt"
    found = sections(read_text(report_path))
    power = section(found, POWER_SECTION, report_path)
    for corner in CORNERS:
        if not re.search(rf"^Corner: {corner}\s*$", power, re.MULTILINE):
            raise ReportError(f"'{POWER_SECTION}' in {report_path} has no corner {corner}")

    metrics_path = logs / "6_report.json"
    metrics = read_json(metrics_path)
    worst = []
    for title, key in ((SETUP_SECTION, "finish__timing__setup__ws"), (HOLD_SECTION, "finish__timing__hold__ws")):
        printed = worst_path_slack(section(found, title, report_path), title)
        exact = metric(metrics, key, metrics_path)
        if abs(exact - printed) > ROUNDING_NS:
            raise ReportError(f"{key} = {exact} in {metrics_path} but '{title}' gives {printed}")
        worst.append(exact)
    return min(worst)


def violations(reports, logs):
    """Detailed-route DRC, antenna nets after routing, and KLayout DRC of the final GDS."""
    route_path = reports / "5_route_drc.rpt"
    route_text = read_text(route_path)
    route = len(re.findall(r"^\s*violation type:", route_text, re.MULTILINE))
    if route == 0 and route_text.strip():
        raise ReportError(f"{route_path} holds text that is no violation")

    # An empty router report also means a clean route, so the router's own count must agree with it.
    metrics_path = logs / "5_2_route.json"
    metrics = read_json(metrics_path)
    counted = count(metrics, "detailedroute__route__drc_errors", metrics_path)
    if counted != route:
        raise ReportError(f"{metrics_path} counts {counted} routing violations, {route_path} lists {route}")
    antenna = count(metrics, "detailedroute__antenna__violating__nets", metrics_path)

    layout_path = reports / "6_drc_count.rpt"
    layout_text = read_text(layout_path).strip()
    if not re.fullmatch(r"\d+", layout_text):
        raise ReportError(f"{layout_path} holds {layout_text!r}, not a count")

    return route + antenna + int(layout_text)


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    return worst_slack(reports, logs), violations(reports, logs)


def main(arguments):
    if len(arguments) != 1:
        print("usage: report.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        slack, total = figures(Path(arguments[0]))
    except ReportError as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    # Rounding down keeps a small miss from printing as zero.
    print(f"slack_ns = {math.floor(round(slack * 1e4, 6)) / 1e4:.4f}")
    print(f"violations = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
