"""Start-up time to the first of an unbroken run of settled held samples."""

import numpy as np

from measure.waveform import MeasureError, Parser, Waveform, environment_number, report, run


def first_settled(times, good, start, minimum):
    bad = np.flatnonzero(~good)
    first = bad[-1] + 1 if bad.size else 0
    if good.size - first < minimum:
        raise MeasureError(f"the record ends with {good.size - first} settled samples, {minimum} are needed")
    return times[first] - start, first + 1


def main(argv):
    parser = Parser(prog="python3 -m measure.startup", description=__doc__)
    parser.add_argument("file", help="wrdata file with time, the clock, the output and its common mode")
    parser.add_argument("--expected", type=float, required=True, help="ideal settled differential output, V")
    parser.add_argument("--ramp-end", type=float, required=True, help="end of the supply ramp (or clock gap), s")
    parser.add_argument("--voc-ref", type=float, help="common-mode reference, V (SIGNOFF_VDD/2 when left out)")
    parser.add_argument("--cm-reference", choices=["supply", "last"], default="supply",
                        help="hold the common mode to --voc-ref, or to its own last held sample after a clock gap")
    parser.add_argument("--full-scale", type=float, default=1.2, help="differential output full scale, V")
    parser.add_argument("--tolerance-pct", type=float, default=0.1, help="share of full scale, around the last held sample")
    parser.add_argument("--gain-error-pct", type=float, default=0.5,
                        help="share of --expected that the last held sample may be off, on top of the tolerance")
    parser.add_argument("--cm-tolerance", type=float, default=0.02, help="common-mode window, V")
    parser.add_argument("--settled-samples", type=int, default=3, help="settled samples the record must end with")
    parser.add_argument("--clock", default="clk")
    parser.add_argument("--signal", default="vod")
    parser.add_argument("--common-mode", default="voc")
    parser.add_argument("--guard", type=float, default=0.2e-9, help="seconds before the CLK rising edge")
    args = parser.parse_args(argv)
    voc_ref = args.voc_ref
    if args.cm_reference == "last":
        if voc_ref is not None:
            raise MeasureError("--voc-ref has no use with --cm-reference last")
    elif voc_ref is None:
        if (vdd := environment_number("SIGNOFF_VDD")) is None:
            raise MeasureError("no --voc-ref and no SIGNOFF_VDD")
        voc_ref = vdd / 2
    if min(args.full_scale, args.tolerance_pct, args.cm_tolerance) <= 0 or args.settled_samples < 1:
        raise MeasureError("tolerances and full scale must be positive, --settled-samples at least 1")
    if args.gain_error_pct < 0:
        raise MeasureError("--gain-error-pct must not be negative")

    wave = Waveform(args.file)
    holds = wave.holds(args.clock, args.guard)
    # A hold that began during the ramp or the gap is not counted, even when its sample falls after it
    samples = holds.samples[holds.starts >= args.ramp_end]
    if not samples.size:
        raise MeasureError("no hold begins after the end of the ramp")
    output = wave.at(args.signal, samples)
    common_mode = wave.at(args.common_mode, samples)

    # The untrimmed gain error moves the settled output off the ideal level by more than the
    # settling tolerance, so the output settles to its own last sample, which must lie near the ideal.
    tolerance = args.tolerance_pct / 100 * args.full_scale
    window = args.gain_error_pct / 100 * abs(args.expected) + tolerance
    if abs(output[-1] - args.expected) > window:
        raise MeasureError(f"the last held output is {output[-1]:.6g} V, more than {1e3 * window:.3g} mV "
                           f"from the expected {args.expected:g} V")
    if voc_ref is None:
        voc_ref = common_mode[-1]
    elif abs(common_mode[-1] - voc_ref) > args.cm_tolerance:
        raise MeasureError(f"the last held common mode is {common_mode[-1]:.4f} V, "
                           f"{1e3 * (common_mode[-1] - voc_ref):+.1f} mV from {voc_ref:.4f} V, "
                           f"outside the {1e3 * args.cm_tolerance:g} mV window")

    good = (np.abs(output - output[-1]) <= tolerance) & (np.abs(common_mode - voc_ref) <= args.cm_tolerance)
    delay, cycles = first_settled(samples, good, args.ramp_end, args.settled_samples)
    report({"time_us": 1e6 * delay, "cycles": cycles})


if __name__ == "__main__":
    run(main)
