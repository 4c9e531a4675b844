"""INL and DNL of the held samples of a ramp, against their best-fit line."""

import numpy as np

from measure.waveform import MeasureError, Parser, parse_rows, read_lines, report, run


def linearity(inputs, outputs):
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if inputs.size < 16 or inputs.size != outputs.size:
        raise MeasureError(f"a ramp needs 16 or more pairs, not {inputs.size} inputs and {outputs.size} outputs")
    steps = np.diff(inputs)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * np.mean(steps):
        raise MeasureError("the ramp inputs do not rise in equal steps")

    slope, intercept = np.polyfit(inputs, outputs, 1)
    line = slope * inputs + intercept
    ideal_step = slope * np.mean(steps)
    inl = (outputs - line) / ideal_step
    dnl = np.diff(outputs) / ideal_step - 1
    worst_inl, worst_dnl = int(np.argmax(np.abs(inl))), int(np.argmax(np.abs(dnl)))
    return {"inl_lsb": inl[worst_inl], "dnl_lsb": dnl[worst_dnl], "inl_mv": 1e3 * (outputs - line)[worst_inl],
            "step_mv": 1e3 * ideal_step, "slope": slope, "offset_mv": 1e3 * intercept}


def main(argv):
    parser = Parser(prog="python3 -m measure.linearity", description=__doc__)
    parser.add_argument("file", help="two columns, the ramp input and the held output, one sample a line")
    parser.add_argument("--skip", type=int, default=0, help="samples dropped at the start")
    args = parser.parse_args(argv)
    if args.skip < 0:
        raise MeasureError("--skip must be at least 0")
    table = parse_rows(*read_lines(args.file), 2)[args.skip:]
    report(linearity(table[:, 0], table[:, 1]))


if __name__ == "__main__":
    run(main)
