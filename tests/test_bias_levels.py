import pytest

from measure_run import CASES, run_measure


def measure(*args):
    return run_measure("bias_levels", *args)


def test_largest_difference_of_a_run():
    done, found = measure(CASES / "bias_levels_tt.txt")
    assert done.returncode == 0, done.stderr
    assert found == pytest.approx({"worst_mv": 0.43}, rel=1e-6)
    assert "largest difference at vcmo" in done.stdout


def test_difference_of_either_sign(tmp_path):
    text = (CASES / "bias_levels_tt.txt").read_text().replace("vbst 1.32972 1.32972", "vbst 1.32672 1.32972")
    path = tmp_path / "levels.txt"
    path.write_text(text)
    done, found = measure(path)
    assert done.returncode == 0, done.stderr
    assert found["worst_mv"] == pytest.approx(3.0, rel=1e-6)
    assert "largest difference at vbst" in done.stdout


def failure(path):
    done, found = measure(path)
    assert done.returncode == 1 and not found
    assert len(done.stderr.strip().splitlines()) == 1
    return done.stderr


def test_garbled_case_fails():
    assert "line 4" in failure(CASES / "bias_levels_garbled.txt")


@pytest.mark.parametrize("old, new, message", [
    ("vcn 0.625499 0.625453", "vcn 0.625499 nan", "not finite"),
    ("vcn 0.625499 0.625453", "vcn 0.625499 0.62x", "not a pair of voltages"),
    ("vcn 0.625499 0.625453\n", "", "lacks vcn"),
    ("vcn 0.625499 0.625453", "vcn 0.625499 0.625453\nvcn 0.625499 0.625453", "vcn given twice"),
    ("vcn 0.625499 0.625453", "vcn 0.625499 0.625453\nvctl 0.5 0.5", "not known here: vctl"),
])
def test_bad_level_lines_fail(tmp_path, old, new, message):
    path = tmp_path / "levels.txt"
    path.write_text((CASES / "bias_levels_tt.txt").read_text().replace(old, new))
    assert message in failure(path)


def test_empty_and_missing_files_fail(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("# nothing\n")
    assert "holds no data" in failure(path)
    assert "cannot read" in failure(tmp_path / "none.txt")
