import json
import math
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "cal_sar"
VARIANT = "base"
CORNERS = ("slow", "fast")
DELAYS = {"setup": "max", "hold": "min"}

# the final report prints slack to 0.01 ns, the metrics to 0.1 ps
ROUNDING_NS = 0.01

# and power to three significant figures, so the columns add up to the total within 1%
POWER_TOLERANCE = 0.01

SECTION = re.compile(r"^=+\n(?P<title>[^\n]+)\n-+\n", re.MULTILINE)
CORNER = re.compile(r"^Corner: (\S+)\s*$", re.MULTILINE)
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
POWER_UNIT = re.compile(r"^\s*Power\s+Power\s+Power\s+Power \((\w+)\)\s*$", re.MULTILINE)
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", re.MULTILINE)


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if value is None:
        raise ReportError(f"{path}: no metric {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: metric {key} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ReportError(f"{path}: metric {key} is {value}")
    return float(value)


def count(metrics, key, path):
    value = metric(metrics, key, path)
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: metric {key} is not a count: {value}")
    return int(value)


def sections(text):
    found = {}
    matches = list(SECTION.finditer(text))
    for index, match in enumerate(matches):
        end = matches[index + 1].start() if index + 1 < len(matches) else len(text)
        found[match["title"].strip()] = text[match.end():end]
    return found


def path_slacks(text, title, path):
    """Corner and slack of every path in one report_checks section."""
    body = sections(text).get(title)
    if body is None:
        raise ReportError(f"{path}: no section '{title}'")
    paths = re.split(r"^Startpoint:", body, flags=re.MULTILINE)[1:]
    if not paths:
        raise ReportError(f"{path}: section '{title}' has no paths")
    slacks = []
    for number, block in enumerate(paths, 1):
        corners = CORNER.findall(block)
        values = SLACK.findall(block)
        if len(corners) != 1 or len(values) != 1:
            raise ReportError(f"{path}: path {number} of '{title}' has no single corner and slack")
        corner = corners[0]
        if corner not in CORNERS:
            raise ReportError(f"{path}: path {number} of '{title}' is timed at corner {corner}")
        text_value, state = values[0]
        try:
            slack = float(text_value)
        except ValueError:
            raise ReportError(f"{path}: path {number} of '{title}' has slack {text_value!r}") from None
        if not math.isfinite(slack) or (state == "VIOLATED" and slack > 0) or (state == "MET" and slack < 0):
            raise ReportError(f"{path}: path {number} of '{title}' has slack {text_value} {state}")
        slacks.append((corner, slack))
    return slacks


def worst_slack(finish_rpt, finish_json, check):
    """Worst slack over both corners, from the final report and its metrics."""
    delay = DELAYS[check]
    text = read_text(finish_rpt)
    metrics = read_metrics(finish_json)
    reported = min(slack for _, slack in
                   path_slacks(text, f"finish report_checks -path_delay {delay}", finish_rpt))
    measured = metric(metrics, f"finish__timing__{check}__ws", finish_json)
    if abs(reported - measured) > ROUNDING_NS:
        raise ReportError(f"{check} slack of {finish_rpt} ({reported}) and "
                          f"{finish_json} ({measured}) disagree")
    return measured


def corner_slacks(finish_rpt, check, worst):
    """Worst slack of each corner, from the sections that flow/corners.tcl appends."""
    text = read_text(finish_rpt)
    slacks = {}
    for corner in CORNERS:
        title = f"finish report_checks -path_delay {DELAYS[check]} -corner {corner}"
        paths = path_slacks(text, title, finish_rpt)
        for timed, _ in paths:
            if timed != corner:
                raise ReportError(f"{finish_rpt}: section '{title}' has a path timed at corner {timed}")
        slacks[corner] = min(slack for _, slack in paths)
    if abs(min(slacks.values()) - worst) > ROUNDING_NS:
        raise ReportError(f"{check} slack of the corners of {finish_rpt} "
                          f"({', '.join(str(slack) for slack in slacks.values())}) "
                          f"and the worst ({worst}) disagree")
    return slacks


def power_value(text, corner, column, path):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: {column} power of corner {corner} is {text!r}") from None
    if not math.isfinite(value) or value < 0:
        raise ReportError(f"{path}: {column} power of corner {corner} is {text}")
    return value


def power(finish_rpt):
    """Leakage and total power of each corner in uW, from the final report_power."""
    title = "finish report_power"
    body = sections(read_text(finish_rpt)).get(title)
    if body is None:
        raise ReportError(f"{finish_rpt}: no section '{title}'")
    matches = list(CORNER.finditer(body))
    blocks = {}
    for index, match in enumerate(matches):
        end = matches[index + 1].start() if index + 1 < len(matches) else len(body)
        if match[1] in blocks:
            raise ReportError(f"{finish_rpt}: power of corner {match[1]} is given twice")
        blocks[match[1]] = body[match.end():end]
    if set(blocks) != set(CORNERS):
        raise ReportError(f"{finish_rpt}: power is given for corners {sorted(blocks)}, "
                          f"not {list(CORNERS)}")

    found = {}
    for corner in CORNERS:
        units = POWER_UNIT.findall(blocks[corner])
        totals = POWER_TOTAL.findall(blocks[corner])
        if units != ["Watts"] or len(totals) != 1:
            raise ReportError(f"{finish_rpt}: power of corner {corner} has no single total in Watts")
        internal, switching, leakage, total = (
            power_value(text, corner, column, finish_rpt)
            for text, column in zip(totals[0], ("internal", "switching", "leakage", "total")))
        if total <= 0 or leakage <= 0:
            raise ReportError(f"{finish_rpt}: power of corner {corner} is not positive")
        if abs(internal + switching + leakage - total) > POWER_TOLERANCE * total:
            raise ReportError(f"{finish_rpt}: power of corner {corner} does not add up to its total")
        found[corner] = {"leakage": leakage * 1e6, "total": total * 1e6}
    return found


def violations(route_json, drc_rpt):
    """Routing DRC and antenna violations left in the routed design."""
    metrics = read_metrics(route_json)
    drc = count(metrics, "detailedroute__route__drc_errors", route_json)
    antenna = count(metrics, "detailedroute__antenna__violating__nets", route_json)
    markers = len(re.findall(r"^\s*violation type:", read_text(drc_rpt), re.MULTILINE))
    if markers != drc:
        raise ReportError(f"{drc_rpt} lists {markers} violations, {route_json} counts {drc}")
    return drc + antenna


def figures(logs, reports):
    logs, reports = Path(logs), Path(reports)
    finish_rpt = reports / "6_finish.rpt"
    values = {}
    for check in DELAYS:
        values[f"{check}_slack_ns"] = worst_slack(finish_rpt, logs / "6_report.json", check)
    values["violations"] = violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")

    for check in DELAYS:
        for corner, slack in corner_slacks(finish_rpt, check, values[f"{check}_slack_ns"]).items():
            values[f"{check}_slack_{corner}_ns"] = slack

    # leakage is the power with the clock stopped, the total is at the 10 MHz of the SDC,
    # each given at both corners and as the higher of the two
    corners = power(finish_rpt)
    for kind in ("leakage", "total"):
        for corner in CORNERS:
            values[f"power_{kind}_{corner}_uw"] = corners[corner][kind]
        values[f"power_{kind}_uw"] = max(corners[corner][kind] for corner in CORNERS)
    return values


def main(argv):
    if len(argv) != 2:
        print(f"usage: {argv[0]} WORK_HOME", file=sys.stderr)
        return 2
    run = Path(PLATFORM, DESIGN, VARIANT)
    work = Path(argv[1])
    try:
        values = figures(work / "logs" / run, work / "reports" / run)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if name == "violations":
            print(f"{name} = {value}")
        elif name.endswith("_ns"):
            print(f"{name} = {value:.3f}")
        else:
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
