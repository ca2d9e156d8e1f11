import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
here = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [here, kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

import ringclock_damp
import ringclock_range

PITCH = 70.0
CENTRE = 35.0
SLICES = 8
STRAP_A, STRAP_B, STRAP_WIDTH = 17.5, 52.5, 6.0
GM_HEIGHT = 36.5

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
TEXT = 25

# via above each metal: name, size, space, enclosure below, enclosure above
VIAS = {
    "Metal1": ("Via1", 0.19, 0.22, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.22, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.22, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.22, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.1, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5, 0.5),
}

# gain stage rows and rails (bottom of each row's active area, rails as y ranges on Metal4)
ROW_TAIL, ROW_SWITCH, ROW_PMOS = 3.5, 11.5, 18.5
RAILS = {
    "vss": (0.0, 2.0), "ntail": (8.4, 9.0), "en": (9.6, 10.2), "enb": (23.6, 24.2),
    "vdd": (24.8, 26.4), "vcm": (27.0, 27.6), "nbias": (28.2, 28.8),
}
# sense wiring rows: Metal5 tracks from the upstream straps, Metal4 legs to the gates of the other half
TRACK_SA, TRACK_SB = (31.9, 32.2), (33.4, 33.7)
LEG_SA, LEG_SB = (30.4, 30.7), (34.9, 35.2)
FLIP = db.DTrans(db.DTrans.M90, PITCH, 0.0)


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2, side=db.DTrans()):
        shape = side * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)
        return shape

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(LAYERS[layer][0], TEXT)).insert(db.DText(text, x, y))

    def device(self, name, params, trans):
        pcell = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
        return pcell

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))

    def via(self, lower, x, y, side=db.DTrans()):
        name, size, *_ = VIAS[lower]
        x, y = snap(x), snap(y)
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, side)

    def vias(self, lower, x1, y1, x2, y2, side=db.DTrans()):
        # as many cuts as fit with both enclosures kept, at the wider space of large arrays
        name, size, space, below, above = VIAS[lower]
        margin = max(below, above)
        columns = max(1, int((x2 - x1 - 2 * margin + space) // (size + space) + 1e-9))
        rows = max(1, int((y2 - y1 - 2 * margin + space) // (size + space) + 1e-9))
        if columns > 3 and rows > 3:
            columns = min(columns, 3)
        left = snap((x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2)
        bottom = snap((y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.box(name, x, y, x + size, y + size, side)

    def stack(self, bottom, top, x1, y1, x2, y2, side=db.DTrans()):
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for metal in levels:
            self.box(metal, x1, y1, x2, y2, side)
        for metal in levels[:-1]:
            self.vias(metal, x1, y1, x2, y2, side)


class Mos:
    # a kit transistor with its diffusion strips sorted by x, so that strips of one parity are one terminal

    def __init__(self, canvas, kind, w, l, ng, x, y, side=db.DTrans()):
        self.canvas = canvas
        trans = side * db.DTrans(x, y)
        pcell = canvas.device(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, trans)
        layout = canvas.layout
        height = round(w / ng, 3)
        strips = {(trans * s.dbox) for s in pcell.shapes(layout.layer(8, 0)).each()}
        self.strips = sorted((b for b in strips if abs(b.height() - height) < 0.011), key=lambda b: b.left)
        fingers = {(trans * s.dbox) for s in pcell.shapes(layout.layer(5, 0)).each()}
        self.fingers = sorted(fingers, key=lambda b: b.left)
        self.bottom, self.top = self.strips[0].bottom, self.strips[0].top
        self.left, self.right = self.strips[0].left - 0.07, self.strips[-1].right + 0.07

    def bar(self, parity, y1, y2, x1=None, x2=None):
        chosen = self.strips[parity::2]
        for strip in chosen:
            centre = strip.center().x
            self.canvas.box("Metal1", centre - 0.145, y1, centre + 0.145, y2)
            self.canvas.vias("Metal1", centre - 0.145, y1, centre + 0.145, y2)
        left = chosen[0].center().x - 0.145 if x1 is None else x1
        right = chosen[-1].center().x + 0.145 if x2 is None else x2
        return self.canvas.box("Metal2", left, y1, right, y2)

    def gate(self, pitch=2.0):
        # poly bar over the finger ends above the active area, contacted up to Metal2
        c = self.canvas
        first, last = self.fingers[0], self.fingers[-1]
        top = self.top
        c.box("GatPoly", first.left - 0.1, top + 0.18, last.right + 0.1, top + 0.48)
        centres = [f.center().x for f in self.fingers]
        for x in centres:
            c.box("Cont", x - 0.08, top + 0.25, x + 0.08, top + 0.41)
        left, right = centres[0] - 0.15, centres[-1] + 0.15
        if right - left < 0.6:
            left, right = (left + right) / 2 - 0.3, (left + right) / 2 + 0.3
        c.box("Metal1", left, top + 0.20, right, top + 0.46)
        c.box("Metal2", left, top + 0.205, right, top + 0.455)
        count = max(1, int((right - left) // pitch) + 1)
        for i in range(count):
            x = (left + right) / 2 if count == 1 else left + 0.15 + i * (right - left - 0.3) / (count - 1)
            c.via("Metal1", x, top + 0.33)
        return db.DBox(left, top + 0.205, right, top + 0.455)


def draw_gm(layout):
    cell = layout.create_cell("ringclock_gm")
    c = Canvas(layout, cell)

    # rails
    for name, (y1, y2) in RAILS.items():
        c.box("Metal4", 0, y1, PITCH, y2)

    # substrate ties under the vss rail
    for x in (4.0, 12.0, 21.0, 28.0, 42.0, 49.0, 58.0, 66.0):
        c.device("ptap1", {"w": "1u", "l": "1u"}, db.DTrans(x - 0.5, 0.5))
        c.stack("Metal1", "Metal4", x - 0.4, 0.6, x + 0.4, 1.4)

    # tail, sources to vss, drains up to the enable switch
    tail = Mos(c, "nmos", 136, 0.26, 34, CENTRE - 11.03, ROW_TAIL)
    tail.bar(0, 3.8, 4.4)
    tail.bar(1, 6.6, 7.2)
    for x in (26.0, 30.0, 35.0, 40.0, 44.0):
        c.box("Metal3", x - 0.2, 0.6, x + 0.2, 4.4)
        c.via("Metal2", x, 4.1)
        c.vias("Metal3", x - 0.2, 0.6, x + 0.2, 1.9)
    gate = tail.gate()
    for x in (27.0, 43.0):
        c.box("Metal3", x - 0.2, gate.top - 0.25, x + 0.2, RAILS["ntail"][1])
        c.via("Metal2", x, gate.center().y)
        c.via("Metal3", x, sum(RAILS["ntail"]) / 2)

    # enable switch between tail and common sources
    switch = Mos(c, "nmos", 64, 0.13, 16, CENTRE - 4.23, ROW_SWITCH)
    switch.bar(0, 14.6, 15.2)
    for x in (32.5, 37.5):
        c.box("Metal3", x - 0.2, 6.6, x + 0.2, 15.2)
        c.via("Metal2", x, 6.9)
        c.via("Metal2", x, 14.9)
    gate = switch.gate()
    c.box("Metal3", CENTRE - 0.2, RAILS["en"][0], CENTRE + 0.2, gate.top)
    c.via("Metal2", CENTRE, gate.center().y)
    c.via("Metal3", CENTRE, sum(RAILS["en"]) / 2)
    switch.bar(1, 11.8, 12.3)

    # pmos enable switch from vdd, its drain bar shared with the pair sources
    supply = Mos(c, "pmos", 72, 0.13, 18, CENTRE - 4.74, ROW_PMOS)
    supply.bar(1, 18.8, 19.4)
    supply.bar(0, 21.4, 22.0, 28.65, 41.35)
    gate = supply.gate()
    c.box("Metal3", CENTRE - 0.2, gate.bottom, CENTRE + 0.2, RAILS["enb"][1])
    c.via("Metal2", CENTRE, gate.center().y)
    c.via("Metal3", CENTRE, sum(RAILS["enb"]) / 2)
    for x in (31.0, 39.0):
        c.box("Metal3", x - 0.2, 21.4, x + 0.2, RAILS["vdd"][1])
        c.via("Metal2", x, 21.7)
        c.vias("Metal3", x - 0.2, RAILS["vdd"][0], x + 0.2, RAILS["vdd"][1])

    # common and swp bars run across both halves
    c.box("Metal2", 21.4, 11.8, PITCH - 21.4, 12.3)
    c.box("Metal2", 19.4, 18.8, PITCH - 19.4, 19.4)
    c.box("NWell", 19.19, 18.19, PITCH - 19.19, 23.4)

    # the a half, then the b half as its mirror image
    for side, leg in ((db.DTrans(), LEG_SB), (FLIP, LEG_SA)):
        draw_gm_half(c, side, leg)

    # line straps
    for centre in (STRAP_A, STRAP_B):
        c.box("TopMetal1", centre - STRAP_WIDTH / 2, 0, centre + STRAP_WIDTH / 2, GM_HEIGHT)

    c.label("TopMetal1", "da", STRAP_A, 5.0)
    c.label("TopMetal1", "db", STRAP_B, 5.0)
    c.label("Metal4", "sb", 30.0, sum(LEG_SB) / 2)
    c.label("Metal4", "sa", 40.0, sum(LEG_SA) / 2)
    for name, (y1, y2) in RAILS.items():
        c.label("Metal4", name, 1.0, (y1 + y2) / 2)
    return cell


def draw_gm_half(c, side, leg):
    # drawn in the a half's coordinates, mirrored by side for the b half
    def box(layer, x1, y1, x2, y2):
        return c.box(layer, x1, y1, x2, y2, side)

    def via(lower, x, y):
        c.via(lower, x, y, side)

    def vias(lower, x1, y1, x2, y2):
        c.vias(lower, x1, y1, x2, y2, side)

    def device(name, params, x, y):
        c.device(name, params, side * db.DTrans(x, y))

    # pair nmos, sources on the common bar, drains to the line
    nmos = Mos(c, "nmos", 24, 0.13, 12, 21.5, ROW_SWITCH, side)
    nmos.bar(0, 11.8, 12.3)
    nmos.bar(1, 12.9, 13.35)
    box("Metal2", 18.6, 12.9, 22.2, 13.35)
    nmos.gate()
    box("Metal2", 20.8, 13.705, 21.8, 13.955)
    box("Metal2", 20.8, 13.705, 21.1, 16.4)
    box("Metal2", 6.0, 16.0, 21.1, 16.4)

    # clamp to vcm while disabled
    clamp = Mos(c, "nmos", 1, 0.13, 1, 17.0, ROW_SWITCH, side)
    for x1, x2 in ((17.005, 17.295), (17.515, 17.805)):
        box("Metal1", x1, 11.75, x2, 12.25)
        vias("Metal1", x1, 11.75, x2, 12.25)
    box("Metal2", 15.8, 11.75, 17.295, 12.25)
    box("Metal2", 17.515, 11.75, 19.4, 12.25)
    box("Metal3", 15.8, 11.75, 16.2, RAILS["vcm"][1])
    via("Metal2", 16.0, 12.0)
    via("Metal3", 16.0, sum(RAILS["vcm"]) / 2)
    gate = clamp.gate()
    box("Metal3", 17.205, gate.bottom, 17.605, RAILS["enb"][1])
    via("Metal2", 17.405, gate.center().y)
    via("Metal3", 17.405, sum(RAILS["enb"]) / 2)

    # pair pmos, sources on the swp bar, gate to the sense leg
    pmos = Mos(c, "pmos", 64, 0.13, 16, 19.5, ROW_PMOS, side)
    pmos.bar(0, 18.8, 19.4)
    pmos.bar(1, 21.4, 22.0)
    box("Metal2", 18.6, 21.4, 20.2, 22.0)
    gate = pmos.gate()
    box("pSD", 19.32, 18.2, 28.14, 23.3)
    box("Metal3", 25.8, 21.5, 26.2, leg[1])
    via("Metal2", 26.0, gate.center().y)
    via("Metal3", 26.0, 21.8)
    via("Metal3", 26.0, sum(leg) / 2)
    box("Metal4", 25.8, leg[0], 54.0, leg[1])

    # well tie on the vdd bar
    device("ntap1", {"w": "1u", "l": "1u"}, 28.6, 19.85)
    vias("Metal1", 28.68, 19.88, 29.52, 20.82)
    box("Metal2", 28.65, 19.85, 29.55, 22.0)

    # drains up to the line strap
    box("Metal3", 18.6, 11.75, 19.4, 22.0)
    for y in (12.0, 13.125, 21.7):
        via("Metal2", 19.0, y)
    box("Metal4", 18.6, 16.6, 19.4, 20.8)
    box("Metal5", 18.6, 16.6, 19.4, 20.8)
    vias("Metal3", 18.6, 16.6, 19.4, 20.8)
    vias("Metal4", 18.6, 16.6, 19.4, 20.8)
    for y in (17.1, 20.2):
        via("Metal5", 19.0, y)

    # coupling capacitor, bottom plate to the nmos gate, top plate over to the pmos gate
    device("cmim", {"w": "11.5u", "l": "11.5u"}, 1.0, 3.0)
    box("Metal5", 5.75, 15.0, 6.75, 16.6)
    c.stack("Metal1", "Metal5", 6.0, 15.97, 6.5, 16.47, side)
    box("TopMetal1", 5.2, 14.0, 8.8, 22.6)
    c.stack("Metal4", "Metal5", 6.5, 21.3, 7.5, 22.3, side)
    via("Metal5", 7.0, 21.8)
    box("Metal4", 6.5, 21.5, 26.2, 22.1)

    # bias resistor, gate end at the bottom, nbias end up to its rail
    device("rppd", {"w": "0.5u", "l": "9.5u", "b": "0"}, 6.0, 16.5)
    c.stack("Metal1", "Metal3", 6.0, 26.1, 6.5, 26.46, side)
    box("Metal3", 6.05, 26.1, 6.45, RAILS["nbias"][1])
    via("Metal3", 6.25, sum(RAILS["nbias"]) / 2)


def draw_slice(layout, gm, range_cell, damp):
    cell = layout.create_cell("ringclock_slice")
    c = Canvas(layout, cell)
    c.place(gm, 0, 0)
    c.place(range_cell, 0, GM_HEIGHT)
    c.place(damp, 0, GM_HEIGHT + range_cell.dbbox().height())

    # sense tracks, each one pitch long from the strap upstream, dropping onto the leg of the other half
    for strap, (y1, y2), (leg1, leg2) in ((STRAP_A, TRACK_SA, LEG_SA), (STRAP_B, TRACK_SB, LEG_SB)):
        start, end, middle = strap - PITCH + 1.2, strap - 1.2, (y1 + y2) / 2
        c.box("Metal5", start, y1, end, y2)
        c.box("Metal5", start, middle - 0.31, start + 0.62, middle + 0.31)
        c.via("Metal5", start + 0.31, middle)
        c.via("Metal4", end - 0.15, middle)
        c.box("Metal4", end - 0.3, min(y1, leg1), end, max(y2, leg2))
    return cell


# bias devices as in circuit/ringclock_bias.sp: name, kind, w, l, ng, drain, gate, source (a tap gives its net as drain)
BIAS_MOS = [
    ("xm0", "nmos", 6.8, 0.26, 2, "iref", "iref", "vss"),
    ("xm1", "nmos", 3.4, 0.26, 1, "pref", "iref", "vss"),
    ("xm4", "nmos", 3.0, 0.26, 1, "vs", "iref", "vss"),
    ("xm3", "nmos", 1.5, 0.13, 1, "vcm", "nbias", "vs"),
    ("xm2", "nmos", 9.6, 0.13, 3, "shift", "shift", "vss"),
    ("tap", "ptap1", 0, 0, 0, "vss", None, None),
    ("xn1", "nmos", 2, 0.13, 1, "en1", "en", "vss"),
    ("xn6", "nmos", 2, 0.13, 1, "en4", "en1", "vss"),
    ("xn7", "nmos", 4, 0.13, 1, "en5", "en4", "vss"),
    ("xn2", "nmos", 10, 0.13, 3, "en_int", "en5", "vss"),
    ("tap", "ptap1", 0, 0, 0, "vss", None, None),
    ("xn3", "nmos", 2, 0.13, 1, "en2", "en", "vss"),
    ("xn4", "nmos", 6, 0.13, 2, "en3", "en2", "vss"),
    ("xn5", "nmos", 20, 0.13, 5, "enb", "en3", "vss"),
    ("tap", "ptap1", 0, 0, 0, "vss", None, None),
    ("xp0", "pmos", 3, 0.26, 1, "pref", "pref", "vdd"),
    ("xp1", "pmos", 18, 0.26, 6, "nbias", "pref", "vdd"),
    ("xp2", "pmos", 1.5, 0.13, 1, "vcm", "vcm", "vdd"),
    ("tap", "ntap1", 0, 0, 0, "vdd", None, None),
    ("xp1e", "pmos", 4, 0.13, 1, "en1", "en", "vdd"),
    ("xp6", "pmos", 4, 0.13, 1, "en4", "en1", "vdd"),
    ("xp7", "pmos", 8, 0.13, 2, "en5", "en4", "vdd"),
    ("xp2e", "pmos", 20, 0.13, 5, "en_int", "en5", "vdd"),
    ("tap", "ntap1", 0, 0, 0, "vdd", None, None),
    ("xp3", "pmos", 4, 0.13, 1, "en2", "en", "vdd"),
    ("xp4", "pmos", 12, 0.13, 3, "en3", "en2", "vdd"),
    ("xp5", "pmos", 30, 0.13, 6, "enb", "en3", "vdd"),
    ("tap", "ntap1", 0, 0, 0, "vdd", None, None),
]
BIAS_RESISTORS = [("xr0", 1.0, 3.0, "nbias", "shift")]
BIAS_CAPS = [("xcn0", 15.0, "iref", -47.0, 36.0), ("xcv", 10.0, "vcm", -42.0, 54.0)]

# Metal4 tracks of the bias nets, whose outputs continue as the gain-stage rails
BIAS_TRACKS = {
    "iref": 5.4, "en": 11.0, "pref": 12.2, "shift": 13.4, "vs": 14.6,
    "en1": 15.8, "en2": 17.0, "en3": 18.2, "en4": 19.4, "en5": 20.6,
}
BIAS_RAILS = {"vss": "vss", "ntail": "ntail", "en_int": "en", "enb": "enb", "vdd": "vdd", "vcm": "vcm", "nbias": "nbias"}
BIAS_ROW = -7.5


def track_y(net):
    if net in BIAS_RAILS:
        return sum(RAILS[BIAS_RAILS[net]]) / 2
    return BIAS_TRACKS[net]


def draw_bias(c):
    # one row left of slice 0, every terminal on a Metal3 column up to its net's Metal4 track
    def column(x, y, net):
        top = track_y(net)
        c.box("Metal3", x - 0.2, min(y, top) - 0.15, x + 0.2, max(y, top) + 0.15)
        c.via("Metal2", x, y)
        c.via("Metal3", x, top)

    x = -6.0
    wells = []
    for name, kind, w, l, ng, drain, gate, source in BIAS_MOS:
        if kind in ("ptap1", "ntap1"):
            x -= 1.6
            c.device(kind, {"w": "1u", "l": "1u"}, db.DTrans(x, BIAS_ROW + 1.0))
            c.stack("Metal1", "Metal2", x + 0.1, BIAS_ROW + 1.1, x + 0.9, BIAS_ROW + 1.9)
            column(x + 0.5, BIAS_ROW + 1.5, drain)
            if kind == "ntap1":
                wells.append((x - 0.3, x + 1.3))
            x -= 1.2
            continue
        pcell = layout_width(c.layout, kind, w, l, ng)
        x -= pcell + 1.0
        mos = Mos(c, kind, w, l, ng, x, BIAS_ROW)
        low, high = mos.bottom, mos.top
        mos.bar(0, low + 0.1, low + 0.45, x1=mos.left - 0.8)
        mos.bar(1, high - 0.45, high - 0.1, x2=mos.right + 0.8)
        column(mos.left - 0.6, low + 0.275, source)
        column(mos.right + 0.6, high - 0.275, drain)
        bar = mos.gate()
        column(bar.center().x, bar.center().y, gate)
        if kind == "pmos":
            c.box("pSD", mos.left - 0.18, low - 0.3, mos.right + 0.18, high + 0.8)
            wells.append((mos.left - 0.31, mos.right + 0.31))
        x -= 1.0
    c.box("NWell", min(a for a, _ in wells), BIAS_ROW - 0.31, max(b for _, b in wells), BIAS_ROW + 6.0)

    # divider resistor, its ends brought out on Metal2 to either side
    for name, w, l, top_net, bottom_net in BIAS_RESISTORS:
        x -= 3.0
        c.device("rppd", {"w": f"{w}u", "l": f"{l}u", "b": "0"}, db.DTrans(x, BIAS_ROW))
        for y, net, reach in ((BIAS_ROW - 0.28, bottom_net, w + 1.3), (BIAS_ROW + l + 0.28, top_net, -1.3)):
            c.stack("Metal1", "Metal2", x + 0.02, y - 0.15, x + w - 0.02, y + 0.15)
            c.box("Metal2", x + w / 2, y - 0.15, x + reach, y + 0.15)
            column(x + reach - 0.2 if reach > 0 else x + reach + 0.2, y, net)
        x -= 2.0
    left = x - 1.0

    # tracks and the rails carried across the bias
    for net, y in BIAS_TRACKS.items():
        c.box("Metal4", left, y - 0.3, -1.0, y + 0.3)
    for y1, y2 in RAILS.values():
        c.box("Metal4", left, y1, 0.0, y2)

    # the tail gates take the reference itself
    c.box("Metal3", -5.2, BIAS_TRACKS["iref"] - 0.3, -4.8, RAILS["ntail"][1])
    c.via("Metal3", -5.0, BIAS_TRACKS["iref"])
    c.via("Metal3", -5.0, sum(RAILS["ntail"]) / 2)

    # reservoir capacitors above the tracks, plates reached through Metal4 stubs on the right
    for number, (name, side, net, cap_x, cap_y) in enumerate(BIAS_CAPS):
        c.device("cmim", {"w": f"{side}u", "l": f"{side}u"}, db.DTrans(cap_x, cap_y))
        right = cap_x + side
        c.box("TopMetal1", right - 2.0, cap_y + 1.0, right + 3.0, cap_y + 3.0)
        c.box("Metal5", right + 1.5, cap_y + 1.5, right + 2.5, cap_y + 2.5)
        c.via("Metal5", right + 2.0, cap_y + 2.0)
        c.box("Metal5", right, cap_y + 5.0, right + 1.0, cap_y + 6.0)
        for y, pin, x_column in ((cap_y + 2.0, net, -2.0 - number), (cap_y + 5.5, "vss", -4.0)):
            px = right + 2.0 if pin == net else right + 0.5
            c.stack("Metal4", "Metal5", px - 0.5, y - 0.5, px + 0.5, y + 0.5)
            c.box("Metal4", px - 0.5, y - 0.3, x_column + 0.3, y + 0.3)
            c.box("Metal3", x_column - 0.2, track_y(pin) - 0.3, x_column + 0.2, y + 0.3)
            c.via("Metal3", x_column, y)
            c.via("Metal3", x_column, track_y(pin))

    c.label("Metal4", "iref", left + 1.0, BIAS_TRACKS["iref"])
    c.label("Metal4", "en", left + 1.0, BIAS_TRACKS["en"])
    return left


def layout_width(layout, kind, w, l, ng):
    pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
    strips = [s.dbox for s in pcell.shapes(layout.layer(8, 0)).each()]
    return max(b.right for b in strips) + 0.07 - min(b.left for b in strips) + 0.07


def draw_core(layout):
    gm = draw_gm(layout)
    range_cell = ringclock_range.draw(layout)
    damp = ringclock_damp.draw(layout)
    slice_cell = draw_slice(layout, gm, range_cell, damp)
    top = layout.create_cell("ringclock_core")
    c = Canvas(layout, top)
    for k in range(SLICES):
        c.place(slice_cell, k * PITCH, 0)
    right = SLICES * PITCH
    draw_bias(c)
    range_rails = {"vss": (0.5, 2.5), "vdd": (3.2, 5.2), "low": (5.9, 6.9)}
    damp_vss = GM_HEIGHT + range_cell.dbbox().height() + 1.0, GM_HEIGHT + range_cell.dbbox().height() + 3.0

    # crossover, a7 and b7 return to the sense stubs left of slice 0 on TopMetal2 lines of equal length,
    # one above and one below the row, because side by side their coupling would load the pair differentially
    last = (SLICES - 1) * PITCH
    height = GM_HEIGHT + range_cell.dbbox().height() + damp.dbbox().height()
    returns = ((STRAP_A, TRACK_SB, (height + 2.0, height + 4.0), PITCH), (STRAP_B, TRACK_SA, (-4.0, -2.0), 0.0))
    for strap, (t1, t2), (y1, y2), spare in returns:
        stub = (STRAP_B if strap == STRAP_A else STRAP_A) - PITCH + 1.51
        c.box("TopMetal1", stub - 1.0, min(y1, t1) - 0.5, stub + 1.0, max(y2, t2) + 0.5)
        end = last + strap
        c.box("TopMetal1", end - 1.0, min(y1 - 0.5, 0.0), end + 1.0, max(y2 + 0.5, height))
        c.box("TopMetal2", stub - 1.0, y1, end + 1.0 + spare, y2)
        c.vias("TopMetal1", stub - 1.0, y1, stub + 1.0, y2)
        c.vias("TopMetal1", end - 1.0, y1, end + 1.0, y2)

    # the tracks that a ninth slice would start on a7 and b7, so that slice 7 sees the same neighbours as the rest
    for strap, (y1, y2) in ((STRAP_A, TRACK_SA), (STRAP_B, TRACK_SB)):
        start, middle = last + strap + 1.2, (y1 + y2) / 2
        c.box("Metal5", start, y1, start + PITCH - 2.4, y2)
        c.box("Metal5", start, middle - 0.31, start + 0.62, middle + 0.31)
        c.via("Metal5", start + 0.31, middle)

    # supplies of the range cells and dampers joined to the gain-stage rails at the right end
    c.box("Metal4", right, RAILS["vss"][0], right + 3.0, RAILS["vss"][1])
    c.box("Metal4", right, RAILS["vdd"][0], right + 6.0, RAILS["vdd"][1])
    c.box("Metal3", right, GM_HEIGHT + range_rails["vss"][0], right + 3.0, GM_HEIGHT + range_rails["vss"][1])
    c.box("Metal3", right, GM_HEIGHT + range_rails["vdd"][0], right + 6.0, GM_HEIGHT + range_rails["vdd"][1])
    c.box("Metal3", right, damp_vss[0], right + 3.0, damp_vss[1])
    c.box("Metal2", right + 1.0, 0.3, right + 2.6, damp_vss[1])
    c.stack("Metal2", "Metal4", right + 1.0, 0.3, right + 2.6, 1.7)
    c.vias("Metal2", right + 1.0, GM_HEIGHT + range_rails["vss"][0], right + 2.6, GM_HEIGHT + range_rails["vss"][1])
    c.vias("Metal2", right + 1.0, damp_vss[0], right + 2.6, damp_vss[1])
    c.box("Metal3", right + 4.0, RAILS["vdd"][0], right + 5.6, GM_HEIGHT + range_rails["vdd"][1])
    c.vias("Metal3", right + 4.0, RAILS["vdd"][0], right + 5.6, RAILS["vdd"][1])

    # ports
    for k in range(SLICES):
        c.label("TopMetal1", f"a{k}", k * PITCH + STRAP_A, 5.0)
        c.label("TopMetal1", f"b{k}", k * PITCH + STRAP_B, 5.0)
    c.label("Metal4", "vss", right + 1.5, 1.0)
    c.label("Metal4", "vdd", right + 3.0, sum(RAILS["vdd"]) / 2)
    c.label("Metal3", "low", 1.0, GM_HEIGHT + sum(range_rails["low"]) / 2)
    return top


def write_png(gds, path):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(path, 1600, 300)


if __name__ == "__main__":
    root = os.path.dirname(here)
    layout = db.Layout()
    layout.dbu = 0.001
    gain_stage_only = sys.argv[1:] == ["gm"]
    top = draw_gm(layout) if gain_stage_only else draw_core(layout)
    gds = os.path.join(root, "build/gds", top.name + ".gds")
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    top.write(gds)
    if not gain_stage_only:
        write_png(gds, os.path.join(root, "doc/img/ringclock_core.png"))
