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

# Agreement steps, one differential input for each held sample, and RANGE at
# the pin. ctrl keeps gain 1 for the first four samples and moves the switches
# at the second rising edge after RANGE, so samples 5 to 8 are at gain 4.
AGREEMENT_LEVELS = [0.6, -0.6, 0.3, -0.45, 0.15, -0.15, 0.075, -0.1125, -0.6, 0.6, -0.3]
AGREEMENT_RANGE = [(230.0, 0), (675.0, 1)]

# Model gain: 0, half and full scale of both signs in each range
GAIN_LEVELS = [0.0, 0.3, 0.6, -0.3, -0.6, 0.0, 0.075, 0.15, -0.075, -0.15]
GAIN_RANGE = [(330.0, 0)]


def read_figures(text):
    """Every 'name = number' line of a log, the last one of each name."""
    return {name: float(value) for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", text)}


def need(figures, name, source):
    if name not in figures or not math.isfinite(figures[name]):
        raise MeasureError(f"{source} prints no value of {name}")
    return figures[name]


def stimulus_events(levels, range_events):
    """Input and RANGE events in time order, as (ns, level, RANGE)."""
    changes = [(0.0, levels[0], None)]
    changes += [(PERIOD_NS * (k - 1) + INPUT_CHANGE_NS, level, None) for k, level in enumerate(levels) if k]
    changes += [(at, None, value) for at, value in range_events]
    changes.sort(key=lambda change: change[0])
    events, level, range_level = [], levels[0], 1
    for at, new_level, new_range in changes:
        level = level if new_level is None else new_level
        range_level = range_level if new_range is None else new_range
        events.append((at, level, range_level))
    return events


def stop_ns(levels):
    return PERIOD_NS * len(levels) + 10.0


def write_tb_stimulus(path, levels, range_events):
    lines = [f"{at:.3f} {level:.9f} {range_level}" for at, level, range_level in stimulus_events(levels, range_events)]
    path.write_text("\n".join(lines) + "\n")


def pwl(points):
    text = " ".join(f"{at} {value}" for at, value in points)
    return text


def write_deck_stimulus(path, levels, range_events):
    def side(sign):
        points = [("0", f"{{vdd/2{sign * levels[0] / 2:+.9g}}}")]
        for k in range(1, len(levels)):
            change = PERIOD_NS * (k - 1) + INPUT_CHANGE_NS
            points.append((f"{change:g}n", f"{{vdd/2{sign * levels[k - 1] / 2:+.9g}}}"))
            points.append((f"{change + 2:g}n", f"{{vdd/2{sign * levels[k] / 2:+.9g}}}"))
        return pwl(points)

    range_points = [("0", "{vddd}")]
    level = 1
    for at, value in range_events:
        range_points.append((f"{at:g}n", "{vddd}" if level else "0"))
        range_points.append((f"{at + 1:g}n", "{vddd}" if value else "0"))
        level = value
    path.write_text(
        "* steps written by model/bench.py\n"
        f"Vsp sp 0 pwl({side(1)})\n"
        f"Vsn sn 0 pwl({side(-1)})\n"
        f"Vrange range 0 pwl({pwl(range_points)})\n"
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


def icarus(folder, levels, range_events, name):
    """Held samples and RANGE_Q of the model behind ctrl, with folder/model_params.svh."""
    write_tb_stimulus(folder / f"{name}.txt", levels, range_events)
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
    held = [(int(number), float(value), int(range_q))
            for number, value, range_q in re.findall(rf"(?m)^held (\d+) ({NUMBER}) ([01])$", done.stdout)]
    if done.returncode != 0 or len(held) != len(levels) or "nan" in done.stdout:
        raise MeasureError(f"the model run {name} gave {len(held)} held samples for {len(levels)} steps")
    return np.array([value for _, value, _ in held]), np.array([range_q for _, _, range_q in held])


def fit_gain(levels, held, gain):
    """Least-squares gain error (%) and offset (mV) of one range."""
    slope, intercept = np.polyfit(gain * np.asarray(levels), held, 1)
    return 100 * (slope - 1), 1e3 * intercept


def main(argv):
    parser = Parser(prog="python3 -m model.bench", description=__doc__)
    parser.parse_args(argv)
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
        "GAIN_G1": need(loop, "charge_gain_range1", "loop.sp"),
        "GAIN_G4": need(loop, "charge_gain_range0", "loop.sp"),
        "BETA_G1": need(loop, "beta_range1", "loop.sp"),
        "BETA_G4": need(loop, "beta_range0", "loop.sp"),
        "TAU_G1": 1e9 / (2 * math.pi * need(loop, "crossover_hz_range1", "loop.sp")),
        "TAU_G4": 1e9 / (2 * math.pi * need(loop, "crossover_hz_range0", "loop.sp")),
        "SLEW": need(amplifier, "slew_v_per_ns", "openloop.sp"),
        "ERROR_C0": coefficients[0],
        "ERROR_C1": coefficients[1],
        "ERROR_C2": coefficients[2],
        "ERROR_C3": coefficients[3],
        "RESET_LEVEL": 0.0,
        "TAU_RESET": TAU_RESET_NS,
        "OUTPUT_CM": vdd / 2,
    }
    if parameters["SLEW"] <= 0 or min(parameters["TAU_G1"], parameters["TAU_G4"]) <= 0:
        raise MeasureError("the block simulations give no positive slew rate or time constant")

    # model gain of each range, from the block parameters alone
    write_parameters(folder, parameters)
    held, _ = icarus(folder, GAIN_LEVELS, GAIN_RANGE, "model_gain")
    error_g1, offset_g1 = fit_gain(GAIN_LEVELS[:5], held[:5], 1)
    error_g4, offset_g4 = fit_gain(GAIN_LEVELS[5:], held[5:], 4)

    # stage and model on the same steps
    write_deck_stimulus(folder / "stimulus.spice", AGREEMENT_LEVELS, AGREEMENT_RANGE)
    spice("stage.sp", folder)
    wave = Waveform(folder / "stage.txt")
    holds = wave.holds("clk", GUARD)
    stage = wave.at("vod", holds.samples)
    if stage.size < len(AGREEMENT_LEVELS):
        raise MeasureError(f"the stage run holds {stage.size} samples for {len(AGREEMENT_LEVELS)} steps")
    stage = stage[:len(AGREEMENT_LEVELS)]
    stage_range = wave.at("range_q", holds.samples[:len(AGREEMENT_LEVELS)]) > vdd / 2
    model, model_range = icarus(folder, AGREEMENT_LEVELS, AGREEMENT_RANGE, "model_steps")
    if np.any(stage_range != (model_range == 1)):
        raise MeasureError("RANGE_Q of the stage and of the model disagree")
    difference = 1e3 * np.abs(model - stage)
    worst = int(np.argmax(difference))

    report({
        "agreement_mv": difference[worst],
        "agreement_sample": worst + 1,
        "gain_error_g1_pct": error_g1,
        "gain_error_g4_pct": error_g4,
        "offset_g1_mv": offset_g1,
        "offset_g4_mv": offset_g4,
        "charge_gain_g1": parameters["GAIN_G1"],
        "charge_gain_g4": parameters["GAIN_G4"],
        "beta_g1": parameters["BETA_G1"],
        "beta_g4": parameters["BETA_G4"],
        "tau_g1_ns": parameters["TAU_G1"],
        "tau_g4_ns": parameters["TAU_G4"],
        "slew_v_per_ns": parameters["SLEW"],
        "open_loop_gain_db": 20 * math.log10(1 / abs(coefficients[1])),
        "fit_residual_uv": 1e6 * residual,
        "sample_delay_ns": parameters["SAMPLE_DELAY"],
        "hold_delay_ns": parameters["HOLD_DELAY"],
        "reset_delay_ns": parameters["RESET_DELAY"],
    })


if __name__ == "__main__":
    run(main)
