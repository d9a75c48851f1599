import math
import pathlib
import subprocess

import numpy as np
import pytest

from ikatrim import model_run, params

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"
IDEAL = ROOT / "model" / "ideal.params"
VREF = 0.5

# inputs in all three sub-adc segments, away from code edges
INPUTS = [-0.4371, -0.2113, -0.0522, 0.0311, 0.1893, 0.3342, 0.4687]


@pytest.fixture(scope="session")
def binary():
    return model_run.build()


def variant(tmp_path, name, **changes):
    values = params.read(IDEAL)
    values.update(changes)
    path = tmp_path / f"{name}.params"
    params.write(path, values)
    return path


def ideal_residue(vin, d):
    return 2 * vin - d * VREF


def last_records(levels):
    return [level.records[-1] for level in levels]


@pytest.mark.parametrize("mode_b", [False, True])
def test_dc_codes_follow_the_transfer(binary, tmp_path, mode_b):
    levels = model_run.dc_records(IDEAL, tmp_path / "dc.txt", INPUTS, mode_b=mode_b)
    for vin, record in zip(INPUTS, last_records(levels)):
        expected_d = 1 if vin > VREF / 4 else -1 if vin < -VREF / 4 else 0
        assert record.d == expected_d
        assert abs(record.dout / 4 - (512 + 480 * vin / VREF)) <= 0.5
        assert record.test_out == int(mode_b)


def test_forced_delta_gives_the_mode_difference(binary, tmp_path):
    delta = 0.004
    path = tmp_path / "delta.params"
    params.write(path, params.with_delta(params.read(IDEAL), delta))
    mode_a = last_records(model_run.dc_records(path, tmp_path / "a.txt", INPUTS, mode_b=False))
    mode_b = last_records(model_run.dc_records(path, tmp_path / "b.txt", INPUTS, mode_b=True))
    for vin, a, b in zip(INPUTS, mode_a, mode_b):
        assert a.d == b.d
        step = vin - a.d * VREF
        assert a.residue - b.residue == pytest.approx(2 * delta * step, rel=0.02)
        assert a.residue - ideal_residue(vin, a.d) == pytest.approx(delta * step, rel=0.03)
        assert b.residue - ideal_residue(vin, b.d) == pytest.approx(-delta * step, rel=0.03)


@pytest.mark.parametrize("parasitic, loop_error", [(0.0, 0.002), (250e-15, 0.003)])
def test_finite_gain_in_closed_loop(binary, tmp_path, parasitic, loop_error):
    # gain 1000, so the error is 1 / (A beta) with beta = C2 / (C1 + C2 + Cp)
    changes = {f"ota_vid_{k}": (k - 2) * 0.3e-3 for k in range(5)}
    changes.update(cpp=parasitic, cpn=parasitic)
    path = variant(tmp_path, "gain", **changes)
    records = last_records(model_run.dc_records(path, tmp_path / "g.txt", INPUTS, mode_b=False))
    for vin, record in zip(INPUTS, records):
        expected = ideal_residue(vin, record.d) / (1 + loop_error)
        assert record.residue == pytest.approx(expected, rel=2e-4, abs=1e-7)


def test_offsets_belong_to_their_modes(binary, tmp_path):
    path = variant(tmp_path, "offset", mdac_offset_a=2e-3, mdac_offset_b=-3e-3)
    vin = [0.0311]
    a = last_records(model_run.dc_records(path, tmp_path / "a.txt", vin, mode_b=False))[0]
    b = last_records(model_run.dc_records(path, tmp_path / "b.txt", vin, mode_b=True))[0]
    assert a.residue - ideal_residue(vin[0], 0) == pytest.approx(2e-3, abs=2e-6)
    assert b.residue - ideal_residue(vin[0], 0) == pytest.approx(-3e-3, abs=2e-6)


def test_settling_remainder_is_a_fraction_of_the_step(binary, tmp_path):
    path = variant(tmp_path, "settle", settle_fraction=0.01)
    records = last_records(model_run.dc_records(path, tmp_path / "s.txt", INPUTS, mode_b=False))
    for vin, record in zip(INPUTS, records):
        assert record.residue == pytest.approx(0.99 * ideal_residue(vin, record.d), rel=1e-4)


@pytest.mark.parametrize("slope", [1e-3, -1e-3])
@pytest.mark.parametrize("mode_b", [False, True])
def test_sampling_charge_grows_with_the_input(binary, tmp_path, slope, mode_b):
    # equal capacitors and no parasitic give g = 2, so the residue moves by -2 slope VIN
    path = variant(tmp_path, "sampling", sampling_slope=slope)
    records = last_records(model_run.dc_records(path, tmp_path / "s.txt", INPUTS, mode_b=mode_b))
    for vin, record in zip(INPUTS, records):
        expected = ideal_residue(vin, record.d) - 2 * slope * vin
        assert record.residue == pytest.approx(expected, abs=2e-6)


@pytest.mark.parametrize("top, shift", [(0.0, -20.48), (512e-15, -40.96)])
def test_top_plate_attenuation_scales_the_comparator_offset(binary, tmp_path, top, shift):
    # 10 mV at the comparator moves S by 10 mV / (k VREF / 256), and k is 1 or 0.5 here
    vin = [0.0311]
    base = variant(tmp_path, "base", sar_ctop_p=top, sar_ctop_n=top)
    moved = variant(tmp_path, "moved", sar_ctop_p=top, sar_ctop_n=top, sar_offset=10e-3)
    before = last_records(model_run.dc_records(base, tmp_path / "0.txt", vin, mode_b=False))[0]
    after = last_records(model_run.dc_records(moved, tmp_path / "1.txt", vin, mode_b=False))[0]
    assert after.dout - before.dout == pytest.approx(shift, abs=4)


@pytest.mark.parametrize("extra, shift", [(20e-15, 19.2), (-2e-15, -2.0)])
def test_negative_dummy_moves_the_trip_point(binary, tmp_path, extra, shift):
    # Near VIN = 0 the residue is small and the final word leaves the banks' charge near zero,
    # so the dummy's step from the residue to VREFP lifts the negative top plate by
    # dC (VREFP - VCM) / (C_total + dC) with the ideal set's 512 fF a side: 9.40 mV for 20 fF
    # more, -0.98 mV for none at all. Against the comparator offset of the test above (10 mV
    # moves DOUT by -20.48) that is +19.2 and -2.0 in DOUT, taken as the mean over four inputs
    # at different code phases.
    vin = [-0.0031, -0.0012, 0.0009, 0.0027]
    base = variant(tmp_path, "base")
    moved = variant(tmp_path, "moved", sar_dummy_n=2e-15 + extra)
    before = last_records(model_run.dc_records(base, tmp_path / "0.txt", vin, mode_b=False))
    after = last_records(model_run.dc_records(moved, tmp_path / "1.txt", vin, mode_b=False))
    moves = [b.dout - a.dout for a, b in zip(before, after)]
    assert np.mean(moves) == pytest.approx(shift, abs=1.5)


def test_subadc_thresholds_set_d(binary, tmp_path):
    path = variant(tmp_path, "thresholds", subadc_high=0.2, subadc_low=-0.05)
    inputs = [0.15, 0.25, -0.03, -0.08]
    records = last_records(model_run.dc_records(path, tmp_path / "t.txt", inputs, mode_b=False))
    assert [r.d for r in records] == [0, 1, 0, -1]
    for vin, record in zip(inputs, records):
        assert abs(record.dout / 4 - (512 + 480 * vin / VREF)) <= 0.5


def residue_spread(path, tmp_path, seed):
    levels = model_run.dc_records(
        path, tmp_path / f"n{seed}.txt", [0.0311], mode_b=False, conversions=400, seed=seed
    )
    return np.std([r.residue for r in levels[0].records])


def test_sampling_ktc_noise_level(binary, tmp_path):
    # residue noise of kT/C on 500 fF a side is 2 sqrt(2 kT / C) at the residue
    expected = 2 * math.sqrt(2 * 1.380649e-23 * 300 / 500e-15)
    assert residue_spread(IDEAL, tmp_path, 11) == pytest.approx(expected, rel=0.15)


def test_ota_noise_level(binary, tmp_path):
    path = variant(tmp_path, "ota_noise", temp_k=1e-6, ota_noise=1e-3)
    assert residue_spread(path, tmp_path, 12) == pytest.approx(1e-3, rel=0.15)


def test_seeds_repeat_and_differ(binary, tmp_path):
    first = model_run.dc_records(IDEAL, tmp_path / "1.txt", [0.0311], mode_b=False, conversions=20, seed=5)
    again = model_run.dc_records(IDEAL, tmp_path / "2.txt", [0.0311], mode_b=False, conversions=20, seed=5)
    other = model_run.dc_records(IDEAL, tmp_path / "3.txt", [0.0311], mode_b=False, conversions=20, seed=6)
    assert first[0].records == again[0].records
    assert first[0].records != other[0].records


def sine_amplitude(records, frequency):
    n = np.arange(len(records))
    phase = 2 * np.pi * frequency / model_run.SAMPLE_RATE * n
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    codes = np.array([r.dout for r in records], dtype=float)
    fit, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    return math.hypot(fit[0], fit[1])


def test_tracking_time_constant_attenuates_a_sine(binary, tmp_path):
    # omega tau = 0.4843 passes 0.9 of the amplitude
    frequency = model_run.TEST_FREQUENCY
    tau = 0.4843 / (2 * math.pi * frequency)
    slow = variant(tmp_path, "slow", track_tau=tau)
    run = dict(amplitude=0.4, delta_trim=0, seed=None, conversions=512)
    fast = model_run.sine_records(IDEAL, tmp_path / "fast.txt", **run)
    damped = model_run.sine_records(slow, tmp_path / "slow.txt", **run)
    assert sine_amplitude(fast, frequency) == pytest.approx(4 * 480 * 0.4 / VREF, rel=0.002)
    ratio = sine_amplitude(damped, frequency) / sine_amplitude(fast, frequency)
    assert ratio == pytest.approx(0.9, rel=0.01)


def test_trim_capture_format(binary, tmp_path):
    out = model_run.run(
        IDEAL, tmp_path / "trim.txt", levels=[0.3, -0.31], hold=64, trim_mode=True,
        seed=3, trim_format=True,
    )
    lines = [line for line in out.read_text().splitlines() if not line.startswith("#")]
    assert lines[0] == "level 3.000000000e-01"
    assert lines[65] == "level -3.100000000e-01"
    assert len(lines) == 2 + 2 * 64
    modes = set()
    for line in lines[1:65] + lines[66:]:
        dout, test_out = line.split()
        assert 0 <= int(dout) <= 4095
        modes.add(test_out)
    assert modes == {"0", "1"}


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
def test_model_refuses_bad_parameter_files(binary, tmp_path, case, message):
    with pytest.raises(model_run.ModelRunError, match=message):
        model_run.run(CASES / f"model_params_{case}.params", tmp_path / "x.txt", levels=[0.1], hold=1)


def test_model_refuses_a_missing_parameter_file(binary, tmp_path):
    with pytest.raises(model_run.ModelRunError, match="cannot open"):
        model_run.run(CASES / "model_params_absent.params", tmp_path / "x.txt", levels=[0.1], hold=1)


@pytest.mark.parametrize(
    "text",
    [
        "level 0.1\n2048 0 0 255\n",
        "level 0.1\n4096 0 0 255 0.0\n",
        "level 0.1\n2048 2 0 255 0.0\n",
        "level 0.1\n2048 0 0 512 0.0\n",
        "level 0.1x\n2048 0 0 255 0.0\n",
        "# nothing\n",
    ],
)
def test_garbled_records_are_refused(text):
    with pytest.raises(model_run.ModelRunError):
        model_run.parse_records(text)


def test_short_level_is_refused(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("level 0.1\n2048 0 0 255 0.0\nlevel 0.2\n2048 0 0 255 0.0\n2048 0 0 255 0.0\n")
    with pytest.raises(model_run.ModelRunError, match="1 records, expected 2"):
        model_run.read_records(path, expected_per_level=2)


def test_icarus_agrees_with_verilator(binary, tmp_path):
    compiled = tmp_path / "run.vvp"
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    sources += [str(ROOT / "model" / "ikatrimadc_model.sv"), str(ROOT / "model" / "ikatrimadc_run.sv")]
    subprocess.run(
        ["iverilog", "-g2012", "-s", "ikatrimadc_run", "-o", str(compiled), *sources], check=True
    )
    levels = model_run.write_levels(tmp_path / "levels.txt", INPUTS)
    icarus = tmp_path / "icarus.txt"
    result = subprocess.run(
        [
            "vvp", "-n", str(compiled), f"+model_params={IDEAL}", "+model_nonoise",
            f"+out={icarus}", f"+levels={levels}", "+hold=2",
        ],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    verilator = model_run.run(IDEAL, tmp_path / "verilator.txt", levels=INPUTS, hold=2)
    assert icarus.read_text() == verilator.read_text()
