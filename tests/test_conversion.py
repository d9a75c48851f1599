import pathlib

import pytest

from ikatrim.conversion import (
    CaptureError,
    Conversion,
    code_error,
    ideal_code,
    offset_removed_errors,
    parse_log,
    worst_code_error,
)

CASES = pathlib.Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_ideal_code_known_points():
    assert ideal_code(0.0, 0.5) == pytest.approx(512.0)
    assert ideal_code(0.25, 0.5) == pytest.approx(752.0)
    assert ideal_code(-0.25, 0.5) == pytest.approx(272.0)


def test_code_error_in_output_lsb():
    conversion = Conversion(0, "A", 0.30, 3203, 0.1)
    assert code_error(conversion, 0.5) == pytest.approx(0.75)


def test_good_log_gives_known_worst():
    conversions, vref = parse_log(read("adc_log_good.txt"), 8)
    assert vref == 0.5
    assert [c.mode for c in conversions[:2]] == ["A", "B"]
    worst, where = worst_code_error(conversions, vref)
    assert worst == pytest.approx(0.75)
    assert where.index == 6


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    small = Conversion(0, "A", 0.0, 2049, 0.0)
    large = Conversion(1, "B", 0.0, 2054, 0.0)
    worst, where = worst_code_error([small, large][::order], 0.5)
    assert worst == pytest.approx(1.5)
    assert where is large


def test_truncated_log_fails():
    with pytest.raises(CaptureError):
        parse_log(read("adc_log_truncated.txt"), 8)


def test_garbled_log_fails():
    with pytest.raises(CaptureError):
        parse_log(read("adc_log_garbled.txt"), 8)


def test_log_without_reference_fails():
    text = "\n".join(
        line for line in read("adc_log_good.txt").splitlines() if "vref_v" not in line
    )
    with pytest.raises(CaptureError):
        parse_log(text, 8)


def test_empty_capture_fails():
    with pytest.raises(CaptureError):
        worst_code_error([], 0.5)


def test_offset_removed_known_case():
    # errors of +3.0, +3.5 and +2.5 LSB': offset +3.0, largest residue 0.5 at the second
    conversions = [
        Conversion(0, "A", 0.0, 4 * 515, 0.0),
        Conversion(1, "B", 0.25, 4 * 755 + 2, 0.0),
        Conversion(2, "A", -0.25, 4 * 274 + 2, 0.0),
    ]
    offset, worst, where = offset_removed_errors(conversions, 0.5)
    assert offset == pytest.approx(3.0)
    assert worst == pytest.approx(0.5)
    assert where.index == 1


@pytest.mark.parametrize("order", [1, -1])
def test_offset_removed_sign_and_order(order):
    # errors of -2.0 and -4.0 LSB': offset -3.0, residues equal, so either conversion is the worst
    conversions = [
        Conversion(0, "A", 0.0, 4 * 510, 0.0),
        Conversion(1, "B", 0.0, 4 * 508, 0.0),
    ][::order]
    offset, worst, _ = offset_removed_errors(conversions, 0.5)
    assert offset == pytest.approx(-3.0)
    assert worst == pytest.approx(1.0)


def test_offset_removed_empty_fails():
    with pytest.raises(CaptureError):
        offset_removed_errors([], 0.5)


def test_parts_join_into_one_run():
    from ikatrim.conversion import parse_parts

    conversions, vref = parse_parts([read("adc_part0_good.txt"), read("adc_part1_good.txt")], [4, 4])
    assert [c.index for c in conversions] == list(range(8))
    assert vref == pytest.approx(0.499)
    uneven = read("adc_part1_good.txt").replace("vref_v = 0.498", "vref_v = 0.497")
    _, vref = parse_parts([read("adc_part0_good.txt"), uneven], [4, 4])
    assert vref == pytest.approx(0.4985)
    assert conversions[4].dout == 2470 and conversions[4].mode == "A"


def test_a_part_missing_a_conversion_fails():
    from ikatrim.conversion import parse_parts

    short = "\n".join(line for line in read("adc_part1_good.txt").splitlines()
                      if not line.startswith("conversion 6"))
    with pytest.raises(CaptureError, match="expected conversions 4..7"):
        parse_parts([read("adc_part0_good.txt"), short], [4, 4])
    with pytest.raises(CaptureError, match="0 part logs for 2 parts"):
        parse_parts([], [4, 4])


def test_the_logs_of_the_parts_are_read_in_order(tmp_path):
    from ikatrim.conversion import part_logs

    for k in range(3):
        (tmp_path / f"part{k}").mkdir()
        (tmp_path / f"part{k}" / "run.log").write_text(f"log {k}\n")
    assert part_logs(tmp_path, 3) == ["log 0\n", "log 1\n", "log 2\n"]
    (tmp_path / "part1" / "run.log").unlink()
    with pytest.raises(OSError):
        part_logs(tmp_path)


def test_the_parts_split_eight_conversions_as_evenly_as_the_first_allow():
    from ikatrim.conversion import part_counts

    assert part_counts(8, 3) == [3, 3, 2]
    assert part_counts(8, 2) == [4, 4]
    assert part_counts(16, 3) == [6, 6, 4]
    with pytest.raises(ValueError):
        part_counts(8, 5)


def log_of(indices, vref):
    lines = [f"conversion {k} A 0.1 2000 0.1" for k in indices]
    return "\n".join(lines + [f"vref_v = {vref}"]) + "\n"


def test_a_part_s_window_weights_its_reference_in_either_order():
    from ikatrim.conversion import parse_parts

    _, vref = parse_parts([log_of(range(3), 0.5), log_of((3, 4), 0.4)], [3, 2])
    assert vref == pytest.approx((3 * 0.5 + 2 * 0.4) / 5)
    _, vref = parse_parts([log_of((0, 1), 0.4), log_of((2, 3, 4), 0.5)], [2, 3])
    assert vref == pytest.approx((3 * 0.5 + 2 * 0.4) / 5)
