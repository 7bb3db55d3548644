import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
}

# DIMENSIONS (um)
CELL_WIDTH = 8.5
CELL_HEIGHT = 1.5          # bitline length per row
TAP_HEIGHT = 1.05
ROWS = 16
TAP_BEFORE = (0, 8)        # rows with a tap row below them; one more closes the top
CONTACT = 0.16
VIA = 0.19

# Cell ordinates: the bitline contact and VSS sit on y = 0, shared with the
# row mirrored below, and VDD on y = CELL_HEIGHT, shared with the row above.
Y_WL = 1.09
Y_NODE = 0.56              # Q and QB contacts, NMOS and PMOS alike

# Abscissae of the left (BL) half; the right half is their mirror image
X_BL = 0.35
X_WL = 1.32
X_Q = 2.26
X_VSS = 2.80
X_P = 3.72                 # PMOS column
X_VSS_STRAP = 2.2
X_VDD_STRAP = CELL_WIDTH / 2


def dbu(value):
    return int(round(value * 1000))


class Canvas:
    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            pya.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1))))

    def pair(self, layer, x0, y0, x1, y1):
        """A box and its mirror image about the cell's centre line."""
        self.box(layer, x0, y0, x1, y1)
        self.box(layer, CELL_WIDTH - x0, y0, CELL_WIDTH - x1, y1)

    def square(self, layer, x, y, size, both=True):
        half = size / 2
        if both:
            self.pair(layer, x - half, y - half, x + half, y + half)
        else:
            self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.cell.shapes(self.index[layer]).insert(
            pya.Text(text, dbu((x0 + x1) / 2), dbu((y0 + y1) / 2)))

    def place(self, child, y, mirrored=False):
        trans = pya.Trans(pya.Trans.M0, 0, dbu(y)) if mirrored else pya.Trans(0, dbu(y))
        self.cell.insert(pya.CellInstArray(child.cell_index(), trans))


# BITCELL

def bitcell(layout):
    cell = layout.create_cell("bitcell")
    draw = Canvas(layout, cell)

    # access and pull-down on one NMOS strip; the strip is 0.6 um wide under the
    # access gate and 0.65 um under the pull-down, and steps 0.25 um before the
    # pull-down gate to keep the kit's 0.23 um source and drain extension
    draw.pair("Activ", 0.20, -0.15, 0.50, 0.15)        # bitline contact, shared
    draw.pair("Activ", 0.34, 0.15, 0.50, 0.27)
    draw.pair("Activ", 0.34, 0.27, 2.20, 0.87)
    draw.pair("Activ", 2.20, 0.27, 2.81, 0.92)
    draw.pair("Activ", 2.65, 0.15, 2.81, 0.27)
    draw.pair("Activ", 2.65, -0.15, 2.95, 0.15)        # VSS contact, shared
    draw.pair("GatPoly", 0.57, 0.09, 2.07, 1.24)       # access, L = 1.5 across the bitline
    draw.pair("GatPoly", 2.45, 0.09, 2.58, 1.28)       # pull-down

    # pull-up: a vertical PMOS strip, drain at Y_NODE and source on the VDD line
    draw.pair("Activ", 3.57, 0.41, 3.87, 0.71)
    draw.pair("Activ", 3.645, 0.71, 3.795, 1.35)
    draw.pair("Activ", 3.57, 1.35, 3.87, 1.65)
    draw.pair("GatPoly", 2.45, 0.99, 3.465, 1.28)      # pull-down gate over to the pull-up
    draw.pair("GatPoly", 3.465, 0.78, 3.975, 1.28)
    draw.pair("NWell", 3.26, 0.0, 3.26 + 1.98, CELL_HEIGHT)
    draw.pair("pSD", 3.345, 0.0, 3.345 + 1.81, CELL_HEIGHT)

    # contacts
    for x, y in ((X_BL, 0.0), (X_WL, Y_WL), (X_Q, Y_NODE), (X_VSS, 0.0), (X_P, Y_NODE),
                 (X_P, CELL_HEIGHT)):
        draw.square("Cont", x, y, CONTACT)

    # storage nodes: NMOS and PMOS drains joined on Metal1
    draw.pair("Metal1", 2.13, 0.48, 3.85, 0.64)

    # CROSS-COUPLING
    # The two cross wires would cross each other in a mirrored cell, so they are
    # drawn differently: the right gate (Q) runs a poly tail under the left PMOS
    # to a contact beside the Q strip, and QB reaches the left gate on Metal1
    # over the centre, above the tail.
    draw.box("GatPoly", 3.975, 0.78, 4.165, 1.28)
    draw.square("Cont", 4.015, 1.03, CONTACT, both=False)
    draw.box("Metal1", 3.885, 0.95, CELL_WIDTH - 3.64, 1.11)
    draw.box("Metal1", CELL_WIDTH - 3.80, 0.48, CELL_WIDTH - 3.64, 1.11)

    draw.box("GatPoly", CELL_WIDTH - 4.07, 0.09, CELL_WIDTH - 3.94, 1.28)
    draw.box("GatPoly", 3.03, 0.09, CELL_WIDTH - 3.94, 0.22)
    draw.box("GatPoly", 3.03, 0.09, 3.33, 0.39)
    draw.square("Cont", 3.18, 0.24, CONTACT, both=False)
    draw.box("Metal1", 3.10, 0.11, 3.26, 0.64)

    # BITLINES
    draw.pair("Metal1", X_BL - 0.105, -0.215, X_BL + 0.105, 0.215)
    draw.square("Via1", X_BL, 0.0, VIA)
    draw.pair("Metal2", X_BL - 0.1, 0.0, X_BL + 0.1, CELL_HEIGHT)

    # WORD LINE
    draw.pair("Metal1", X_WL - 0.22, Y_WL - 0.105, X_WL + 0.22, Y_WL + 0.105)
    draw.square("Via1", X_WL, Y_WL, VIA)
    draw.pair("Metal2", X_WL - 0.25, Y_WL - 0.15, X_WL + 0.25, Y_WL + 0.15)
    draw.square("Via2", X_WL, Y_WL, VIA)
    draw.box("Metal3", 0.0, Y_WL - 0.1, CELL_WIDTH, Y_WL + 0.1)

    # SUPPLIES
    draw.pair("Metal1", X_VSS - 0.105, -0.215, X_VSS + 0.105, 0.215)
    draw.pair("Metal2", X_VSS - 0.15, -0.25, X_VSS + 0.15, 0.25)
    draw.pair("Metal1", X_P - 0.215, CELL_HEIGHT - 0.105, X_P + 0.215, CELL_HEIGHT + 0.105)
    draw.pair("Metal2", X_P - 0.15, CELL_HEIGHT - 0.25, X_P + 0.15, CELL_HEIGHT + 0.25)
    for x, y in ((X_VSS, 0.0), (X_P, CELL_HEIGHT)):
        draw.square("Via1", x, y, VIA)
        draw.square("Via2", x, y, VIA)
        draw.box("Metal3", 0.0, y - 0.1, CELL_WIDTH, y + 0.1)
    return cell


# TAP ROW

def tap_row(layout):
    """Substrate and well taps between two VDD lines, TAP_HEIGHT apart."""
    cell = layout.create_cell("array_tap")
    draw = Canvas(layout, cell)
    middle = TAP_HEIGHT / 2

    # well tap: pSD stops 0.18 um past the cells' PMOS sources, clear of the N+ tap
    draw.box("NWell", 3.26, 0.0, CELL_WIDTH - 3.26, TAP_HEIGHT)
    draw.box("pSD", 3.345, 0.0, CELL_WIDTH - 3.345, 0.33)
    draw.box("pSD", 3.345, TAP_HEIGHT - 0.33, CELL_WIDTH - 3.345, TAP_HEIGHT)
    draw.box("Activ", X_VDD_STRAP - 0.25, middle - 0.165, X_VDD_STRAP + 0.25, middle + 0.165)
    draw.square("Cont", X_VDD_STRAP, middle, CONTACT, both=False)
    draw.box("Metal1", X_VDD_STRAP - 0.08, 0.0, X_VDD_STRAP + 0.08, TAP_HEIGHT)
    for y in (0.0, TAP_HEIGHT - 0.21):
        draw.box("Metal1", X_P - 0.215, y, CELL_WIDTH - X_P + 0.215, y + 0.21)

    # substrate taps
    draw.pair("Activ", 0.80, middle - 0.15, 2.40, middle + 0.15)
    draw.pair("pSD", 0.77, middle - 0.18, 2.43, middle + 0.18)
    for x in (1.0, 1.6, 2.2):
        draw.square("Cont", x, middle, CONTACT)
    draw.pair("Metal1", 0.87, middle - 0.105, 2.33, middle + 0.105)
    draw.square("Via1", 1.6, middle, VIA)
    draw.pair("Metal2", 1.35, middle - 0.15, 1.85, middle + 0.15)
    draw.square("Via2", 1.6, middle, VIA)
    draw.box("Metal3", 0.0, middle - 0.1, CELL_WIDTH, middle + 0.1)

    # bitlines through
    draw.pair("Metal2", X_BL - 0.1, 0.0, X_BL + 0.1, TAP_HEIGHT)
    return cell


# ARRAY

def array(layout, cell):
    top = layout.create_cell("array")
    draw = Canvas(layout, top)
    tap = tap_row(layout)

    # rows in mirrored pairs (1, 2), (3, 4) ... share a bitline contact; row 0
    # has VDD at its bottom, so each tap row sits on VDD lines
    vdd_lines = []
    vss_lines = []
    wl_lines = []
    y = 0.0
    for row in range(ROWS):
        if row in TAP_BEFORE:
            draw.place(tap, y)
            vss_lines.append(y + TAP_HEIGHT / 2)
            y += TAP_HEIGHT
        if row % 2 == 0:
            draw.place(cell, y + CELL_HEIGHT, mirrored=True)
            vdd_lines.append(y)
            vss_lines.append(y + CELL_HEIGHT)
            wl_lines.append(y + CELL_HEIGHT - Y_WL)
        else:
            draw.place(cell, y)
            vdd_lines.append(y + CELL_HEIGHT)
            wl_lines.append(y + Y_WL)
        y += CELL_HEIGHT
    draw.place(tap, y)
    vss_lines.append(y + TAP_HEIGHT / 2)
    height = y + TAP_HEIGHT

    # supply straps on Metal4
    for x, lines in ((X_VSS_STRAP, vss_lines), (CELL_WIDTH - X_VSS_STRAP, vss_lines),
                     (X_VDD_STRAP, vdd_lines)):
        draw.box("Metal4", x - 0.1, 0.0, x + 0.1, height)
        for line in sorted(set(round(value, 4) for value in lines)):
            draw.square("Via3", x, line, VIA, both=False)

    # PORTS
    draw.label("Metal2.pin", "BL", X_BL - 0.1, 0.0, X_BL + 0.1, 0.5)
    draw.label("Metal2.pin", "BLB", CELL_WIDTH - X_BL - 0.1, 0.0, CELL_WIDTH - X_BL + 0.1, 0.5)
    for row, line in enumerate(wl_lines):
        draw.label("Metal3.pin", "WL%d" % row, 0.0, line - 0.1, 0.5, line + 0.1)
    draw.label("Metal4.pin", "VSS", X_VSS_STRAP - 0.1, 0.0, X_VSS_STRAP + 0.1, 0.5)
    draw.label("Metal4.pin", "VDD", X_VDD_STRAP - 0.1, 0.0, X_VDD_STRAP + 0.1, 0.5)
    return top, height


def main():
    output = globals().get("output") or os.path.join(ROOT, "build/gds/array.gds")
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top, height = array(layout, bitcell(layout))
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
    print("layout: %s, cell %.2f x %.2f um, array %.2f x %.2f um"
          % (output, CELL_WIDTH, CELL_HEIGHT, CELL_WIDTH, height))


# KLayout ends a script's SystemExit quietly, so the failing status is set here
if __name__ == "__main__":
    try:
        main()
    except SystemExit as failure:
        if failure.code not in (None, 0):
            sys.stderr.write("%s\n" % failure.code)
            os._exit(1)
