import math
import pathlib
import tomllib

import numpy as np
import pytest

from converter import Converter, sine
from ikatrim import spectrum, trim

CASES = pathlib.Path(__file__).parent / "cases"
SAMPLES = 2 ** 14


def case(name):
    with open(CASES / name, "rb") as handle:
        return tomllib.load(handle)


def test_main_lobe_from_the_window():
    # first null of a Kaiser window at sqrt(1 + (beta / pi)^2) bins
    assert spectrum.main_lobe_bins(SAMPLES, 20.0) == math.ceil(math.sqrt(1 + (20 / math.pi) ** 2))
    assert spectrum.main_lobe_bins(SAMPLES, 6.0) == 3


@pytest.mark.parametrize(
    "entry", case("spectrum_known.toml")["case"], ids=["noise", "harmonic", "small"]
)
def test_known_sndr(entry):
    parameters = case("spectrum_known.toml")
    frequency = parameters["cycles_per_sample"]
    rng = np.random.default_rng(entry["seed"])
    amplitude = entry["amplitude"]
    harmonic = amplitude * 10 ** (entry["harmonic3_dbc"] / 20)
    signal = (
        2048
        + sine(SAMPLES, amplitude, frequency, 0.4)
        + sine(SAMPLES, harmonic, 3 * frequency, 1.1)
        + rng.normal(0.0, entry["noise_rms"], SAMPLES)
    )
    codes = np.floor(signal + 0.5).astype(np.int64)

    expected = 10 * math.log10(
        (amplitude ** 2 / 2) / (entry["noise_rms"] ** 2 + 1 / 12 + harmonic ** 2 / 2)
    )
    result = spectrum.sndr(codes)
    assert result.sndr_db == pytest.approx(expected, abs=parameters["tolerance_db"])
    assert result.signal_bin == round(frequency * SAMPLES)


def test_signal_power_and_full_scale():
    codes = np.floor(2048 + sine(SAMPLES, 2047.0, 0.0995, 0.2) + 0.5)
    result = spectrum.sndr(codes)
    low, high = result.signal_bin - result.lobe_bins, result.signal_bin + result.lobe_bins
    assert result.power[low:high + 1].sum() == pytest.approx(2047.0 ** 2 / 2, rel=1e-3)
    full_scale = np.sum(10 ** (result.dbfs()[low:high + 1] / 10))
    assert full_scale == pytest.approx((2047 / 2048) ** 2, rel=1e-3)
    assert result.frequency[result.signal_bin] == pytest.approx(0.0995, abs=1 / SAMPLES)


@pytest.mark.parametrize("order", [1, -1], ids=["large-low", "large-high"])
def test_largest_tone_is_the_signal(order):
    parameters = case("spectrum_two_tones.toml")
    frequencies = [parameters["low_cycles_per_sample"], parameters["high_cycles_per_sample"]]
    frequencies = frequencies[::order]
    codes = np.floor(
        2048
        + sine(SAMPLES, parameters["large"], frequencies[0], 0.1)
        + sine(SAMPLES, parameters["small"], frequencies[1], 0.7)
        + 0.5
    )
    result = spectrum.sndr(codes)
    assert result.signal_bin == round(frequencies[0] * SAMPLES)
    expected = 20 * math.log10(parameters["large"] / parameters["small"])
    assert result.sndr_db == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("mode", [0, 1], ids=["mode-a", "mode-b"])
@pytest.mark.parametrize("sign", [1, -1], ids=["plus", "minus"])
def test_fraction_bits_beat_ten_bit_rounding(mode, sign):
    parameters = case("spectrum_correction.toml")
    delta = sign * parameters["delta_pct"] / 100
    adc = Converter(delta=delta)
    vin = sine(
        SAMPLES, parameters["amplitude_v"], parameters["cycles_per_sample"], parameters["phase"]
    )
    word = trim.delta_word(delta)

    twelve = spectrum.sndr(adc.convert(vin, mode, word)).sndr_db
    ten = spectrum.sndr(4 * adc.convert(vin, mode, word, fraction_bits=0)).sndr_db
    untrimmed = spectrum.sndr(adc.convert(vin, mode, 0)).sndr_db
    assert twelve >= ten + parameters["margin_db"]
    assert twelve > untrimmed + 1.0


def test_garbled_record_fails():
    with pytest.raises(spectrum.RecordError):
        spectrum.read_record(CASES / "spectrum_garbled.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(spectrum.RecordError):
        spectrum.read_record(tmp_path / "absent.txt")
    assert spectrum.main([str(tmp_path / "absent.txt")]) == 1


def test_record_file_round_trip(tmp_path, capsys):
    codes = np.floor(2048 + sine(SAMPLES, 1900.0, 0.0995, 0.2) + 0.5).astype(int)
    path = tmp_path / "record.txt"
    path.write_text("# DOUT\n" + "\n".join(map(str, codes)) + "\n")
    assert np.array_equal(spectrum.read_record(path), codes)
    assert spectrum.main([str(path)]) == 0
    assert "sndr_db = " in capsys.readouterr().out


@pytest.mark.parametrize(
    "codes",
    [
        np.full(SAMPLES - 1, 2048),
        np.full(2 * SAMPLES, 2048),
        np.array([]),
        np.array([2048] * (SAMPLES - 1) + [4096]),
        np.array([2048] * (SAMPLES - 1) + [-1]),
        np.array([2048.0] * (SAMPLES - 1) + [np.nan]),
        np.array([2048.0] * (SAMPLES - 1) + [2048.5]),
        np.array(["2048"] * SAMPLES),
        np.full(SAMPLES, 2048),
    ],
    ids=["short", "long", "empty", "high", "negative", "nan", "fraction", "text", "constant"],
)
def test_unusable_record_fails(codes):
    with pytest.raises(spectrum.RecordError):
        spectrum.sndr(codes)
