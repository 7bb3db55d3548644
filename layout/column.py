import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import hand_array
import hand_monitor
import hand_periphery

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# LAYERS
LAYERS = {
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2), "Metal5.pin": (67, 2),
}

# FLOORPLAN (um)
WIDTH = 20.0
END = 0.145                # metal past a via centre, and the buses past each edge
ARRAY_X = 1.75             # array centred on the periphery's bitlines, 6.0 um
MONITOR_LIFT = 0.6         # array top to the monitors' first VSS rail
REGISTER_LIFT = 70.6       # monitor origin to the register's, over two supply rails
VDDM_RAIL = 69.4           # in monitor coordinates
VSS_RAIL = 70.0

# ARM and CLR leave the monitor through Metal3 gaps next to its VSS line
X_ARM = 0.95
X_CLR = 1.25

# FLAG and DONE rise on Metal4 and cross on Metal5 over the monitors' top rows:
# register input, monitor output, side (t on MBL, c mirrored on MBLB), Metal5
# height in monitor coordinates and the riser's x into the register. FLAGC's
# riser into the register stands 0.2 um from DONEC's riser out of the monitor,
# so DONEC crosses lower and the two never run side by side.
CROSSOVERS = (
    ("DONEC", "DONE", "c", 60.0, 3.0),
    ("DONET", "DONE", "t", 60.8, 1.0),
    ("FLAGT", "FLAG", "t", 61.6, 12.3),
    ("FLAGC", "FLAG", "c", 62.4, 11.0),
)


def dbu(value):
    return int(round(value * 1000))


class Canvas:
    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            pya.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1))))

    def square(self, layer, x, y, size=0.19):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, layer, text, x0, y0, x1, y1):
        self.box(layer + ".pin", x0, y0, x1, y1)
        self.cell.shapes(self.index[layer + ".pin"]).insert(
            pya.Text(text, dbu((x0 + x1) / 2), dbu((y0 + y1) / 2)))

    def place(self, child, x, y, mirrored=False):
        rotation = pya.Trans.M90 if mirrored else pya.Trans.R0
        self.cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(rotation, dbu(x), dbu(y))))

    def vertical(self, layer, x, y0, y1):
        self.box(layer, x - 0.1, min(y0, y1) - END, x + 0.1, max(y0, y1) + END)

    def horizontal(self, layer, y, x0, x1):
        self.box(layer, min(x0, x1) - END, y - 0.1, max(x0, x1) + END, y + 0.1)

    def pad(self, layer, x, y):
        self.box(layer, x - 0.1, y - 0.36, x + 0.1, y + 0.36)


def wordline(row):
    """Height of a row's word line above the array's bottom edge."""
    taps = 1 + sum(1 for first in hand_array.TAP_BEFORE[1:] if row >= first)
    base = taps * hand_array.TAP_HEIGHT + row * hand_array.CELL_HEIGHT
    if row % 2 == 0:
        return base + hand_array.CELL_HEIGHT - hand_array.Y_WL
    return base + hand_array.Y_WL


# COLUMN

def column(layout):
    periphery, periphery_height, strobes = hand_periphery.periphery(layout)
    array, array_height = hand_array.array(layout, hand_array.bitcell(layout))
    monitor, monitor_ports = hand_monitor.monitor(
        layout, hand_monitor.transition_detector(layout), hand_monitor.pulse_detector(layout))
    register, register_height, register_ports = hand_periphery.err_register(layout)

    cell = layout.create_cell("column")
    c = Canvas(layout, cell)
    y_array = periphery_height
    y_monitor = y_array + array_height + MONITOR_LIFT
    y_register = y_monitor + REGISTER_LIFT
    height = y_register + register_height

    # BLOCKS
    c.place(periphery, 0.0, 0.0)
    c.place(array, ARRAY_X, y_array)
    c.place(monitor, 0.0, y_monitor)
    c.place(monitor, WIDTH, y_monitor, mirrored=True)
    c.place(register, 0.0, y_register)

    # BITLINES
    # The array's bitlines are 7.8 um apart and the periphery's 10 um, so each
    # steps 1.1 um outward on Metal2 across the boundary, BL and BLB alike.
    bl_array = ARRAY_X + hand_array.X_BL
    blb_array = ARRAY_X + hand_array.CELL_WIDTH - hand_array.X_BL
    for upper, lower in ((bl_array, hand_periphery.X_BL), (blb_array, hand_periphery.X_BLB)):
        c.box("Metal2", min(upper, lower) - 0.1, y_array - 0.1, max(upper, lower) + 0.1, y_array + 0.1)

    # WORD LINES
    for row in range(hand_array.ROWS):
        y = y_array + wordline(row)
        c.horizontal("Metal3", y, 0.0, WIDTH)
        c.pin("Metal3", "WL%d" % row, 0.0, y - 0.1, 0.5, y + 0.1)

    # VDD AND VSS
    # The periphery's left straps go on up to the array's first rails.
    x_vdd, x_vss = hand_periphery.M4_VDD[0], hand_periphery.M4_VSS[0]
    vss_first = y_array + hand_array.TAP_HEIGHT / 2
    vdd_first = y_array + hand_array.TAP_HEIGHT
    c.vertical("Metal4", x_vdd, 0.0, vdd_first)
    c.square("Via3", x_vdd, vdd_first)
    c.vertical("Metal4", x_vss, 0.0, vss_first)
    c.square("Via3", x_vss, vss_first)

    # the array's last VSS rail reaches both monitors' VSS lines
    vss_last = y_array + array_height - hand_array.TAP_HEIGHT / 2
    c.box("Metal3", 0.2, vss_last - 0.1, WIDTH - 0.2, vss_last + 0.1)
    for x in (0.3, WIDTH - 0.3):
        c.box("Metal3", x - 0.1, vss_last - 0.1, x + 0.1, y_monitor)

    # VDDM and VSS rails between the monitors and the register
    monitor_top = y_monitor + 11 * hand_monitor.ROW_PITCH + hand_monitor.ROW_HEIGHT
    vddm = y_monitor + VDDM_RAIL
    vss = y_monitor + VSS_RAIL
    for x in (WIDTH / 2 - 0.3, WIDTH / 2 + 0.3):
        c.box("Metal3", x - 0.1, monitor_top, x + 0.1, vddm + 0.1)
    for x in (0.3, WIDTH - 0.3):
        c.box("Metal3", x - 0.1, monitor_top, x + 0.1, vss + 0.1)
    c.horizontal("Metal3", vddm, hand_periphery.M4_VDD[0], hand_periphery.M4_VDD[1])
    c.box("Metal3", 0.2, vss - 0.1, WIDTH - 0.2, vss + 0.1)
    for x in hand_periphery.M4_VDD:
        c.vertical("Metal4", x, vddm, y_register)
        c.square("Via3", x, vddm)
    for x in hand_periphery.M4_VSS:
        c.vertical("Metal4", x, vss, y_register)
        c.square("Via3", x, vss)

    # ARM AND CLR
    # ARM crosses on Metal4 and CLR on Metal5, because the DONE risers pass CLR.
    y_arm = y_monitor + monitor_ports["ARM"][1]
    y_clr = y_monitor + monitor_ports["CLR"][1]
    c.horizontal("Metal4", y_arm, 0.0, WIDTH)
    c.horizontal("Metal5", y_clr, 0.0, WIDTH)
    for x in (X_ARM, WIDTH - X_ARM):
        c.square("Via2", x, y_arm)
        c.pad("Metal3", x, y_arm)
        c.square("Via3", x, y_arm)
    for x in (X_CLR, WIDTH - X_CLR):
        c.square("Via2", x, y_clr)
        c.pad("Metal3", x, y_clr)
        c.square("Via3", x, y_clr)
        c.pad("Metal4", x, y_clr)
        c.square("Via4", x, y_clr)

    # FLAG AND DONE TO THE REGISTER
    for name, output, side, jog, x_in in CROSSOVERS:
        x_out, y_out = monitor_ports[output]
        if side == "c":
            x_out = WIDTH - x_out
        y_out += y_monitor
        y_jog = y_monitor + jog
        y_in = y_register + register_ports[name][1]
        c.square("Via2", x_out, y_out)
        c.pad("Metal3", x_out, y_out)
        c.square("Via3", x_out, y_out)
        c.vertical("Metal4", x_out, y_out, y_jog)
        c.square("Via4", x_out, y_jog)
        c.horizontal("Metal5", y_jog, x_out, x_in)
        c.square("Via4", x_in, y_jog)
        c.vertical("Metal4", x_in, y_jog, y_in)
        c.square("Via3", x_in, y_in)

    # PORTS
    top_array = y_array + array_height
    for name, x in (("BL", bl_array), ("BLB", blb_array)):
        c.pin("Metal2", name, x - 0.1, top_array - 0.4, x + 0.1, top_array)
    x_mbl, y_mbl = monitor_ports["MBL"]
    for name, x in (("MBL", x_mbl), ("MBLB", WIDTH - x_mbl)):
        c.pin("Metal3", name, x - 0.1, y_monitor + y_mbl, x + 0.1, y_monitor + y_mbl + 0.3)
    for name, y in list(strobes.items()) + [("RD", y_register + register_ports["RD"][1]),
                                            ("ECLK", y_register + register_ports["CLK"][1])]:
        c.pin("Metal3", name, 0.0, y - 0.1, 0.5, y + 0.1)
    c.pin("Metal4", "ARM", 0.0, y_arm - 0.1, 0.5, y_arm + 0.1)
    c.pin("Metal5", "CLR", 0.0, y_clr - 0.1, 0.5, y_clr + 0.1)
    x_err, y_err = register_ports["ERR"]
    c.pin("Metal3", "ERR", x_err - 0.2, y_register + y_err - 0.1, x_err + 0.2, y_register + y_err + 0.1)
    for name, x in (("D", hand_periphery.M4_D), ("Q", hand_periphery.M4_Q), ("VDD", x_vdd),
                    ("VSS", x_vss)):
        c.pin("Metal4", name, x - 0.1, 0.0, x + 0.1, 0.5)
    c.pin("Metal4", "VDDM", x_vdd - 0.1, height - 0.5, x_vdd + 0.1, height)
    return cell, height


def main():
    output = globals().get("output") or os.path.join(ROOT, "build/gds/column.gds")
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell, height = column(layout)
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
    box = cell.dbbox()
    print("layout: %s, column %.2f x %.2f um, %.1f um2 over its edges"
          % (output, WIDTH, height, box.width() * box.height()))


# KLayout ends a script's SystemExit quietly, so the failing status is set here
try:
    main()
except SystemExit as failure:
    if failure.code not in (None, 0):
        sys.stderr.write("%s\n" % failure.code)
        os._exit(1)
