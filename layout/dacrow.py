# DAC driver row of the first integrator, fifteen unit drivers with their input switches
import klayout.db as db

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "m5": (67, 0), "tm1": (126, 0),
    "m2_text": (10, 25),
}

# tiers (um): T1 select PMOS, T2 plate PMOS, T3 plate NMOS, T4 select NMOS
# The select devices sit in the outer tiers and the plate devices in the two
# middle ones, so s and sb never run beside a plate strip inside a column.
T1_BOTTOM, T1_TOP = 14.8, 18.8
T2_BOTTOM, T2_TOP = 9.4, 13.4
T3_BOTTOM, T3_TOP = 5.4, 7.4
T4_BOTTOM, T4_TOP = 2.0, 4.0
HEIGHT = 20.4

# gate contact rows
PAD_T1, PAD_T2_TOP, PAD_T2_BOTTOM = 19.18, 13.78, 9.02
PAD_T3_TOP, PAD_T3_BOTTOM, PAD_T4 = 7.78, 5.02, 1.62

# M3 rails: centre and width
RAILS = {
    "vdd": (18.3, 0.8), "vref": (15.8, 1.0), "p1b": (PAD_T2_TOP, 0.38),
    "inn": (12.2, 1.0), "inp": (10.6, 1.0), "p2b": (PAD_T2_BOTTOM, 0.38),
    "p2": (PAD_T3_TOP, 0.38), "p1": (PAD_T3_BOTTOM, 0.38), "vss": (2.25, 0.8),
}

NWELL_BOTTOM, NWELL_TOP = 8.4, 19.7
PLATE_VIA = 4.6     # bp/bn drop from the switch column to Metal2
JUMPER = 8.4        # bp/bn jumpers between drive and switch columns
SELECT_JOG_LOWER, SELECT_JOG_UPPER = 4.5, 14.3

# x in a half slice: drive column at 0, switch column at SWITCH_X
SWITCH_X = 1.3
# x in a slice: bn half mirrored onto 0..0.81, inverter and select lines between
SELECT_X, INVERTER_X, SELECT_B_X, BP_HALF_X = 1.2, 1.6, 2.7, 3.1
PITCH = 7.6
SLICE_LEFT = 1.9    # slice origin to its leftmost shape

STUB_WIDTH = 0.4
STUB_PITCH = 1.2


class Canvas:
    """Shapes of one cell, drawn in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, layer, name, x, y):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def stub(self, pins, net, x, y1, y2):
        """A pin stub on Metal2, recorded in pins."""
        self.box("m2", x - STUB_WIDTH / 2, y1, x + STUB_WIDTH / 2, y2)
        pins.setdefault(net, []).append(db.DBox(x - STUB_WIDTH / 2, min(y1, y2), x + STUB_WIDTH / 2, max(y1, y2)))

    def place(self, child, x, y, mirror=False):
        trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))

    def via1(self, x, y):
        self.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("m1", x - 0.13, y - 0.155, x + 0.13, y + 0.155)

    def stack(self, x, y):
        """Metal1 to a Metal3 rail; the rail itself covers Via2."""
        self.via1(x, y)
        self.box("m2", x - 0.13, y - 0.3, x + 0.13, y + 0.3)
        self.box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def gate_contact(self, x, y):
        self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("m1", x - 0.15, y - 0.18, x + 0.15, y + 0.18)


def mos(layout, kind, w, l):
    return layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": "1"})


# strip, gate and finger offsets of a PCell at its origin
def strips(l):
    inner = 0.15
    outer = 0.66 if l == "0.13u" else 0.83
    gate = 0.405 if l == "0.13u" else 0.49
    finger = 0.065 if l == "0.13u" else 0.15
    return inner, outer, gate, finger


def draw_half(layout, name, switch, tap):
    """Drive column and switch column of one plate side, drawn for the bp side.

    switch is "input", "short" or "none"; tap is "ptap" or "ntap".
    """
    cell = layout.create_cell(name)
    c = Canvas(layout, cell)
    x4 = SWITCH_X

    # drive column
    inner, outer, gate, finger = strips("0.13u")
    c.place(mos(layout, "pmos", "4u", "0.13u"), 0, T1_BOTTOM)
    c.place(mos(layout, "pmos", "4u", "0.13u"), 0, T2_BOTTOM)
    c.place(mos(layout, "nmos", "2u", "0.13u"), 0, T3_BOTTOM)
    c.place(mos(layout, "nmos", "2u", "0.13u"), 0, T4_BOTTOM)

    # select gates, joined by the slice
    c.box("poly", gate - finger, T1_TOP, gate + finger, PAD_T1)
    c.gate_contact(gate, PAD_T1)
    c.box("poly", gate - finger, T4_BOTTOM, gate + finger, PAD_T4)
    c.gate_contact(gate, PAD_T4)

    # p2b and p2 gates, contacted on the inner side
    c.box("poly", gate - finger, T2_BOTTOM, gate + finger, PAD_T2_BOTTOM)
    c.box("poly", 0.0, PAD_T2_BOTTOM - 0.15, gate + finger, PAD_T2_BOTTOM + 0.15)
    c.gate_contact(inner, PAD_T2_BOTTOM)
    c.stack(inner, PAD_T2_BOTTOM)
    c.box("poly", gate - finger, T3_TOP, gate + finger, PAD_T3_TOP)
    c.box("poly", 0.0, PAD_T3_TOP - 0.15, gate + finger, PAD_T3_TOP + 0.15)
    c.gate_contact(inner, PAD_T3_TOP)
    c.stack(inner, PAD_T3_TOP)

    # middle nodes and the plate link
    c.box("m1", inner - 0.08, T2_TOP, inner + 0.08, T1_BOTTOM)
    c.box("m1", inner - 0.08, T4_TOP, inner + 0.08, T3_BOTTOM)
    c.box("m1", outer - 0.08, T3_TOP, outer + 0.08, T2_BOTTOM)

    # vref and vss sources
    c.stack(outer, RAILS["vref"][0])
    c.stack(outer, RAILS["vss"][0])

    # switch column
    inner, outer, gate, finger = strips("0.3u")
    if switch == "input":
        c.place(mos(layout, "pmos", "4u", "0.3u"), x4, T2_BOTTOM)
        c.place(mos(layout, "nmos", "2u", "0.3u"), x4, T3_BOTTOM)
        c.box("m1", x4 + outer - 0.08, T3_TOP, x4 + outer + 0.08, T2_BOTTOM)
    elif switch == "short":
        # Both devices keep the input switch's gate rows, so the pmos sits at
        # the top of its tier and the nmos at the bottom of its own.
        c.place(mos(layout, "pmos", "2u", "0.3u"), x4, T2_TOP - 2.0)
        c.place(mos(layout, "nmos", "1u", "0.3u"), x4, T3_BOTTOM)
        c.box("m1", x4 + outer - 0.08, T3_BOTTOM + 1.0, x4 + outer + 0.08, T2_TOP - 2.0)
        c.box("m1", x4 + inner - 0.08, T3_BOTTOM + 1.0, x4 + inner + 0.08, T2_TOP - 2.0)
    if switch != "none":
        c.box("poly", x4 + gate - finger, T2_TOP, x4 + gate + finger, PAD_T2_TOP)
        c.gate_contact(x4 + gate, PAD_T2_TOP)
        c.stack(x4 + gate, PAD_T2_TOP)
        c.box("poly", x4 + gate - finger, PAD_T3_BOTTOM, x4 + gate + finger, T3_BOTTOM)
        c.box("poly", x4 + gate - finger, PAD_T3_BOTTOM - 0.15, x4 + outer + 0.15, PAD_T3_BOTTOM + 0.15)
        c.gate_contact(x4 + outer, PAD_T3_BOTTOM)
        c.stack(x4 + outer, PAD_T3_BOTTOM)

    # plate side: jumper to the drive column and the drop to the bottom pin
    drive_outer = strips("0.13u")[1]
    c.box("m1", drive_outer - 0.08, JUMPER - 0.15, x4 + inner + 0.08, JUMPER + 0.15)
    c.box("m1", x4 + inner - 0.08, PLATE_VIA - 0.155, x4 + inner + 0.08, T2_BOTTOM if switch == "input" else JUMPER)
    c.via1(x4 + inner, PLATE_VIA)
    c.box("m2", x4 + inner - STUB_WIDTH / 2, 0.0, x4 + inner + STUB_WIDTH / 2, PLATE_VIA + 0.155)

    # implant between the plate PMOS of the two columns
    c.box("psd", -0.18, T2_BOTTOM - 0.3, x4 + 0.98 + 0.18, T2_TOP + 0.3)

    # well and substrate ties
    if tap == "ptap":
        tie = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
        x_tie = x4 + 0.95
        c.place(tie, x_tie - 0.5, RAILS["vss"][0] - 0.5)
        c.stack(x_tie, RAILS["vss"][0])
    else:
        tie = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
        x_tie = x4 + 0.49
        c.place(tie, x_tie - 0.5, RAILS["vdd"][0] - 0.5)
        c.stack(x_tie, RAILS["vdd"][0])
    return cell


def plate_x(mirror):
    """Slice x of the plate drop of one half."""
    x = SWITCH_X + strips("0.3u")[0]
    return 0.81 - x if mirror else BP_HALF_X + x


def draw_slice(layout, name, short):
    cell = layout.create_cell(name)
    c = Canvas(layout, cell)
    bp_half = draw_half(layout, name + "_p", "short" if short else "input", "ptap")
    bn_half = draw_half(layout, name + "_n", "none" if short else "input", "ntap")
    c.place(bp_half, BP_HALF_X, 0)
    c.place(bn_half, 0.81, 0, mirror=True)

    # select inverter
    x1 = INVERTER_X
    c.place(mos(layout, "pmos", "1u", "0.13u"), x1, T1_TOP - 1.0)
    c.place(mos(layout, "nmos", "0.5u", "0.13u"), x1, T4_BOTTOM)
    c.box("poly", x1 + 0.34, T1_TOP, x1 + 0.47, PAD_T1 + 0.15)
    c.box("poly", x1, PAD_T1 - 0.15, x1 + 0.47, PAD_T1 + 0.15)
    c.gate_contact(x1 + 0.15, PAD_T1)
    c.box("poly", x1 + 0.34, PAD_T4 - 0.15, x1 + 0.47, T4_BOTTOM)
    c.box("poly", x1, PAD_T4 - 0.15, x1 + 0.47, PAD_T4 + 0.15)
    c.gate_contact(x1 + 0.15, PAD_T4)
    c.stack(x1 + 0.15, RAILS["vdd"][0])
    c.stack(x1 + 0.15, RAILS["vss"][0])

    # s and sb along the outer gate rows
    gate_bn = 0.81 - 0.405
    gate_bp = BP_HALF_X + 0.405
    for pad in (PAD_T1, PAD_T4):
        c.box("m1", gate_bn - 0.15, pad - 0.18, x1 + 0.3, pad + 0.18)
        c.box("m1", x1 + 0.58, pad - 0.18, gate_bp + 0.15, pad + 0.18)
        c.via1(SELECT_X, pad)
        c.via1(SELECT_B_X, pad)
    c.box("m1", x1 + 0.58, T1_TOP, x1 + 0.74, PAD_T1 + 0.18)
    c.box("m1", x1 + 0.58, PAD_T4 - 0.18, x1 + 0.74, T4_BOTTOM)
    c.box("m2", SELECT_X - STUB_WIDTH / 2, PAD_T1 - 0.2, SELECT_X + STUB_WIDTH / 2, HEIGHT)

    # Past the plate tiers both lines run down the middle of the inverter
    # column, away from the plate strips of the drive columns.
    for x_outer, x_inner, top in ((SELECT_X, INVERTER_X + 0.15, PAD_T1), (SELECT_B_X, INVERTER_X + 0.66, PAD_T1 + 0.15)):
        c.box("m2", x_outer - 0.1, SELECT_JOG_UPPER - 0.1, x_outer + 0.1, top)
        c.box("m2", x_outer - 0.1, PAD_T4 - 0.15, x_outer + 0.1, SELECT_JOG_LOWER + 0.1)
        c.box("m2", x_inner - 0.1, SELECT_JOG_LOWER - 0.1, x_inner + 0.1, SELECT_JOG_UPPER + 0.1)
        for y in (SELECT_JOG_LOWER, SELECT_JOG_UPPER):
            c.box("m2", min(x_outer, x_inner) - 0.1, y - 0.1, max(x_outer, x_inner) + 0.1, y + 0.1)

    # input switch sources
    if not short:
        c.stack(BP_HALF_X + SWITCH_X + 0.83, RAILS["inp"][0])
        c.stack(0.81 - SWITCH_X - 0.83, RAILS["inn"][0])
    else:
        # The short switch's far end crosses to the bn side on Metal3, between
        # the p2 and p2b rails.
        x_bn = 0.81 - 0.66
        x_far = BP_HALF_X + SWITCH_X + 0.83
        c.stack(x_bn, JUMPER)
        c.stack(x_far, JUMPER)
        c.box("m3", x_bn - 0.13, JUMPER - 0.15, x_far + 0.13, JUMPER + 0.15)
    return cell


def channel_nets(position):
    if position == "left":
        return ["vdd", "vss", "vref", "p1", "p1b", "p2", "p2b", "inp", "inn"]
    if position == "right":
        return ["inn", "inp", "vss", "vdd"]
    return ["inp", "inn"]


def draw(layout):
    """Build int1_dacrow in layout and return (cell, pins)."""
    cell = layout.create_cell("int1_dacrow")
    c = Canvas(layout, cell)
    pins = {}

    def channel(x0, position):
        nets = channel_nets(position)
        for k, net in enumerate(nets):
            x = x0 + STUB_PITCH / 2 + k * STUB_PITCH
            y_rail = RAILS[net][0]
            c.stub(pins, net, x, y_rail - 0.15, HEIGHT)
            c.box("via2", x - 0.095, y_rail - 0.095, x + 0.095, y_rail + 0.095)
        return x0 + len(nets) * STUB_PITCH

    # channels and slices
    margin = 0.6
    x = channel(margin, "left") + 0.6
    plain = draw_slice(layout, "int1_dacrow_slice", False)
    last = draw_slice(layout, "int1_dacrow_slice14", True)
    slice_x = []
    for unit in range(15):
        if unit == 7:
            x = channel(x + 0.6, "middle") + 0.6
        origin = x + SLICE_LEFT
        c.place(last if unit == 14 else plain, origin, 0)
        slice_x.append(origin)
        x += PITCH
    width = channel(x + 0.6, "right") + margin

    # rails and well
    for net, (y, w) in RAILS.items():
        c.box("m3", 0.0, y - w / 2, width, y + w / 2)
    c.box("nwell", 0.3, NWELL_BOTTOM, width - 0.3, NWELL_TOP)

    # per-unit pins
    for unit, origin in enumerate(slice_x):
        pins.setdefault("s%d" % unit, []).append(
            db.DBox(origin + SELECT_X - STUB_WIDTH / 2, PAD_T1 - 0.2, origin + SELECT_X + STUB_WIDTH / 2, HEIGHT))
        for net, mirror in (("bp", False), ("bn", True)):
            px = origin + plate_x(mirror)
            pins.setdefault("%s%d" % (net, unit), []).append(
                db.DBox(px - STUB_WIDTH / 2, 0.0, px + STUB_WIDTH / 2, PLATE_VIA + 0.155))

    return cell, pins
