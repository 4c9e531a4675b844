import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ENVIRONMENT = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
LISTING = CASES / "stress_listing.lst"

generator = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(generator)
generator.loader.exec_module(make_cases)


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stress")
    make_cases.write_stress_records(folder)
    shutil.copy(LISTING, folder)
    return folder


def measure(raw, listing=LISTING, *args, **environment):
    done = subprocess.run([sys.executable, "-m", "measure.stress", str(raw), str(listing), *map(str, args)],
                          cwd=ROOT, env=ENVIRONMENT | environment, capture_output=True, text=True)
    lines = [line.split(" = ") for line in done.stdout.splitlines() if "=" in line]
    return done, {name: float(value) for name, value in lines}


def worst_line(done):
    return next(line for line in done.stdout.splitlines() if line.startswith("worst: "))


def assert_fails(done, words):
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert len(done.stderr.strip().splitlines()) == 1, done.stderr
    assert words in done.stderr, done.stderr


# peak in both orders
@pytest.mark.parametrize("case, vmax, worst, time, second", [
    ("stress_drain.raw", 1.55, "x1.xn (sg13_lv_nmos), VGD -1.5500 V from gate on in to drain on out", "0.0040",
     "x2.xp (sg13_lv_pmos), VDB -1.5000 V"),
    ("stress_drain_ascii.raw", 1.55, "x1.xn (sg13_lv_nmos), VGD -1.5500 V from gate on in to drain on out", "0.0040",
     "x2.xp (sg13_lv_pmos), VDB -1.5000 V"),
    ("stress_well.raw", 1.58, "x2.xp (sg13_lv_pmos), VDB -1.5800 V from drain on x2.mid to body on x2.well", "0.0070",
     "x1.xn (sg13_lv_nmos), VGD -1.5000 V"),
])
def test_largest_pair_and_its_device(case, vmax, worst, time, second, records):
    done, figures = measure(records / case)
    assert done.returncode == 0, done.stderr
    assert figures == {"vmax_v": pytest.approx(vmax, abs=1e-9)}
    assert worst_line(done).startswith(f"worst: {worst}")
    assert f"at {time} us" in worst_line(done)
    assert f"2: {second}" in done.stdout


def test_only_sg13_lv_devices_count(records):
    done, _ = measure(records / "stress_drain.raw")
    assert done.stdout.splitlines()[0].startswith("4 sg13_lv devices in stress_listing.lst, 10 points")
    assert "boost" not in done.stdout


def test_relative_paths_are_read_from_the_run_folder(records):
    done, figures = measure("stress_well.raw", "stress_listing.lst", SIGNOFF_DIR=str(records))
    assert done.returncode == 0, done.stderr
    assert figures["vmax_v"] == pytest.approx(1.58, abs=1e-9)


# inputs
@pytest.mark.parametrize("which", ["raw", "listing"])
def test_missing_input_fails(which, tmp_path, records):
    raw, listing = records / "stress_drain.raw", LISTING
    if which == "raw":
        raw = tmp_path / "absent.raw"
    else:
        listing = tmp_path / "absent.lst"
    assert_fails(measure(raw, listing)[0], "cannot read")


def test_node_missing_from_the_record_fails(tmp_path, records):
    listing = tmp_path / "case.lst"
    listing.write_text(LISTING.read_text().replace("nsg13_lv_nmos x2.mid out", "nsg13_lv_nmos x2.lost out"))
    assert_fails(measure(records / "stress_drain.raw", listing)[0], "x2.xn (sg13_lv_nmos) has its drain on x2.lost")


def test_listing_without_devices_fails(tmp_path, records):
    listing = tmp_path / "case.lst"
    lines = LISTING.read_text().splitlines()
    listing.write_text("\n".join(line for line in lines if "nsg13_lv_" not in line) + "\n")
    assert_fails(measure(records / "stress_drain.raw", listing)[0], "lists no sg13_lv_nmos or sg13_lv_pmos device")


@pytest.mark.parametrize("how, words", [
    ("empty", "holds no listing"),
    ("cut_off", "stops before .end"),
    ("three_nodes", "does not give four nodes"),
    ("no_model", "does not give four nodes"),
    ("deck", "not a line of an ngspice listing"),
    ("twice", "is listed twice"),
])
def test_garbled_listing_fails(how, words, tmp_path, records):
    text = LISTING.read_text()
    device = "n.x2.xn.nsg13_lv_nmos x2.mid out 0 0 x2.xn:sg13g2_lv_nmos_psp"
    if how == "empty":
        text = ""
    elif how == "cut_off":
        text = text[: text.index("   393 :")]
    elif how == "three_nodes":
        text = text.replace(device, "n.x2.xn.nsg13_lv_nmos x2.mid out 0 x2.xn:sg13g2_lv_nmos_psp")
    elif how == "no_model":
        text = text.replace(device, "n.x2.xn.nsg13_lv_nmos x2.mid out 0 0")
    elif how == "deck":
        text = "\n".join(line.split(" : ", 1)[-1] for line in text.splitlines()) + "\n"
    elif how == "twice":
        text = text.replace("   592 : .end", f"   214 : {device}\n   592 : .end")
    listing = tmp_path / "case.lst"
    listing.write_text(text)
    assert_fails(measure(records / "stress_drain.raw", listing)[0], words)


@pytest.mark.parametrize("how, words", [
    ("empty", "not an ngspice raw file"),
    ("cut_off", "bytes of data where 800 are expected"),
    ("long", "bytes of data where 800 are expected"),
    ("points", "bytes of data where 880 are expected"),
    ("complex", "not real"),
    ("no_flags", "no 'Flags:' line"),
    ("variable_lost", "variables are listed, the header gives 10"),
    ("nan", "not finite"),
    ("no_time", "not time"),
])
def test_garbled_binary_record_fails(how, words, tmp_path, records):
    content = (records / "stress_drain.raw").read_bytes()
    if how == "empty":
        content = b""
    elif how == "cut_off":
        content = content[:-8]
    elif how == "long":
        content += bytes(8)
    elif how == "points":
        content = content.replace(b"No. Points: 10", b"No. Points: 11")
    elif how == "complex":
        content = content.replace(b"Flags: real", b"Flags: complex")
    elif how == "no_flags":
        content = content.replace(b"Flags: real\n", b"")
    elif how == "variable_lost":
        content = content.replace(b"\t9\ti(vdd)\tcurrent\n", b"")
    elif how == "nan":
        content = content[:-8] + b"\x00\x00\x00\x00\x00\x00\xf8\x7f"
    elif how == "no_time":
        content = content.replace(b"\t0\ttime\ttime", b"\t0\tv(t)\tvoltage")
    raw = tmp_path / "case.raw"
    raw.write_bytes(content)
    assert_fails(measure(raw)[0], words)


@pytest.mark.parametrize("how, words", [
    ("text", "not a number"),
    ("cut_off", "data fields where 110 are expected"),
    ("out_of_place", "point 3 is out of place"),
    ("time_back", "time goes back at point 5"),
    ("twice", "node out appears twice"),
])
def test_garbled_ascii_record_fails(how, words, tmp_path, records):
    text = (records / "stress_drain_ascii.raw").read_text()
    if how == "text":
        text = text.replace("3.000000000000000e-01", "abc", 1)
    elif how == "cut_off":
        text = text[: text.index(" 9\t")]
    elif how == "out_of_place":
        text = text.replace(" 3\t", " 7\t", 1)
    elif how == "time_back":
        text = text.replace(" 5\t5.000000000000000e-09", " 5\t3.500000000000000e-09")
    elif how == "twice":
        text = text.replace("\tv(inb)\tvoltage", "\tv(out)\tvoltage")
    raw = tmp_path / "case.raw"
    raw.write_text(text)
    assert_fails(measure(raw)[0], words)


def test_binary_header_fails(tmp_path):
    raw = tmp_path / "case.raw"
    raw.write_bytes(bytes(range(128, 256)) + b"Binary:\n" + bytes(80))
    assert_fails(measure(raw)[0], "header is not text")
