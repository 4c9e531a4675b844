import numpy as np
import pytest

from measure.waveform import MeasureError
from model.bench import (AGREEMENT_GAIN, AGREEMENT_LEVELS, GAIN_EVENTS, GAIN_LEVELS, fit_gain, fit_gains, gain_q_code,
                         icarus, need, open_loop_fit, read_figures, stimulus_events, write_deck_stimulus,
                         write_parameters)


def test_events_in_time_order():
    events = stimulus_events([0.6, -0.6, 0.15], [(230.0, 2), (250.0, 3)])
    assert events == [(0.0, 0.6, 0), (60.0, -0.6, 0), (160.0, 0.15, 0), (230.0, 0.15, 2), (250.0, 0.15, 3)]


def test_deck_stimulus_matches_events(tmp_path):
    write_deck_stimulus(tmp_path / "stimulus.spice", [0.6, -0.6], [(230.0, 1), (675.0, 2), (900.0, 0)])
    text = (tmp_path / "stimulus.spice").read_text()
    assert "Vsp sp 0 pwl(0 {vdd/2+0.3} 60n {vdd/2+0.3} 62n {vdd/2-0.3})" in text
    assert "Vgain1 gain1 0 pwl(0 0 675n 0 675.1n {vddd} 900n {vddd} 900.1n 0)" in text
    assert "Vgain0 gain0 0 pwl(0 0 230n 0 230.1n {vddd} 675n {vddd} 675.1n 0)" in text
    assert ".csparam stop_time=2.1e-07" in text


def test_gain_code_out_of_range_fails(tmp_path):
    with pytest.raises(MeasureError):
        write_deck_stimulus(tmp_path / "stimulus.spice", [0.6], [(230.0, 4)])


def test_gain_q_code():
    assert list(gain_q_code([False, False, True, True], [False, True, False, True])) == [0, 1, 2, 3]


def test_gain_fits_by_gain_q():
    levels = [0.3, -0.3, 0.6, 0.15, -0.15, 0.075, -0.075]
    gain_q = [0, 0, 0, 1, 1, 2, 2]
    held = [(1, 2, 4)[code] * 1.002 * level for level, code in zip(levels, gain_q)]
    fits = fit_gains(levels, held, gain_q, {1: 3, 2: 2, 4: 2})
    for gain in (1, 2, 4):
        assert fits[gain] == pytest.approx((0.2, 0.0), abs=1e-9)
    with pytest.raises(MeasureError):
        fit_gains(levels, held, gain_q, {1: 2, 2: 3, 4: 2})


# The model behind ctrl in Icarus, with its default parameters

def test_model_steps_reach_every_gain(tmp_path):
    write_parameters(tmp_path, {})
    held, gain_q = icarus(tmp_path, GAIN_LEVELS, GAIN_EVENTS, "model_gain")
    assert list(gain_q) == [0] * 6 + [1] * 5 + [2] * 5
    fits = fit_gains(GAIN_LEVELS, held, gain_q, {1: 6, 2: 5, 4: 5})
    # the model's defaults: an op-amp gain of 5000 against the feedback factor of each gain
    for gain, beta in ((1, 0.48), (2, 0.30), (4, 0.18)):
        assert fits[gain][0] == pytest.approx(100 * (1 / (1 + 2e-4 / beta) - 1), abs=0.005)
        assert fits[gain][1] == pytest.approx(0.0, abs=0.05)

    _, gain_q = icarus(tmp_path, AGREEMENT_LEVELS, AGREEMENT_GAIN, "model_steps")
    assert list(gain_q) == [0] * 4 + [1] * 4 + [2] * 4 + [0] * 3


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
    figures = read_figures("beta_g1 = 0.457\nnote: x = y\nslew_v_per_ns = 1.2e-01\n")
    assert figures == {"beta_g1": 0.457, "slew_v_per_ns": 0.12}
    with pytest.raises(MeasureError):
        need(figures, "beta_g2", "loop.sp")
