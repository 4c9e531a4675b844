"""Stage model: parameters from block simulations, then stage and model on the same steps."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError, Parser, Waveform, environment_number, report, run

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

PERIOD_NS = 100.0
INPUT_CHANGE_NS = 60.0
GUARD = 0.2e-9

# The output short in p1 is far faster than the hold, so its time constant is
# a fixed small value and not a fitted one.
TAU_RESET_NS = 0.5

# Open-loop transfer is fitted over the output swing and a little beyond it
FIT_SWING = 0.65

# Agreement steps, one differential input for each held sample, and GAIN at the
# pins. ctrl applies a GAIN code at the fourth rising edge after it changes or
# after the release of reset, so samples 1 to 4 are at gain 1, 5 to 8 at gain 2,
# 9 to 12 at gain 4 and 13 to 15 at gain 1 again.
AGREEMENT_LEVELS = [0.6, -0.6, 0.3, -0.45, 0.3, -0.3, 0.15, -0.075,
                    0.15, -0.15, 0.075, -0.1125, -0.6, 0.6, -0.3]
AGREEMENT_GAIN = [(30.0, 1), (475.0, 2), (875.0, 0)]

# Model gain: 0, half and full scale of both signs at each gain, samples 1 to
# 6 at gain 1, 7 to 11 at gain 2 and 12 to 16 at gain 4
GAIN_LEVELS = [0.0, 0.3, 0.6, -0.3, -0.6, 0.0, 0.0, 0.15, 0.3, -0.15, -0.3, 0.0, 0.075, 0.15, -0.075, -0.15]
GAIN_EVENTS = [(230.0, 1), (730.0, 2)]

# GAIN code and GAIN_Q of each gain
CODES = {1: 0, 2: 1, 4: 2}


def read_figures(text):
    """Every 'name = number' line of a log, the last one of each name."""
    return {name: float(value) for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", text)}


def need(figures, name, source):
    if name not in figures or not math.isfinite(figures[name]):
        raise MeasureError(f"{source} prints no value of {name}")
    return figures[name]


def stimulus_events(levels, gain_events):
    """Input and GAIN events in time order, as (ns, level, GAIN code)."""
    changes = [(0.0, levels[0], None)]
    changes += [(PERIOD_NS * (k - 1) + INPUT_CHANGE_NS, level, None) for k, level in enumerate(levels) if k]
    for at, code in gain_events:
        if code not in (0, 1, 2, 3):
            raise MeasureError(f"GAIN code {code} at {at} ns is not a two-bit code")
        changes.append((at, None, code))
    changes.sort(key=lambda change: change[0])
    events, level, gain = [], levels[0], 0
    for at, new_level, new_gain in changes:
        level = level if new_level is None else new_level
        gain = gain if new_gain is None else new_gain
        events.append((at, level, gain))
    return events


def stop_ns(levels):
    return PERIOD_NS * len(levels) + 10.0


def write_tb_stimulus(path, levels, gain_events):
    lines = [f"{at:.3f} {level:.9f} {gain}" for at, level, gain in stimulus_events(levels, gain_events)]
    path.write_text("\n".join(lines) + "\n")


def pwl(points):
    text = " ".join(f"{at} {value}" for at, value in points)
    return text


def write_deck_stimulus(path, levels, gain_events):
    def side(sign):
        points = [("0", f"{{vdd/2{sign * levels[0] / 2:+.9g}}}")]
        for k in range(1, len(levels)):
            change = PERIOD_NS * (k - 1) + INPUT_CHANGE_NS
            points.append((f"{change:g}n", f"{{vdd/2{sign * levels[k - 1] / 2:+.9g}}}"))
            points.append((f"{change + 2:g}n", f"{{vdd/2{sign * levels[k] / 2:+.9g}}}"))
        return pwl(points)

    # both bits of a code change together, with 0.1 ns ramps as in the stage decks
    def bit(number):
        points = [("0", "0")]
        level = 0
        for at, code in gain_events:
            value = (code >> number) & 1
            if value != level:
                points.append((f"{at:g}n", "{vddd}" if level else "0"))
                points.append((f"{at + 0.1:g}n", "{vddd}" if value else "0"))
                level = value
        return pwl(points)

    stimulus_events(levels, gain_events)
    path.write_text(
        "* steps written by model/bench.py\n"
        f"Vsp sp 0 pwl({side(1)})\n"
        f"Vsn sn 0 pwl({side(-1)})\n"
        f"Vgain1 gain1 0 pwl({bit(1)})\n"
        f"Vgain0 gain0 0 pwl({bit(0)})\n"
        f".csparam stop_time={stop_ns(levels) * 1e-9:.6g}\n")


def place_deck(name, folder):
    """The deck in the run folder, with includes of project files made absolute."""
    lines = []
    for line in (MODEL / name).read_text().splitlines():
        match = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if match and not (folder / match.group(1)).exists():
            target = ROOT / match.group(1)
            if not target.exists():
                raise MeasureError(f"model/{name} includes {match.group(1)}, which is not there")
            line = f".include {target}"
        lines.append(line)
    (folder / name).write_text("\n".join(lines) + "\n")


def spice(name, folder):
    place_deck(name, folder)
    log = folder / (Path(name).stem + ".log")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              env=environment)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*Error\b", text):
        raise MeasureError(f"ngspice failed on model/{name}, see {log}")
    return read_figures(text)


def open_loop_fit(path):
    """Op-amp input against output: c0 + c1 v + c2 v^2 + c3 v^3 over the swing."""
    try:
        names = path.read_text().splitlines()[0].split()
        table = np.loadtxt(path, skiprows=1, ndmin=2)
        output, drive = table[:, names.index("vod")], table[:, names.index("vid")]
    except (OSError, IndexError, ValueError) as error:
        raise MeasureError(f"{path}: no sweep of vod and vid ({error})") from None
    inside = np.abs(output) <= FIT_SWING
    if np.count_nonzero(inside) < 20 or output[inside].min() > -0.6 or output[inside].max() < 0.6:
        raise MeasureError(f"{path}: the sweep does not cover the output swing")
    coefficients = np.polynomial.polynomial.polyfit(output[inside], drive[inside], 3)
    residual = drive[inside] - np.polynomial.polynomial.polyval(output[inside], coefficients)
    return coefficients, float(np.max(np.abs(residual)))


def write_parameters(folder, parameters):
    lines = [f"    defparam stage.{key} = {value:.9g};" for key, value in parameters.items()]
    (folder / "model_params.svh").write_text("\n".join(lines) + "\n")


def icarus(folder, levels, gain_events, name):
    """Held samples and GAIN_Q of the model behind ctrl, with folder/model_params.svh."""
    write_tb_stimulus(folder / f"{name}.txt", levels, gain_events)
    binary = folder / "model_tb.vvp"
    if not binary.exists():
        compile_log = folder / "model_tb.compile.log"
        with open(compile_log, "w") as output:
            done = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-I", str(folder), "-o", str(binary),
                                   str(ROOT / "rtl/ctrl.sv"), str(MODEL / "pgsh.sv"), str(MODEL / "model_tb.sv")],
                                  stdout=output, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise MeasureError(f"the model does not compile, see {compile_log}")
    done = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={folder / (name + '.txt')}",
                           f"+stop={stop_ns(levels)}"], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    held = [(int(number), float(value), int(gain_q))
            for number, value, gain_q in re.findall(rf"(?m)^held (\d+) ({NUMBER}) ([012])$", done.stdout)]
    if done.returncode != 0 or len(held) != len(levels) or "nan" in done.stdout:
        raise MeasureError(f"the model run {name} gave {len(held)} held samples for {len(levels)} steps")
    return np.array([value for _, value, _ in held]), np.array([gain_q for _, _, gain_q in held])


def fit_gain(levels, held, gain):
    """Least-squares gain error (%) and offset (mV) of one gain."""
    slope, intercept = np.polyfit(gain * np.asarray(levels), held, 1)
    return 100 * (slope - 1), 1e3 * intercept


def fit_gains(levels, held, gain_q, counts):
    """Gain error and offset of each gain, from the samples that GAIN_Q names.

    counts gives the number of samples expected at each gain, which must match.
    """
    levels, held, gain_q = np.asarray(levels), np.asarray(held), np.asarray(gain_q)
    figures = {}
    for gain, code in CODES.items():
        chosen = gain_q == code
        if np.count_nonzero(chosen) != counts[gain]:
            raise MeasureError(f"GAIN_Q names gain {gain} for {np.count_nonzero(chosen)} samples, "
                               f"not {counts[gain]}")
        figures[gain] = fit_gain(levels[chosen], held[chosen], gain)
    return figures


def gain_q_code(high, low):
    """GAIN_Q as a code from its two bits, each as True or False."""
    return 2 * np.asarray(high, dtype=int) + np.asarray(low, dtype=int)


def main(argv):
    parser = Parser(prog="python3 -m model.bench", description=__doc__)
    parser.add_argument("--gain-only", action="store_true",
                        help="block simulations and the model's gain errors, without the stage run")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/model").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = os.environ.get(variable)
        if not source or not Path(source).is_file():
            raise MeasureError(f"{variable} names no file")
        if Path(source).resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)
    vdd = environment_number("SIGNOFF_VDD")
    if vdd is None:
        raise MeasureError("SIGNOFF_VDD is not set")

    # ngspice as the kit sets it up, one thread a run
    kit_init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit_init.is_file():
        raise MeasureError(f"{kit_init} is missing")
    (folder / ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\n")
    for stale in folder.glob("model_tb.vvp"):
        stale.unlink()

    # block simulations
    clock = spice("clkgen.sp", folder)
    loop = spice("loop.sp", folder)
    amplifier = spice("openloop.sp", folder)
    coefficients, residual = open_loop_fit(folder / "openloop.txt")
    parameters = {
        "SAMPLE_DELAY": need(clock, "sample_delay_ns", "clkgen.sp"),
        "HOLD_DELAY": need(clock, "hold_delay_ns", "clkgen.sp"),
        "RESET_DELAY": need(clock, "reset_delay_ns", "clkgen.sp"),
        **{f"GAIN_G{gain}": need(loop, f"charge_gain_g{gain}", "loop.sp") for gain in CODES},
        **{f"BETA_G{gain}": need(loop, f"beta_g{gain}", "loop.sp") for gain in CODES},
        **{f"TAU_G{gain}": need(loop, f"tau_step_ns_g{gain}", "loop.sp") for gain in CODES},
        "SLEW": need(amplifier, "slew_v_per_ns", "openloop.sp"),
        "ERROR_C0": coefficients[0],
        "ERROR_C1": coefficients[1],
        "ERROR_C2": coefficients[2],
        "ERROR_C3": coefficients[3],
        "RESET_LEVEL": 0.0,
        "TAU_RESET": TAU_RESET_NS,
        "OUTPUT_CM": vdd / 2,
    }
    if parameters["SLEW"] <= 0 or min(parameters[f"TAU_G{gain}"] for gain in CODES) <= 0:
        raise MeasureError("the block simulations give no positive slew rate or time constant")

    # model gain at each gain, from the block parameters alone
    write_parameters(folder, parameters)
    held, gain_q = icarus(folder, GAIN_LEVELS, GAIN_EVENTS, "model_gain")
    fits = fit_gains(GAIN_LEVELS, held, gain_q, {1: 6, 2: 5, 4: 5})

    gain_figures = {
        **{f"gain_error_g{gain}_pct": fits[gain][0] for gain in CODES},
        **{f"offset_g{gain}_mv": fits[gain][1] for gain in CODES},
    }
    if args.gain_only:
        report(gain_figures)
        return

    # stage and model on the same steps
    write_deck_stimulus(folder / "stimulus.spice", AGREEMENT_LEVELS, AGREEMENT_GAIN)
    spice("stage.sp", folder)
    wave = Waveform(folder / "stage.txt")
    holds = wave.holds("clk", GUARD)
    stage = wave.at("vod", holds.samples)
    if stage.size < len(AGREEMENT_LEVELS):
        raise MeasureError(f"the stage run holds {stage.size} samples for {len(AGREEMENT_LEVELS)} steps")
    stage = stage[:len(AGREEMENT_LEVELS)]
    times = holds.samples[:len(AGREEMENT_LEVELS)]
    stage_gain_q = gain_q_code(wave.at("gain_q1", times) > vdd / 2, wave.at("gain_q0", times) > vdd / 2)
    model, model_gain_q = icarus(folder, AGREEMENT_LEVELS, AGREEMENT_GAIN, "model_steps")
    if np.any(stage_gain_q != model_gain_q):
        raise MeasureError(f"GAIN_Q of the stage ({' '.join(map(str, stage_gain_q))}) and of the model "
                           f"({' '.join(map(str, model_gain_q))}) disagree")
    difference = 1e3 * np.abs(model - stage)
    worst = int(np.argmax(difference))

    report({
        "agreement_mv": difference[worst],
        "agreement_sample": worst + 1,
        **gain_figures,
        **{f"charge_gain_g{gain}": parameters[f"GAIN_G{gain}"] for gain in CODES},
        **{f"beta_g{gain}": parameters[f"BETA_G{gain}"] for gain in CODES},
        **{f"tau_g{gain}_ns": parameters[f"TAU_G{gain}"] for gain in CODES},
        "slew_v_per_ns": parameters["SLEW"],
        "open_loop_gain_db": 20 * math.log10(1 / abs(coefficients[1])),
        "gate_share_p": need(amplifier, "kp_value", "openloop.sp"),
        "gate_share_n": need(amplifier, "kn_value", "openloop.sp"),
        "fit_residual_uv": 1e6 * residual,
        "sample_delay_ns": parameters["SAMPLE_DELAY"],
        "hold_delay_ns": parameters["HOLD_DELAY"],
        "reset_delay_ns": parameters["RESET_DELAY"],
    })


if __name__ == "__main__":
    run(main)
