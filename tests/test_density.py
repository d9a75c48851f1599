import pathlib
import tomllib

import numpy as np
import pytest

from converter import sine
from ikatrim import density
from ikatrim.spectrum import RecordError

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    with open(CASES / name, "rb") as handle:
        return tomllib.load(handle)


def quantize(parameters, widths=None):
    """DOUT of a sine in 10-bit LSB through a quantizer with the given code widths."""
    code_widths = np.ones(density.CODES)
    for code, width in (widths or {}).items():
        code_widths[int(code)] = width
    transitions = np.concatenate(([0.0], np.cumsum(code_widths)))
    x = sine(
        parameters["samples"],
        parameters["amplitude"],
        parameters["cycles_per_sample"],
        0.25,
        512 + parameters["offset"],
    )
    codes = np.clip(np.searchsorted(transitions, x, side="right") - 1, 0, density.CODES - 1)
    return 4 * codes + 2


def test_ideal_quantizer():
    parameters = case("density_ideal.toml")
    result = density.code_density(quantize(parameters))
    worst, _ = result.worst_dnl
    assert worst < parameters["dnl_limit"]
    assert result.worst_inl[0] < parameters["dnl_limit"]
    assert result.offset == pytest.approx(512 + parameters["offset"], abs=0.05)
    assert result.amplitude == pytest.approx(parameters["amplitude"], abs=0.05)


def test_judged_codes_leave_out_the_ends():
    parameters = case("density_ideal.toml")
    result = density.code_density(quantize(parameters))
    reached_low = int(np.floor(512 + parameters["offset"] - parameters["amplitude"]))
    reached_high = int(np.floor(512 + parameters["offset"] + parameters["amplitude"]))
    assert result.codes[0] == reached_low + density.EDGE_CODES
    assert result.codes[-1] == reached_high - density.EDGE_CODES

    # an input past full scale leaves the over-range codes out
    wide = dict(parameters, amplitude=490.0)
    result = density.code_density(quantize(wide))
    assert (result.codes[0], result.codes[-1]) == density.FULL_SCALE_CODES


@pytest.mark.parametrize(
    "entry", case("density_codes.toml")["case"], ids=["wide", "narrow-high", "narrow-low"]
)
def test_code_widths(entry):
    parameters = case("density_codes.toml")
    result = density.code_density(quantize(parameters, entry["widths"]))
    tolerance = parameters["tolerance"]
    for code, width in entry["widths"].items():
        index = int(code) - result.codes[0]
        assert result.dnl[index] == pytest.approx(width - 1, abs=tolerance)
    worst, where = result.worst_dnl
    assert where == entry["worst_code"]
    assert worst == pytest.approx(entry["worst_dnl"], abs=tolerance)

    others = np.delete(result.dnl, [int(code) - result.codes[0] for code in entry["widths"]])
    assert np.abs(others).max() < 0.1


def test_wide_code_steps_the_inl():
    parameters = case("density_codes.toml")
    result = density.code_density(quantize(parameters, {"300": 1.5}))
    below, above = 299 - result.codes[0], 301 - result.codes[0]
    assert result.inl[above] - result.inl[below] == pytest.approx(0.5, abs=0.05)


def test_missing_code():
    parameters = case("density_codes.toml")
    result = density.code_density(quantize(parameters, {"400": 0.0}))
    assert result.worst_dnl == (pytest.approx(1.0, abs=0.01), 400)


def test_garbled_record_fails():
    with pytest.raises(RecordError):
        density.read_record(CASES / "density_garbled.txt")


def test_missing_record_fails(tmp_path):
    assert density.main([str(tmp_path / "absent.txt")]) == 1


def test_short_record_fails():
    parameters = dict(case("density_ideal.toml"), samples=2 ** 14)
    with pytest.raises(density.DensityError):
        density.code_density(quantize(parameters))


@pytest.mark.parametrize(
    "dout",
    [
        np.array([]),
        np.full(2 ** 20, 2048),
        np.array([2048, 4096] * 2 ** 19),
        np.array([2048.5] * 2 ** 20),
    ],
    ids=["empty", "one-code", "out-of-range", "fraction"],
)
def test_unusable_record_fails(dout):
    with pytest.raises(RecordError):
        density.code_density(dout)
