"""Largest difference between the drawn and the schematic bias levels, from the lines of benches/bias_levels.sp."""

import math

from measure.waveform import MeasureError, Parser, read_lines, report, run

LEVELS = ("vcmo", "vcmi", "vx_ref", "vcmb", "vbn", "vcn", "vbp", "vcp", "vbn_ref", "vbp_ref", "vctrl_ref", "vbst")


def levels(path):
    path, numbered = read_lines(path)
    found = {}
    for number, fields in numbered:
        if len(fields) != 3:
            raise MeasureError(f"{path} line {number}: {len(fields)} fields where 'NAME DRAWN SCHEMATIC' is expected")
        name = fields[0].lower()
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a pair of voltages: {' '.join(fields[1:])!r}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path} line {number}: {name} is not finite")
        if name in found:
            raise MeasureError(f"{path} line {number}: {name} given twice")
        found[name] = values
    return path, found


def main(argv):
    parser = Parser(prog="python3 -m measure.bias_levels", description=__doc__)
    parser.add_argument("file", nargs="?", default="levels.txt", help="level lines, relative to the working directory or to $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    path, found = levels(args.file)
    if missing := [name for name in LEVELS if name not in found]:
        raise MeasureError(f"{path} lacks {' '.join(missing)}")
    if extra := sorted(set(found) - set(LEVELS)):
        raise MeasureError(f"{path} has levels that are not known here: {' '.join(extra)}")

    differences = {name: 1e3 * (found[name][0] - found[name][1]) for name in LEVELS}
    for name in LEVELS:
        drawn, schematic = found[name]
        print(f"note: {name} {drawn:.6f} V drawn, {schematic:.6f} V schematic, {differences[name]:+.3f} mV")
    worst = max(LEVELS, key=lambda name: abs(differences[name]))
    print(f"note: largest difference at {worst}")
    report({"worst_mv": abs(differences[worst])})


if __name__ == "__main__":
    run(main)
