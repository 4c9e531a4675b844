"""Runs a measure module the way the benches' post commands do, and reads
the figures that it prints as NAME = VALUE lines."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# signoff's own variables stay out, so a test sees only the ones it sets
ENVIRONMENT = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}


def run_measure(module, *args, cwd=ROOT, **environment):
    done = subprocess.run([sys.executable, "-m", f"measure.{module}", *map(str, args)], cwd=cwd,
                          env=ENVIRONMENT | {"PYTHONPATH": str(ROOT)} | environment, capture_output=True, text=True)
    lines = [line.split(" = ") for line in done.stdout.splitlines() if " = " in line]
    return done, {name: float(value) for name, value in lines}
