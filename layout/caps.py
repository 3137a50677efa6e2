import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
sys.path += [kit + "/libs.tech/klayout/python", kit + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import klayout.db as db

sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

layers = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "pplus": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "topvia2": (133, 0), "tm2": (134, 0),
}
metals = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
cuts = ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]

# via size and the pad each metal needs around it
cut_size = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42, "topvia2": 0.9}
pad_size = {"m1": 0.4, "m2": 0.4, "m3": 0.4, "m4": 0.4, "m5": 0.62, "tm1": 1.9, "tm2": 2.0}

wire = 0.26
track_pitch = 0.6
track_width = 0.3


def read_subckt(path, name):
    devices, inside = [], False
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            if inside:
                ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "xX":
            params = dict(word.split("=") for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices.append((words[0], plain[:-1], plain[-1], params))
    return ports, devices


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in layers.items()}
        self.cells = {}

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            static = self.layout.convert_cell_to_static(cell.cell_index())
            self.layout.delete_cell(cell.cell_index())
            label = "_".join([kind] + [value.replace(".", "p") for _, value in sorted(params.items())])
            self.layout.rename_cell(static, label)
            self.cells[key] = self.layout.cell(static)
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        number = layers[layer]
        index = self.layout.layer(number[0], 25)
        self.top.shapes(index).insert(db.DText(text, db.DTrans(x, y)))

    def stack(self, x, y, low, high):
        first, last = metals.index(low), metals.index(high)
        for level in range(first, last + 1):
            self.square(metals[level], x, y, pad_size[metals[level]])
        for level in range(first, last):
            self.square(cuts[level], x, y, cut_size[cuts[level]])

    def bounds(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.index[layer]))
        return sorted((box.to_dtype(self.layout.dbu) for box in (p.bbox() for p in region.merged().each())),
                      key=lambda box: box.left)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


def mos(drawing, kind, params, x, y):
    """Place a MOS with its gate fingers joined below the active area.

    Returns the Metal2 feed points: (x, y) of each source/drain strip, in order, and of the gate.
    The gate contact sits right of the last strip so that every feed can run straight up.
    """
    cell = drawing.pcell(kind, {"w": params["w"], "l": params["l"], "ng": params.get("ng", "1")})
    drawing.place(cell, x, y)
    strips = [box for box in drawing.bounds(cell, "m1") if box.bottom >= -0.001]
    fingers = drawing.bounds(cell, "poly")
    top = strips[0].top
    feeds = []
    for strip in strips:
        centre = x + strip.center().x
        drawing.box("m1", centre - 0.145, y + top - 0.29, centre + 0.145, y + top)
        drawing.square("via1", centre, y + top - 0.145, 0.19)
        feeds.append((centre, y + top - 0.29))

    gate = feeds[-1][0] + 0.62
    drawing.box("poly", x + fingers[0].left, y - 0.48, gate + 0.15, y - 0.18)
    drawing.square("cont", gate, y - 0.33, 0.16)
    drawing.box("m1", gate - 0.18, y - 0.475, gate + 0.18, y - 0.185)
    drawing.square("via1", gate, y - 0.33, 0.19)
    feeds.append((gate, y - 0.475))
    return feeds, gate + 0.8


class Channel:
    """Metal3 tracks, one a net, that Metal2 feeds from below and Metal4 drops from above meet."""

    def __init__(self, drawing, nets, top, pitch=track_pitch):
        self.drawing = drawing
        self.y = {net: top - index * pitch for index, net in enumerate(nets)}
        self.span = {net: [] for net in nets}

    def rise(self, net, x, y):
        track = self.y[net]
        self.drawing.box("m2", x - wire / 2, y, x + wire / 2, track + 0.145)
        self.drawing.square("via2", x, track, 0.19)
        self.span[net].append(x)

    def drop(self, net, x, y):
        track = self.y[net]
        self.drawing.box("m4", x - wire / 2, track - 0.145, x + wire / 2, y)
        self.drawing.square("via3", x, track, 0.19)
        self.span[net].append(x)

    def finish(self, ports):
        for net, points in self.span.items():
            start = min(points) - 0.3
            self.drawing.box("m3", start, self.y[net] - track_width / 2, max(points) + 0.3,
                             self.y[net] + track_width / 2)
            if net in ports:
                self.drawing.label("m3", start + 0.15, self.y[net], net)


def mos_width(drawing, kind, params):
    cell = drawing.pcell(kind, {"w": params["w"], "l": params["l"], "ng": params.get("ng", "1")})
    return [box for box in drawing.bounds(cell, "m1") if box.bottom >= -0.001][-1].center().x + 1.42


def device_row(drawing, devices, channel, x, y, pinned=None, keepout=()):
    """nMOS from x to the right, then pMOS in one n-well, each feed raised to its track.

    pinned places a device at a given x, the others filling the row up to it. No device covers a
    keepout span, where a drop from above must not run over a feed.
    Returns the extents of the two regions for their body taps.
    """
    pinned = pinned or {}
    regions = {}
    for kind in ("sg13_lv_nmos", "sg13_lv_pmos"):
        start = x
        queue = [device for device in devices if device[2] == kind and device[0] not in pinned]
        waiting = sorted((device for device in devices if device[2] == kind and device[0] in pinned),
                         key=lambda device: pinned[device[0]])
        while queue or waiting:
            if waiting and (not queue or x + mos_width(drawing, kind[8:], queue[0][3]) > pinned[waiting[0][0]]):
                device = waiting.pop(0)
                x = max(x, pinned[device[0]])
            else:
                device = queue.pop(0)
            name, nodes, model, params = device
            width = mos_width(drawing, kind[8:], params)
            for low, high in keepout:
                if x < high and x + width > low:
                    x = high
            drain, gate, source = nodes[:3]
            feeds, x = mos(drawing, kind[8:], params, x, y)
            for index, (fx, fy) in enumerate(feeds[:-1]):
                channel.rise(source if index % 2 == 0 else drain, fx, fy)
            channel.rise(gate, *feeds[-1])
        regions[kind] = (start, x)
        x += 2.0
    return regions, x


def body_taps(drawing, regions, channel, y, top):
    """ptap under the nMOS and ntap under the pMOS, on rails tied to the VSS and VDD tracks."""
    left, right = regions["sg13_lv_nmos"]
    tap = drawing.pcell("ptap1", {"w": f"{right - left:.2f}u", "l": "0.6u"})
    drawing.place(tap, left, y - 0.6)
    drawing.box("m1", left - 1.0, y - 0.43, right, y - 0.17)
    drawing.square("m1", left - 0.6, y - 0.3, 0.4)
    drawing.square("via1", left - 0.6, y - 0.3, 0.19)
    channel.rise("VSS", left - 0.6, y - 0.5)

    left, right = regions["sg13_lv_pmos"]
    tap = drawing.pcell("ntap1", {"w": f"{right - left:.2f}u", "l": "1u"})
    drawing.place(tap, left, y - 1.0)
    drawing.box("nwell", left - 0.6, y - 1.6, right + 0.2, top + 0.6)
    drawing.box("m1", left - 1.0, y - 0.97, left + 0.5, y - 0.03)
    drawing.square("via1", left - 0.6, y - 0.5, 0.19)
    channel.rise("VDD", left - 0.6, y - 0.7)


class UnitArray:
    """Unit capacitors on a grid with a ring of dummies.

    grid holds one entry a core slot, row by row from the top: a key of units, or "dummy" for a core
    dummy at the end of a row, which joins the ring. Every unit's bottom plate drops on Metal4 to its track.
    """

    def __init__(self, drawing, size, pitch_x, pitch_y, grid, x, y):
        self.drawing, self.size = drawing, size
        self.pitch_x, self.pitch_y = pitch_x, pitch_y
        self.rows, self.cols = len(grid) + 2, len(grid[0]) + 2
        self.grid = grid
        self.x, self.y = x, y
        self.plate = max(1.9, size - 0.71)
        self.cell = drawing.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"})

    def origin(self, row, col):
        return self.x + col * self.pitch_x, self.y + (self.rows - 1 - row) * self.pitch_y

    def centre(self, row, col):
        x, y = self.origin(row, col)
        return x + self.size / 2, y + self.size / 2

    def draw(self, units, channel):
        drawing, size = self.drawing, self.size
        ring = []
        for row in range(self.rows):
            for col in range(self.cols):
                x, y = self.origin(row, col)
                drawing.place(self.cell, x, y)
                inner = 0 < row < self.rows - 1 and 0 < col < self.cols - 1
                key = self.grid[row - 1][col - 1] if inner else "dummy"
                if key == "dummy":
                    ring.append((row, col))
                    continue
                top, bottom = units[key].pop(0)
                drawing.square("tm1", *self.centre(row, col), self.plate)
                offset = -0.4 + 0.68 * (row - 1) if size < 2 else 0.6 + 1.2 * (row - 1)
                drawing.square("via4", x + offset, y - 0.3, 0.19)
                drawing.square("m4", x + offset, y - 0.3, 0.4)
                channel.drop(bottom, x + offset, y - 0.3)
        self.tie = self.ring(ring)

    def ring(self, slots):
        """Dummies share one Metal5 and one TopMetal1 sheet, joined by TopVia1 in the gaps, so each is shorted."""
        drawing, size = self.drawing, self.size
        margin = (self.plate - size) / 2
        for row, col in slots:
            x, y = self.origin(row, col)
            for other in ((row, col + 1), (row + 1, col)):
                if other not in slots:
                    continue
                ox, oy = self.origin(*other)
                drawing.box("m5", min(x, ox) - 0.6, min(y, oy) - 0.6, max(x, ox) + size + 0.6, max(y, oy) + size + 0.6)
                drawing.box("tm1", min(x, ox) - margin, min(y, oy) - margin,
                            max(x, ox) + size + margin, max(y, oy) + size + margin)
                drawing.square("topvia1", (x + ox + size) / 2, (y + oy + size) / 2, 0.42)
        x, y = self.origin(self.rows - 1, 0)
        return x + size / 2, y - 0.3

    def span(self, row):
        cols = [col for col in range(1, self.cols - 1) if self.grid[row - 1][col - 1] != "dummy"]
        return self.centre(row, cols[0]), self.centre(row, cols[-1])

    def sheets(self):
        """A TopMetal1 band over each core row. Rows of one net are joined outside the array, because a
        band across the gap between rows would cover the other side's bottom-plate drops there."""
        half = self.plate / 2
        for row in range(1, self.rows - 1):
            (left, y), (right, _) = self.span(row)
            self.drawing.box("tm1", left - half, y - half, right + half, y + half)

    def spine(self, rows, side, x, reach=None):
        """TopMetal2 from the end unit of each row over the ring to one spine outside it.

        reach gives the rows the spine runs past, so that both sides' spines can load their nets alike.
        """
        ends = [self.hop(row, side, x) for row in rows]
        span = [self.centre(row, 0)[1] for row in reach or rows]
        self.drawing.box("tm2", x - 1.0, min(span) - 1.0, x + 1.0, max(span) + 1.0)
        return min(ends)

    def hop(self, row, side, spine):
        """TopMetal2 over the ring from the end unit of a core row to a spine outside it."""
        first, last = self.span(row)
        x, y = first if side < 0 else last
        self.drawing.stack(x, y, "tm1", "tm2")
        self.drawing.box("tm2", x, y - 1.0, spine, y + 1.0)
        return y


def bridge(drawing, cell, channel, x, y, top, bottom, side):
    """Series capacitor under a spine, its bottom plate on the spine and its top plate dropped to its track.

    side (-1 or +1) is where the bottom plate's own drop runs, clear of the other bridge.
    """
    size = cell.dbbox().width() - 1.2
    drawing.stack(x, y, "m5", "tm2")
    drawing.box("m5", x - 0.31, y, x + 0.31, y - 3.0)
    drawing.box("m5", x, y - 0.31, x + side * 1.8, y + 0.31)
    drawing.square("via4", x + side * 1.6, y, 0.19)
    drawing.square("m4", x + side * 1.6, y, 0.4)
    channel.drop(bottom, x + side * 1.6, y)

    mim_top = y - 3.26
    drawing.place(cell, x - size / 2, mim_top - size)
    plate_bottom = mim_top - size - 0.6
    via = plate_bottom - 1.0
    drawing.box("tm1", x - 0.95, mim_top - size / 2, x + 0.95, via - 0.7)
    drawing.square("topvia1", x, via, 0.42)
    drawing.stack(x, via, "m4", "m5")
    channel.drop(top, x, via)
    return via - 1.0


def finish(drawing, array, channel, ports, default_path):
    """Tie the dummy ring to VSS, bring the ports out, and write the GDS named on the command line."""
    tie_x, tie_y = array.tie
    drawing.square("via4", tie_x, tie_y, 0.19)
    drawing.square("m4", tie_x, tie_y, 0.4)
    channel.drop("VSS", tie_x, tie_y)
    channel.finish(ports)
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else default_path)
