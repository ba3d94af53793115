import pytest

from pyrite_sizer import bench, ngspice

SINGULAR = "Warning: singular matrix:  check node xdut.xb_pa5__a_10430_n8978t12"


def test_a_singular_matrix_fails_a_run_by_default():
    line, passed = ngspice.problem(f"Note: Starting dynamic gmin stepping\n{SINGULAR}\n")
    assert line == SINGULAR and passed == []


def test_a_run_on_klu_passes_its_singular_matrix_warnings():
    output = f"{SINGULAR}\n\nNote: Dynamic gmin stepping completed\n{SINGULAR.replace('t12', 't16')}\n"
    line, passed = ngspice.problem(output, ngspice.KLU_SINGULAR)
    assert line is None
    assert passed == [SINGULAR, SINGULAR.replace("t12", "t16")]


@pytest.mark.parametrize("other", ["doAnalyses: TRAN:  Timestep too small; time = 1e-09",
                                   "Error: no such vector port", "simulation(s) aborted",
                                   SINGULAR + " and more"])
def test_a_run_on_klu_still_fails_on_other_errors(other):
    line, _ = ngspice.problem(f"{SINGULAR}\n{other}\n", ngspice.KLU_SINGULAR)
    assert line == other


def test_only_a_deck_on_klu_passes_the_warnings(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt uwb_tx a b\n.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt uwb_tx a b\nRw0 a b 2.5\nCw0 a b 1f\n.ends\n")
    assert bench.klu_warnings(bench.tx_deck("h", schematic, 1.2, "t", "v(OUTP)", "*")) is None
    assert bench.klu_warnings(bench.tx_deck("h", extracted, 1.2, "t", "v(OUTP)", "*")) is ngspice.KLU_SINGULAR


def test_the_passed_warnings_are_kept_beside_the_run(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "No. of Data Rows : 10\n"
        stderr = SINGULAR + "\n"

    monkeypatch.setattr(ngspice.subprocess, "run", lambda *args, **kwargs: Done())
    ngspice.run("* deck\n.end\n", tmp_path, "deck.sp", tolerate=ngspice.KLU_SINGULAR)
    assert (tmp_path / "deck.warnings").read_text() == SINGULAR + "\n"
    with pytest.raises(ngspice.SimulationError, match="singular matrix"):
        ngspice.run("* deck\n.end\n", tmp_path, "deck.sp")
