"""Worst slack of the routed control logic over its corners, its routing violations and its netlist's size."""

import json
import math
from pathlib import Path

from measure.waveform import MeasureError, Parser, read_text, report, run

ROUTE_KEY = "detailedroute__route__drc_errors"

# the subcircuit that the stage instantiates
TOP_LINE = ".subckt ctrl VDDD VSS CLK RST_N GAIN1 GAIN0 SW2 SW2_N SW34 SW34_N GAIN_Q1 GAIN_Q0"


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


def netlist_size(path):
    """Cell and flop count of the routed netlist, which every stage bench simulates."""
    path, text = read_text(path)
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    if not lines or lines[0] != TOP_LINE:
        raise MeasureError(f"{path} does not begin with the stage's line '{TOP_LINE}'")
    if lines[-1] != ".ends ctrl" or any(line.startswith("+") for line in lines):
        raise MeasureError(f"{path} does not end the subcircuit ctrl where expected")
    cells = [line.split()[-1] for line in lines[1:-1]]
    if not cells or any(not line.upper().startswith("X") for line in lines[1:-1]):
        raise MeasureError(f"{path} holds lines that are not cell instances, or no cell")
    return len(cells), sum(cell.startswith("sg13g2_df") for cell in cells)


def main(argv):
    parser = Parser(prog="python3 -m measure.flow", description=__doc__)
    parser.add_argument("reports", nargs="+", help="timing reports of flow/timing.tcl, one for each corner")
    parser.add_argument("--route", required=True, help="the flow's metrics JSON of detailed routing (5_2_route.json)")
    parser.add_argument("--netlist", help="the routed netlist, by default ctrl.spice beside the first report")
    args = parser.parse_args(argv)
    netlist = args.netlist or str(Path(args.reports[0]).parent / "ctrl.spice")

    corners = {}
    for path in args.reports:
        corner, slacks = timing(path)
        if corner in corners:
            raise MeasureError(f"corner {corner} is given twice")
        corners[corner] = slacks
    violations = route_violations(args.route)
    cells, flops = netlist_size(netlist)
    report({"setup_slack_ns": min(slacks["setup_slack_ns"] for slacks in corners.values()),
            "hold_slack_ns": min(slacks["hold_slack_ns"] for slacks in corners.values()),
            "route_violations": violations,
            "netlist_cells": cells,
            "netlist_flops": flops})


if __name__ == "__main__":
    run(main)
