import pathlib

import pytest

from ikatrim import characterise, params

CASES = pathlib.Path(__file__).parent / "cases"
HEADER = "* corner\n.temp -40\n"


def test_figures_from_a_log():
    figures = characterise.parse_figures((CASES / "model_char_log.txt").read_text())
    assert figures["rsample1"] == pytest.approx(0.4996213)
    assert figures["tcross1"] == pytest.approx(1.23456e-05)
    assert figures["c1p_ff"] == pytest.approx(254.596)
    assert figures["balance_mv"] == pytest.approx(-0.12345678901)
    assert figures["vn_mv"] == pytest.approx(0.15024229458)
    assert figures["leading_space"] == pytest.approx(-3e-3)
    assert "note" not in figures


def test_temperature_in_kelvin():
    assert characterise.temperature_k(HEADER) == pytest.approx(233.15)
    with pytest.raises(characterise.CharacterisationError, match="no .temp"):
        characterise.temperature_k("* corner\n.param vdd=1.2\n")


def test_deck_body_drops_title_and_cell_includes():
    body = characterise.deck_body(characterise.ROOT / "benches" / "caps.sp")
    assert "mdac c1 and c2" not in body
    assert ".include" not in body
    assert "vprobep xmdac.sp vcmi 0" in body
    assert body.rstrip().endswith(".end")


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_settle_fraction_takes_the_larger_remainder_with_its_sign(order):
    steps = {1: (0.499, 0.5), 2: (-0.4999, -0.5)}
    figures = {}
    for k, source in zip((1, 2), order):
        figures[f"rsample{k}"], figures[f"rfinal{k}"] = steps[source]
    assert characterise.settle_fraction(figures) == pytest.approx(0.002)


def test_settle_fraction_of_an_overshoot_is_negative():
    figures = {"rsample1": 0.501, "rfinal1": 0.5, "rsample2": -0.5001, "rfinal2": -0.5}
    assert characterise.settle_fraction(figures) == pytest.approx(-0.002)


def test_settle_fraction_needs_a_full_scale_step():
    figures = {"rsample1": 0.001, "rfinal1": 0.002, "rsample2": -0.4999, "rfinal2": -0.5}
    with pytest.raises(characterise.CharacterisationError, match="not a full-scale residue"):
        characterise.settle_fraction(figures)


def known_results():
    transfer = {}
    for k in range(characterise.TRANSFER_POINTS):
        transfer[f"transfer_vod{k}"] = 0.1 * k - 0.5
        transfer[f"transfer_vid_uv{k}"] = 70.0 * (k - 5) + 3.0
    sar = {}
    for bit in range(params.SAR_BITS):
        sar[f"sar_cp_{bit}"] = 2e-15 * (2 ** (bit - 1) if bit else 1)
        sar[f"sar_cn_{bit}"] = 2e-15 * 2 ** (bit - 1) if bit else 1e-20
    sar.update(
        sar_ctop_p=50e-15, sar_ctop_n=51e-15, sar_chold_p=32e-15, sar_chold_n=33e-15,
        dummy_n_f=2e-15,
    )
    return {
        "caps": {"c1p_ff": 251.0, "c2p_ff": 250.0, "c1n_ff": 249.0, "c2n_ff": 250.5},
        "summing_node": {"cpp_f": 60e-15, "cpn_f": 61e-15},
        "ota_gain": transfer,
        "settling": {"rsample1": 0.49999, "rfinal1": 0.5, "rsample2": -0.5, "rfinal2": -0.5},
        "mdac_offset": {"offset_a_mv": 1.5, "offset_b_mv": -0.25},
        "sarcomp_offset": {"trip_mv": -2.0},
        "subadc_thresholds": {"threshold_high_mv": 124.0, "threshold_low_mv": -126.5},
        "sardac_caps": sar,
        "ota_noise": {"residue_noise_v": 3.2e-4},
        "comp_noise": {"vn_mv": 0.2},
        "tracking": {"track_tau": 1.2e-9},
        "sampling": {"sampling_slope": -2.5e-4},
    }


def test_parameters_in_si_units():
    values = characterise.parameters(known_results(), 233.15)
    params.check(values)
    assert values["temp_k"] == pytest.approx(233.15)
    assert values["c1p"] == pytest.approx(251e-15)
    assert values["c2n"] == pytest.approx(250.5e-15)
    assert values["cpn"] == pytest.approx(61e-15)
    assert values["ota_vod_0"] == pytest.approx(-0.5)
    assert values["ota_vid_0"] == pytest.approx(-347e-6)
    assert values["settle_fraction"] == pytest.approx(2e-5)
    assert values["mdac_offset_a"] == pytest.approx(3e-3)
    assert values["mdac_offset_b"] == pytest.approx(-0.5e-3)
    assert values["sar_offset"] == pytest.approx(-2e-3)
    assert values["subadc_high"] == pytest.approx(0.124)
    assert values["subadc_low"] == pytest.approx(-0.1265)
    assert values["sar_cp_8"] == pytest.approx(256e-15)
    assert values["sar_cn_0"] == 0.0
    assert values["sar_dummy_n"] == pytest.approx(2e-15)
    assert values["sar_chold_n"] == pytest.approx(33e-15)
    assert values["ota_noise"] == pytest.approx(3.2e-4)
    assert values["comp_noise"] == pytest.approx(2e-4)
    assert values["track_tau"] == pytest.approx(1.2e-9)
    assert values["sampling_slope"] == pytest.approx(-2.5e-4)


def test_skipped_steps_leave_zero():
    results = known_results()
    del results["settling"]
    del results["tracking"]
    del results["sampling"]
    values = characterise.parameters(results, 300.0)
    assert values["settle_fraction"] == 0.0
    assert values["track_tau"] == 0.0
    assert values["sampling_slope"] == 0.0


def test_transfer_must_ascend():
    results = known_results()
    results["ota_gain"]["transfer_vod3"] = -0.45
    with pytest.raises(characterise.CharacterisationError, match="output 3 is not above output 2"):
        characterise.parameters(results, 300.0)


def case_step(deck, figures):
    return characterise.Step("case", str(CASES / deck), figures, ())


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* no cells\n")
    return path


def test_a_deck_with_a_known_answer(tmp_path, netlist):
    environment = characterise.spice_environment(tmp_path)
    step = case_step("model_char_good.sp", ("divided_v", "gain_db"))
    figures = characterise.run_step(step, HEADER, netlist, tmp_path, environment)
    assert figures["divided_v"] == pytest.approx(0.75)
    assert figures["gain_db"] == pytest.approx(-2.4988, abs=1e-3)


def test_a_deck_that_stops_fails(tmp_path, netlist):
    environment = characterise.spice_environment(tmp_path)
    step = case_step("model_char_fails.sp", ("divided_v",))
    with pytest.raises(characterise.CharacterisationError, match="exited with 1"):
        characterise.run_step(step, HEADER, netlist, tmp_path, environment)


def test_a_deck_without_its_figure_fails(tmp_path, netlist):
    environment = characterise.spice_environment(tmp_path)
    step = case_step("model_char_silent.sp", ("divided_v",))
    with pytest.raises(characterise.CharacterisationError, match="no divided_v"):
        characterise.run_step(step, HEADER, netlist, tmp_path, environment)


def test_only_settling_and_tracking_can_be_skipped(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    with pytest.raises(characterise.CharacterisationError, match="caps cannot be skipped"):
        characterise.characterise(header, netlist, tmp_path / "out", skip=("caps",))


def test_a_netlist_without_the_cells_fails(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    with pytest.raises(characterise.CharacterisationError, match="caps: the netlist has no bias"):
        characterise.characterise(header, netlist, tmp_path / "out")


def test_missing_header_fails(tmp_path, netlist):
    with pytest.raises(FileNotFoundError):
        characterise.characterise(tmp_path / "absent.spice", netlist, tmp_path / "out")


def test_the_nominal_header_of_a_sample_is_the_corner_s():
    sample = characterise.nominal_header((CASES / "header_sample.spice").read_text())
    nominal = characterise.nominal_header((CASES / "header_nominal.spice").read_text())
    assert "_mismatch" not in sample and "seed" not in sample
    assert "mos_tt\n" in sample and "res_typ\n" in sample
    assert sample.splitlines()[1:] == nominal.splitlines()[1:]


@pytest.fixture
def cache(tmp_path, monkeypatch):
    folder = tmp_path / "cache"
    monkeypatch.setattr(characterise, "CACHE", folder)
    return folder


def test_a_step_runs_once_for_two_benches(tmp_path, netlist, cache):
    environment = characterise.spice_environment(tmp_path)
    step = case_step("model_char_good.sp", ("divided_v", "gain_db"))
    first, source = characterise.cached_step(step, HEADER, netlist, tmp_path / "a", environment)
    assert source == str(tmp_path / "a" / "case")
    assert first["divided_v"] == pytest.approx(0.75)

    # another bench's title lines differ, and it reads the first run
    (tmp_path / "b").mkdir()
    other = tmp_path / "b" / "cells.spice"
    other.write_text("* the cells of another bench\n")
    again, source = characterise.cached_step(step, "* b\n" + HEADER, other, tmp_path / "b", environment)
    assert source == str(tmp_path / "a" / "case")
    assert again["divided_v"] == pytest.approx(0.75)
    assert again["gain_db"] == pytest.approx(first["gain_db"])
    assert not (tmp_path / "b" / "case").exists()


def test_another_corner_or_netlist_runs_again(tmp_path, netlist, cache):
    environment = characterise.spice_environment(tmp_path)
    step = case_step("model_char_good.sp", ("divided_v",))
    characterise.cached_step(step, HEADER, netlist, tmp_path / "a", environment)
    _, source = characterise.cached_step(step, "* corner\n.temp 85\n", netlist, tmp_path / "b", environment)
    assert source == str(tmp_path / "b" / "case")
    netlist.write_text("* no cells\nr9 x 0 1k\n")
    _, source = characterise.cached_step(step, HEADER, netlist, tmp_path / "c", environment)
    assert source == str(tmp_path / "c" / "case")


def test_a_step_held_by_another_run_is_left_for_later(tmp_path, netlist, cache):
    import fcntl

    environment = characterise.spice_environment(tmp_path)
    step = case_step("model_char_good.sp", ("divided_v",))
    key = characterise.step_key(step, HEADER, netlist.read_text())
    cache.mkdir()
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        assert characterise.cached_step(step, HEADER, netlist, tmp_path, environment, wait=False) is None
    assert characterise.cached_step(step, HEADER, netlist, tmp_path, environment, wait=False) is not None


def test_a_garbled_cached_run_fails(tmp_path, netlist, cache):
    environment = characterise.spice_environment(tmp_path)
    step = case_step("model_char_good.sp", ("divided_v",))
    key = characterise.step_key(step, HEADER, netlist.read_text())
    cache.mkdir()
    (cache / f"{key}.figures").write_text("* run in elsewhere\ndivided_v = seven\n")
    with pytest.raises(characterise.CharacterisationError, match="lacks divided_v"):
        characterise.cached_step(step, HEADER, netlist, tmp_path, environment)


def test_a_failed_run_leaves_nothing_in_the_cache(tmp_path, netlist, cache):
    environment = characterise.spice_environment(tmp_path)
    step = case_step("model_char_fails.sp", ("divided_v",))
    for _ in range(2):
        with pytest.raises(characterise.CharacterisationError, match="exited with 1"):
            characterise.cached_step(step, HEADER, netlist, tmp_path, environment)
    assert not list(cache.glob("*.figures"))
