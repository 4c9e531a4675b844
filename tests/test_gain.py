import pytest

from measure_run import CASES, run_measure


def measure(*args, **environment):
    return run_measure("gain", *args, **environment)


def test_slope_4p02_at_gain_4():
    done, figures = measure(CASES / "gain_slope_4p02.txt", "--gain", 4, "--name", "g4")
    assert done.returncode == 0, done.stderr
    assert figures == pytest.approx({"error_g4_pct": 0.5, "offset_g4_mv": 3.0}, abs=1e-6)


def test_low_slope_and_negative_offset_at_gain_1():
    _, figures = measure(CASES / "gain_slope_0p996.txt", "--gain", 1, "--name", "g1")
    assert figures == pytest.approx({"error_g1_pct": -0.4, "offset_g1_mv": -1.5}, abs=1e-6)


def test_held_samples_with_input_levels():
    _, figures = measure(CASES / "gain_record.txt", "--gain", 4, "--skip", 2, "--levels=0,0.075,0.15,-0.075,-0.15")
    assert figures == pytest.approx({"error_pct": 0.5, "offset_mv": 3.0}, abs=1e-6)


def test_two_held_samples_give_the_line():
    _, figures = measure(CASES / "gain_record.txt", "--gain", 4, "--skip", 3, "--levels=0.075,0.15")
    assert figures == pytest.approx({"error_pct": 0.5, "offset_mv": 3.0}, abs=1e-6)


@pytest.mark.parametrize("levels", ["--levels=0", "--levels=0.075,0.075"])
def test_one_input_level_fails(levels):
    done, figures = measure(CASES / "gain_record.txt", "--gain", 4, "--skip", 2, levels)
    assert done.returncode != 0 and not figures


def test_wrong_nominal_gain_is_seen():
    _, figures = measure(CASES / "gain_slope_4p02.txt", "--gain", 1)
    assert figures["error_pct"] == pytest.approx(302.0, abs=1e-6)


@pytest.mark.parametrize("case, args", [
    ("gain_inverted.txt", []),
    ("gain_record.txt", ["--levels=0,0.075,0.15,-0.075,-0.15"]),
    ("gain_record.txt", ["--skip", 3, "--levels=0,0.075,0.15,-0.075,-0.15"]),
    ("gain_slope_4p02.txt", ["--levels=0,0.075,0.15,-0.075,-0.15"]),
    ("gain_record.txt", []),
])
def test_inverted_or_mismatched_input_fails(case, args):
    done, figures = measure(CASES / case, "--gain", 4, *args)
    assert done.returncode != 0 and not figures
    assert len(done.stderr.strip().splitlines()) == 1
