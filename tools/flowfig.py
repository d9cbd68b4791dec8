#!/usr/bin/env python3
"""The routed sequencer's figures from the stock flow's reports: router violations and the worst slack over corners.

usage: flowfig.py ROUTE_JSON DRC_REPORT CORNER=STA_LOG [CORNER=STA_LOG ...]

ROUTE_JSON is the detailed router's metrics (logs/.../5_2_route.json), DRC_REPORT its violation report
(reports/.../5_route_drc.rpt, empty when clean); each STA_LOG is one corner's `report_worst_slack -max` and `-min`.
"""
import json
import math
import re
import sys


class FlowError(Exception):
    pass


DRC_KEY = "detailedroute__route__drc_errors"


def route_violations(metrics_text, report_text):
    """The router's final violation count; its metric and its report must agree."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as e:
        raise FlowError(f"route metrics are not JSON: {e}") from None
    n = metrics.get(DRC_KEY) if isinstance(metrics, dict) else None
    if not isinstance(n, int) or isinstance(n, bool) or n < 0:
        raise FlowError(f"route metrics: no count under {DRC_KEY} (found {n!r})")
    listed = sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))
    if listed != n:
        raise FlowError(f"router's report lists {listed} violations, its metrics say {n}")
    return n


SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")


def worst_slacks(log_text):
    """(setup, hold) worst slack in ns from one corner's report_worst_slack -max and -min."""
    found = {}
    for line in log_text.splitlines():
        m = SLACK.match(line.strip())
        if not m:
            continue
        kind, value = m.groups()
        if kind in found:
            raise FlowError(f"worst slack {kind} printed twice")
        try:
            v = float(value)
        except ValueError:
            raise FlowError(f"worst slack {kind} not a number: {value!r}") from None
        if not math.isfinite(v) or abs(v) >= 1e6:
            raise FlowError(f"worst slack {kind} is {value}: no constrained path")
        found[kind] = v
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no 'worst slack {kind}' line")
    return found["max"], found["min"]


def main(argv):
    if len(argv) < 4:
        raise FlowError("usage: flowfig.py ROUTE_JSON DRC_REPORT CORNER=STA_LOG [CORNER=STA_LOG ...]")
    try:
        with open(argv[1]) as f:
            metrics = f.read()
        with open(argv[2]) as f:
            report = f.read()
    except OSError as e:
        raise FlowError(str(e)) from None
    lines = [f"route_violations = {route_violations(metrics, report)}"]
    setup, hold = [], []
    for arg in argv[3:]:
        corner, sep, path = arg.partition("=")
        if not sep or not corner or not path:
            raise FlowError(f"expected CORNER=STA_LOG, got {arg!r}")
        try:
            with open(path) as f:
                text = f.read()
        except OSError as e:
            raise FlowError(str(e)) from None
        try:
            s, h = worst_slacks(text)
        except FlowError as e:
            raise FlowError(f"{path}: {e}") from None
        lines += [f"setup_slack_{corner}_ns = {s:.4f}", f"hold_slack_{corner}_ns = {h:.4f}"]
        setup.append(s)
        hold.append(h)
    lines += [f"setup_slack_ns = {min(setup):.4f}", f"hold_slack_ns = {min(hold):.4f}"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FlowError as e:
        print(f"flowfig: {e}", file=sys.stderr)
        sys.exit(1)
