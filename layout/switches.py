# First integrator's own switches: top-plate, summing-node and reset switches

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Metal2.label": (10, 25),
}

AXIS = 20.0
DEVICE_Y = 7.6

# Left edges of the P side's devices, from the axis; the N side is the mirror
RESET_X = -15.86
TRANSFER_X = -12.6
CHARGE_X = -8.66
TAP_X = -19.0
SHORT_N_X = -4.3
SHORT_P_X = -0.5

# Rails on Metal3 below the devices, bottom up
RAILS = {"vss": 1.4, "vcmi": 2.2, "vcms": 3.0, "p1e": 3.8, "p2e": 4.6, "rst": 5.4, "rstb": 6.2}

# Tracks on Metal3 above the devices, P side left of the axis
TRACKS = {"top": 15.2, "sum": 16.0}
TOP = 17.6

# Top pins line up with the array's channel tracks about the axis
TOP_PINS = {"outp": -3.75, "sump": -2.5, "topp": -1.25, "topn": 1.25, "sumn": 2.5, "outn": 3.75}

# Bottom pins, x from the axis, clear of the devices' own leads
BOTTOM_PINS = {"vss": -18.5, "vcms": -12.1, "p2e": -10.4, "p1e": -5.0, "rst": -1.6, "rstb": 0.0, "vcmi": 3.4, "vdd": 5.1}


class Painter:
    def __init__(self, layout, cell, mirror=False):
        self.layout, self.cell, self.mirror = layout, cell, mirror
        self.layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def x(self, x):
        return 2 * AXIS - x if self.mirror else x

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = self.x(x1), self.x(x2)
        self.cell.shapes(self.layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, pcell, x, y):
        if self.mirror:
            trans = db.DTrans(db.DTrans.M90, db.DVector(2 * AXIS - x, y))
        else:
            trans = db.DTrans(db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))


def pcell_boxes(layout, pcell, layer):
    index = layout.find_layer(*LAYERS[layer])
    boxes = {(round(s.dbbox().left, 3), round(s.dbbox().right, 3), round(s.dbbox().bottom, 3), round(s.dbbox().top, 3))
             for s in pcell.each_shape(index)}
    return sorted(boxes)


def mos(paint, kind, w, l, ng, x, y):
    """Places one MOS with its gate fingers joined below, its even strips
    joined by a Metal1 bar above and its odd strips brought to Metal2 vias
    across the middle. Returns where the leads can leave."""
    pcell = paint.layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": ng})
    paint.place(pcell, x, y)
    strips = [box for box in pcell_boxes(paint.layout, pcell, "Metal1") if box[2] == 0.0]
    fingers = pcell_boxes(paint.layout, pcell, "GatPoly")
    height = strips[0][3]
    left, right = x + fingers[0][0], x + fingers[-1][1]
    gate_x = (left + right) / 2

    # gate bar and contact
    for finger in fingers:
        paint.box("GatPoly", x + finger[0], y - 0.28, x + finger[1], y - 0.18)
    paint.box("GatPoly", left, y - 0.64, right, y - 0.28)
    paint.square("Cont", gate_x, y - 0.46, 0.16)
    paint.box("Metal1", gate_x - 0.2, y - 1.1, gate_x + 0.2, y - 0.26)
    paint.square("Via1", gate_x, y - 0.86, 0.19)
    paint.box("Metal2", gate_x - 0.2, y - 1.1, gate_x + 0.2, y - 0.6)

    # even strips to the bar above
    even = strips[0::2]
    bar_y = y + height + 0.56
    for strip in even:
        paint.box("Metal1", x + strip[0], y + height - 0.1, x + strip[1], bar_y + 0.2)
    paint.box("Metal1", x + even[0][0], bar_y - 0.2, x + even[-1][1], bar_y + 0.2)

    # odd strips to the strap
    middle = y + height / 2
    for strip in strips[1::2]:
        centre = x + (strip[0] + strip[1]) / 2
        paint.box("Metal1", centre - 0.13, middle - 0.355, centre + 0.13, middle + 0.355)
        paint.square("Via1", centre, middle - 0.21, 0.19)
        paint.square("Via1", centre, middle + 0.21, 0.19)
    odd = [x + (strip[0] + strip[1]) / 2 for strip in strips[1::2]]
    return {"gate": gate_x, "bar": bar_y, "middle": middle, "odd": (odd[0], odd[-1]),
            "left": x, "even": (x + even[0][0], x + even[-1][1])}


def bar_lead(paint, x, bar_y, to_y):
    paint.square("Via1", x, bar_y, 0.19)
    paint.box("Metal2", x - 0.2, bar_y - 0.2, x + 0.2, to_y + 0.2)
    paint.square("Via2", x, to_y, 0.19)


def strap_lead(paint, device, x, to_y):
    low, high = device["odd"]
    paint.box("Metal2", min(low, x) - 0.2, device["middle"] - 0.4, max(high, x) + 0.2, device["middle"] + 0.4)
    paint.box("Metal2", x - 0.2, min(device["middle"], to_y) - 0.2, x + 0.2, max(device["middle"], to_y) + 0.2)
    paint.square("Via2", x, to_y, 0.19)


def gate_lead(paint, device, net):
    x, rail = device["gate"], RAILS[net]
    paint.box("Metal2", x - 0.2, rail - 0.2, x + 0.2, DEVICE_Y - 0.6)
    paint.square("Via2", x, rail, 0.19)


def tap(paint, kind, x, y, rail):
    pcell = paint.layout.create_cell(kind, "SG13_dev", {"w": "1u", "l": "1u"})
    paint.place(pcell, x, y)
    paint.square("Via1", x + 0.5, y + 0.5, 0.19)
    paint.box("Metal2", x + 0.3, rail - 0.2, x + 0.7, y + 0.7)
    paint.square("Via2", x + 0.5, rail, 0.19)


def side(paint):
    # reset switch, summing node to vcms
    reset = mos(paint, "nmos", "8u", "0.3u", "2", AXIS + RESET_X, DEVICE_Y)
    gate_lead(paint, reset, "rst")
    strap_lead(paint, reset, reset["left"] - 0.7, RAILS["vcms"])
    bar_lead(paint, reset["gate"], reset["bar"], TRACKS["sum"])

    # summing-node switch, top plate to summing node
    transfer = mos(paint, "nmos", "24u", "0.13u", "4", AXIS + TRANSFER_X, DEVICE_Y)
    gate_lead(paint, transfer, "p2e")
    strap_lead(paint, transfer, transfer["left"] - 0.7, TRACKS["sum"])
    bar_lead(paint, transfer["gate"], transfer["bar"], TRACKS["top"])

    # top plate to vcmi
    charge = mos(paint, "nmos", "8u", "0.3u", "2", AXIS + CHARGE_X, DEVICE_Y)
    gate_lead(paint, charge, "p1e")
    strap_lead(paint, charge, charge["left"] - 0.7, RAILS["vcmi"])
    bar_lead(paint, charge["gate"], charge["bar"], TRACKS["top"])

    # substrate tie at the outer end
    tap(paint, "ptap1", AXIS + TAP_X, DEVICE_Y, RAILS["vss"])

    # tracks towards the top pins
    paint.box("Metal3", transfer["gate"] - 0.2, TRACKS["top"] - 0.2, AXIS + TOP_PINS["topp"] + 0.2, TRACKS["top"] + 0.2)
    paint.box("Metal3", reset["gate"] - 0.2, TRACKS["sum"] - 0.2, AXIS + TOP_PINS["sump"] + 0.2, TRACKS["sum"] + 0.2)


def draw(layout):
    cell = layout.create_cell("int1_switches")
    pins = {}
    left = Painter(layout, cell)
    right = Painter(layout, cell, mirror=True)
    for paint in (left, right):
        side(paint)

    # top pins from the tracks
    for track in TRACKS:
        x = AXIS + TOP_PINS[track + "p"]
        for paint, suffix in ((left, "p"), (right, "n")):
            paint.box("Metal2", x - 0.2, TRACKS[track] - 0.2, x + 0.2, TOP)
            paint.square("Via2", x, TRACKS[track], 0.19)
            pins[track + suffix] = [db.DBox(paint.x(x) - 0.2, TRACKS[track] - 0.2, paint.x(x) + 0.2, TOP)]

    # output short, a tgate across the axis
    # Its NMOS sits left of the axis and its PMOS right, so outp and outn
    # differ here by about 0.5 fF.
    paint = left
    nmos = mos(paint, "nmos", "12u", "0.3u", "3", AXIS + SHORT_N_X, DEVICE_Y)
    pmos = mos(paint, "pmos", "24u", "0.3u", "6", AXIS + SHORT_P_X, DEVICE_Y)
    gate_lead(paint, nmos, "rst")
    gate_lead(paint, pmos, "rstb")
    paint.box("Metal1", nmos["even"][0], nmos["bar"] - 0.2, pmos["even"][1], nmos["bar"] + 0.2)
    outp_x, outn_x = AXIS + TOP_PINS["outp"], AXIS + TOP_PINS["outn"]
    paint.square("Via1", outp_x, nmos["bar"], 0.19)
    paint.box("Metal2", outp_x - 0.2, nmos["bar"] - 0.2, outp_x + 0.2, TOP)
    paint.box("Metal2", nmos["odd"][0] - 0.2, nmos["middle"] - 0.4, outn_x + 0.2, nmos["middle"] + 0.4)
    paint.box("Metal2", outn_x - 0.2, nmos["middle"] - 0.4, outn_x + 0.2, TOP)
    pins["outp"] = [db.DBox(outp_x - 0.2, TOP - 1.2, outp_x + 0.2, TOP)]
    pins["outn"] = [db.DBox(outn_x - 0.2, TOP - 1.2, outn_x + 0.2, TOP)]

    # n-well of the tgate's PMOS, tied beside the device
    ntap_x, ntap_y = AXIS + BOTTOM_PINS["vdd"] - 0.5, DEVICE_Y + 1.0
    paint.box("NWell", pmos["left"] - 0.31, DEVICE_Y - 0.31, ntap_x + 1.24, DEVICE_Y + 4.31)
    pcell = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
    paint.place(pcell, ntap_x, ntap_y)
    paint.square("Via1", ntap_x + 0.5, ntap_y + 0.5, 0.19)
    paint.box("Metal2", ntap_x + 0.3, 0.0, ntap_x + 0.7, ntap_y + 0.7)
    pins["vdd"] = [db.DBox(ntap_x + 0.3, 0.0, ntap_x + 0.7, 1.2)]

    # rails and bottom pins
    for net, y in RAILS.items():
        paint.box("Metal3", 0.0, y - 0.2, 2 * AXIS, y + 0.2)
    for net, offset in BOTTOM_PINS.items():
        if net == "vdd":
            continue
        x, rail = AXIS + offset, RAILS[net]
        paint.box("Metal2", x - 0.2, 0.0, x + 0.2, rail + 0.2)
        paint.square("Via2", x, rail, 0.19)
        pins[net] = [db.DBox(x - 0.2, 0.0, x + 0.2, max(rail + 0.2, 1.2))]

    return cell, pins
