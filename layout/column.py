# Draws the GOURD column (16 cells, periphery and both monitors) as build/gds/column.gds.
# Run as: klayout -zz -r layout/column.py -rd output=build/gds/column.gds
# with KLAYOUT_PATH pointing at the kit's klayout folder (the kit's PCells).

import math
import os
import re
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
STDCELL_GDS = os.path.join(PDK, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
STDCELL_LEF = os.path.join(PDK, "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
STDCELL_SPICE = os.path.join(PDK, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
}

# RULES (um)
GRID = 0.005
VIA = 0.19                 # Via1 to Via3 and Via4 size
VIA_END = 0.05             # metal end-of-line enclosure of a via
VIA_SIDE = 0.01            # side enclosure, worst of Metal1 and Metal2 to Metal5
WIRE = 0.2                 # Metal2 to Metal4 width
SLOT_PITCH = 1.0           # Metal4 slots, wide apart because they run in parallel over many rows
MIM_REACH = 4.5            # from a MIM capacitor's ground piece to its plate's
TERMINAL_PITCH = 0.42      # Metal2 stubs of one row
TRACK_PITCH = 0.5          # Metal3 tracks, so stubs of two nets in one column clear by one track
MIN_STUB = 0.75            # Metal2 and Metal4 pieces, for the area rule
TRACK_GAP = 0.5            # end-to-end gap of two segments on one track
GATE_BACK = 0.42           # gate contact before the source column
Y_GATE = -0.35             # gate contacts below the diffusion
N_BASE = 1.6               # NMOS diffusion bottom in a row
RAIL_DROP = 1.3            # NMOS rail centre below the diffusion, clear of lengthened gate stubs
P_RAIL = 1.3               # least PMOS rail centre over the PMOS diffusion
STD_BASE = 0.3             # standard cells' ground rail, on the NMOS rail
TAP_CLEAR = 0.49           # implant edge before a well tap
TAP = 0.5                  # substrate and well taps, square, for the implant's area
GROUP_GAP = 0.5            # between an NMOS group and a PMOS well
STD_GAP = 1.4              # either side of a standard-cell group
DEVICE_GAP = 0.55          # drain column to the next gate column, one terminal pitch past the diffusion
SHORT_SECTION = 4          # devices of a section kept in one row
ROW_MIN = 17.4             # rows may be as wide as the bitcell, and at least this
TAP_EVERY = 12.0           # latch-up: a tap at least this often in a group

CELLS = ["bitcell", "precharge", "sense_amp", "write_driver", "transition_detector",
         "pulse_detector", "err_register"]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def dbu(value):
    return int(round(value * 1000))


# NETLISTS

class Device:
    def __init__(self, name, kind, nets, params, model):
        self.name = name          # flat name, xsense/xn1
        self.kind = kind          # nmos, pmos, std, mim
        self.nets = nets          # terminal -> flat net
        self.params = params
        self.model = model


def read_subckts(path):
    """Subcircuits of a SPICE file: name -> (ports, [(section, line words)])."""
    result = {}
    current = None
    section = ""
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            words = line.split()
            if not words:
                continue
            if words[0] == "*":
                text = line[1:].strip()
                if text and text == text.upper() and re.search(r"[A-Z]", text):
                    section = text
                continue
            if words[0].startswith("*"):
                continue
            lower = words[0].lower()
            if lower == ".subckt":
                current = words[1]
                result[current] = (words[2:], [])
                section = ""
            elif lower == ".ends":
                current = None
            elif current is not None and lower[0] in "xmc":
                result[current][1].append((section, words))
    return result


def stdcell_ports():
    ports = {}
    with open(STDCELL_SPICE) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def parse_params(words):
    params = {}
    positional = []
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            positional.append(word)
    return positional, params


def flatten(subckts, stdports, cell, prefix, netmap):
    """Sections of one leaf cell instance: [(section title, [Device])]."""
    ports, lines = subckts[cell]
    sections = []
    for section, words in lines:
        positional, params = parse_params(words)
        name = positional[0]
        model = positional[-1]
        nets = [netmap.get(net, prefix + "/" + net) for net in positional[1:-1]]
        flat = prefix + "/" + name
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            if len(nets) != 4:
                raise SystemExit("layout: %s has %d nets" % (flat, len(nets)))
            kind = "nmos" if model.endswith("nmos") else "pmos"
            device = Device(flat, kind, {"D": nets[0], "G": nets[1], "S": nets[2], "B": nets[3]},
                            params, model)
            if params.get("ng", "1") != "1" or "m" in params:
                raise SystemExit("layout: %s has ng or m, which this script does not draw" % flat)
        elif model == "cap_cmim":
            device = Device(flat, "mim", {"PLUS": nets[0], "MINUS": nets[1]}, params, model)
        elif model in stdports:
            names = stdports[model]
            if len(names) != len(nets):
                raise SystemExit("layout: %s does not match %s's ports" % (flat, model))
            device = Device(flat, "std", dict(zip(names, nets)), params, model)
        else:
            raise SystemExit("layout: %s uses %s, which this script does not draw" % (flat, model))
        if not sections or sections[-1][0] != section:
            sections.append((section, []))
        sections[-1][1].append(device)
    return sections


def column_instances(subckts):
    """Instances of the column subcircuit: [(instance, cell, {port: net})]."""
    ports, lines = subckts["column"]
    result = []
    for section, words in lines:
        positional, params = parse_params(words)
        if words[0].lower().startswith("x") and positional[-1] in CELLS:
            cell = positional[-1]
            cell_ports = subckts[cell][0]
            result.append((positional[0], cell, dict(zip(cell_ports, positional[1:-1]))))
        elif words[0].lower().startswith("x"):
            raise SystemExit("layout: the column instantiates %s, which this script does not draw"
                             % positional[-1])
        else:
            raise SystemExit("layout: the drawn column's schematic holds %s, which has no layout"
                             % words[0])
    return ports, result


# GEOMETRY

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            pya.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1))))

    def via(self, layer, x, y, size=VIA):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(pya.Text(text, dbu(x), dbu(y)))

    def place(self, child, x, y):
        self.cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(dbu(x), dbu(y))))


def pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit("layout: the kit's PCell library has no %s" % name)
    return cell


def layer_box(layout, cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    box = region.bbox()
    return [box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000]


class Terminal:
    def __init__(self, net, x, y, tier="n"):
        self.net = net
        self.x = x
        self.y = y
        self.tier = tier          # n and s stubs lengthen downwards, p upwards


class RowDrawing:
    def __init__(self):
        self.terminals = []
        self.rails = []           # [net, y, left, right] of each tier's Metal1 rail
        self.edges = []           # (lower net, upper net) sharing a stub column
        self.mims = []
        self.top = 0.0
        self.width = 0.0
        self.p_lowest = 0.0
        self.lowest = {}          # net -> lowest track


def cyclic(edges):
    """True if the ordering of tracks that the edges ask for has a cycle."""
    after = {}
    for lower, upper in edges:
        after.setdefault(lower, set()).add(upper)
    state = {}

    def visit(net):
        state[net] = 1
        for other in after.get(net, ()):
            if state.get(other) == 1 or (other not in state and visit(other)):
                return True
        state[net] = 2
        return False

    return any(net not in state and visit(net) for net in list(after))


def stub_pad(canvas, x, y):
    # Metal1 under the foot of the Metal2 stub, long enough for the area rule
    canvas.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.31)


class Drawer:
    def __init__(self, layout, stdlayout, lef):
        self.layout = layout
        self.stdlayout = stdlayout
        self.lef = lef
        self.stdcells = {}
        self.pcells = {}

    def device_cell(self, device):
        key = (device.kind, device.params.get("w"), device.params.get("l"))
        if key not in self.pcells:
            self.pcells[key] = pcell(self.layout, device.kind,
                                     {"w": device.params["w"], "l": device.params["l"], "ng": "1"})
        return self.pcells[key]

    def tap_cell(self, kind):
        key = (kind,)
        if key not in self.pcells:
            self.pcells[key] = pcell(self.layout, kind, {"w": "%gu" % TAP, "l": "%gu" % TAP})
        return self.pcells[key]

    def std_cell(self, model):
        if model not in self.stdcells:
            source = self.stdlayout.cell(model)
            if source is None:
                raise SystemExit("layout: %s is not in the kit's standard-cell GDS" % model)
            target = self.layout.create_cell(model)
            target.copy_tree(source)
            self.stdcells[model] = target
        return self.stdcells[model]

    # DEVICE ROW

    def geometry(self, device):
        cell = self.device_cell(device)
        return (cell, layer_box(self.layout, cell, "Activ"), layer_box(self.layout, cell, "GatPoly"),
                layer_box(self.layout, cell, "Cont"))

    def offsets(self, device):
        """Columns of a device's gate, source and drain from its origin."""
        active = self.geometry(device)[1]
        return (("G", snap(0.15 - GATE_BACK)), ("S", 0.15), ("D", snap(active[2] - 0.15)))

    def plan_tier(self, devices, kind, rail, x, columns=None, partners=None, strict=False):
        """Places one tier from x: [("tap", None, x) or ("device", device, x)], end."""
        plan = []
        since_tap = None
        for device in devices:
            if since_tap is None or x - since_tap > TAP_EVERY:
                plan.append(("tap", None, x))
                since_tap = x
                # the implant of the devices stays clear of an n-type well tap
                x = snap(x + TAP + (0.94 if kind == "pmos" else 0.55))
            if columns is not None:
                x = self.aligned(device, rail, x, columns, partners.get(device.name), strict)
            plan.append(("device", device, x))
            x = snap(x + self.geometry(device)[1][2] + DEVICE_GAP)
        return plan, x

    def aligned(self, device, rail, cursor, columns, partner, strict):
        """First origin from cursor at which every stub of a PMOS either lies on an
        NMOS stub's column or a terminal pitch clear of all of them; the partner's
        origin is tried first, so an inverter's halves share their columns."""
        own = [(offset, device.nets[name]) for name, offset in self.offsets(device)
               if device.nets[name] != rail]

        def valid(x):
            for offset, net in own:
                position = x + offset
                for column, other in columns:
                    distance = abs(position - column)
                    if distance < 0.001:
                        if strict and net != other:
                            return False
                    elif distance < TERMINAL_PITCH - 0.001:
                        return False
            return True

        candidates = {cursor}
        for column, other in columns:
            for offset, net in own:
                if column - offset >= cursor:
                    candidates.add(snap(column - offset))
        last = max([column for column, other in columns] + [cursor])
        candidates.add(snap(last + 2 * TERMINAL_PITCH + GATE_BACK))
        order = sorted(candidates)
        if partner is not None and partner >= cursor:
            order = [partner] + order
        for x in order:
            if valid(x):
                return x
        raise SystemExit("layout: no place for %s in its tier" % device.name)

    def tier_terminals(self, plan, rail, base=0.0):
        """Stub columns of a tier: [(x, net, via y)]."""
        result = []
        for what, device, x in plan:
            if what != "device":
                continue
            contacts = self.geometry(device)[3]
            for name, offset in self.offsets(device):
                if device.nets[name] != rail:
                    y = base + (Y_GATE if name == "G" else contacts[1] + 0.08)
                    result.append((snap(x + offset), device.nets[name], snap(y)))
        return result

    def draw_row(self, canvas, devices, p_base=None):
        """Draws a row: standard cells and NMOS in the lower tier, PMOS in the upper
        one, each tier on its own Metal1 rail, and the tracks between them."""
        mims, std, nmos, pmos = [], [], [], []
        for device in devices:
            {"mim": mims, "std": std, "nmos": nmos, "pmos": pmos}[device.kind].append(device)
        for device in nmos:
            if device.nets["B"] != "VSS":
                raise SystemExit("layout: %s has its body on %s, not the substrate"
                                 % (device.name, device.nets["B"]))
        wells = sorted(set(device.nets["B"] for device in pmos))
        if len(wells) > 1:
            raise SystemExit("layout: a row holds PMOS in the wells of %s" % ", ".join(wells))
        p_rail = wells[0] if wells else None

        drawing = RowDrawing()
        x = 0.6
        std_end = None
        if std:
            x = self.draw_std_group(canvas, std, x, drawing.terminals)
            std_end = x
            x = snap(x + STD_GAP)
        n_plan, n_end = self.plan_tier(nmos, "nmos", "VSS", x)

        # each PMOS is placed over the latest NMOS that shares a net with it
        partners = {}
        for device in pmos:
            for what, other, ox in n_plan:
                if what == "device" and set(device.nets[t] for t in "GD") & set(other.nets[t] for t in "GD"):
                    partners[device.name] = ox
        columns = self.tier_terminals(n_plan, "VSS", N_BASE)
        places = [(column, net) for column, net, y in columns]
        p_plan, p_end = self.plan_tier(pmos, "pmos", p_rail, x, places, partners)
        edges, lowest = self.crossings(columns, self.tier_terminals(p_plan, p_rail))
        if cyclic(edges):
            p_plan, p_end = self.plan_tier(pmos, "pmos", p_rail, x, places, partners, strict=True)
            edges, lowest = self.crossings(columns, self.tier_terminals(p_plan, p_rail))
        drawing.edges = edges
        drawing.lowest = lowest

        n_tall = max([TAP] + [self.geometry(device)[1][3] for device in nmos])
        p_tall = max([TAP] + [self.geometry(device)[1][3] for device in pmos])
        p_rail_y = snap(max(p_tall + 0.5, P_RAIL))
        # the PMOS gate contacts stay clear of the NMOS tier and its well spacing
        drawing.p_lowest = snap(N_BASE + max(n_tall, 0.46) + 0.97)
        if std and pmos:
            drawing.p_lowest = max(drawing.p_lowest, snap(STD_BASE + 4.0 + 0.2 - p_rail_y + 0.15))
        if p_base is None:
            p_base = drawing.p_lowest

        n_left = 0.6
        n_right = max(n_end - DEVICE_GAP + 0.3, std_end or 0.0, n_left + 1.0)
        if nmos or std:
            rail_y = snap(N_BASE - RAIL_DROP)
            self.draw_tier(canvas, n_plan, "nmos", "VSS", N_BASE, rail_y, drawing.terminals, "n")
            drawing.rails.append(["VSS", rail_y, n_left, snap(n_right)])
        top = N_BASE + n_tall + 0.35
        if std:
            top = max(top, STD_BASE + 4.0 + 0.22)
        if pmos:
            rail_y = snap(p_base + p_rail_y)
            self.draw_tier(canvas, p_plan, "pmos", p_rail, p_base, rail_y, drawing.terminals, "p")
            drawing.rails.append([p_rail, rail_y, snap(x - 0.3), snap(p_end - DEVICE_GAP + 0.3)])
            top = max(top, rail_y + 0.15 + 0.3)
        drawing.top = snap(top)
        drawing.width = snap(max(n_end, p_end, std_end or 0.0) - DEVICE_GAP + 0.6 + 0.6)
        drawing.mims = mims
        return drawing

    def crossings(self, columns, p_terminals):
        """Pairs (lower net, upper net) whose stubs share a column, and the lowest
        track of each upper net: the PMOS net's track must lie a track above both
        the NMOS net's track and its via."""
        edges = set()
        lowest = {}
        for column, net, y in columns:
            for position, other, other_y in p_terminals:
                if abs(position - column) < 0.001 and net != other:
                    edges.add((net, other))
                    level = int(math.ceil((y - (N_BASE + Y_GATE)) / TRACK_PITCH - 0.001))
                    lowest[other] = max(lowest.get(other, 0), level + 1)
        return sorted(edges), lowest

    def draw_tier(self, canvas, plan, kind, rail, base, rail_y, terminals, tier):
        tap = None if kind == "pmos" else self.tap_cell("ptap1")
        down = kind == "nmos"

        def strap(column, y):
            # Metal1 from a contact straight to the tier's rail
            if down:
                canvas.box("Metal1", column - 0.08, rail_y, column + 0.08, y)
            else:
                canvas.box("Metal1", column - 0.08, y, column + 0.08, rail_y)

        first = None
        segments = []
        tallest = TAP
        x_end = None
        for what, device, x in plan:
            if what == "tap":
                if first is not None:
                    segments.append((first, x - TAP_CLEAR))
                    first = None
                if tap is None:
                    # the well tap is drawn here: the kit's ntap1 adds a buried layer that
                    # notches the one the DRC deck generates under a wide well
                    canvas.box("Activ", x, base, x + TAP, base + TAP)
                    canvas.via("Cont", x + TAP / 2, base + TAP / 2, 0.16)
                    canvas.box("Metal1", x + TAP / 2 - 0.08, base + 0.1, x + TAP / 2 + 0.08, base + TAP - 0.1)
                else:
                    canvas.place(tap, x, base)
                strap(snap(x + TAP / 2), snap(base + TAP / 2))
                continue
            cell, active, poly, contacts = self.geometry(device)
            tallest = max(tallest, active[3])
            canvas.place(cell, x, base)
            if first is None:
                first = x - GATE_BACK - 0.15
            # vias on the lowest contact, which keeps the NMOS stubs short of the PMOS ones
            y_contact = snap(base + contacts[1] + 0.08)
            for name, offset in self.offsets(device)[1:]:
                column = snap(x + offset)
                if device.nets[name] == rail:
                    strap(column, y_contact)
                else:
                    stub_pad(canvas, column, y_contact)
                    terminals.append(Terminal(device.nets[name], column, y_contact, tier))

            # gate: poly down past the diffusion, then back to a contact before the source
            gate = snap(x + self.offsets(device)[0][1])
            y_gate = snap(base + Y_GATE)
            canvas.box("GatPoly", x + poly[0], y_gate - 0.15, x + poly[2], base + poly[1] + 0.01)
            canvas.box("GatPoly", gate - 0.15, y_gate - 0.15, x + poly[2], y_gate + 0.15)
            canvas.via("Cont", gate, y_gate, 0.16)
            canvas.box("Metal1", gate - 0.15, y_gate - 0.19, gate + 0.15, y_gate + 0.15)
            if device.nets["G"] == rail:
                strap(gate, y_gate)
            else:
                terminals.append(Terminal(device.nets["G"], gate, y_gate, tier))
            x_end = x + active[2]
        if not plan:
            return
        x_start = plan[0][2]
        if first is not None:
            segments.append((first, x_end))
        left = min(x_start, plan[0][2] - GATE_BACK - 0.15)
        canvas.box("Metal1", max(0.0, left - 0.3), rail_y - 0.15, (x_end or x_start + TAP) + 0.3, rail_y + 0.15)
        if kind == "pmos":
            # one implant over each run of devices, gate contacts included
            for left_edge, right_edge in segments:
                canvas.box("pSD", left_edge - 0.05, base + Y_GATE - 0.25, right_edge + 0.18,
                           base + tallest + 0.3)
            canvas.box("NWell", x_start - 0.31, base + Y_GATE - 0.31, (x_end or x_start + TAP) + 0.65,
                       base + tallest + 0.31)

    def draw_std_group(self, canvas, devices, x, terminals):
        # rails run through the group; its first half micron holds the supply's stub
        start = x
        supply = devices[0].nets["VDD"]
        ground = devices[0].nets["VSS"]
        terminals.append(Terminal(supply, x + 0.25, STD_BASE + 3.78, "s"))
        x = x + 0.5
        taken = [x - 0.25]
        for device in devices:
            cell = self.std_cell(device.model)
            canvas.place(cell, x, STD_BASE)
            pins = self.lef[device.model]["pins"]
            wanted = [(pin, net) for pin, net in device.nets.items() if pin not in ("VDD", "VSS")]
            for pin in ("VDD", "VSS"):
                if device.nets[pin] != (supply if pin == "VDD" else ground):
                    raise SystemExit("layout: %s has rails on other nets than its group"
                                     % device.name)
            spots = self.pin_spots([(pin, pins[pin]) for pin, net in wanted], x, taken)
            if spots is None:
                raise SystemExit("layout: no free via spots on the pins of %s" % device.name)
            for (pin, net), spot in zip(wanted, spots):
                taken.append(spot[0])
                terminals.append(Terminal(net, spot[0], snap(STD_BASE + spot[1]), "s"))
            x = x + self.lef[device.model]["width"]
        end = x + 0.24
        canvas.box("Metal1", start, STD_BASE - 0.22, end, STD_BASE + 0.22)
        canvas.box("Metal1", start, STD_BASE + 3.56, end, STD_BASE + 4.0)
        return end

    def pin_spots(self, pins, x0, taken):
        """Via1 spots inside the pins' Metal1, each clear of every other stub."""
        options = []
        for pin, rects in pins:
            candidates = []
            for left, bottom, right, top in rects:
                if right - left < 0.21 or top - bottom < 0.29:
                    continue
                y = snap((bottom + top) / 2)
                x = left + 0.105
                while x <= right - 0.105 + 1e-9:
                    candidates.append((snap(x0 + x), y))
                    x += 0.025
            options.append(candidates)
        order = sorted(range(len(pins)), key=lambda index: len(options[index]))
        chosen = [None] * len(pins)

        def search(depth, used):
            if depth == len(order):
                return True
            index = order[depth]
            for spot in options[index]:
                if all(abs(spot[0] - other) >= TERMINAL_PITCH for other in used):
                    chosen[index] = spot
                    if search(depth + 1, used + [spot[0]]):
                        return True
            return False

        return chosen if search(0, list(taken)) else None


def read_lef(path, models):
    result = {}
    current = None
    pin = None
    layer = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0] == "MACRO":
                current = words[1] if words[1] in models else None
                if current:
                    result[current] = {"pins": {}, "width": 0.0}
            elif current is None:
                continue
            elif words[0] == "SIZE":
                result[current]["width"] = float(words[1])
            elif words[0] == "PIN":
                pin = words[1]
                result[current]["pins"][pin] = []
            elif words[0] == "LAYER":
                layer = words[1]
            elif words[0] == "RECT" and pin is not None and layer == "Metal1":
                result[current]["pins"][pin].append([float(value) for value in words[1:5]])
            elif words[0] == "END" and len(words) > 1 and words[1] == pin:
                pin = None
    return result


# ROWS

class Row:
    def __init__(self, name, devices):
        self.name = name
        self.devices = devices
        self.cell = None
        self.terminals = []
        self.mims = []
        self.top = 0.0
        self.width = 0.0
        self.tracks = {}           # net -> track index
        self.height = 0.0
        self.y = 0.0
        self.shared = False
        self.mim_spots = []
        self.rails = []
        self.edges = []
        self.p_lowest = 0.0

    def take(self, drawing):
        self.terminals = drawing.terminals
        self.top = drawing.top
        self.width = drawing.width
        self.mims = drawing.mims
        self.rails = drawing.rails
        self.edges = drawing.edges
        self.lowest = drawing.lowest
        self.p_lowest = drawing.p_lowest


def row_width(drawer, devices):
    scratch = drawer.layout.create_cell("scratch")
    canvas = Canvas(drawer.layout, scratch)
    width = drawer.draw_row(canvas, devices).width
    drawer.layout.delete_cell(scratch.cell_index())
    return width


def pack_rows(drawer, name, sections, limit):
    """Packs a cell's sections, in order, into rows no wider than limit. A section
    that does not fit in the rest of a row starts the next one if it fits there
    whole and is short; a longer one fills the rest of the row device by device."""
    rows = []
    current = []

    def fits(devices):
        # one MIM capacitor a row, over the row's free slot positions
        return row_width(drawer, devices) <= limit and sum(d.kind == "mim" for d in devices) <= 1

    for title, devices in sections:
        if fits(current + devices):
            current = current + devices
            continue
        if current and len(devices) <= SHORT_SECTION and fits(devices):
            rows.append(current)
            current = list(devices)
            continue
        for device in devices:
            if current and not fits(current + [device]):
                rows.append(current)
                current = []
            current.append(device)
    if current:
        rows.append(current)
    return [Row("%s_row%d" % (name, index), devices) for index, devices in enumerate(rows)]


# ROUTING

# Strobes and word lines run across the macro, so each is one Metal3 track over
# the column's full width. D, Q and the supplies leave at the bottom edge, ERR
# and VDDM at the top edge.
ACROSS = {"PCHB", "SAE", "WEN", "LCLK", "ARM", "CLR", "RD", "ECLK"}
BOTTOM = {"D", "Q", "VDD", "VSS"}
TOP = {"ERR", "VDDM", "VDD", "VSS"}


def across(net):
    return net in ACROSS or re.fullmatch(r"WL\d+", net) is not None


def row_nets(row):
    nets = set(terminal.net for terminal in row.terminals)
    nets.update(rail[0] for rail in row.rails)
    for mim in row.mims:
        nets.update(mim.nets.values())
    return nets


def slot_x(index):
    return snap(0.6 + index * SLOT_PITCH)


def slot_index(x):
    return max(0, int(round((x - 0.6) / SLOT_PITCH)))


def overlaps(a, b):
    return a[0] <= b[1] and b[0] <= a[1]


def assign_slots(rows, preferred, ports):
    """Metal4 slot of every net that joins rows, leaves at an edge or is a port: net -> (index, low, high)."""
    presence = {}
    for index, row in enumerate(rows):
        for net in row_nets(row):
            presence.setdefault(net, set()).add(index)
    wanted = []
    for net, where in presence.items():
        low, high = min(where), max(where)
        if net in BOTTOM:
            low = -1
        if net in TOP:
            high = len(rows)
        if high > low or net in preferred or (net in ports and not across(net)):
            wanted.append((low, high, net))
    occupied = {}                # slot index -> [(low, high)]

    def free(index, span):
        return all(not overlaps(span, other) for other in occupied.get(index, []))

    slots = {}
    # bitlines first, at their cells' drains, with the neighbouring slots kept clear
    for low, high, net in sorted(wanted, key=lambda item: item[2] not in preferred):
        span = (low, high)
        if net in preferred:
            index = preferred[net]
            for neighbour in (index - 1, index, index + 1):
                if neighbour >= 0 and not free(neighbour, span):
                    raise SystemExit("layout: the slot of %s is taken" % net)
            for neighbour in (index - 1, index, index + 1):
                if neighbour >= 0:
                    occupied.setdefault(neighbour, []).append(span)
            slots[net] = (index, low, high)
    for low, high, net in sorted(wanted):
        if net in slots:
            continue
        index = 0
        while not free(index, (low, high)):
            index += 1
        occupied.setdefault(index, []).append((low, high))
        slots[net] = (index, low, high)
    return slots


# Bitlines and monitor inputs take the lowest tracks, for the shortest stubs
NEAR = {"BL", "BLB", "MBL", "MBLB"}


def pack_tracks(spans, edges, lowest):
    """Left-edge packing of {net: (left, right)} into track indices, each net of an
    edge (lower, upper) on a lower track than its upper net."""
    below = {net: set() for net in spans}
    for lower, upper in edges:
        if lower in spans and upper in spans:
            below[upper].add(lower)
    order = sorted(spans.items(), key=lambda item: (item[0] not in NEAR, item[1][0], item[1][1], item[0]))
    tracks = {}
    index = 0
    while len(tracks) < len(spans):
        end = None
        for net, (left, right) in order:
            if net in tracks or index < lowest.get(net, 0) or \
                    any(tracks.get(other, index) >= index for other in below[net]):
                continue
            if end is None or end + TRACK_GAP <= left:
                tracks[net] = index
                end = right
        index += 1
        if index > 4 * len(spans) + 4:
            raise SystemExit("layout: the tracks of a row cannot be ordered")
    return tracks


def place_mims(row, position, slots):
    """Positions of a row's MIM capacitors: [(mim, ground x, plus x)]. Their Metal4
    pieces may sit halfway between two slots."""
    busy = [slot_x(index) for index, low, high in slots.values() if low <= position <= high]

    def free(x):
        return all(abs(x - other) > 0.4 for other in busy)

    placed = []
    x = 0.6
    for mim in row.mims:
        while not (free(x) and free(x + MIM_REACH)):
            x = snap(x + SLOT_PITCH / 2)
        placed.append((mim, x, snap(x + MIM_REACH)))
        x = snap(x + MIM_REACH + SLOT_PITCH)
    return placed


def track_y(row, index):
    # the tracks run over the devices, from the gate contacts' level up
    return snap(N_BASE + Y_GATE + index * TRACK_PITCH)


def route_row(drawer, row, slots, width, buses):
    """Routes a row: Metal3 tracks between the tiers, stubs, the PMOS tier placed
    over the top track, the rails' vias to their slots and the MIM wiring."""
    points = {}
    for terminal in row.terminals:
        points.setdefault(terminal.net, []).append(terminal.x)
    for mim, ground, plus in row.mim_spots:
        points.setdefault(mim.nets["MINUS"], []).append(ground)
        points.setdefault(mim.nets["PLUS"], []).append(plus)
    spans = {}
    for net, xs in points.items():
        xs = list(xs)
        if net in slots:
            xs.append(slot_x(slots[net][0]))
        if net in buses:
            spans[net] = (0.0, width)
            continue
        if len(xs) < 2:
            continue
        left, right = min(xs) - 0.145, max(xs) + 0.145
        right = max(right, left + 0.8)
        spans[net] = (snap(left), snap(right))
    row.tracks = pack_tracks(spans, row.edges, row.lowest)
    count = max(row.tracks.values()) + 1 if row.tracks else 0

    # the PMOS gate contacts sit on or above the top track, then the row is drawn again there
    p_base = max(row.p_lowest, snap(track_y(row, count - 1) - Y_GATE) if count else 0.0)
    row.cell.clear()
    row.take(drawer.draw_row(Canvas(row.cell.layout(), row.cell), row.devices, p_base))
    canvas = Canvas(row.cell.layout(), row.cell)
    row.height = snap(max(track_y(row, count - 1) + 0.3 if count else 0.0, row.top))
    if row.mims:
        row.height = max(row.height, 4.4)

    # tracks
    for net, (left, right) in spans.items():
        y = track_y(row, row.tracks[net])
        canvas.box("Metal3", left, y - WIRE / 2, right, y + WIRE / 2)

    # stubs, one a column and net
    stubs = {}
    for terminal in row.terminals:
        if terminal.net in row.tracks:
            stubs.setdefault((terminal.x, terminal.net), []).append(terminal)
    for (x, net), terminals in stubs.items():
        y = track_y(row, row.tracks[net])
        ys = [terminal.y for terminal in terminals] + [y]
        low, high = min(ys) - 0.145, max(ys) + 0.145
        if high - low < MIN_STUB:
            # lengthened away from the other tier
            if terminals[0].tier == "p":
                high = snap(low + MIN_STUB)
            else:
                low = snap(high - MIN_STUB)
        for terminal in terminals:
            canvas.via("Via1", x, terminal.y)
        canvas.box("Metal2", x - WIRE / 2, low, x + WIRE / 2, high)
        canvas.via("Via2", x, y)

    # onto the slots
    for net in row.tracks:
        if net in slots:
            canvas.via("Via3", slot_x(slots[net][0]), track_y(row, row.tracks[net]))
    for net, y, left, right in row.rails:
        if net not in slots:
            continue
        x = slot_x(slots[net][0])
        canvas.box("Metal1", min(left, x - 0.3), y - 0.15, max(right, x + 0.3), y + 0.15)
        canvas.via("Via1", x, y)
        canvas.box("Metal2", x - 0.36, y - 0.1, x + 0.36, y + 0.1)
        canvas.via("Via2", x, y)
        canvas.box("Metal3", x - 0.36, y - 0.1, x + 0.36, y + 0.1)
        canvas.via("Via3", x, y)

    # MIM capacitors over the row, wired down to their nets' tracks
    centre = snap(row.height / 2)
    for mim, ground_slot, plus_slot in row.mim_spots:
        ground, plus = ground_slot, plus_slot
        plate = ground + 1.2
        cap = mim_cell(row.cell.layout(), mim)
        size = layer_box(row.cell.layout(), cap, "TopMetal1")
        # the top plate's centre sits on the row's centre line, under the TopMetal1 strip
        canvas.place(cap, plate, snap(centre - (size[1] + size[3]) / 2))
        y_ground = track_y(row, row.tracks[mim.nets["MINUS"]])
        y_plus = track_y(row, row.tracks[mim.nets["PLUS"]])
        canvas.box("Metal5", ground - 0.31, centre - 0.31, plate - 0.5, centre + 0.31)
        canvas.box("Metal5", ground - 0.31, min(centre, y_ground) - 0.31, ground + 0.31,
                   max(centre, y_ground) + 0.31)
        canvas.box("TopMetal1", plate + size[0], centre - 0.82, plus + 0.65, centre + 0.82)
        canvas.via("TopVia1", plus, centre, 0.42)
        canvas.box("Metal5", plus - 0.31, min(centre, y_plus) - 0.31, plus + 0.31,
                   max(centre, y_plus) + 0.31)
        for x, y in ((ground, y_ground), (plus, y_plus)):
            canvas.via("Via4", x, y)
            canvas.box("Metal4", x - WIRE / 2, y - 0.4, x + WIRE / 2, y + 0.4)
            canvas.via("Via3", x, y)


MIM_CELLS = {}


def mim_cell(layout, mim):
    key = (mim.params["w"], mim.params["l"])
    if key not in MIM_CELLS:
        MIM_CELLS[key] = pcell(layout, "cmim", {"w": mim.params["w"], "l": mim.params["l"]})
    return MIM_CELLS[key]


# BITCELL

# The bitcell is drawn by hand: both halves mirror each other about the centre,
# the access device at the bottom, then the pull-down, then the pull-up in a
# well shared with the neighbouring half. BL and BLB run on Metal2 over the
# access devices' outer contacts, so a column of cells carries them unbroken.
# The word line and both supplies are Metal3 rails over the full width.
CELL_HEIGHT = 4.5
CELL_CENTRE = 4.1          # puts BL and BLB on the slot grid (slots 2 and 12)
INNER = 0.62               # Q and QB strips from the centre
Y_ACCESS = 0.55
Y_PULLDOWN = 1.75
Y_PULLUP = 3.75
Y_WL = 0.15
Y_VSS = 2.075
Y_VDD = 3.90
Y_CROSS = (2.80, 3.35)     # gate pads of the left and right inverters


def stack_to_metal3(canvas, x, y):
    """Via1 and Via2 over a Metal1 spot, on a Metal2 pad."""
    canvas.box("Metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    canvas.via("Via1", x, y)
    canvas.box("Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    canvas.via("Via2", x, y)


def draw_bitcell(layout, drawer, devices, width):
    """Draws the bitcell; returns the cell and the x of BL and BLB."""
    named = {device.name.split("/")[-1]: device for device in devices}
    for name in ("xa1", "xa2", "xn1", "xn2", "xp1", "xp2"):
        if name not in named:
            raise SystemExit("layout: the bitcell has no %s" % name)
    for left, right in (("xa1", "xa2"), ("xn1", "xn2"), ("xp1", "xp2")):
        if named[left].params != named[right].params:
            raise SystemExit("layout: the bitcell's %s and %s differ" % (left, right))
    if named["xa1"].nets["D"] != "BL" or named["xa2"].nets["D"] != "BLB":
        raise SystemExit("layout: the bitcell's access devices do not drain to BL and BLB")

    cell = layout.create_cell("gourd_bitcell")
    canvas = Canvas(layout, cell)
    c = CELL_CENTRE
    x_q = c - INNER
    placed = {}
    for name, y in (("xa1", Y_ACCESS), ("xn1", Y_PULLDOWN), ("xp1", Y_PULLUP)):
        device = named[name]
        pcell_ = drawer.device_cell(device)
        active = layer_box(layout, pcell_, "Activ")
        poly = layer_box(layout, pcell_, "GatPoly")
        x0 = snap(x_q + 0.15 - active[2])
        # left half as drawn, right half mirrored about the centre
        cell.insert(pya.CellInstArray(pcell_.cell_index(), pya.Trans(dbu(x0), dbu(y))))
        cell.insert(pya.CellInstArray(pcell_.cell_index(),
                                      pya.Trans(pya.Trans.M90, dbu(2 * c - x0), dbu(y))))
        placed[name] = (x0, active, poly)

    def both(layer, x0, y0, x1, y1):
        canvas.box(layer, x0, y0, x1, y1)
        canvas.box(layer, 2 * c - x1, y0, 2 * c - x0, y1)

    # Q and QB strips over the inner contacts
    top = Y_PULLUP + placed["xp1"][1][3]
    both("Metal1", x_q - 0.08, Y_ACCESS, x_q + 0.08, top)

    # word line: the access gates run down to contacts under the Metal3 rail
    x0, active, poly = placed["xa1"]
    gate = snap(x0 + (poly[0] + poly[2]) / 2)
    both("GatPoly", x0 + poly[0], 0.0, x0 + poly[2], Y_ACCESS + poly[1] + 0.01)
    for x in (gate, 2 * c - gate):
        canvas.via("Cont", x, Y_WL, 0.16)
        canvas.box("Metal1", x - 0.15, Y_WL - 0.15, x + 0.15, Y_WL + 0.15)
        canvas.via("Via1", x, Y_WL)
        canvas.box("Metal2", x - 0.15, Y_WL - 0.25, x + 0.15, Y_WL + 0.25)
        canvas.via("Via2", x, Y_WL)

    # bitlines
    x_bl = snap(x0 + 0.15)
    for x in (x_bl, 2 * c - x_bl):
        canvas.box("Metal1", x - 0.105, Y_ACCESS + 0.155, x + 0.105, Y_ACCESS + 0.445)
        canvas.via("Via1", x, Y_ACCESS + 0.3)
        canvas.box("Metal2", x - 0.1, 0.0, x + 0.1, CELL_HEIGHT)

    # inverter gates: pull-down and pull-up gates joined, with a pad for the cross wire
    xn0, n_active, n_poly = placed["xn1"]
    xp0, p_active, p_poly = placed["xp1"]
    line = (snap(xn0 + n_poly[0]), snap(xn0 + n_poly[2]))
    if min(line[1], xp0 + p_poly[2]) - max(line[0], xp0 + p_poly[0]) < 0.05:
        raise SystemExit("layout: the bitcell's pull-down and pull-up gates do not line up")
    # one wide joint from the pull-down's gate end to the pull-up's, so no sliver is left
    both("GatPoly", min(line[0], xp0 + p_poly[0]), Y_PULLDOWN + n_poly[3] - 0.01,
         max(line[1], xp0 + p_poly[2]), Y_PULLUP + p_poly[1] + 0.01)
    for side, y in zip((1, -1), Y_CROSS):
        pad = (line[1] - 0.43, line[1]) if side == 1 else (2 * c - line[1], 2 * c - line[1] + 0.43)
        canvas.box("GatPoly", pad[0], y - 0.15, pad[1], y + 0.15)
        x = snap(pad[0] + 0.15) if side == 1 else snap(pad[1] - 0.15)
        canvas.via("Cont", x, y, 0.16)
        canvas.box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        canvas.via("Via1", x, y)
        # the cross wire lands on the other half's strip
        other = c + INNER if side == 1 else c - INNER
        canvas.box("Metal1", other - 0.105, y - 0.145, other + 0.105, y + 0.145)
        canvas.via("Via1", other, y)
        canvas.box("Metal2", min(x, other) - 0.145, y - 0.1, max(x, other) + 0.145, y + 0.1)

    # supplies: pull-down and pull-up sources up to their rails
    for name, y in (("xn1", Y_VSS), ("xp1", Y_VDD)):
        x = snap(placed[name][0] + 0.15)
        for spot in (x, 2 * c - x):
            stack_to_metal3(canvas, spot, y)

    # taps beyond the bitlines, in every cell
    tap_x = snap(x_bl - 0.9)
    for x in (tap_x, 2 * c - tap_x):
        canvas.box("Activ", x - 0.15, Y_VSS - 0.225, x + 0.15, Y_VSS + 0.225)
        canvas.box("pSD", x - 0.25, Y_VSS - 0.255, x + 0.25, Y_VSS + 0.255)
        canvas.via("Cont", x, Y_VSS, 0.16)
        stack_to_metal3(canvas, x, Y_VSS)
        canvas.box("Activ", x - 0.15, Y_VDD - 0.225, x + 0.15, Y_VDD + 0.225)
        canvas.via("Cont", x, Y_VDD, 0.16)
        stack_to_metal3(canvas, x, Y_VDD)
    canvas.box("NWell", tap_x - 0.39, min(Y_PULLUP - 0.31, Y_VDD - 0.225 - 0.245), 2 * c - tap_x + 0.39,
               max(Y_PULLUP + p_active[3] + 0.31, Y_VDD + 0.225 + 0.24))

    # rails
    for y in (Y_WL, Y_VSS, Y_VDD):
        canvas.box("Metal3", 0.0, y - 0.1, width, y + 0.1)
    return cell, x_bl, snap(2 * c - x_bl)


# COLUMN

# Rows from the bottom: the sense amplifier and write driver next to D and Q,
# the array, then the monitors at the far end of the bitlines next to ERR
BELOW = ["xwrite", "xsense", "xprecharge"]
ABOVE = ["xdetect_t", "xdetect_c", "xpulse_t", "xpulse_c", "xerr"]


def main():
    output = globals().get("output") or os.path.join(ROOT, "build/gds/column.gds")
    subckts = {}
    for cell in CELLS:
        subckts.update(read_subckts(os.path.join(ROOT, "cells", cell + ".spice")))
    subckts.update(read_subckts(os.path.join(ROOT, "netlists/column.spice")))
    stdports = stdcell_ports()
    ports, instances = column_instances(subckts)

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    stdlayout = pya.Layout()
    stdlayout.read(STDCELL_GDS)
    models = set()
    for instance, cell, netmap in instances:
        for line_section, words in subckts[cell][1]:
            models.add(words[-1])
    drawer = Drawer(layout, stdlayout, read_lef(STDCELL_LEF, models))

    by_name = {instance: (cell, dict(netmap, instance=instance)) for instance, cell, netmap in instances}
    array = sorted([name for name in by_name if by_name[name][0] == "bitcell"],
                   key=lambda name: int(re.sub(r"\D", "", name)))
    if len(array) != 16:
        raise SystemExit("layout: the column holds %d cells, not 16" % len(array))
    for name in array:
        netmap = by_name[name][1]
        if (netmap["BL"], netmap["BLB"], netmap["VDD"], netmap["VSS"]) != ("BL", "BLB", "VDD", "VSS"):
            raise SystemExit("layout: %s is not on the column's bitlines and supplies" % name)
    missing = set(by_name) - set(BELOW) - set(ABOVE) - set(array)
    if missing:
        raise SystemExit("layout: no place for %s" % ", ".join(sorted(missing)))

    def build(instances_in_order, near_side):
        """Rows of the instances in order, with every device on a bitline or monitor
        input pulled into rows of its own on the array's side."""
        near = []
        rows = []
        for instance in instances_in_order:
            cell, netmap = by_name[instance]
            sections = []
            for title, devices in flatten(subckts, stdports, cell, instance, netmap):
                near.extend(device for device in devices if NEAR & set(device.nets.values()))
                rest = [device for device in devices if not NEAR & set(device.nets.values())]
                if rest:
                    sections.append((title, rest))
            rows.extend(pack_rows(drawer, instance, sections, ROW_MIN))
        inputs = pack_rows(drawer, "input_" + near_side, [("INPUT", near)], ROW_MIN) if near else []
        ordered = rows + inputs[::-1] if near_side == "below" else inputs + rows
        for row in ordered:
            row.cell = layout.create_cell("gourd_" + row.name)
            row.take(drawer.draw_row(Canvas(layout, row.cell), row.devices))
        return ordered

    below = build(BELOW, "below")
    above = build(ABOVE, "above")
    all_rows = below + above

    # bitline slots under the cells' bitlines, with the neighbouring slots kept clear
    bit_devices = []
    for title, devices in flatten(subckts, stdports, "bitcell", "xcell", dict(by_name[array[0]][1])):
        bit_devices.extend(devices)
    preferred = {"BL": slot_index(CELL_CENTRE - 2.5), "BLB": slot_index(CELL_CENTRE + 2.5)}
    slots = assign_slots(all_rows, preferred, ports)
    for position, row in enumerate(all_rows):
        row.mim_spots = place_mims(row, position, slots) if row.mims else []
    nslots = 1 + max(index for index, low, high in slots.values())
    width = max([row.width for row in all_rows] + [slot_x(nslots), 2 * CELL_CENTRE + 0.6] +
                [plus + 0.65 for row in all_rows for mim, ground, plus in row.mim_spots])
    width = snap(width + 0.6)
    bitcell, x_bl, x_blb = draw_bitcell(layout, drawer, bit_devices, width)
    for net, x in (("BL", x_bl), ("BLB", x_blb)):
        if net in slots and abs(slot_x(slots[net][0]) - x) > 1e-6:
            raise SystemExit("layout: the %s slot is not under the cells' %s" % (net, net))

    # the first row of each strobe carries it across the column
    buses = {}
    for position, row in enumerate(all_rows):
        for net in row_nets(row):
            if across(net) and net not in buses:
                buses[net] = position
    for row in all_rows:
        route_row(drawer, row, slots, width, {net for net, first in buses.items() if all_rows[first] is row})

    # stack the rows, with the array between the periphery and the monitors
    top = layout.create_cell("column")
    canvas = Canvas(layout, top)
    y = 1.2
    for row in below:
        row.y = snap(y)
        canvas.place(row.cell, 0.0, row.y)
        y = row.y + row.height + 1.0
    array_y = snap(y + 0.4)
    for index, name in enumerate(array):
        canvas.place(bitcell, 0.0, array_y + index * CELL_HEIGHT)
    y = array_y + len(array) * CELL_HEIGHT + 1.0
    for row in above:
        row.y = snap(y)
        canvas.place(row.cell, 0.0, row.y)
        y = row.y + row.height + 1.0
    height = snap(y)

    # slots and the ports at the edges; VDD and VSS reach each cell's rails
    labelled = set()
    for net, (index, low, high) in slots.items():
        ys = []
        for r in range(max(low, 0), min(high, len(all_rows) - 1) + 1):
            row = all_rows[r]
            if net in row.tracks:
                ys.append(row.y + track_y(row, row.tracks[net]))
            ys.extend(row.y + rail[1] for rail in row.rails if rail[0] == net)
        if not ys:
            raise SystemExit("layout: net %s has a slot and no track" % net)
        bottom = 0.0 if low < 0 else min(ys) - 0.145
        upper = height if high >= len(all_rows) else max(ys) + 0.145
        x = slot_x(index)
        if net in ("BL", "BLB"):
            # up into the gap under the array, where the cells' Metal2 comes down to meet it
            joint = array_y - 0.6
            upper = max(upper, joint + 0.145)
            canvas.box("Metal2", x - 0.1, joint - 0.145, x + 0.1, array_y + 0.01)
            canvas.via("Via2", x, joint)
            canvas.box("Metal3", x - 0.145, joint - 0.36, x + 0.145, joint + 0.36)
            canvas.via("Via3", x, joint)
        upper = max(upper, bottom + MIN_STUB)
        canvas.box("Metal4", x - WIRE / 2, bottom, x + WIRE / 2, upper)
        if net in ("VDD", "VSS"):
            rail = Y_VDD if net == "VDD" else Y_VSS
            for row in range(len(array)):
                canvas.via("Via3", x, array_y + row * CELL_HEIGHT + rail)
        if net in ports and not across(net):
            at = upper - 0.5 if net in TOP and net not in BOTTOM else bottom
            canvas.box("Metal4.pin", x - WIRE / 2, at, x + WIRE / 2, at + 0.5)
            canvas.label("Metal4.pin", net, x, at + 0.25)
            labelled.add(net)
    for net, position in buses.items():
        row = all_rows[position]
        y = row.y + track_y(row, row.tracks[net])
        canvas.box("Metal3.pin", 0.0, y - WIRE / 2, 0.5, y + WIRE / 2)
        canvas.label("Metal3.pin", net, 0.25, y)
        labelled.add(net)
    for index, name in enumerate(array):
        wl = by_name[name][1]["WL"]
        y = array_y + index * CELL_HEIGHT + Y_WL
        canvas.box("Metal3.pin", 0.0, y - WIRE / 2, 0.5, y + WIRE / 2)
        canvas.label("Metal3.pin", wl, 0.25, y)
        labelled.add(wl)
    for port in ports:
        if port not in labelled:
            raise SystemExit("layout: port %s is not drawn" % port)

    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
    print("layout: %s, %d rows and 16 cells, %d slots, %.2f x %.2f um"
          % (output, len(all_rows), nslots, width, height))


# KLayout ends a script's SystemExit quietly, so the failing status is set here
try:
    main()
except SystemExit as failure:
    if failure.code not in (None, 0):
        sys.stderr.write("%s\n" % failure.code)
        os._exit(1)
