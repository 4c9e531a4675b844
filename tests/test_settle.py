import math

import pytest

from measure_run import CASES, run_measure

STEPS = "+-" * 10 + "+"

# Every hold settles for 49.8 ns, from the CLK fall at half swing to 0.2 ns before the rise
HOLD = 49.8e-9
FAST = 100 * math.exp(-HOLD / 7e-9)
SLOW = 100 * math.exp(-HOLD / 8e-9)


def measure(*args):
    return run_measure("settle", *args)


def test_known_time_constant():
    done, figures = measure(CASES / "settle_tau.txt", f"--steps={STEPS}")
    assert done.returncode == 0, done.stderr
    assert figures["error_pct"] == pytest.approx(FAST, rel=1e-6)
    assert figures["first_tenth_mv"] == pytest.approx(0.0, abs=1e-9)


def test_inverted_steps_give_the_same_magnitude():
    inverted = STEPS.translate(str.maketrans("+-", "-+"))
    _, figures = measure(CASES / "settle_tau_inverted.txt", f"--steps={inverted}")
    assert figures["error_pct"] == pytest.approx(FAST, rel=1e-6)


def test_open_stretched_hold_at_record_end():
    _, figures = measure(CASES / "settle_open_end.txt", f"--steps={STEPS}")
    assert figures["error_pct"] == pytest.approx(FAST, rel=1e-6)


@pytest.mark.parametrize("case, first_tenth", [("settle_slow_first.txt", 1), ("settle_slow_last.txt", -1)])
def test_worst_hold_in_either_order(case, first_tenth):
    _, figures = measure(CASES / case, f"--steps={STEPS}")
    assert figures["error_pct"] == pytest.approx(SLOW, rel=1e-6)
    assert figures["first_tenth_mv"] == pytest.approx(first_tenth * 600 * (SLOW - FAST) / 100, rel=1e-6)


def test_first_tenth_drift():
    _, figures = measure(CASES / "settle_drift.txt", f"--steps={STEPS}")
    assert figures["first_tenth_mv"] == pytest.approx(18 * 0.025 * (1 - FAST / 100), rel=1e-6)


@pytest.mark.parametrize("steps", [STEPS.translate(str.maketrans("+-", "-+")), STEPS[:-1], STEPS + "-", "+-x"])
def test_wrong_step_list_fails(steps):
    done, figures = measure(CASES / "settle_tau.txt", f"--steps={steps}")
    assert done.returncode != 0 and not figures
    assert len(done.stderr.strip().splitlines()) == 1


def test_regular_last_hold_fails():
    done, figures = measure(CASES / "settle_not_stretched.txt", f"--steps={STEPS}")
    assert done.returncode != 0 and not figures


def test_reset_holds_skipped():
    done, figures = measure(CASES / "settle_reset_holds.txt", f"--steps={STEPS}", "--skip", 4)
    assert done.returncode == 0, done.stderr
    assert figures["error_pct"] == pytest.approx(FAST, rel=1e-6)


def test_reset_holds_counted_fail():
    done, figures = measure(CASES / "settle_reset_holds.txt", f"--steps={STEPS}")
    assert done.returncode != 0 and not figures


def test_named_segment_with_a_count():
    done, figures = measure(CASES / "settle_tau.txt", f"--steps={STEPS[4:]}", "--skip", 4, "--count", len(STEPS) - 4,
                            "--name", "g2", "--no-first-tenth")
    assert done.returncode == 0, done.stderr
    assert figures == {"error_g2_pct": pytest.approx(FAST, rel=1e-6)}


def test_segment_that_ends_before_the_stretched_hold_fails():
    done, figures = measure(CASES / "settle_tau.txt", f"--steps={STEPS[:-2]}", "--count", len(STEPS) - 2,
                            "--no-first-tenth")
    assert done.returncode != 0 and not figures
