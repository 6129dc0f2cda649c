import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5), "met4.label": (71, 5),
}

# CONTACT RULES
CUT = {"licon": 0.17, "mcon": 0.17, "via": 0.15, "via2": 0.2, "via3": 0.2}
STACK = ["li", "met1", "met2", "met3", "met4"]
VIA_BELOW = {"met1": "mcon", "met2": "via", "met3": "via2", "met4": "via3"}
PAD = {"li": 0.35, "met1": 0.32, "met2": 0.37, "met3": 0.49, "met4": 0.49}
SD = 0.29  # source or drain contact column, diffusion end to gate


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.index[layer + ".label"]).insert(db.DText(text, snap(x), snap(y)))

    # WIRES AND VIAS

    def hwire(self, layer, x1, x2, y, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def stack(self, x, y, low, high):
        """Via stack from low to high metal with a pad on every level between."""
        levels = STACK[STACK.index(low):STACK.index(high) + 1]
        for level in levels:
            self.square(level, x, y, PAD[level])
        for level in levels[1:]:
            self.square(VIA_BELOW[level], x, y, CUT[VIA_BELOW[level]])

    def cuts(self, layer, x, y1, y2, pitch):
        """A column of cuts centred in y1..y2; returns the span they cover."""
        size = CUT[layer]
        count = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        span = size + (count - 1) * pitch
        start = (y1 + y2 - span) / 2
        for k in range(count):
            self.square(layer, x, start + size / 2 + k * pitch, size)
        return start, start + span

    # DEVICES

    def mos(self, x, y, w, l, fingers, kind, bar=None, groups=()):
        """MOS with vertical gates from the diffusion's lower left corner (x, y).

        bar: 'top' or 'bottom' is the side of the poly bars; groups lists (fingers, 'left' or
        'right'), one bar each, contacted beyond that end of the diffusion. Returns the contact
        columns' x and the gate contacts.
        """
        pitch = l + SD
        width = SD * (fingers + 1) + l * fingers
        self.box("diff", x, y, x + width, y + w)
        if kind == "nlvt":
            self.box("lvtn", x - 0.18, y - 0.18, x + width + 0.18, y + w + 0.18)
        columns = []
        for k in range(fingers + 1):
            centre = x + k * pitch + SD / 2
            columns.append(centre)
            low, high = self.cuts("licon", centre, y + 0.06, y + w - 0.06, 0.34)
            mlow, mhigh = self.cuts("mcon", centre, y + 0.02, y + w - 0.02, 0.36)
            self.box("li", centre - 0.085, min(low, mlow) - 0.08, centre + 0.085, max(high, mhigh) + 0.08)
            self.box("met1", centre - 0.13, mlow - 0.06, centre + 0.13, mhigh + 0.06)
        thick = 0.33
        bar_low = y + w + 0.2 if bar == "top" else y - 0.2 - thick
        for k in range(fingers):
            left = x + SD + k * pitch
            if bar == "top":
                self.box("poly", left, y - 0.13, left + l, bar_low + thick)
            elif bar == "bottom":
                self.box("poly", left, bar_low, left + l, y + w + 0.13)
            else:
                self.box("poly", left, y - 0.13, left + l, y + w + 0.13)
        gates = []
        for members, side in groups:
            first = x + SD + min(members) * pitch
            last = x + SD + max(members) * pitch + l
            if side == "left":
                gx = x - 0.305
                self.box("poly", gx - 0.165, bar_low, last, bar_low + thick)
            else:
                gx = x + width + 0.305
                self.box("poly", first, bar_low, gx + 0.165, bar_low + thick)
            gy = bar_low + thick / 2
            self.contact(gx, gy)
            gates.append((gx, gy))
        return columns, gates

    def contact(self, x, y):
        """Poly contact up to first metal."""
        self.square("licon", x, y, 0.17)
        self.square("npc", x, y, 0.37)
        self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.square("mcon", x, y, 0.17)
        self.box("met1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)

    def tap(self, x1, y1, x2, y2, kind):
        """Tap strip contacted along its length; kind 'n' sits in an nwell."""
        self.box("tap", x1, y1, x2, y2)
        yc = (y1 + y2) / 2
        start = x1 + 0.12
        count = int((x2 - x1 - 0.24 - 0.17) / 0.34 + 1e-6) + 1
        for k in range(count):
            self.square("licon", start + 0.085 + k * 0.34, yc, 0.17)
        self.box("li", x1 + 0.04, yc - 0.085, x2 - 0.04, yc + 0.085)
        count = int((x2 - x1 - 0.24 - 0.17) / 0.36 + 1e-6) + 1
        for k in range(count):
            self.square("mcon", start + 0.085 + k * 0.36, yc, 0.17)

    def mim(self, x, y, side, tab_y):
        """cap_mim_m3_1 of side x side from the capm corner (x, y), its bottom plate reached
        through a via2 on a tab at the right. Returns the via2 position."""
        self.box("capm", x, y, x + side, y + side)
        self.box("met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
        count = int((side - 0.28 - 0.2) / 0.4 + 1e-6) + 1
        start = (side - 0.2 - (count - 1) * 0.4) / 2 + 0.1
        for i in range(count):
            for j in range(count):
                self.square("via3", x + start + i * 0.4, y + start + j * 0.4, 0.2)
        self.box("met4", x, y, x + side, y + side)

        # Via2 keeps 0.1 um from the capm.
        tx = x + side + 0.3
        self.box("met3", x + side, tab_y - 0.245, tx + 0.245, tab_y + 0.245)
        self.square("via2", tx, tab_y, 0.2)
        self.square("met2", tx, tab_y, PAD["met2"])
        return tx, tab_y


# FLOOR PLAN
# Four stages in a row over a gap that carries eight node tracks. Each node's attachments and
# band bank form a column above its stage (p nodes) or, turned by 180 degrees, below it (n nodes).
WIDTH = 7.77
TRACK = {"p1": 2.1, "p3": 1.5, "p0": 0.9, "p2": 0.3, "n1": -0.3, "n3": -0.9, "n0": -1.5, "n2": -2.1}
SHIELD = 2.7
GAP = 2.4
TOP = 15.3
BOTTOM = -10.8
STRAP = 1.66
MID = 3.9
BANK = 7.0
BAND = ((3.92, 4.0, "band2"), (2.73, 2.0, "band1"), (1.9, 1.0, "band0"))
RIGHT = 4 * WIDTH + 0.6
LEFT = -1.8
KICK_X = -0.8

DUMMY = {"p0": "sampler", "n0": "sampler", "p2": "sampler", "n2": "sampler",
         "n1": "buffer", "p3": "buffer", "n3": "buffer"}


def strap(c, x, y1, y2, net):
    c.vwire("met1", x, y1, y2, 0.26)
    c.square("via", x, TRACK[net], 0.15)


def stage(c, k):
    x0 = k * WIDTH
    out_p, out_n = f"p{k}", f"n{k}"
    in_p, in_n = (f"p{k - 1}", f"n{k - 1}") if k else ("n3", "p3")
    yp, yn = 3.08, -3.08

    # DELAY INVERTERS AND LATCH
    left_p, gate_left_p = c.mos(x0 + 1.52, yp, 3.5, 0.15, 2, "p", "bottom", [([0, 1], "left")])
    right_p, gate_right_p = c.mos(x0 + 5.08, yp, 3.5, 0.15, 2, "p", "bottom", [([0, 1], "right")])
    latch_p, gate_latch_p = c.mos(x0 + 3.3, yp, 1.6, 0.15, 2, "p", "bottom", [([0], "left"), ([1], "right")])
    left_n, gate_left_n = c.mos(x0 + 1.52, yn - 1.5, 1.5, 0.15, 2, "n", "top", [([0, 1], "left")])
    right_n, gate_right_n = c.mos(x0 + 5.08, yn - 1.5, 1.5, 0.15, 2, "n", "top", [([0, 1], "right")])
    latch_n, gate_latch_n = c.mos(x0 + 3.3, yn - 0.7, 0.7, 0.15, 2, "n", "top", [([0], "left"), ([1], "right")])

    # INJECTION SWITCH
    injection, _ = c.mos(x0 + 0.2, yn - 3.0, 3.0, 0.15, 1, "nlvt")
    pad = (x0 + 0.565, yn - 3.0 - 0.365)
    c.box("poly", x0 + 0.49, pad[1], x0 + 0.64, yn - 3.0)
    c.box("poly", pad[0] - 0.165, pad[1] - 0.165, pad[0] + 0.165, pad[1] + 0.165)
    c.contact(*pad)
    if k == 0:
        c.stack(*pad, "met1", "met3")
        c.label("met3", *pad, "pulse")
    else:
        c.vwire("met1", pad[0], -10.07, pad[1], 0.26)

    # NODE STRAPS
    strap(c, injection[0], yn - 2.9, GAP, out_p)
    strap(c, injection[1], yn - 2.9, GAP, out_n)
    strap(c, gate_left_n[0][0], gate_left_n[0][1], gate_left_p[0][1], in_p)
    strap(c, left_p[1], yn - 1.4, yp + 3.4, out_p)
    strap(c, gate_latch_n[0][0], gate_latch_n[0][1], gate_latch_p[0][1], out_n)
    strap(c, latch_p[0], yn - 0.6, yp + 1.5, out_p)
    strap(c, latch_p[2], yn - 0.6, yp + 1.5, out_n)
    strap(c, gate_latch_n[1][0], gate_latch_n[1][1], gate_latch_p[1][1], out_p)
    strap(c, right_p[1], yn - 1.4, yp + 3.4, out_n)
    strap(c, gate_right_n[0][0], gate_right_n[0][1], gate_right_p[0][1], in_n)

    # STARVED RAILS
    for x in (left_p[0], left_p[2], right_p[0], right_p[2]):
        c.vwire("met1", x, yp + 1.0, 7.2, 0.26)
    c.vwire("met1", latch_p[1], yp + 0.5, 7.2, 0.26)
    c.hwire("met1", x0 + 1.52, x0 + WIDTH - 1.52, 7.05, 0.3)
    for x in (left_n[0], left_n[2], right_n[0], right_n[2]):
        c.vwire("met1", x, -5.2, yn - 0.5, 0.26)
    c.vwire("met1", latch_n[1], -5.2, yn - 0.3, 0.26)
    c.hwire("met1", x0 + 1.52, x0 + WIDTH - 1.52, -5.05, 0.3)

    # STARVING PAIR
    starve_p, gate_starve_p = c.mos(x0 + 1.38, 7.55, 7.0, 0.3, 8, "p", "top", [(range(8), "left")])
    starve_n, gate_starve_n = c.mos(x0 + 1.38, -9.05, 3.5, 0.3, 8, "n", "bottom", [(range(8), "left")])
    for index, x in enumerate(starve_p):
        if index % 2:
            c.vwire("met1", x, 6.9, 9.0, 0.26)
        else:
            c.vwire("met1", x, 13.0, 15.6, 0.26)
    for index, x in enumerate(starve_n):
        if index % 2:
            c.vwire("met1", x, -6.5, -4.9, 0.26)
        else:
            c.vwire("met1", x, -10.1, -8.0, 0.26)
    c.square("via", *gate_starve_p[0], 0.15)
    c.square("via", *gate_starve_n[0], 0.15)

    # VSS RAIL AND WELLS
    c.tap(x0 + 0.3, -10.24, x0 + WIDTH - 0.3, -9.9, "p")
    c.box("met1", x0, -10.32, x0 + WIDTH, -9.82)
    c.box("psdm", x0, -10.77, x0 + WIDTH, -9.2)
    c.box("nsdm", x0, -9.2, x0 + WIDTH, -2.9)
    c.box("psdm", x0, 2.95, x0 + WIDTH, 14.7)
    c.box("nwell", x0 - 0.2, 2.4, x0 + WIDTH + 0.2, 15.5)

    # MIM STRAPS
    c.stack(x0 + STRAP, TRACK[out_p], "met2", "met4")
    c.stack(x0 + WIDTH - STRAP, TRACK[out_n], "met2", "met4")


def column(c, node):
    """Attachments and band bank of one node, from its own vdd rail upwards."""
    dummy = DUMMY.get(node)
    rails = {"vdd": [0.27], "vss": [6.37], "band0": [], "band1": [], "band2": []}

    # VDD RAIL
    c.tap(0.3, 0.1, WIDTH - 0.3, 0.44, "n")
    c.box("nsdm", 0, -0.05, WIDTH, 0.68)
    c.box("met1", 0, 0.02, WIDTH, 0.52)
    c.box("nwell", -0.2, -0.3, WIDTH + 0.2, 3.3)
    c.box("psdm", 0, 0.68, WIDTH, 3.05)

    # KICK DEVICE AND ITS COPY
    kick_p, gate_kick_p = c.mos(2.5, 0.92, 2.0, 0.15, 2, "p", "top", [([0, 1], "left")])
    kick_n, gate_kick_n = c.mos(2.5, 4.9, 1.0, 0.15, 2, "n", "bottom", [([0, 1], "left")])
    c.vwire("met1", kick_p[0], 0.3, 1.9, 0.26)
    c.vwire("met1", kick_p[2], 0.3, 1.9, 0.26)
    c.vwire("met1", kick_n[0], 5.4, 6.4, 0.26)
    c.vwire("met1", kick_n[2], 5.4, 6.4, 0.26)
    c.vwire("met1", kick_p[1], 1.9, 5.4, 0.26)
    if node != "n0":
        c.vwire("met1", gate_kick_p[0][0], 0.3, gate_kick_p[0][1], 0.26)
    if node != "p0":
        c.vwire("met1", gate_kick_n[0][0], gate_kick_n[0][1], 6.4, 0.26)
    else:
        c.square("via", *gate_kick_n[0], 0.15)
        c.square("met2", *gate_kick_n[0], 0.32)

    # NODE LINE
    c.stack(STRAP, MID, "met1", "met4")
    end = 4.195 if dummy else kick_p[1]
    c.hwire("met1", STRAP, end, MID, 0.26)

    # INPUT COPIES
    if dummy == "sampler":
        copy, gate_copy = c.mos(4.5, 4.9, 1.0, 0.15, 2, "n", "bottom", [([0, 1], "left")])
        for x in copy:
            c.vwire("met1", x, 5.4, 6.4, 0.26)
        c.vwire("met1", gate_copy[0][0], MID, gate_copy[0][1], 0.26)
    elif dummy == "buffer":
        buffer_p, gate_buffer_p = c.mos(4.5, 0.92, 2.0, 0.15, 2, "p", "top", [([0, 1], "left")])
        buffer_n, gate_buffer_n = c.mos(4.5, 4.9, 1.0, 0.15, 2, "n", "bottom", [([0, 1], "left")])
        load, gate_load = c.mos(6.3, 4.9, 1.0, 0.5, 1, "n", "bottom", [([0], "left")])
        c.vwire("met1", buffer_p[0], 0.3, 1.9, 0.26)
        c.vwire("met1", buffer_p[2], 0.3, 1.9, 0.26)
        c.vwire("met1", buffer_n[0], 5.4, 6.4, 0.26)
        c.vwire("met1", buffer_n[2], 5.4, 6.4, 0.26)
        for x in load:
            c.vwire("met1", x, 5.4, 6.4, 0.26)
        c.vwire("met1", gate_buffer_p[0][0], gate_buffer_p[0][1], gate_buffer_n[0][1], 0.26)
        c.vwire("met1", buffer_p[1], 1.9, 5.4, 0.26)
        c.hwire("met1", buffer_p[1], gate_load[0][0], gate_load[0][1], 0.26)

    # KICK INVERTER
    # kickb runs on met2 over the node line; kick leaves towards the cell's outer edge.
    if node == "n0":
        inverter_p, gate_inverter_p = c.mos(4.5, 2.92 - 0.84, 0.84, 0.15, 1, "p", "top", [([0], "left")])
        inverter_n, gate_inverter_n = c.mos(6.3, 4.9, 0.42, 0.15, 1, "n", "bottom", [([0], "right")])
        c.vwire("met1", inverter_p[0], 0.3, 2.5, 0.26)
        c.vwire("met1", inverter_n[0], 5.1, 6.4, 0.26)
        c.vwire("met1", inverter_p[1], 2.3, 4.2, 0.26)
        c.vwire("met1", inverter_n[1], 4.2, 5.1, 0.26)
        c.hwire("met1", inverter_p[1], inverter_n[1], 4.2, 0.26)
        c.stack(inverter_p[1], 4.2, "met1", "met2")
        c.stack(*gate_kick_p[0], "met1", "met2")
        c.hwire("met2", gate_kick_p[0][0], inverter_p[1], 4.2, 0.26)
        c.vwire("met2", gate_kick_p[0][0], gate_kick_p[0][1], 4.2, 0.26)
        c.stack(*gate_inverter_p[0], "met1", "met2")
        c.stack(*gate_inverter_n[0], "met1", "met2")
        c.vwire("met2", gate_inverter_n[0][0], gate_inverter_p[0][1], gate_inverter_n[0][1], 0.26)
        c.hwire("met2", gate_inverter_p[0][0], WIDTH - KICK_X, gate_inverter_p[0][1], 0.26)

    # ATTACHMENT WELLS AND VSS RAIL
    c.box("nsdm", 0, 4.77, WIDTH, 6.03)
    c.box("psdm", 0, 6.03, WIDTH, 6.7)
    c.tap(0.3, 6.2, WIDTH - 0.3, 6.54, "p")
    c.box("met1", 0, 6.12, WIDTH, 6.62)

    # BAND BANK
    # Every switch sits under its own plate, reaching the plate through a tab at the right.
    y = BANK
    for side, width, band in BAND:
        half = width / 2
        c.tap(0.3, y + 0.1, WIDTH - 0.3, y + 0.44, "p")
        c.box("met1", 0, y + 0.02, WIDTH, y + 0.52)
        rails["vss"].append(y + 0.27)
        c.box("psdm", 0, y - 0.3, WIDTH, y + 0.68)
        c.box("nsdm", 0, y + 0.68, WIDTH, y + 0.92 + half + 0.13)
        switch, gate_switch = c.mos(1.0, y + 0.92, half, 0.15, 2, "n", "top", [([0, 1], "left")])
        c.vwire("met1", switch[0], y + 0.3, y + 0.92 + half / 2, 0.26)
        c.vwire("met1", switch[2], y + 0.3, y + 0.92 + half / 2, 0.26)
        c.hwire("met1", 0, WIDTH, gate_switch[0][1], 0.26)
        rails[band].append(gate_switch[0][1])
        drain = y + 0.92 + half / 2
        c.stack(switch[1], drain, "met1", "met2")
        tx, ty = c.mim(0.64, y + 0.14, side, drain)
        c.hwire("met2", switch[1], tx, drain, 0.26)
        top = y + 0.14 + side
        y += side + 0.28 + 1.2
    c.vwire("met4", STRAP, MID, top, 0.3)
    return rails, top


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ringcore")
    c = Canvas(layout, top)
    span = 4 * WIDTH

    # STAGES AND GAP
    for k in range(4):
        stage(c, k)
    for net, y in TRACK.items():
        c.hwire("met2", 0, span, y, 0.26)
        c.label("met2", span - 0.3, y, net)
    for y in (SHIELD, -SHIELD):
        c.hwire("met2", LEFT, span, y, 0.26)
    c.hwire("met2", 0.7, span, 14.915, 0.26)
    c.label("met2", span - 0.3, 14.915, "pbias")
    c.hwire("met2", 0.7, span, -9.415, 0.26)
    c.label("met2", span - 0.3, -9.415, "nbias")

    # NODE COLUMNS
    # The n columns are the p columns turned by 180 degrees, so every node sees the same wiring.
    rails = {"vdd": [], "vss": [db.DPoint(0, -10.07)], "band0": [], "band1": [], "band2": []}
    for k in range(4):
        for node in (f"p{k}", f"n{k}"):
            cell = layout.create_cell(f"column_{node}")
            local, height = column(Canvas(layout, cell), node)
            x0 = k * WIDTH
            if node[0] == "p":
                trans = db.DCplxTrans(1, 0, False, x0, TOP)
                c.vwire("met4", x0 + STRAP, -GAP, TOP + MID, 0.3)
            else:
                trans = db.DCplxTrans(1, 180, False, x0 + WIDTH, BOTTOM)
                # Extended past its bank, so that it is as long as a p strap.
                c.vwire("met4", x0 + WIDTH - STRAP, BOTTOM - height - (TOP + BOTTOM), GAP, 0.3)
            top.insert(db.DCellInstArray(cell.cell_index(), trans))
            for name, values in local.items():
                rails[name] += [trans * db.DPoint(0, y) for y in values]
    top.flatten(-1, True)

    # SUPPLY AND BAND LINES
    for point in rails["vss"]:
        c.hwire("met1", LEFT, 0, point.y, 0.5)
        c.stack(LEFT, point.y, "met1", "met2")
    ys = [point.y for point in rails["vss"]]
    c.vwire("met2", LEFT, min(ys) - 0.3, max(ys) + 0.3, 0.4)
    c.label("met2", LEFT, 0, "vss")
    for index, name in enumerate(("vdd", "band0", "band1", "band2")):
        x = RIGHT + 0.6 * index
        for point in rails[name]:
            c.hwire("met1", span, x, point.y, 0.5 if name == "vdd" else 0.26)
            c.stack(x, point.y, "met1", "met2")
        ys = [point.y for point in rails[name]]
        c.vwire("met2", x, min(ys) - 0.2, max(ys) + 0.2, 0.3)
        c.label("met2", x, (min(ys) + max(ys)) / 2, name)

    # KICK
    kick_top = TOP + 4.535
    kick_bottom = BOTTOM - 3.285
    c.hwire("met2", KICK_X, 2.195, kick_top, 0.26)
    for y in (kick_top, kick_bottom):
        c.stack(KICK_X, y, "met2", "met3")
    c.vwire("met3", KICK_X, kick_bottom, kick_top, 0.3)
    c.label("met3", KICK_X, 0, "kick")

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
