import pya

import kit

# row baselines: phase drivers, then the pmos and nmos halves of the transmission gates
Y_DRIVER_N = 2.0
Y_DRIVER_P = 7.5
Y_SWITCH_P = 11.3
Y_SWITCH_N = 16.5

# capacitors sit over the rows: refresh below, sense above
Y_REFRESH = 3.0
Y_SENSE = 10.6
SENSE = 8.0
REFRESH = 5.7
INNER = 2.2

BUS = {"vssa": -11.5, "vdda": -12.3, "vcm": -13.1, "vbcm": -13.9}

SPINES = {
    "outp": [-10.4],
    "outn": [10.4],
    "bp": [-9.5],
    "bn": [9.5],
    "ap": [-4.74],
    "an": [4.74],
    "phi1t": [-1.2],
    "phi1b": [-0.6],
    "cmc": [0.0],
    "phi2b": [0.6],
    "phi2t": [1.2],
    "phi1": [-7.595],
    "phi2": [7.595],
    "vssa": [BUS["vssa"]],
    "vdda": [BUS["vdda"]],
    "vcm": [BUS["vcm"]],
    "vbcm": [BUS["vbcm"]],
}


def drivers(row, rail, w):
    row.group(-8.0, w, 0.13, ["phi1b", rail, "phi1t"], ["phi1", "phi1b"], ["bottom", "top"])
    row.group(6.68, w, 0.13, ["phi2t", rail, "phi2b"], ["phi2b", "phi2"], ["top", "bottom"])


def switches(row, low, high, w):
    sides = ["bottom", "top", "top", "bottom"]
    row.group(-5.77, w, 0.5, ["outp", "ap", "vcm", "an", "outn"], [high, low, low, high], sides)
    row.group(1.95, w, 0.5, ["cmc", "bp", "vbcm", "bn", "cmc"], [high, low, low, high], sides)


def draw(layout):
    cell = layout.create_cell("cmfb")

    driver_n = kit.Row(cell, "nmos", Y_DRIVER_N, tracks=4)
    drivers(driver_n, "vssa", 0.3)
    driver_n.tie(-9.0, 9.0)

    driver_p = kit.Row(cell, "pmos", Y_DRIVER_P, tracks=4)
    drivers(driver_p, "vdda", 0.6)
    tie_y = driver_p.tie(-9.0, 9.0)

    switch_p = kit.Row(cell, "pmos", Y_SWITCH_P, tracks=8)
    switches(switch_p, "phi1b", "phi2b", 1.0)
    kit.box(cell, "NWell", -9.4, tie_y - 0.24, 9.4, switch_p.top() + 0.31)

    switch_n = kit.Row(cell, "nmos", Y_SWITCH_N, tracks=8)
    switches(switch_n, "phi1t", "phi2t", 0.5)
    switch_n.tie(-7.0, 7.0, above=True)

    drawn = kit.route(cell, [driver_n, driver_p, switch_p, switch_n], SPINES)

    # sense caps from the outputs to cmc, refresh caps between ap and bp, an and bn
    for side in (-1, 1):
        kit.device(cell, "cmim", {"w": "%gu" % SENSE, "l": "%gu" % SENSE},
                   INNER if side > 0 else -INNER - SENSE, Y_SENSE)
        kit.device(cell, "cmim", {"w": "%gu" % REFRESH, "l": "%gu" % REFRESH},
                   INNER if side > 0 else -INNER - REFRESH, Y_REFRESH)

    # bottom plates through the plate margin
    plates = {"outp": Y_SENSE - 0.3, "outn": Y_SENSE - 0.3, "ap": Y_REFRESH - 0.3, "an": Y_REFRESH - 0.3}
    for net, y in plates.items():
        kit.via(cell, SPINES[net][0], y, "Metal3", "Metal5")

    # top plates: one bridge for both sense caps, an arm for each refresh cap
    y_cmc = Y_SENSE + SENSE / 2
    kit.via(cell, 0.0, y_cmc, "Metal3", "TopMetal1")
    kit.box(cell, "TopMetal1", -INNER - 1.0, y_cmc - 2.0, INNER + 1.0, y_cmc + 2.0)
    y_arm = Y_REFRESH + REFRESH / 2
    for net, side in (("bp", -1), ("bn", 1)):
        x = SPINES[net][0]
        kit.via(cell, x, y_arm, "Metal3", "TopMetal1")
        kit.box(cell, "TopMetal1", x + side * 0.82, y_arm - 0.85, side * (INNER + 1.2), y_arm + 0.85)

    # spines to the caps and ports
    top = Y_SENSE + SENSE + 0.6
    reach = dict(plates, cmc=y_cmc, bp=y_arm, bn=y_arm)
    for net, y in reach.items():
        x, y1, y2 = drawn[net][0]
        kit.box(cell, "Metal3", x - 0.15, min(y1, y - 0.2), x + 0.15, max(y2, y + 0.2))
    for net in ("outp", "outn", "cmc", "phi1", "phi2"):
        x, y1, y2 = drawn[net][0]
        kit.box(cell, "Metal3", x - 0.15, 0.0, x + 0.15, y1 + 0.3)
        kit.label(cell, "Metal3", net, x - 0.15, 0.0, x + 0.15, 1.0)
    height = max(top, switch_n.ties[-1][2] + 0.5)
    for net, x in BUS.items():
        kit.box(cell, "Metal3", x - 0.15, 0.0, x + 0.15, height)
        kit.label(cell, "Metal3", net, x - 0.15, 0.0, x + 0.15, height)

    bbox = cell.dbbox()
    cell.transform(pya.DTrans(-bbox.left, -bbox.bottom))
    return cell
