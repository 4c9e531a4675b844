"""Largest voltage between two terminals of any sg13_lv device over a transient."""

import re
from dataclasses import dataclass

import numpy as np

from measure.waveform import MeasureError, Parser, read_text, report, resolve, run

# The kit's sg13_lv_nmos and sg13_lv_pmos are subcircuits around one PSP device, which
# ngspice's expanded listing names n.<instance>.nsg13_lv_nmos, nodes in the order d g s b.
KINDS = {"nsg13_lv_nmos": ("sg13_lv_nmos", "lv_nmos"), "nsg13_lv_pmos": ("sg13_lv_pmos", "lv_pmos")}
TERMINALS = "dgsb"
PAIRS = ("gs", "gd", "gb", "ds", "db", "sb")
WORDS = {"d": "drain", "g": "gate", "s": "source", "b": "body"}
LISTED = re.compile(r"\s*\d+ : (.*)")


@dataclass
class Device:
    instance: str
    kind: str
    nodes: dict


@dataclass
class Stress:
    device: Device
    pair: str
    value: float
    time: float


def read_devices(path):
    path, text = read_text(path)
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]

    # title line, then numbered deck lines
    if lines and not LISTED.fullmatch(lines[0][1]):
        lines.pop(0)
    if not lines:
        raise MeasureError(f"{path} holds no listing")
    entries = []
    for number, line in lines:
        match = LISTED.fullmatch(line)
        if not match:
            raise MeasureError(f"{path} line {number}: not a line of an ngspice listing")
        entries.append((number, match.group(1).split()))
    if entries[-1][1][:1] != [".end"]:
        raise MeasureError(f"{path} stops before .end")

    devices, names = [], set()
    for number, fields in entries:
        name = fields[0].lower() if fields else ""
        if not name.startswith("n.") or name.rsplit(".", 1)[-1] not in KINDS:
            continue
        kind, model = KINDS[name.rsplit(".", 1)[-1]]
        if len(fields) < 6 or any("=" in field for field in fields[1:6]) or model not in fields[5].lower():
            raise MeasureError(f"{path} line {number}: {name} does not give four nodes and a {kind} model")
        if name in names:
            raise MeasureError(f"{path} line {number}: {name} is listed twice")
        names.add(name)
        nodes = dict(zip(TERMINALS, (node.lower() for node in fields[1:5])))
        devices.append(Device(name[2:].rsplit(".", 1)[0], kind, nodes))
    if not devices:
        raise MeasureError(f"{path} lists no sg13_lv_nmos or sg13_lv_pmos device")
    return path, devices


def header_value(path, header, key):
    if key not in header:
        raise MeasureError(f"{path}: the header has no '{key}:' line")
    return header[key]


def read_raw(path):
    path = resolve(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None

    # header lines up to Binary: or Values:
    marks = [(content.find(mark), mark) for mark in (b"Binary:\n", b"Values:\n")]
    marks = [(index, mark) for index, mark in marks if index >= 0]
    if not marks:
        raise MeasureError(f"{path} is not an ngspice raw file (no Binary: or Values: line)")
    index, mark = min(marks)
    try:
        lines = content[:index].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: the raw file header is not text") from None
    body = content[index + len(mark):]

    header, variables, in_variables = {}, [], False
    for number, line in enumerate(lines, 1):
        if in_variables:
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(variables)):
                raise MeasureError(f"{path} line {number}: not the line of variable {len(variables)}")
            variables.append((fields[1], fields[2]))
        elif line.strip() == "Variables:":
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
        elif line.strip():
            raise MeasureError(f"{path} line {number}: not a raw file header line")

    if header_value(path, header, "Flags").split()[:1] != ["real"]:
        raise MeasureError(f"{path}: the data are {header['Flags']!r}, not real")
    try:
        count = int(header_value(path, header, "No. Variables"))
        points = int(header_value(path, header, "No. Points"))
    except ValueError:
        raise MeasureError(f"{path}: the variable or point count is not a whole number") from None
    if count != len(variables) or count < 2:
        raise MeasureError(f"{path}: {len(variables)} variables are listed, the header gives {count}")
    if points < 2:
        raise MeasureError(f"{path} holds {points} points")

    if mark == b"Binary:\n":
        if len(body) != 8 * count * points:
            raise MeasureError(f"{path}: {len(body)} bytes of data where {8 * count * points} are expected")
        data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        fields = body.split()
        if len(fields) != (count + 1) * points:
            raise MeasureError(f"{path}: {len(fields)} data fields where {(count + 1) * points} are expected")
        table = np.array(fields).reshape(points, count + 1)
        misplaced = np.flatnonzero(table[:, 0] != np.arange(points).astype("S"))
        if misplaced.size:
            raise MeasureError(f"{path}: point {misplaced[0]} is out of place")
        try:
            data = table[:, 1:].astype(float)
        except ValueError:
            raise MeasureError(f"{path}: a data value is not a number") from None
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise MeasureError(f"{path}: point {row} holds a value that is not finite")

    if variables[0][0] != "time":
        raise MeasureError(f"{path}: the first variable is {variables[0][0]!r}, not time")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time goes back at point {int(np.argmax(np.diff(time) < 0)) + 1}")

    # node voltages by bare node name
    voltages = {}
    for column, (name, kind) in enumerate(variables):
        if kind != "voltage":
            continue
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        node = node.lower()
        if node in voltages:
            raise MeasureError(f"{path}: node {node} appears twice")
        voltages[node] = data[:, column]
    return path, time, voltages


def device_stress(device, time, voltages, record):
    waves = {}
    for terminal, node in device.nodes.items():
        if node == "0":
            waves[terminal] = np.zeros_like(time)
        elif node in voltages:
            waves[terminal] = voltages[node]
        else:
            raise MeasureError(f"{device.instance} ({device.kind}) has its {WORDS[terminal]} on {node}, "
                               f"which {record} does not hold")
    worst = None
    for pair in PAIRS:
        difference = waves[pair[0]] - waves[pair[1]]
        index = int(np.argmax(np.abs(difference)))
        if worst is None or abs(difference[index]) > abs(worst.value):
            worst = Stress(device, pair, float(difference[index]), float(time[index]))
    return worst


def describe(stress):
    first, second = stress.pair
    device = stress.device
    return (f"{device.instance} ({device.kind}), V{stress.pair.upper()} {stress.value:+.4f} V from "
            f"{WORDS[first]} on {device.nodes[first]} to {WORDS[second]} on {device.nodes[second]}, "
            f"at {1e6 * stress.time:.4f} us")


def main(argv):
    parser = Parser(prog="python3 -m measure.stress", description=__doc__)
    parser.add_argument("raw", help="ngspice raw file of the transient, binary or ASCII")
    parser.add_argument("listing", help="the deck's expanded listing (listing e)")
    parser.add_argument("--ranking", type=int, default=5, help="devices printed in order of stress")
    args = parser.parse_args(argv)
    if args.ranking < 1:
        raise MeasureError("--ranking must be at least 1")

    listing, devices = read_devices(args.listing)
    record, time, voltages = read_raw(args.raw)
    stresses = [device_stress(device, time, voltages, record.name) for device in devices]
    ranked = sorted(stresses, key=lambda stress: -abs(stress.value))

    print(f"{len(devices)} sg13_lv devices in {listing.name}, {time.size} points from "
          f"{1e6 * time[0]:.4f} to {1e6 * time[-1]:.4f} us in {record.name}")
    print(f"worst: {describe(ranked[0])}")
    for place, stress in enumerate(ranked[1:args.ranking], 2):
        print(f"{place}: {describe(stress)}")
    report({"vmax_v": abs(ranked[0].value)})


if __name__ == "__main__":
    run(main)
