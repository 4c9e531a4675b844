import pytest

from measure_run import CASES, run_measure


def measure(*args, **environment):
    return run_measure("function", *args, **environment)


# Cycle 3 (gain 4) and cycle 14 (gain 1) carry errors of 6 mV and -9 mV, in either order
@pytest.mark.parametrize("case, worst_sample", [("function_errors_a.txt", 15), ("function_errors_b.txt", 4)])
def test_worst_sample_in_either_order(case, worst_sample):
    done, figures = measure(CASES / case, "--gain-column", "gain", "--sample-clock", "p1a")
    assert done.returncode == 0, done.stderr
    assert figures["worst_error_pct"] == pytest.approx(100 * 9e-3 / 1.2, rel=1e-6)
    assert figures["worst_sample"] == worst_sample
    assert figures["samples"] == 20


def test_gain_schedule_matches_the_column():
    _, figures = measure(CASES / "function_errors_a.txt", "--gain-schedule", "4@0,1@1e-6", "--sample-clock", "p1a")
    assert figures["worst_error_pct"] == pytest.approx(100 * 9e-3 / 1.2, rel=1e-6)


def test_sampling_at_the_wrong_instant_is_seen():
    _, figures = measure(CASES / "function_errors_a.txt", "--gain-column", "gain")
    assert abs(figures["worst_error_pct"] - 100 * 9e-3 / 1.2) > 0.02


def test_swapped_gains_are_seen():
    _, figures = measure(CASES / "function_errors_a.txt", "--gain-schedule", "1@0,4@1e-6", "--sample-clock", "p1a")
    assert figures["worst_error_pct"] > 10


@pytest.mark.parametrize("args", [
    ["--gain-column", "range"],
    ["--gain-schedule", "4@1e-7"],
    ["--gain-schedule", "4@0,1@x"],
    ["--gain-column", "gain", "--sample-clock", "vod"],
    ["--gain-column", "gain", "--skip", 20],
])
def test_undecidable_input_fails(args):
    done, figures = measure(CASES / "function_errors_a.txt", "--sample-clock", "p1a", *args)
    assert done.returncode != 0 and not figures
    assert len(done.stderr.strip().splitlines()) == 1


def test_gain_column_read_at_the_hold():
    # the column turns just after each sampling instant, as RANGE_Q does
    done, figures = measure(CASES / "function_late_gain.txt", "--gain-column", "gain", "--sample-clock", "p1a")
    assert done.returncode == 0, done.stderr
    assert figures["worst_error_pct"] == pytest.approx(0.0, abs=1e-9)


# Holds that stay 2.5 ns after the CLK edge, first or last, and 4 ns before a change of gain
@pytest.mark.parametrize("case", ["function_held_a.txt", "function_held_b.txt"])
def test_held_time_after_the_edge(case):
    done, figures = measure(CASES / case, "--gain-column", "gain", "--sample-clock", "p1a")
    assert done.returncode == 0, done.stderr
    assert figures["held_ns"] == pytest.approx(2.5, abs=0.03)
    assert figures["held_change_ns"] == pytest.approx(4.0, abs=0.03)
