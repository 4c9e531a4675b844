"""Start-up time to the first of an unbroken run of settled held samples."""

import numpy as np

from measure.waveform import MeasureError, Parser, Waveform, environment_number, report, run


def first_settled(times, good, start, minimum):
    after = times >= start
    if not np.any(after):
        raise MeasureError("no held sample comes after the end of the ramp")
    times, good = times[after], good[after]
    bad = np.flatnonzero(~good)
    first = bad[-1] + 1 if bad.size else 0
    if good.size - first < minimum:
        raise MeasureError(f"the record ends with {good.size - first} settled samples, {minimum} are needed")
    return times[first] - start, first + 1


def main(argv):
    parser = Parser(prog="python3 -m measure.startup", description=__doc__)
    parser.add_argument("file", help="wrdata file with time, the clock, the output and its common mode")
    parser.add_argument("--expected", type=float, required=True, help="settled differential output, V")
    parser.add_argument("--ramp-end", type=float, required=True, help="end of the supply ramp (or clock gap), s")
    parser.add_argument("--voc-ref", type=float, help="common-mode reference, V (SIGNOFF_VDD/2 when left out)")
    parser.add_argument("--full-scale", type=float, default=1.2, help="differential output full scale, V")
    parser.add_argument("--tolerance-pct", type=float, default=0.1, help="share of full scale")
    parser.add_argument("--cm-tolerance", type=float, default=0.02, help="common-mode window, V")
    parser.add_argument("--settled-samples", type=int, default=3, help="settled samples the record must end with")
    parser.add_argument("--clock", default="clk")
    parser.add_argument("--signal", default="vod")
    parser.add_argument("--common-mode", default="voc")
    parser.add_argument("--guard", type=float, default=0.2e-9, help="seconds before the CLK rising edge")
    args = parser.parse_args(argv)
    voc_ref = args.voc_ref
    if voc_ref is None:
        if (vdd := environment_number("SIGNOFF_VDD")) is None:
            raise MeasureError("no --voc-ref and no SIGNOFF_VDD")
        voc_ref = vdd / 2
    if min(args.full_scale, args.tolerance_pct, args.cm_tolerance) <= 0 or args.settled_samples < 1:
        raise MeasureError("tolerances and full scale must be positive, --settled-samples at least 1")

    wave = Waveform(args.file)
    holds = wave.holds(args.clock, args.guard)
    output = wave.at(args.signal, holds.samples)
    common_mode = wave.at(args.common_mode, holds.samples)
    good = (np.abs(output - args.expected) <= args.tolerance_pct / 100 * args.full_scale) & (
        np.abs(common_mode - voc_ref) <= args.cm_tolerance)
    delay, cycles = first_settled(holds.samples, good, args.ramp_end, args.settled_samples)
    report({"time_us": 1e6 * delay, "cycles": cycles})


if __name__ == "__main__":
    run(main)
