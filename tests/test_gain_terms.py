import math

import pytest

from measure_run import CASES, run_measure

LINE = ["--skip", "1", "--levels=0.15,-0.15,0"]
REPEATS = "--repeats=0.15,0.15,-0.15,-0.15,0,0"

# the stage of make_gain_terms_cases.py
CF, CP, GAIN, INJECTION = 0.25, 0.1, 2000.0, 1e-3
SETTLED = 1 - math.exp(-(99.85e-9 - 52e-9) / 6e-9)
DENOMINATOR = CF + (1 + CF + CP) / GAIN


def measure(*args):
    return run_measure("gain_terms", *args)


def expected_terms():
    out_slope = (1 - INJECTION) / DENOMINATOR * SETTLED
    vg_slope = (CF * out_slope - 1 + INJECTION) / (1 + CF + CP)
    return {
        "error_pct": 100 * (CF * out_slope - 1),
        "vg_pct": 100 * (1 + CF) * vg_slope,
        "cp_ratio": CP,
        "cp_pct": 100 * CP * vg_slope,
        "other_charge_pct": -100 * INJECTION,
        "settling_pct": -100 * CF * (1 - INJECTION) / DENOMINATOR * (1 - SETTLED),
        "input_pct": 0.0,
        "reset_pct": 0.0,
    }


def test_known_stage_splits_into_its_terms():
    done, figures = measure(CASES / "gain_terms_stage.txt", *LINE, REPEATS)
    assert done.returncode == 0, done.stderr
    for name, value in expected_terms().items():
        assert figures[name] == pytest.approx(value, abs=2e-4), name
    parts = ("input_pct", "vg_pct", "reset_pct", "charge_pct")
    assert sum(figures[name] for name in parts) == pytest.approx(figures["error_pct"], abs=1e-7)
    assert figures["memory"] == pytest.approx(0, abs=1e-9)


def test_memory_of_the_previous_output():
    _, figures = measure(CASES / "gain_terms_memory.txt", *LINE, REPEATS)
    assert figures["memory"] == pytest.approx(-1e-4 * SETTLED / DENOMINATOR, rel=1e-3)
    assert figures["memory_pct"] < -0.01


def test_level_order_does_not_move_the_terms():
    _, forward = measure(CASES / "gain_terms_stage.txt", *LINE)
    _, reversed_order = measure(CASES / "gain_terms_stage_reversed.txt", "--skip", 1, "--levels=-0.15,0.15,0")
    assert reversed_order == pytest.approx(forward, abs=1e-9)


def test_static_transfer_at_the_held_outputs():
    done, figures = measure(CASES / "gain_terms_static.txt", "--static", "--levels=0.15,-0.15,0")
    assert done.returncode == 0, done.stderr
    # vid = -vod/2000 - 1e-4 vod^3 at vod = 0.6, -0.6 and 0
    assert figures["static_vg_pct"] == pytest.approx(125 * (-1.2 / 2000 - 2e-4 * 0.216) / 0.3, abs=1e-6)


@pytest.mark.parametrize("case, args", [
    ("gain_terms_swapped_phases.txt", LINE),
    ("gain_terms_stage.txt", ["--levels=0.15,-0.15,0", REPEATS]),
    ("gain_terms_stage.txt", ["--skip", 9, "--levels=0.15,-0.15,0"]),
    ("gain_terms_stage.txt", ["--skip", 1, "--levels=0.15,0.15,0.15"]),
    ("gain_terms_static_short.txt", ["--static", "--levels=0.15,-0.15,0"]),
    ("gain_terms_static.txt", ["--levels=0.15,-0.15,0"]),
    ("gain_record.txt", LINE),
    ("gain_terms_garbled.txt", LINE),
    ("gain_terms_ringing.txt", LINE),
    ("gain_terms_missing.txt", LINE),
])
def test_garbled_or_mismatched_input_fails(case, args):
    done, figures = measure(CASES / case, *args)
    assert done.returncode != 0 and not figures
    assert len(done.stderr.strip().splitlines()) == 1
