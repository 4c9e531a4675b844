import pytest

from measure_run import CASES, run_measure


def measure(*args):
    return run_measure("sfdr", *args)


def test_third_harmonic_at_minus_65_db():
    done, figures = measure(CASES / "sfdr_hd3.txt", "--skip", 4)
    assert done.returncode == 0, done.stderr
    assert figures["sfdr_db"] == pytest.approx(65.0, abs=0.1)
    assert figures["tone_vpp"] == pytest.approx(1.2, rel=1e-6)
    assert figures["spur_bin"] == 21


def test_doubled_spur_loses_6_db():
    _, figures = measure(CASES / "sfdr_hd3_double.txt", "--skip", 4)
    assert figures["sfdr_db"] == pytest.approx(65.0 - 6.0206, abs=0.01)


def test_moved_spur_is_found():
    _, figures = measure(CASES / "sfdr_spur_moved.txt", "--skip", 4)
    assert figures["spur_bin"] == 13
    assert figures["sfdr_db"] == pytest.approx(65.0, abs=0.1)


def test_settling_samples_are_skipped():
    _, figures = measure(CASES / "sfdr_hd3.txt")
    assert figures["sfdr_db"] < 40


@pytest.mark.parametrize("case, args", [
    ("sfdr_spur_over_tone.txt", ["--skip", 4]),
    ("sfdr_hd3.txt", ["--skip", 4, "--bin", 9]),
    ("sfdr_hd3.txt", ["--skip", 5]),
    ("sfdr_hd3.txt", ["--skip", 4, "--clock", "vod"]),
])
def test_undecidable_record_fails(case, args):
    done, figures = measure(CASES / case, *args)
    assert done.returncode != 0
    assert not figures and "=" not in done.stdout
    assert len(done.stderr.strip().splitlines()) == 1
