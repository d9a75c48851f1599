import pya

import kit
from kit import box, device, label, snap, via

# capacitor array: each side 16 x 16 units inside a ring of dummies, columns counted outward
# from the axis and rows upward
UNIT = 1.15
PITCH = 3.2
CELLS = 18
PLATE = 0.6
ARRAY_U = 20.7

# bits by active row. rows 7 and 8 hold the small bits, each the other's point reflection, so
# that every bit but bit 1 and the dummy unit has its centroid at the array's centre, and
# those two sit on either side of it
ROW_BITS = {0: 8, 2: 8, 4: 8, 6: 8, 9: 8, 11: 8, 13: 8, 15: 8, 1: 7, 5: 7, 10: 7, 14: 7, 3: 6, 12: 6}
MIDDLE = [5, 4, 5, 3, 5, 4, 5, 2, 1, 5, 4, 5, 3, 5, 4, 5]

# bottom-plate tracks on Metal3 under each row of plates, by slot from the plate's lower edge.
# the first slot leaves each via's Metal4 pad clear of the shield under the gap below, and
# five slots at the least Metal3 pitch then fill the plate
SLOT_PITCH = 0.41
TRACK_EDGE = 0.355
TURN_STEP = 0.48
MIDDLE_SLOTS = {5: 0, 4: 4, 3: 1, 2: 3, 1: 2, 0: 2}
ROW_SLOT = 2

# the top plates' TopMetal1 overhangs the outer plates by one gap, so that their outer edges
# couple to it as much as the inner edges do
OVERHANG = 0.85

# ring unit over which the top plate leaves the array on TopMetal1
EXIT_COLUMN = 2

# the ring stands this much further out than the array's pitch, so that the top plates'
# TopMetal1 can reach over the outer units' surroundings as far as over the inner ones'
RING_GAP = 1.5

# switch sizes by bit: tracking nmos and pmos (total width, fingers), reference nmos and pmos
TRACKING = {
    8: ((5, 2), (15, 2)),
    7: ((2.5, 1), (7.5, 2)),
    6: ((1.25, 1), (3.75, 1)),
    5: ((0.63, 1), (1.88, 1)),
    4: ((0.32, 1), (0.94, 1)),
    3: ((0.16, 1), (0.47, 1)),
    2: ((0.15, 1), (0.24, 1)),
    1: ((0.15, 1), (0.15, 1)),
    0: ((0.15, 1), (0.15, 1)),
}
REFERENCE = {8: (1, 2), 7: (0.5, 1)}
BITS = [8, 7, 6, 5, 4, 3, 2, 1, 0]

# slice plan, um from the left tracking switch's nmos group
T_LEFT = -12.525
LANE = 0.6
BUS = ["vrefn", "vrefp", "vcm", "vssa", "vdda", "trk", "trke",
       "dac8", "dac7", "dac6", "dac5", "dac4", "dac3", "dac2", "dac1", "dac0"]
TRACKS = 7

# channel lanes outward from the switch slices. while tracking, every bottom plate but bit 5's
# sits on the residue, so the residue lane runs between bottom-plate lanes and bit 5's, which
# holds vcm, runs outermost; a fixed net beside either would load the amplifier
CHANNEL = [8, 7, 6, "res", 4, 3, 2, 1, 0, 5]
JUMP = 0.6


def bit_of(row, column):
    if row in ROW_BITS:
        return ROW_BITS[row]
    if row == 7:
        return MIDDLE[column]
    value = MIDDLE[15 - column]
    return 0 if value == 1 else value


def slot_of(row, bit):
    return MIDDLE_SLOTS[bit] if row in (7, 8) else ROW_SLOT


def suffix(bit):
    return "d" if bit == 0 else str(bit)


class Row(kit.Row):
    """kit.Row that also places the kit's narrow devices, whose gate sits 0.03 um further in."""

    # the top track keeps 0.05 um more from the upper gate bar than kit.Row leaves it, which is
    # under the 0.255 um that route asks of two Metal2 lines of different nets
    def __init__(self, cell, kind, y, tracks=1):
        kit.Row.__init__(self, cell, kind, y, tracks=tracks)
        self.least += 0.05

    @property
    def tracks(self):
        return int((self.wmax + 0.05 - 0.15 - 0.145 - 0.05) / kit.TRACK + 1e-6) + 1

    def group(self, x, w, l, columns, gates, sides=None):
        if w >= 0.3:
            return kit.Row.group(self, x, w, l, columns, gates, sides)
        if len(gates) != 1:
            raise ValueError("narrow devices are placed one finger a group")
        device(self.cell, self.kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": 1}, x - 0.03, self.y)
        pitch = snap(0.38 + l)
        self.groups.append({
            "x": x, "w": 0.3, "l": l, "pitch": pitch, "columns": columns, "gates": gates,
            "sides": sides or ["top"],
            "column_x": [snap(x + 0.12), snap(x + 0.18 + pitch)],
            "gate_x": [snap(x + 0.34 + l / 2)],
        })
        return snap(x + pitch + 0.6)


    def collect_columns(self):
        # a net of one column gets its Metal2 minimum length before the tracks are shared out,
        # not after, so that it cannot grow into its neighbour on the same track
        kit.Row.collect_columns(self)
        for segment in self.segments:
            least = 0.15 / segment["width"] + 0.01
            if segment["kind"] == "track" and segment["x2"] - segment["x1"] < least:
                grow = (least - segment["x2"] + segment["x1"]) / 2
                segment["x1"] -= grow
                segment["x2"] += grow


def implant(row):
    # one pSD over the whole pmos row, since the devices' own pSD would leave gaps under 0.31 um
    x1 = min(group["x"] for group in row.groups) - 0.3
    x2 = max(group["x"] + len(group["gates"]) * group["pitch"] + 0.3 for group in row.groups) + 0.3
    box(row.cell, "pSD", x1, row.y - 0.3, x2, row.y + row.wmax + 0.3)


def gate_x(x, l, index):
    return snap(x + 0.34 + l / 2 + index * (0.38 + l))


class Sardac:
    def __init__(self, cell):
        self.cell = cell
        self.slices = []
        self.spines = {}
        self.names = []
        self.jumpers = []
        self.array_tracks = {}

        t = T_LEFT
        self.t = t
        self.resp_x = self.channel_x(-1, "res")
        self.ref_x = snap(t + 2.36)
        self.bus_x = snap(self.ref_x + 2.01)
        self.nand_x = snap(self.bus_x + LANE * (len(BUS) - 1) + 0.5)
        self.inv_x = snap(self.nand_x + 2.28)
        self.nor_x = snap(self.inv_x + 2.62)
        self.refn_x = snap(self.nor_x + 2.33)
        self.t_right = snap(self.refn_x + 1.91)
        self.resn_x = self.channel_x(1, "res")
        self.left = snap(t - 1.2)
        self.right = snap(self.t_right + 3.2)

        for index, net in enumerate(BUS):
            self.add_spine(net, self.lane(net))
        self.add_spine("resp", self.resp_x)
        self.add_spine("resn", self.resn_x)
        self.add_spine("ton", gate_x(t, 0.4, 0))
        self.add_spine("ton", gate_x(self.t_right, 0.4, 0))
        self.add_spine("tonb", gate_x(t - 0.78, 0.4, 0))
        self.add_spine("tonb", gate_x(self.t_right + 0.78, 0.4, 0))
        self.add_spine("refon", gate_x(self.nand_x, 0.13, 0))
        self.add_spine("refoff", gate_x(self.nor_x, 0.13, 0))
        self.add_spine("trkebuf", -0.3)
        self.add_spine("trkeb", 0.3)
        for bit in BITS:
            self.add_spine("botp" + suffix(bit), self.channel_x(-1, bit))
            self.add_spine("botn" + suffix(bit), self.channel_x(1, bit))

    def channel_x(self, sign, name):
        return snap(sign * (-self.t + 1.7 + LANE * CHANNEL.index(name)))

    def lane(self, net):
        return snap(self.bus_x + LANE * BUS.index(net))

    def add_spine(self, net, x, spines=None):
        spines = self.spines if spines is None else spines
        spines.setdefault(net, [])
        if x not in spines[net]:
            spines[net].append(x)

    def slice_spines(self, local):
        """The lanes of the whole column and the slice's own spines, for one slice's route."""
        spines = {net: list(xs) for net, xs in self.spines.items()}
        for net, xs in local.items():
            for x in xs:
                self.add_spine(net, x, spines)
        return spines

    # switch slices, one a bit

    def bit_slice(self, bit, y):
        s = str(bit)
        bot_p, bot_n = "botp" + suffix(bit), "botn" + suffix(bit)
        source_p, source_n = ("vcm", "vcm") if bit == 5 else ("resp", "resn")
        (wn, fn), (wp, fp) = TRACKING[bit]
        ref_n, ref_p = REFERENCE.get(bit, (0.3, 0.5))
        inv_n, inv_p = (0.3, 0.6) if bit == 0 else (0.5, 1)
        nets = {k: k + s for k in ("gp", "gn", "gpb", "gnb", "dac", "nandmid", "nandlow",
                                       "normid", "norlow")}

        # break-before-make: the vrefp side waits for the vrefn switch to open, and back
        nets["wait_p"], nets["wait_n"] = nets["gnb"], nets["gpb"]

        nmos = Row(self.cell, "nmos", y, tracks=TRACKS)
        self.tracking(nmos, self.t, wn / fn, fn, bot_p, source_p, "ton", "top", False)
        nmos.group(self.ref_x, ref_n, 0.13, [bot_p, "vrefn"], [nets["gn"]], ["top"])
        self.logic(nmos, nets, 0.5, 0.5, inv_n, "vssa")
        if bit != 0:
            nmos.group(self.refn_x + 0.6, ref_n, 0.13, ["vrefn", bot_n], [nets["gpb"]], ["top"])
        self.tracking(nmos, self.t_right, wn / fn, fn, bot_n, source_n, "ton", "top", True)
        nmos.tie(self.left, self.right)

        y_p = snap(y + nmos.wmax + 3.56)
        pmos = Row(self.cell, "pmos", y_p, tracks=TRACKS)
        self.tracking(pmos, self.t - 0.78, wp / fp, fp, bot_p, source_p, "tonb", "bottom", False)
        pmos.group(self.ref_x + 0.6, ref_p, 0.13, [bot_p, "vrefp"], [nets["gp"]], ["bottom"])
        self.logic(pmos, nets, 0.5, 1, inv_p, "vdda")
        n_gate = "refoff" if bit == 0 else nets["gnb"]
        pmos.group(self.refn_x, ref_p, 0.13, ["vrefp", bot_n], [n_gate], ["bottom"])
        self.tracking(pmos, self.t_right + 0.78, wp / fp, fp, bot_n, source_n, "tonb", "bottom", True)
        tie_y = pmos.tie(self.left, self.right)
        box(self.cell, "NWell", self.left - 0.4, tie_y - 0.24, self.right + 0.4, pmos.top() + 0.31)
        implant(pmos)

        # local gate lines: one spine at each gate run, joined over the gap between the rows
        local = {}
        for net, x in ((nets["gp"], gate_x(self.inv_x, 0.13, 0)),
                       (nets["gp"], gate_x(self.ref_x + 0.6, 0.13, 0)),
                       (nets["gn"], gate_x(self.inv_x + 1.31, 0.13, 0)),
                       (nets["gn"], gate_x(self.ref_x, 0.13, 0)),
                       (nets["wait_p"], gate_x(self.nand_x, 0.13, 2)),
                       (nets["wait_n"], gate_x(self.nor_x, 0.13, 2)),
                       (n_gate, gate_x(self.refn_x, 0.13, 0))):
            self.add_spine(net, x, local)
        if bit != 0:
            self.add_spine(nets["gpb"], gate_x(self.refn_x + 0.6, 0.13, 0), local)
        self.slices.append(([nmos, pmos], self.slice_spines(local)))

        # names on the gate lines that sardac_bbm probes, so that an extraction which does not
        # match the schematic still calls them so
        n_bar, p_bar = snap(y + nmos.wmax + 0.38), snap(y_p - 0.38)
        self.names += [(nets["gp"], gate_x(self.ref_x + 0.6, 0.13, 0), p_bar),
                       (nets["gn"], gate_x(self.ref_x, 0.13, 0), n_bar)]
        if bit != 0:
            self.names += [(nets["gpb"], gate_x(self.refn_x + 0.6, 0.13, 0), n_bar),
                           (nets["gnb"], gate_x(self.refn_x, 0.13, 0), p_bar)]
        else:
            self.names += [(nets["gpb"], gate_x(self.nor_x, 0.13, 2), p_bar),
                           (nets["gnb"], gate_x(self.nand_x, 0.13, 2), p_bar)]

        low = snap(y + nmos.wmax + 0.38 + 0.6)
        joined = []
        for net, xs in sorted(local.items()):
            xs = sorted(set(xs + self.spines.get(net, [])))
            if len(xs) > 1:
                joined.append((net, xs))
        for k, (net, xs) in enumerate(joined):
            self.jumpers.append((net, xs, snap(low + JUMP * k)))
        return snap(y_p + pmos.wmax + 3.25)

    def tracking(self, row, x, w, fingers, bottom, source, gate, side, right):
        if fingers == 1:
            columns = [source, bottom] if right else [bottom, source]
        else:
            columns = [bottom, source, bottom]
        row.group(snap(x), w, 0.4, columns, [gate] * fingers, [side] * fingers)

    def logic(self, row, nets, w_nand, w_nor, w_inv, rail):
        sides = ["bottom", "top", "bottom"]
        if row.kind == "nmos":
            nand = [rail, nets["nandmid"], nets["nandlow"], nets["gp"]]
            nor = [rail, nets["gn"], rail, nets["gn"]]
        else:
            nand = [rail, nets["gp"], rail, nets["gp"]]
            nor = [rail, nets["normid"], nets["norlow"], nets["gn"]]
        row.group(self.nand_x, w_nand, 0.13, nand, ["refon", nets["dac"], nets["wait_p"]], sides)
        row.group(self.nor_x, w_nor, 0.13, nor, ["refoff", nets["dac"], nets["wait_n"]], sides)
        row.group(self.inv_x, w_inv, 0.13, [nets["gpb"], rail], [nets["gp"]], ["bottom"])
        row.group(self.inv_x + 1.31, w_inv, 0.13, [rail, nets["gnb"]], [nets["gn"]], ["bottom"])

    # shared buffers and break-before-make generator

    def shared_slice(self, y):
        nmos = Row(self.cell, "nmos", y, tracks=8)
        pmos_y = snap(y + nmos.wmax + 6.2)
        pmos = Row(self.cell, "pmos", pmos_y, tracks=8)

        # lanes that run through this slice stay clear of its gate spines
        taken = [(net, x) for net in ("vcm", "vssa", "vdda", "trk", "trke", "refon", "refoff", "ton", "tonb",
                                      "trkeb", "trkebuf")
                 for x in self.spines[net]]
        placed = {}
        local = {}
        x = snap(self.t - 5.0)
        for name, pair in SHARED:
            for attempt in range(200):
                runs = self.runs(pair, x)
                if not any((n1 != n2 or x1 != x2) and abs(x1 - x2) < 0.505
                           for n1, x1 in runs for n2, x2 in taken + runs):
                    break
                x = snap(x + 0.1)
            else:
                raise RuntimeError("shared slice: no place for %s" % name)
            end = x
            for spec, row in zip(pair, (nmos, pmos)):
                if spec is not None:
                    w, l, columns, names, sides = spec
                    end = max(end, row.group(x, w, l, columns, names, sides))
            taken += runs
            for net, gx in runs:
                self.add_spine(net, gx, local)
            placed[name] = x
            x = snap(end + 0.5)

        self.shared_left = snap(self.t - 5.5)
        self.shared_right = x
        nmos.tie(self.shared_left, x)
        tie_y = pmos.tie(self.shared_left, x)
        box(self.cell, "NWell", self.shared_left - 0.4, tie_y - 0.24, x + 0.4, pmos.top() + 0.31)
        implant(pmos)
        spines = self.slice_spines(local)
        self.slices.append(([nmos, pmos], spines))

        low = snap(y + nmos.wmax + 0.38 + 0.6)
        joined = ["trk", "trke", "trkbuf", "trkd", "trkeb", "ton", "tonb", "refon"]
        for k, net in enumerate(joined):
            xs = sorted(set(spines[net]))
            if len(xs) > 1:
                self.jumpers.append((net, xs, snap(low + JUMP * k)))
        return snap(pmos.top() + 0.31)

    # top-plate switches, mirrored about the axis so that both top plates see the same wiring

    def top_slice(self, y):
        nmos = Row(self.cell, "nmos", y, tracks=3)
        nmos.group(-TOP_SPINE + 0.1, 2, 0.4, ["topp", "vcm"], ["trkebuf"], ["top"])
        nmos.group(TOP_SPINE - 1.18, 2, 0.4, ["vcm", "topn"], ["trkebuf"], ["top"])
        nmos.tie(-TOP_SPINE - 1.0, TOP_SPINE + 1.0)
        pmos_y = snap(y + nmos.wmax + 3.56)
        pmos = Row(self.cell, "pmos", pmos_y, tracks=3)
        pmos.group(-TOP_SPINE + 0.1, 3, 0.4, ["topp", "vcm", "topp"], ["trkeb"] * 2, ["bottom"] * 2)
        pmos.group(TOP_SPINE - 1.96, 3, 0.4, ["topn", "vcm", "topn"], ["trkeb"] * 2, ["bottom"] * 2)
        tie_y = pmos.tie(-TOP_SPINE - 1.0, TOP_SPINE + 1.0)
        box(self.cell, "NWell", -TOP_SPINE - 1.4, tie_y - 0.24, TOP_SPINE + 1.4, pmos.top() + 0.31)
        implant(pmos)
        self.top_x = {"topp": -TOP_SPINE, "topn": TOP_SPINE}
        self.slices.append(([nmos, pmos], self.slice_spines({"topp": [-TOP_SPINE], "topn": [TOP_SPINE]})))
        self.top_y = snap(pmos.top() + 1.2)

    def runs(self, pair, x):
        found = []
        for spec in pair:
            if spec is None:
                continue
            w, l, columns, names, sides = spec
            previous = None
            for i, name in enumerate(names):
                if name != previous:
                    found.append((name, gate_x(x, l, i)))
                previous = name
        return found

    # capacitor arrays

    def draw_array(self, sign, y0):
        cell = self.cell
        top = "topp" if sign < 0 else "topn"
        bottom = "botp" if sign < 0 else "botn"

        def u(c):
            return snap(ARRAY_U + c * PITCH + RING_GAP * ((c > 0) + (c == CELLS - 1)))

        def y(r):
            return snap(y0 + r * PITCH + RING_GAP * ((r > 0) + (r == CELLS - 1)))

        def x(value):
            return snap(sign * value)

        def rect(layer, u1, y1, u2, y2):
            box(cell, layer, x(u1), y1, x(u2), y2)

        for c in range(CELLS):
            for r in range(CELLS):
                origin = u(c) if sign > 0 else -(u(c) + UNIT)
                device(cell, "cmim", {"w": "%gu" % UNIT, "l": "%gu" % UNIT}, snap(origin), y(r))

        # bottom plates down to their row's tracks on Metal3, which rise to Metal4 under the ring
        # plate and run out to their lanes in the channel
        for a in range(16):
            r = a + 1
            units = {}
            for k in range(16):
                units.setdefault(bit_of(a, k), []).append(k + 1)
            for bit, columns in units.items():
                net = bottom + suffix(bit)
                slot = slot_of(a, bit)
                ty = snap(y(r) - PLATE + TRACK_EDGE + SLOT_PITCH * slot)
                for c in columns:
                    cx = x(u(c) + UNIT / 2)
                    kit.cut(cell, "Via3", cx, ty)
                    box(cell, "Metal4", cx - 0.25, ty - 0.145, cx + 0.25, ty + 0.145)
                    kit.cut(cell, "Via4", cx, ty)

                # neighbouring slots turn a via pitch apart, since Magic joins Via3 cuts stacked
                # at the minimum track pitch
                turn = u(0) + 0.5 + TURN_STEP * (slot % 2)
                rect("Metal3", turn - 0.15, ty - 0.1, u(max(columns)) + UNIT / 2 + 0.15, ty + 0.1)
                kit.cut(cell, "Via3", x(turn), ty)
                lane = self.spines[net][0]
                box(cell, "Metal4", min(lane, x(turn)) - 0.15, ty - 0.1, max(lane, x(turn)) + 0.15, ty + 0.1)
                kit.cut(cell, "Via3", lane, ty)
                self.array_tracks.setdefault(net, []).append(ty)

        # vssa shield on Metal4 under every gap between plates, so that no bottom-plate track sees
        # the TopMetal1 above a gap. without it the tracks near a plate's edge, and those that
        # cross many gaps for few units, made their bits heavy. the strips reach the ring's Metal5
        # at both ends, and the outer ones cover the TopMetal1 overhang
        def gaps(at):
            inner = [(at(k) + UNIT + PLATE, at(k + 1) - PLATE) for k in range(1, 16)]
            outer = [(at(1) - PLATE - OVERHANG, at(1) - PLATE),
                     (at(16) + UNIT + PLATE, at(16) + UNIT + PLATE + OVERHANG)]
            return inner + outer

        columns, rows = gaps(u), gaps(y)
        for g1, g2 in columns:
            rect("Metal4", g1, y(0), g2, y(17) + UNIT)
            for r in (0, 17):
                kit.cut(cell, "Via4", x((g1 + g2) / 2), y(r) + UNIT / 2)
        for g1, g2 in rows:
            rect("Metal4", columns[-2][0], g1, columns[-1][1], g2)

        # top plates joined on TopMetal1, and a strap out through the exit unit of the top ring row
        margin = PLATE + OVERHANG
        sheet_top = y(16) + UNIT + margin
        rect("TopMetal1", u(1) - margin, y(1) - margin, u(16) + UNIT + margin, sheet_top)
        strap = (u(EXIT_COLUMN) - 0.34, u(EXIT_COLUMN) + 1.49)
        rect("TopMetal1", strap[0], sheet_top, strap[1], self.top_y + 1.6)
        self.straps[top] = snap(sign * (strap[0] + strap[1]) / 2)

        # dummy ring: both plates on vssa, so that it loads neither the top plate nor a bit
        band = (u(0) - PLATE, y(0) - PLATE, u(17) + UNIT + PLATE, y(17) + UNIT + PLATE)
        rect("Metal5", band[0], band[1], u(0) + UNIT + PLATE, band[3])
        rect("Metal5", u(17) - PLATE, band[1], u(17) + 2.74, band[3])
        rect("Metal5", band[0], band[1], band[2], y(0) + UNIT + PLATE)
        rect("Metal5", band[0], y(17) - PLATE, band[2], band[3])
        rect("TopMetal1", u(0) - 0.56, y(0) - 0.56, u(0) + UNIT + 0.06, y(17) + UNIT + 0.56)
        rect("TopMetal1", u(17) - 0.06, y(0) - 0.56, u(17) + 2.9, y(17) + UNIT + 0.56)
        rect("TopMetal1", u(0) - 0.56, y(0) - 0.56, u(17) + 2.9, y(0) + UNIT + 0.06)
        rect("TopMetal1", u(0) - 0.56, y(17) - 0.06, u(EXIT_COLUMN - 1) + UNIT + 0.06, y(17) + UNIT + 0.56)
        rect("TopMetal1", u(EXIT_COLUMN + 1) - 0.06, y(17) - 0.06, u(17) + 2.9, y(17) + UNIT + 0.56)
        for r in range(CELLS):
            cy = y(r) + UNIT / 2
            rect("TopVia1", u(17) + 1.99, cy - 0.21, u(17) + 2.41, cy + 0.21)
        self.ring_edge[top] = x(u(0) - PLATE)
        self.array_span = (y(0) - PLATE, y(17) + UNIT + PLATE)

    # wiring

    def draw(self):
        y = 2.5
        gaps = []
        for bit in reversed(BITS):
            top = self.bit_slice(bit, y)
            gaps.append(snap(top - 2.2))
            y = snap(top)
        shared_y = y
        self.straps = {}
        self.ring_edge = {}
        self.top_y = 0
        # the top slice sets top_y, which the straps need, so both are drawn first
        self.top_slice(self.shared_slice(shared_y) + 2.2)
        array_top = snap(shared_y - 3.0)
        y0 = snap(array_top - (CELLS - 1) * PITCH - UNIT - PLATE - 0.6)
        for sign in (-1, 1):
            self.draw_array(sign, y0)

        drawn = {}
        for rows, spines in self.slices:
            for net, pieces in kit.route(self.cell, rows, spines).items():
                drawn.setdefault(net, []).extend(pieces)

        # lanes of the whole column, each joined from slice to slice
        for net, xs in self.spines.items():
            for lx in xs:
                pieces = [p for p in drawn.get(net, []) if abs(p[0] - lx) < 1e-6]
                if len(pieces) > 1:
                    self.reach(drawn, net, lx, min(p[1] for p in pieces) + 0.15)
                    self.reach(drawn, net, lx, max(p[2] for p in pieces) - 0.15)

        # jumpers on Metal4 between the rows of a slice
        for net, xs, jy in self.jumpers:
            for jx in xs:
                self.reach(drawn, net, jx, jy)
                kit.cut(self.cell, "Via3", jx, jy)
            box(self.cell, "Metal4", min(xs) - 0.15, jy - 0.15, max(xs) + 0.15, jy + 0.15)

        # bottom-plate lanes up to their array tracks
        for net, ys in self.array_tracks.items():
            lane = self.spines[net][0]
            self.reach(drawn, net, lane, min(ys) - 0.1)
            self.reach(drawn, net, lane, max(ys) + 0.1)

        # ring to vssa on Metal5, across the channel in the gap between two slices
        middle = sum(self.array_span) / 2
        ring_y = min((g for g in gaps if self.array_span[0] + 2 < g < self.array_span[1] - 2),
                     key=lambda g: abs(g - middle))
        vssa = self.lane("vssa")
        via(self.cell, vssa, ring_y, "Metal3", "Metal5")
        for edge in self.ring_edge.values():
            box(self.cell, "Metal5", min(edge, vssa), ring_y - 0.5, max(edge, vssa), ring_y + 0.5)

        # top plates: strap, TopVia1 and Metal5 over to the switches' spines
        conn_y = self.top_y
        for net, tx in self.top_x.items():
            self.reach(drawn, net, tx, conn_y)
            via(self.cell, tx, conn_y, "Metal3", "Metal5")
            sx = self.straps[net]
            box(self.cell, "Metal5", min(sx, tx) - 0.31, conn_y - 0.31, max(sx, tx) + 0.31, conn_y + 0.31)
            box(self.cell, "TopVia1", sx - 0.21, conn_y - 0.21, sx + 0.21, conn_y + 0.21)

        for net, nx, ny in self.names:
            text = pya.DText(net, pya.DTrans(nx, ny))
            text.size = 0.1
            self.cell.shapes(kit.layer(self.cell.layout(), "Metal3.text")).insert(text)

        # ports: lanes down to the lower edge, top plates on TopMetal1 at the upper edge
        bottom = 0.0
        for net in BUS + ["resp", "resn"]:
            lx = self.spines[net][0]
            self.reach(drawn, net, lx, bottom)
            label(self.cell, "Metal3", net, lx - 0.15, bottom, lx + 0.15, bottom + 1.0)
        for net, sx in self.straps.items():
            label(self.cell, "TopMetal1", net, sx - 0.82, self.top_y + 0.6, sx + 0.82, self.top_y + 1.6)

    def reach(self, drawn, net, x, y):
        """Stretch the spine of net at x so that it covers y."""
        spans = [(y1, y2) for sx, y1, y2 in drawn.get(net, []) if abs(sx - x) < 1e-6]
        if not spans:
            y1, y2 = y - 0.25, y + 0.25
        else:
            y1 = min(min(s[0] for s in spans), y - 0.15)
            y2 = max(max(s[1] for s in spans), y + 0.15)
        box(self.cell, "Metal3", x - 0.15, y1, x + 0.15, y2)
        drawn.setdefault(net, []).append((x, y1, y2))


# shared slice, left to right: nmos and pmos group of each pair (w, l, columns, gates, sides).
# gates of different nets sit in groups of their own, so that their spines are a lane apart
SHARED = [
    ("trke", ((1, 0.13, ["trkeb", "vssa"], ["trke"], None),
              (2, 0.13, ["trkeb", "vdda"], ["trke"], None))),
    ("trkeb", ((1, 0.13, ["trkebuf", "vssa"], ["trkeb"], None),
               (2, 0.13, ["trkebuf", "vdda"], ["trkeb"], None))),
    ("trk", ((0.5, 0.13, ["trkb", "vssa"], ["trk"], None),
             (1, 0.13, ["trkb", "vdda"], ["trk"], None))),
    ("trkb", ((1, 0.13, ["trkbuf", "vssa"], ["trkb"], None),
              (2, 0.13, ["trkbuf", "vdda"], ["trkb"], None))),
    ("delay1", ((0.3, 4, ["trkdb", "vssa"], ["trkbuf"], None),
                (0.3, 4, ["trkdb", "vdda"], ["trkbuf"], None))),
    ("delay2", ((0.3, 4, ["trkds", "vssa"], ["trkdb"], None),
                (0.3, 4, ["trkds", "vdda"], ["trkdb"], None))),
    ("square1", ((0.5, 0.13, ["trkdsb", "vssa"], ["trkds"], None),
                 (1, 0.13, ["trkdsb", "vdda"], ["trkds"], None))),
    ("square2", ((1, 0.13, ["trkd", "vssa"], ["trkdsb"], None),
                 (2, 0.13, ["trkd", "vdda"], ["trkdsb"], None))),
    ("tonnand_a", ((1, 0.13, ["vssa", "tonmid"], ["trkbuf"], None),
                   (1, 0.13, ["vdda", "tonnand"], ["trkbuf"], None))),
    ("tonnand_b", ((1, 0.13, ["tonmid", "tonnand"], ["trkd"], None),
                   (1, 0.13, ["tonnand", "vdda"], ["trkd"], None))),
    ("refon_a", ((1, 0.13, ["vssa", "refon"], ["trkbuf"], None),
                 (2, 0.13, ["vdda", "ronmid"], ["trkbuf"], None))),
    ("refon_b", ((1, 0.13, ["refon", "vssa"], ["trkd"], None),
                 (2, 0.13, ["ronmid", "refon", "ronmid"], ["trkd", "trkd"], None))),
    ("refon_c", (None, (2, 0.13, ["ronmid", "vdda"], ["trkbuf"], None))),
    ("refoff", ((1, 0.13, ["refoff", "vssa"], ["refon"], None),
                (2, 0.13, ["refoff", "vdda"], ["refon"], None))),
    ("ton", ((2, 0.13, ["ton", "vssa", "ton"], ["tonnand"] * 2, None),
             (2, 0.13, ["ton", "vdda", "ton", "vdda", "ton"], ["tonnand"] * 4, None))),
    ("tonb", ((2, 0.13, ["tonb", "vssa", "tonb", "vssa", "tonb"], ["ton"] * 4, None),
              (2, 0.13, ["tonb", "vdda"] * 4 + ["tonb"], ["ton"] * 8, None))),
]


# the top plates come down on spines this far either side of the axis
TOP_SPINE = 10.0


def draw(layout):
    cell = layout.create_cell("sardac")
    Sardac(cell).draw()
    bbox = cell.dbbox()
    cell.transform(pya.DTrans(-bbox.left, -bbox.bottom))
    return cell
