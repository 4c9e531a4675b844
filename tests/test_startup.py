import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ENVIRONMENT = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}



def measure(*args, **environment):
    done = subprocess.run([sys.executable, "-m", "measure.startup", *map(str, args)], cwd=ROOT,
                          env=ENVIRONMENT | environment, capture_output=True, text=True)
    lines = [line.split(" = ") for line in done.stdout.splitlines() if "=" in line]
    return done, {name: float(value) for name, value in lines}


# Hold 16 begins the settled run, and its sample is read 0.15 ns before 1.6 us
TIME_US = 1.6 - 0.15e-3 - 0.5


@pytest.mark.parametrize("case", ["startup_vod_last.txt", "startup_voc_last.txt"])
def test_last_unsettled_sample_of_either_kind(case):
    done, figures = measure(CASES / case, "--expected", 0.6, "--ramp-end", 0.5e-6, "--voc-ref", 0.6)
    assert done.returncode == 0, done.stderr
    assert figures["time_us"] == pytest.approx(TIME_US, rel=1e-6)
    assert figures["cycles"] == 11


def test_reference_from_the_corner_supply():
    _, figures = measure(CASES / "startup_vod_last.txt", "--expected", 0.6, "--ramp-end", 0.5e-6, SIGNOFF_VDD="1.2")
    assert figures["time_us"] == pytest.approx(TIME_US, rel=1e-6)


@pytest.mark.parametrize("args, environment", [
    (["--expected", 0.61, "--voc-ref", 0.6], {}),
    (["--expected", -0.6, "--voc-ref", 0.6], {}),
    (["--expected", 0.6, "--voc-ref", 0.54], {}),
    (["--expected", 0.6], {"SIGNOFF_VDD": "1.08"}),
    (["--expected", 0.6], {}),
    (["--expected", 0.6, "--voc-ref", 0.6, "--ramp-end", 4e-6], {}),
])
def test_never_settled_fails(args, environment):
    done, figures = measure(CASES / "startup_vod_last.txt", "--ramp-end", 0.5e-6, *args, **environment)
    assert done.returncode != 0 and not figures
    assert len(done.stderr.strip().splitlines()) == 1
