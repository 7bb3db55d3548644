import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
}

# FLOORPLAN (um)
WIDTH = 20.0               # column pitch
SIDE = 10.0                # the BLB side is the BL side moved right by this
X_BL = 1.0
X_BLB = X_BL + SIDE
PITCH = 0.5                # terminal columns and tracks
RAIL = 0.34                # Metal1 rail height over its tap
GAP = 0.5                  # between the rows of two blocks

# Supplies and the sense amplifier's nets between its rows come down on Metal4.
# SAE comes down once in each half, so both bitlines have it alike beside them.
M4_VDD = (4.75, 14.75)
M4_VSS = (5.25, 15.25)
M4_SAEL = 8.5
M4_SAED = 9.25
M4_SETQ = 7.25            # between the output gate and the set-clear drain
M4_CLRQ = 17.25
M4_D = 6.0                 # halfway between the bitlines
M4_Q = 15.75
M4_SAE = (9.9, 19.9)


def dbu(value):
    return int(round(value * 1000))


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            pya.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(pya.Text(text, dbu(x), dbu(y)))

    def pin(self, layer, text, x0, y0, x1, y1):
        self.box(layer + ".pin", x0, y0, x1, y1)
        self.label(layer + ".pin", text, (x0 + x1) / 2, (y0 + y1) / 2)

    def place(self, child, x, y):
        self.cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(dbu(x), dbu(y))))


# DEVICES

def strip(c, y, parts, pmos=False):
    """One diffusion strip centred on y. parts run left to right: ("n", x) a
    contacted node, ("i",) an inner node with no contact, ("g", x, w, l) a gate."""
    gates = [index for index, part in enumerate(parts) if part[0] == "g"]
    for index in gates:
        _, x, w, l = parts[index]
        left, right = x - l / 2, x + l / 2
        for side, step in ((-1, index - 1), (1, index + 1)):
            neighbour = parts[step]
            if neighbour[0] == "n":
                reach = neighbour[1]
            else:
                other = parts[step + side]
                edge = other[1] - side * other[3] / 2
                if w <= other[2]:
                    reach = edge
                else:
                    # the wider device stops short of the narrow gate's end cap
                    own = right if side == 1 else left
                    reach = own + side * (abs(edge - own) - 0.2)
            if side == -1:
                left = min(left, reach)
            else:
                right = max(right, reach)
        c.box("Activ", left, y - w / 2, right, y + w / 2)
        c.box("GatPoly", x - l / 2, y - w / 2 - 0.18, x + l / 2, y + w / 2 + 0.18)
    for index, part in enumerate(parts):
        if part[0] != "n":
            continue
        x = part[1]
        height = 0.3
        for step in (index - 1, index + 1):
            if 0 <= step < len(parts) and parts[step][0] == "g":
                height = max(height, parts[step][2])
        c.box("Activ", x - 0.15, y - height / 2, x + 0.15, y + height / 2)
        count = max(1, int((height - 0.3) / 0.34 + 1e-6) + 1)
        span = (count - 1) * 0.34
        for k in range(count):
            c.square("Cont", x, y - span / 2 + k * 0.34, 0.16)
        half = max(span / 2 + 0.13, 0.21)
        c.box("Metal1", x - 0.11, y - half, x + 0.11, y + half)
    if pmos:
        xs = [part[1] for part in parts if part[0] != "i"]
        tall = max(part[2] for part in parts if part[0] == "g")
        c.box("pSD", min(xs) - 0.33, y - tall / 2 - 0.3, max(xs) + 0.33, y + tall / 2 + 0.3)


def head(c, x, l, y_edge, hx, hy, via=True):
    """Gate contact at (hx, hy), reached by poly from the gate end at y_edge."""
    c.box("GatPoly", x - l / 2, y_edge, x + l / 2, hy)
    if abs(hx - x) > 1e-6:
        c.box("GatPoly", min(x - l / 2, hx - 0.15), hy - 0.15, max(x + l / 2, hx + 0.15), hy + 0.15)
    c.square("GatPoly", hx, hy, 0.3)
    c.square("Cont", hx, hy, 0.16)
    c.box("Metal1", hx - 0.15, hy - 0.17, hx + 0.15, hy + 0.17)
    if via:
        c.square("Via1", hx, hy, 0.19)


def to_rail(c, x, y, rail_y):
    c.box("Metal1", x - 0.11, min(y, rail_y), x + 0.11, max(y, rail_y))


def stub(c, x, y0, y1, vias=(), terminals=()):
    """Metal2 stub from y0 to y1, Via1 at each terminal and Via2 at each track."""
    low, high = min(y0, y1) - 0.145, max(y0, y1) + 0.145
    if high - low < 0.75:
        middle = (low + high) / 2
        low, high = middle - 0.375, middle + 0.375
    c.box("Metal2", x - 0.1, low, x + 0.1, high)
    for y in terminals:
        c.square("Via1", x, y, 0.19)
    for y in vias:
        c.square("Via2", x, y, 0.19)


def track(c, y, x0, x1):
    c.box("Metal3", x0 - 0.145, y - 0.1, x1 + 0.145, y + 0.1)


def riser(c, x, y0, y1, vias=()):
    """Metal4 line with Via3 onto the tracks it joins."""
    c.box("Metal4", x - 0.1, min(y0, y1) - 0.145, x + 0.1, max(y0, y1) + 0.145)
    for y in vias:
        c.square("Via3", x, y, 0.19)


def rail_stack(c, x, y):
    """Via stack from a Metal1 rail up to a Metal4 line."""
    c.square("Via1", x, y, 0.19)
    c.square("Metal2", x, y, 0.39)
    c.square("Via2", x, y, 0.19)
    c.square("Metal3", x, y, 0.39)
    c.square("Via3", x, y, 0.19)


def bitline_drop(c, x, y):
    """Via stack from a Metal1 terminal up to the bitline's Metal4."""
    c.square("Via1", x, y, 0.19)
    c.square("Metal2", x, y, 0.39)
    c.square("Via2", x, y, 0.19)
    c.square("Metal3", x, y, 0.39)
    c.square("Via3", x, y, 0.19)


def tap_rail(c, y, n_well):
    """Metal1 rail from y to y + RAIL over a substrate or well tap along the row."""
    c.box("Metal1", 0.0, y, WIDTH, y + RAIL)
    c.box("Activ", 0.3, y + 0.02, WIDTH - 0.3, y + RAIL - 0.02)
    x = 0.5
    while x < WIDTH - 0.45:
        c.square("Cont", x, y + RAIL / 2, 0.16)
        x += 0.5
    if not n_well:
        c.box("pSD", 0.0, y - 0.08, WIDTH, y + RAIL + 0.08)


class Row:
    """Vertical plan of a row: VSS rail, NMOS, tracks, PMOS, VDD rail."""

    def __init__(self, y0, n_tall, p_tall, tracks):
        self.y0 = y0
        self.vss = y0
        self.n = y0 + RAIL + 0.45 + n_tall / 2
        self.n_top = self.n + n_tall / 2
        self.n_head = self.n_top + 0.36
        self.tracks = [self.n_head + 0.55 + PITCH * k for k in range(tracks)]
        self.p_head = self.tracks[-1] + 0.55
        self.p = self.p_head + 0.36 + p_tall / 2
        self.p_bottom = self.p - p_tall / 2
        self.vdd = self.p + p_tall / 2 + 0.55
        self.top = self.vdd + RAIL + 0.3

    def draw_rails(self, c):
        tap_rail(c, self.vss, False)
        tap_rail(c, self.vdd, True)
        c.box("NWell", 0.0, self.p_bottom - 0.4, WIDTH, self.top)
        for x in M4_VDD:
            rail_stack(c, x, self.vdd + RAIL / 2)
        for x in M4_VSS:
            rail_stack(c, x, self.vss + RAIL / 2)

    def n_gate(self, c, x, w, l, hx=None):
        head(c, x, l, self.n + w / 2, x if hx is None else hx, self.n_head)

    def p_gate(self, c, x, w, l, hx=None):
        head(c, x, l, self.p - w / 2, x if hx is None else hx, self.p_head)

    def n_vss(self, c, x):
        to_rail(c, x, self.n, self.vss + RAIL / 2)

    def p_vdd(self, c, x):
        to_rail(c, x, self.p, self.vdd + RAIL / 2)


def supplies(c, top):
    for x in M4_VDD + M4_VSS:
        riser(c, x, 0.0, top)


# PRECHARGE

def precharge(layout):
    cell = layout.create_cell("precharge")
    c = Canvas(layout, cell)
    y_pchb = 0.5
    y_head = 1.1
    y = 1.7
    y_jog = 2.1
    vdd = 2.5
    top = vdd + RAIL + 0.3
    c.box("NWell", 0.0, 0.0, WIDTH, top)
    tap_rail(c, vdd, True)
    track(c, y_pchb, 0.0, WIDTH)

    # The block mirrors about the equalizer, so that each bitline's jog passes
    # the same wires. The supply comes down outside both jogs.
    middle = (X_BL + X_BLB) / 2
    rail_stack(c, M4_VDD[1], vdd + RAIL / 2)
    riser(c, M4_VDD[1], 0.0, vdd + RAIL / 2)

    # PRECHARGE
    for side in (1, -1):
        bitline = middle - side * (middle - X_BL)
        gate = bitline + side * 0.255
        source = bitline + side * 0.51
        strip(c, y, sorted([("n", bitline), ("g", gate, 0.45, 0.13), ("n", source)],
                           key=lambda part: part[1]), pmos=True)
        # gate contact a micron clear of the bitline
        head(c, gate, 0.13, y - 0.225, bitline + side * 1.0, y_head)
        stub(c, bitline + side * 1.0, y_head, y_pchb, vias=[y_pchb], terminals=[y_head])
        to_rail(c, source, y, vdd + RAIL / 2)
        c.square("Via1", bitline, y, 0.19)

    # EQUALIZER
    strip(c, y, [("n", middle - 0.255), ("g", middle, 0.3, 0.13), ("n", middle + 0.255)], pmos=True)
    head(c, middle, 0.13, y - 0.15, middle, y_head)
    stub(c, middle, y_head, y_pchb, vias=[y_pchb], terminals=[y_head])
    for x in (middle - 0.255, middle + 0.255):
        stub(c, x, y, y_jog, vias=[y_jog], terminals=[y])
    track(c, y_jog, X_BL, middle - 0.255)
    track(c, y_jog, middle + 0.255, X_BLB)

    # Metal2 from the array's edge to the jog, Metal4 down through the other blocks
    for x in (X_BL, X_BLB):
        c.box("Metal2", x - 0.1, y - 0.145, x + 0.1, top)
        c.square("Via2", x, y_jog, 0.19)
        c.square("Via3", x, y_jog, 0.19)
        c.box("Metal4", x - 0.1, 0.0, x + 0.1, y_jog + 0.145)
    return cell, top, {"PCHB": y_pchb}


# WRITE DRIVER

def write_driver(layout):
    cell = layout.create_cell("write_driver")
    c = Canvas(layout, cell)
    row = Row(0.0, 0.8, 0.8, 8)
    row.draw_rails(c)
    t = row.tracks
    t_d, t_datab, t_data, t_gbl, t_clkb, t_wenb, t_lclk, t_wen = t
    full = (0.3, WIDTH - 0.3)

    # PULL-DOWNS AND NOR GATES, one copy on each side
    for ox, t_own, t_in in ((0.0, t_gbl, t_data), (SIDE, t_gbl, t_datab)):
        bitline = X_BL + ox
        # pull-down: bitline drain at the minimum spacing
        strip(c, row.n, [("n", bitline), ("g", bitline + 0.255, 0.8, 0.13), ("n", bitline + 0.51)])
        row.n_gate(c, bitline + 0.255, 0.8, 0.13, hx=ox + 2.0)
        row.n_vss(c, bitline + 0.51)
        bitline_drop(c, bitline, row.n)
        stub(c, ox + 2.0, row.n_head, t_own, vias=[t_own], terminals=[row.n_head])

        # gbl = NOR(wenb, data), gblb = NOR(wenb, datab)
        strip(c, row.n, [("n", ox + 2.5), ("g", ox + 3.0, 0.3, 0.13), ("n", ox + 3.5),
                         ("g", ox + 4.0, 0.3, 0.13), ("n", ox + 4.5)])
        strip(c, row.p, [("n", ox + 2.5), ("g", ox + 3.0, 0.8, 0.13), ("i",),
                         ("g", ox + 3.5, 0.8, 0.13), ("n", ox + 4.0)], pmos=True)
        row.n_gate(c, ox + 3.0, 0.3, 0.13)
        row.n_gate(c, ox + 4.0, 0.3, 0.13)
        row.p_gate(c, ox + 3.0, 0.8, 0.13)
        row.p_gate(c, ox + 3.5, 0.8, 0.13)
        row.n_vss(c, ox + 3.5)
        row.p_vdd(c, ox + 2.5)
        stub(c, ox + 2.5, row.n, t_own, vias=[t_own], terminals=[row.n])
        stub(c, ox + 4.5, row.n, t_own, vias=[t_own], terminals=[row.n])
        stub(c, ox + 4.0, row.p, t_own, vias=[t_own], terminals=[row.p])
        stub(c, ox + 4.0, row.n_head, t_in, vias=[t_in], terminals=[row.n_head])
        stub(c, ox + 3.5, row.p_head, t_in, vias=[t_in], terminals=[row.p_head])
        stub(c, ox + 3.0, row.n_head, row.p_head, vias=[t_wenb], terminals=[row.n_head, row.p_head])
        track(c, t_own, ox + 2.0, ox + 4.5)

    # CLOCK AND ENABLE INVERTERS
    # placed as far right as the latch is on the other side, so both bitlines have logic 1.5 um to their left
    strip(c, row.n, [("n", 7.5), ("g", 8.0, 0.3, 0.13), ("n", 8.5), ("g", 9.0, 0.3, 0.13), ("n", 9.5)])
    strip(c, row.p, [("n", 7.5), ("g", 8.0, 0.45, 0.13), ("n", 8.5), ("g", 9.0, 0.45, 0.13),
                     ("n", 9.5)], pmos=True)
    for x, w_n, w_p, net in ((8.0, 0.3, 0.45, t_lclk), (9.0, 0.3, 0.45, t_wen)):
        row.n_gate(c, x, w_n, 0.13)
        row.p_gate(c, x, w_p, 0.13)
        stub(c, x, row.n_head, row.p_head, vias=[net], terminals=[row.n_head, row.p_head])
    row.n_vss(c, 8.5)
    row.p_vdd(c, 8.5)
    stub(c, 7.5, row.n, row.p, vias=[t_clkb], terminals=[row.n, row.p])
    stub(c, 9.5, row.n, row.p, vias=[t_wenb], terminals=[row.n, row.p])

    # DATA LATCH
    strip(c, row.n, [("n", 15.5), ("g", 16.0, 0.3, 0.13), ("n", 16.5), ("g", 17.0, 0.15, 0.13),
                     ("i",), ("g", 18.0, 0.15, 0.13), ("n", 18.5), ("g", 19.0, 0.3, 0.13),
                     ("n", 19.5)])
    strip(c, row.p, [("n", 15.0), ("g", 15.5, 0.15, 0.13), ("i",), ("g", 16.0, 0.15, 0.13),
                     ("n", 16.5), ("g", 17.0, 0.3, 0.13), ("n", 17.5)], pmos=True)
    strip(c, row.p, [("n", 18.5), ("g", 19.0, 0.45, 0.13), ("n", 19.5)], pmos=True)
    for x, w_n, w_p in ((16.0, 0.3, 0.15), (17.0, 0.15, 0.3), (19.0, 0.3, 0.45)):
        row.n_gate(c, x, w_n, 0.13)
        row.p_gate(c, x, w_p, 0.13)
    row.n_gate(c, 18.0, 0.15, 0.13)
    row.p_gate(c, 15.5, 0.15, 0.13)
    row.n_vss(c, 18.5)
    row.p_vdd(c, 15.0)
    row.p_vdd(c, 18.5)
    stub(c, 15.5, row.n, t_d, vias=[t_d], terminals=[row.n])
    stub(c, 15.5, row.p_head, t_datab, vias=[t_datab], terminals=[row.p_head])
    stub(c, 16.0, row.n_head, row.p_head, vias=[t_clkb], terminals=[row.n_head, row.p_head])
    stub(c, 16.5, row.n, row.p, vias=[t_data], terminals=[row.n, row.p])
    stub(c, 17.0, row.n_head, row.p_head, vias=[t_lclk], terminals=[row.n_head, row.p_head])
    stub(c, 17.5, row.p, t_d, vias=[t_d], terminals=[row.p])
    stub(c, 18.0, row.n_head, t_datab, vias=[t_datab], terminals=[row.n_head])
    stub(c, 19.0, row.n_head, row.p_head, vias=[t_data], terminals=[row.n_head, row.p_head])
    stub(c, 19.5, row.n, row.p, vias=[t_datab], terminals=[row.n, row.p])

    # TRACKS
    for y in (t_d, t_data, t_clkb, t_wenb):
        track(c, y, *full)
    track(c, t_datab, 13.5, 19.5)
    track(c, t_lclk, 0.0, WIDTH)
    track(c, t_wen, 0.0, WIDTH)
    c.square("Via3", M4_D, t_d, 0.19)

    for x in (X_BL, X_BLB):
        c.box("Metal4", x - 0.1, 0.0, x + 0.1, row.top)
    return cell, row.top, {"D": t_d, "LCLK": t_lclk, "WEN": t_wen}


# SENSE AMPLIFIER

def sense_amp(layout):
    cell = layout.create_cell("sense_amp")
    c = Canvas(layout, cell)

    # SHARED ROW: local enable, set-side dummy, output latch and Q driver
    # The set side sits under the BL half's setq and the clear side under the
    # BLB half's clrq, so that both nets stay short and alike.
    low = Row(0.0, 1.5, 2.4, 5)
    low.draw_rails(c)
    s_low, s_sael, s_saed, s_holdb, s_sae = low.tracks
    n_strips = [
        [("n", 0.5), ("g", 1.0, 0.3, 0.13), ("n", 1.5), ("g", 2.0, 1.5, 0.13), ("n", 2.5)],
        [("n", 4.5), ("g", 5.0, 0.15, 0.13), ("n", 5.5), ("g", 6.0, 0.3, 0.26), ("n", 6.5)],
        [("n", 7.5), ("g", 8.0, 1.0, 0.13), ("n", 8.5)],
        [("n", 9.5), ("g", 10.0, 0.4, 0.13), ("n", 10.5), ("g", 11.0, 1.0, 0.13), ("n", 11.5)],
        [("n", 12.5), ("g", 13.0, 0.4, 0.13), ("n", 13.5), ("g", 14.0, 1.0, 0.13), ("n", 14.5)],
        [("n", 15.5), ("g", 16.0, 1.0, 0.13), ("n", 16.5), ("g", 17.0, 1.0, 0.13), ("n", 17.5)],
    ]
    p_strips = [
        [("n", 0.5), ("g", 1.0, 0.6, 0.13), ("n", 1.5), ("g", 2.0, 1.5, 0.13), ("n", 2.5),
         ("g", 3.0, 1.5, 0.13), ("n", 3.5)],
        [("n", 4.5), ("g", 5.0, 0.3, 0.13), ("n", 5.5), ("g", 6.0, 0.6, 0.26), ("n", 6.5)],
        [("n", 7.5), ("g", 8.0, 2.4, 0.13), ("n", 8.5)],
        [("n", 9.5), ("g", 10.0, 1.2, 0.13), ("i",), ("g", 10.5, 1.2, 0.13), ("n", 11.0)],
        [("n", 12.5), ("g", 13.0, 1.2, 0.13), ("i",), ("g", 13.5, 1.2, 0.13), ("n", 14.0)],
        [("n", 15.5), ("g", 16.0, 2.4, 0.13), ("i",), ("g", 16.5, 2.4, 0.13), ("n", 17.0)],
    ]
    for parts in n_strips:
        strip(c, low.n, parts)
        for part in parts:
            if part[0] == "g":
                low.n_gate(c, part[1], part[2], part[3])
    for parts in p_strips:
        strip(c, low.p, parts, pmos=True)
        for part in parts:
            if part[0] == "g":
                low.p_gate(c, part[1], part[2], part[3])
    for x in (1.5, 5.5, 7.5, 8.5, 10.5, 13.5, 16.5):
        low.n_vss(c, x)
    for x in (1.5, 3.5, 5.5, 7.5, 8.5, 11.0, 14.0, 17.0):
        low.p_vdd(c, x)
    # node columns with both tiers on one net
    for x, y in ((0.5, s_low), (2.5, s_sael), (4.5, s_low), (6.5, s_saed), (9.5, s_holdb),
                 (12.5, s_sael), (15.5, s_sael)):
        stub(c, x, low.n, low.p, vias=[y], terminals=[low.n, low.p])
    # gate columns with both tiers on one net
    for x, y in ((1.0, s_sae), (2.0, s_low), (5.0, s_sael), (6.0, s_low), (8.0, s_low),
                 (10.0, s_sael), (13.0, s_holdb), (16.0, s_holdb)):
        stub(c, x, low.n_head, low.p_head, vias=[y], terminals=[low.n_head, low.p_head])
    for x, y in ((3.0, s_low), (10.5, s_low), (13.5, s_low), (16.5, s_low)):
        stub(c, x, low.p_head, y, vias=[y], terminals=[low.p_head])
    for x, y in ((11.0, s_low), (14.0, s_low), (17.0, s_low)):
        stub(c, x, low.n_head, y, vias=[y], terminals=[low.n_head])
    for x, y in ((11.5, s_holdb), (14.5, s_sael), (17.5, s_sael)):
        stub(c, x, low.n, y, vias=[y], terminals=[low.n])
    track(c, s_low, 0.5, 3.0)           # saeb
    track(c, s_low, 4.5, 6.0)           # saedb
    track(c, s_low, M4_SETQ, 11.0)      # setq
    track(c, s_low, 13.5, M4_CLRQ)      # clrq
    track(c, s_sael, 2.5, M4_SAEL)      # sael
    track(c, s_sael, 10.0, 14.5)        # hold
    track(c, s_sael, 15.5, 17.5)        # Q
    track(c, s_saed, 6.5, M4_SAED)
    track(c, s_holdb, 9.5, 16.0)
    track(c, s_sae, 0.0, WIDTH)

    # CORE ROW: input pair, switches, latch, reset and set-clear inverters, one copy on each side
    # outa and outb lie a free track apart, each between SAE and the free track
    core = Row(low.top + GAP, 4.0, 1.5, 8)
    core.draw_rails(c)
    t_saed, t_tail, t_sael, t_sae, t_outa, _, t_outb, t_sae_top = core.tracks
    for ox, t_own, t_other in ((0.0, t_outa, t_outb), (SIDE, t_outb, t_outa)):
        # input device, enable switch and latch NMOS in one strip, inner node uncontacted
        strip(c, core.n, [("n", ox + 0.5), ("g", ox + 1.0, 0.6, 0.5), ("i",), ("g", ox + 2.0, 4.0, 0.13),
                          ("n", ox + 2.5), ("g", ox + 3.0, 2.4, 0.3), ("n", ox + 3.5)])
        strip(c, core.n, [("n", ox + 4.5), ("g", ox + 5.0, 3.0, 0.13), ("n", ox + 5.5)])
        strip(c, core.n, [("n", ox + 6.5), ("g", ox + 7.0, 0.6, 0.13), ("n", ox + 7.5)])
        for x, w, l in ((1.0, 0.6, 0.5), (2.0, 4.0, 0.13), (3.0, 2.4, 0.3), (5.0, 3.0, 0.13), (7.0, 0.6, 0.13)):
            core.n_gate(c, ox + x, w, l)
        for x in (0.5, 5.5, 6.5):
            core.n_vss(c, ox + x)

        # latch PMOS and reset, set-clear inverter PMOS
        strip(c, core.p, [("n", ox + 2.5), ("g", ox + 3.0, 1.2, 0.2), ("n", ox + 3.5), ("g", ox + 4.0, 0.3, 0.13),
                          ("n", ox + 4.5)], pmos=True)
        strip(c, core.p, [("n", ox + 6.5), ("g", ox + 7.0, 1.5, 0.13), ("n", ox + 7.5)], pmos=True)
        for x, w, l in ((3.0, 1.2, 0.2), (4.0, 0.3, 0.13), (7.0, 1.5, 0.13)):
            core.p_gate(c, ox + x, w, l)
        for x in (2.5, 4.5, 6.5):
            core.p_vdd(c, ox + x)

        # stubs, the same on both sides but for the track each output lands on
        stub(c, ox + 2.0, core.n_head, t_sael, vias=[t_sael], terminals=[core.n_head])
        stub(c, ox + 2.5, core.n, t_tail, vias=[t_tail], terminals=[core.n])
        stub(c, ox + 4.5, core.n, t_tail, vias=[t_tail], terminals=[core.n])
        stub(c, ox + 5.0, core.n_head, t_saed, vias=[t_saed], terminals=[core.n_head])
        stub(c, ox + 3.0, core.n_head, core.p_head, vias=[t_other], terminals=[core.n_head, core.p_head])
        stub(c, ox + 3.5, core.n, core.p, vias=[t_own], terminals=[core.n, core.p])
        stub(c, ox + 7.0, core.n_head, core.p_head, vias=[t_own], terminals=[core.n_head, core.p_head])
        stub(c, ox + 7.5, core.n, core.p, vias=[t_tail], terminals=[core.n, core.p])
        stub(c, ox + 4.0, core.p_head, t_sae, vias=[t_sae, t_sae_top], terminals=[core.p_head])
        track(c, t_tail, ox + 2.5, ox + 4.5)
        track(c, t_tail, ox + 7.25, ox + 7.75)     # setq or clrq

        # half of the output equalizer, its drains at equal length to both tracks
        strip(c, core.p, [("n", ox + 8.5), ("g", ox + 9.0, 0.15, 0.13), ("n", ox + 9.5)], pmos=True)
        core.p_gate(c, ox + 9.0, 0.15, 0.13)
        stub(c, ox + 9.0, core.p_head, t_sae, vias=[t_sae, t_sae_top], terminals=[core.p_head])
        stub(c, ox + 8.5, core.p, t_outa, vias=[t_own], terminals=[core.p])
        stub(c, ox + 9.5, core.p, t_outa, vias=[t_other], terminals=[core.p])

        # bitline down to the input gate
        bitline = X_BL + ox
        bitline_drop(c, bitline, core.n_head)
        c.box("Metal4", bitline - 0.1, core.n_head - 0.145, bitline + 0.1, core.top)
    # The enable tracks span both sides whole, so they cross the same stubs on
    # each side. Cut to the span of their gates, they leaned the latch.
    for y in (t_sael, t_saed):
        track(c, y, 0.3, WIDTH - 0.3)
    for y in (t_outa, t_outb):
        track(c, y, 3.0, 19.5)
    for y in (t_sae, t_sae_top):
        track(c, y, 0.0, WIDTH)

    # ENABLE, SET AND CLEAR BETWEEN THE ROWS
    riser(c, M4_SAEL, s_sael, t_sael, vias=[s_sael, t_sael])
    riser(c, M4_SAED, s_saed, t_saed, vias=[s_saed, t_saed])
    riser(c, M4_SETQ, s_low, t_tail, vias=[s_low, t_tail])
    riser(c, M4_CLRQ, s_low, t_tail, vias=[s_low, t_tail])
    for x in M4_SAE:
        riser(c, x, s_sae, t_sae, vias=[s_sae, t_sae])
    riser(c, M4_Q, 0.0, s_sael, vias=[s_sael])
    return cell, core.top, {"SAE": s_sae}


# ERROR REGISTER

def gates_of(row, c, parts, pmos):
    for part in parts:
        if part[0] == "g":
            if pmos:
                row.p_gate(c, part[1], part[2], part[3])
            else:
                row.n_gate(c, part[1], part[2], part[3])


def err_register(layout):
    """Two rows on VDDM: the done agreement and error condition below, the
    master-slave register and ERR driver above."""
    cell = layout.create_cell("err_register")
    c = Canvas(layout, cell)

    # LOWER ROW: done inverses, done agreement, error condition, clock inverter
    low = Row(0.0, 0.3, 0.45, 8)
    low.draw_rails(c)
    l_low, l_in, l_done, l_mid, l_same, l_sp1, l_rd, l_clk = low.tracks
    n_parts = [
        [("n", 0.5), ("g", 1.0, 0.15, 0.13), ("n", 1.5), ("g", 2.0, 0.15, 0.13), ("n", 2.5)],
        [("n", 3.5), ("g", 4.0, 0.3, 0.13), ("i",), ("g", 4.5, 0.3, 0.13), ("n", 5.0),
         ("g", 5.5, 0.3, 0.13), ("i",), ("g", 6.0, 0.3, 0.13), ("n", 6.5)],
        [("n", 8.5), ("g", 9.0, 0.3, 0.13), ("n", 9.5), ("g", 10.0, 0.15, 0.13), ("n", 10.5),
         ("g", 11.0, 0.15, 0.13), ("n", 11.5), ("g", 12.0, 0.15, 0.13), ("n", 12.5)],
        [("n", 13.5), ("g", 14.0, 0.15, 0.13), ("n", 14.5)],
    ]
    p_parts = [
        [("n", 0.5), ("g", 1.0, 0.3, 0.13), ("n", 1.5), ("g", 2.0, 0.3, 0.13), ("n", 2.5)],
        [("n", 3.5), ("g", 4.0, 0.3, 0.13), ("n", 4.5), ("g", 5.0, 0.3, 0.13), ("n", 5.5),
         ("g", 6.0, 0.3, 0.13), ("n", 6.5), ("g", 7.0, 0.3, 0.13), ("n", 7.5)],
        [("n", 8.5), ("g", 9.0, 0.3, 0.13), ("n", 9.5), ("g", 10.0, 0.45, 0.13), ("i",),
         ("g", 10.5, 0.45, 0.13), ("i",), ("g", 11.0, 0.45, 0.13), ("n", 11.5)],
        [("n", 13.5), ("g", 14.0, 0.3, 0.13), ("n", 14.5)],
    ]
    for parts in n_parts:
        strip(c, low.n, parts)
        gates_of(low, c, parts, False)
    for parts in p_parts:
        strip(c, low.p, parts, pmos=True)
        gates_of(low, c, parts, True)
    for x in (1.5, 5.0, 10.5, 12.5, 14.5):
        low.n_vss(c, x)
    for x in (1.5, 4.5, 9.5, 14.5):
        low.p_vdd(c, x)
    for x, y in ((0.5, l_low), (2.5, l_mid), (6.5, l_same), (8.5, l_mid), (13.5, l_low)):
        stub(c, x, low.n, low.p, vias=[y], terminals=[low.n, low.p])
    for x, y in ((1.0, l_in), (2.0, l_done), (4.0, l_in), (6.0, l_low), (9.0, l_rd), (10.0, l_in),
                 (11.0, l_same), (14.0, l_clk)):
        stub(c, x, low.n_head, low.p_head, vias=[y], terminals=[low.n_head, low.p_head])
    for x, y in ((3.5, l_same), (9.5, l_low), (11.5, l_low)):
        stub(c, x, low.n, y, vias=[y], terminals=[low.n])
    for x, y in ((3.5, l_sp1), (5.5, l_sp1), (7.5, l_sp1), (11.5, l_mid)):
        stub(c, x, low.p, y, vias=[y], terminals=[low.p])
    for x, y in ((4.5, l_mid), (5.5, l_done), (12.0, l_done)):
        stub(c, x, low.n_head, y, vias=[y], terminals=[low.n_head])
    for x, y in ((5.0, l_mid), (7.0, l_done), (10.5, l_done)):
        stub(c, x, low.p_head, y, vias=[y], terminals=[low.p_head])
    track(c, l_low, 0.5, 6.0)           # donetb
    track(c, l_low, 9.5, 11.5)          # en1
    track(c, l_low, 13.5, 14.25)        # clkb
    track(c, l_in, 0.3, 4.0)            # DONET
    track(c, l_in, 10.0, 12.5)          # FLAGT
    track(c, l_done, 2.0, 7.0)          # DONEC
    track(c, l_done, 10.5, 12.0)        # FLAGC
    track(c, l_mid, 2.5, 5.0)           # donecb
    track(c, l_mid, 6.25, 11.5)         # errb
    track(c, l_same, 3.5, 11.0)
    track(c, l_sp1, 3.5, 7.5)
    track(c, l_rd, 0.0, WIDTH)
    track(c, l_clk, 0.0, WIDTH)

    # UPPER ROW: master, slave and ERR driver
    high = Row(low.top + GAP, 0.3, 0.6, 5)
    high.draw_rails(c)
    h_m, h_mb, h_sb, h_clkb, h_clk = high.tracks
    n_parts = [
        [("n", 1.0), ("g", 1.5, 0.15, 0.13), ("i",), ("g", 2.0, 0.15, 0.13), ("n", 2.5),
         ("g", 3.0, 0.15, 0.13), ("i",), ("g", 3.5, 0.15, 0.13), ("n", 4.0), ("g", 4.5, 0.15, 0.13),
         ("n", 5.0)],
        [("n", 7.0), ("g", 7.5, 0.15, 0.13), ("i",), ("g", 8.0, 0.15, 0.13), ("n", 8.5),
         ("g", 9.0, 0.15, 0.13), ("i",), ("g", 9.5, 0.15, 0.13), ("n", 10.0), ("g", 10.5, 0.15, 0.13),
         ("n", 11.0)],
        [("n", 12.5), ("g", 13.0, 0.3, 0.13), ("n", 13.5)],
    ]
    p_parts = [
        [("n", 0.5), ("g", 1.0, 0.15, 0.13), ("i",), ("g", 2.0, 0.15, 0.13), ("n", 2.5),
         ("g", 3.0, 0.3, 0.13), ("i",), ("g", 4.0, 0.3, 0.13), ("n", 4.5), ("g", 5.0, 0.3, 0.13),
         ("n", 5.5)],
        [("n", 6.5), ("g", 7.0, 0.15, 0.13), ("i",), ("g", 8.0, 0.15, 0.13), ("n", 8.5),
         ("g", 9.0, 0.3, 0.13), ("i",), ("g", 10.0, 0.3, 0.13), ("n", 10.5), ("g", 11.0, 0.3, 0.13),
         ("n", 11.5)],
        [("n", 12.5), ("g", 13.0, 0.6, 0.13), ("n", 13.5)],
    ]
    for parts in n_parts:
        strip(c, high.n, parts)
        gates_of(high, c, parts, False)
    for parts in p_parts:
        strip(c, high.p, parts, pmos=True)
        gates_of(high, c, parts, True)
    for x in (1.0, 4.0, 7.0, 10.0, 12.5):
        high.n_vss(c, x)
    for x in (0.5, 4.5, 6.5, 10.5, 12.5):
        high.p_vdd(c, x)
    for x, y in ((2.5, h_mb), (8.5, h_sb), (13.5, h_sb)):
        stub(c, x, high.n, high.p, vias=[y], terminals=[high.n, high.p])
    for x, y in ((2.0, h_clk), (3.0, h_clkb), (8.0, h_clkb), (9.0, h_clk), (13.0, h_mb)):
        stub(c, x, high.n_head, high.p_head, vias=[y], terminals=[high.n_head, high.p_head])
    for x, y in ((1.5, h_sb), (3.5, h_m), (4.5, h_mb), (7.5, h_m), (9.5, h_mb), (10.5, h_sb)):
        stub(c, x, high.n_head, y, vias=[y], terminals=[high.n_head])
    for x, y in ((1.0, h_m), (4.0, h_sb), (5.0, h_mb), (7.0, h_mb), (10.0, h_m), (11.0, h_sb)):
        stub(c, x, high.p_head, y, vias=[y], terminals=[high.p_head])
    for x, y in ((5.0, h_m), (11.0, h_mb)):
        stub(c, x, high.n, y, vias=[y], terminals=[high.n])
    for x, y in ((5.5, h_m), (11.5, h_mb)):
        stub(c, x, high.p, y, vias=[y], terminals=[high.p])
    track(c, h_m, 1.0, 10.0)            # m
    track(c, h_mb, 2.5, 5.0)            # mb
    track(c, h_mb, 7.0, 13.0)           # s
    track(c, h_sb, 1.5, 6.25)           # errb
    track(c, h_sb, 8.5, 11.0)           # sb
    track(c, h_sb, 13.5, 15.0)          # ERR
    track(c, h_clkb, 3.0, 13.75)
    track(c, h_clk, 2.0, 16.25)

    # BETWEEN THE ROWS
    riser(c, 6.25, l_mid, h_sb, vias=[l_mid, h_sb])
    riser(c, 13.75, l_low, h_clkb, vias=[l_low, h_clkb])
    riser(c, 16.25, l_clk, h_clk, vias=[l_clk, h_clk])
    supplies(c, high.top)

    # PORTS
    ports = {}
    for name, y, x0 in (("DONET", l_in, 0.3), ("FLAGT", l_in, 12.1), ("DONEC", l_done, 6.6),
                        ("FLAGC", l_done, 11.6), ("RD", l_rd, 0.0), ("CLK", l_clk, 0.0),
                        ("ERR", h_sb, 14.6)):
        c.pin("Metal3", name, x0, y - 0.1, x0 + 0.4, y + 0.1)
        ports[name] = (x0 + 0.2, y)
    for name, x in (("VDD", M4_VDD[0]), ("VSS", M4_VSS[0])):
        c.pin("Metal4", name, x - 0.1, 0.0, x + 0.1, 0.4)
    return cell, high.top, ports


# PERIPHERY

def periphery(layout):
    """Sense amplifier at the bottom, write driver above it and the precharge at
    the top edge, where the array's bitlines come in."""
    sense, sense_height, sense_ports = sense_amp(layout)
    write, write_height, write_ports = write_driver(layout)
    pre, pre_height, pre_ports = precharge(layout)
    cell = layout.create_cell("periphery")
    c = Canvas(layout, cell)
    y_write = sense_height + GAP
    y_pre = y_write + write_height
    top = y_pre + pre_height
    c.place(sense, 0.0, 0.0)
    c.place(write, 0.0, y_write)
    c.place(pre, 0.0, y_pre)
    supplies(c, y_pre)
    riser(c, M4_VDD[1], y_pre, y_pre + 0.5)
    riser(c, M4_D, 0.0, y_write + write_ports["D"])

    # the bitlines cross the gap between the amplifier and the write driver
    for x in (X_BL, X_BLB):
        c.box("Metal4", x - 0.1, sense_height - 0.1, x + 0.1, y_write + 0.1)

    # PORTS
    c.pin("Metal2", "BL", X_BL - 0.1, top - 0.4, X_BL + 0.1, top)
    c.pin("Metal2", "BLB", X_BLB - 0.1, top - 0.4, X_BLB + 0.1, top)
    for name, x in (("D", M4_D), ("Q", M4_Q), ("VDD", M4_VDD[0]), ("VSS", M4_VSS[0])):
        c.pin("Metal4", name, x - 0.1, 0.0, x + 0.1, 0.4)
    ports = {"PCHB": y_pre + pre_ports["PCHB"], "WEN": y_write + write_ports["WEN"],
             "LCLK": y_write + write_ports["LCLK"], "SAE": sense_ports["SAE"]}
    for name, y in ports.items():
        c.pin("Metal3", name, 0.0, y - 0.1, 0.4, y + 0.1)
    return cell, top, ports


def main():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell, top, _ = periphery(layout)
    output = os.path.join(ROOT, "build/gds")
    os.makedirs(output, exist_ok=True)
    layout.write(os.path.join(output, "periphery.gds"))
    print("periphery: %.2f x %.2f um" % (WIDTH, top))

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell, top, _ = err_register(layout)
    layout.write(os.path.join(output, "err_register.gds"))
    print("err_register: %.2f x %.2f um" % (WIDTH, top))


# KLayout ends a script's SystemExit quietly, so the failing status is set here
if __name__ == "__main__":
    try:
        main()
    except SystemExit as failure:
        if failure.code not in (None, 0):
            sys.stderr.write("%s\n" % failure.code)
            os._exit(1)
