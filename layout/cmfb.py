# Switched-capacitor common-mode feedback of the first integrator
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from dacrow import Canvas, mos  # noqa: E402

CAP = 7.2
PLATE = 0.6         # a cap_cmim's Metal5 bottom plate reaches this far past its top plate
CAP_PITCH = CAP + 2 * PLATE + 0.24    # bottom plates at the Metal5 space beside a wide line (M5.e)
X0 = 5.0            # left edge of the first MIM
MIDDLE = X0 + (3 * CAP_PITCH + CAP) / 2
WIDTH = X0 + 3 * CAP_PITCH + CAP + 1.6
HEIGHT = 26.0

# switch rows: NMOS with gate contacts below, PMOS with gate contacts above
NMOS_Y, PMOS_Y = 2.6, 8.6
PADS = {"p1": NMOS_Y - 1.18, "p2": NMOS_Y - 0.38, "p2b": PMOS_Y + 4.38, "p1b": PMOS_Y + 5.18}
VDD_Y, VSS_Y = PMOS_Y + 2.0, NMOS_Y + 1.0
NWELL = (6.6, 14.3)

# Metal3 tracks between the rows
TRACKS = {"vbn": 5.1, "vcmo": 5.7, "cmfb": 6.3, "out": 6.9, "rb": 7.5, "rt": 8.1}

# caps and their leads
CAP_Y = 16.0
LEAD_BELOW = CAP_Y - 1.25
LEAD_ABOVE = CAP_Y + 8.75
RT_X, RB_X, OUT_X = 1.3, 3.0, 12.5    # from X0, P side

COLUMN_X, COLUMN_PITCH = 4.0, 1.8     # from X0, P side
# a strip, b strip and clock of each P-side column, mirrored on the N side
COLUMNS = [("vcmo", "rt", "p2"), ("rt", "out", "p1"), ("cmfb", "rb", "p1"), ("rb", "vbn", "p2")]



def mirror(x, side):
    return x if side == "p" else 2 * MIDDLE - x


def draw(layout):
    """Build cmfb in layout and return (cell, pins)."""
    cell = layout.create_cell("cmfb")
    c = Canvas(layout, cell)
    pins = {}

    def via2(x, y):
        c.box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def track(net, x1, x2):
        y = TRACKS[net]
        c.box("m3", min(x1, x2) - 0.2, y - 0.15, max(x1, x2) + 0.2, y + 0.15)

    top_stack = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2})
    plate_stack = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2})
    cap = layout.create_cell("cmim", "SG13_dev", {"w": "7.2u", "l": "7.2u"})
    pmos = mos(layout, "pmos", "4u", "0.3u")
    nmos = mos(layout, "nmos", "2u", "0.3u")
    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
    shared = {}

    for side in ("p", "n"):
        # switches
        strip_x = {}
        for k, (a, b, clock) in enumerate(COLUMNS):
            x = X0 + COLUMN_X + k * COLUMN_PITCH
            x = x if side == "p" else mirror(x, side) - 0.98
            c.place(pmos, x, PMOS_Y)
            c.place(nmos, x, NMOS_Y)
            strips = [(0.15, a), (0.83, b)] if side == "p" else [(0.83, a), (0.15, b)]
            for offset, net in strips:
                sx = x + offset
                c.box("m1", sx - 0.08, NMOS_Y + 2.0, sx + 0.08, PMOS_Y)
                c.stack(sx, TRACKS[net])
                strip_x.setdefault(net, []).append(sx)
                shared.setdefault(net, []).append(sx)
            gate = x + 0.49
            upper, lower = ("p1b", "p1") if clock == "p1" else ("p2b", "p2")
            c.box("poly", gate - 0.15, PMOS_Y + 4.0, gate + 0.15, PADS[upper])
            c.gate_contact(gate, PADS[upper])
            c.stack(gate, PADS[upper])
            c.box("poly", gate - 0.15, PADS[lower], gate + 0.15, NMOS_Y)
            c.gate_contact(gate, PADS[lower])
            c.stack(gate, PADS[lower])

        # leads of the refresh cap and the sense cap
        rt_x = mirror(X0 + RT_X, side)
        rb_x = mirror(X0 + RB_X, side)
        out_x = mirror(X0 + OUT_X, side)
        for net, x in (("rt", rt_x), ("rb", rb_x), ("out", out_x)):
            track(net, x, max(strip_x[net]) if side == "p" else min(strip_x[net]))
            via2(x, TRACKS[net])
            c.box("m2", x - 0.1, TRACKS[net] - 0.15, x + 0.1, LEAD_BELOW)
        refresh_x = X0 if side == "p" else X0 + 3 * CAP_PITCH
        sense_x = X0 + CAP_PITCH if side == "p" else X0 + 2 * CAP_PITCH
        c.place(cap, refresh_x, CAP_Y)
        c.place(cap, sense_x, CAP_Y)
        c.place(top_stack, rt_x, LEAD_BELOW)
        c.box("tm1", rt_x - 0.82, LEAD_BELOW, rt_x + 0.82, CAP_Y + 1.0)
        c.place(plate_stack, rb_x, LEAD_BELOW)
        c.box("m5", rb_x - 0.5, LEAD_BELOW - 0.31, rb_x + 0.5, CAP_Y)
        c.place(top_stack, out_x, LEAD_BELOW)
        c.box("tm1", out_x - 0.82, LEAD_BELOW, out_x + 0.82, CAP_Y + 1.0)
        c.place(top_stack, out_x, LEAD_ABOVE)
        c.box("tm1", out_x - 0.82, CAP_Y + 6.0, out_x + 0.82, LEAD_ABOVE)
        c.stub(pins, "out" + side, out_x, LEAD_ABOVE, HEIGHT)

        # ties at the outer ends
        nx = mirror(X0 + 2.15, side)
        px = mirror(X0 + 2.7, side)
        c.place(ntap, nx - 0.5, VDD_Y - 0.5)
        c.stack(nx, VDD_Y)
        c.place(ptap, px - 0.5, VSS_Y - 0.5)
        c.stack(px, VSS_Y)

    # shared nets across the middle
    for net in ("cmfb", "vcmo", "vbn"):
        track(net, min(shared[net]), max(shared[net]))

    # The sense caps' bottom plates join across the gap, and the cmfb lead
    # drops from there to its track.
    left_plate = X0 + CAP_PITCH + CAP + PLATE
    right_plate = X0 + 2 * CAP_PITCH - PLATE
    c.box("m5", left_plate - 0.1, CAP_Y - PLATE, right_plate + 0.1, CAP_Y + CAP + PLATE)
    c.place(plate_stack, MIDDLE, CAP_Y + CAP / 2)
    via2(MIDDLE, TRACKS["cmfb"])
    c.box("m2", MIDDLE - 0.1, TRACKS["cmfb"] - 0.15, MIDDLE + 0.1, HEIGHT - 2.0)
    c.stub(pins, "cmfb", MIDDLE, HEIGHT - 2.0, HEIGHT)

    # bottom pins: clocks and supplies
    for k, net in enumerate(["p1b", "p2b", "vdd"]):
        x = 0.8 + 1.2 * k
        y = PADS.get(net, VDD_Y)
        c.stub(pins, net, x, 0.0, y + 0.15)
        via2(x, y)
    for k, net in enumerate(["vbn", "p1", "vss", "p2", "vcmo"]):
        x = X0 + 14.1 + 1.2 * k
        y = TRACKS.get(net) or PADS.get(net) or VSS_Y
        c.stub(pins, net, x, 0.0, y + 0.15)
        via2(x, y)

    # rails and well
    for net, y in PADS.items():
        c.box("m3", 0.0, y - 0.19, WIDTH, y + 0.19)
    c.box("m3", 0.0, VDD_Y - 0.4, WIDTH, VDD_Y + 0.4)
    c.box("m3", 0.0, VSS_Y - 0.4, WIDTH, VSS_Y + 0.4)
    c.box("nwell", 0.3, NWELL[0], WIDTH - 0.3, NWELL[1])
    return cell, pins
