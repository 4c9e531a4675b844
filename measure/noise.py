"""Input-referred noise of the held sample, estimated from .noise plus kT/C."""

import math
import re

from measure.waveform import MeasureError, Parser, environment_number, report, resolve, run

BOLTZMANN = 1.380649e-23
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def quantity(text):
    """A number, or FILE:NAME for the last 'NAME = number' line of a deck log."""
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is None:
        path, _, name = text.rpartition(":")
        if not path or not name:
            raise MeasureError(f"{text!r} is neither a number nor FILE:NAME")
        path = resolve(path)
        try:
            log = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise MeasureError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
        if not found:
            raise MeasureError(f"{path} prints no value of {name}")
        if not re.fullmatch(NUMBER, found[-1]):
            raise MeasureError(f"{path}: {name} is {found[-1]!r}, not a number")
        value = float(found[-1])
    if not math.isfinite(value):
        raise MeasureError(f"{text!r} is not finite")
    return value


def estimate(opamp_vrms, gain, cs, cf, cp, cls, ls_gain, temp_c):
    if min(gain, cs, cls) <= 0 or min(cf, cp, ls_gain, opamp_vrms) < 0:
        raise MeasureError("gain and capacitances must be positive, the other inputs at least 0")
    kt = BOLTZMANN * (temp_c + 273.15)

    # Both sides sample onto Cs, and the p1 reset adds the share of Cf and Cp
    ktc = math.sqrt(2 * kt / cs * (1 + (cf + cp) / cs))
    opamp = opamp_vrms / gain
    level_shift = math.sqrt(2 * kt / cls) * ls_gain / gain
    total = math.sqrt(ktc**2 + opamp**2 + level_shift**2)
    return {"input_uvrms": 1e6 * total, "ktc_uvrms": 1e6 * ktc, "opamp_uvrms": 1e6 * opamp,
            "ls_uvrms": 1e6 * level_shift}


def main(argv):
    parser = Parser(prog="python3 -m measure.noise", description=__doc__)
    parser.add_argument("--opamp", required=True, help="integrated output noise of the p2 network, V rms")
    parser.add_argument("--gain", required=True, help="closed-loop gain")
    parser.add_argument("--cs", required=True, help="sampling capacitance a side, F")
    parser.add_argument("--cf", required=True, help="feedback capacitance a side, F")
    parser.add_argument("--cp", required=True, help="virtual-ground parasitic a side, F")
    parser.add_argument("--cls", required=True, help="level-shift capacitance a side, F")
    parser.add_argument("--ls-gain", required=True, help="output volts per volt on one level-shift capacitor")
    parser.add_argument("--temp", help="degrees C, SIGNOFF_TEMP when left out")
    args = parser.parse_args(argv)

    if args.temp is not None:
        temp_c = quantity(args.temp)
    elif (temp_c := environment_number("SIGNOFF_TEMP")) is None:
        raise MeasureError("no --temp and no SIGNOFF_TEMP")
    figures = estimate(quantity(args.opamp), quantity(args.gain), quantity(args.cs), quantity(args.cf),
                       quantity(args.cp), quantity(args.cls), quantity(args.ls_gain), temp_c)
    print("note: an estimate from .noise plus kT/C, since ngspice has no periodic noise analysis")
    report(figures)


if __name__ == "__main__":
    run(main)
