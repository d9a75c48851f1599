import pathlib

import pytest

from ikatrim.conversion import CaptureError
from ikatrim.loads import InputCharge, Loads, parse_loads

CASES = pathlib.Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_good_log_gives_known_loads():
    loads = parse_loads(read("adc_loads_good.txt"), 8)
    assert loads.currents["vrefp"] == pytest.approx(12.5e-6)
    assert loads.currents["vrefn"] == pytest.approx(-9.5e-6)
    assert loads.currents["vcm"] == pytest.approx(0.2e-6)
    net, where = loads.worst_net()
    assert net == pytest.approx(40e-15)
    assert where.index == 5
    assert where.net_n == pytest.approx(40e-15)
    moved, where = loads.worst_moved()
    assert moved == pytest.approx(120e-15)
    assert where.index == 3


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    small = InputCharge(1, 1e-15, -2e-15, 50e-15, 40e-15)
    large = InputCharge(2, -9e-15, 3e-15, 30e-15, 80e-15)
    loads = Loads({}, [small, large][::order])
    assert loads.worst_net() == (pytest.approx(9e-15), large)
    assert loads.worst_moved() == (pytest.approx(80e-15), large)


def test_missing_conversion_fails():
    with pytest.raises(CaptureError):
        parse_loads(read("adc_loads_missing.txt"), 8)


def test_garbled_load_fails():
    with pytest.raises(CaptureError):
        parse_loads(read("adc_loads_garbled.txt"), 8)


def test_missing_pin_fails():
    text = "\n".join(line for line in read("adc_loads_good.txt").splitlines() if "vcm" not in line)
    with pytest.raises(CaptureError):
        parse_loads(text, 8)


def test_negative_charge_moved_fails():
    text = read("adc_loads_good.txt").replace("6.0e-14 5.5e-14", "-6.0e-14 5.5e-14")
    with pytest.raises(CaptureError):
        parse_loads(text, 8)


def test_parts_average_their_currents_and_keep_every_charge():
    from ikatrim.loads import parse_load_parts

    loads = parse_load_parts([read("adc_part0_good.txt"), read("adc_part1_good.txt")], [4, 4])
    assert loads.currents["vrefp"] == pytest.approx(12e-6)
    assert loads.currents["vrefn"] == pytest.approx(-10e-6)
    assert loads.currents["vcm"] == pytest.approx(0.0, abs=1e-15)
    assert [charge.index for charge in loads.charges] == [1, 2, 3, 5, 6, 7]
    assert loads.worst_net()[1].index == 5


def test_parts_in_the_wrong_order_fail():
    from ikatrim.loads import parse_load_parts

    with pytest.raises(CaptureError, match="conversions 1..3"):
        parse_load_parts([read("adc_part1_good.txt"), read("adc_part0_good.txt")], [4, 4])
