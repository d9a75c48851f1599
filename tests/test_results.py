import pytest

from ikatrim import results

ROWS = {
    "gain": {"name": "gain", "figure": "ota_gain.gain_db", "min": 66, "unit": "dB", "about": "gain"},
    "core_area": {"name": "core_area", "figure": "mdac.area_um2", "unit": "um2", "about": "area"},
}


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_values_land_in_their_corners(tmp_path):
    path = write(tmp_path, [
        "gain,typical,82.5,dB,schematic",
        "gain,fast_hot,74.9,dB,schematic",
        "gain,slow_cold,85.5,dB,schematic",
        "core_area,the bounding box of mdac,20442,um2,layout",
    ])
    text = results.table(path, ROWS)
    gain = text.split("* - gain")[1].split("* - core_area")[0]
    assert gain.index("82.5") < gain.index("85.5") < gain.index("74.9")
    assert "extracted ota" in gain
    assert "2.044e+04" in text.split("* - core_area")[1]


def test_a_figure_without_a_corner_is_refused(tmp_path):
    path = write(tmp_path, ["gain,somewhere,82.5,dB,schematic"])
    with pytest.raises(SystemExit, match="no corner"):
        results.table(path, ROWS)


def test_an_unreadable_value_is_refused(tmp_path):
    path = write(tmp_path, ["gain,typical,high,dB,schematic"])
    with pytest.raises(SystemExit, match="unreadable value"):
        results.table(path, ROWS)
