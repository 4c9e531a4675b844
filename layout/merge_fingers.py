"""Merge the parallel MOS fingers of an extracted netlist into one device each.

Magic writes every finger as a device of its own, which makes the extracted
core three times as many PSP instances as the schematic. Fingers on the same
nets, model and length become one device with the summed width, ng set to the
finger count, and the junction areas and perimeters summed on each node.
Capacitors, resistors and every other line pass through unchanged.
"""

import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")
SUMMED = ("w", "ad", "as", "pd", "ps")


def value(text):
    match = NUMBER.match(text)
    if not match:
        sys.exit(f"merge_fingers: cannot read the number {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def parse(line):
    words = line.split()
    nodes, model = words[1:5], words[5]
    params = dict(word.split("=", 1) for word in words[6:])
    return words[0], nodes, model, params


def key(nodes, model, params):
    drain, gate, source, body = nodes
    others = tuple(sorted((name, text) for name, text in params.items() if name not in SUMMED + ("ng",)))
    return gate, body, model, frozenset((drain, source)), others


def merged(group):
    name, (drain, gate, source, body), model, params = group[0]
    total = {field: 0.0 for field in SUMMED}
    fingers = 0
    for _, (finger_drain, _, _, _), _, finger in group:
        swapped = finger_drain != drain
        fingers += int(value(finger.get("ng", "1")))
        total["w"] += value(finger["w"])
        total["ad"] += value(finger["as" if swapped else "ad"])
        total["as"] += value(finger["ad" if swapped else "as"])
        total["pd"] += value(finger["ps" if swapped else "pd"])
        total["ps"] += value(finger["pd" if swapped else "ps"])
    fields = [f"{field}={total[field]:.6g}" for field in SUMMED]
    others = [f"{field}={text}" for field, text in params.items() if field not in SUMMED + ("ng",)]
    return " ".join([name, drain, gate, source, body, model, *fields, f"ng={fingers}", *others])


def main(source, target):
    lines = Path(source).read_text().splitlines()
    groups, out = {}, []
    for line in lines:
        words = line.split()
        if line.startswith("X") and len(words) > 5 and words[5] in MOS_MODELS:
            device = parse(line)
            group_key = key(*device[1:])
            if group_key not in groups:
                groups[group_key] = []
                out.append(group_key)
            groups[group_key].append(device)
        else:
            out.append(line)
    devices = sum(len(group) for group in groups.values())
    if not devices:
        sys.exit(f"merge_fingers: {source} holds no {' or '.join(sorted(MOS_MODELS))} device")
    text = [merged(groups[entry]) if isinstance(entry, tuple) else entry for entry in out]
    text.insert(1, f"* fingers merged by layout/merge_fingers.py from {source}")
    Path(target).write_text("\n".join(text) + "\n")
    print(f"merge_fingers: {devices} fingers into {len(groups)} devices, {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    main(*sys.argv[1:])
