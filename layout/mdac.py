import pya

from kit import box, device, label, snap, tie, via

# vertical plan, um from the lower edge
T_TRACK0 = 1.0
PITCH = 0.6
VSSA_RAIL = (7.6, 8.6)
N_TOP = 13.5
MID0 = 14.0
P_BOTTOM = 19.9
VDDA_RAIL = (36.8, 38.0)
NWELL = (19.55, 38.25)
B_TRACK0 = 38.1
ARRAY_Y = 45.6

# capacitor array
UNIT = 6.4
UNIT_PITCH = 8.8
COLUMNS = 6
ROWS = 4

# switch bank and drivers
BANK_PITCH = 2.4
DRIVER_PITCH = 2.0
STRIPE_HALF = 0.145

# the summing-node reset lines sit outermost, behind a vssa track. next to p1 they kicked the
# input switches' gates just as the summing nodes opened, which added a share of vin to the residue
T_LINES = ["e1t", "vssa", "p1t", "sat", "sbt", "rapt", "rant", "razt", "rbpt", "rbnt", "rbzt"]
B_LINES = ["p1b", "sab", "sbb", "rapb", "ranb", "razb", "rbpb", "rbnb", "rbzb", "vssa", "e1b"]

# mid channel levels: shared references, then each side's own nets, then local jogs. the residue
# runs between vcm and vrefn, because beside the summing node's jog it added feedback capacitance
MID_LEVELS = ["vcmi", "vcm", "res", "vrefn", "vrefp", "vin", "b2", "b1", "jog_a", "jog_b"]

# inner to outer: node a, node b, nmos width, pmos width, nmos gate, pmos gate
BANK = [
    ("s", "vcmi", 1, 4, "e1t", "e1b"),
    ("b2", "res", 4, 16, "sat", "sab"),
    ("b2", "vin", 4, 16, "p1t", "p1b"),
    ("b2", "vcm", 1, 4, "rbzt", "rbzb"),
    ("b2", "ref_n", 1, 4, "rbnt", "rbnb"),
    ("b2", "ref_p", 1, 4, "rbpt", "rbpb"),
    ("b1", "ref_p", 1, 4, "rapt", "rapb"),
    ("b1", "ref_n", 1, 4, "rant", "ranb"),
    ("b1", "vcm", 1, 4, "razt", "razb"),
    ("b1", "vin", 4, 16, "p1t", "p1b"),
    ("b1", "res", 4, 16, "sbt", "sbb"),
]

# input, first output, second output, nmos and pmos widths of each stage
DRIVERS = [
    ("phi1", "p1b", "p1t", (1, 2), (2, 4)),
    ("phi1e", "e1b", "e1t", (0.5, 1), (0.5, 1)),
    ("fb2_n", "sat", "sab", (1, 2), (1, 2)),
    ("fb1_n", "sbt", "sbb", (1, 2), (1, 2)),
    ("r1p_n", "rapt", "rapb", (0.5, 1), (0.5, 1)),
    ("r1n_n", "rant", "ranb", (0.5, 1), (0.5, 1)),
    ("r1z_n", "razt", "razb", (0.5, 1), (0.5, 1)),
    ("r2p_n", "rbpt", "rbpb", (0.5, 1), (0.5, 1)),
    ("r2n_n", "rbnt", "rbnb", (0.5, 1), (0.5, 1)),
    ("r2z_n", "rbzt", "rbzb", (0.5, 1), (0.5, 1)),
]

# common centroid, row 1 then row 2 of the active units: a is c1, b is c2
PATTERN = ["baab", "abba"]

# summing nodes under the ota over a vssa shield, and the ota above them
SHIELD = 44.75
SUM = 45.35
OTA_Y = 46.1

# vertical Metal4 lines beside the ota, from the ota outward. the summing node's drop is the
# outermost, next to vcm, because a residue line beside it adds feedback capacitance and a
# clock line kicks it
CHANNELS = ["vssa", "vdda", "phi1", "res", "vcm", "sum"]

METAL_OF = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1"}


def t_track(net):
    return snap(T_TRACK0 + PITCH * T_LINES.index(net))


def b_track(net):
    return snap(B_TRACK0 + PITCH * B_LINES.index(net))


def mid_level(name):
    return snap(MID0 + PITCH * MID_LEVELS.index(name))


def child_pins(cell):
    """Pin rectangle and metal of every labelled port of a child cell."""
    layout = cell.layout()
    pins = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25 or info.layer not in METAL_OF:
            continue
        pin_layer = layout.find_layer(info.layer, 2)
        for text in cell.shapes(index).each():
            if not text.is_text():
                continue
            point = pya.DPoint(text.dtext.x, text.dtext.y)
            for shape in cell.shapes(pin_layer).each():
                if shape.dbox.contains(point):
                    pins[text.text_string] = (METAL_OF[info.layer], shape.dbox)
                    break
            else:
                raise RuntimeError("%s: label %s has no pin shape" % (cell.name, text.text_string))
    return pins


class Side:
    """One half of the core, drawn in its own coordinate u that grows away from the axis."""

    def __init__(self, core, sign, nets):
        self.cell = core.cell
        self.sign = sign
        self.nets = nets

    def x(self, u):
        return snap(self.sign * u)

    def box(self, layer, u1, y1, u2, y2):
        box(self.cell, layer, self.x(u1), y1, self.x(u2), y2)

    def via(self, u, y, bottom, top, **options):
        via(self.cell, self.x(u), y, bottom, top, **options)

    def device(self, kind, params, u, y, width):
        # the kit's devices are symmetric, so the mirrored side places them unmirrored
        origin = u if self.sign > 0 else -(u + width)
        return device(self.cell, kind, params, snap(origin), y)

    def unit(self, u, y):
        origin = u if self.sign > 0 else -(u + UNIT)
        device(self.cell, "cmim", {"w": "%gu" % UNIT, "l": "%gu" % UNIT}, snap(origin), y)

    def net(self, name):
        return self.nets.get(name, name)


class Core:
    def __init__(self, cell, ota_cell, cmfb_cell):
        self.cell = cell
        self.ota_cell = ota_cell
        self.cmfb_cell = cmfb_cell
        self.ota_pins = child_pins(ota_cell)
        self.ota_x = -(self.ota_pins["inp"][1].center().x + self.ota_pins["inn"][1].center().x) / 2
        bbox = ota_cell.dbbox()
        half = max(-(bbox.left + self.ota_x), bbox.right + self.ota_x)
        self.channel_u = [snap(half + 0.8 + 0.8 * k) for k in range(len(CHANNELS))]
        self.sp_drop_u = self.channel("sum")
        self.array_u = snap(self.sp_drop_u + 1.6)
        self.bank_u = self.array_u + UNIT_PITCH - 1.0
        self.edge_u = self.array_u + COLUMNS * UNIT_PITCH + 1.0

    def draw(self):
        sides = [
            Side(self, -1, {"s": "sp", "b1": "b1p", "b2": "b2p", "vin": "vinp", "res": "resp",
                            "ref_p": "vrefp", "ref_n": "vrefn"}),
            Side(self, 1, {"s": "sn", "b1": "b1n", "b2": "b2n", "vin": "vinn", "res": "resn",
                           "ref_p": "vrefn", "ref_n": "vrefp"}),
        ]
        for side in sides:
            self.draw_array(side)
            self.draw_bank(side)
        self.draw_drivers()
        self.draw_short()
        self.draw_channels()
        self.draw_supplies()
        self.draw_ota(sides)
        self.draw_cmfb(sides)
        self.draw_ports()

    # capacitor array

    def draw_array(self, side):
        u0 = self.array_u
        y0 = ARRAY_Y
        columns_u = [u0 + c * UNIT_PITCH for c in range(COLUMNS)]
        rows_y = [y0 + r * UNIT_PITCH for r in range(ROWS)]
        for c, u in enumerate(columns_u):
            for r, y in enumerate(rows_y):
                side.unit(u, y)

        # bottom plates, one Metal5 plate a unit, taken down on Metal4 lines under each column
        for c in range(1, COLUMNS - 1):
            u = columns_u[c]
            for r in (1, 2):
                y = rows_y[r]
                net = "b1" if PATTERN[r - 1][c - 1] == "a" else "b2"
                line_u = u + (2.0 if r == 2 else 4.4)
                for k in range(3):
                    side.via(line_u, y + 1.0 + k * 0.6, "Metal4", "Metal5", grow=False)
                top = y + 1.0 + 2 * 0.6 + 0.2
                side.box("Metal4", line_u - 0.25, mid_level(net) - 0.2, line_u + 0.25, top)
                side.via(line_u, mid_level(net), "Metal3", "Metal4", grow=False)

        # summing node: top plates joined on TopMetal1, taken down at the centroid
        u1 = columns_u[1] + 0.05
        u2 = columns_u[COLUMNS - 2] + UNIT - 0.05
        side.box("TopMetal1", u1, rows_y[1] + 0.05, u2, rows_y[2] + UNIT - 0.05)
        centre_u = columns_u[2] + UNIT + (UNIT_PITCH - UNIT) / 2
        centre_y = snap(rows_y[1] + UNIT + (UNIT_PITCH - UNIT) / 2)
        side.box("TopVia1", centre_u - 0.21, centre_y - 0.21, centre_u + 0.21, centre_y + 0.21)
        side.box("Metal5", centre_u - 0.31, centre_y - 0.31, centre_u + 0.31, centre_y + 0.31)
        side.via(centre_u, centre_y, "Metal3", "Metal5")
        side.box("Metal3", self.sp_drop_u - 0.15, centre_y - 0.15, centre_u + 0.15, centre_y + 0.15)
        self.sp_y = centre_y

        # summing node down to its reset switch
        side.via(self.sp_drop_u, centre_y, "Metal3", "Metal4", grow=False)
        side.box("Metal4", self.sp_drop_u - 0.15, mid_level("jog_a") - 0.15,
                 self.sp_drop_u + 0.15, centre_y + 0.15)
        side.via(self.sp_drop_u, mid_level("jog_a"), "Metal3", "Metal4", grow=False)

        # dummy ring: plates shorted and tied to vssa
        outer = (columns_u[0] - 0.6, rows_y[0] - 0.6, columns_u[-1] + UNIT + 0.6, rows_y[-1] + UNIT + 0.6)
        hole = (columns_u[0] + UNIT + 0.6, rows_y[0] + UNIT + 0.6, columns_u[-1] - 0.6, rows_y[-1] - 0.6)
        self.ring(side, "Metal5", outer, hole)
        outer = (columns_u[0] + 0.05, rows_y[0] + 0.05, columns_u[-1] + UNIT - 0.05, rows_y[-1] + UNIT - 0.05)
        hole = (columns_u[0] + UNIT - 0.05, rows_y[0] + UNIT - 0.05, columns_u[-1] + 0.05, rows_y[-1] + 0.05)
        self.ring(side, "TopMetal1", outer, hole)
        for c in (0, COLUMNS - 2):
            for r in (0, ROWS - 1):
                u = columns_u[c] + UNIT + (UNIT_PITCH - UNIT) / 2
                y = rows_y[r] + UNIT / 2
                side.box("TopVia1", u - 0.21, y - 0.21, u + 0.21, y + 0.21)

        # ring to the vssa rail at the outer corner
        tab_u = columns_u[-1] + UNIT + 1.4
        side.box("Metal5", columns_u[-1] + UNIT, rows_y[0] + 1.0, tab_u + 0.4, rows_y[0] + 3.0)
        for k in range(3):
            side.via(tab_u, rows_y[0] + 1.4 + k * 0.6, "Metal4", "Metal5", grow=False)
        side.box("Metal4", tab_u - 0.3, sum(VSSA_RAIL) / 2, tab_u + 0.3, rows_y[0] + 2.8)
        side.via(tab_u, sum(VSSA_RAIL) / 2, "Metal1", "Metal4")

    def ring(self, side, layer, outer, hole):
        u1, y1, u2, y2 = outer
        h1, k1, h2, k2 = hole
        side.box(layer, u1, y1, u2, k1)
        side.box(layer, u1, k2, u2, y2)
        side.box(layer, u1, y1, h1, y2)
        side.box(layer, h2, y1, u2, y2)

    # switch bank

    def draw_bank(self, side):
        for index, (a, b, wn, wp, gate_n, gate_p) in enumerate(BANK):
            u = self.bank_u + index * BANK_PITCH
            self.gate(side, u, wn, wp, gate_n, gate_p)
            for offset, name in ((0.15, a), (1.03, b)):
                self.stripes(side, u + offset, wn, wp)
                level = {"s": "jog_a", "ref_p": side.net("ref_p"), "ref_n": side.net("ref_n")}.get(name, name)
                side.via(u + offset, mid_level(level), "Metal2", "Metal3", grow=False)
            if a == "s":
                level = mid_level("jog_a")
                side.box("Metal3", self.sp_drop_u - 0.15, level - 0.15, u + 0.3, level + 0.15)

    def gate(self, side, u, wn, wp, gate_n, gate_p):
        params = {"l": "0.5u", "ng": 1}
        side.device("nmos", dict(params, w="%gu" % wn), u, N_TOP - wn, 1.18)
        side.device("pmos", dict(params, w="%gu" % wp), u, P_BOTTOM, 1.18)
        gate_u = u + 0.59
        for y_device, y_pad, track in ((N_TOP - wn - 0.18, N_TOP - wn - 0.4, t_track(gate_n)),
                                       (P_BOTTOM + wp + 0.18, P_BOTTOM + wp + 0.4, b_track(gate_p))):
            side.box("GatPoly", u + 0.34, min(y_device, y_pad - 0.15), u + 0.84, max(y_device, y_pad + 0.15))
            side.box("Cont", gate_u - 0.08, y_pad - 0.08, gate_u + 0.08, y_pad + 0.08)
            side.box("Metal1", gate_u - 0.195, y_pad - 0.195, gate_u + 0.195, y_pad + 0.195)
            side.via(gate_u, y_pad, "Metal1", "Metal2", grow=False)
            side.box("Metal2", gate_u - 0.15, min(y_pad, track), gate_u + 0.15, max(y_pad, track))
            side.via(gate_u, track, "Metal2", "Metal3", grow=False)

    def stripes(self, side, u, wn, wp, low=None, high=None):
        """Metal1 and Metal2 over a source or drain of the nmos and pmos, joined on Metal2."""
        n_bottom = N_TOP - wn
        p_top = P_BOTTOM + wp
        for y1, y2 in ((n_bottom, N_TOP), (P_BOTTOM, p_top)):
            side.box("Metal1", u - STRIPE_HALF, y1, u + STRIPE_HALF, y2)
            count = max(1, int((y2 - y1 - 0.1 - 0.19) / 0.41) + 1)
            span = (count - 1) * 0.41
            start = (y1 + y2) / 2 - span / 2
            for k in range(count):
                y = snap(start + k * 0.41)
                side.box("Via1", u - 0.095, y - 0.095, u + 0.095, y + 0.095)
        y1 = n_bottom + 0.05 if low is None else low
        y2 = p_top - 0.05 if high is None else high
        side.box("Metal2", u - STRIPE_HALF, y1, u + STRIPE_HALF, y2)

    # drivers

    def driver_x(self, column):
        if column < 10:
            return -20.2 + DRIVER_PITCH * column
        return 2.6 + DRIVER_PITCH * (column - 10)

    def draw_drivers(self):
        center = Side(self, 1, {})
        for pair, (source, first, second, size1, size2) in enumerate(DRIVERS):
            x1 = self.driver_x(2 * pair)
            x2 = self.driver_x(2 * pair + 1)
            self.inverter(center, x1, size1, first, "jog_b")
            self.inverter(center, x2, size2, second, "jog_a")
            level = mid_level("jog_a")
            box(self.cell, "Metal3", x1 + 0.66 - 0.15, level - 0.15, x2 - 0.45 + 0.15, level + 0.15)
            via(self.cell, x1 + 0.66, level, "Metal2", "Metal3", grow=False)

            # input from the lower edge on Metal4
            level = mid_level("jog_b")
            pin_x = x1 - 0.45
            via(self.cell, pin_x, level, "Metal3", "Metal4", grow=False)
            box(self.cell, "Metal4", pin_x - 0.15, 0.0, pin_x + 0.15, level + 0.15)
            label(self.cell, "Metal4", source, pin_x - 0.15, 0.0, pin_x + 0.15, 0.6)

    def inverter(self, side, x, size, output, input_level):
        wn, wp = size
        params = {"l": "0.13u", "ng": 1}
        side.device("nmos", dict(params, w="%gu" % wn), x, N_TOP - wn, 0.81)
        side.device("pmos", dict(params, w="%gu" % wp), x, P_BOTTOM, 0.81)

        # gate through the mid channel, contacted on the left
        y_in = mid_level(input_level)
        box(self.cell, "GatPoly", x + 0.34, N_TOP + 0.1, x + 0.47, P_BOTTOM - 0.1)
        box(self.cell, "GatPoly", x - 0.6, y_in - 0.15, x + 0.47, y_in + 0.15)
        box(self.cell, "Cont", x - 0.53, y_in - 0.08, x - 0.37, y_in + 0.08)
        box(self.cell, "Metal1", x - 0.645, y_in - 0.195, x - 0.255, y_in + 0.195)
        via(self.cell, x - 0.45, y_in, "Metal1", "Metal3")

        # sources to the rails
        source = x + 0.15
        box(self.cell, "Metal1", source - STRIPE_HALF, VSSA_RAIL[1] - 0.1, source + STRIPE_HALF, N_TOP)
        box(self.cell, "Metal1", source - STRIPE_HALF, P_BOTTOM, source + STRIPE_HALF, VDDA_RAIL[0] + 0.1)

        # drains joined and taken to the output's gate line
        drain = x + 0.66
        if output in T_LINES:
            track = t_track(output)
            self.stripes(side, drain, wn, wp, low=track - 0.15)
        else:
            track = b_track(output)
            self.stripes(side, drain, wn, wp, high=track + 0.15)
        via(self.cell, drain, track, "Metal2", "Metal3", grow=False)

    def draw_short(self):
        # output short at the axis, resp on the left stripe
        center = Side(self, 1, {})
        u = -0.59
        self.gate(center, u, 4, 16, "p1t", "p1b")
        for offset in (0.15, 1.03):
            self.stripes(center, u + offset, 4, 16)
            via(self.cell, u + offset, mid_level("res"), "Metal2", "Metal3", grow=False)

    # tracks

    def draw_channels(self):
        left = -(self.bank_u + len(BANK) * BANK_PITCH)
        right = -left
        for net in T_LINES:
            y = t_track(net)
            box(self.cell, "Metal3", left, y - 0.15, right, y + 0.15)
        for net in B_LINES:
            y = b_track(net)
            box(self.cell, "Metal3", left, y - 0.15, right, y + 0.15)

        edge = self.edge_u
        for name in ("vcmi", "vcm", "vrefn", "vrefp"):
            y = mid_level(name)
            box(self.cell, "Metal3", -edge, y - 0.15, edge, y + 0.15)
        y = mid_level("res")
        box(self.cell, "Metal3", -edge, y - 0.15, -0.44 + 0.15, y + 0.15)
        box(self.cell, "Metal3", 0.44 - 0.15, y - 0.15, edge, y + 0.15)
        b_end = self.array_u + (COLUMNS - 1) * UNIT_PITCH + 0.5
        for sign in (-1, 1):
            y = mid_level("vin")
            box(self.cell, "Metal3", sign * (self.bank_u - 0.3), y - 0.15, sign * edge, y + 0.15)
            for name in ("b1", "b2"):
                y = mid_level(name)
                box(self.cell, "Metal3", sign * (self.bank_u - 0.3), y - 0.15, sign * b_end, y + 0.15)

    # supplies

    def draw_supplies(self):
        edge = self.edge_u
        box(self.cell, "Metal1", -edge, VSSA_RAIL[0], edge, VSSA_RAIL[1])
        box(self.cell, "Metal1", -edge, VDDA_RAIL[0], edge, VDDA_RAIL[1])
        box(self.cell, "NWell", -edge + 0.3, NWELL[0], edge - 0.3, NWELL[1])
        middle = sum(VSSA_RAIL) / 2
        x = -edge + 1.0
        while x < edge - 1.8:
            tie(self.cell, "ptap1", x, middle - 0.39, 0.78, 0.78)
            x += 8.0
        middle = sum(VDDA_RAIL) / 2
        x = -edge + 1.0
        while x < edge - 2.0:
            tie(self.cell, "ntap1", x, middle - 0.5, 1.0, 1.0)
            x += 6.0

    # amplifier and common-mode feedback

    def draw_ota(self, sides):
        cell = self.cell
        bbox = self.ota_cell.dbbox()
        oy = OTA_Y - bbox.bottom
        cell.insert(pya.DCellInstArray(self.ota_cell.cell_index(), pya.DTrans(self.ota_x, oy)))
        pins = {name: pin.moved(self.ota_x, oy) for name, (metal, pin) in self.ota_pins.items()}
        top = snap(OTA_Y + bbox.height())
        left = sides[0]

        # summing nodes on one level, flip-around, so sp drives inn. sp crosses over on Metal4 in
        # the last 2 um and sn stays on Metal3, so that the long runs see the same neighbours
        inn = pins["inn"].center().x
        inp = pins["inp"].center().x
        if not inp < inn:
            raise RuntimeError("ota: inn is expected right of inp")
        turn = snap(inp - 0.6)
        for side in sides:
            side.via(self.sp_drop_u, SUM, "Metal3", "Metal4", grow=False)
        box(cell, "Metal3", sides[0].x(self.sp_drop_u), SUM - 0.15, turn, SUM + 0.15)
        via(cell, turn, SUM, "Metal3", "Metal4", grow=False)
        box(cell, "Metal4", turn - 0.15, SUM - 0.15, inn + 0.15, SUM + 0.15)
        box(cell, "Metal4", inn - 0.15, SUM - 0.15, inn + 0.15, pins["inn"].bottom + 0.5)
        via(cell, inn, pins["inn"].bottom + 0.5, "Metal3", "Metal4", grow=False)
        box(cell, "Metal3", inp - 0.15, SUM - 0.15, sides[1].x(self.sp_drop_u), SUM + 0.15)
        box(cell, "Metal3", inp - 0.15, SUM - 0.15, inp + 0.15, pins["inp"].bottom + 0.5)

        # vssa shield between the summing nodes and the gate lines below
        box(cell, "Metal3", sides[0].x(self.sp_drop_u), SHIELD - 0.15,
            sides[1].x(self.sp_drop_u), SHIELD + 0.15)
        left.via(self.channel("vssa"), SHIELD, "Metal3", "Metal4", grow=False)

        # outputs over the top edge on Metal5 and down the channels to the residue tracks
        riser = snap(top + 1.0)
        for side, pin_name in ((sides[0], "outp"), (sides[1], "outn")):
            pin = pins[pin_name]
            x = pin.center().x
            u = self.channel("res")
            box(cell, "Metal3", x - 0.15, pin.top - 0.5, x + 0.15, riser + 0.15)
            via(cell, x, riser, "Metal3", "Metal5")
            box(cell, "Metal5", x, riser - 0.15, side.x(u), riser + 0.15)
            side.via(u, riser, "Metal4", "Metal5")
            side.box("Metal4", u - 0.15, mid_level("res") - 0.15, u + 0.15, riser + 0.15)
            side.via(u, mid_level("res"), "Metal3", "Metal4", grow=False)

        # supplies from the rails, mirrored on the right so that both drops see the same lines.
        # vssa also runs down to the shield tracks of the gate lines
        for name, rail, y in (("vssa", VSSA_RAIL, OTA_Y + 2.0), ("vdda", VDDA_RAIL, OTA_Y + 3.0)):
            u = self.channel(name)
            rail_y = sum(rail) / 2
            bottom = t_track("vssa") - 0.15 if name == "vssa" else rail_y
            for side in sides:
                side.via(u, rail_y, "Metal1", "Metal4")
                side.box("Metal4", u - 0.15, bottom, u + 0.15, y + 0.15)
                if name == "vssa":
                    side.via(u, t_track("vssa"), "Metal3", "Metal4", grow=False)
                    side.via(u, b_track("vssa"), "Metal3", "Metal4", grow=False)
            pin = pins[name]
            box(cell, "Metal4", left.x(u), y - 0.15, pin.center().x, y + 0.15)
            via(cell, pin.center().x, y, "Metal3", "Metal4", grow=False)

        self.riser = riser
        self.ota_placed = pins

    def draw_cmfb(self, sides):
        cell = self.cell
        left = sides[0]
        ota = self.ota_placed
        own = child_pins(self.cmfb_cell)
        bbox = self.cmfb_cell.dbbox()

        # sense node straight up from the ota's cmc
        ox = ota["cmc"].center().x - own["cmc"][1].center().x
        oy = snap(self.riser + 2.6) - bbox.bottom
        cell.insert(pya.DCellInstArray(self.cmfb_cell.cell_index(), pya.DTrans(ox, oy)))
        pins = {name: pin.moved(ox, oy) for name, (metal, pin) in own.items()}
        bottom = snap(oy + bbox.bottom)
        self.top = snap(oy + bbox.top)
        x = pins["cmc"].center().x
        box(cell, "Metal3", x - 0.15, ota["cmc"].top - 0.5, x + 0.15, bottom + 0.5)

        # outputs: a jog on Metal3 at the riser
        riser = self.riser
        for name in ("outp", "outn"):
            x1 = ota[name].center().x
            x2 = pins[name].center().x
            box(cell, "Metal3", x1, riser - 0.15, x2, riser + 0.15)
            box(cell, "Metal3", x2 - 0.15, riser - 0.15, x2 + 0.15, bottom + 0.5)

        # supplies from the top ends of the ota's strips
        for name, y in (("vssa", riser + 1.0), ("vdda", riser + 1.6)):
            x1 = ota[name].center().x
            x2 = pins[name].center().x
            box(cell, "Metal3", x1 - 0.15, ota[name].top - 0.5, x1 + 0.15, y + 0.15)
            box(cell, "Metal3", x1 - 0.15, y - 0.15, x2 + 0.15, y + 0.15)
            box(cell, "Metal3", x2 - 0.15, y - 0.15, x2 + 0.15, bottom + 0.5)

        # phi1 from the driver's input, up its channel, over to the cmfb on Metal5. a stub of the
        # same length hangs down the right channel, so that sn crosses phi1 as sp does
        u = self.channel("phi1")
        level = mid_level("jog_b")
        pad = self.driver_x(0) - 0.45
        box(cell, "Metal3", left.x(u), level - 0.15, pad, level + 0.15)
        left.via(u, level, "Metal3", "Metal4", grow=False)
        y = snap(riser + 1.2)
        x = pins["phi1"].center().x
        for side in sides:
            side.box("Metal4", u - 0.15, level - 0.15, u + 0.15, y + 0.15)
            side.via(u, y, "Metal4", "Metal5")
        box(cell, "Metal5", left.x(u), y - 0.15, sides[1].x(u), y + 0.15)
        via(cell, x, y, "Metal3", "Metal5")
        box(cell, "Metal3", x - 0.15, y - 0.15, x + 0.15, bottom + 0.5)

        # phi2 to the top edge beside the cmfb
        x = pins["phi2"].center().x
        y = snap(riser + 1.6)
        side_x = snap(self.top_right(pins) + 2.0)
        box(cell, "Metal3", x - 0.15, y - 0.15, x + 0.15, bottom + 0.5)
        via(cell, x, y, "Metal3", "Metal4", grow=False)
        box(cell, "Metal4", x - 0.15, y - 0.15, side_x + 0.15, y + 0.15)
        box(cell, "Metal4", side_x - 0.15, y - 0.15, side_x + 0.15, self.top)
        label(cell, "Metal4", "phi2", side_x - 0.15, self.top - 0.6, side_x + 0.15, self.top)

        # vcm up its own channel, onto the cmfb's strip from the left. the right side gets the
        # same line as far as the summing node's drop, so that both drops see vcm
        u = self.channel("vcm")
        y = snap(bottom + 4.0)
        for side, end in ((sides[0], y), (sides[1], self.sp_y)):
            side.via(u, mid_level("vcm"), "Metal3", "Metal4", grow=False)
            side.box("Metal4", u - 0.15, mid_level("vcm") - 0.15, u + 0.15, end + 0.15)
        box(cell, "Metal4", left.x(u), y - 0.15, pins["vcm"].center().x, y + 0.15)
        via(cell, pins["vcm"].center().x, y, "Metal3", "Metal4", grow=False)

        # bias to the top edge
        for name in ("vbn", "vbp"):
            x = ota[name].center().x
            box(cell, "Metal3", x - 0.15, ota[name].top - 0.5, x + 0.15, self.top)
            label(cell, "Metal3", name, x - 0.15, self.top - 0.6, x + 0.15, self.top)
        pin = pins["vbcm"]
        label(cell, "Metal3", "vbcm", pin.left, self.top - 0.6, pin.right, self.top)

    def top_right(self, pins):
        return max(pin.right for pin in pins.values())

    def channel(self, name):
        return self.channel_u[CHANNELS.index(name)]

    def draw_ports(self):
        edge = self.edge_u
        for sign, vin, res in ((-1, "vinp", "resp"), (1, "vinn", "resn")):
            for name, level in ((vin, "vin"), (res, "res")):
                y = mid_level(level)
                label(self.cell, "Metal3", name, sign * edge, y - 0.15, sign * (edge - 1.0), y + 0.15)
        for name in ("vcmi", "vcm", "vrefn", "vrefp"):
            y = mid_level(name)
            label(self.cell, "Metal3", name, -edge, y - 0.15, -edge + 1.0, y + 0.15)
        label(self.cell, "Metal1", "vssa", -edge, VSSA_RAIL[0], -edge + 1.0, VSSA_RAIL[1])
        label(self.cell, "Metal1", "vdda", -edge, VDDA_RAIL[0], -edge + 1.0, VDDA_RAIL[1])


def draw(layout, ota_cell, cmfb_cell):
    cell = layout.create_cell("mdac")
    Core(cell, ota_cell, cmfb_cell).draw()
    return cell
