import pytest

from measure_run import CASES, run_measure


def measure(*args, **environment):
    return run_measure("power", *args, **environment)


def test_mean_power_over_the_last_ten_periods():
    done, figures = measure(CASES / "power.txt", "--vdda", 1.2, "--vddd", 1.2)
    assert done.returncode == 0, done.stderr
    assert figures == pytest.approx({"total_mw": 2.292, "vdda_mw": 2.04, "vddd_mw": 0.252}, rel=1e-6)


def test_supplies_from_the_corner():
    _, figures = measure(CASES / "power.txt", SIGNOFF_VDD="1.08", SIGNOFF_VDDD="1.32")
    assert figures == pytest.approx({"total_mw": 1.08 * 1.7 + 1.32 * 0.21, "vdda_mw": 1.08 * 1.7,
                                     "vddd_mw": 1.32 * 0.21}, rel=1e-6)


# Over twelve periods the window takes in 50.05 ns of the last busy period and its 49.9 ns ramp down
def test_busy_start_counts_when_asked():
    _, figures = measure(CASES / "power.txt", "--vdda", 1.2, "--vddd", 1.2, "--periods", 12)
    assert figures["vdda_mw"] == pytest.approx(1.2 * (1.7 + 3.5 * (50.05 + 49.9 / 2) / 1200), rel=1e-6)


def test_current_out_of_the_chip_fails(tmp_path):
    lines = (CASES / "power.txt").read_text().splitlines()
    flipped = lines[:2] + [" ".join(row.split()[:2] + [str(-float(row.split()[2])), row.split()[3]]) for row in lines[2:]]
    case = tmp_path / "flipped.txt"
    case.write_text("\n".join(flipped) + "\n")
    done, figures = measure(case, "--vdda", 1.2, "--vddd", 1.2)
    assert done.returncode != 0 and not figures


@pytest.mark.parametrize("args", [["--vdda", 1.2], ["--vdda", 1.2, "--vddd", 1.2, "--periods", 17]])
def test_missing_supply_or_short_record_fails(args):
    done, figures = measure(CASES / "power.txt", *args)
    assert done.returncode != 0 and not figures
    assert len(done.stderr.strip().splitlines()) == 1
