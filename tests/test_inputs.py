import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ENVIRONMENT = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
STEPS = "+-" * 10 + "+"
LEVELS = "--levels=0,0.075,0.15,-0.075,-0.15"

RUNS = {
    "sfdr": ("sfdr_hd3.txt", ["--skip", 4]),
    "settle": ("settle_tau.txt", [f"--steps={STEPS}"]),
    "gain": ("gain_slope_4p02.txt", ["--gain", 4]),
    "gain_record": ("gain_record.txt", ["--gain", 4, "--skip", 2, LEVELS]),
    "function": ("function_errors_a.txt", ["--gain-column", "gain", "--sample-clock", "p1a"]),
    "startup": ("startup_vod_last.txt", ["--expected", 0.6, "--ramp-end", 0.5e-6, "--voc-ref", 0.6]),
    "power": ("power.txt", ["--vdda", 1.2, "--vddd", 1.2]),
}
WAVEFORMS = [name for name in RUNS if name != "gain"]


def measure(run, path, **environment):
    script = run.split("_")[0]
    done = subprocess.run([sys.executable, "-m", f"measure.{script}", str(path), *map(str, RUNS[run][1])],
                          cwd=ROOT, env=ENVIRONMENT | environment, capture_output=True, text=True)
    return done


def assert_fails(done):
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert len(done.stderr.strip().splitlines()) == 1, done.stderr


def garble(run, how, folder):
    lines = (CASES / RUNS[run][0]).read_text().splitlines()
    data = 1 if lines[1].split()[0] == "time" else 0
    middle = (len(lines) + data) // 2
    fields = lines[middle].split()
    if how == "empty":
        lines = []
    elif how == "header_only":
        lines = lines[:data + 1]
    elif how == "text":
        lines[middle] = " ".join(fields[:-1] + ["abc"])
    elif how == "short_row":
        lines[middle] = " ".join(fields[:-1])
    elif how == "long_row":
        lines[middle] = " ".join(fields + ["0.5"])
    elif how == "cut_off":
        lines[-1] = lines[-1][: len(lines[-1]) // 2]
    elif how == "nan":
        lines[middle] = " ".join(fields[:-1] + ["nan"])
    elif how == "time_back":
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    elif how == "time_repeat":
        lines[middle + 1] = " ".join([lines[middle].split()[0]] + lines[middle + 1].split()[1:])
    elif how == "no_time":
        lines[data] = lines[data].replace("time", "t", 1)
    elif how == "renamed":
        lines[data] = lines[data].replace("clk", "clock", 1) if run != "gain" else lines[data]
    path = folder / "case.txt"
    path.write_text("\n".join(lines) + ("\n" if lines else ""))
    return path


@pytest.mark.parametrize("run", RUNS)
def test_good_case_passes(run):
    done = measure(run, CASES / RUNS[run][0])
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""


@pytest.mark.parametrize("run", RUNS)
def test_missing_file_fails(run, tmp_path):
    assert_fails(measure(run, tmp_path / "absent.txt"))


@pytest.mark.parametrize("how", ["empty", "header_only", "text", "short_row", "long_row", "cut_off", "nan"])
@pytest.mark.parametrize("run", RUNS)
def test_garbled_file_fails(run, how, tmp_path):
    assert_fails(measure(run, garble(run, how, tmp_path)))


@pytest.mark.parametrize("how", ["time_back", "time_repeat", "no_time", "renamed"])
@pytest.mark.parametrize("run", WAVEFORMS)
def test_broken_waveform_fails(run, how, tmp_path):
    assert_fails(measure(run, garble(run, how, tmp_path)))


def test_binary_file_fails(tmp_path):
    path = tmp_path / "case.txt"
    path.write_bytes(bytes(range(256)))
    assert_fails(measure("sfdr", path))


def test_relative_path_is_read_from_the_run_folder():
    done = measure("sfdr", RUNS["sfdr"][0], SIGNOFF_DIR=str(CASES))
    assert done.returncode == 0, done.stderr
    assert_fails(measure("sfdr", RUNS["sfdr"][0]))
