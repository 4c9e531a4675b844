"""Datasheet plots of settling, SFDR and loop gain from signoff run folders."""

import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.sfdr import spectrum
from measure.waveform import MeasureError, Parser, Waveform, parse_rows, read_lines

LIMITS = ROOT / "signoff" / "pgsh.limits.toml"
FULL_SCALE = 1.2
GUARD = 0.2e-9
SFDR_SKIP = 4
SFDR_SAMPLES = 64
SFDR_BIN = 7
MODEL_BIN = 449
MODEL_RATE = 10e6
DPI = 100
SIZE = (7, 4.2)


def limit(name, key):
    try:
        rows = tomllib.loads(LIMITS.read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise MeasureError(f"cannot read the limits in {LIMITS}: {error}") from None
    for row in rows:
        if row.get("name") == name and key in row:
            return float(row[key])
    raise MeasureError(f"{LIMITS} has no {key} for {name}")


def core_source(folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        return "core netlist not recorded"
    if re.search(r"^\* core, extracted by", cells.read_text(errors="replace"), re.M):
        return "extracted core"
    return "schematic core"


def table(path, names):
    path, numbered = read_lines(path)
    if numbered[0][1] != names:
        raise MeasureError(f"{path}: the header is {' '.join(numbered[0][1])!r}, not {' '.join(names)!r}")
    data = parse_rows(path, numbered[1:], len(names))
    if len(data) < 2:
        raise MeasureError(f"{path} holds {len(data)} rows of data")
    return data


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7.5, color="0.25", ha="left", va="bottom", wrap=True)


def settle_plot(run, corner):
    folder = run / "settle" / corner
    wave = Waveform(folder / "settle.txt")
    holds = wave.holds(guard=GUARD, open_end=True)
    vod = wave.column("vod")
    held = wave.at("vod", holds.samples)
    lengths = holds.ends - holds.starts

    # The deck runs gain 4 first and ends it in the first stretched hold
    stretched = np.flatnonzero(lengths >= 2 * np.median(lengths))
    if len(held) < 4 or not stretched.size or stretched[0] < 3:
        raise MeasureError(f"{wave.path}: no stretched hold after at least three regular ones")
    last = stretched[0]
    final = held[last]

    # last regular hold at the level of the final value
    same = [index for index in range(last) if np.sign(held[index]) == np.sign(final)]
    if not same or same[-1] < 1:
        raise MeasureError(f"{wave.path}: no regular hold has the level of the stretched hold")
    shown = same[-1]
    start = holds.ends[shown - 1] - 10e-9
    stop = holds.ends[min(shown + 1, last - 1)] + 10e-9

    figure, (output, error) = plt.subplots(1, 2, figsize=SIZE)
    figure.suptitle(f"Settling of full-scale steps at gain 4, {corner}", fontsize=11)

    # output over two periods
    window = (wave.time >= start) & (wave.time <= stop)
    output.plot(1e9 * wave.time[window], vod[window], color="C0", linewidth=1.2)
    clock = wave.column("clk")
    high = clock > 0.5 * (clock.min() + clock.max())
    edges = np.flatnonzero(np.diff(high[window].astype(int)))
    times = wave.time[window]
    bounds = np.concatenate([[0], edges + 1, [window.sum()]])
    labelled = False
    for first, last in zip(bounds[:-1], bounds[1:]):
        if high[window][first]:
            output.axvspan(1e9 * times[first], 1e9 * times[last - 1], color="0.9",
                           label=None if labelled else "p1, output reset")
            labelled = True
    inside = (holds.samples >= start) & (holds.samples <= stop)
    output.plot(1e9 * holds.samples[inside], held[inside], "o", color="C3", markersize=4, label="held sample")
    output.set_xlabel("time (ns)")
    output.set_ylabel("differential output (V)")
    output.set_ylim(-0.8, 0.8)
    output.legend(loc="lower left", fontsize=8)
    output.grid(alpha=0.3)

    # error against the final value
    maximum = limit("settle_g4", "max")
    hold = (wave.time >= holds.starts[shown]) & (wave.time <= holds.ends[shown])
    into = 1e9 * (wave.time[hold] - holds.starts[shown])
    percent = 100 * np.abs(vod[hold] - final) / abs(final)
    sampled = 100 * abs(held[shown] - final) / abs(final)
    error.semilogy(into, np.maximum(percent, 1e-4), color="C0", linewidth=1.2)
    error.axhline(maximum, color="C3", linestyle="--", linewidth=1, label=f"limit {maximum:g} %")
    error.plot(1e9 * (holds.samples[shown] - holds.starts[shown]), sampled, "o", color="C3", markersize=5,
               label=f"held sample {sampled:.3f} %")
    error.set_ylim(1e-3, 200)
    error.set_xlabel("time into the hold (ns)")
    error.set_ylabel("error (% of final value)")
    error.set_title(f"Hold at {held[shown]:+.3f} V, final value {final:+.4f} V", fontsize=9)
    error.legend(loc="upper right", fontsize=8)
    error.grid(alpha=0.3, which="both")

    # same curve against the 1.2 V full scale
    scale = abs(final) / FULL_SCALE
    right = error.secondary_yaxis("right", functions=(lambda value: value * scale, lambda value: value / scale))
    right.set_ylabel(f"error (% of {FULL_SCALE:g} V full scale)", fontsize=8)

    caption(figure, f"Source: {folder}, transistors with the {core_source(folder)}. "
            "CLK high is p1, low is p2. The final value is read at the end of the stretched gain-4 hold, "
            f"every held sample {1e9 * GUARD:g} ns before the CLK rising edge.")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    return figure


def bars(axes, frequency, dbc, tone, spur, bottom):
    axes.vlines(frequency, bottom, dbc, color="C0", linewidth=1)
    axes.plot(frequency[tone], dbc[tone], "^", color="C2", markersize=6, label="tone")
    axes.plot(frequency[spur], dbc[spur], "o", color="C3", markersize=5,
              label=f"largest spur, {frequency[spur]:.3f} MHz")


def sfdr_plot(run, corner, records):
    folder = run / "sfdr" / corner
    wave = Waveform(folder / "sfdr.txt")
    holds = wave.holds(guard=GUARD)
    needed = SFDR_SKIP + SFDR_SAMPLES
    if len(holds.samples) < needed:
        raise MeasureError(f"{wave.path} holds {len(holds.samples)} samples, short of {needed}")
    times = holds.samples[SFDR_SKIP:needed]
    samples = wave.at("vod", times)
    figures = spectrum(samples, SFDR_BIN)
    power = np.abs(np.fft.rfft(samples)) ** 2
    transistor = 10 * np.log10(np.maximum(power / power[SFDR_BIN], 1e-30))
    rate = 1 / np.mean(np.diff(times))

    # model record, already in dBc
    model = table(records / "sfdr4096.txt", ["bin", "dBc"])
    model_bins = model[:, 0].astype(int)
    model_dbc = model[:, 1]
    if MODEL_BIN not in model_bins:
        raise MeasureError(f"{records / 'sfdr4096.txt'} has no bin {MODEL_BIN}")
    model_dbc = model_dbc - model_dbc[model_bins == MODEL_BIN][0]
    others = np.where((model_bins == 0) | (model_bins == MODEL_BIN), -np.inf, model_dbc)
    model_spur = int(np.argmax(others))
    model_sfdr = -others[model_spur]
    model_tone = int(np.flatnonzero(model_bins == MODEL_BIN)[0])
    model_size = 2 * (len(model_bins) - 1)

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    figure.suptitle("Output spectrum at gain 1, 1.09 MHz tone, 1.2 Vpp differential", fontsize=11)

    # transistor record
    minimum = limit("sfdr_g1", "min")
    frequency = 1e-6 * rate * np.arange(len(power)) / SFDR_SAMPLES
    bottom = max(transistor[1:].min(), -figures["sfdr_db"] - 60) - 10
    bars(left, frequency[1:], transistor[1:], SFDR_BIN - 1, int(figures["spur_bin"]) - 1, bottom)
    left.axhline(-minimum, color="C3", linestyle="--", linewidth=1, label=f"limit {-minimum:g} dBc")
    left.set_ylim(bottom, 10)
    left.set_title(f"(a) Transistors, {SFDR_SAMPLES} samples: SFDR {figures['sfdr_db']:.1f} dB", fontsize=9)

    # model record
    frequency = 1e-6 * MODEL_RATE * model_bins / model_size
    bottom = -model_sfdr - 80
    right.plot(frequency[1:], model_dbc[1:], color="C0", linewidth=0.6)
    right.plot(frequency[model_tone], 0, "^", color="C2", markersize=6, label="tone")
    right.plot(frequency[model_spur], model_dbc[model_spur], "o", color="C3", markersize=5,
               label=f"largest spur, {frequency[model_spur]:.3f} MHz")
    right.set_ylim(bottom, 10)
    right.set_title(f"(b) Model, {model_size} samples: SFDR {model_sfdr:.1f} dB", fontsize=9)

    for axes in (left, right):
        axes.set_xlim(0, 1e-6 * rate / 2 if axes is left else 1e-6 * MODEL_RATE / 2)
        axes.set_xlabel("frequency (MHz)")
        axes.set_ylabel("power (dBc)")
        axes.legend(loc="upper right", fontsize=8)
        axes.grid(alpha=0.3)

    caption(figure, f"Sources: (a) {folder}, transistors with the {core_source(folder)}, rectangular window. "
            f"(b) {records / 'sfdr4096.txt'}, SystemVerilog model. The model carries only the op-amp's "
            "static transfer, not the nonlinearity of the sampling switches.")
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    return figure


def loop_plot(run, corner):
    folder = run / "stability" / corner
    data = table(folder / "stability_dm.txt", ["frequency", "loop_db", "loop_deg"])
    frequency, magnitude, phase = data.T

    # first fall through 0 dB, interpolated linearly as ngspice's meas does
    falling = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    if not falling.size:
        raise MeasureError(f"{folder / 'stability_dm.txt'}: the loop gain does not cross 0 dB")
    index = falling[0]
    fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    unity = frequency[index] + fraction * (frequency[index + 1] - frequency[index])
    crossing = phase[index] + fraction * (phase[index + 1] - phase[index])
    margin = 180 + crossing

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    figure.suptitle(f"Differential loop gain at gain 1 in p2, {corner}: "
                    f"unity gain at {unity / 1e6:.1f} MHz, phase margin {margin:.1f}°", fontsize=10)
    upper.semilogx(frequency, magnitude, color="C0", linewidth=1.2)
    upper.axhline(0, color="0.4", linewidth=0.8)
    upper.plot(unity, 0, "o", color="C3", markersize=5, label=f"unity gain, {unity / 1e6:.1f} MHz")
    upper.set_ylabel("magnitude (dB)")
    upper.legend(loc="lower left", fontsize=8)

    lower.semilogx(frequency, phase, color="C0", linewidth=1.2)
    lower.axhline(-180, color="0.4", linewidth=0.8)
    lower.vlines(unity, -180, crossing, color="C3", linewidth=2, label=f"phase margin {margin:.1f}°")
    lower.plot(unity, crossing, "o", color="C3", markersize=5)
    lower.set_ylabel("phase (degrees)")
    lower.set_xlabel("frequency (Hz)")
    lower.legend(loc="lower left", fontsize=8)

    for axes in (upper, lower):
        axes.axvline(unity, color="C3", linestyle=":", linewidth=0.8)
        axes.grid(alpha=0.3, which="both")
    caption(figure, f"Source: {folder}, transistors with the {core_source(folder)}.")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    return figure


def pick(args, name):
    run = getattr(args, f"{name}_run") or args.run
    corner = getattr(args, f"{name}_corner") or args.corner
    if run is None or corner is None:
        raise MeasureError(f"the {name} plot needs a run folder and a corner (--run or --{name}-run, "
                           f"--corner or --{name}-corner)")
    return Path(run), corner


def main(argv):
    parser = Parser(prog="python3 doc/plots.py", description=__doc__)
    parser.add_argument("--run", help="spec folder of a signoff run, e.g. build/signoff/pgsh/spec")
    parser.add_argument("--corner", help="corner of every plot, e.g. tt_27C_1v20")
    for name in ("settle", "sfdr", "stability"):
        parser.add_argument(f"--{name}-run")
        parser.add_argument(f"--{name}-corner")
    parser.add_argument("--records", required=True, help="folder of the model records")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    figures = {
        "settle_g4.png": settle_plot(*pick(args, "settle")),
        "sfdr.png": sfdr_plot(*pick(args, "sfdr"), Path(args.records)),
        "loop_gain.png": loop_plot(*pick(args, "stability")),
    }

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        figure.savefig(out / name, dpi=DPI)
        plt.close(figure)
        print(f"{out / name}: {(out / name).stat().st_size // 1024} kB")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        sys.exit(1)
