#!/usr/bin/env python3
"""One table of the crossing runs, read from the lines that signoff sim prints for each run."""

import argparse
import math
import re
import sys
from pathlib import Path

# column, bench, figure
COLUMNS = [
    ("ring_mhz", "calibration", "ring_mhz"),
    ("code", "calibration", "code"),
    ("logic_code", "calibration", "logic_code"),
    ("agree_pct", "calibration", "agree_pct"),
    ("drift_pct", "calibration", "drift_pct"),
    ("untrimmed_mhz", "trim", "untrimmed_mhz"),
    ("down_pct", "trim", "down_pct"),
    ("up_pct", "trim", "up_pct"),
    ("reversals", "trim", "reversals"),
    ("wake_settle_us", "wake", "settle_us"),
    ("change_pct", "supply", "change_pct"),
    ("startup_settle_us", "startup", "settle_us"),
    ("peak_gain_db", "loop", "peak_gain_db"),
    ("idd_na", "sleep", "idd_na"),
]

MISSING = "missing"
FAILED = "failed"
UNREADABLE = "unreadable"

# "BENCH CORNER: a=1, b=2", with "name=value" settings such as tramp=1u after the corner
RESULT = re.compile(r"^(?P<bench>\w+) (?P<corner>[\w.-]+)(?: [\w.]+=\S+)*: (?P<rest>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>[^\s,=]+)$")


class Failure:
    def __init__(self, message):
        self.message = message


def read_results(text, benches, corners):
    """Figures (name to printed value) or a Failure for each (bench, corner) in the text."""
    results = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match or match["bench"] not in benches or match["corner"] not in corners:
            continue
        key = (match["bench"], match["corner"])
        pairs = [FIGURE.match(piece) for piece in match["rest"].split(", ")]
        if all(pairs):
            result = {pair["name"]: pair["value"] for pair in pairs}
        else:
            result = Failure(match["rest"])
        if key in results:
            # two results for one run leave no single figure to report
            result = Failure("more than one result")
        results[key] = result
    return results


def cell(results, bench, corner, figure):
    result = results.get((bench, corner))
    if result is None:
        return MISSING
    if isinstance(result, Failure):
        return FAILED
    if figure not in result:
        return MISSING
    try:
        value = float(result[figure])
    except ValueError:
        return UNREADABLE
    if not math.isfinite(value):
        return UNREADABLE
    return result[figure]


def table(results, corners):
    """Rows of cells, header first, and whether every cell holds a number."""
    rows = [["crossing"] + [column for column, _, _ in COLUMNS]]
    complete = True
    for corner in corners:
        cells = [cell(results, bench, corner, figure) for _, bench, figure in COLUMNS]
        complete &= not any(c in (MISSING, FAILED, UNREADABLE) for c in cells)
        rows.append([corner] + cells)
    return rows, complete


def format_table(rows):
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", required=True, help="crossings, with commas between them")
    parser.add_argument("logs", nargs="+", type=Path, help="printed output of each signoff sim run")
    args = parser.parse_args(argv)
    corners = [c for c in args.corners.split(",") if c]
    if not corners:
        parser.error("no crossings given")
    benches = {bench for _, bench, _ in COLUMNS}
    results = {}
    for log in args.logs:
        if not log.is_file():
            print(f"no log {log}", file=sys.stderr)
            return 2
        for key, result in read_results(log.read_text(), benches, corners).items():
            results[key] = Failure("more than one result") if key in results else result
    rows, complete = table(results, corners)
    print(format_table(rows))
    failures = sorted((key, result.message) for key, result in results.items() if isinstance(result, Failure))
    for (bench, corner), message in failures:
        print(f"{bench} at {corner} failed: {message}")
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
