import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ENVIRONMENT = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}


def measure(*args):
    done = subprocess.run([sys.executable, "-m", "measure.sfdr", *map(str, args)], cwd=ROOT, env=ENVIRONMENT,
                          capture_output=True, text=True)
    lines = [line.split(" = ") for line in done.stdout.splitlines() if "=" in line]
    return done, {name: float(value) for name, value in lines}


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
