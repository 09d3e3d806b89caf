#!/usr/bin/env python3
"""Time table of make test"""

import argparse
import json
import os
import sys

STATUSES = {"pass", "fail", "open", "n/a", "error"}


class TimeError(Exception):
    pass


def seconds(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TimeError(f"{where}: '{text}' is not a number of seconds") from None
    if not value >= 0:
        raise TimeError(f"{where}: '{text}' is not a number of seconds")
    return value


def check_lines(report_path):
    """One line for each check of a sign-off's report.json, in the report's order."""
    if not os.path.isfile(report_path):
        raise TimeError(f"no {report_path}")
    try:
        with open(report_path) as fh:
            report = json.load(fh)
        checks = report["checks"]
        items = list(checks.items())
    except (ValueError, KeyError, TypeError, AttributeError):
        raise TimeError(f"{report_path}: garbled, no checks") from None
    if not items:
        raise TimeError(f"{report_path}: no checks")
    lines = []
    for name, check in items:
        if not isinstance(check, dict) or check.get("status") not in STATUSES or "seconds" not in check:
            raise TimeError(f"{report_path}: check {name} has no status or seconds")
        value = seconds(str(check["seconds"]), f"{report_path}: {name}")
        # an open check's failures all stand in the pending list, and signoff exits 0 on it
        failed = 0 if check["status"] in ("pass", "open", "n/a") else 1
        lines.append(f"2\t{name}\t{value:.1f}\t{failed}\t-")
    return lines


def read_times(path):
    """Steps as (name, seconds, status, processor seconds or None, [parts as (name, seconds, status,
    processor)]), in the order run. A part's line comes before its step's, since a step's time is
    written when it ends."""
    if not os.path.isfile(path):
        raise TimeError(f"no time file {path}")
    with open(path) as fh:
        lines = fh.read().splitlines()
    if not lines:
        raise TimeError(f"{path}: empty")
    steps, parts = [], []
    for n, line in enumerate(lines, 1):
        fields = line.split("\t")
        if len(fields) != 5 or fields[0] not in ("1", "2") or not fields[1].strip() or not fields[3].isdigit():
            raise TimeError(f"{path}:{n}: unparsed line '{line}'")
        processor = None if fields[4] == "-" else seconds(fields[4], f"{path}:{n}")
        entry = (fields[1], seconds(fields[2], f"{path}:{n}"), int(fields[3]), processor)
        if fields[0] == "2":
            parts.append(entry)
        else:
            steps.append(entry + (parts,))
            parts = []
    if parts:
        raise TimeError(f"{path}: {len(parts)} part lines after the last step")
    return steps


def table(steps):
    """A step's parts are indented under it; a processor time that was not measured reads '-'."""
    def row(name, value, status, processor):
        shown = "-" if processor is None else f"{processor:.1f}"
        return f"| {name} | {value:.1f} | {shown} | {status} |"

    lines = ["| step | seconds | processor seconds | exit |", "|---|---|---|---|"]
    for name, value, status, processor, parts in steps:
        lines.append(row(name, value, status, processor))
        for part in parts:
            lines.append(row(". " + part[0], *part[1:]))
    processors = [step[3] for step in steps]
    total_processor = None if None in processors else sum(processors)
    lines.append(row("all steps", sum(step[1] for step in steps), max(step[2] for step in steps), total_processor))
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Time table of make test")
    sub = parser.add_subparsers(dest="command", required=True)
    checks = sub.add_parser("checks", help="print a sign-off's check times as part lines")
    checks.add_argument("report")
    show = sub.add_parser("table", help="print the time table of a time file")
    show.add_argument("times")
    args = parser.parse_args(argv)
    try:
        if args.command == "checks":
            print("\n".join(check_lines(args.report)))
        else:
            print("time table of make test")
            print(table(read_times(args.times)))
    except TimeError as err:
        print(f"time_table: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
