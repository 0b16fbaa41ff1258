import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DRV_METRICS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
)

SLACK_LINE = re.compile(r"(setup|hold) (\S+) (\S+)")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    # OpenSTA gives 1e30 for a check with no path
    if not math.isfinite(value) or abs(value) > 1e6:
        raise ReportError(f"{where}: {text} is no slack")
    return value


def read_corner_slack(path, corners=CORNERS):
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: unparsed line {line!r}")
        check, corner, value = match.groups()
        if (check, corner) in slack:
            raise ReportError(f"{path}:{number}: {check} at {corner} given twice")
        slack[check, corner] = finite(value, f"{path}:{number}")

    missing = [f"{check} {corner}" for check in CHECKS for corner in corners
               if (check, corner) not in slack]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slack


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value!r}")
    return value


def count(metrics, key, path):
    value = metric(metrics, key, path)
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


def route_markers(path):
    return sum(1 for line in read_text(path).splitlines()
               if line.startswith("violation type:"))


def klayout_count(path):
    text = read_text(path).strip()
    if not text.isdigit():
        raise ReportError(f"{path}: {text!r} is not a count")
    return int(text)


def figures(reports, logs, corners=CORNERS):
    reports = Path(reports)
    logs = Path(logs)

    slack_path = reports / "6_corner_slack.rpt"
    slack = read_corner_slack(slack_path, corners)
    final_path = logs / "6_report.json"
    final = read_metrics(final_path)
    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)

    result = {}
    for check, key in (("setup", "finish__timing__setup__ws"), ("hold", "finish__timing__hold__ws")):
        values = [slack[check, corner] for corner in corners]
        values.append(metric(final, key, final_path))
        result[f"{check}_slack_ns"] = min(values)
        for corner in corners:
            result[f"{check}_slack_{corner}_ns"] = slack[check, corner]

    # the marker file and the router's own count must agree
    drc_path = reports / "5_route_drc.rpt"
    markers = route_markers(drc_path)
    routed = count(route, "detailedroute__route__drc_errors", route_path)
    if markers != routed:
        raise ReportError(f"{drc_path}: {markers} markers, but the router counted {routed}")

    antenna = count(route, "detailedroute__antenna__violating__nets", route_path)
    if not (reports / "6_drc.lyrdb").is_file():
        raise ReportError(f"{reports / '6_drc.lyrdb'}: KLayout wrote no report")
    layout = klayout_count(reports / "6_drc_count.rpt")
    electrical = sum(count(final, key, final_path) for key in DRV_METRICS)

    result["violations"] = markers + antenna + layout + electrical
    result["route_markers"] = markers
    result["antenna_nets"] = antenna
    result["klayout_drc"] = layout
    result["electrical"] = electrical
    result["cells"] = count(final, "finish__design__instance__count__stdcell", final_path)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the routed logic")
    parser.add_argument("--reports", required=True)
    parser.add_argument("--logs", required=True)
    args = parser.parse_args(argv)

    try:
        result = figures(args.reports, args.logs)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
