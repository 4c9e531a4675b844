import pytest

from measure_run import CASES, run_measure


def measure(*args, **environment):
    return run_measure("noise", *args, **environment)


def arguments(opamp=0.0, cs=1e-12, cf=0.25e-12, cp=0.15e-12, cls=2e-12, ls_gain=0.0, temp=125.0):
    return ["--opamp", opamp, "--gain", 4, "--cs", cs, "--cf", cf, "--cp", cp, "--cls", cls,
            "--ls-gain", ls_gain, "--temp", temp]


def test_kt_over_c_of_1_pf_at_300_k():
    done, figures = measure(*arguments(cs=2e-12, cf=0, cp=0, temp=26.85))
    assert done.returncode == 0, done.stderr
    assert figures["ktc_uvrms"] == pytest.approx(64.36, abs=0.01)
    assert figures["input_uvrms"] == pytest.approx(64.36, abs=0.01)
    assert "estimate from .noise plus kT/C" in done.stdout


def test_sampled_noise_of_the_gain_4_network_at_125_c():
    _, figures = measure(*arguments())
    assert figures["ktc_uvrms"] == pytest.approx(124.06, abs=0.01)


def test_parts_add_in_power():
    _, figures = measure(*arguments(opamp=CASES / "noise_log.txt:onoise_total", ls_gain=0.5))
    level_shift = 64.36 * (398.15 / 300) ** 0.5 * 0.5 / 4
    assert figures["opamp_uvrms"] == pytest.approx(100.0, rel=1e-6)
    assert figures["ls_uvrms"] == pytest.approx(level_shift, rel=1e-3)
    assert figures["input_uvrms"] == pytest.approx((124.063**2 + 100**2 + level_shift**2) ** 0.5, rel=1e-4)


def test_temperature_from_the_corner():
    args = arguments()[:-2]
    _, figures = measure(*args, SIGNOFF_TEMP="125")
    assert figures["ktc_uvrms"] == pytest.approx(124.06, abs=0.01)


@pytest.mark.parametrize("change", [
    {"opamp": "nan"}, {"opamp": "abc"}, {"opamp": CASES / "missing.txt:onoise_total"},
    {"opamp": CASES / "noise_log.txt:inoise_total"}, {"cs": 0}, {"gain": -4}, {"temp": None},
])
def test_bad_input_fails(change, tmp_path):
    args = arguments(**{key: value for key, value in change.items() if key != "gain" and value is not None})
    if change.get("gain"):
        args[3] = change["gain"]
    if "temp" in change:
        args = args[:-2]
    done, figures = measure(*args)
    assert done.returncode != 0 and not figures and "=" not in done.stdout
    assert len(done.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("text", ["", "onoise_total = abc\n", "onoise_total = nan\n", "onoise_total =\n"])
def test_garbled_log_fails(text, tmp_path):
    log = tmp_path / "run.log"
    log.write_text(text)
    done, figures = measure(*arguments(opamp=f"{log}:onoise_total"))
    assert done.returncode != 0 and not figures and "=" not in done.stdout
