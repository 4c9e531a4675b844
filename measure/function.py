"""Worst held sample of the whole stage against the ideal gain."""

import numpy as np

from measure.waveform import MeasureError, Parser, Waveform, report, run


def schedule(text):
    """Gain changes written as GAIN@SECONDS, e.g. 4@0,1@2.05e-6."""
    entries = []
    for part in text.replace(",", " ").split():
        gain, _, start = part.partition("@")
        try:
            entries.append((float(start), float(gain)))
        except ValueError:
            raise MeasureError(f"--gain-schedule entry {part!r} is not GAIN@SECONDS") from None
    if not entries or any(gain <= 0 for _, gain in entries):
        raise MeasureError("--gain-schedule needs one or more positive gains")
    if any(later[0] <= earlier[0] for earlier, later in zip(entries, entries[1:])):
        raise MeasureError("--gain-schedule times must increase")
    return entries


def scheduled_gain(entries, times):
    starts = np.array([start for start, _ in entries])
    gains = np.array([gain for _, gain in entries])
    index = np.searchsorted(starts, times, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("a sample comes before the first --gain-schedule entry")
    return gains[index]


def sampling_instants(wave, sample_clock, holds):
    """The fall of the sampling phase between the previous hold end and this one."""
    _, falling = wave.edges(sample_clock)
    instants = []
    previous = wave.time[0]
    for end in holds.ends:
        inside = falling[(falling > previous) & (falling < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falls of {sample_clock} before the hold ending at {end:.6g} s")
        instants.append(inside[0])
        previous = end
    return np.array(instants)


def held_time(wave, holds, signal, tolerance):
    """Time after each hold's end (the CLK rising edge) for which the output stays within tolerance of its sample."""
    values = wave.column(signal)
    times = []
    for index, (sample, end) in enumerate(zip(holds.samples, holds.ends)):
        limit = holds.starts[index + 1] if index + 1 < len(holds.starts) else wave.time[-1]
        after = (wave.time > end) & (wave.time <= limit)
        if not np.any(after):
            times.append(np.nan)
            continue
        held = wave.at(signal, [sample])[0]
        window = np.flatnonzero(after)
        outside = window[np.abs(values[window] - held) > tolerance]
        if not outside.size:
            times.append(limit - end)
            continue
        first = outside[0]
        before, value = values[first - 1], values[first]
        target = held + np.sign(value - held) * tolerance
        fraction = (target - before) / (value - before) if value != before else 1.0
        crossing = wave.time[first - 1] + np.clip(fraction, 0.0, 1.0) * (wave.time[first] - wave.time[first - 1])
        times.append(max(crossing, end) - end)
    return np.array(times)


def main(argv):
    parser = Parser(prog="python3 -m measure.function", description=__doc__)
    parser.add_argument("file", help="wrdata file with time, the clock, the ideal input and the output")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--gain-column", help="column holding the ideal gain of the held sample")
    source.add_argument("--gain-schedule", help="GAIN@SECONDS entries, e.g. 4@0,1@2.05e-6")
    parser.add_argument("--sample-clock", default="clk", help="column whose fall is the sampling instant (p1a)")
    parser.add_argument("--skip", type=int, default=0, help="held samples dropped at the start")
    parser.add_argument("--full-scale", type=float, default=1.2, help="differential output full scale, V")
    parser.add_argument("--clock", default="clk")
    parser.add_argument("--input", default="vid")
    parser.add_argument("--signal", default="vod")
    parser.add_argument("--guard", type=float, default=0.2e-9, help="seconds before the CLK rising edge")
    args = parser.parse_args(argv)
    if args.skip < 0 or not args.full_scale > 0:
        raise MeasureError("--skip must be at least 0 and --full-scale positive")
    entries = schedule(args.gain_schedule) if args.gain_schedule else None

    wave = Waveform(args.file)
    holds = wave.holds(args.clock, args.guard)
    instants = sampling_instants(wave, args.sample_clock, holds)[args.skip:]
    if not instants.size:
        raise MeasureError(f"{wave.path} holds no sample after the first {args.skip}")
    output = wave.at(args.signal, holds.samples[args.skip:])
    sampled = wave.at(args.input, instants)
    # A gain column names the range of the held sample, as RANGE_Q does, so it is
    # read where the sample is held and not at the sampling instant.
    gain = scheduled_gain(entries, instants) if entries else wave.at(args.gain_column, holds.samples[args.skip:])

    error = 100 * np.abs(output - gain * sampled) / args.full_scale
    worst = int(np.argmax(error))
    figures = {"worst_error_pct": error[worst], "worst_sample": worst + args.skip + 1, "samples": error.size}

    # How long each held sample stays within 0.1% of full scale after the CLK
    # edge, apart for the holds whose next sample comes at another gain
    held = held_time(wave, holds, args.signal, 1e-3 * args.full_scale)[args.skip:]
    change = np.append(gain[1:] != gain[:-1], False)
    known = np.isfinite(held)
    if np.any(known & ~change):
        figures["held_ns"] = 1e9 * np.min(held[known & ~change])
    if np.any(known & change):
        figures["held_change_ns"] = 1e9 * np.min(held[known & change])
    report(figures)


if __name__ == "__main__":
    run(main)
