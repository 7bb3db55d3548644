import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
}

# ROW FRAME (um, from the row's VSS rail)
WIDTH = 10.0
ROW_HEIGHT = 5.0           # VSS rail to VDDM rail
ROW_PITCH = 5.8            # rows are all drawn upright, so each keeps both taps
N_Y = 0.8                  # NMOS diffusion centre
P_Y = 3.9                  # PMOS diffusion centre
N_PAD = 1.4                # NMOS gate contacts
P_PAD = 3.3                # PMOS gate contacts
P_PAD_WIDE = 3.0           # under the 1.2 um PMOS of the overlap gate
WELL_BOTTOM = 2.4
TRACKS = [0.55 + 0.41 * index for index in range(10)]

# RULES
CONTACT_TO_GATE = 0.335    # contact centre to gate edge, so metal columns stay 0.4 apart
ENDCAP = 0.18
STRAP = 0.21               # Metal1 wide enough to hold a Via1


def dbu(value):
    # on the 5 nm manufacturing grid
    return int(round(value * 200)) * 5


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
        self.box(layer, x0, y0, x1, y1)
        self.box(layer + ".pin", x0, y0, x1, y1)
        self.label(layer + ".pin", text, (x0 + x1) / 2, (y0 + y1) / 2)


# DEVICES

def strip(canvas, y, items):
    """One diffusion strip. Items run left to right:
    ("c", x, name) a contact,
    ("g", x, name, l, w, pad) a gate with its contact at height pad,
    ("g", x, None, l, w, reach) a gate whose poly runs on to height reach,
    ("s", x0, x1, name, l, w, count, pad) count gates of one net between
    the contacts at x0 and x1, joined by a poly bar at height pad.
    Returns the contacts and gate contacts by name."""
    terminals = {}
    elements = []
    for item in items:
        if item[0] == "c":
            elements.append((item[1], None, None))
            terminals[item[2]] = (item[1], y)
            canvas.square("Cont", item[1], y, 0.16)
            canvas.box("Metal1", item[1] - STRAP / 2, y - 0.225, item[1] + STRAP / 2, y + 0.225)
        elif item[0] == "g":
            x, name, length, width, pad = item[1:6]
            at = item[6] if len(item) > 6 else x
            elements.append((x, width, length))
            gate(canvas, x, y, length, width, pad, name is not None, at)
            if name is not None:
                terminals[name] = (at, pad)
        else:
            x0, x1, name, length, width, count, pad = item[1:]
            space = (x1 - x0 - 2 * CONTACT_TO_GATE - count * length) / (count - 1)
            xs = [x0 + CONTACT_TO_GATE + length / 2 + index * (length + space) for index in range(count)]
            for x in xs:
                elements.append((x, width, length))
                gate(canvas, x, y, length, width, pad, False)
            canvas.box("GatPoly", xs[0] - length / 2, pad - 0.15, xs[-1] + length / 2, pad + 0.15)
            middle = xs[count // 2]
            poly_contact(canvas, middle, pad)
            terminals[name] = (middle, pad)

    # diffusion: a band of each gate's width out to its neighbours, a pad at each contact
    elements.sort()

    def band(x0, x1, width):
        canvas.box("Activ", x0, y - width / 2, x1, y + width / 2)

    for left, right in zip(elements, elements[1:]):
        if left[1] is None and right[1] is None:
            raise SystemExit("layout: two contacts with no gate between them at x = %.2f" % left[0])
        if left[1] is None:
            band(left[0], right[0], right[1])
        elif right[1] is None:
            band(left[0], right[0], left[1])
        else:
            middle = (left[0] + left[2] / 2 + right[0] - right[2] / 2) / 2
            band(left[0], middle, left[1])
            band(middle, right[0], right[1])
    for index, (x, width, length) in enumerate(elements):
        if width is not None:
            continue
        widths = [elements[other][1] for other in (index - 1, index + 1)
                  if 0 <= other < len(elements) and elements[other][1] is not None]
        height = max([0.3] + widths)
        canvas.box("Activ", x - 0.15, y - height / 2, x + 0.15, y + height / 2)
    return terminals


def gate(canvas, x, y, length, width, pad, contact, at=None):
    canvas.box("GatPoly", x - length / 2, y - width / 2 - ENDCAP, x + length / 2, y + width / 2 + ENDCAP)
    if pad is None:
        return
    # a long gate takes a plain neck where its contact is wanted
    neck = length if length < 0.5 else 0.3
    x = x if at is None else at
    if pad > y:
        canvas.box("GatPoly", x - neck / 2, y, x + neck / 2, pad + (0.15 if contact else 0.0))
    else:
        canvas.box("GatPoly", x - neck / 2, pad - (0.15 if contact else 0.0), x + neck / 2, y)
    if contact:
        poly_contact(canvas, x, pad, max(0.3, neck))


def poly_contact(canvas, x, y, width=0.3):
    canvas.box("GatPoly", x - width / 2, y - 0.15, x + width / 2, y + 0.15)
    canvas.square("Cont", x, y, 0.16)
    canvas.box("Metal1", x - STRAP / 2, y - 0.225, x + STRAP / 2, y + 0.225)


# WIRES

def route(canvas, track, points):
    """Metal1 straps from each point up or down to a Metal2 track at height track."""
    xs = []
    for x, y in points:
        canvas.box("Metal1", x - STRAP / 2, min(y, track) - 0.145, x + STRAP / 2, max(y, track) + 0.145)
        canvas.square("Via1", x, track, 0.19)
        xs.append(x)
    metal2(canvas, min(xs), max(xs), track)


def metal2(canvas, x0, x1, y):
    left, right = x0 - 0.145, x1 + 0.145
    if right - left < 0.75:
        grow = (0.75 - (right - left)) / 2
        left, right = left - grow, right + grow
    canvas.box("Metal2", left, y - 0.1, right, y + 0.1)


def strap(canvas, x, y0, y1):
    """Metal1 joining two contacts in one column, such as an inverter's drains."""
    canvas.box("Metal1", x - STRAP / 2, min(y0, y1) - 0.225, x + STRAP / 2, max(y0, y1) + 0.225)


def riser(canvas, x, y0, y1):
    """Metal3 between two Metal2 tracks that pass x."""
    canvas.box("Metal3", x - 0.1, min(y0, y1) - 0.145, x + 0.1, max(y0, y1) + 0.145)
    canvas.square("Via2", x, y0, 0.19)
    canvas.square("Via2", x, y1, 0.19)


def landing(canvas, x, y):
    """Via1 and a short Metal2 piece on a Metal1 strap, for a riser."""
    canvas.square("Via1", x, y, 0.19)
    metal2(canvas, x, x, y)


# ROWS

def row(canvas, base, left=0.0, right=WIDTH):
    """Rails, taps, well and implant of one row whose VSS rail is at height base."""
    top = base + ROW_HEIGHT
    for y in (base, top):
        canvas.box("Metal1", left, y - 0.15, right, y + 0.15)
        canvas.box("Activ", left + 0.3, y - 0.15, right - 0.3, y + 0.15)
        x = left + 0.5
        while x < right - 0.45:
            canvas.square("Cont", x, y, 0.16)
            x += 0.5
    canvas.box("pSD", left + 0.27, base - 0.18, right - 0.27, base + 0.18)
    canvas.box("NWell", left, base + WELL_BOTTOM, right, top + 0.39)
    canvas.box("pSD", left + 0.2, base + WELL_BOTTOM, right - 0.2, top - 0.18)


def down(canvas, base, x, y):
    """Metal1 from a contact to the row's VSS rail."""
    canvas.box("Metal1", x - STRAP / 2, base, x + STRAP / 2, y)


def up(canvas, base, x, y):
    """Metal1 from a contact to the row's VDDM rail."""
    canvas.box("Metal1", x - STRAP / 2, y, x + STRAP / 2, base + ROW_HEIGHT)


def supplies(canvas, rows, left=0.3, right=WIDTH - 0.3):
    """VSS at the left edge and VDDM at the right edge on Metal3, down to every rail."""
    top = (rows - 1) * ROW_PITCH + ROW_HEIGHT
    for x, offset in ((left, 0.0), (right, ROW_HEIGHT)):
        for index in range(rows):
            y = index * ROW_PITCH + offset
            # pads kept inside the edge, which the mirrored monitor shares
            inward = 0.1 if x < WIDTH / 2 else -0.1
            canvas.square("Via1", x, y, 0.19)
            canvas.box("Metal2", x + inward - 0.28, y - 0.13, x + inward + 0.28, y + 0.13)
            canvas.square("Via2", x, y, 0.19)
        canvas.box("Metal3", x - 0.1, -0.145, x + 0.1, top + 0.145)


# TRANSITION DETECTOR

def transition_detector(layout):
    cell = layout.create_cell("monitor_detector")
    canvas = Canvas(layout, cell)
    t = {}
    tn = [0.55 + 0.41 * index for index in range(10)]

    # both paths, their first stages either side of the input
    row(canvas, 0.0)
    t.update(strip(canvas, N_Y, [("c", 0.8, "h4.n"), ("g", 1.2, "h3.g0", 0.13, 0.15, N_PAD),
                                 ("c", 1.6, "vss.0"), ("g", 2.0, "h2.g0", 0.13, 0.15, N_PAD),
                                 ("c", 2.4, "h3.n")]))
    strip(canvas, P_Y, [("c", 0.8, "h4.p"), ("g", 1.2, None, 0.13, 0.3, N_PAD), ("c", 1.6, "vdd.0"),
                        ("g", 2.0, None, 0.13, 0.3, N_PAD), ("c", 2.4, "h3.p")])
    t.update(strip(canvas, N_Y, [("c", 3.0, "h2.n"), ("g", 3.4, "h1.g0", 0.13, 0.15, N_PAD),
                                 ("c", 3.8, "vss.1"), ("s", 3.8, 5.4, "in.n0", 0.13, 0.2, 3, N_PAD),
                                 ("c", 5.4, "h1.n")]))
    strip(canvas, P_Y, [("c", 3.0, "h2.p"), ("g", 3.4, None, 0.13, 0.3, N_PAD), ("c", 3.8, "vdd.1")])
    t.update(strip(canvas, P_Y, [("c", 4.6, "vdd.2"), ("g", 5.0, "in.p0", 0.3, 0.35, P_PAD),
                                 ("c", 5.4, "h1.p")]))
    t.update(strip(canvas, N_Y, [("c", 6.0, "l1.n"), ("g", 6.4, "in.n1", 0.4, 0.3, N_PAD),
                                 ("c", 6.8, "vss.2")]))
    t.update(strip(canvas, N_Y, [("c", 7.6, "vss.3"), ("g", 8.0, "l1.g0", 0.13, 0.3, N_PAD),
                                 ("c", 8.4, "l2.n")]))
    t.update(strip(canvas, P_Y, [("c", 6.0, "l1.p"), ("s", 6.0, 7.6, "in.p1", 0.13, 0.2, 3, P_PAD),
                                 ("c", 7.6, "vdd.3"), ("g", 8.0, None, 0.13, 0.15, N_PAD),
                                 ("c", 8.4, "l2.p")]))
    for x in (1.6, 3.8, 6.8, 7.6):
        down(canvas, 0.0, x, N_Y)
    for x in (1.6, 3.8, 4.6, 7.6):
        up(canvas, 0.0, x, P_Y)

    # input: gates on two tracks, joined at the stub from the array's edge
    route(canvas, tn[2], [t["in.n0"], t["in.n1"]])
    route(canvas, tn[6], [t["in.p0"], t["in.p1"]])
    riser(canvas, 5.7, tn[2], tn[6])
    canvas.box("Metal3", 5.6, -0.6, 5.8, tn[2])

    # stage outputs
    for x in (0.8, 2.4, 3.0, 5.4, 6.0, 8.4):
        strap(canvas, x, N_Y, P_Y)
    route(canvas, tn[3], [t["h1.g0"], (5.4, tn[3])])
    route(canvas, tn[4], [t["h2.g0"], (3.0, tn[4])])
    route(canvas, tn[3], [t["h3.g0"], (2.4, tn[3])])
    route(canvas, tn[3], [t["l1.g0"], (6.0, tn[3])])
    landing(canvas, 0.8, tn[4])
    landing(canvas, 8.4, tn[4])

    # XNOR, output and the low path's last stages
    base = ROW_PITCH
    y_n, y_p, pad_n, pad_p = base + N_Y, base + P_Y, base + N_PAD, base + P_PAD
    tr = [base + y for y in tn]
    row(canvas, base)
    t.update(strip(canvas, y_n, [("c", 1.2, "pulse.n"), ("g", 1.6, "xn.g0", 0.13, 0.3, pad_n),
                                 ("c", 2.0, "vss.4")]))
    strip(canvas, y_p, [("c", 1.2, "pulse.p"), ("g", 1.6, None, 0.13, 0.6, pad_n), ("c", 2.0, "vdd.4")])
    t.update(strip(canvas, y_n, [("c", 2.8, "l3.n0"), ("g", 3.2, "h3.g1", 0.13, 0.15, pad_n),
                                 ("c", 3.6, "xn.n"), ("g", 4.0, "h4.g1", 0.13, 0.15, pad_n),
                                 ("c", 4.4, "low.n"), ("g", 4.8, "l3.g0", 0.13, 0.3, pad_n),
                                 ("c", 5.2, "vss.5"), ("g", 5.6, "l2.g1", 0.13, 0.15, pad_n),
                                 ("c", 6.0, "l3.n1")]))
    t.update(strip(canvas, y_p, [("c", 2.8, "l3.p0"), ("g", 3.2, "h4.g2", 0.13, 0.3, pad_p),
                                 ("c", 3.6, "xn.p"), ("g", 4.0, "h3.g2", 0.13, 0.3, pad_p),
                                 ("c", 4.4, "low.p"), ("g", 4.8, None, 0.13, 0.6, pad_n),
                                 ("c", 5.2, "vdd.5"), ("g", 5.6, None, 0.13, 0.3, pad_n),
                                 ("c", 6.0, "l3.p1")]))
    for x in (2.0, 5.2):
        down(canvas, base, x, y_n)
        up(canvas, base, x, y_p)
    for x in (1.2, 2.8, 3.6, 4.4, 6.0):
        strap(canvas, x, y_n, y_p)
    route(canvas, tr[4], [t["xn.g0"], (3.6, tr[4])])
    route(canvas, tr[3], [(2.8, tr[3]), t["l3.g0"], (6.0, tr[3])])

    # h3, h4 and l2 come up from the paths on Metal3
    route(canvas, tr[2], [t["h3.g1"]])
    metal2(canvas, 2.4, 3.2, tr[2])
    route(canvas, tr[6], [t["h3.g2"]])
    metal2(canvas, 2.4, 4.0, tr[6])
    riser(canvas, 2.4, tn[3], tr[6])
    canvas.square("Via2", 2.4, tr[2], 0.19)
    route(canvas, tr[1], [t["h4.g1"]])
    metal2(canvas, 0.8, 4.0, tr[1])
    route(canvas, tr[7], [t["h4.g2"]])
    metal2(canvas, 0.8, 3.2, tr[7])
    riser(canvas, 0.8, tn[4], tr[7])
    canvas.square("Via2", 0.8, tr[1], 0.19)
    route(canvas, tr[1], [t["l2.g1"]])
    metal2(canvas, 5.6, 8.4, tr[1])
    riser(canvas, 8.4, tn[4], tr[1])
    return cell, {"IN": (5.7, -0.6), "PULSE": (1.2, tr[4]), "LOW": (4.4, tr[4])}


# PULSE DETECTOR

class Frame:
    """Heights of one row of the pulse detector, counted from its first row."""

    def __init__(self, index):
        self.base = index * ROW_PITCH
        self.n = self.base + N_Y
        self.p = self.base + P_Y
        self.pad_n = self.base + N_PAD
        self.pad_p = self.base + P_PAD
        self.track = [self.base + y for y in TRACKS]


def pulse_detector(layout):
    cell = layout.create_cell("monitor_pulse")
    canvas = Canvas(layout, cell)
    t = {}

    def rails(f, vss, vdd):
        for x in vss:
            down(canvas, f.base, x, f.n)
        for x in vdd:
            up(canvas, f.base, x, f.p)

    # START, FALLING EDGE AND COMPLETION
    f = Frame(0)
    row(canvas, f.base)
    t.update(strip(canvas, f.n, [("c", 0.8, "pa.n"), ("g", 1.2, "pulse.g0", 0.13, 0.3, f.pad_n),
                                 ("g", 2.0, "arm.g", 0.13, 0.3, f.pad_n), ("c", 2.4, "vss"),
                                 ("g", 2.8, "runk.g0", 0.13, 0.3, f.pad_n),
                                 ("g", 3.6, "pa.g", 0.13, 0.3, f.pad_n), ("c", 4.0, "run.n")]))
    t.update(strip(canvas, f.p, [("c", 0.8, "vdd"), ("g", 1.2, None, 0.13, 0.3, f.pad_n),
                                 ("c", 1.6, "pa.p"), ("g", 2.0, None, 0.13, 0.3, f.pad_n),
                                 ("c", 2.4, "vdd"), ("g", 2.8, None, 0.13, 0.3, f.pad_n),
                                 ("c", 3.2, "run.p"), ("g", 3.6, None, 0.13, 0.3, f.pad_n),
                                 ("c", 4.0, "vdd")]))
    t.update(strip(canvas, f.n, [("c", 4.6, "pb.n"), ("g", 5.0, "pulse.g1", 0.13, 0.15, f.pad_n),
                                 ("c", 5.4, "vss"), ("g", 5.8, "run.g0", 0.13, 0.3, f.pad_n),
                                 ("g", 6.6, "pb.g", 0.13, 0.3, f.pad_n), ("c", 7.0, "qa.n")]))
    t.update(strip(canvas, f.p, [("c", 4.6, "pb.p"), ("g", 5.0, None, 0.13, 0.3, f.pad_n),
                                 ("c", 5.4, "vdd"), ("g", 5.8, None, 0.13, 0.3, f.pad_n),
                                 ("c", 6.2, "qa.p"), ("g", 6.6, None, 0.13, 0.3, f.pad_n),
                                 ("c", 7.0, "vdd")]))
    t.update(strip(canvas, f.n, [("c", 7.6, "done.n"), ("g", 8.0, "low.g", 0.13, 0.15, f.pad_n),
                                 ("c", 8.4, "vss"), ("g", 8.8, "doneb.g0", 0.13, 0.15, f.pad_n),
                                 ("c", 9.2, "done.n1")]))
    strip(canvas, f.p, [("c", 7.6, "vdd"), ("g", 8.0, None, 0.13, 0.3, f.pad_n),
                        ("g", 8.8, None, 0.13, 0.3, f.pad_n), ("c", 9.2, "done.p")])
    rails(f, (2.4, 5.4, 8.4), (0.8, 2.4, 4.0, 5.4, 7.0, 7.6))
    strap(canvas, 4.6, f.n, f.p)
    strap(canvas, 9.2, f.n, f.p)
    route(canvas, f.track[3], [t["pa.n"], t["pa.p"], t["pa.g"]])
    route(canvas, f.track[4], [t["run.n"], t["run.p"], t["run.g0"]])
    route(canvas, f.track[3], [(4.6, f.track[3]), t["pb.g"]])
    route(canvas, f.track[5], [t["qa.n"], t["qa.p"]])
    route(canvas, f.track[1], [t["pulse.g0"], t["pulse.g1"]])
    route(canvas, f.track[0], [t["arm.g"]])
    canvas.box("Metal2", 0.0, f.track[0] - 0.1, 2.145, f.track[0] + 0.1)
    route(canvas, f.track[2], [t["runk.g0"]])
    route(canvas, f.track[0], [t["low.g"]])
    metal2(canvas, 4.4, 8.0, f.track[0])
    route(canvas, f.track[2], [t["doneb.g0"]])
    route(canvas, f.track[3], [t["done.n"], (9.2, f.track[3])])
    riser(canvas, 7.0, f.track[5], Frame(1).track[0])

    # FALLING EDGE TO THE SKEW, CLEAR BUFFER
    f = Frame(1)
    row(canvas, f.base)
    t.update(strip(canvas, f.n, [("c", 0.8, "fall.n"), ("g", 1.2, "qa.g", 0.13, 0.15, f.pad_n),
                                 ("c", 1.6, "vss"), ("g", 2.0, "k1nh", 0.21, 0.15, f.pad_n),
                                 ("g", 2.8, "fall.g", 0.13, 0.15, f.pad_n), ("c", 3.2, "skew1.n")]))
    t.update(strip(canvas, f.p, [("c", 0.8, "fall.p"), ("g", 1.2, None, 0.13, 0.3, f.pad_n),
                                 ("c", 1.6, "vdd"), ("g", 2.0, "k1ph", 0.21, 0.3, f.pad_p),
                                 ("g", 2.8, None, 0.13, 0.3, f.pad_n), ("c", 3.2, "skew1.p")]))
    t.update(strip(canvas, f.n, [("c", 3.8, "skew2.n"), ("g", 4.2, "skew1.g", 0.13, 0.15, f.pad_n),
                                 ("g", 5.0, "k2nh", 0.21, 0.15, f.pad_n), ("c", 5.4, "vss"),
                                 ("g", 5.8, "k3nh", 0.21, 0.15, f.pad_n),
                                 ("g", 6.6, "skew2.g", 0.13, 0.15, f.pad_n), ("c", 7.0, "skew3.n")]))
    t.update(strip(canvas, f.p, [("c", 3.8, "skew2.p"), ("g", 4.2, None, 0.13, 0.3, f.pad_n),
                                 ("g", 5.0, "k2ph", 0.21, 0.3, f.pad_p), ("c", 5.4, "vdd"),
                                 ("g", 5.8, "k3ph", 0.21, 0.3, f.pad_p),
                                 ("g", 6.6, None, 0.13, 0.3, f.pad_n), ("c", 7.0, "skew3.p")]))
    t.update(strip(canvas, f.n, [("c", 7.6, "clrb.n"), ("g", 8.0, "clr.g0", 0.13, 0.15, f.pad_n),
                                 ("c", 8.4, "vss")]))
    strip(canvas, f.p, [("c", 7.6, "clrb.p"), ("g", 8.0, None, 0.13, 0.3, f.pad_n), ("c", 8.4, "vdd")])
    rails(f, (8.4,), (1.6, 8.4))
    for x in (0.8, 3.2, 3.8, 7.0, 7.6):
        strap(canvas, x, f.n, f.p)

    # held gates: VDDM from the PMOS rail contact at 5.4, VSS from the NMOS one at 1.6
    canvas.box("Metal1", 1.6 - STRAP / 2, f.base, 1.6 + STRAP / 2, f.pad_p + 0.105)
    canvas.box("Metal1", 1.6, f.pad_p - 0.105, 2.0, f.pad_p + 0.105)
    canvas.box("Metal1", 5.4 - STRAP / 2, f.pad_n - 0.105, 5.4 + STRAP / 2, f.base + ROW_HEIGHT)
    canvas.box("Metal1", 5.0, f.pad_n - 0.105, 5.8, f.pad_n + 0.105)
    down(canvas, f.base, 5.4, f.n)
    route(canvas, f.track[3], [t["k1nh"], (5.4, f.track[3])])
    route(canvas, f.track[6], [t["k1ph"], t["k2ph"], t["k3ph"]])

    route(canvas, f.track[0], [t["qa.g"]])
    metal2(canvas, 1.2, 7.0, f.track[0])
    route(canvas, f.track[2], [(0.8, f.track[2]), t["fall.g"]])
    route(canvas, f.track[1], [(3.2, f.track[1]), t["skew1.g"]])
    route(canvas, f.track[2], [(3.8, f.track[2]), t["skew2.g"]])
    route(canvas, f.track[5], [(7.0, f.track[5])])
    metal2(canvas, 7.0, 8.91, f.track[5])
    route(canvas, f.track[4], [(7.6, f.track[4])])
    metal2(canvas, 6.6, 7.6, f.track[4])
    route(canvas, f.track[7], [t["clr.g0"]])
    canvas.box("Metal2", 0.0, f.track[7] - 0.1, 8.145, f.track[7] + 0.1)

    # LAST SKEW STAGE, SECOND REPLICA, RUN LATCH FEEDBACK
    below = f
    f = Frame(2)
    row(canvas, f.base)
    t.update(strip(canvas, f.n, [("c", 0.8, "runk.n"), ("g", 1.2, "run.g1", 0.13, 0.45, f.pad_n),
                                 ("g", 2.0, "clrb.g0", 0.13, 0.45, f.pad_n),
                                 ("g", 2.8, "doneb.g1", 0.13, 0.45, f.pad_n), ("c", 3.2, "vss"),
                                 ("g", 3.6, "clr.g1", 0.13, 0.15, f.pad_n), ("c", 4.0, "sidef.n"),
                                 ("g", 4.4, "clrb.g1", 0.13, 0.3, f.pad_n), ("c", 4.8, "repf.n"),
                                 ("g", 5.9, "vddm.g0", 1.75, 0.19, f.pad_n, 6.2),
                                 ("g", 7.31, "fallr.g", 0.13, 0.21, f.pad_n), ("c", 7.71, "vss"),
                                 ("g", 8.11, "k4nh", 0.21, 0.15, f.pad_n),
                                 ("g", 8.91, "skew3.g", 0.13, 0.15, f.pad_n), ("c", 9.31, "fallr.n")]))
    t.update(strip(canvas, f.p, [("c", 0.8, "runk.p0"), ("g", 1.2, None, 0.13, 0.3, f.pad_n),
                                 ("c", 1.6, "vdd"), ("g", 2.0, None, 0.13, 0.3, f.pad_n),
                                 ("c", 2.4, "runk.p1"), ("g", 2.8, None, 0.13, 0.3, f.pad_n),
                                 ("c", 3.2, "vdd")]))
    t.update(strip(canvas, f.p, [("c", 4.0, "sidef.p"), ("g", 4.4, "clr.g2", 0.13, 0.3, f.pad_p),
                                 ("c", 4.8, "repf.p"), ("g", 5.2, "clrb.g2", 0.13, 0.3, f.pad_p),
                                 ("c", 5.6, "vdd")]))
    t.update(strip(canvas, f.p, [("c", 7.71, "vdd"), ("g", 8.11, "k4ph", 0.21, 0.3, f.pad_p),
                                 ("g", 8.91, None, 0.13, 0.3, f.pad_n), ("c", 9.31, "fallr.p")]))
    rails(f, (3.2,), (1.6, 3.2, 5.6, 7.71))
    for x in (0.8, 4.0, 4.8, 9.31):
        strap(canvas, x, f.n, f.p)
    canvas.box("Metal1", 4.0 - STRAP / 2, f.track[0] - 0.145, 4.0 + STRAP / 2, f.n)

    # held gates: VDDM straight up from the long gate's contact, VSS from the NMOS rail contact at 7.71
    canvas.box("Metal1", 6.2 - STRAP / 2, f.pad_n, 6.2 + STRAP / 2, f.base + ROW_HEIGHT)
    route(canvas, f.track[2], [t["k4nh"], (6.2, f.track[2])])
    canvas.box("Metal1", 7.71 - STRAP / 2, f.base, 7.71 + STRAP / 2, f.pad_p + 0.105)
    canvas.box("Metal1", 7.71, f.pad_p - 0.105, 8.11, f.pad_p + 0.105)

    route(canvas, f.track[3], [t["fallr.g"], (9.31, f.track[3])])
    route(canvas, f.track[2], [t["skew3.g"]])
    riser(canvas, 8.91, below.track[5], f.track[2])
    route(canvas, f.track[1], [t["clrb.g0"], t["clrb.g1"]])
    metal2(canvas, 4.4, 6.6, f.track[1])
    route(canvas, f.track[6], [t["clrb.g2"]])
    metal2(canvas, 5.2, 6.6, f.track[6])
    riser(canvas, 6.6, below.track[4], f.track[6])
    canvas.square("Via2", 6.6, f.track[1], 0.19)
    route(canvas, f.track[3], [t["clr.g1"]])
    metal2(canvas, 3.0, 3.6, f.track[3])
    route(canvas, f.track[5], [t["clr.g2"]])
    metal2(canvas, 3.0, 4.4, f.track[5])
    riser(canvas, 3.0, below.track[7], f.track[5])
    canvas.square("Via2", 3.0, f.track[3], 0.19)
    route(canvas, f.track[2], [t["run.g1"]])
    metal2(canvas, 1.2, 5.7, f.track[2])
    route(canvas, f.track[4], [(0.8, f.track[4]), t["runk.p1"]])
    route(canvas, Frame(0).track[2], [t["runk.g0"]])
    metal2(canvas, 2.2, 2.8, Frame(0).track[2])
    riser(canvas, 2.2, Frame(0).track[2], f.track[4])

    landing(canvas, 4.8, f.track[7])
    metal2(canvas, 4.6, 4.8, f.track[7])

    # SECOND REPLICA'S LOW-POINT LOAD
    below = f
    f = Frame(3)
    row(canvas, f.base)
    items = [("c", 0.8, "vdd")]
    for index, x in enumerate((1.2, 2.0, 2.8, 3.6, 4.4, 5.2)):
        items.append(("g", x, None, 0.13, 0.2, f.pad_p))
        items.append(("c", x + 0.4, ("els2", "els1", "el", "els1", "els2", "vdd")[index] + ".%d" % index))
    t.update(strip(canvas, f.p, items))
    canvas.box("GatPoly", 1.2 - 0.065, f.pad_p - 0.15, 5.2 + 0.065, f.pad_p + 0.15)
    poly_contact(canvas, 4.4, f.pad_p)
    t.update(strip(canvas, f.p, [("c", 6.2, "els1.r"), ("g", 6.6, "clrb.g3", 0.13, 0.15, f.pad_p),
                                 ("c", 7.0, "vdd"), ("g", 7.4, "clrb.g4", 0.13, 0.15, f.pad_p),
                                 ("c", 7.8, "els2.r")]))
    strip(canvas, f.n, [("c", 2.4, "vss"), ("g", 2.8, None, 0.4, 0.3, f.pad_p), ("c", 3.2, "el.n"),
                        ("g", 3.6, None, 0.4, 0.3, f.pad_p), ("c", 4.0, "vss")])
    rails(f, (2.4, 4.0), (0.8, 5.6, 7.0))
    strap(canvas, 3.2, f.n, f.p)
    route(canvas, f.track[8], [t["els1.1"], t["els1.3"], t["els1.r"]])
    route(canvas, f.track[9], [t["els2.0"], t["els2.4"], t["els2.r"]])
    route(canvas, f.track[5], [t["clrb.g3"], t["clrb.g4"]])
    riser(canvas, 6.6, below.track[6], f.track[5])
    route(canvas, f.track[6], [(4.4, f.pad_p)])
    metal2(canvas, 4.4, 4.6, f.track[6])

    # SECOND REPLICA'S HIGH-POINT COPY, DRAWN AS THE DETECTOR'S HIGH PATH
    below = f
    f = Frame(4)
    row(canvas, f.base)
    t.update(strip(canvas, f.n, [("c", 0.8, "e4.n"), ("g", 1.2, "e3.g0", 0.13, 0.15, f.pad_n),
                                 ("c", 1.6, "vss"), ("g", 2.0, "e2.g0", 0.13, 0.15, f.pad_n),
                                 ("c", 2.4, "e3.n")]))
    strip(canvas, f.p, [("c", 0.8, "e4.p"), ("g", 1.2, None, 0.13, 0.3, f.pad_n), ("c", 1.6, "vdd"),
                        ("g", 2.0, None, 0.13, 0.3, f.pad_n), ("c", 2.4, "e3.p")])
    items = [("c", 3.0, "e2.n"), ("g", 3.4, "e1.g0", 0.13, 0.15, f.pad_n), ("c", 3.8, "vss")]
    for index, x in enumerate((4.2, 5.0, 5.8, 6.6, 7.4, 8.2)):
        items.append(("g", x, None, 0.13, 0.2, f.pad_n))
        items.append(("c", x + 0.4, ("e1s2", "e1s1", "e1", "e1s1", "e1s2", "vss")[index] + ".%d" % index))
    items += [("g", 9.0, "e1.g1", 0.13, 0.15, f.pad_n), ("c", 9.4, "e2x.n")]
    t.update(strip(canvas, f.n, items))
    canvas.box("GatPoly", 4.2 - 0.065, f.pad_n - 0.15, 8.2 + 0.065, f.pad_n + 0.15)
    poly_contact(canvas, 5.0, f.pad_n)
    strip(canvas, f.p, [("c", 3.0, "e2.p"), ("g", 3.4, None, 0.13, 0.3, f.pad_n), ("c", 3.8, "vdd")])
    strip(canvas, f.p, [("c", 5.4, "vdd"), ("g", 5.8, None, 0.3, 0.35, f.pad_n), ("c", 6.2, "e1.p"),
                        ("g", 6.6, None, 0.3, 0.35, f.pad_n), ("c", 7.0, "vdd")])
    strip(canvas, f.p, [("c", 8.6, "vdd"), ("g", 9.0, None, 0.13, 0.3, f.pad_n), ("c", 9.4, "e2x.p")])
    rails(f, (1.6, 3.8, 8.6), (1.6, 3.8, 5.4, 7.0, 8.6))
    for x in (0.8, 2.4, 3.0, 6.2, 9.4):
        strap(canvas, x, f.n, f.p)
    route(canvas, f.track[1], [t["e1s1.1"], t["e1s1.3"]])
    route(canvas, f.track[0], [t["e1s2.0"], t["e1s2.4"]])
    route(canvas, f.track[3], [t["e1.g0"], (6.2, f.track[3]), t["e1.g1"]])
    route(canvas, f.track[4], [t["e2.g0"], (3.0, f.track[4])])
    route(canvas, f.track[3], [t["e3.g0"], (2.4, f.track[3])])
    route(canvas, f.track[2], [(5.0, f.pad_n)])
    metal2(canvas, 4.6, 5.0, f.track[2])
    riser(canvas, 4.6, below.track[6], f.track[2])
    riser(canvas, 4.6, Frame(2).track[7], below.track[6])
    landing(canvas, 0.8, f.track[4])
    head = f

    # SECOND REPLICA'S COPY OF THE XNOR AND OUTPUT, COMPLETION INVERTER, OVERLAP
    f = Frame(5)
    row(canvas, f.base)
    t.update(strip(canvas, f.n, [("c", 1.2, "passed.n"), ("g", 1.6, "ex.g0", 0.13, 0.3, f.pad_n),
                                 ("c", 2.0, "vss")]))
    strip(canvas, f.p, [("c", 1.2, "passed.p"), ("g", 1.6, None, 0.13, 0.6, f.pad_n), ("c", 2.0, "vdd")])
    t.update(strip(canvas, f.n, [("c", 2.8, "vss.x"), ("g", 3.2, "e3.g1", 0.13, 0.15, f.pad_n),
                                 ("c", 3.6, "ex.n"), ("g", 4.0, "e4.g1", 0.13, 0.15, f.pad_n),
                                 ("c", 4.4, "vddm.x")]))
    t.update(strip(canvas, f.p, [("c", 2.8, "vss.y"), ("g", 3.2, "e4.g2", 0.13, 0.3, f.pad_p),
                                 ("c", 3.6, "ex.p"), ("g", 4.0, "e3.g2", 0.13, 0.3, f.pad_p),
                                 ("c", 4.4, "vddm.y")]))
    t.update(strip(canvas, f.n, [("c", 5.0, "doneb.n"), ("g", 5.4, "passed.g0", 0.13, 0.15, f.pad_n),
                                 ("c", 5.8, "vss")]))
    strip(canvas, f.p, [("c", 5.0, "doneb.p"), ("g", 5.4, None, 0.13, 0.3, f.pad_n), ("c", 5.8, "vdd")])
    t.update(strip(canvas, f.n, [("c", 6.4, "vss"), ("g", 6.8, "passed.g1", 0.13, 0.15, f.pad_n),
                                 ("c", 7.2, "set.n"), ("g", 7.6, "dlyb.g", 0.13, 0.15, f.pad_n),
                                 ("c", 8.0, "vss")]))
    t.update(strip(canvas, f.p, [("c", 6.4, "vdd"), ("g", 6.8, None, 0.13, 1.2, f.pad_n),
                                 ("g", 7.6, None, 0.13, 1.2, f.pad_n), ("c", 8.0, "set.p")]))
    rails(f, (2.0, 5.8, 6.4, 8.0), (2.0, 5.8, 6.4))
    canvas.box("Metal1", 2.8 - STRAP / 2, f.base, 2.8 + STRAP / 2, f.p + 0.225)
    canvas.box("Metal1", 4.4 - STRAP / 2, f.n - 0.225, 4.4 + STRAP / 2, f.base + ROW_HEIGHT)
    for x in (1.2, 3.6, 5.0):
        strap(canvas, x, f.n, f.p)
    route(canvas, f.track[4], [t["ex.g0"], (3.6, f.track[4])])
    route(canvas, f.track[3], [(1.2, f.track[3]), t["passed.g0"], t["passed.g1"]])
    route(canvas, f.track[4], [t["set.n"], t["set.p"]])
    metal2(canvas, 7.0, 8.0, f.track[4])
    route(canvas, f.track[2], [t["e3.g1"]])
    metal2(canvas, 2.4, 3.2, f.track[2])
    route(canvas, f.track[6], [t["e3.g2"]])
    metal2(canvas, 2.4, 4.0, f.track[6])
    riser(canvas, 2.4, head.track[3], f.track[6])
    canvas.square("Via2", 2.4, f.track[2], 0.19)
    route(canvas, f.track[1], [t["e4.g1"]])
    metal2(canvas, 0.8, 4.0, f.track[1])
    route(canvas, f.track[7], [t["e4.g2"]])
    metal2(canvas, 0.8, 3.2, f.track[7])
    riser(canvas, 0.8, head.track[4], f.track[7])
    canvas.square("Via2", 0.8, f.track[1], 0.19)
    route(canvas, f.track[5], [(5.0, f.track[5])])
    metal2(canvas, 5.0, 8.0, f.track[5])
    riser(canvas, 8.0, Frame(0).track[2], f.track[5])
    canvas.square("Via2", 8.0, Frame(2).track[8], 0.19)
    route(canvas, Frame(0).track[2], [t["doneb.g0"]])
    metal2(canvas, 8.0, 8.8, Frame(0).track[2])
    route(canvas, Frame(2).track[8], [t["doneb.g1"]])
    metal2(canvas, 2.8, 8.0, Frame(2).track[8])
    route(canvas, f.track[2], [t["dlyb.g"]])
    metal2(canvas, 7.6, 8.9, f.track[2])
    overlap = f

    # SET-CLEAR LATCH, FIRST REPLICA
    f = Frame(6)
    row(canvas, f.base)
    t.update(strip(canvas, f.n, [("c", 0.8, "vss"), ("g", 1.2, "flagb.g", 0.13, 0.3, f.pad_n),
                                 ("c", 1.6, "flag.n"), ("g", 2.0, "clr.g3", 0.13, 0.3, f.pad_n),
                                 ("c", 2.4, "vss"), ("g", 2.8, "set.g", 0.13, 0.6, f.pad_n),
                                 ("c", 3.2, "flagb.n"), ("g", 3.6, "flag.g", 0.13, 0.3, f.pad_n),
                                 ("c", 4.0, "vss")]))
    t.update(strip(canvas, f.p, [("c", 0.8, "flag.p"), ("g", 1.2, None, 0.13, 0.6, f.pad_n),
                                 ("g", 2.0, None, 0.13, 0.6, f.pad_n), ("c", 2.4, "vdd"),
                                 ("g", 2.8, None, 0.13, 0.6, f.pad_n), ("g", 3.6, None, 0.13, 0.6, f.pad_n),
                                 ("c", 4.0, "flagb.p")]))
    t.update(strip(canvas, f.n, [("c", 4.6, "vss"), ("g", 5.0, "run.g2", 0.13, 0.21, f.pad_n),
                                 ("g", 6.41, "vddm.g1", 1.75, 0.19, f.pad_n, 6.0),
                                 ("c", 7.52, "repr.n"), ("g", 7.92, "clrb.g5", 0.13, 0.3, f.pad_n),
                                 ("c", 8.32, "sider.n"), ("g", 8.72, "clr.g4", 0.13, 0.15, f.pad_n),
                                 ("c", 9.12, "vss")]))
    t.update(strip(canvas, f.p, [("c", 6.72, "vdd"), ("g", 7.12, "clrb.g6", 0.13, 0.3, f.pad_p),
                                 ("c", 7.52, "repr.p"), ("g", 7.92, "clr.g5", 0.13, 0.3, f.pad_p),
                                 ("c", 8.32, "sider.p")]))
    rails(f, (0.8, 2.4, 4.0, 4.6, 9.12), (2.4, 6.72))
    canvas.box("Metal1", 6.0 - STRAP / 2, f.pad_n, 6.0 + STRAP / 2, f.base + ROW_HEIGHT)
    for x in (7.52, 8.32):
        strap(canvas, x, f.n, f.p)
    route(canvas, f.track[4], [t["flagb.n"], t["flagb.p"], t["flagb.g"]])
    route(canvas, f.track[3], [t["flag.n"], t["flag.p"], t["flag.g"]])
    route(canvas, f.track[1], [t["set.g"]])
    metal2(canvas, 2.8, 7.3, f.track[1])
    riser(canvas, 7.3, overlap.track[4], f.track[1])
    route(canvas, f.track[2], [t["clr.g3"]])
    metal2(canvas, 2.0, 3.0, f.track[2])
    route(canvas, f.track[6], [t["clr.g4"], t["clr.g5"]])
    metal2(canvas, 3.0, 8.72, f.track[6])
    riser(canvas, 3.0, Frame(2).track[5], f.track[6])
    canvas.square("Via2", 3.0, f.track[2], 0.19)
    route(canvas, f.track[2], [t["run.g2"]])
    metal2(canvas, 5.0, 5.7, f.track[2])
    riser(canvas, 5.7, Frame(0).track[4], f.track[2])
    canvas.square("Via2", 5.7, Frame(2).track[2], 0.19)
    route(canvas, f.track[0], [t["clrb.g5"]])
    metal2(canvas, 6.6, 7.92, f.track[0])
    route(canvas, f.track[5], [t["clrb.g6"]])
    metal2(canvas, 6.6, 7.12, f.track[5])
    riser(canvas, 6.6, below.track[5], f.track[5])
    canvas.square("Via2", 6.6, f.track[0], 0.19)
    landing(canvas, 7.52, f.track[2])
    metal2(canvas, 7.52, 7.9, f.track[2])
    latch = f

    # FIRST REPLICA'S HIGH-POINT LOAD, DRAWN AS THE SECOND REPLICA'S COPY
    f = Frame(7)
    row(canvas, f.base)
    items = [("c", 3.8, "vss")]
    for index, x in enumerate((4.2, 5.0, 5.8, 6.6, 7.4, 8.2)):
        items.append(("g", x, None, 0.13, 0.2, f.pad_n))
        items.append(("c", x + 0.4, ("dhs2", "dhs1", "dh", "dhs1", "dhs2", "vss")[index] + ".%d" % index))
    t.update(strip(canvas, f.n, items))
    canvas.box("GatPoly", 4.2 - 0.065, f.pad_n - 0.15, 8.2 + 0.065, f.pad_n + 0.15)
    poly_contact(canvas, 5.0, f.pad_n)
    strip(canvas, f.p, [("c", 5.4, "vdd"), ("g", 5.8, None, 0.3, 0.35, f.pad_n), ("c", 6.2, "dh.p"),
                        ("g", 6.6, None, 0.3, 0.35, f.pad_n), ("c", 7.0, "vdd")])
    rails(f, (3.8, 8.6), (5.4, 7.0))
    strap(canvas, 6.2, f.n, f.p)
    route(canvas, f.track[1], [t["dhs1.1"], t["dhs1.3"]])
    route(canvas, f.track[0], [t["dhs2.0"], t["dhs2.4"]])
    route(canvas, f.track[2], [(5.0, f.pad_n)])
    metal2(canvas, 5.0, 7.9, f.track[2])
    riser(canvas, 7.9, latch.track[2], f.track[2])

    # FIRST REPLICA'S LOW-POINT COPY, WITH ITS INNER NODES SET IN EVERY CLEAR
    below = f
    f = Frame(8)
    row(canvas, f.base)
    t.update(strip(canvas, f.n, [("c", 2.4, "d2.n"), ("g", 2.8, "d1.g0", 0.13, 0.3, f.pad_n),
                                 ("c", 3.2, "vss"), ("g", 3.6, None, 0.4, 0.3, f.pad_p),
                                 ("c", 4.0, "d1.n"), ("g", 4.4, None, 0.4, 0.3, f.pad_p),
                                 ("c", 4.8, "vss"), ("g", 5.2, "d1.g1", 0.13, 0.3, f.pad_n),
                                 ("c", 5.6, "d2x.n")]))
    items = [("c", 0.8, "d2.p"), ("g", 1.2, "d1.g2", 0.13, 0.15, f.pad_p), ("c", 1.6, "vdd")]
    for index, x in enumerate((2.0, 2.8, 3.6, 4.4, 5.2, 6.0)):
        items.append(("g", x, None, 0.13, 0.2, f.pad_p))
        items.append(("c", x + 0.4, ("d1s2", "d1s1", "d1", "d1s1", "d1s2", "vdd")[index] + ".%d" % index))
    items += [("g", 6.8, "d1.g3", 0.13, 0.15, f.pad_p), ("c", 7.2, "d2x.p")]
    t.update(strip(canvas, f.p, items))
    canvas.box("GatPoly", 2.0 - 0.065, f.pad_p - 0.15, 6.0 + 0.065, f.pad_p + 0.15)
    poly_contact(canvas, 3.6, f.pad_p)
    t.update(strip(canvas, f.p, [("c", 7.8, "d1s1.r"), ("g", 8.2, "clrb.g7", 0.13, 0.15, f.pad_p),
                                 ("c", 8.6, "vdd"), ("g", 9.0, "clrb.g8", 0.13, 0.15, f.pad_p),
                                 ("c", 9.4, "d1s2.r")]))
    rails(f, (3.2, 4.8), (1.6, 6.4, 8.6))
    strap(canvas, 4.0, f.n, f.p)
    route(canvas, f.track[3], [t["d1.g0"], (4.0, f.track[3]), t["d1.g1"]])
    route(canvas, f.track[6], [t["d1.g2"], (4.0, f.track[6]), t["d1.g3"]])
    route(canvas, f.track[4], [t["d2.n"], t["d2.p"]])
    route(canvas, f.track[4], [t["d2x.n"], t["d2x.p"]])
    route(canvas, f.track[8], [t["d1s1.1"], t["d1s1.3"], t["d1s1.r"]])
    route(canvas, f.track[9], [t["d1s2.0"], t["d1s2.4"], t["d1s2.r"]])
    route(canvas, f.track[7], [t["clrb.g7"], t["clrb.g8"]])
    metal2(canvas, 6.6, 9.0, f.track[7])
    riser(canvas, 6.6, latch.track[5], f.track[7])
    route(canvas, f.track[5], [(3.6, f.pad_p)])
    metal2(canvas, 3.6, 7.9, f.track[5])
    riser(canvas, 7.9, below.track[2], f.track[5])
    head = f

    # FIRST REPLICA'S COPY OF THE DETECTOR'S LAST STAGES, DRAWN AS THE DETECTOR'S
    f = Frame(9)
    row(canvas, f.base)
    t.update(strip(canvas, f.n, [("c", 1.2, "dlyb.n"), ("g", 1.6, "dx.g0", 0.13, 0.3, f.pad_n),
                                 ("c", 2.0, "vss.t")]))
    strip(canvas, f.p, [("c", 1.2, "dlyb.p"), ("g", 1.6, None, 0.13, 0.6, f.pad_n), ("c", 2.0, "vdd")])
    t.update(strip(canvas, f.n, [("c", 2.8, "d3.n0"), ("g", 3.2, "vddm.g2", 0.13, 0.15, f.pad_n),
                                 ("c", 3.6, "dx.n"), ("g", 4.0, "vss.g0", 0.13, 0.15, f.pad_n),
                                 ("c", 4.4, "d4.n"), ("g", 4.8, "d3.g0", 0.13, 0.3, f.pad_n),
                                 ("c", 5.2, "vss"), ("g", 5.6, "d2.g1", 0.13, 0.15, f.pad_n),
                                 ("c", 6.0, "d3.n1")]))
    t.update(strip(canvas, f.p, [("c", 2.8, "d3.p0"), ("g", 3.2, "vss.g1", 0.13, 0.3, f.pad_p),
                                 ("c", 3.6, "dx.p"), ("g", 4.0, "vddm.g3", 0.13, 0.3, f.pad_p),
                                 ("c", 4.4, "d4.p"), ("g", 4.8, None, 0.13, 0.6, f.pad_n),
                                 ("c", 5.2, "vdd"), ("g", 5.6, None, 0.13, 0.3, f.pad_n),
                                 ("c", 6.0, "d3.p1")]))
    t.update(strip(canvas, f.n, [("c", 6.6, "dlx.n"), ("g", 7.0, "d4.g", 0.13, 0.15, f.pad_n),
                                 ("c", 7.4, "vss")]))
    strip(canvas, f.p, [("c", 6.6, "dlx.p"), ("g", 7.0, None, 0.13, 0.3, f.pad_n), ("c", 7.4, "vdd")])
    rails(f, (5.2, 7.4), (2.0, 5.2, 7.4))
    canvas.box("Metal1", 2.0 - STRAP / 2, f.base, 2.0 + STRAP / 2, f.track[1] + 0.145)
    for x in (1.2, 2.8, 3.6, 4.4, 6.0, 6.6):
        strap(canvas, x, f.n, f.p)
    route(canvas, f.track[4], [t["dx.g0"], (3.6, f.track[4])])
    route(canvas, f.track[3], [(2.8, f.track[3]), t["d3.g0"], (6.0, f.track[3])])
    route(canvas, f.track[4], [(4.4, f.track[4]), t["d4.g"]])

    # the copy's transmission gates are held: one pair on, one off
    route(canvas, f.track[1], [(2.0, f.track[1]), t["vss.g0"]])
    route(canvas, f.track[7], [t["vss.g1"]])
    metal2(canvas, 0.3, 3.2, f.track[7])
    route(canvas, f.track[2], [t["vddm.g2"]])
    metal2(canvas, 3.2, WIDTH - 0.3, f.track[2])
    route(canvas, f.track[6], [t["vddm.g3"]])
    metal2(canvas, 4.0, WIDTH - 0.3, f.track[6])
    for x, y in ((0.3, f.track[7]), (WIDTH - 0.3, f.track[2]), (WIDTH - 0.3, f.track[6])):
        canvas.square("Via2", x, y, 0.19)

    route(canvas, f.track[5], [t["d2.g1"]])
    metal2(canvas, 2.4, 5.6, f.track[5])
    riser(canvas, 2.4, head.track[4], f.track[5])
    route(canvas, f.track[8], [(1.2, f.track[8])])
    metal2(canvas, 1.2, 8.9, f.track[8])
    riser(canvas, 8.9, overlap.track[2], f.track[8])

    # MIM CAPACITORS
    # Each stands over its replica's row, with its plate tied to the VSS rail
    # of the next row up.
    mim(canvas, 4.0, Frame(2).track[0], Frame(3).base)
    mim(canvas, 8.32, Frame(6).track[1], Frame(7).base)

    first = Frame(0)
    ports = {"PULSE": (1.6, first.track[1]), "LOW": (4.4, first.track[0]), "ARM": (0.1, first.track[0]),
             "DONE": (9.2, first.track[3]), "CLR": (0.1, Frame(1).track[7]),
             "FLAG": (1.6, Frame(6).track[3])}
    return cell, ports


def stack(canvas, x, y):
    """Via1 to Via4, with a pad on each metal between."""
    canvas.square("Via1", x, y, 0.19)
    metal2(canvas, x, x, y)
    for via, metal in (("Via2", "Metal3"), ("Via3", "Metal4")):
        canvas.square(via, x, y, 0.19)
        canvas.box(metal, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
    canvas.square("Via4", x, y, 0.19)


def mim(canvas, x, y, ground):
    """A replica's MIM capacitor: its top plate comes down to the Metal1 strap at
    (x, y), and its plate above is tied to the VSS rail at height ground."""
    device = canvas.layout.create_cell("cmim", "SG13_dev", {"w": "1.45u", "l": "1.45u"})
    if device is None:
        raise SystemExit("layout: the kit's PCell library has no cmim")
    left, bottom = x - 0.725, y + 1.85
    canvas.cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(dbu(left), dbu(bottom))))

    # top plate: TopMetal1 down to a via stack on the strap
    stack(canvas, x, y)
    canvas.box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    canvas.square("TopVia1", x, y, 0.42)
    canvas.box("TopMetal1", x - 0.82, y - 0.65, x + 0.82, bottom + 1.355)

    # plate: Metal5 out to a via stack on the rail
    canvas.box("Metal5", x - 0.31, bottom + 2.0, x + 0.31, ground + 0.31)
    stack(canvas, x, ground)


# MONITOR

def monitor(layout, detector, pulse):
    cell = layout.create_cell("monitor")
    canvas = Canvas(layout, cell)
    detector_cell, detector_ports = detector
    pulse_cell, pulse_ports = pulse
    lift = 2 * ROW_PITCH
    cell.insert(pya.CellInstArray(detector_cell.cell_index(), pya.Trans()))
    cell.insert(pya.CellInstArray(pulse_cell.cell_index(), pya.Trans(0, dbu(lift))))
    supplies(canvas, 12)

    # PULSE and LOW up into the pulse detector
    handoff = ROW_PITCH + TRACKS[5]
    for name, x in (("PULSE", 1.6), ("LOW", 4.4)):
        source, _ = detector_ports[name]
        target = pulse_ports[name]
        canvas.square("Via1", source, handoff, 0.19)
        metal2(canvas, source, x, handoff)
        riser(canvas, x, handoff, lift + target[1])

    # PORTS
    x, y = detector_ports["IN"]
    canvas.pin("Metal3", "MBL", x - 0.1, y, x + 0.1, y + 0.3)
    ports = {"MBL": (x, y)}
    for name in ("ARM", "CLR", "FLAG", "DONE"):
        x, y = pulse_ports[name]
        canvas.pin("Metal2", name, x - 0.1, lift + y - 0.1, x + 0.1, lift + y + 0.1)
        ports[name] = (x, lift + y)
    top = 11 * ROW_PITCH + ROW_HEIGHT
    canvas.pin("Metal3", "VSS", 0.2, -0.145, 0.4, 0.355)
    canvas.pin("Metal3", "VDDM", WIDTH - 0.4, top - 1.0, WIDTH - 0.2, top - 0.5)
    return cell, ports


def main():
    output = globals().get("output") or os.path.join(ROOT, "build/gds/monitor.gds")
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    detector = transition_detector(layout)
    pulse = pulse_detector(layout)
    cell, _ = monitor(layout, detector, pulse)
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
    box = cell.dbbox()
    print("layout: %s, %.2f x %.2f um" % (output, box.width(), box.height()))


# KLayout ends a script's SystemExit quietly, so the failing status is set here
if __name__ == "__main__":
    try:
        main()
    except SystemExit as failure:
        if failure.code not in (None, 0):
            sys.stderr.write("%s\n" % failure.code)
            os._exit(1)
