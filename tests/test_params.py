import pathlib

import pytest

from ikatrim import params

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"
IDEAL = ROOT / "model" / "ideal.params"


def test_ideal_set_reads():
    values = params.read(IDEAL)
    assert values["c1p"] == pytest.approx(250e-15)
    assert values["subadc_high"] == pytest.approx(0.125)
    vod, vid = params.transfer(values)
    assert len(vod) == 5
    assert vid[4] / vod[4] == pytest.approx(1e-6)
    assert params.delta(values) == 0


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing", "c2n is missing"),
        ("repeated", "sar_cp_3 is given twice"),
        ("unknown", "unknown parameter cpx"),
        ("unparsable", "mdac_offset_b has no number"),
        ("gap", "ota_vod_5 is given but ota_vod_4 is missing"),
    ],
)
def test_bad_files_are_refused(case, message):
    with pytest.raises(params.ParameterError, match=message):
        params.read(CASES / f"model_params_{case}.params")


def test_missing_file_is_refused():
    with pytest.raises(FileNotFoundError):
        params.read(CASES / "model_params_absent.params")


@pytest.mark.parametrize(
    "line, message",
    [
        ("c1p", "expected a name and one value"),
        ("c1p 1e-15 2e-15", "expected a name and one value"),
        ("c1p nan", "has no number"),
        ("c1p 1e", "has no number"),
        ("sar_cp_9 1e-15", "unknown parameter"),
        ("ota_vod_05 0.1", "unknown parameter"),
    ],
)
def test_garbled_lines_are_refused(line, message):
    text = IDEAL.read_text().replace("c1p 250e-15", line)
    with pytest.raises(params.ParameterError, match=message):
        params.parse(text)


def test_transfer_must_ascend():
    text = IDEAL.read_text().replace("ota_vod_3 0.3", "ota_vod_3 -0.1")
    with pytest.raises(params.ParameterError, match="ota_vod_3 is not above ota_vod_2"):
        params.parse(text)


def test_comments_and_blank_lines_are_allowed():
    text = "# head\n\n" + IDEAL.read_text().replace("c1p 250e-15", "  c1p   2.5e-13   # c1\n")
    assert params.parse(text)["c1p"] == pytest.approx(250e-15)


def test_written_file_reads_back(tmp_path):
    values = params.read(IDEAL)
    values["mdac_offset_a"] = -1.25e-3
    path = tmp_path / "round.params"
    params.write(path, values, ["round trip"])
    assert params.read(path) == values
    assert path.read_text().startswith("# round trip\n")


def test_delta_is_the_mean_of_both_sides():
    values = params.read(IDEAL)
    values["c1p"] = 250e-15 * 1.003
    values["c1n"] = 250e-15 * 0.999
    assert params.delta(values) == pytest.approx(0.001, abs=1e-12)


@pytest.mark.parametrize("target", [0.004, -0.004])
def test_forced_delta_scales_c1_only(target):
    values = params.read(IDEAL)
    values["c1p"] = 251e-15
    values["c2n"] = 249e-15
    forced = params.with_delta(values, target)
    assert params.delta(forced) == pytest.approx(target, abs=1e-12)
    assert forced["c2p"] == values["c2p"]
    assert forced["c2n"] == values["c2n"]
    assert forced["c1p"] / forced["c1n"] == pytest.approx(values["c1p"] / values["c1n"])
