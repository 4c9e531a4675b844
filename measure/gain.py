"""Gain error and offset from a least-squares line through the held samples."""

import numpy as np

from measure.waveform import MeasureError, Parser, Waveform, number_list, parse_rows, read_lines, report, run


def read_table(path):
    path, numbered = read_lines(path)
    data = parse_rows(path, numbered, 2)
    return data[:, 0], data[:, 1]


def read_record(path, levels, skip, clock, signal, guard):
    wave = Waveform(path)
    holds = wave.holds(clock, guard)
    needed = skip + len(levels)
    if len(holds.samples) < needed:
        raise MeasureError(f"{wave.path} holds {len(holds.samples)} samples, short of {needed}")
    return np.array(levels), wave.at(signal, holds.samples[skip:needed])


def fit(vin, vout, gain):
    if len(vin) < 2 or np.ptp(vin) <= 0:
        raise MeasureError("a line needs samples at two or more input levels")
    slope, intercept = np.polyfit(vin, vout, 1)

    # An inverted output would read as a gain error near -200%, so it fails outright
    if slope <= 0:
        raise MeasureError(f"the slope is {slope:.4g}, so the output is inverted or dead")
    return 100 * (slope / gain - 1), 1e3 * intercept


def main(argv):
    parser = Parser(prog="python3 -m measure.gain", description=__doc__)
    parser.add_argument("file", help="table of vin_diff vout_diff, or a wrdata file with --levels")
    parser.add_argument("--gain", type=float, required=True, choices=[1.0, 2.0, 4.0])
    parser.add_argument("--name", default="", help="suffix of the figures, e.g. g1")
    parser.add_argument("--levels", help="differential input of each held sample, in volts")
    parser.add_argument("--skip", type=int, default=0, help="held samples before the first level")
    parser.add_argument("--clock", default="clk")
    parser.add_argument("--signal", default="vod")
    parser.add_argument("--guard", type=float, default=0.2e-9, help="seconds before the CLK rising edge")
    args = parser.parse_args(argv)
    if args.name and not args.name.isidentifier():
        raise MeasureError(f"--name {args.name!r} cannot be part of a figure name")
    if args.skip < 0:
        raise MeasureError("--skip must be at least 0")

    if args.levels is None:
        vin, vout = read_table(args.file)
    else:
        vin, vout = read_record(args.file, number_list(args.levels), args.skip, args.clock, args.signal, args.guard)
    error_pct, offset_mv = fit(vin, vout, args.gain)
    suffix = f"_{args.name}" if args.name else ""
    report({f"error{suffix}_pct": error_pct, f"offset{suffix}_mv": offset_mv})


if __name__ == "__main__":
    run(main)
