"""Mean supply power over the last clock periods of a transient."""

import numpy as np

from measure.waveform import MeasureError, Parser, Waveform, environment_number, report, run


def mean_between(wave, name, start, end):
    inside = (wave.time > start) & (wave.time < end)
    times = np.concatenate(([start], wave.time[inside], [end]))
    values = np.concatenate((wave.at(name, [start]), wave.column(name)[inside], wave.at(name, [end])))
    return np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (end - start)


def supply(value, variable):
    if value is None and (value := environment_number(variable)) is None:
        raise MeasureError(f"no supply voltage given and no {variable}")
    if value <= 0:
        raise MeasureError(f"supply voltage {value:g} V is not positive")
    return value


def main(argv):
    parser = Parser(prog="python3 -m measure.power", description=__doc__)
    parser.add_argument("file", help="wrdata file with time, the clock and both supply currents")
    parser.add_argument("--periods", type=int, default=10)
    parser.add_argument("--vdda", type=float, help="V, SIGNOFF_VDD when left out")
    parser.add_argument("--vddd", type=float, help="V, SIGNOFF_VDDD when left out")
    parser.add_argument("--clock", default="clk")
    parser.add_argument("--analog", default="i_vdda", help="current into VDDA")
    parser.add_argument("--digital", default="i_vddd", help="current into VDDD")
    args = parser.parse_args(argv)
    if args.periods < 1:
        raise MeasureError("--periods must be at least 1")
    vdda, vddd = supply(args.vdda, "SIGNOFF_VDD"), supply(args.vddd, "SIGNOFF_VDDD")

    wave = Waveform(args.file)
    rising, _ = wave.edges(args.clock)
    if rising.size < args.periods + 1:
        raise MeasureError(f"{wave.path} holds {max(rising.size - 1, 0)} whole periods, short of {args.periods}")
    start, end = rising[-args.periods - 1], rising[-1]

    figures = {}
    for name, column, voltage in (("vdda", args.analog, vdda), ("vddd", args.digital, vddd)):
        current = mean_between(wave, column, start, end)
        if current <= 0:
            raise MeasureError(f"mean {column} is {current:.4g} A, so it does not flow into the chip")
        figures[f"{name}_mw"] = 1e3 * voltage * current
    report({"total_mw": figures["vdda_mw"] + figures["vddd_mw"], **figures})


if __name__ == "__main__":
    run(main)
