import numpy as np
import pytest

from measure.waveform import MeasureError
from model.bench import fit_gain, need, open_loop_fit, read_figures, stimulus_events, write_deck_stimulus


def test_events_in_time_order():
    events = stimulus_events([0.6, -0.6, 0.15], [(230.0, 0)])
    assert events == [(0.0, 0.6, 1), (60.0, -0.6, 1), (160.0, 0.15, 1), (230.0, 0.15, 0)]


def test_deck_stimulus_matches_events(tmp_path):
    write_deck_stimulus(tmp_path / "stimulus.spice", [0.6, -0.6], [(230.0, 0)])
    text = (tmp_path / "stimulus.spice").read_text()
    assert "Vsp sp 0 pwl(0 {vdd/2+0.3} 60n {vdd/2+0.3} 62n {vdd/2-0.3})" in text
    assert "Vrange range 0 pwl(0 {vddd} 230n {vddd} 231n 0)" in text
    assert ".csparam stop_time=2.1e-07" in text


def write_sweep(path, output, drive):
    path.write_text("v-sweep vod vid\n" + "".join(f"{d:.12e} {o:.12e} {d:.12e}\n" for o, d in zip(output, drive)))


def test_open_loop_fit_known_cubic(tmp_path):
    output = np.linspace(-1.1, 1.1, 301)
    drive = 1e-5 - 2e-4 * output + 3e-6 * output ** 2 - 4e-5 * output ** 3
    write_sweep(tmp_path / "openloop.txt", output, drive)
    coefficients, residual = open_loop_fit(tmp_path / "openloop.txt")
    assert coefficients == pytest.approx([1e-5, -2e-4, 3e-6, -4e-5], rel=1e-6, abs=1e-12)
    assert residual < 1e-12


def test_open_loop_fit_short_sweep_fails(tmp_path):
    output = np.linspace(-0.3, 0.3, 101)
    write_sweep(tmp_path / "openloop.txt", output, -2e-4 * output)
    with pytest.raises(MeasureError):
        open_loop_fit(tmp_path / "openloop.txt")


def test_open_loop_fit_garbled_fails(tmp_path):
    (tmp_path / "openloop.txt").write_text("v-sweep vod\n0.1 x\n")
    with pytest.raises(MeasureError):
        open_loop_fit(tmp_path / "openloop.txt")


def test_gain_fit_known_answer():
    levels = [0.0, 0.075, 0.15, -0.075, -0.15]
    held = [4 * 0.997 * level + 1e-3 for level in levels]
    error, offset = fit_gain(levels, held, 4)
    assert error == pytest.approx(-0.3)
    assert offset == pytest.approx(1.0)


def test_figures_read_and_missing_fail():
    figures = read_figures("beta_range1 = 0.457\nnote: x = y\nslew_v_per_ns = 1.2e-01\n")
    assert figures == {"beta_range1": 0.457, "slew_v_per_ns": 0.12}
    with pytest.raises(MeasureError):
        need(figures, "beta_range0", "loop.sp")
