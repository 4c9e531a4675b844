import pytest

from measure_run import CASES, run_measure


def measure(*args):
    return run_measure("symmetry", *args)


def test_symmetric_case_passes():
    done, found = measure(CASES / "symmetry_even.spice", "--unpaired", "VBP,VBN")
    assert done.returncode == 0, done.stderr
    assert set(found) == {"worst_ratio", "worst_p_ff", "worst_n_ff"}
    assert found["worst_ratio"] == pytest.approx(0.2, rel=1e-6)
    assert (found["worst_p_ff"], found["worst_n_ff"]) == pytest.approx((40.5, 40.7), rel=1e-6)
    assert "worst pair OUTP and OUTN of 2 pairs" in done.stdout


@pytest.mark.parametrize("case, p_ff, n_ff", [("symmetry_p_larger", 150, 147), ("symmetry_n_larger", 147, 150)])
def test_asymmetric_case_in_both_orders(case, p_ff, n_ff):
    done, found = measure(CASES / f"{case}.spice")
    assert done.returncode == 0, done.stderr
    assert found["worst_ratio"] == pytest.approx(2.0, rel=1e-6)
    assert (found["worst_p_ff"], found["worst_n_ff"]) == pytest.approx((p_ff, n_ff), rel=1e-6)
    assert "worst pair xamp_foldp and xamp_foldn" in done.stdout


def test_bias_lines_pair_unless_named():
    done, found = measure(CASES / "symmetry_even.spice")
    assert done.returncode == 0, done.stderr
    assert found["worst_ratio"] == pytest.approx(4.0, rel=1e-6)


def failure(path, *args):
    done, found = measure(path, *args)
    assert done.returncode == 1 and not found
    assert len(done.stderr.strip().splitlines()) == 1
    return done.stderr


def test_garbled_case_fails():
    assert "line 4" in failure(CASES / "symmetry_garbled.spice")


@pytest.mark.parametrize("line", ["Cw1 xamp_xn VSS abc", "Cw1 xamp_xn VSS -1e-15", "Cw1 xamp_xn VSS 1e-15 2",
                                  "Cw1 xamp_xn xamp_xn 1e-15"])
def test_bad_wiring_line_fails(tmp_path, line):
    text = (CASES / "symmetry_garbled.spice").read_text().replace("Cw1 xamp_xn VSS\n", line + "\n")
    path = tmp_path / "case.spice"
    path.write_text(text)
    assert "not a wiring capacitor" in failure(path)


def test_missing_file_fails(tmp_path):
    assert "cannot read" in failure(tmp_path / "none.spice")


def test_no_wiring_lines_fails(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(".subckt core A B\nX0 A B A A sg13_lv_nmos w=1u l=0.13u\n.ends core\n")
    assert "no Cw lines" in failure(path)


def test_pair_with_one_side_missing_fails(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text((CASES / "symmetry_p_larger.spice").read_text().replace("xamp_foldn", "xamp_fold"))
    assert "one side missing: xamp_foldp" in failure(path)


def test_listed_pairs_replace_the_p_and_n_rule():
    done, found = measure(CASES / "symmetry_even.spice", "--pairs", "vbp:VBN")
    assert done.returncode == 0, done.stderr
    assert found["worst_ratio"] == pytest.approx(4.0, rel=1e-6)
    assert (found["worst_p_ff"], found["worst_n_ff"]) == pytest.approx((5, 9), rel=1e-6)
    assert "worst pair VBP and VBN of 1 pairs" in done.stdout


@pytest.mark.parametrize("pairs, message", [("VBP:VBX", "no wiring on the listed nets: VBX"),
                                            ("VBP-VBN", "is not NET:MATE"), ("VBP:", "is not NET:MATE")])
def test_bad_listed_pair_fails(pairs, message):
    assert message in failure(CASES / "symmetry_even.spice", "--pairs", pairs)
