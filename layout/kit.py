import pya

LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "NWell": (31, 0),
    "pSD": (14, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# via size, pitch inside an array, and enclosure by the metal below and above
VIA_RULES = {
    "Via1": (0.19, 0.48, 0.05, 0.05),
    "Via2": (0.19, 0.48, 0.05, 0.05),
    "Via3": (0.19, 0.48, 0.05, 0.05),
    "Via4": (0.19, 0.48, 0.05, 0.05),
    "TopVia1": (0.42, 0.84, 0.1, 0.42),
}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def layer(layout, name):
    if name.endswith(".pin"):
        number, _ = LAYERS[name[:-4]]
        return layout.layer(number, 2)
    if name.endswith(".text"):
        number, _ = LAYERS[name[:-5]]
        return layout.layer(number, 25)
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, x1, y1, x2, y2):
    layout = cell.layout()
    shape = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(layout, name)).insert(shape)
    return shape


def wire(cell, metal, x1, y1, x2, y2, width):
    """Straight horizontal or vertical wire from center point to center point."""
    half = width / 2
    if abs(y1 - y2) < 1e-6:
        return box(cell, metal, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    if abs(x1 - x2) < 1e-6:
        return box(cell, metal, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    raise ValueError("wire must be straight")


def device(cell, name, params, x=0.0, y=0.0, mirror=False, rotation=0):
    """Place a PCell of the kit at (x, y); mirror flips it about the y axis before rotation."""
    child = cell.layout().create_cell(name, LIBRARY, params)
    if child is None:
        raise RuntimeError("no PCell %s in %s" % (name, LIBRARY))
    if mirror:
        trans = pya.DCplxTrans(1.0, 180 + rotation, True, snap(x), snap(y))
    else:
        trans = pya.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
    return cell.insert(pya.DCellInstArray(child.cell_index(), trans))


def via(cell, x, y, bottom, top, columns=1, rows=1, grow=True):
    """Via stack centered at (x, y) from metal bottom to metal top.

    grow=False keeps every pad at its enclosure, for vias that land on a wire.
    """
    low = METALS.index(bottom)
    high = METALS.index(top)
    for level in range(low, high):
        name = VIAS[level]
        size, pitch, below, above = VIA_RULES[name]
        width = (columns - 1) * pitch + size
        height = (rows - 1) * pitch + size
        for i in range(columns):
            for j in range(rows):
                cx = x - (width - size) / 2 + i * pitch
                cy = y - (height - size) / 2 + j * pitch
                box(cell, name, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        pad(cell, METALS[level], x, y, width / 2 + below, height / 2 + below, grow)
        pad(cell, METALS[level + 1], x, y, width / 2 + above, height / 2 + above, grow)


def cut(cell, name, x, y):
    """A single via cut with no pads, for a via that lands on wires on both sides."""
    half = VIA_RULES[name][0] / 2
    box(cell, name, x - half, y - half, x + half, y + half)


def pad(cell, metal, x, y, half_x, half_y, grow=True):
    # small pads grow to the metal's minimum area
    least = 0.09 if metal == "Metal1" else 0.144
    if not grow:
        least = 0
    if metal == "TopMetal1":
        half_x = max(half_x, 0.82)
        half_y = max(half_y, 0.82)
    while 4 * half_x * half_y < least + 1e-6:
        half_x += 0.01
        half_y += 0.01
    box(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


def label(cell, metal, name, x1, y1, x2, y2):
    """Port: metal, pin shape and text, all on one rectangle."""
    box(cell, metal, x1, y1, x2, y2)
    box(cell, metal + ".pin", x1, y1, x2, y2)
    text = pya.DText(name, pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
    text.size = 0.2
    cell.shapes(layer(cell.layout(), metal + ".text")).insert(text)


def tie(cell, kind, x, y, width, length):
    """Substrate (ptap1) or well (ntap1) tie with its lower left corner at (x, y)."""
    return device(cell, kind, {"w": "%gu" % width, "l": "%gu" % length}, x, y)


TRACK = 0.5
GATE_OFFSET = 0.38


class Row:
    """Abutted single-finger devices on one baseline, wired on Metal1 and Metal2.

    Source and drain columns reach Metal2 tracks over the active area, gates are contacted on
    Metal1 bars above (side "top") or below ("bottom") every active area of the row.
    """

    def __init__(self, cell, kind, y, tie_net=None, tracks=1):
        self.cell = cell
        self.kind = kind
        self.y = y
        self.least = 0.245 + TRACK * (tracks - 1)
        self.tie_net = tie_net or ("vssa" if kind == "nmos" else "vdda")
        self.groups = []
        self.ties = []
        self.segments = []

    def group(self, x, w, l, columns, gates, sides=None):
        if len(columns) != len(gates) + 1:
            raise ValueError("a group needs one column more than it has gates")
        sides = sides or ["top"] * len(gates)
        pitch = snap(0.38 + l)
        for i in range(len(gates)):
            device(self.cell, self.kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": 1},
                   x + i * pitch, self.y)
        entry = {
            "x": x, "w": w, "l": l, "pitch": pitch, "columns": columns, "gates": gates,
            "sides": sides,
            "column_x": [snap(x + 0.15 + i * pitch) for i in range(len(columns))],
            "gate_x": [snap(x + 0.34 + l / 2 + i * pitch) for i in range(len(gates))],
        }
        self.groups.append(entry)
        return snap(x + len(gates) * pitch + 0.3)

    def tie(self, x1, x2, y=None, above=False):
        """Tie strip under the row, over it (above) or at the given lower edge."""
        height = 0.78 if self.kind == "nmos" else 1.0
        if y is None and above:
            y = self.top() + 0.6
        elif y is None:
            y = self.y - GATE_OFFSET - 0.15 - 0.6 - height
        kind = "ptap1" if self.kind == "nmos" else "ntap1"
        tie(self.cell, kind, x1, y, x2 - x1, height)
        self.ties.append((x1, x2, y + height / 2))
        return y

    def strap(self, net, x1, x2):
        """Metal2 track over the row that joins every spine of net between x1 and x2."""
        self.segments.append({"net": net, "x1": x1, "x2": x2, "y": None, "width": 0.2,
                              "vias": [], "columns": [], "kind": "track"})

    @property
    def wmax(self):
        """Height of the source and drain area, the widest device or the tracks asked for."""
        return max([group["w"] for group in self.groups] + [self.least])

    def gate_y(self, side):
        if side == "top":
            return snap(self.y + self.wmax + GATE_OFFSET)
        return snap(self.y - GATE_OFFSET)

    def track_y(self, index):
        return snap(self.y + 0.15 + TRACK * index)

    @property
    def tracks(self):
        return int((self.wmax + 0.05 - 0.15 - 0.145) / TRACK + 1e-6) + 1

    def top(self):
        return self.gate_y("top") + 0.15

    def draw_gates(self):
        cell = self.cell
        for group in self.groups:
            for side in ("top", "bottom"):
                bar_y = self.gate_y(side)
                run = []
                fingers = [i for i, s in enumerate(group["sides"]) if s == side]
                for i in fingers:
                    gx = group["gate_x"][i]
                    half = min(group["l"], 1.0) / 2
                    wide = max(half, 0.15)
                    if side == "top":
                        box(cell, "GatPoly", gx - half, self.y + group["w"], gx + half, bar_y - 0.15)
                    else:
                        box(cell, "GatPoly", gx - half, bar_y + 0.15, gx + half, self.y)
                    box(cell, "GatPoly", gx - wide, bar_y - 0.15, gx + wide, bar_y + 0.15)
                    box(cell, "Cont", gx - 0.08, bar_y - 0.08, gx + 0.08, bar_y + 0.08)
                    if run and group["gates"][run[-1]] != group["gates"][i]:
                        self._bar(group, run, bar_y)
                        run = []
                    run.append(i)
                if run:
                    self._bar(group, run, bar_y)

    def _bar(self, group, run, bar_y):
        x1 = group["gate_x"][run[0]] - 0.13
        x2 = group["gate_x"][run[-1]] + 0.13
        if x2 - x1 < 0.32:
            x1, x2 = x1 - 0.03, x2 + 0.03
        net = group["gates"][run[0]]

        # a single finger whose gate is one of its own columns (a dummy or a diode) ties on metal1
        if len(run) == 1:
            i = run[0]
            last = len(group["gates"]) - 1
            left, right = group["columns"][i] == net, group["columns"][i + 1] == net
            if left and right:
                right = i == last and i != 0
                left = not right
            if left or right:
                column = group["column_x"][i if left else i + 1]
                x1, x2 = min(x1, column - 0.08), max(x2, column + 0.08)
                box(self.cell, "Metal1", x1, bar_y - 0.15, x2, bar_y + 0.15)
                if bar_y > self.y:
                    box(self.cell, "Metal1", column - 0.08, self.y + group["w"] - 0.1,
                        column + 0.08, bar_y)
                else:
                    box(self.cell, "Metal1", column - 0.08, bar_y, column + 0.08, self.y + 0.1)
                return

        box(self.cell, "Metal1", x1, bar_y - 0.15, x2, bar_y + 0.15)
        vias = [group["gate_x"][i] for i in run]
        self.segments.append({"net": net, "x1": x1, "x2": x2, "y": bar_y, "width": 0.3,
                              "vias": vias, "kind": "gate"})

    def collect_columns(self):
        """One segment a net over the active area, with the columns that it contacts."""
        nets = {}
        for group in self.groups:
            for net, x in zip(group["columns"], group["column_x"]):
                if net is None:
                    continue
                nets.setdefault(net, []).append((x, group))
        for net, columns in nets.items():
            xs = [x for x, _ in columns]
            self.segments.append({"net": net, "x1": min(xs) - 0.145, "x2": max(xs) + 0.145,
                                  "y": None, "width": 0.2, "vias": xs, "columns": columns,
                                  "kind": "track"})
        for x1, x2, y in self.ties:
            xs = [snap(x) for x in frange(x1 + 0.5, x2 - 0.5, 2.0)]
            self.segments.append({"net": self.tie_net, "x1": x1 + 0.21, "x2": x2 - 0.21,
                                  "y": y, "width": 0.3, "vias": xs, "kind": "tie"})


def frange(start, stop, step):
    values = []
    value = start
    while value <= stop + 1e-9:
        values.append(value)
        value += step
    if not values:
        values.append((start + stop) / 2)
    return values


def route(cell, rows, spines):
    """Join every row segment to the nearest Metal3 spine of its net.

    spines maps a net to the x positions of its vertical Metal3 spines. Returns the drawn
    spines as {net: [(x, y1, y2), ...]}.
    """
    reach = {}
    for row in rows:
        row.draw_gates()
        row.collect_columns()
        for segment in row.segments:
            segment["row"] = row
    segments = [s for row in rows for s in row.segments]

    for segment in segments:
        xs = spines.get(segment["net"], [])
        inside = [x for x in xs if segment["x1"] - 1e-6 <= x <= segment["x2"] + 1e-6]
        if inside:
            segment["spines"] = inside
        elif xs:
            middle = (segment["x1"] + segment["x2"]) / 2
            segment["spines"] = [min(xs, key=lambda x: abs(x - middle))]
        else:
            segment["spines"] = []
        for x in segment["spines"]:
            segment["x1"] = min(segment["x1"], x - 0.2)
            segment["x2"] = max(segment["x2"], x + 0.2)

    for row in rows:
        tracks = [s for s in row.segments if s["kind"] == "track"]
        tracks.sort(key=lambda s: s["x1"])
        used = []
        for segment in tracks:
            for index in range(row.tracks):
                if all(not (s["x1"] < segment["x2"] + 0.3 and segment["x1"] < s["x2"] + 0.3)
                       for s in used if s["index"] == index):
                    segment["index"] = index
                    segment["y"] = row.track_y(index)
                    used.append(segment)
                    break
            else:
                raise RuntimeError("row at y=%g: no track left for %s" % (row.y, segment["net"]))

    for segment in segments:
        least = 0.15 / segment["width"] + 0.01
        if segment["x2"] - segment["x1"] < least:
            grow = (least - segment["x2"] + segment["x1"]) / 2
            segment["x1"] -= grow
            segment["x2"] += grow

    check_overlaps(segments)

    for segment in segments:
        y = segment["y"]
        half = segment["width"] / 2
        box(cell, "Metal2", segment["x1"], y - half, segment["x2"], y + half)
        for x in segment["vias"]:
            if segment["kind"] == "track":
                row = segment["row"]
                group = [g for cx, g in segment["columns"] if abs(cx - x) < 1e-6][0]
                top = y + 0.145
                if top > row.y + group["w"]:
                    box(cell, "Metal1", x - 0.08, row.y + group["w"] - 0.1, x + 0.08, top)
                # taller than wide, so that a single pad meets the metal1 minimum area
                box(cell, "Metal1", x - 0.145, y - 0.185, x + 0.145, y + 0.145)
            elif segment["kind"] == "tie":
                box(cell, "Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
            cut(cell, "Via1", x, y)
        for x in segment["spines"]:
            cut(cell, "Via2", x, y)
            reach.setdefault((segment["net"], x), []).append(y)

    drawn = {}
    for (net, x), ys in sorted(reach.items()):
        y1, y2 = min(ys) - 0.15, max(ys) + 0.15
        if y2 - y1 < 0.5:
            y1, y2 = (y1 + y2) / 2 - 0.25, (y1 + y2) / 2 + 0.25
        for other, columns in drawn.items():
            for ox, oy1, oy2 in columns:
                if other != net and abs(ox - x) < 0.51 and oy1 < y2 + 0.21 and y1 < oy2 + 0.21:
                    raise RuntimeError("Metal3 spines of %s and %s meet at x=%g" % (net, other, x))
        box(cell, "Metal3", x - 0.15, y1, x + 0.15, y2)
        drawn.setdefault(net, []).append((x, y1, y2))
    return drawn


def check_overlaps(segments):
    """Metal2 segments of different nets must keep their distance."""
    for i, a in enumerate(segments):
        for b in segments[i + 1:]:
            if a["net"] == b["net"]:
                continue
            gap_y = abs(a["y"] - b["y"]) - (a["width"] + b["width"]) / 2
            if gap_y >= 0.21 + 0.045:
                continue
            if a["x1"] < b["x2"] + 0.3 and b["x1"] < a["x2"] + 0.3:
                raise RuntimeError("Metal2 of %s at y=%g meets %s at y=%g" % (
                    a["net"], a["y"], b["net"], b["y"]))
