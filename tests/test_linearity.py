import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.linearity import linearity
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
ENVIRONMENT = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
RAMP = np.linspace(-0.6, 0.6, 257)
STEP = RAMP[1] - RAMP[0]


def test_straight_line_with_gain_and_offset():
    figures = linearity(RAMP, 0.997 * RAMP + 2e-3)
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["slope"] == pytest.approx(0.997)
    assert figures["offset_mv"] == pytest.approx(2.0)
    assert figures["step_mv"] == pytest.approx(1e3 * 0.997 * STEP)


@pytest.mark.parametrize("sign", [1, -1])
def test_bow_of_known_size_either_sign(sign):
    # a square-law bow, worst at the ends, where it is about 0.2 mV off its line
    outputs = RAMP + sign * 0.3e-3 * (RAMP / 0.6) ** 2
    figures = linearity(RAMP, outputs)
    slope, intercept = np.polyfit(RAMP, outputs, 1)
    expected = (outputs - slope * RAMP - intercept) / (slope * STEP)
    assert figures["inl_lsb"] == pytest.approx(expected[np.argmax(np.abs(expected))])
    assert figures["inl_lsb"] == pytest.approx(sign * 0.2e-3 / STEP, rel=0.02)


@pytest.mark.parametrize("where", [40, 200])
def test_one_wide_step(where):
    outputs = RAMP.copy()
    outputs[where:] += 0.5 * STEP
    figures = linearity(RAMP, outputs)
    assert figures["dnl_lsb"] == pytest.approx(0.5, rel=0.02)


def test_uneven_ramp_fails():
    inputs = RAMP.copy()
    inputs[10] += STEP / 2
    with pytest.raises(MeasureError):
        linearity(inputs, RAMP)


def run(*args):
    return subprocess.run([sys.executable, "-m", "measure.linearity", *map(str, args)], cwd=ROOT, env=ENVIRONMENT,
                          capture_output=True, text=True)


def test_file_and_skip(tmp_path):
    path = tmp_path / "ramp.txt"
    outputs = RAMP.copy()
    outputs[:3] = 0.0
    path.write_text("\n".join(f"{x:.9f} {y:.9f}" for x, y in zip(RAMP, outputs)) + "\n")
    done = run(path, "--skip", 3)
    assert done.returncode == 0, done.stderr
    assert "inl_lsb = " in done.stdout
    assert run(path).returncode == 0
    assert "dnl_lsb = " in run(path).stdout


@pytest.mark.parametrize("text", ["", "0.1 0.2 0.3\n", "0.1 x\n", "0.1\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "ramp.txt"
    path.write_text(text)
    done = run(path)
    assert done.returncode != 0 and "= " not in done.stdout


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "none.txt").returncode != 0
