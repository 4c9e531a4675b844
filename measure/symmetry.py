"""Wiring capacitance of the p and n nets of each differential pair in an extracted netlist.

With --pairs the listed nets are compared instead, for blocks whose mirrored
nets are not named p and n; the first net of each pair is reported as p.
"""

import math
import re
from collections import defaultdict

from measure.waveform import MeasureError, Parser, read_text, report, run

FLOOR = 1e-15
SHARE = 0.01
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$")
MATE = {"p": "n", "n": "p", "P": "N", "N": "P"}


def farads(text):
    match = NUMBER.match(text)
    if not match:
        return None
    value = float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    return value if math.isfinite(value) and value >= 0 else None


def wiring(path):
    path, text = read_text(path)
    totals = defaultdict(float)
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0].lower().startswith("cw"):
            continue
        value = farads(words[3]) if len(words) == 4 else None
        if value is None or words[1] == words[2]:
            raise MeasureError(f"{path} line {number}: not a wiring capacitor 'Cw<n> NET NET VALUE': {line.strip()!r}")
        totals[words[1]] += value
        totals[words[2]] += value
        count += 1
    if not count:
        raise MeasureError(f"{path} holds no wiring capacitance (no Cw lines)")
    return path, totals


def pairs(nets, unpaired):
    # A net whose name ends in p or n is one half of a pair, and its mate has the other letter
    found, lone = {}, []
    skipped = {name.lower() for name in unpaired}
    for net in nets:
        if net[-1] not in MATE or net.lower() in skipped:
            continue
        mate = net[:-1] + MATE[net[-1]]
        if mate.lower() in skipped:
            continue
        if mate not in nets:
            lone.append(net)
        elif net[-1] in "pP":
            found[net] = mate
    if lone:
        raise MeasureError(f"pair with one side missing: {' '.join(sorted(lone))}")
    if not found:
        raise MeasureError("no p and n pair of nets found")
    return found


def listed(nets, text):
    by_name = {net.lower(): net for net in nets}
    found, missing = {}, []
    for entry in text.split(","):
        names = entry.split(":")
        if len(names) != 2 or not all(names):
            raise MeasureError(f"--pairs entry {entry!r} is not NET:MATE")
        known = [by_name.get(name.lower()) for name in names]
        missing += [name for name, net in zip(names, known) if net is None]
        if None not in known:
            found[known[0]] = known[1]
    if missing:
        raise MeasureError(f"no wiring on the listed nets: {' '.join(missing)}")
    return found


def ratio(positive, negative):
    return abs(positive - negative) / max(FLOOR, SHARE * max(positive, negative))


def main(argv):
    parser = Parser(prog="python3 -m measure.symmetry", description=__doc__)
    parser.add_argument("netlist", help="extracted netlist, relative to the working directory or to $SIGNOFF_DIR")
    parser.add_argument("--unpaired", default="", help="comma-separated nets that end in p or n but are no pair")
    parser.add_argument("--pairs", help="comma-separated NET:MATE pairs to compare in place of the p and n nets")
    args = parser.parse_args(argv)

    path, totals = wiring(args.netlist)
    if args.pairs is not None:
        found = listed(totals, args.pairs)
    else:
        unpaired = [name for name in args.unpaired.split(",") if name]
        found = pairs(totals, unpaired)
    rows = sorted(((ratio(totals[p], totals[n]), p, n) for p, n in found.items()), reverse=True)
    for value, p, n in rows:
        print(f"note: {p} {totals[p] * 1e15:.2f} fF, {n} {totals[n] * 1e15:.2f} fF, ratio {value:.3f}")
    worst, p, n = rows[0]
    print(f"note: worst pair {p} and {n} of {len(rows)} pairs in {path}")
    report({"worst_ratio": worst, "worst_p_ff": totals[p] * 1e15, "worst_n_ff": totals[n] * 1e15})


if __name__ == "__main__":
    run(main)
