import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "adc_run.py"
spec = importlib.util.spec_from_file_location("adc_run", SCRIPT)
adc_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(adc_run)


def test_a_part_deck_sets_its_part_and_keeps_the_netlist_s_cells():
    deck = adc_run.part_deck("* corner\n.temp 27\n", "/runs/cells.spice", 1, {"input_set": "2"})
    lines = deck.splitlines()
    assert lines[0].endswith("part 1 of 4")
    assert ".include /runs/cells.spice" in lines
    assert ".param parts=4" in lines and ".param part=1" in lines
    assert ".param input_set=2" in lines and ".param input_set=0" not in lines
    assert not any(line.startswith(".include spice/") or line.startswith(".include bias") for line in lines)
    assert any(line.startswith(".subckt ikatrimadc") for line in lines)
    assert 'sim_args=["./cosim.vvp"]' in deck and "$ROOT" not in deck


def test_a_parameter_the_deck_lacks_fails():
    with pytest.raises(adc_run.BenchError, match="no single '.param nothing='"):
        adc_run.set_parameter(".param part=0\n", "nothing", 1)
