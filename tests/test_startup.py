import pytest

from measure_run import CASES, run_measure


def measure(*args, **environment):
    return run_measure("startup", *args, **environment)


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


def test_settles_to_its_own_level_within_the_gain_error():
    done, figures = measure(CASES / "startup_gain_error.txt", "--expected", 0.6, "--ramp-end", 0.5e-6, "--voc-ref", 0.6)
    assert done.returncode == 0, done.stderr
    assert figures["time_us"] == pytest.approx(TIME_US, rel=1e-6)
    assert figures["cycles"] == 11


@pytest.mark.parametrize("args", [["--expected", 0.6, "--gain-error-pct", 0.25], ["--expected", 0.3],
                                  ["--expected", 1.2], ["--expected", -0.6]])
def test_level_outside_the_gain_error_fails(args):
    done, figures = measure(CASES / "startup_gain_error.txt", "--ramp-end", 0.5e-6, "--voc-ref", 0.6, *args)
    assert done.returncode != 0 and not figures
    assert "last held output" in done.stderr


@pytest.mark.parametrize("voc_ref", [0.54, 0.66])
def test_common_mode_off_at_the_end_names_it(voc_ref):
    done, figures = measure(CASES / "startup_vod_last.txt", "--expected", 0.6, "--ramp-end", 0.5e-6, "--voc-ref", voc_ref)
    assert done.returncode != 0 and not figures
    assert "common mode" in done.stderr


@pytest.mark.parametrize("text", ["", "time clk vod voc\n0 0 0.6\n", "time clk vod voc\n0 0 0.6 x\n1e-9 1 0.6 0.6\n"])
def test_garbled_record_fails(tmp_path, text):
    case = tmp_path / "startup.txt"
    case.write_text(text)
    done, figures = measure(case, "--expected", 0.6, "--ramp-end", 0.5e-6, "--voc-ref", 0.6)
    assert done.returncode != 0 and not figures
    assert len(done.stderr.strip().splitlines()) == 1


def test_missing_record_fails():
    done, figures = measure(CASES / "startup_absent.txt", "--expected", 0.6, "--ramp-end", 0.5e-6, "--voc-ref", 0.6)
    assert done.returncode != 0 and not figures
    assert "cannot read" in done.stderr


@pytest.mark.parametrize("case", ["startup_gain_error.txt", "startup_voc_last.txt"])
def test_common_mode_against_its_last_sample(case):
    done, figures = measure(CASES / case, "--expected", 0.6, "--ramp-end", 0.5e-6, "--cm-reference", "last",
                            SIGNOFF_VDD="1.08")
    assert done.returncode == 0, done.stderr
    assert figures["time_us"] == pytest.approx(TIME_US, rel=1e-6)
    assert figures["cycles"] == 11


@pytest.mark.parametrize("args", [["--cm-reference", "last", "--voc-ref", 0.6], ["--cm-reference", "first"]])
def test_common_mode_reference_misuse_fails(args):
    done, figures = measure(CASES / "startup_vod_last.txt", "--expected", 0.6, "--ramp-end", 0.5e-6, *args)
    assert done.returncode != 0 and not figures
    assert len(done.stderr.strip().splitlines()) == 1


def test_hold_begun_before_the_ramp_end_is_not_counted():
    # Hold 6 runs from 0.55 to 0.6 us, so it is left out with the ramp ending at 0.56 us
    done, figures = measure(CASES / "startup_vod_last.txt", "--expected", 0.6, "--ramp-end", 0.56e-6, "--voc-ref", 0.6)
    assert done.returncode == 0, done.stderr
    assert figures["time_us"] == pytest.approx(TIME_US + 0.5 - 0.56, rel=1e-6)
    assert figures["cycles"] == 10
