import os
import re
import sys

import klayout.db as db

sys.modules["pya"] = db
_KIT_PYTHON = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [_KIT_PYTHON, _KIT_PYTHON + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

STDCELL_GDS = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

WIRE = 0.24
PITCH = 0.7
TRUNK = 0.3
TRUNK_PITCH = 1.0
RISER_FIRST = 0.35
RISER_PITCH = 0.55
SLOT_GAP = 0.6
BAND_GAP = 2.0


def read_devices(path):
    devices = {}
    for line in open(path):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(re.findall(r"(\w+)=([\w.]+)", line))
        nets = [word for word in words[1:] if "=" not in word]
        devices[words[0].lower()] = {
            "nets": nets[:-1],
            "model": nets[-1],
            "w": _microns(params.get("w", "0")),
            "l": _microns(params.get("l", "0")),
            "ng": int(params.get("ng", "1")),
        }
    return devices


def _microns(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def split_fingers(ng, parts):
    return [ng // parts + (1 if index < ng % parts else 0) for index in range(parts)]


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cache = {}
        self.stdcells = None
        self.bands = []

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, level, x, y):
        self.square(VIA[level], x, y, 0.19)

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cache:
            proxy = self.layout.create_cell(kind, "SG13_dev", params)
            index = self.layout.convert_cell_to_static(proxy.cell_index())
            self.layout.delete_cell(proxy.cell_index())
            cell = self.layout.cell(index)
            cell.name = "%s_%d" % (kind, len(self.cache))
            self.cache[key] = cell
        return self.cache[key]

    def stdcell(self, name):
        if self.stdcells is None:
            self.stdcells = db.Layout()
            self.stdcells.read(STDCELL_GDS)
        if name not in self.cache:
            cell = self.layout.create_cell(name)
            cell.copy_tree(self.stdcells.cell(name))
            self.cache[name] = cell
        return self.cache[name]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def shapes(self, cell, layer):
        index = self.layout.layer(*layer)
        return sorted({(b.left, b.bottom, b.right, b.top) for b in (s.dbox for s in cell.each_shape(index)) if b})

    def band(self, units, well=None, order=()):
        self.bands.append((units, well, order))

    def build(self, ports, trunks=None):
        for units, _, _ in self.bands:
            for unit in units:
                if hasattr(unit, "prepare"):
                    unit.prepare(self)
        widths = [sum(unit.width for unit in units) + SLOT_GAP * (len(units) - 1) for units, _, _ in self.bands]
        y = 0.0
        tracks = {}
        for (units, well, order), width in zip(self.bands, widths):
            y += max(unit.below for unit in units)
            x = -width / 2
            points = []
            for unit in units:
                points += unit.draw(self, x, y)
                x += unit.width + SLOT_GAP
            # the well reaches 1.3 um past the taps, so the nBuLay that the deck generates covers theirs
            if well:
                self.box(NWELL, -width / 2 - 1.3, y - 1.61, width / 2 + 1.3, y + max(unit.active for unit in units) + 1.61)
            level = y + max(unit.above for unit in units) + 0.6
            present = [net for net, _, _, _ in points]
            nets = [net for net in order if net in present or not net]
            for net in present:
                if net not in nets:
                    nets.append(net)
            rows = {net: level + PITCH * index for index, net in enumerate(nets) if net}
            for net, px, py, layer in points:
                if layer == 2:
                    self.via(2, px, py)
                self.box(METAL[3], px - WIRE / 2, py - 0.17, px + WIRE / 2, rows[net] + 0.17)
                self.via(3, px, rows[net])
            for net, row in rows.items():
                xs = [px for name, px, _, _ in points if name == net]
                tracks.setdefault(net, []).append((row, min(xs), max(xs)))
            y = level + PITCH * len(nets) + BAND_GAP

        # trunks on Metal5, on either side or over the middle of the bands
        half = max(widths) / 2
        sides = {"left": [], "right": [], "centre": []}
        for side, nets in (trunks or {}).items():
            sides[side] += [net for net in nets if not net or len(tracks.get(net, [])) > 1]
        listed = sides["left"] + sides["right"] + sides["centre"]
        for net, rows in tracks.items():
            if len(rows) > 1 and net not in listed:
                centre = sum(a + b for _, a, b in rows) / 2 / len(rows)
                sides["left" if centre < 0 else "right"].append(net)
        trunks = {}
        for side, sign in (("left", -1), ("right", 1)):
            for index, net in enumerate(sides[side]):
                if net:
                    trunks[net] = sign * (half + 1.0 + TRUNK_PITCH * index)
        for index, net in enumerate(sides["centre"]):
            trunks[net] = TRUNK_PITCH * (index - (len(sides["centre"]) - 1) / 2)
        for net, rows in tracks.items():
            for row, start, stop in rows:
                if net in trunks:
                    start, stop = min(start, trunks[net]), max(stop, trunks[net])
                self.box(METAL[4], start - 0.2, row - WIRE / 2, stop + 0.2, row + WIRE / 2)
                if net in trunks:
                    self.via(4, trunks[net], row)
            if net in trunks:
                x = trunks[net]
                self.box(METAL[5], x - TRUNK / 2, min(rows)[0] - 0.2, x + TRUNK / 2, max(rows)[0] + 0.2)
            if net in ports:
                row, start, _ = rows[0]
                self.top.shapes(self.layout.layer(50, 25)).insert(db.DText(net, db.DTrans(db.DVector(start, row))))
        missing = [port for port in ports if port not in tracks]
        if missing:
            raise SystemExit("ports without wiring: " + " ".join(missing))

    def write(self, path, image=None):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        if image:
            save_image(path, image, self.top.dbbox())


def save_image(path, image, box, height=900):
    """A PNG of the GDS at path, with white background and its proportions."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(path)
    view.max_hier()
    view.zoom_fit()
    view.save_image(image, max(200, int(height * box.width() / box.height())), height)


class Mos:
    def __init__(self, kind, w, l, ng, drain, gate, source):
        self.kind = kind
        self.finger = w / ng
        self.params = {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)}
        self.nets = (source, drain, gate)
        self.active = self.finger
        self.below = 0.9
        self.above = self.finger + 0.5
        self.span = ng * (l + 0.38) + 0.3
        self.mirror = False
        self.width = max(self.span + 0.8, RISER_FIRST * 2 + RISER_PITCH * 2 + WIRE)

    def draw(self, drawing, x0, y0):
        cell = drawing.pcell(self.kind, **self.params)
        origin = x0 + (self.width - self.span) / 2
        drawing.place(cell, origin, y0)
        top = y0 + self.finger
        strips = [s for s in drawing.shapes(cell, METAL[1]) if abs(s[3] - s[1] - self.finger) < 1e-6]
        fingers = drawing.shapes(cell, POLY)
        source_y = y0 - 0.45
        drain_y = y0 + self.finger / 2
        gate_y = top + 0.33

        # source and drain strips
        for index, strip in enumerate(strips):
            x = origin + (strip[0] + strip[2]) / 2
            if index % 2 == 0:
                drawing.box(METAL[1], x - 0.08, source_y - 0.145, x + 0.08, y0)
                drawing.box(METAL[1], x - 0.105, source_y - 0.145, x + 0.105, source_y + 0.145)
                drawing.via(1, x, source_y)
            else:
                drawing.box(METAL[1], x - 0.105, drain_y - 0.145, x + 0.105, drain_y + 0.145)
                drawing.via(1, x, drain_y)

        # gate bar over the finger ends
        centres = [origin + (f[0] + f[2]) / 2 for f in fingers]
        bar_left = min(min(centres) - 0.15, origin + fingers[0][0])
        bar_right = max(max(centres) + 0.15, origin + fingers[-1][2])
        if bar_right - bar_left < 0.5:
            bar_left, bar_right = (bar_left + bar_right) / 2 - 0.25, (bar_left + bar_right) / 2 + 0.25
        drawing.box(POLY, bar_left, top + 0.18, bar_right, top + 0.48)
        drawing.box(METAL[1], bar_left, top + 0.2, bar_right, top + 0.46)
        for centre in centres:
            drawing.square(CONT, centre, top + 0.33, 0.16)
        for centre in centres[::4]:
            drawing.via(1, max(centre, bar_left + 0.15), gate_y)

        points = []
        for index, (net, y) in enumerate(zip(self.nets, (source_y, drain_y, gate_y))):
            drawing.box(METAL[2], x0, y - WIRE / 2, x0 + self.width, y + WIRE / 2)
            slot = 2 - index if self.mirror else index
            points.append((net, x0 + RISER_FIRST + RISER_PITCH * slot + (self.width - 2 * RISER_FIRST - 2 * RISER_PITCH) * self.mirror, y, 2))
        return points


class Tap:
    def __init__(self, kind, net):
        self.kind = kind
        self.net = net
        self.active = 1.0
        self.below = 0.5
        self.above = 1.2
        self.width = 1.6

    def draw(self, drawing, x0, y0):
        cell = drawing.pcell(self.kind, w="1u", l="1u")
        drawing.place(cell, x0 + 0.3, y0)
        drawing.via(1, x0 + 0.8, y0 + 0.5)
        drawing.box(METAL[2], x0, y0 + 0.5 - WIRE / 2, x0 + self.width, y0 + 0.5 + WIRE / 2)
        return [(self.net, x0 + RISER_FIRST, y0 + 0.5, 2)]


class Cap:
    def __init__(self, w, l, top, bottom):
        self.params = {"w": "%gu" % w, "l": "%gu" % l}
        self.w = w
        self.l = l
        self.nets = (top, bottom)
        self.active = 0.0
        self.below = 0.9
        self.above = l + 0.6
        self.width = w + 4.0

    def draw(self, drawing, x0, y0):
        cell = drawing.pcell("cmim", **self.params)
        origin = x0 + 0.9
        drawing.place(cell, origin, y0)

        # bottom plate, down from Metal5 in its left margin
        bottom_x = origin - 0.3
        bottom_y = y0 + self.l / 2
        drawing.via(4, bottom_x, bottom_y)
        drawing.square(METAL[4], bottom_x, bottom_y, 0.4)
        drawing.via(3, bottom_x, bottom_y)
        drawing.square(METAL[3], bottom_x, bottom_y, 0.4)

        # top plate, out through TopMetal1 to a Metal5 island
        island_x = origin + self.w + 0.6 + 0.3 + 0.82
        drawing.box(TOPMETAL1, origin + self.w / 2, bottom_y - 0.82, island_x + 0.82, bottom_y + 0.82)
        drawing.square(METAL[5], island_x, bottom_y, 1.64)
        drawing.square(TOPVIA1, island_x, bottom_y, 0.42)
        drawing.via(4, island_x, bottom_y)
        drawing.square(METAL[4], island_x, bottom_y, 0.4)
        drawing.via(3, island_x, bottom_y)
        drawing.square(METAL[3], island_x, bottom_y, 0.4)
        return [(self.nets[1], bottom_x, bottom_y, 3), (self.nets[0], island_x, bottom_y, 3)]


class Res:
    """an rppd resistor standing upright, its bottom end led out on the left and its top end on the right"""

    def __init__(self, device):
        self.params = {"w": "%gu" % device["w"], "l": "%gu" % device["l"], "b": "0"}
        self.w = device["w"]
        self.l = device["l"]
        self.nets = device["nets"][:2]
        self.active = self.l
        self.below = 0.9
        self.above = self.l + 0.7
        self.width = self.w + 1.4

    def draw(self, drawing, x0, y0):
        cell = drawing.pcell("rppd", **self.params)
        origin = x0 + 0.7
        drawing.place(cell, origin, y0)
        centre = origin + self.w / 2
        points = []
        for net, y, riser in ((self.nets[0], y0 + self.l + 0.28, x0 + self.width - RISER_FIRST),
                              (self.nets[1], y0 - 0.28, x0 + RISER_FIRST)):
            drawing.via(1, centre, y)
            drawing.box(METAL[2], min(centre, riser) - 0.2, y - WIRE / 2, max(centre, riser) + 0.2, y + WIRE / 2)
            points.append((net, riser, y, 2))
        return points


class StdRow:
    """sg13g2 cells abutted on shared rails, with the rails led out to one more slot on the right"""

    def __init__(self, cells):
        self.cells = cells
        self.active = 3.78
        self.below = 0.3
        self.above = 4.2
        self.width = None

    def prepare(self, drawing):
        self.width = 0.0
        for name, pins, flip in self.cells:
            cell = drawing.stdcell(name)
            self.width += cell.dbbox().width() - 0.48
        self.width += 1.6

    def draw(self, drawing, x0, y0):
        x = x0
        points = []
        texts = drawing.layout.layer(8, 25)
        for name, pins, flip in self.cells:
            cell = drawing.stdcell(name)
            pitch = cell.dbbox().width() - 0.48
            if flip:
                drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(x + pitch, y0))))
            else:
                drawing.place(cell, x, y0)
            for shape in cell.each_shape(texts):
                text = shape.dtext
                if text.string in pins:
                    px, py = (x + pitch - text.x if flip else x + text.x), y0 + text.y
                    drawing.via(1, px, py)
                    drawing.box(METAL[2], px - WIRE / 2, py - 0.3, px + WIRE / 2, py + 0.3)
                    points.append((pins[text.string], px, py, 2))
            x += cell.dbbox().width() - 0.48

        # rails
        drawing.box(METAL[1], x - 0.1, y0 - 0.22, x0 + self.width, y0 + 0.22)
        drawing.box(METAL[1], x - 0.1, y0 + 3.56, x0 + self.width, y0 + 4.0)
        for net, px, py in (("VSS", x + 0.45, y0), ("VDD", x + 1.0, y0 + 3.78)):
            drawing.via(1, px, py)
            drawing.box(METAL[2], px - WIRE / 2, py - 0.3, px + WIRE / 2, py + 0.3)
            points.append((net, px, py, 2))
        return points


def mos(device, ng=None, nets=None):
    kind = "pmos" if "pmos" in device["model"] else "nmos"
    ng = ng or device["ng"]
    drain, gate, source = nets or device["nets"][:3]
    return Mos(kind, device["w"] / device["ng"] * ng, device["l"], ng, drain, gate, source)


def parts(device, count):
    return [mos(device, ng) for ng in split_fingers(device["ng"], count) if ng]


def dummy(device, net):
    return mos(device, 1, (net, net, net))


def mirrored(unit):
    unit.mirror = True
    return unit


def quad(first, second, rows):
    """rows of a matched pair, mirror-symmetric in each row and with one centroid over all rows"""
    first_units = parts(first, 2 * rows)
    second_units = parts(second, 2 * rows)
    bands = []
    for row in range(rows):
        left, right = (first_units, second_units) if row % 2 == 0 else (second_units, first_units)
        bands.append([left[2 * row], right[2 * row], mirrored(left[2 * row + 1]), mirrored(right[2 * row + 1])])
    return bands


class Spacer:
    def __init__(self, width):
        self.width = width
        self.active = 0.0
        self.below = 0.0
        self.above = 0.0

    def draw(self, drawing, x0, y0):
        return []


def with_taps(units, kind, net):
    """a tap at each end and between every two units, for the 20 um latch-up rule"""
    tapped = [Tap(kind, net)]
    for unit in units:
        tapped += [unit, Tap(kind, net)]
    return tapped
