import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import cmfb  # noqa: E402
import ota  # noqa: E402

OUT = os.path.join(os.path.dirname(HERE), "build", "gds")


def write(layout, cell, name):
    # each file holds one cell and its children only
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(os.path.join(OUT, name + ".gds"), options)


def main():
    os.makedirs(OUT, exist_ok=True)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001

    ota_cell = ota.draw(layout)
    write(layout, ota_cell, "ota")
    cmfb_cell = cmfb.draw(layout)
    write(layout, cmfb_cell, "cmfb")

    if os.path.exists(os.path.join(HERE, "mdac.py")):
        import mdac
        mdac_cell = mdac.draw(layout, ota_cell, cmfb_cell)
        write(layout, mdac_cell, "mdac")

    if os.path.exists(os.path.join(HERE, "sardac.py")):
        import sardac
        sardac_cell = sardac.draw(layout)
        write(layout, sardac_cell, "sardac")


main()
