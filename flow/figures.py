#!/usr/bin/env python3
"""Figures of a trim_sar flow run"""
import math
import re
import sys
from pathlib import Path

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.M)
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
SLACK = re.compile(r"^((?:setup|hold)_slack_(?:slow|fast)_ns) = (\S+)$", re.M)
SLACKS = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"]


class Unread(Exception):
    pass


def route_violations(log_path, report_path):
    log = Path(log_path)
    report = Path(report_path)
    if not log.is_file():
        raise Unread(f"no detailed routing log {log}")
    if not report.is_file():
        raise Unread(f"no detailed routing report {report}")
    text = log.read_text(errors="replace")
    if ROUTE_DONE not in text:
        raise Unread(f"{log} does not say that detailed routing completed")

    # take the last iteration's count
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise Unread(f"{log} holds no violation count")
    if not counts[-1].isdigit():
        raise Unread(f"{log} ends with an unreadable violation count '{counts[-1]}'")
    from_log = int(counts[-1])

    # The router writes one entry a violation, so an empty report means none.
    from_report = sum("violation type:" in line for line in report.read_text(errors="replace").splitlines())
    if from_report != from_log:
        raise Unread(f"{report} lists {from_report} violations but the log ends with {from_log}")
    return from_log


def slacks(timing_logs):
    found = {}
    for path in map(Path, timing_logs):
        if not path.is_file():
            raise Unread(f"no timing log {path}")
        text = path.read_text(errors="replace")
        errors = [line for line in text.splitlines() if line.startswith("Error")]
        if errors:
            raise Unread(f"{path}: {errors[0]}")
        for name, value in SLACK.findall(text):
            if name in found:
                raise Unread(f"{name} is printed twice")
            try:
                number = float(value)
            except ValueError:
                raise Unread(f"{path}: {name} = {value} is not a number") from None
            if not math.isfinite(number) or abs(number) > 1e6:
                raise Unread(f"{path}: {name} = {value} is not a finite slack")
            found[name] = number
    missing = [name for name in SLACKS if name not in found]
    if missing:
        raise Unread("no figure for " + ", ".join(missing))
    return found


def main(arguments):
    if len(arguments) < 3:
        print("usage: figures.py ROUTE_LOG ROUTE_REPORT TIMING_LOG...")
        return 2
    try:
        violations = route_violations(arguments[0], arguments[1])
        timing = slacks(arguments[2:])
    except Unread as error:
        print(f"Error: {error}")
        return 1
    print(f"route_violations = {violations}")
    for name in SLACKS:
        print(f"{name} = {timing[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
