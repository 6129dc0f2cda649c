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

# RING DEVICES
DELAY_N = (1.95, 0.15)  # delay inverters, w of one of the two fingers and l
DELAY_P = (4.55, 0.15)
LATCH_N = (0.91, 0.15)
LATCH_P = (2.08, 0.15)
STARVE_N = (14.0, 0.3, 2)  # starving pair, w of one finger, l and fingers
STARVE_P = (14.0, 0.3, 4)
BUFFER_P = (5.0, 0.15)  # buffer first-stage copy, total w of its two fingers and l
BUFFER_N = (3.4, 0.25)

# HOLDERS AND BAND COMPLEMENTS
HOLD = (0.42, 0.5)  # plate holder nfet, w and l
BANDB_P = (0.84, 0.15)  # band complement inverter
BANDB_N = (0.42, 0.15)
VHOLD_P = (3.15, 0.5, 4)  # hold level, diode pfet to vdd, w of one finger, l and fingers
VHOLD_N = (5.0, 0.5, 12)  # hold level, diode nfet to vss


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
GATE_L = DELAY_N[1]  # delay pair and latch share their columns, so they share l
assert DELAY_P[1] == LATCH_N[1] == LATCH_P[1] == GATE_L
PITCH = GATE_L + SD
P_PORT = DELAY_X + SD / 2 + PITCH
RAIL_X = P_PORT + PITCH
N_PORT = RAIL_X + PITCH
DELAY_END = DELAY_X + 5 * SD + 4 * GATE_L
INPUT_Y = -0.365
NFET_Y = 0.0
PFET_Y = NFET_Y + DELAY_N[0] + 0.52
LATCH_P_Y = PFET_Y + DELAY_P[0] + 0.47
LATCH_N_Y = LATCH_P_Y + LATCH_P[0] + 0.52
LATCH_TOP = LATCH_N_Y + LATCH_N[0]
LATCH_MCONS = int((LATCH_N[0] - 0.21) / 0.36 + 1e-6) + 1  # on the railn column
LATCH_GATE = max(LATCH_TOP, LATCH_N_Y + (LATCH_N[0] + 0.17 + 0.36 * (LATCH_MCONS - 1)) / 2 + 0.06) + 0.27
OUTPUT_Y = LATCH_GATE + 1.12
ARM_BOTTOM = -0.9
ARM_TOP = OUTPUT_Y + 0.35
RAIL_N_Y, RAIL_P_Y = NFET_Y + DELAY_N[0] / 2, PFET_Y + DELAY_P[0] / 2
STARVE_X = DELAY_END + 0.75
STARVE_END = STARVE_X + max(STARVE_N[0], STARVE_P[0])
NSTARVE_Y = 0.9
PSTARVE_Y = NSTARVE_Y + (STARVE_N[2] + 1) * SD + STARVE_N[2] * STARVE_N[1] + 0.52
RAIL_BAR = DELAY_END + 0.3
BIAS_X = STARVE_END + 0.365
TIE_X = STARVE_END + 0.92


def arm(c):
    # DELAY PAIR
    # The gates run from the input bars through both rows; drains stay on li up to the outputs.
    _, gates = c.mos(DELAY_X, NFET_Y, DELAY_N[0], GATE_L, 4, "n",
                     poly=(0.53, PFET_Y + DELAY_P[0] + 0.13 - DELAY_N[0]))
    columns, _ = c.mos(DELAY_X, PFET_Y, DELAY_P[0], GATE_L, 4, "p", poly=None)
    c.box("poly", gates[0] - GATE_L / 2, -0.53, gates[1] + GATE_L / 2, -0.2)
    c.box("poly", gates[2] - GATE_L / 2, -0.53, gates[3] + GATE_L / 2, -0.2)
    c.contact(P_PORT, INPUT_Y)
    c.contact(N_PORT, INPUT_Y)
    for x in (P_PORT, N_PORT):
        c.box("li", x - 0.085, -0.02, x + 0.085, OUTPUT_Y)
        c.stack(x, OUTPUT_Y, "li", "met2")
    c.box("li", RAIL_X - 0.085, PFET_Y - 0.02, RAIL_X + 0.085, LATCH_P_Y + LATCH_P[0] + 0.02)

    # LATCH
    # Cross-coupled inverters above the delay pfets; their gates are contacted beyond the
    # latch nfets, where the g_n jog crosses d_p on poly and its strap crosses d_p on first metal.
    _, gates = c.mos(P_PORT - SD / 2, LATCH_P_Y, LATCH_P[0], GATE_L, 2, "p", poly=None)
    c.mos(P_PORT - SD / 2, LATCH_N_Y, LATCH_N[0], GATE_L, 2, "n", metal={1}, poly=None)
    left, right = gates[0] + GATE_L / 2, gates[1] + GATE_L / 2  # gate edges towards n
    g_n, g_p = LATCH_GATE, LATCH_GATE + 0.54  # gate contacts
    c.box("poly", left - GATE_L, LATCH_P_Y - 0.13, left, g_n + 0.165)
    c.box("poly", right - GATE_L, LATCH_P_Y - 0.13, right, g_p + 0.165)
    c.box("poly", P_PORT - 0.605, g_n - 0.165, left, g_n + 0.165)
    c.contact(P_PORT - 0.44, g_n)
    c.box("met1", P_PORT - 0.57, g_n - 0.13, N_PORT + 0.145, g_n + 0.13)
    c.square("mcon", N_PORT, g_n, 0.17)
    c.box("poly", RAIL_X - 0.165, g_p - 0.165, right, g_p + 0.165)
    c.contact(RAIL_X, g_p, metal=False)
    c.box("li", P_PORT - 0.085, g_p - 0.085, RAIL_X + 0.085, g_p + 0.085)

    # STARVED RAILS
    # The latch's railn comes down to the rail on third metal. Both rails meet the starving pair's
    # drain rows on first metal beyond the delay pair.
    c.stack(RAIL_X, LATCH_N_Y + LATCH_N[0] / 2, "met1", "met3")
    c.vwire("met3", RAIL_X, RAIL_N_Y, LATCH_N_Y + LATCH_N[0] / 2, 0.3)
    c.stack(RAIL_X, RAIL_N_Y, "met2", "met3")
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
    rows_p, gates_p = c.across(STARVE_X, PSTARVE_Y, *STARVE_P[:2], STARVE_P[2], "p",
                               metal=range(STARVE_P[2] + 1), poly=(0.13, 0.53))
    rows_n, gates_n = c.across(STARVE_X, NSTARVE_Y, *STARVE_N[:2], STARVE_N[2], "n",
                               metal=range(STARVE_N[2] + 1), poly=(0.13, 0.53))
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
    # A short well tap at the inner end keeps the delay pair and the latch within 15 um of a tap
    # (LU.3), because the taps under the supply bars lie 15 um out.
    well_tap = rows_p[-1] + 0.595
    c.tap(STARVE_X, well_tap - 0.17, STARVE_X + 5, well_tap + 0.17)
    c.hwire("met1", STARVE_X, STARVE_X + 5, well_tap, 0.3)
    c.box("met1", STARVE_X, rows_p[-1], STARVE_X + 0.4, well_tap)
    c.box("nsdm", STARVE_X - 0.125, well_tap - 0.295, STARVE_X + 5.125, well_tap + 0.295)
    c.box("nwell", DELAY_END - 0.35, rows_p[-1], STARVE_X + 5.18, well_tap + 0.35)
    for rows in (rows_p, rows_n):
        c.turned().tap(rows[0] - 0.145, TIE_X - 0.17, rows[-1] + 0.145, TIE_X + 0.17)
        c.vwire("met1", TIE_X, rows[0] - 0.145, rows[-1] + 0.145, 0.3)
    latch = (P_PORT - SD / 2 - 0.125, N_PORT + SD / 2 + 0.125)
    c.box("nsdm", DELAY_X - 0.125, -0.125, DELAY_END + 0.125, NFET_Y + DELAY_N[0] + 0.125)
    c.box("nsdm", latch[0], LATCH_N_Y - 0.125, latch[1], LATCH_TOP + 0.125)
    c.box("nsdm", STARVE_X - 0.125, rows_n[0] - 0.27, STARVE_END + 0.125, rows_n[-1] + 0.27)
    c.box("nsdm", TIE_X - 0.295, rows_p[0] - 0.27, TIE_X + 0.295, rows_p[-1] + 0.27)
    c.box("psdm", DELAY_X - 0.125, PFET_Y - 0.125, DELAY_END + 0.125, PFET_Y + DELAY_P[0] + 0.125)
    c.box("psdm", latch[0], PFET_Y + DELAY_P[0] + 0.125, latch[1], LATCH_P_Y + LATCH_P[0] + 0.125)
    c.box("psdm", STARVE_X - 0.125, rows_p[0] - 0.27, STARVE_END + 0.125, rows_p[-1] + 0.27)
    c.box("psdm", TIE_X - 0.295, rows_n[0] - 0.27, TIE_X + 0.295, rows_n[-1] + 0.27)
    c.box("nwell", DELAY_X - 0.18, PFET_Y - 0.18, DELAY_END + 0.18, LATCH_P_Y + LATCH_P[0] + 0.18)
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
# Kick devices, input copies, band bank and plate holders of one node, with its three MIMs on top.
# The node enters at SPINE on the left, where a via stack takes it up to the MIMs. Devices are drawn
# with their gates along x where they are wider than the row: pfets below the spine, nfets above
# it and the band switches to the right. The buffer copies take two fingers, because one finger of
# 5 um does not fit the block's width. The holders lie above the block's top edge, in the corner
# that the pair's two blocks leave free.
BLOCK_W = 14.1
BLOCK_H = 6.5
SPINE = 2.85
KICK_V = 5.4
TOP_TAP = 6.15
DUMMY_V = 3.3  # dummy output run to the buffer load
KICKB_Y = 0.9  # kickb run on n0, under the buffer pfet
COPY = {"p0": ("buffer", "sampler"), "n0": ("buffer", "sampler"), "n2": ("buffer", "sampler"),
        "p2": ("sampler",)}
BANK = (  # capm corner, width and length of the 4x, 2x and 1x plates
    (1.985, 2.3, 3.92, 4.7),
    (7.385, 3.62, 2.73, 3.38),
    (11.595, 4.57, 1.9, 2.43),
)
HOLD_ROW = 7.09
HOLD_X = {"bandb2": 2.855, "bandb1": 8.005, "bandb0": 12.255}  # drains over the 4x, 2x and 1x plates, sources where the vhold bar starts
VHOLD_Y = 7.95
TRACK = {"bandb0": 8.6, "bandb1": 9.1, "bandb2": 9.6}  # holder gate leads


def reach(net):
    """Block coordinate of the ring of net, which the block's leads run to."""
    return ring(net) - BLOCK_X + 0.25


def land(c, net, v, low="met2"):
    c.stack(reach(net) - 0.25, v, low, "met3")


def mim(c, x, y, width, length):
    """cap_mim_m3_1 of width x length from the capm corner (x, y), met4 on top."""
    c.box("capm", x, y, x + width, y + length)
    c.box("met3", x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14)
    columns = int((width - 0.28 - 0.2) / 0.4 + 1e-6) + 1
    rows = int((length - 0.28 - 0.2) / 0.4 + 1e-6) + 1
    start_x = (width - 0.2 - (columns - 1) * 0.4) / 2 + 0.1
    start_y = (length - 0.2 - (rows - 1) * 0.4) / 2 + 0.1
    for i in range(columns):
        for j in range(rows):
            c.square("via3", x + start_x + i * 0.4, y + start_y + j * 0.4, 0.2)
    c.box("met4", x, y, x + width, y + length)


def block(c, node):
    copies = COPY.get(node, ())
    buffer = "buffer" in copies
    top, bottom = TOP_TAP + 0.085, 0.185  # outer edges of the vss and vdd taps' li

    # RAILS AND WELLS
    c.tap(0.68, 0.1, 5.6, 0.44)
    c.box("met1", 0.7, 0.02, 5.7, 0.52)
    c.tap(6.3, 0.1, BLOCK_W, 0.44)
    c.box("met1", 6.2, 0.02, reach("vss"), 0.52)
    c.tap(0.68, TOP_TAP - 0.17, BLOCK_W, TOP_TAP + 0.17)
    c.box("met1", 0.7, TOP_TAP - 0.25, reach("vss"), TOP_TAP + 0.25)
    land(c, "vss", 0.27, "met1")
    land(c, "vss", TOP_TAP, "met1")
    # The vdd tap's nsdm and the vss tap's psdm reach 0.125 beyond the taps' left ends at
    # x = 0.68, to 0.555 (nsd.5a, psd.5a).
    c.box("nsdm", 0.555, -0.05, 5.725, 0.68)
    c.box("psdm", 0.675, 0.68, 5.725, 3.12)
    c.box("psdm", 6.175, -0.05, BLOCK_W + 0.125, 0.68)
    c.box("nsdm", 6.175, 0.68, BLOCK_W + 0.125, 3.05)
    c.box("nsdm", 0.675, 3.39, 5.725, 5.81)
    c.box("psdm", 0.555, 5.81, BLOCK_W + 0.125, BLOCK_H)
    c.box("nwell", 0.5, -0.3, 5.8, 3.175)

    # KICK PFET
    # The kick pfet's drain row lies under the spine.
    (vdd, _), (kick_gate,) = c.across(1.0, 2.265, 4, 0.15, 1, "p", metal={1})
    c.pad(1.3, vdd)
    c.vwire("met1", 1.3, bottom, vdd, 0.26)
    kick_pad(c, kick_gate)
    c.contact(0.635, kick_gate, metal=False)
    if node == "n0":
        c.box("li", 0.55, KICKB_Y, 0.72, kick_gate)
        c.stack(0.635, KICKB_Y, "li", "met2")
    else:
        c.box("li", 0.55, bottom, 0.72, kick_gate)

    # BUFFER PFET
    # Two fingers with the drains outside and vdd in the middle. Nodes without the copy carry
    # the same gate bar and riser.
    if buffer:
        (dummy, vdd, far), _ = c.across(1.0, 0.825, BUFFER_P[0] / 2, BUFFER_P[1], 2, "p")
        c.pad(1.3, vdd)
        for y in (dummy, far):
            c.pad(2.6, y)
        c.vwire("met1", 2.6, dummy, far, 0.26)
        c.stack(2.6, far, "met1", "met2")
        c.vwire("met2", 2.6, far, DUMMY_V, 0.3)
    c.box("poly", 3.63, 1.115, 3.995, 1.705)
    c.contact(3.83, 1.41)
    c.vwire("met1", 3.83, 1.41, SPINE, 0.26)

    # KICK NFET
    (node_row, vss), (kick_gate,) = c.across(1.0, 3.515, 2, 0.15, 1, "n")
    c.box("li", 1.915, SPINE, 2.085, node_row)
    c.pad(1.5, vss)
    c.vwire("met1", 1.5, vss, top, 0.26)
    kick_pad(c, kick_gate)
    c.contact(0.635, kick_gate, metal=node == "p0")
    if node == "p0":
        c.stack(0.635, kick_gate, "met1", "met2")
        c.vwire("met2", 0.635, kick_gate, KICK_V, 0.3)
        c.hwire("met2", 0.485, reach("kick"), KICK_V, 0.3)
        land(c, "kick", KICK_V)
    else:
        c.box("li", 0.55, kick_gate, 0.72, top)

    # BUFFER NFET
    # Drains outside and vss in the middle, as the pfet.
    if buffer:
        (dummy, vss, far), _ = c.across(3.8, 3.515, BUFFER_N[0] / 2, BUFFER_N[1], 2, "n")
        c.pad(5.2, vss)
        c.vwire("met1", 5.2, vss, top, 0.26)
        for y in (dummy, far):
            c.pad(4.5, y)
        c.vwire("met1", 4.5, dummy, far, 0.26)
        c.stack(4.5, dummy, "met1", "met2")
        c.vwire("met2", 4.5, DUMMY_V, dummy, 0.37)
    c.box("poly", 3.35, 3.855, 3.67, 4.545)
    c.contact(3.51, 4.2)

    # SAMPLER COPY
    # A row of its own under the top tap, both rows on vss.
    if "sampler" in copies:
        (low, _), (sample,) = c.across(1.0, 4.955, 2, 0.15, 1, "n")
        c.box("li", 2.415, low, 2.585, top)
    else:
        sample = 5.32
    c.box("poly", 3.0 if "sampler" in copies else 3.13, sample - 0.075, 3.675, sample + 0.075)
    c.box("poly", 3.345, sample - 0.165, 3.675, sample + 0.165)
    c.contact(3.51, sample)
    c.vwire("met1", 3.51, SPINE, sample, 0.26)

    # BUFFER LOAD
    # Beside the band switches, where the n implant has room for it. The dummy output reaches it
    # on second metal along DUMMY_V.
    if buffer:
        (low, _), (load,) = c.across(6.45, 1.95, 1, 0.5, 1, "n", poly=(0.13, 0.53))
        c.box("nsdm", 6.325, 2.9, 7.575, 3.155)
        c.box("li", 6.865, low, 7.035, top)
        c.box("poly", 7.65, load - 0.165, 7.98, load + 0.165)
        c.contact(7.815, load)
        c.vwire("met1", 7.815, load, DUMMY_V, 0.26)
        c.stack(7.815, DUMMY_V, "met1", "met2")
        c.hwire("met2", 2.45, 7.965, DUMMY_V, 0.3)

    # KICK INVERTER
    # On n0 the kick inverter drives kickb, the kick pfet's gate, on second metal. Its pfet sits
    # right of the buffer pfet and its nfet beside the buffer load.
    if node == "n0":
        (source, drain), (pgate,) = c.across(4.35, 0.805, 0.84, 0.15, 1, "p", poly=(0.13, 0.53))
        c.box("li", 4.685, bottom, 4.855, source)
        c.box("poly", 5.635, pgate - 0.165, 5.965, pgate + 0.165)
        c.contact(5.8, pgate)
        c.vwire("met1", 5.8, pgate, KICK_V, 0.26)
        c.stack(5.8, KICK_V, "met1", "met2")
        c.hwire("met2", 5.65, reach("kick"), KICK_V, 0.3)
        land(c, "kick", KICK_V)
        (ndrain, nsource), (ngate,) = c.across(8.4, 1.95, 0.42, 0.15, 1, "n", poly=(0.13, 0.53))
        c.box("li", 8.525, nsource, 8.695, top)
        c.box("poly", 9.02, ngate - 0.165, 9.35, ngate + 0.165)
        c.contact(9.185, ngate)
        c.stack(9.185, ngate, "met1", "met2")
        c.vwire("met2", 9.185, ngate, KICK_V, 0.3)
        c.stack(4.6, drain, "li", "met2")
        c.stack(8.61, ndrain, "li", "met2")
        c.hwire("met2", 0.485, 4.75, KICKB_Y, 0.3)
        c.vwire("met2", 4.6, KICKB_Y, ndrain, 0.3)
        c.hwire("met2", 4.45, 8.76, ndrain, 0.3)
    c.hwire("met1", 0.19, 5.495, SPINE, 0.26)

    # BAND SWITCHES AND BANK
    # The 4x switch lies along the bottom with its drain row led left to the 4x plate; the 2x and
    # 1x switches stand under their plates. Bottom plates keep 1.34 um from any other third metal.
    (source, drain), (gate,) = c.across(6.45, 0.92, 4, 0.15, 1, "n", metal={1}, poly=(0.13, 0.53))
    c.box("li", 7.0, bottom, 7.17, source)
    c.box("li", 9.5, bottom, 9.67, source)
    c.box("poly", 10.65, gate - 0.165, 10.98, gate + 0.165)
    c.contact(10.815, gate)
    band_lead(c, "band2", 10.815, gate, 4.05)
    c.stack(6.6, drain, "met1", "met2")
    c.hwire("met2", 5.7, 6.6, drain, 0.3)
    c.stack(5.7, drain, "met2", "met3")
    c.box("met3", 5.455, drain - 0.245, 5.945, BANK[0][1])
    for x, w, band, line, plate in ((11.3, 2, "band1", None, 9.75), (12.9, 1, "band0", 2.75, None)):
        (source, drain), (gate,) = c.mos(x, 0.92, w, 0.15, 1, "n", metal={1}, poly=(0.13, 0.53),
                                         li={0: bottom})
        y = 0.92 + w + 0.365
        c.box("poly", gate - 0.075, y - 0.165, gate + 0.555, y + 0.165)
        c.contact(gate + 0.39, y)
        band_lead(c, band, gate + 0.39, y, line or y)
        c.stack(drain, 1.42, "met1", "met3")
        if plate:
            c.box("met3", plate, 1.175, drain + 0.245, 1.665)
            c.box("met3", plate, 1.175, plate + 0.49, BANK[1][1])
        else:
            c.box("met3", drain - 0.245, 1.175, drain + 0.245, BANK[2][1])
    for x, y, width, length in BANK:
        mim(c, x, y, width, length)

    # PLATE HOLDERS
    # Each drain stack lands on its plate's third metal just above the capm edge, because via2 must
    # keep 0.1 um from capm.
    for net, x in HOLD_X.items():
        (drain, source), (gate,) = c.mos(x, HOLD_ROW, HOLD[0], HOLD[1], 1, "n")
        c.stack(drain, HOLD_ROW + HOLD[0] / 2, "li", "met3")
        c.box("li", source - 0.085, HOLD_ROW + HOLD[0] / 2, source + 0.085, VHOLD_Y + 0.085)
        c.square("mcon", source, VHOLD_Y, 0.17)
        contact = HOLD_ROW + HOLD[0] + 0.365
        c.box("poly", gate - 0.165, HOLD_ROW + HOLD[0], gate + 0.165, contact + 0.165)
        c.contact(gate, contact, metal=False)
        c.box("li", gate - 0.085, contact, gate + 0.085, TRACK[net])
        c.stack(gate, TRACK[net], "li", "met2")
        c.hwire("met2", gate - 0.185, reach(net), TRACK[net], 0.3)
        land(c, net, TRACK[net])
    first = min(HOLD_X.values()) + HOLD[1] + 1.5 * SD
    c.hwire("met1", first - 0.2, reach("vhold"), VHOLD_Y, 0.5)
    land(c, "vhold", VHOLD_Y, "met1")
    c.box("nsdm", min(HOLD_X.values()) - 0.125, HOLD_ROW - 0.125,
          max(HOLD_X.values()) + HOLD[1] + 2 * SD + 0.125, HOLD_ROW + HOLD[0] + 0.125)

    # NODE STACK AND BRIDGES
    c.stack(0.35, SPINE, "met1", "met4")
    c.box("met4", 0.105, SPINE - 0.15, 2.1, SPINE + 0.15)
    c.box("met4", 5.8, 4.5, 7.5, 4.8)
    c.box("met4", 10.0, 5.0, 11.7, 5.3)

    # VDD LEAD
    c.stack(5.4, 0.27, "met1", "met2")
    c.vwire("met2", 5.4, 0.27, 0.8, 0.3)
    c.hwire("met2", 5.25, reach("vdd"), 0.8, 0.3)
    land(c, "vdd", 0.8)


def kick_pad(c, y):
    """Contact pad for a kick gate at y, clear of the other gate's end."""
    c.box("poly", 0.47, y - 0.165, 0.8, y + 0.165)
    c.box("poly", 0.6, y - 0.075, 1.0, y + 0.075)


def band_lead(c, band, x, y, line):
    """Gate contact at (x, y) up to its band line, which runs out to the band's ring."""
    c.stack(x, y, "met1", "met2")
    c.vwire("met2", x, y, line, 0.37)
    c.hwire("met2", x - 0.185, reach(band), line, 0.3)
    land(c, band, line)


# FLOOR PLAN
# Four arms turned by 90 degrees from one to the next around an empty centre. Stage k's outputs
# leave the top of arm k and enter the bottom of arm k + 1 at the corner they share. The p and n
# blocks of a pair are mirror images across the diagonal, and their entries lie beyond both
# ports in x and y, so every node's tree has the same length, the crossed pair of link 3 too.
HALF = snap((ARM_TOP - ARM_BOTTOM) / 2)
SHIFT = -ARM_BOTTOM - HALF
OUT_P = (HALF + P_PORT, SHIFT + OUTPUT_Y)
OUT_N = (HALF + N_PORT, SHIFT + OUTPUT_Y)
IN_P = (-(SHIFT + INPUT_Y), HALF + P_PORT)
IN_N = (-(SHIFT + INPUT_Y), HALF + N_PORT)
BLOCK_Y = OUT_N[0] - SPINE
BLOCK_X = BLOCK_Y + BLOCK_H + 0.6
ENTRY = BLOCK_X + 0.35
JOG_X = OUT_N[0] + 0.7
RINGS = ("vss", "vdd", "pbias", "nbias", "band0", "band1", "band2", "kick", "bandb0", "bandb1",
         "bandb2", "vhold", "pulse")
# The rings of inner nets carry no label, because a label in the top cell makes a port.
INNER = ("bandb0", "bandb1", "bandb2", "vhold")
CORNER = BLOCK_Y + max(TRACK.values()) + 0.66
DIODE_X, PDIODE_X = 0.3, 4.3  # hold level diodes in the corner cell
DIODE_END = DIODE_X + (VHOLD_N[2] + 1) * SD + VHOLD_N[2] * VHOLD_N[1]
RING_0 = max(BLOCK_X + BLOCK_W, HALF + TIE_X + 0.35, CORNER + DIODE_END + 0.3) + 1.06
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
    # One finger of 3 um with its gate along x: p on the lower row, dropped to the p tree on first
    # metal, and n on the upper row, led left to the n tree on second metal.
    x0, y0 = xn - 0.05, yn + 0.9
    (p_row, n_row), (gate_y,) = c.across(x0, y0, 3, 0.15, 1, "nlvt", poly=(0.13, 0.53))
    gate = (x0 + 3.365, gate_y)
    c.box("poly", gate[0] - 0.165, gate_y - 0.165, gate[0] + 0.165, gate_y + 0.165)
    c.contact(*gate)
    c.box("nsdm", x0 - 0.125, y0 - 0.125, x0 + 3.125, n_row + 0.27)
    c.pad(xn + 1.5, p_row)
    c.vwire("met1", xn + 1.5, yn, p_row, 0.26)
    c.stack(xn + 0.3, n_row, "li", "met2")
    c.hwire("met2", xn - 0.07, xn + 0.3, n_row, 0.37)
    c.stack(*gate, "met1", "met2")
    c.vwire("met2", gate[0], gate[1], BLOCK_Y + BLOCK_H + 0.3, 0.3)
    net = "pulse" if k == 0 else "vss"
    c.hwire("met2", gate[0] - 0.15, ring(net) + 0.25, BLOCK_Y + BLOCK_H + 0.3, 0.3)
    c.stack(ring(net), BLOCK_Y + BLOCK_H + 0.3, "met2", "met3")


# BAND COMPLEMENTS AND HOLD LEVEL
# One cell in the corner between blocks p0 and n0, with the hold level's nfet along its bottom.
# The band inputs and vhold leave along x on second metal, the complements and vdd along y on
# first metal, so no lead crosses another on its layer.
INVERTER_X = (0.3, 1.5, 2.7)


def outward(net):
    """Cell coordinate of the ring of net, along x or y."""
    return ring(net) - CORNER + 0.25


def strip(c, x1, y1, x2, y2):
    """Tap strip contacted on li only."""
    c.box("tap", x1, y1, x2, y2)
    for k in range(int((x2 - x1 - 0.41) / 0.34 + 1e-6) + 1):
        c.square("licon", x1 + 0.205 + 0.34 * k, (y1 + y2) / 2, 0.17)
    c.box("li", x1 + 0.04, (y1 + y2) / 2 - 0.085, x2 - 0.04, (y1 + y2) / 2 + 0.085)


def complements(c):
    n, m = VHOLD_N[2], VHOLD_P[2]
    right = DIODE_END + 0.3
    height = (m + 1) * SD + m * VHOLD_P[1]

    # TAPS AND WELLS
    c.tap(0.3, 0.0, right, 0.34)
    c.box("met1", 0.3, -0.08, outward("vss"), 0.42)
    c.stack(outward("vss") - 0.25, 0.17, "met1", "met3")
    strip(c, 0.3, 6.5, 3.2, 6.84)
    strip(c, 0.3, 9.65, 3.72, 9.99)
    c.box("li", 3.68, 9.735, 3.985, 9.905)
    c.square("mcon", 0.45, 9.82, 0.17)
    c.vwire("met1", 0.45, 9.65, outward("vdd"), 0.26)
    c.stack(0.45, outward("vdd") - 0.25, "met1", "met3")
    c.box("psdm", 0.175, -0.125, right + 0.125, 0.465)
    c.box("nsdm", DIODE_X - 0.125, 0.625, DIODE_END + 0.125, 5.875)
    c.box("psdm", 0.175, 6.375, 3.325, 6.965)
    c.box("nsdm", 0.175, 7.025, 3.555, 7.695)
    c.box("psdm", 0.175, 8.225, 3.555, 9.315)
    c.box("nsdm", 0.175, 9.525, 3.845, 10.115)
    c.box("psdm", PDIODE_X - 0.125, 6.775, PDIODE_X + VHOLD_P[0] + 0.125, 6.9 + height + 0.125)
    c.box("nwell", 0.0, 8.05, 3.9, 10.2)
    c.box("nwell", 3.8, 6.6, PDIODE_X + VHOLD_P[0] + 0.95, 6.9 + height + 0.18)

    # HOLD LEVEL
    # The nfet's gates meet in a bar along its top, contacted over every drain. Its first source
    # column carries vss up to the inverters' tap, and the li riser at the pfet's left joins the
    # pfet's vdd rows to the inverters' well tap.
    columns, gates = c.mos(DIODE_X, 0.75, VHOLD_N[0], VHOLD_N[1], n, "n",
                           li={k: 0.17 for k in range(0, n + 1, 2)})
    top = 0.75 + VHOLD_N[0]
    c.box("li", columns[0] - 0.085, top - 0.15, columns[0] + 0.085, 6.67)
    c.box("poly", gates[0] - 0.25, top + 0.08, gates[-1] + 0.25, top + 0.5)
    for x in columns[1::2]:
        c.box("li", x - 0.085, top - 0.15, x + 0.085, top + 0.29)
        c.contact(x, top + 0.29)
    c.hwire("met1", columns[1] - 0.13, columns[-1] + 0.3, top + 0.29, 0.4)
    c.stack(columns[-1] + 0.3, top + 0.29, "met1", "met2")
    c.hwire("met2", columns[-1] + 0.115, outward("vhold"), top + 0.29, 0.3)
    c.stack(outward("vhold") - 0.25, top + 0.29, "met2", "met3")
    rows, gates = c.across(PDIODE_X, 6.9, VHOLD_P[0], VHOLD_P[1], m, "p",
                           metal=set(range(1, m + 1, 2)), poly=(0.13, 0.53))
    end = PDIODE_X + VHOLD_P[0]
    c.box("poly", end + 0.2, gates[0] - 0.25, end + 0.53, gates[-1] + 0.25)
    c.contact(end + 0.365, rows[1], metal=False)
    c.box("li", end - 0.2, rows[1] - 0.085, end + 0.45, rows[1] + 0.085)
    for row in rows[1::2]:
        c.box("met1", 3.87, row - 0.13, PDIODE_X + 0.3, row + 0.13)
    c.vwire("met1", 4.0, top + 0.29, rows[-2], 0.26)
    for row in rows[::2]:
        c.box("li", 3.815, row - 0.085, PDIODE_X + 0.3, row + 0.085)
    c.box("li", 3.815, rows[0] - 0.085, 3.985, max(rows[-1], 9.82) + 0.085)

    # INVERTERS
    # Each band lead drops 0.5 um further than the last from the gate contacts between the rows,
    # so the three leads run apart. The complements leave upwards from the pfet drains.
    for k, x in enumerate(INVERTER_X):
        (nsource, ndrain), (gate,) = c.mos(x, 7.15, BANDB_N[0], BANDB_N[1], 1, "n")
        (psource, pdrain), _ = c.mos(x, 8.35, BANDB_P[0], BANDB_P[1], 1, "p")
        c.box("poly", gate - 0.075, 7.57, gate + 0.075, 8.35)
        c.box("li", nsource - 0.085, 6.67, nsource + 0.085, 7.36)
        c.box("li", psource - 0.085, 8.77, psource + 0.085, 9.82)
        c.box("li", ndrain - 0.085, 7.36, ndrain + 0.085, 8.77)
        c.box("poly", x + 0.035, 7.795, gate + 0.075, 8.125)
        c.contact(x + 0.2, 7.96)
        y = 7.96 - 0.5 * k
        c.vwire("met1", x + 0.2, y, 7.96, 0.26)
        c.stack(x + 0.2, y, "met1", "met2")
        c.hwire("met2", x + 0.015, outward(f"band{k}"), y, 0.3)
        c.stack(outward(f"band{k}") - 0.25, y, "met2", "met3")
        c.stack(pdrain, 8.85, "li", "met1")
        c.vwire("met1", pdrain, 8.85, outward(f"bandb{k}"), 0.26)
        c.stack(pdrain, outward(f"bandb{k}") - 0.25, "met1", "met3")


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
    complements(Canvas(layout, top, db.DCplxTrans(1, 0, False, CORNER, CORNER)))

    # RINGS
    # pulse ends at its pad, because a ring would load the narrow width codes with 35 fF.
    c = Canvas(layout, top)
    c.box("met3", ring("pulse") - 0.25, BLOCK_Y + BLOCK_H - 0.05, ring("pulse") + 0.45,
          BLOCK_Y + BLOCK_H + 0.65)
    c.label("met3", ring("pulse"), BLOCK_Y + BLOCK_H + 0.3, "pulse")
    for net in RINGS[:-1]:
        r = ring(net)
        c.box("met3", -r - 0.25, -r - 0.25, r + 0.25, -r + 0.25)
        c.box("met3", -r - 0.25, r - 0.25, r + 0.25, r + 0.25)
        c.box("met3", -r - 0.25, -r - 0.25, -r + 0.25, r + 0.25)
        c.box("met3", r - 0.25, -r - 0.25, r + 0.25, r + 0.25)
        if net not in INNER:
            c.label("met3", r, 0, net)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
