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
    def __init__(self, layout, cell, trans=None):
        self.layout = layout
        self.cell = cell
        self.trans = trans or db.DCplxTrans()
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def turned(self, x=0, y=0):
        """The same cell with x and y exchanged, then moved by (x, y)."""
        return Canvas(self.layout, self.cell, self.trans * db.DCplxTrans(1, 90, True, x, y))

    def across(self, x, y, w, l, fingers, kind, metal=(), poly=(0.13, 0.13), li=None):
        """MOS with gates along x from the diffusion's lower left corner (x, y); poly gives how far
        the gates reach left and right. Returns the rows' y and the gates' y."""
        rows, gates = self.turned(x, y).mos(0, 0, w, l, fingers, kind, metal, poly, li)
        return [y + row for row in rows], [y + gate for gate in gates]

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(self.trans * db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        point = self.trans * db.DPoint(snap(x), snap(y))
        self.cell.shapes(self.index[layer + ".label"]).insert(db.DText(text, point.x, point.y))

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

    def mos(self, x, y, w, l, fingers, kind, metal=(), poly=(0.13, 0.13), li=None):
        """MOS with vertical gates from the diffusion's lower left corner (x, y).

        Every contact column gets li, stretched to li[k] where given; the columns listed in
        metal also get first metal. poly gives how far the gates reach below and above the
        diffusion, or None for no gates.
        Returns the columns' x and the gates' centres.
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
            if k in metal:
                mlow, mhigh = self.cuts("mcon", centre, y + 0.02, y + w - 0.02, 0.36)
                self.box("met1", centre - 0.13, mlow - 0.06, centre + 0.13, mhigh + 0.06)
                low, high = min(low, mlow), max(high, mhigh)
            low, high = low - 0.08, high + 0.08
            if li and k in li:
                low, high = min(low, li[k]), max(high, li[k])
            self.box("li", centre - 0.085, low, centre + 0.085, high)
        gates = [x + SD + k * pitch + l / 2 for k in range(fingers)]
        if poly:
            for gate in gates:
                self.box("poly", gate - l / 2, y - poly[0], gate + l / 2, y + w + poly[1])
        return columns, gates

    def pad(self, x, y):
        """mcon with a first-metal landing for one via."""
        self.square("mcon", x, y, 0.17)
        self.box("met1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)

    def contact(self, x, y, metal=True):
        """Poly contact up to li, and up to first metal unless metal is False."""
        self.square("licon", x, y, 0.17)
        self.square("npc", x, y, 0.37)
        self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        if metal:
            self.square("mcon", x, y, 0.17)
            self.box("met1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)

    def tap(self, x1, y1, x2, y2):
        """Tap strip contacted along its length up to first metal."""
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


# ARM
# One stage in its own frame: radial x from the array's centre outwards, inputs entering from
# below (y < 0) and outputs leaving at the top. The p half takes the inner two fingers of the
# delay pair and the n half the outer two, so p leaves at P_PORT and n at N_PORT.
DELAY_X = 0.3
P_PORT = 0.885
N_PORT = 1.765
INPUT_Y = -0.365
OUTPUT_Y = 10.2
ARM_BOTTOM = -0.9
ARM_TOP = 10.55
NFET_Y, PFET_Y = 0.0, 2.02
LATCH_P_Y, LATCH_N_Y = 5.99, 8.11
RAIL_N_Y, RAIL_P_Y = 0.75, 3.77
STARVE_X, STARVE_END = 3.1, 17.1
NSTARVE_Y, PSTARVE_Y = 0.9, 2.89
RAIL_BAR = 2.65
BIAS_X = STARVE_END + 0.365
TIE_X = STARVE_END + 0.92


def arm(c):
    # DELAY PAIR
    # The gates run from the input bars through both rows; drains stay on li up to the outputs.
    c.mos(DELAY_X, NFET_Y, 1.5, 0.15, 4, "n", poly=(0.53, PFET_Y + 3.5 + 0.13 - 1.5))
    columns, _ = c.mos(DELAY_X, PFET_Y, 3.5, 0.15, 4, "p", poly=None)
    c.box("poly", 0.59, -0.53, 1.18, -0.2)
    c.box("poly", 1.47, -0.53, 2.06, -0.2)
    c.contact(P_PORT, INPUT_Y)
    c.contact(N_PORT, INPUT_Y)
    for x in (P_PORT, N_PORT):
        c.box("li", x - 0.085, -0.02, x + 0.085, OUTPUT_Y)
        c.stack(x, OUTPUT_Y, "li", "met2")
    c.box("li", 1.24, PFET_Y - 0.02, 1.41, LATCH_P_Y + 1.62)

    # LATCH
    # Cross-coupled inverters above the delay pfets; their gates are contacted beyond the
    # latch nfets, where the g_n jog crosses d_p on poly and its strap crosses d_p on first metal.
    c.mos(0.74, LATCH_P_Y, 1.6, 0.15, 2, "p", poly=None)
    c.mos(0.74, LATCH_N_Y, 0.7, 0.15, 2, "n", metal={1}, poly=None)
    c.box("poly", 1.03, LATCH_P_Y - 0.13, 1.18, 9.245)
    c.box("poly", 1.47, LATCH_P_Y - 0.13, 1.62, 9.785)
    c.box("poly", 0.28, 8.915, 1.18, 9.245)
    c.contact(0.445, 9.08)
    c.box("met1", 0.315, 8.95, 1.91, 9.21)
    c.square("mcon", N_PORT, 9.08, 0.17)
    c.box("poly", 1.16, 9.455, 1.62, 9.785)
    c.contact(1.325, 9.62, metal=False)
    c.box("li", 0.8, 9.535, 1.41, 9.705)

    # STARVED RAILS
    # The latch's railn comes down to the rail on third metal; both rails meet the starving pair's
    # drain rows on first metal beyond the delay pair.
    c.stack(1.325, LATCH_N_Y + 0.35, "met1", "met3")
    c.vwire("met3", 1.325, RAIL_N_Y, LATCH_N_Y + 0.35, 0.3)
    c.stack(1.325, RAIL_N_Y, "met2", "met3")
    for x in columns[::2]:
        for y in (RAIL_N_Y, RAIL_P_Y):
            c.pad(x, y)
            c.square("via", x, y, 0.15)
    for y in (RAIL_N_Y, RAIL_P_Y):
        c.hwire("met2", columns[0] - 0.16, RAIL_BAR + 0.15, y, 0.3)
        c.stack(RAIL_BAR, y, "met1", "met2")

    # STARVING PAIR
    # Gates run along the arm, so both devices keep the schematic's 14 um fingers. Drain rows
    # leave at the inner end, source rows at the outer end over the tap strips.
    rows_p, gates_p = c.across(STARVE_X, PSTARVE_Y, 14, 0.3, 4, "p", metal=range(5), poly=(0.13, 0.53))
    rows_n, gates_n = c.across(STARVE_X, NSTARVE_Y, 14, 0.3, 2, "n", metal=range(3), poly=(0.13, 0.53))
    pbias = rows_p[-1] + 0.51
    nbias = rows_n[0] - 0.51
    c.box("poly", STARVE_END + 0.2, gates_p[0] - 0.075, STARVE_END + 0.53, pbias + 0.165)
    c.box("poly", STARVE_END + 0.2, nbias - 0.165, STARVE_END + 0.53, gates_n[-1] + 0.075)
    c.contact(BIAS_X, pbias)
    c.contact(BIAS_X, nbias)
    c.vwire("met1", RAIL_BAR, RAIL_N_Y, rows_n[1], 0.26)
    c.vwire("met1", RAIL_BAR, rows_p[1], rows_p[3], 0.26)
    for y in (rows_n[1], rows_p[1], rows_p[3]):
        c.hwire("met1", RAIL_BAR - 0.13, STARVE_X + 0.5, y, 0.26)
    for y in rows_n[::2] + rows_p[::2]:
        c.hwire("met1", STARVE_END - 0.5, TIE_X, y, 0.26)

    # TAPS, IMPLANTS AND WELL
    # A short well tap at the inner end keeps the delay pair and the latch within reach of one.
    well_tap = rows_p[-1] + 0.595
    c.tap(STARVE_X, well_tap - 0.17, STARVE_X + 5, well_tap + 0.17)
    c.hwire("met1", STARVE_X, STARVE_X + 5, well_tap, 0.3)
    c.box("met1", STARVE_X, rows_p[-1], STARVE_X + 0.4, well_tap)
    c.box("nsdm", STARVE_X - 0.125, well_tap - 0.295, STARVE_X + 5.125, well_tap + 0.295)
    c.box("nwell", 2.0, rows_p[-1], STARVE_X + 5.18, well_tap + 0.35)
    for rows in (rows_p, rows_n):
        c.turned().tap(rows[0] - 0.145, TIE_X - 0.17, rows[-1] + 0.145, TIE_X + 0.17)
        c.vwire("met1", TIE_X, rows[0] - 0.145, rows[-1] + 0.145, 0.3)
    c.box("nsdm", 0.175, -0.125, 2.475, 1.625)
    c.box("nsdm", 0.615, LATCH_N_Y - 0.125, 2.035, LATCH_N_Y + 0.825)
    c.box("nsdm", STARVE_X - 0.125, rows_n[0] - 0.27, STARVE_END + 0.125, rows_n[-1] + 0.27)
    c.box("nsdm", TIE_X - 0.295, rows_p[0] - 0.27, TIE_X + 0.295, rows_p[-1] + 0.27)
    c.box("psdm", 0.175, PFET_Y - 0.125, 2.475, PFET_Y + 3.625)
    c.box("psdm", 0.615, PFET_Y + 3.625, 2.035, LATCH_P_Y + 1.725)
    c.box("psdm", STARVE_X - 0.125, rows_p[0] - 0.27, STARVE_END + 0.125, rows_p[-1] + 0.27)
    c.box("psdm", TIE_X - 0.295, rows_n[0] - 0.27, TIE_X + 0.295, rows_n[-1] + 0.27)
    c.box("nwell", 0.12, PFET_Y - 0.18, 2.53, LATCH_P_Y + 1.78)
    c.box("nwell", 0.12, rows_p[0] - 0.325, TIE_X + 0.35, rows_p[-1] + 0.325)

    # SUPPLY AND BIAS LEADS
    c.stack(TIE_X, rows_p[2], "met1", "met2")
    c.hwire("met2", TIE_X, ring("vdd") - HALF + 0.25, rows_p[2], 0.3)
    c.stack(ring("vdd") - HALF, rows_p[2], "met2", "met3")
    c.hwire("met1", TIE_X, ring("vss") - HALF + 0.25, rows_n[1], 0.3)
    c.stack(ring("vss") - HALF, rows_n[1], "met1", "met3")
    for net, y in (("pbias", pbias), ("nbias", nbias)):
        c.stack(BIAS_X, y, "met1", "met2")
        c.hwire("met2", BIAS_X, ring(net) - HALF + 0.25, y, 0.3)
        c.stack(ring(net) - HALF, y, "met2", "met3")


# NODE BLOCK
# Kick devices, the input copy and the band bank of one node, with its three MIMs on top. The
# node enters at SPINE on the left, where a via stack takes it up to the MIMs. Pfets sit below
# the spine, nfets above it and the band switches to the right.
BLOCK_W = 14.1
BLOCK_H = 5.6
SPINE = 2.85
KICK_V = 4.6
COPY = {"p0": "sampler", "n0": "sampler", "p2": "sampler", "n2": "sampler",
        "n1": "buffer", "p3": "buffer", "n3": "buffer"}
BANK = (  # capm corner, side, switch x, fingers, tab x, band line
    (1.985, 1.88, 3.92, 6.3, 4, 5.7, 4.05),
    (7.385, 3.07, 2.73, 9.0, 2, 9.585, 3.45),
    (11.595, 3.9, 1.9, 11.8, 1, 12.385, 2.85),
)


def reach(net):
    """Block coordinate of the ring of net, which the block's leads run to."""
    return ring(net) - BLOCK_X + 0.25


def land(c, net, v, low="met2"):
    c.stack(reach(net) - 0.25, v, low, "met3")


def mim(c, x, y, side):
    """cap_mim_m3_1 of side x side from the capm corner (x, y), met4 on top."""
    c.box("capm", x, y, x + side, y + side)
    c.box("met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    count = int((side - 0.28 - 0.2) / 0.4 + 1e-6) + 1
    start = (side - 0.2 - (count - 1) * 0.4) / 2 + 0.1
    for i in range(count):
        for j in range(count):
            c.square("via3", x + start + i * 0.4, y + start + j * 0.4, 0.2)
    c.box("met4", x, y, x + side, y + side)


def block(c, node):
    copy = COPY.get(node)
    spine_end = 2.465
    top, bottom = 5.335, 0.185  # outer edges of the vss and vdd taps' li

    # RAILS AND WELLS
    c.tap(0.68, 0.1, 5.6, 0.44)
    c.box("met1", 0.7, 0.02, 5.7, 0.52)
    c.tap(6.3, 0.1, BLOCK_W, 0.44)
    c.box("met1", 6.2, 0.02, reach("vss"), 0.52)
    c.tap(0.68, 5.08, BLOCK_W, 5.42)
    c.box("met1", 0.7, 5.0, reach("vss"), 5.5)
    land(c, "vss", 0.27, "met1")
    land(c, "vss", 5.25, "met1")
    c.box("nsdm", 0.675, -0.05, 5.725, 0.68)
    c.box("psdm", 0.675, 0.68, 5.725, 2.1)
    c.box("psdm", 6.175, -0.05, BLOCK_W + 0.125, 0.68)
    c.box("nsdm", 6.175, 0.68, BLOCK_W + 0.125, 2.1)
    c.box("nsdm", 0.675, 3.6, 5.9, 4.91)
    c.box("psdm", 0.675, 4.91, BLOCK_W + 0.125, 5.6)
    c.box("nwell", 0.5, -0.3, 5.8, 2.6)

    # KICK PFET AND ITS COPY
    # Sources and drains stay on li up to the rails and the spine. The kick pfet's gate is
    # kickb on n0 and vdd elsewhere, and the kick nfet's gate is kick on p0 and vss elsewhere.
    pfet, _ = c.mos(1.0, 0.92, 1.0, 0.15, 4, "p", poly=(0.13, 0.53),
                    li={0: bottom, 1: SPINE + 0.1, 2: bottom, 3: SPINE + 0.1, 4: bottom})
    for x in pfet[1::2]:
        c.square("mcon", x, SPINE, 0.17)
    c.box("poly", 0.53, 2.12, 2.91, 2.45)
    c.contact(0.695, 2.285, metal=node == "n0")
    if node != "n0":
        c.box("li", 0.61, bottom, 0.78, 2.285)

    # KICK NFET AND ITS COPY
    nfet, _ = c.mos(1.0, 3.78, 1.0, 0.15, 2, "n", poly=(0.53, 0.13), li={0: top, 1: SPINE - 0.1, 2: top})
    c.square("mcon", nfet[1], SPINE, 0.17)
    c.box("poly", 0.53, 3.25, 1.88, 3.58)
    c.contact(0.695, 3.415, metal=node == "p0")
    if node == "p0":
        c.stack(0.695, 3.415, "met1", "met2")
        c.vwire("met2", 0.695, 3.415, KICK_V, 0.3)
        c.hwire("met2", 0.545, reach("kick"), KICK_V, 0.3)
        land(c, "kick", KICK_V)
    else:
        c.box("li", 0.61, 3.415, 0.78, top)

    # INPUT COPY
    # The copy's gate bars face the spine and are contacted on it, between the fingers.
    if copy:
        spine_end = 3.025
        dummy, _ = c.mos(2.44, 3.78, 1.0, 0.15, 2, "n", metal={1} if copy == "buffer" else (),
                         poly=(0.53, 0.13),
                         li={0: top, 2: top} if copy == "buffer" else {0: top, 1: top, 2: top})
        c.box("poly", 2.73, 3.25, 3.32, 3.58)
        c.contact(3.025, 3.415)
        c.vwire("met1", 3.025, SPINE, 3.415, 0.26)
    if copy == "buffer":
        # The dummy output runs clear of the spine's end, down the load's gate.
        spine_end = 4.345
        second, _ = c.mos(3.32, 0.92, 1.0, 0.15, 4, "p", metal={1, 3}, poly=(0.13, 0.53),
                          li={0: bottom, 2: bottom, 4: bottom})
        c.box("poly", 3.61, 2.12, 5.08, 2.45)
        c.contact(4.345, 2.285)
        c.vwire("met1", 4.345, 2.285, SPINE, 0.26)
        for x in second[1::2]:
            c.stack(x, 1.42, "met1", "met2")
        load, (gate,) = c.mos(4.4, 3.78, 1.0, 0.5, 1, "n", poly=(0.53, 0.13), li={0: top, 1: top})
        c.box("poly", gate - 0.25, 3.25, gate + 0.25, 3.58)
        c.contact(gate, 3.415)
        c.stack(gate, 3.415, "met1", "met2")
        c.stack(dummy[1], 4.28, "met1", "met2")
        c.hwire("met2", dummy[1], gate + 0.07, 4.28, 0.14)
        c.vwire("met2", gate, 1.42, 4.35, 0.14)
        c.hwire("met2", second[1], gate + 0.07, 1.42, 0.14)

    # MATCHING GATE BARS
    # Nodes without a copy, or with the one-gate sampler copy, get the same gate bars on their
    # spine as the buffer copy has, so every node carries the same wiring. On n0 the kick
    # inverter takes that place.
    if copy != "buffer" and node != "n0":
        spine_end = 4.345
        c.box("poly", 3.61, 2.12, 5.08, 2.45)
        c.contact(4.345, 2.285)
        c.vwire("met1", 4.345, 2.285, SPINE, 0.26)
    if not copy:
        c.box("poly", 2.73, 3.25, 3.32, 3.58)
        c.contact(3.025, 3.415)
        c.vwire("met1", 3.025, SPINE, 3.415, 0.26)
    if node == "n0":
        # KICK INVERTER
        spine_end = 4.345
        second, _ = c.mos(3.32, 0.92, 0.84, 0.15, 1, "p", metal={1}, poly=(0.13, 0.53), li={0: bottom})
        c.box("poly", 3.61, 2.12, 4.765, 2.45)
        third, _ = c.mos(5.0, 3.78, 0.42, 0.15, 1, "n", metal={0}, poly=(0.53, 0.13), li={1: top})
        c.box("poly", 4.435, 3.25, 5.44, 3.58)
        for y in (2.285, 3.415):
            c.contact(4.6, y)
            c.stack(4.6, y, "met1", "met2")
        c.vwire("met2", 4.6, 2.285, KICK_V, 0.3)
        c.hwire("met2", 4.45, reach("kick"), KICK_V, 0.3)
        land(c, "kick", KICK_V)
        c.stack(second[1], 1.42, "met1", "met2")
        c.stack(third[0], 4.0, "met1", "met2")
        c.vwire("met2", third[0], 1.6, 4.0, 0.2)
        c.hwire("met2", 0.695, third[0], 1.6, 0.2)
        c.stack(0.695, 2.285, "met1", "met2")
        c.vwire("met2", 0.695, 1.6, 2.285, 0.3)
    c.hwire("met1", 0.19, spine_end + 0.16, SPINE, 0.26)

    # BAND SWITCHES AND BANK
    # Each switch drain reaches its plate through a tab below it. Bottom plates keep 1.2 um from
    # any other third metal, the spine's stack included.
    for (x, y, side, sx, fingers, tab, line), band in zip(BANK, ("band2", "band1", "band0")):
        switch, gates = c.mos(sx, 0.92, 1.0, 0.15, fingers, "n", metal=set(range(1, fingers + 1, 2)),
                              poly=(0.13, 0.53), li={k: 0.27 for k in range(0, fingers + 1, 2)})
        right = gates[-1] + 0.075
        c.box("poly", gates[0] - 0.075, 2.12, right + 0.48, 2.45)
        c.contact(right + 0.315, 2.285)
        c.stack(right + 0.315, 2.285, "met1", "met2")
        c.vwire("met2", right + 0.315, 2.285, line, 0.3)
        c.hwire("met2", right + 0.165, reach(band), line, 0.3)
        land(c, band, line)
        drains = switch[1::2]
        for column in drains:
            c.stack(column, 1.42, "met1", "met2")
        c.hwire("met2", min(drains + [tab]), max(drains + [tab]), 1.42, 0.3)
        c.stack(tab, 1.42, "met2", "met3")
        c.box("met3", tab - 0.245, 1.175, tab + 0.245, y)
        mim(c, x, y, side)

    # NODE STACK AND BRIDGES
    c.stack(0.35, SPINE, "met1", "met4")
    c.box("met4", 0.105, SPINE - 0.15, 2.1, SPINE + 0.15)
    c.box("met4", 5.8, 4.5, 7.5, 4.8)
    c.box("met4", 10.0, 4.3, 11.7, 4.6)

    # VDD LEAD
    c.stack(5.4, 0.27, "met1", "met2")
    c.vwire("met2", 5.4, 0.27, 0.8, 0.3)
    c.hwire("met2", 5.25, reach("vdd"), 0.8, 0.3)
    land(c, "vdd", 0.8)


# FLOOR PLAN
# Four arms turned by 90 degrees from one to the next around an empty centre. Stage k's outputs
# leave the top of arm k and enter the bottom of arm k + 1 at the corner they share. The p and n
# blocks of a pair are mirror images across the diagonal, and their entries lie beyond both
# ports in x and y, so every node's tree has the same length, the crossed pair of link 3 too.
HALF = (ARM_TOP - ARM_BOTTOM) / 2
SHIFT = -ARM_BOTTOM - HALF
OUT_P = (HALF + P_PORT, SHIFT + OUTPUT_Y)
OUT_N = (HALF + N_PORT, SHIFT + OUTPUT_Y)
IN_P = (-(SHIFT + INPUT_Y), HALF + P_PORT)
IN_N = (-(SHIFT + INPUT_Y), HALF + N_PORT)
BLOCK_Y = OUT_N[0] - SPINE
BLOCK_X = BLOCK_Y + BLOCK_H + 0.6
ENTRY = BLOCK_X + 0.35
JOG_X = OUT_N[0] + 0.7
RINGS = ("vss", "vdd", "pbias", "nbias", "band0", "band1", "band2", "kick", "pulse")
RING_0 = 26.0
RING_PITCH = 0.9


def ring(net):
    return RING_0 + RING_PITCH * RINGS.index(net)


def arm_trans(k):
    return db.DCplxTrans(1, 90 * k, False, 0, 0) * db.DCplxTrans(1, 0, False, HALF, SHIFT)


def quadrant(c, k):
    """Links, injection switch and routing of the pair p_k, n_k in the frame of quadrant 0."""
    crossed = k == 3
    xp, yo = OUT_P
    xn = OUT_N[0]
    xi = IN_P[0]
    yp, yn = IN_P[1], IN_N[1]

    # N TREE
    c.vwire("met2", xn, yo, ENTRY, 0.14)
    c.hwire("met1", xi, xn, yp if crossed else yn, 0.14)
    c.stack(xn, yp if crossed else yn, "met1", "met2")

    # P TREE
    if crossed:
        c.vwire("met2", xp, yo, yn, 0.14)
        c.hwire("met1", xi, ENTRY, yn, 0.14)
        c.stack(xp, yn, "met1", "met2")
    else:
        c.vwire("met2", xp, yo, yp, 0.14)
        c.hwire("met1", xi, JOG_X, yp, 0.14)
        c.stack(xp, yp, "met1", "met2")
        c.stack(JOG_X, yp, "met1", "met2")
        c.vwire("met2", JOG_X, yp, yn, 0.14)
        c.stack(JOG_X, yn, "met1", "met2")
        c.hwire("met1", JOG_X, ENTRY, yn, 0.14)

    # INJECTION SWITCH
    # Three fingers of 1 um: p on the first and third columns, n on the second and fourth. The
    # columns stay on li and meet their straps beyond opposite ends of the diffusion.
    x0, y0 = xn + 0.45, yn + 0.9
    columns, gates = c.mos(x0, y0, 1.0, 0.15, 3, "nlvt", poly=(0.53, 0.13),
                           li={0: y0 - 0.85, 1: y0 + 1.4, 2: y0 - 0.85, 3: y0 + 1.4})
    c.box("poly", gates[0] - 0.075, y0 - 0.53, gates[-1] + 0.965, y0 - 0.2)
    gate = (gates[-1] + 0.8, y0 - 0.365)
    c.contact(*gate)
    c.box("nsdm", x0 - 0.125, y0 - 0.125, columns[-1] + 0.27, y0 + 1.125)
    for x in columns[::2]:
        c.pad(x, y0 - 0.75)
    c.hwire("met1", columns[0] - 0.13, columns[2] + 0.13, y0 - 0.75, 0.26)
    c.vwire("met1", columns[2], yn, y0 - 0.75, 0.26)
    for x in columns[1::2]:
        c.pad(x, y0 + 1.3)
        c.stack(x, y0 + 1.3, "met1", "met2")
    c.hwire("met2", xn, columns[3], y0 + 1.3, 0.14)
    c.stack(*gate, "met1", "met2")
    c.vwire("met2", gate[0], gate[1], BLOCK_Y + BLOCK_H + 0.3, 0.3)
    net = "pulse" if k == 0 else "vss"
    c.hwire("met2", gate[0] - 0.15, ring(net) + 0.25, BLOCK_Y + BLOCK_H + 0.3, 0.3)
    c.stack(ring(net), BLOCK_Y + BLOCK_H + 0.3, "met2", "met3")


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ringcore")
    for k in range(4):
        turn = db.DCplxTrans(1, 90 * k, False, 0, 0)
        arm(Canvas(layout, top, arm_trans(k)))
        quadrant(Canvas(layout, top, turn), k)
        nodes = (f"p{k}", f"n{k}")
        block(Canvas(layout, top, turn * db.DCplxTrans(1, 0, False, BLOCK_X, BLOCK_Y)), nodes[0])
        block(Canvas(layout, top, turn * db.DCplxTrans(1, 90, True, BLOCK_Y, BLOCK_X)), nodes[1])
        label = Canvas(layout, top, arm_trans(k))
        label.label("met2", P_PORT, OUTPUT_Y, nodes[0])
        label.label("met2", N_PORT, OUTPUT_Y, nodes[1])

    # RINGS
    c = Canvas(layout, top)
    for net in RINGS:
        r = ring(net)
        c.box("met3", -r - 0.25, -r - 0.25, r + 0.25, -r + 0.25)
        c.box("met3", -r - 0.25, r - 0.25, r + 0.25, r + 0.25)
        c.box("met3", -r - 0.25, -r - 0.25, -r + 0.25, r + 0.25)
        c.box("met3", r - 0.25, -r - 0.25, r + 0.25, r + 0.25)
        c.label("met3", r, 0, net)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
