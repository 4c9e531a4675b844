import pytest

from measure_run import CASES, ROOT, run_measure

UNIT_RATIO = {4: 4 * 12.85 / 12.825, 2: 4 * 12.85 / (12.825 + 12.85), 1: 4 * 12.85 / (12.825 + 3 * 12.85)}


def measure(*args):
    return run_measure("sampler_ratio", *args)


def test_errors_against_the_schematic_unit_sizes():
    done, found = measure(CASES / "sampler_ratio.txt")
    assert done.returncode == 0, done.stderr
    assert found == pytest.approx({"error_g4_pct": 100 * (4.007847422627 / UNIT_RATIO[4] - 1),
                                   "error_g2_pct": 100 * (2.001928497638 / UNIT_RATIO[2] - 1),
                                   "error_g1_pct": 100 * (1.000552909965 / UNIT_RATIO[1] - 1)}, rel=1e-6)


def test_the_worse_side_is_reported_with_its_sign():
    done, found = measure(CASES / "sampler_ratio_sides.txt")
    assert done.returncode == 0, done.stderr
    assert found == pytest.approx({f"error_g{gain}_pct": -0.04 for gain in (4, 2, 1)}, rel=1e-6)
    assert "gain 4, p side" in done.stdout and "+0.0300%" in done.stdout


def failure(*args):
    done, found = measure(*args)
    assert done.returncode == 1 and not found
    assert len(done.stderr.strip().splitlines()) == 1
    return done.stderr


def test_garbled_output_fails():
    assert "fields where 7 are expected" in failure(CASES / "sampler_ratio_garbled.txt")


def test_missing_column_fails(tmp_path):
    lines = (CASES / "sampler_ratio.txt").read_text().splitlines()
    case = tmp_path / "short.txt"
    case.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines[1:]) + "\n")
    assert "no column g1_n" in failure(case)


def test_a_second_row_fails(tmp_path):
    text = (CASES / "sampler_ratio.txt").read_text()
    case = tmp_path / "two.txt"
    case.write_text(text + text.splitlines()[-1] + "\n")
    assert "2 rows" in failure(case)


def test_a_ratio_that_is_no_ratio_fails(tmp_path):
    lines = (CASES / "sampler_ratio.txt").read_text().splitlines()
    values = lines[-1].split()
    values[3] = "-2.0"
    case = tmp_path / "inverted.txt"
    case.write_text("\n".join(lines[:-1] + [" ".join(values)]) + "\n")
    assert "g2_p" in failure(case)


def test_schematic_without_a_unit_fails(tmp_path):
    text = (ROOT / "circuit" / "sampler.sp").read_text()
    schematic = tmp_path / "sampler.sp"
    schematic.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XCFN4")) + "\n")
    assert "XCFN4" in failure(CASES / "sampler_ratio.txt", "--schematic", schematic)
