"""Worst slack of the routed control logic over its corners, and its routing violations."""

import json
import math

from measure.waveform import MeasureError, Parser, read_text, report, run

ROUTE_KEY = "detailedroute__route__drc_errors"


def timing(path):
    path, text = read_text(path)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("corner", "setup_slack_ns", "hold_slack_ns"):
            if words[0] in found:
                raise MeasureError(f"{path} gives {words[0]} twice")
            found[words[0]] = words[1]
    for name in ("corner", "setup_slack_ns", "hold_slack_ns"):
        if name not in found:
            raise MeasureError(f"{path} has no {name} line")
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        try:
            slacks[name] = float(found[name])
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number ({found[name]!r})") from None
        # An unconstrained design reports an infinite slack, which must not pass
        if not math.isfinite(slacks[name]):
            raise MeasureError(f"{path}: {name} is {found[name]}, so nothing was timed")
    return found["corner"], slacks


def route_violations(path):
    path, text = read_text(path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON ({error.msg} at line {error.lineno})") from None
    count = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise MeasureError(f"{path} has no count {ROUTE_KEY}")
    return count


def main(argv):
    parser = Parser(prog="python3 -m measure.flow", description=__doc__)
    parser.add_argument("reports", nargs="+", help="timing reports of flow/timing.tcl, one for each corner")
    parser.add_argument("--route", required=True, help="the flow's metrics JSON of detailed routing (5_2_route.json)")
    args = parser.parse_args(argv)

    corners = {}
    for path in args.reports:
        corner, slacks = timing(path)
        if corner in corners:
            raise MeasureError(f"corner {corner} is given twice")
        corners[corner] = slacks
    violations = route_violations(args.route)
    report({"setup_slack_ns": min(slacks["setup_slack_ns"] for slacks in corners.values()),
            "hold_slack_ns": min(slacks["hold_slack_ns"] for slacks in corners.values()),
            "route_violations": violations})


if __name__ == "__main__":
    run(main)
