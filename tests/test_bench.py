import pathlib

import pytest

from ikatrim import bench

CASES = pathlib.Path(__file__).parent / "cases"


def transistor_residues(values):
    return {f"residue{k}": value for k, value in enumerate(values)}


def model_residues(values):
    return {(k // 2, bool(k % 2)): value for k, value in enumerate(values)}


def test_agreement_known_difference():
    base = [0.1 * k for k in range(16)]
    shifted = list(base)
    shifted[5] += 0.3e-3
    worst = bench.residue_differences(transistor_residues(base), model_residues(shifted))
    assert worst == pytest.approx(0.3e-3, abs=1e-12)


def test_agreement_worst_in_both_orders():
    base = [0.0] * 16
    model = list(base)
    model[2] = -0.4e-3
    model[13] = 0.1e-3
    assert bench.residue_differences(transistor_residues(base), model_residues(model)) == \
        pytest.approx(0.4e-3)
    model[2], model[13] = 0.1e-3, -0.4e-3
    assert bench.residue_differences(transistor_residues(base), model_residues(model)) == \
        pytest.approx(0.4e-3)


def test_agreement_pairs_input_and_mode():
    # conversion 3 of the deck is input 1 in mode B; a swapped pairing would see 1 mV
    transistor = [0.0] * 16
    transistor[3] = 1e-3
    model = {(k // 2, bool(k % 2)): 0.0 for k in range(16)}
    model[(1, True)] = 1e-3
    assert bench.residue_differences(transistor_residues(transistor), model) == 0


def test_agreement_missing_residue_fails():
    transistor = transistor_residues([0.0] * 16)
    del transistor["residue7"]
    with pytest.raises(bench.BenchError):
        bench.residue_differences(transistor, model_residues([0.0] * 16))


def test_agreement_missing_model_conversion_fails():
    model = model_residues([0.0] * 16)
    del model[(4, False)]
    with pytest.raises(bench.BenchError):
        bench.residue_differences(transistor_residues([0.0] * 16), model)


def test_error_pct_is_absolute_in_percent():
    assert bench.error_pct(0.0041, 0.004) == pytest.approx(0.01)
    assert bench.error_pct(0.004, 0.0041) == pytest.approx(0.01)
    assert bench.error_pct(-0.0039, -0.004) == pytest.approx(0.01)


def test_environment_missing_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()


def test_mismatch_sample_from_the_header():
    assert bench.mismatch_sample(CASES / "header_sample.spice")
    assert not bench.mismatch_sample(CASES / "header_nominal.spice")


def test_mismatch_sample_missing_header_fails():
    with pytest.raises(OSError):
        bench.mismatch_sample(CASES / "header_absent.spice")
