"""Records too long for CI, on the model: a 4096-sample spectrum and full-scale ramps at each gain."""

import shutil
from pathlib import Path

import numpy as np

from measure.linearity import linearity
from measure.sfdr import spectrum
from measure.waveform import MeasureError, Parser, report, run
from model.bench import icarus

RECORD = 4096
TONE_BIN = 449
LEAD = 8


def sine_levels():
    # 449 cycles in 4096 samples is coherent and near the 64-sample tone (7/64 of the clock)
    k = np.arange(RECORD)
    return [0.0] * LEAD + list(0.6 * np.sin(2 * np.pi * TONE_BIN * k / RECORD + 0.3))


def ramp_levels(full_scale):
    return [-full_scale] * LEAD + list(np.linspace(-full_scale, full_scale, RECORD))


def main(argv):
    parser = Parser(prog="python3 -m model.records", description=__doc__)
    parser.add_argument("parameters", help="model_params.svh from a run of the model bench")
    parser.add_argument("out", help="folder for the records")
    args = parser.parse_args(argv)
    source = Path(args.parameters)
    if not source.is_file():
        raise MeasureError(f"{source} is missing: run the model bench first")
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, folder / "model_params.svh")
    for stale in folder.glob("model_tb.vvp"):
        stale.unlink()

    # spectrum at gain 1, 1.2 Vpp differential
    levels = sine_levels()
    held, _ = icarus(folder, levels, [], "record_sfdr")
    samples = held[LEAD:]
    figures = {f"sfdr4096_{name}": value for name, value in spectrum(samples, TONE_BIN).items()}
    power = np.abs(np.fft.rfft(samples)) ** 2
    decibels = 10 * np.log10(np.maximum(power / power[TONE_BIN], 1e-30))
    np.savetxt(folder / "sfdr4096.txt", np.column_stack([np.arange(power.size), decibels]),
               header="bin dBc", comments="")

    # ramps at each gain; a GAIN code from the start reaches the switches at sample 7
    for name, full_scale, code in (("g1", 0.6, 0), ("g2", 0.3, 1), ("g4", 0.15, 2)):
        levels = ramp_levels(full_scale)
        held, gain_q = icarus(folder, levels, [(1.0, code)], f"record_ramp_{name}")
        if np.any(gain_q[LEAD:] != code):
            raise MeasureError(f"the {name} ramp ran partly at another gain")
        inputs, outputs = np.asarray(levels[LEAD:]), held[LEAD:]
        np.savetxt(folder / f"ramp_{name}.txt", np.column_stack([inputs, outputs]), fmt="%.9f")
        figures.update({f"ramp_{name}_{key}": value for key, value in linearity(inputs, outputs).items()})

    report(figures)
    (folder / "records.txt").write_text("".join(f"{name} = {value:.9g}\n" for name, value in figures.items()))


if __name__ == "__main__":
    run(main)
