"""SFDR of a coherent record of held samples."""

import numpy as np

from measure.waveform import MeasureError, Parser, Waveform, report, run


def spectrum(samples, tone_bin):
    count = len(samples)
    if not 0 < tone_bin < count // 2:
        raise MeasureError(f"bin {tone_bin} is not between DC and Nyquist for {count} samples")

    # Rectangular window, so the record must be coherent
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[0] = 0.0
    largest = int(np.argmax(power))
    if largest != tone_bin:
        raise MeasureError(f"the largest bin is {largest}, not the tone bin {tone_bin}")
    others = power.copy()
    others[tone_bin] = 0.0
    spur_bin = int(np.argmax(others))
    if others[spur_bin] <= 0.0:
        raise MeasureError("the record holds no spur, so SFDR is undefined")
    return {
        "sfdr_db": 10 * np.log10(power[tone_bin] / others[spur_bin]),
        "tone_vpp": 4 * np.sqrt(power[tone_bin]) / count,
        "spur_bin": spur_bin,
    }


def main(argv):
    parser = Parser(prog="python3 -m measure.sfdr", description=__doc__)
    parser.add_argument("file", help="wrdata file with time, the clock and the differential output")
    parser.add_argument("--skip", type=int, default=0, help="held samples dropped for settling")
    parser.add_argument("--samples", type=int, default=64)
    parser.add_argument("--bin", type=int, default=7, help="expected tone bin")
    parser.add_argument("--clock", default="clk")
    parser.add_argument("--signal", default="vod")
    parser.add_argument("--guard", type=float, default=0.2e-9, help="seconds before the CLK rising edge")
    args = parser.parse_args(argv)
    if args.skip < 0 or args.samples < 8:
        raise MeasureError("--skip must be at least 0 and --samples at least 8")

    wave = Waveform(args.file)
    holds = wave.holds(args.clock, args.guard)
    needed = args.skip + args.samples
    if len(holds.samples) < needed:
        raise MeasureError(f"{wave.path} holds {len(holds.samples)} samples, short of {needed}")
    times = holds.samples[args.skip:needed]

    # Coherence needs a steady clock over the record
    periods = np.diff(times)
    if np.ptp(periods) > 0.01 * periods.mean():
        raise MeasureError(f"{wave.path}: the clock period varies by more than 1% over the record")

    report(spectrum(wave.at(args.signal, times), args.bin))


if __name__ == "__main__":
    run(main)
