import pytest

from measure_run import CASES, run_measure

REFERENCE = CASES / "plate_coupling_unit.spice"


def measure(*args):
    return run_measure("plate_coupling", *args)


def test_coupling_beyond_the_unit_of_its_own():
    done, found = measure(CASES / "plate_coupling_sampler.spice", "--reference", REFERENCE)
    assert done.returncode == 0, done.stderr
    assert found == pytest.approx({"worst_ff": 0.1168, "vgp_outp_ff": 0.0168, "vgn_outn_ff": 0.1168}, rel=1e-6)
    assert "VGP to OUTP 1.0044 fF, of which 0.9876 fF" in done.stdout


def failure(*args):
    done, found = measure(*args)
    assert done.returncode == 1 and not found
    assert len(done.stderr.strip().splitlines()) == 1
    return done.stderr


def test_missing_pair_fails():
    assert "no coupling between VGP and INP" in failure(CASES / "plate_coupling_sampler.spice", "--reference",
                                                        REFERENCE, "--pairs", "VGP:INP")


def test_reference_without_its_plates_fails():
    assert "no coupling between TOP and BOTTOM" in failure(CASES / "plate_coupling_sampler.spice", "--reference",
                                                           CASES / "plate_coupling_sampler.spice")


def test_garbled_capacitor_fails(tmp_path):
    case = tmp_path / "garbled.spice"
    case.write_text((CASES / "plate_coupling_sampler.spice").read_text().replace("0.4f", "0.4fF"))
    assert "not a wiring capacitor" in failure(case, "--reference", REFERENCE)


def test_netlist_without_wiring_fails(tmp_path):
    case = tmp_path / "bare.spice"
    case.write_text("".join(line + "\n" for line in (CASES / "plate_coupling_sampler.spice").read_text().splitlines()
                            if not line.startswith("Cw")))
    assert "no Cw lines" in failure(case, "--reference", REFERENCE)
