import pya

import kit

# row baselines
Y_PAIR = 2.0
Y_CASCODE = 10.0
Y_RESISTOR = 17.5
Y_PMOS = 21.6
Y_SINK1 = 30.9
Y_SINK2 = 36.9
Y_CAP = 20.5

# edge bus for bias and supplies
BUS = {"vssa": -27.6, "vdda": -28.4, "vbn": -29.2, "vbp": -30.0}

SPINES = {
    "inp": [-0.69],
    "inn": [0.69],
    "cp": [-3.0],
    "cn": [3.0],
    "vc": [-3.9],
    "xp": [-0.72],
    "xn": [0.72],
    "cmc": [0.0],
    "nk": [-13.3],
    "ref": [6.0],
    "cb": [10.0],
    "outp": [-12.0],
    "outn": [12.0],
    "vssa": [BUS["vssa"]],
    "vdda": [BUS["vdda"]],
    "vbn": [BUS["vbn"]],
    "vbp": [BUS["vbp"], 14.0],
}


def draw(layout):
    cell = layout.create_cell("ota")

    # input pair, tails and the cascode bias diodes
    pair = kit.Row(cell, "nmos", Y_PAIR)
    pair.group(-4.29, 4, 1, ["cp", "cp", "ns", "cn", "ns", "cp", "cp"],
               ["cp", "inp", "inn", "inn", "inp", "cp"],
               ["top", "top", "bottom", "bottom", "top", "top"])
    pair.group(-14.35, 5, 4, ["nk", "vssa", "ns"], ["vbn", "vbn"])
    pair.group(5.3, 2, 1, ["cb", "vssa"], ["cb"])
    pair.group(7.6, 1.6, 1, ["ref", "cb"], ["ref"])
    pair.tie(-15.0, 10.0)

    # cascodes and the common-mode pair
    cascode = kit.Row(cell, "nmos", Y_CASCODE)
    cascode.group(-6.0, 6, 1, ["vdda", "dk"], ["vc"])
    cascode.group(-3.56, 4, 1, ["cp", "xp", "cp"], ["vc", "vc"])
    cascode.group(0.5, 4, 1, ["cn", "xn", "cn"], ["vc", "vc"])
    cascode.group(4.5, 1, 1, ["cp", "nk", "cn"], ["ref", "ref"])
    cascode.group(8.2, 2, 1, ["dk", "nk"], ["cmc"], ["bottom"])
    cascode.group(10.4, 0.3, 12, ["cb", "vc"], ["vc"])
    cascode.tie(-6.5, 23.5)

    # loads, second-stage drivers with end dummies, bias mirrors
    pmos = kit.Row(cell, "pmos", Y_PMOS)
    pmos.group(-17.11, 4.4, 4, ["xp", "vdda", "xn"], ["vbp", "vbp"])
    pmos.group(-7.05, 6, 1,
               ["vdda", "vdda", "outp", "vdda", "outn", "vdda", "outn", "vdda", "outp", "vdda", "vdda"],
               ["vdda", "xp", "xp", "xn", "xn", "xn", "xn", "xp", "xp", "vdda"],
               ["top", "top", "top", "bottom", "bottom", "bottom", "bottom", "top", "top", "top"])
    pmos.group(8.05, 1, 8, ["vc", "vdda", "ref"], ["vbp", "vbp"])
    tie_y = pmos.tie(-17.5, 25.5)
    pmos.strap("vbp", BUS["vbp"], 14.0)
    kit.box(cell, "NWell", -17.9, tie_y - 0.24, 25.9, pmos.top() + 0.31)

    # second-stage sinks, common centroid over two rows
    sink1 = kit.Row(cell, "nmos", Y_SINK1)
    sink1.group(-16.91, 3, 8, ["outp", "vssa", "outn", "vssa", "outp"], ["vbn"] * 4)
    sink1.tie(-17.3, 17.3)
    sink2 = kit.Row(cell, "nmos", Y_SINK2)
    sink2.group(-16.91, 3, 8, ["outn", "vssa", "outp", "vssa", "outn"], ["vbn"] * 4)
    sink2.tie(-17.3, 17.3)

    drawn = kit.route(cell, [pair, cascode, pmos, sink1, sink2], SPINES)

    # nulling resistors folded once, xp and xn on the lower heads
    for side, rotation in ((-1, 90), (1, 270)):
        kit.device(cell, "rppd", {"w": "0.5u", "l": "25u", "b": 1}, side * 1.0, Y_RESISTOR,
                   mirror=side > 0, rotation=rotation)
    y_head = Y_RESISTOR + 0.25
    y_return = Y_RESISTOR + 0.93
    inner = 1.0 - 0.28
    kit.via(cell, -inner, y_head, "Metal1", "Metal3")
    kit.via(cell, inner, y_head, "Metal1", "Metal3")

    # miller capacitors: bottom plates on the outputs, top plates to the resistors' upper heads
    kit.device(cell, "cmim", {"w": "20u", "l": "20u"}, -23.5, Y_CAP)
    kit.device(cell, "cmim", {"w": "20u", "l": "20u"}, 3.5, Y_CAP)
    for side in (-1, 1):
        x = side * 2.0
        kit.via(cell, side * inner, y_return, "Metal1", "Metal2")
        kit.wire(cell, "Metal2", side * inner, y_return, x, y_return, 0.3)
        kit.via(cell, x, y_return, "Metal2", "TopMetal1")
        kit.box(cell, "TopMetal1", x - side * 0.82, y_return - 0.82, side * 6.0, Y_CAP + 3.0)
    top = Y_CAP + 20.6
    for net in ("outp", "outn"):
        kit.via(cell, SPINES[net][0], Y_CAP - 0.3, "Metal3", "Metal5")

    # spines to the resistors, plates and ports
    def spine(net, y1, y2):
        x, low, high = drawn[net][0]
        kit.box(cell, "Metal3", x - 0.15, min(y1, low), x + 0.15, max(y2, high))
        return x

    for net in ("xp", "xn"):
        spine(net, y_head, y_head)
    for net in ("inp", "inn"):
        x = spine(net, 0.0, 0.0)
        kit.label(cell, "Metal3", net, x - 0.15, 0.0, x + 0.15, 1.0)
    for net in ("outp", "outn", "cmc"):
        x = spine(net, Y_CAP - 0.3, top)
        kit.label(cell, "Metal3", net, x - 0.15, top - 1.0, x + 0.15, top)
    for net, x in BUS.items():
        kit.box(cell, "Metal3", x - 0.15, 0.0, x + 0.15, top)
        kit.label(cell, "Metal3", net, x - 0.15, 0.0, x + 0.15, top)

    # lower left corner to the origin
    bbox = cell.dbbox()
    cell.transform(pya.DTrans(-bbox.left, -bbox.bottom))
    return cell
