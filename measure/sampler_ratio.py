"""Cs over Cf of each range of the sampler, against the ratio of the schematic's own unit sizes."""

import math
import re
from pathlib import Path

from measure.waveform import MeasureError, Parser, parse_rows, read_lines, read_text, report, resolve, run

# Cf units in the loop at each gain
RANGES = {4: (1,), 2: (1, 2), 1: (1, 2, 3, 4)}
SIDES = ("p", "n")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
LENGTH = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")
UNIT = re.compile(r"^X(C[SF])([PN])([1-4])$", re.IGNORECASE)


def metres(text, where):
    match = LENGTH.match(text)
    if not match:
        raise MeasureError(f"{where}: cannot read the length {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def unit_areas(argument):
    """Area of every Cs and Cf unit in the schematic, keyed by kind, side and number."""
    path = Path(argument)
    path, text = read_text(path.absolute() if path.exists() else resolve(path))
    areas = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) < 4 or not UNIT.match(words[0]) or words[3].lower() != "cap_cmim":
            continue
        kind, side, index = UNIT.match(words[0]).groups()
        params = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        if "w" not in params or "l" not in params:
            raise MeasureError(f"{path} line {number}: {words[0]} has no w and l")
        where = f"{path} line {number}"
        areas[(kind.upper(), side.lower(), int(index))] = metres(params["w"], where) * metres(params["l"], where)
    missing = [f"X{kind}{side.upper()}{index}" for kind in ("CS", "CF") for side in SIDES for index in range(1, 5)
               if (kind, side, index) not in areas]
    if missing:
        raise MeasureError(f"{path} lacks the units {' '.join(missing)}")
    return areas


def ideal(areas, side, gain):
    sampling = sum(areas[("CS", side, index)] for index in range(1, 5))
    return sampling / sum(areas[("CF", side, index)] for index in RANGES[gain])


def measured(argument):
    """The one row of ratios that the deck writes, by column name."""
    path, numbered = read_lines(argument)
    names = numbered[0][1]
    wanted = [f"g{gain}_{side}" for gain in RANGES for side in SIDES]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise MeasureError(f"{path} has no column {' '.join(missing)} (it has {' '.join(names)})")
    data = parse_rows(path, numbered[1:], len(names))
    if len(data) != 1:
        raise MeasureError(f"{path} holds {len(data)} rows of data where the deck writes one")
    row = dict(zip(names, data[0]))
    for name in wanted:
        if not 0 < row[name] < 100:
            raise MeasureError(f"{path}: {name} is {row[name]:.6g}, not a capacitor ratio")
    return row


def main(argv):
    parser = Parser(prog="python3 -m measure.sampler_ratio", description=__doc__)
    parser.add_argument("file", help="the deck's wrdata file, relative to the working directory or to $SIGNOFF_DIR")
    parser.add_argument("--schematic", default="circuit/sampler.sp", help="sampler schematic with the unit sizes")
    args = parser.parse_args(argv)

    areas = unit_areas(args.schematic)
    row = measured(args.file)
    figures = {}
    for gain in RANGES:
        errors = {}
        for side in SIDES:
            expected = ideal(areas, side, gain)
            errors[side] = 100 * (row[f"g{gain}_{side}"] / expected - 1)
            print(f"note: gain {gain}, {side} side: {row[f'g{gain}_{side}']:.7f} against {expected:.7f}, "
                  f"{errors[side]:+.4f}%")
        figures[f"error_g{gain}_pct"] = max(errors.values(), key=abs)
    if not all(map(math.isfinite, figures.values())):
        raise MeasureError("a ratio error is not finite")
    report(figures)


if __name__ == "__main__":
    run(main)
