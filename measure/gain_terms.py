"""Gain error of one range split into its terms by charge conservation on the virtual grounds."""

import numpy as np

from measure.waveform import MeasureError, Parser, Waveform, number_list, parse_rows, read_lines, report, run

# The charge regression starts this long into the hold, after the bottom-plate
# short has closed.
FIT_DELAY = 3e-9


def slope(levels, values):
    return np.polyfit(levels, values, 1)[0]


def charge_fit(wave, starts, ends, reference, ratio):
    """Cp/Cs from the charge on the rest of the virtual-ground node against VG during each hold.

    VG and OUT move together in the settling tail, so a coupling from VG to
    OUT cannot be fitted beside Cp. Its part stays in the rest of the charge.
    """
    columns, targets = [], []
    for hold, (start, end) in enumerate(zip(starts, ends)):
        inside = (wave.time >= start + FIT_DELAY) & (wave.time <= end)
        if np.count_nonzero(inside) < 5:
            raise MeasureError(f"{wave.path}: hold {hold + 1} has too few points for the charge fit")
        vg0, vo0, bp0 = reference[hold]
        vg = wave.column("vgd")[inside] - vg0
        charge = (wave.column("vod")[inside] - vo0) / ratio + wave.column("bpd")[inside] - bp0 - (1 + 1 / ratio) * vg
        offsets = np.zeros((len(vg), len(starts)))
        offsets[:, hold] = 1
        columns.append(np.column_stack([vg, offsets]))
        targets.append(charge)
    return np.linalg.lstsq(np.vstack(columns), np.concatenate(targets), rcond=None)[0][0]


def settling_left(wave, time, step):
    """Output still to come after time, from three points step apart on a single pole."""
    early, middle, late = wave.at("vod", [time - 2 * step, time - step, time])
    first, second = middle - early, late - middle

    # The held outputs drift by about 1 uV in 2 ns at some corners, so a tail
    # under 5 uV a step (under 0.001% of full scale) counts as settled.
    if abs(second) < 5e-6:
        return 0.0
    if not 0 < second / first < 1:
        raise MeasureError(f"{wave.path}: the output is not settling on one pole at {time:.4g} s")
    ratio = second / first
    return second * ratio / (1 - ratio)


def sampling_instants(wave, holds):
    """Time of each hold's sampled charge, the quietest point between the falls of P1A and P1H.

    The top-plate switch is off there and the input TGs are still on, so the
    virtual grounds and bottom plates sit still between the two kicks.
    """
    _, p1a_falls = wave.edges("p1a")
    _, p1h_falls = wave.edges("p1h")
    motion = np.abs(np.gradient(wave.column("vgd"), wave.time)) + np.abs(np.gradient(wave.column("bpd"), wave.time))
    times = []
    for index, start in enumerate(holds.starts):
        earlier = holds.ends[index - 1] if index else wave.time[0]
        first = p1a_falls[(p1a_falls > earlier) & (p1a_falls < start + 5e-9)]
        last = p1h_falls[(p1h_falls > earlier) & (p1h_falls < start + 5e-9)]
        if not first.size or not last.size or last[-1] <= first[-1]:
            raise MeasureError(f"{wave.path}: no P1A fall ahead of a P1H fall before hold {index + 1}")
        margin = 0.1 * (last[-1] - first[-1])
        inside = np.flatnonzero((wave.time > first[-1] + margin) & (wave.time < last[-1] - margin))
        if inside.size < 2:
            raise MeasureError(f"{wave.path}: too few points between P1A and P1H before hold {index + 1}")
        times.append(wave.time[inside[np.argmin(motion[inside])]])
    return np.array(times)


def split(path, levels, skip, repeats, ratio, guard):
    wave = Waveform(path)
    holds = wave.holds("clk", guard)
    count = skip + len(levels) + len(repeats)
    if len(holds.samples) < count:
        raise MeasureError(f"{wave.path} holds {len(holds.samples)} samples, short of {count}")
    sample_times = sampling_instants(wave, holds)

    # each hold: held output, VG change, output left by the reset, sampled input, settling still to come
    samples, reference = [], []
    for index in range(count):
        sample_time = sample_times[index]
        vg0, vo0, bp0 = (wave.at(name, [sample_time])[0] for name in ("vgd", "vod", "bpd"))
        vg1, vo1, bp1 = (wave.at(name, [holds.samples[index]])[0] for name in ("vgd", "vod", "bpd"))
        samples.append((vo1, vg1 - vg0, vo0, bp0 - bp1, settling_left(wave, holds.samples[index], 2e-9)))
        reference.append((vg0, vo0, bp0))
    samples = np.array(samples)

    # the samples of the line, as the gain bench takes them
    line = slice(skip, skip + len(levels))
    vin = np.array(levels)
    out, vg, reset, sampled, left = samples[line].T
    charge = out / ratio - sampled - (1 + 1 / ratio) * vg - reset / ratio
    figures = {
        "error_pct": 100 * (slope(vin, out) / ratio - 1),
        "input_pct": 100 * (slope(vin, sampled) - 1),
        "vg_pct": 100 * (1 + 1 / ratio) * slope(vin, vg),
        "reset_pct": 100 * slope(vin, reset) / ratio,
        "charge_pct": 100 * slope(vin, charge),
        "settling_pct": -100 * slope(vin, left) / ratio,
    }

    # charge on the rest of the node: Cp through beta, and injection and coupling
    cp_ratio = charge_fit(wave, holds.starts[line], holds.samples[line], reference[line], ratio)
    figures["cp_ratio"] = cp_ratio
    figures["cp_pct"] = 100 * cp_ratio * slope(vin, vg)
    figures["other_charge_pct"] = figures["charge_pct"] - figures["cp_pct"]

    # memory of the previous held output, from the repeated levels
    if repeats:
        if not skip:
            raise MeasureError("--repeats needs --skip of at least 1, for the output before the first level")
        every = slice(skip, count)
        previous = samples[skip - 1:count - 1, 0]
        design = np.column_stack([np.concatenate([levels, repeats]), previous, np.ones(count - skip)])
        memory = np.linalg.lstsq(design, samples[every, 0], rcond=None)[0][1]
        corrected = out - memory * previous[:len(levels)]
        figures["memory"] = memory
        figures["memory_pct"] = figures["error_pct"] - 100 * (slope(vin, corrected) / ratio - 1)
    return figures


def static_term(path, levels, ratio):
    """The VG term of the line from the op-amp's DC transfer, with the output gates following X."""
    path, numbered = read_lines(path)
    names = numbered[0][1]
    if "vod" not in names or "vid" not in names:
        raise MeasureError(f"{path}: no columns vod and vid")
    table = parse_rows(path, numbered[1:], len(names))
    out, drive = table[:, names.index("vod")], table[:, names.index("vid")]
    targets = ratio * np.array(levels)
    if targets.min() - 0.05 < out.min() or targets.max() + 0.05 > out.max():
        raise MeasureError(f"{path}: the sweep does not reach past the held outputs")
    inside = (out >= targets.min() - 0.05) & (out <= targets.max() + 0.05)
    out, drive = out[inside], drive[inside]
    steps = np.diff(out)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError(f"{path}: the output is not monotonic in the drive")
    order = np.argsort(out)
    drive_at = np.interp(targets, out[order], drive[order])
    return {"static_vg_pct": 100 * (1 + 1 / ratio) * slope(levels, drive_at)}


def main(argv):
    parser = Parser(prog="python3 -m measure.gain_terms", description=__doc__)
    parser.add_argument("file", help="wrdata file with clk, p1a, p1h, vod, vgd and bpd, or a DC sweep")
    parser.add_argument("--static", action="store_true", help="the file is a DC sweep of vod and vid")
    parser.add_argument("--levels", required=True, help="differential input of the samples of the line, in volts")
    parser.add_argument("--skip", type=int, default=0, help="held samples before the first level")
    parser.add_argument("--repeats", default="", help="levels of the samples after them, for the memory term")
    parser.add_argument("--ratio", type=float, default=4.0, help="Cs/Cf of the range")
    parser.add_argument("--guard", type=float, default=0.2e-9, help="seconds before the CLK rising edge")
    args = parser.parse_args(argv)
    if args.skip < 0:
        raise MeasureError("--skip must be at least 0")
    if args.ratio <= 0:
        raise MeasureError("--ratio must be positive")
    levels = number_list(args.levels)
    if len(levels) < 3 or np.ptp(levels) <= 0:
        raise MeasureError("a line needs at least three samples at two or more input levels")
    if args.static:
        report(static_term(args.file, levels, args.ratio))
        return
    repeats = number_list(args.repeats) if args.repeats.strip() else []
    report(split(args.file, levels, args.skip, repeats, args.ratio, args.guard))


if __name__ == "__main__":
    run(main)
