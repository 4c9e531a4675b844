"""Reading ngspice wrdata files and taking held samples from them."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # Bad arguments must fail like bad data, on one line and with exit code 1.
    def error(self, message):
        raise MeasureError(message)


def resolve(path):
    path = Path(path)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    return path


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite ({text!r})")
    return value


def number_list(text):
    try:
        values = [float(part) for part in text.replace(",", " ").split()]
    except ValueError:
        raise MeasureError(f"not a list of numbers: {text!r}") from None
    if not values or not all(map(math.isfinite, values)):
        raise MeasureError(f"not a list of finite numbers: {text!r}")
    return values


def read_text(path):
    path = resolve(path)
    try:
        return path, path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None


def read_lines(path):
    path, text = read_text(path)
    numbered = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]

    # Leading comment lines name the generator of a test case
    while numbered and (not numbered[0][1] or numbered[0][1][0].startswith("#")):
        numbered.pop(0)
    if not numbered:
        raise MeasureError(f"{path} holds no data")
    return path, numbered


def parse_rows(path, numbered, width):
    rows = []
    for number, fields in numbered:
        if len(fields) != width:
            raise MeasureError(f"{path} line {number}: {len(fields)} fields where {width} are expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number in {' '.join(fields)!r}") from None
    data = np.array(rows, dtype=float).reshape(-1, width)
    if not np.all(np.isfinite(data)):
        number = numbered[int(np.argwhere(~np.isfinite(data))[0][0])][0]
        raise MeasureError(f"{path} line {number}: value is not finite")
    return data


@dataclass
class Holds:
    starts: np.ndarray
    ends: np.ndarray
    samples: np.ndarray


class Waveform:
    def __init__(self, path):
        self.path, numbered = read_lines(path)
        self.names = numbered[0][1]
        if self.names[0] != "time":
            raise MeasureError(f"{self.path}: the first column is {self.names[0]!r}, not 'time'")
        if len(set(self.names)) != len(self.names):
            raise MeasureError(f"{self.path}: repeated column names")
        data = parse_rows(self.path, numbered[1:], len(self.names))
        if len(data) < 2:
            raise MeasureError(f"{self.path} holds {len(data)} rows of data")
        self.data = {name: data[:, index] for index, name in enumerate(self.names)}
        self.time = self.data["time"]
        steps = np.diff(self.time)
        if np.any(steps < 0):
            raise MeasureError(f"{self.path}: time goes back at data row {int(np.argmax(steps < 0)) + 2}")

        # Default wrdata prints 8 digits, which can merge two fine steps late in a run
        if np.any(steps == 0):
            row = int(np.argmax(steps == 0)) + 2
            raise MeasureError(f"{self.path}: time repeats at data row {row} (the deck can set numdgt to 12)")

    def column(self, name):
        for candidate in (name, f"v({name})", f"i({name})"):
            if candidate in self.data:
                return self.data[candidate]
        raise MeasureError(f"{self.path} has no column {name!r} (it has {' '.join(self.names)})")

    def at(self, name, times):
        times = np.asarray(times, dtype=float)
        if times.size and (times.min() < self.time[0] or times.max() > self.time[-1]):
            raise MeasureError(f"{self.path}: a sample time of {name} lies outside the record")
        return np.interp(times, self.time, self.column(name))

    def edges(self, name):
        """Rising and falling crossings of half the swing, linearly interpolated."""
        values = self.column(name)
        low, high = values.min(), values.max()
        if high - low < 1e-3:
            raise MeasureError(f"{self.path}: {name} does not toggle")
        middle = 0.5 * (low + high)
        above = values >= middle
        index = np.flatnonzero(above[1:] != above[:-1])
        fraction = (middle - values[index]) / (values[index + 1] - values[index])
        times = self.time[index] + fraction * (self.time[index + 1] - self.time[index])
        rising = above[index + 1]
        return times[rising], times[~rising]

    def holds(self, clock="clk", guard=0.2e-9, open_end=False):
        """Every low phase of the clock that lies in the record, and its sample time before the rising edge.

        With open_end, a low phase still running at the end of the record counts as a hold that ends there.
        """
        rising, falling = self.edges(clock)
        ends = np.array([edge for edge in rising if np.any(falling < edge)])
        starts = np.array([falling[falling < edge].max() for edge in ends])
        if open_end and falling.size and (not rising.size or falling[-1] > rising[-1]):
            starts = np.append(starts, falling[-1])
            ends = np.append(ends, self.time[-1])
        if not ends.size:
            raise MeasureError(f"{self.path}: {clock} has no complete low phase")
        samples = ends - guard
        if np.any(samples <= starts):
            raise MeasureError(f"{self.path}: the guard of {guard:g} s is longer than a hold")
        return Holds(starts, ends, samples)


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


def run(main):
    script = Path(sys.modules[main.__module__].__file__).stem
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        # signoff merges stderr into the figure log, so an echoed '=' must not look like a figure
        message = str(error).replace("=", " equals ")
        print(f"measure.{script}: {message}", file=sys.stderr)
        sys.exit(1)
