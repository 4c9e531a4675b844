"""Settling error at the end of hold for alternating full-scale steps."""

import argparse

import numpy as np

from measure.waveform import MeasureError, Parser, Waveform, report, run


def signs(text):
    steps = [character for character in text if character not in " ,"]
    if not steps or any(step not in "+-" for step in steps):
        raise MeasureError(f"--steps must be a string of + and - signs, not {text!r}")
    return np.array([1.0 if step == "+" else -1.0 for step in steps])


def settling(values, expected, hold_lengths, first_tenth=True):
    if len(values) != len(expected):
        raise MeasureError(f"the record holds {len(values)} samples, but --steps lists {len(expected)}")
    wrong = np.flatnonzero(np.sign(values) != expected)
    if wrong.size:
        raise MeasureError(f"held sample {wrong[0] + 1} has the wrong sign")

    # The stretched last hold gives the final value of its own level
    regular = hold_lengths[:-1]
    if not regular.size or hold_lengths[-1] < 2 * np.median(regular):
        raise MeasureError("the last hold is not stretched to at least twice a regular hold")
    final = values[-1]
    same_level = np.flatnonzero(expected[:-1] == expected[-1])
    if not same_level.size:
        raise MeasureError("no regular hold has the level of the stretched hold")
    error_pct = np.max(100 * np.abs(values[same_level] - final) / abs(final))

    if not first_tenth:
        return {"error_pct": error_pct}

    # Refreshed-state check on the level of the first sample
    first_level = np.flatnonzero(expected[:-1] == expected[0])
    if first_level.size < 10:
        raise MeasureError(f"only {first_level.size} regular holds have the first level, 10 are needed")
    first_tenth_mv = 1e3 * (values[first_level[9]] - values[first_level[0]])

    return {"error_pct": error_pct, "first_tenth_mv": first_tenth_mv}


def suffixed(name, suffix):
    """error_pct with suffix g2 becomes error_g2_pct."""
    if not suffix:
        return name
    stem, unit = name.rsplit("_", 1)
    return f"{stem}_{suffix}_{unit}"


def main(argv):
    parser = Parser(prog="python3 -m measure.settle", description=__doc__)
    parser.add_argument("file", help="wrdata file with time, the clock and the differential output")
    parser.add_argument("--steps", required=True, help="sign of every held sample, e.g. --steps=-+-+- (with = when it begins with -)")
    parser.add_argument("--clock", default="clk")
    parser.add_argument("--signal", default="vod")
    parser.add_argument("--guard", type=float, default=0.2e-9, help="seconds before the CLK rising edge")
    parser.add_argument("--skip", type=int, default=0, help="held samples dropped at the start, before those of --steps")
    parser.add_argument("--count", type=int, help="held samples taken after --skip, the last one stretched (default: all)")
    parser.add_argument("--name", default="", help="suffix of the figures, e.g. g2")
    parser.add_argument("--first-tenth", action=argparse.BooleanOptionalAction, default=True,
                        help="compare the first and tenth holds of the first level")
    args = parser.parse_args(argv)
    if args.name and not args.name.isidentifier():
        raise MeasureError(f"--name {args.name!r} cannot be part of a figure name")
    expected = signs(args.steps)
    if args.skip < 0 or (args.count is not None and args.count < 2):
        raise MeasureError("--skip must be at least 0 and --count at least 2")

    wave = Waveform(args.file)
    holds = wave.holds(args.clock, args.guard, open_end=True)
    stop = None if args.count is None else args.skip + args.count
    if stop is not None and stop > len(holds.samples):
        raise MeasureError(f"{wave.path} holds {len(holds.samples)} samples, short of {stop}")
    values = wave.at(args.signal, holds.samples)[args.skip:stop]
    figures = settling(values, expected, (holds.ends - holds.starts)[args.skip:stop], args.first_tenth)
    report({suffixed(name, args.name): value for name, value in figures.items()})


if __name__ == "__main__":
    run(main)
